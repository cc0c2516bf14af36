# Path drop at 300 uA with res_xhigh_po's temperature coefficient applied by hand.
# tclsh design/studies/res_tc.tcl [NETLIST]   (default build/sky130/spice/dcpath.spice)
#
# The kit's res_xhigh_po sets its body as r = {expression of v(t1,t2)}, and
# ngspice applies no tc1/tc2 to such a resistor, so the corner runs see no
# temperature change in the ladder. Here the sheet resistance is scaled by
# 1 + tc1 dT + tc2 dT^2 from the model card (tc1 = -1.47e-3 - 5e-7 rs,
# tc2 = 2.7e-6, tnom 25 C) in a copy of the kit's parameter file.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches ratio_run.tcl]

set netlist [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $ratio::root build sky130 spice dcpath.spice]}]]
if {![file readable $netlist]} {
    puts stderr "res_tc: cannot read $netlist"
    exit 2
}
set combined [file join $ratio::pdk sky130A libs.tech combined]
set folder [file join $ratio::root build studies res_tc]
file mkdir $folder

# deck body, as signoff runs it
set stream [open [file join $ratio::root benches path.sp]]
set deck [split [string trimright [read $stream]] \n]
close $stream
set body [lsearch -all -inline -not -regexp [lrange $deck 1 end] {(?i)^\.end\s*$}]

source [file join [file dirname [file normalize [info script]]] corner_header.tcl]

set runs {}
foreach {corner process res temperature} {tt_m40 tt nom -40 tt_85 tt nom 85 ss_m40 ss high -40 ff_85 ff low 85} {
    set factor [card_factor [dict get {nom 2000 high 2300 low 1700} $res] $temperature]
    foreach {kind scale} [list model 1 card $factor] {
        set lines [concat [header $combined $process $res $temperature [parameters $combined $folder $res $scale]] \
                       [list ".include $netlist"] $body]
        lappend runs [list $corner $kind $scale [ratio::start [file join $folder $corner-$kind] "res_tc $corner $kind" $lines]]
    }
}

set status 0
puts [format "%-8s %-8s %8s %10s" corner rs drop_300u change]
foreach run $runs {
    lassign $run corner kind scale handle
    set drop [study_figure res_tc "$corner $kind" $handle drop_300u]
    if {$drop eq ""} {
        set status 2
        continue
    }
    if {$kind eq "model"} { set base $drop }
    set change [expr {$kind eq "model" ? "" : [format "%+.1f mV" [expr {1000 * ($drop - $base)}]]}]
    puts [format "%-8s x%-7.4f %8.4f %10s" $corner $scale $drop $change]
}
exit $status
