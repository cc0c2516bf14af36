# Rf (eight 20 kOhm res_xhigh_po units in series) at the nine corners, as the
# kit's model gives it and with the card's temperature coefficient applied by hand.
# tclsh design/studies/rf_value.tcl

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches ratio_run.tcl]
source [file join [file dirname [file normalize [info script]]] corner_header.tcl]

set combined [file join $ratio::pdk sky130A libs.tech combined]
set folder [file join $ratio::root build studies rf_value]
file mkdir $folder

# probe deck: the chain as the converter netlists it, 0.1 V across
set units 8
set body [list "Vprobe top 0 0.1"]
for {set i 1} {$i <= $units} {incr i} {
    set upper [expr {$i == 1 ? "top" : "n[expr {$i - 1}]"}]
    set lower [expr {$i == $units ? "0" : "n$i"}]
    lappend body "XRF_$i $upper $lower 0 sky130_fd_pr__res_xhigh_po_0p69 l=6.34"
}
lappend body ".control" "op" "let rf = -0.1 / i(vprobe)" {echo "rf = $&rf"} ".endc"

set corners {tt_m40 tt nom -40 tt_27 tt nom 27 tt_85 tt nom 85
             ss_m40 ss high -40 ss_27 ss high 27 ss_85 ss high 85
             ff_m40 ff low -40 ff_27 ff low 27 ff_85 ff low 85}
set runs {}
foreach {corner process res temperature} $corners {
    set lines [concat [header $combined $process $res $temperature [parameters $combined $folder $res 1]] $body]
    lappend runs [list $corner $res $temperature [ratio::start [file join $folder $corner] "rf_value $corner" $lines]]
}

set status 0
set nominal ""
puts [format "%-8s %10s %10s %10s %8s" corner model_kohm card_kohm hand_kohm card/nom]
foreach run $runs {
    lassign $run corner res temperature handle
    set value [study_figure rf_value $corner $handle rf]
    if {$value eq ""} {
        set status 2
        continue
    }
    if {$corner eq "tt_27"} { set nominal $value }
    lappend values $corner $res $temperature $value
}
if {$nominal eq ""} {
    puts stderr "rf_value: no tt_27 value"
    exit 2
}

# hand: tt_27 value scaled by the corner's sheet resistance and the card's factor
foreach {corner res temperature value} $values {
    set sheet [dict get {nom 2000 high 2300 low 1700} $res]
    set factor [card_factor $sheet $temperature]
    set card [expr {$value * $factor}]
    set hand [expr {$nominal * $sheet / 2000.0 * $factor}]
    puts [format "%-8s %10.2f %10.2f %10.2f %8.3f" $corner [expr {$value / 1e3}] \
              [expr {$card / 1e3}] [expr {$hand / 1e3}] [expr {$card / $nominal}]]
}
exit $status
