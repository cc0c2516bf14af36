# Forward current of MN2's twelve drain junctions with the p-well on A above
# the drains, as the kit's nfet_g5v0d10v5 model gives it, gate on the drains
# tclsh design/studies/drain_junction.tcl

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] benches ratio_run.tcl]

set folder [file join $ratio::root build studies drain_junction]
set steps {0.10 0.15 0.20 0.25 0.30}
set runs {}
foreach {process temperature} {tt 27 tt 85 ff 85 ss 85} {
    set lines [list ".lib $ratio::models $process" ".temp $temperature" \
        "Vwell well 0 0" "Vsource source 0 0" "Vdrain drain 0 0"]
    for {set unit 1} {$unit <= 12} {incr unit} {
        lappend lines "XM2_$unit drain drain source well sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58"
    }
    lappend lines ".control"
    foreach step $steps {
        lappend lines "alter vwell dc = $step" "alter vsource dc = $step" "op" \
            "let junction = -i(vwell) * 1e9" "echo \"na_[string map {. p} $step] = \$&junction\""
    }
    lappend lines ".endc"
    lappend runs "${process}_$temperature" [ratio::start [file join $folder ${process}_$temperature] "drain_junction $process $temperature" $lines]
}

puts [format "%-8s %s" "A - n2" [join [lmap step $steps { format %8s "${step} V" }] ""]]
foreach {corner run} $runs {
    set result [ratio::finish $run]
    if {[dict get $result code] || [llength [dict get $result errors]]} { error "$corner: ngspice failed" }
    set row [format %-8s $corner]
    foreach step $steps {
        set value [ratio::figure $result na_[string map {. p} $step]]
        if {$value eq ""} { error "$corner: no figure at $step V" }
        append row [format %8.2f $value]
    }
    puts "$row  nA"
}
