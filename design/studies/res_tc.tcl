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

proc header {combined process res temperature parameters} {
    set rescap [dict get {nom typical high high low low} $res]
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
                   ".param process_mc_factor=1" ".param mismatch_factor=1" \
                   ".include [file join $combined continuous parameters_fet_$process.spice]" \
                   ".include $parameters" \
                   ".include [file join $combined continuous parameters_cap_$res.spice]"]
    foreach name {models_global models_fet models_bjt models_diodes models_resistors models_capacitors} {
        lappend lines ".include [file join $combined continuous $name.spice]"
    }
    lappend lines ".include [file join $combined corners $process.spice]" \
        ".include [file join $combined corners $process specialized_cells.spice]" \
        ".include [file join $combined rescap res_${rescap}__cap_${rescap}.spice]" \
        ".include [file join $combined rescap res_${rescap}__cap_${rescap}__lin.spice]" \
        ".temp $temperature"
    return $lines
}

# parameter file with the sheet resistance scaled, or the kit's own at factor 1
proc parameters {combined folder res factor} {
    set source [file join $combined continuous parameters_res_$res.spice]
    if {$factor == 1} { return $source }
    set stream [open $source]
    set text [read $stream]
    close $stream
    set count [regsub {(\.param sw_sky130_fd_pr__res_xhigh_po_rs = )\{([^\}]*)\}} $text \
                   "\\1{(\\2)*$factor}" text]
    if {$count != 1} {
        puts stderr "res_tc: no res_xhigh_po sheet resistance in $source"
        exit 2
    }
    set path [file join $folder parameters_res_${res}_[format %.4f $factor].spice]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

set tc1 [expr {-1.47e-3 - 5e-7 * 2000}]
set tc2 2.7e-6
set runs {}
foreach {corner process res temperature} {tt_m40 tt nom -40 tt_85 tt nom 85 ss_m40 ss high -40 ff_85 ff low 85} {
    set step [expr {$temperature - 25}]
    set factor [expr {1 + $tc1 * $step + $tc2 * $step * $step}]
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
    set result [ratio::finish $handle]
    set drop [ratio::figure $result drop_300u]
    if {[dict get $result code] || [llength [dict get $result errors]] || $drop eq ""} {
        puts stderr "res_tc: $corner $kind failed; see [dict get $result log]"
        set status 2
        continue
    }
    if {$kind eq "model"} { set base $drop }
    set change [expr {$kind eq "model" ? "" : [format "%+.1f mV" [expr {1000 * ($drop - $base)}]]}]
    puts [format "%-8s x%-7.4f %8.4f %10s" $corner $scale $drop $change]
}
exit $status
