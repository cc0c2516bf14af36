# First-order ratio from one finger's gds/Id, against the bench on the schematic at tt_27.
# tclsh benches/ratio_hand.tcl [-netlist FILE] [CELL ...]
# (default mn_array_1_6 from build/sky130/spice; exit 1 on a disagreement)

source [file join [file dirname [file normalize [info script]]] ratio_run.tcl]

set tolerance 0.30
set netlist ""
if {[lindex $argv 0] eq "-netlist"} {
    set netlist [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
set cells [expr {[llength $argv] ? $argv : "mn_array_1_6"}]
if {$netlist ne "" && [llength $cells] > 1} {
    puts stderr "ratio_hand: -netlist takes one cell"
    exit 2
}
set status 0

foreach cell $cells {
    if {![regexp {^mn_array_(\d+)_(\d+)} $cell - units_mn1 units_mn2]} {
        puts stderr "ratio_hand: $cell is not an mn_array cell"
        exit 2
    }
    set drawn [expr {double($units_mn2) / $units_mn1}]
    set deck [file join $ratio::root benches ratio_[string range $cell 9 end].sp]
    set schematic [expr {$netlist ne "" ? $netlist : [file join $ratio::root build sky130 spice $cell.spice]}]
    set folder [file join $ratio::root build ratio_hand \
                    [expr {$netlist ne "" ? [file rootname [file tail $netlist]] : $cell}]]

    # bias, as the bench sets it
    set stream [open $deck]
    set text [read $stream]
    close $stream
    if {![regexp -line {^\.param i_ref=(\S+)u$} $text - reference_ua]
        || ![regexp -line {^\.param drain_step=(\S+)$} $text - step]
        || ![regexp -line {^Vsource a 0 (\S+)$} $text - source]} {
        puts stderr "ratio_hand: $deck sets no i_ref, drain_step or source voltage"
        exit 2
    }

    # MN1's fingers
    set stream [open $schematic]
    set fingers [regexp -all -line -inline {^XM1_\d+ D1 G A A (\S+) w=(\S+) l=(\S+)$} [read $stream]]
    close $stream
    lassign [lrange $fingers 0 3] - device width length
    set count [expr {[llength $fingers] / 4}]
    set finger_current [expr {double($reference_ua) / $count}]

    # one finger at MN1's point, one at MN2's drain
    set probe "@m.%s.m$device"
    set lines [list \
        ".lib $ratio::models tt" ".temp 27" \
        "Vsource a 0 $source" \
        "Iref 0 g ${finger_current}u" \
        "Xone g g a a $device w=$width l=$length" \
        "Eshift d2 step g 0 1" \
        "Vstep step 0 $step" \
        "Xtwo d2 g a a $device w=$width l=$length" \
        ".control" "op" \
        "let vds_mn1 = v(g) - v(a)" \
        "let gds_id_mn1 = [format $probe xone]\[gds\] / [format $probe xone]\[id\]" \
        "let gds_id_mn2 = [format $probe xtwo]\[gds\] / [format $probe xtwo]\[id\]" \
        "let gm_id_mn1 = [format $probe xone]\[gm\] / [format $probe xone]\[id\]" \
        "print vds_mn1 gds_id_mn1 gds_id_mn2 gm_id_mn1" \
        ".endc"]
    set unit [ratio::start [file join $folder unit] "$cell unit finger" $lines]
    set bench [ratio::start_bench $deck $schematic [file join $folder bench]]
    set unit [ratio::finish $unit]
    set bench [ratio::finish $bench]

    set vds [ratio::figure $unit vds_mn1]
    set gds_id [ratio::figure $unit gds_id_mn1]
    set gds_id_far [ratio::figure $unit gds_id_mn2]
    set gm_id [ratio::figure $unit gm_id_mn1]
    set simulated [ratio::figure $bench ratio]
    foreach run [list $unit $bench] {
        if {[dict get $run code] || [llength [dict get $run errors]]} {
            puts stderr "ratio_hand: $cell: ngspice failed; see [dict get $run log]"
            exit 2
        }
    }
    if {"" in [list $vds $gds_id $gds_id_far $gm_id $simulated]} {
        puts stderr "ratio_hand: $cell: a run printed no figure; see [dict get $unit log] and [dict get $bench log]"
        exit 2
    }

    # I = I0 (1 + lambda Vds), so gds/Id = lambda / (1 + lambda Vds) at MN1's drain
    set lambda [expr {$gds_id / (1 - $gds_id * $vds)}]
    set predicted [expr {$drawn * (1 + $lambda * ($vds + $step)) / (1 + $lambda * $vds)}]
    set averaged [expr {$drawn * exp($step * ($gds_id + $gds_id_far) / 2)}]
    set agreement [expr {($predicted / $drawn - 1) / ($simulated / $drawn - 1)}]

    puts "cell = $cell"
    puts [format "vds_mn1 = %.4f" $vds]
    puts [format "gds_id_mn1 = %.5f" $gds_id]
    puts [format "gds_id_mn2 = %.5f" $gds_id_far]
    puts [format "gm_id_mn1 = %.3f" $gm_id]
    puts [format "lambda = %.5f" $lambda]
    puts [format "predicted = %.5f" $predicted]
    puts [format "averaged = %.5f" $averaged]
    puts [format "simulated = %.5f" $simulated]
    puts [format "agreement = %.4f" $agreement]
    if {abs($agreement - 1) > $tolerance} {
        puts "ratio_hand: $cell: predicted and simulated deviations from [format %g $drawn] differ by more than [expr {round(100 * $tolerance)}]%"
        set status 1
    }
}
exit $status
