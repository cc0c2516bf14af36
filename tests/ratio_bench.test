# Ratio benches: hand check, err_pct on mis-sized arrays, broken netlists

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root benches ratio_run.tcl]

set ratio_deck [file join $root benches ratio_1_6.sp]
set ratio_cases [file join $root tests cases]
set ratio_folder [file join $root build ratio_tests]

# the [[spec]] rows on a figure, each as a dict of its keys
proc ratio_rows {figure} {
    global root
    set stream [open [file join $root signoff prims_sky130.toml]]
    set text [read $stream]
    close $stream
    set rows {}
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![string match "spec\]\]*" $block]} continue
        set row [dict create]
        foreach {- key value} [regexp -all -line -inline {^(\w+) = (.*)$} $block] {
            dict set row $key [string trim $value \"]
        }
        if {[dict exists $row figure] && [dict get $row figure] eq $figure} { lappend rows $row }
    }
    return $rows
}

# the corner row's limit, so that the tests follow the table
proc ratio_limit {figure} {
    foreach row [ratio_rows $figure] {
        if {![dict exists $row samples]} { return [dict get $row max] }
    }
    error "no corner row on $figure"
}

proc ratio_verdict {result drawn limit} {
    set ratio [ratio::figure $result ratio]
    set error [ratio::figure $result err_pct]
    if {$error eq ""} {
        return "no figure, exit [dict get $result code]"
    }
    set expected [expr {100 * abs($ratio / $drawn - 1)}]
    list side [expr {$ratio > $drawn ? "high" : "low"}] \
        consistent [expr {abs($error - $expected) < 1e-4}] \
        passes [expr {$error <= $limit}]
}

set ratio_max [ratio_limit ratio_1_6.err_pct]

# every run at once; each ngspice keeps to one thread
set hand [open |[list [info nameofexecutable] [file join $root benches ratio_hand.tcl] \
                     -netlist [file join $ratio_cases ratio_1_6.spice] 2>@1] r]
set started [dict create]
foreach name {ratio_1_6 ratio_1_6_wide ratio_1_6_narrow ratio_1_6_garbled ratio_wrong_cell} {
    dict set started $name [ratio::start_bench $ratio_deck [file join $ratio_cases $name.spice] \
                                [file join $ratio_folder $name]]
}
set hand_output [read $hand]
set hand_code [catch {close $hand}]
set ratio_results [dict map {name run} $started { ratio::finish $run }]

test ratio-hand {hand prediction and bench agree on the deviation from 6 within 30%} -body {
    regexp -line {^agreement = (\S+)$} $hand_output - agreement
    list $hand_code [expr {abs($agreement - 1) <= 0.30}]
} -result {0 1}

test ratio-drawn {the drawn 1:6 array passes with a consistent err_pct} -body {
    ratio_verdict [dict get $ratio_results ratio_1_6] 6 $ratio_max
} -result {side high consistent 1 passes 1}

test ratio-wide {MN2 6% too wide reads past the limit} -body {
    ratio_verdict [dict get $ratio_results ratio_1_6_wide] 6 $ratio_max
} -result {side high consistent 1 passes 0}

test ratio-narrow {MN2 6% too narrow reads past the limit, as a positive err_pct} -body {
    set result [dict get $ratio_results ratio_1_6_narrow]
    list {*}[ratio_verdict $result 6 $ratio_max] positive [expr {[ratio::figure $result err_pct] > 0}]
} -result {side low consistent 1 passes 0 positive 1}

foreach {name case} {missing ratio_wrong_cell garbled ratio_1_6_garbled} {
    test ratio-$name "a $name cell gives no figure and a failed run" -body {
        set result [dict get $ratio_results $case]
        list [ratio::figure $result err_pct] [expr {[dict get $result code] != 0}]
    } -result {{} 1}
}

test ratio-rows {each cell has a row at every corner and a 40-sample row at tt_27} -body {
    lmap bench {ratio_1_6 ratio_2_2 ratio_2_2r2 ratio_2_6} {
        lmap row [ratio_rows $bench.err_pct] {
            list [dict get $row max] [expr {[dict exists $row samples] ? [dict get $row samples] : 0}] \
                [expr {[dict exists $row corners] ? [dict get $row corners] : "all"}]
        }
    }
} -result [lrepeat 4 [list [list $ratio_max 0 all] [list $ratio_max 40 {["tt_27"]}]]]

cleanupTests
