# Path and ladder benches on stand-in netlists, and the runner's output parsing

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root benches ratio_run.tcl]

set bench_cases [file join $root tests cases]
set bench_folder [file join $root build path_tests]

# the limit of the corner row on a figure, so that the tests follow the table
proc row_limit {figure} {
    global root
    set stream [open [file join $root signoff prims_sky130.toml]]
    set text [read $stream]
    close $stream
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![string match "spec\]\]*" $block] || [string match "*samples =*" $block]} continue
        if {[regexp -line "^figure = \"$figure\"$" $block] && [regexp -line {^max = (\S+)$} $block - limit]} {
            return $limit
        }
    }
    error "no corner row on $figure"
}

# section share error, as the ladder deck computes it
proc share_error {measured drawn} {
    set measured_sum [tcl::mathop::+ {*}$measured]
    set drawn_sum [tcl::mathop::+ {*}$drawn]
    set worst 0
    foreach value $measured unit $drawn {
        set worst [expr {max($worst, 100 * abs(($value / $measured_sum) / ($unit / $drawn_sum) - 1))}]
    }
    return $worst
}

set drop_max [row_limit path.drop_300u]
set ladder_max [row_limit ladder_path.err_pct]
set path_deck [file join $root benches path.sp]
set ladder_deck [file join $root benches ladder_path.sp]

# every run at once; each ngspice keeps to one thread
set started [dict create]
foreach name {path_resistor path_resistor_over path_wrong_cell path_garbled} {
    dict set started $name [ratio::start_bench $path_deck [file join $bench_cases $name.spice] \
                                [file join $bench_folder $name]]
}
foreach name {ladder_path_ideal ladder_path_r2_over ladder_path_r2_under ladder_path_r2_worst
              ladder_path_r3_worst} {
    dict set started $name [ratio::start_bench $ladder_deck [file join $bench_cases $name.spice] \
                                [file join $bench_folder $name]]
}
dict set started ladder_wrong_cell [ratio::start_bench $ladder_deck \
                                        [file join $bench_cases path_resistor.spice] \
                                        [file join $bench_folder ladder_wrong_cell]]
set results [dict map {name run} $started { ratio::finish $run }]

# path drop

test path-hand {every drop is the forced current times 5.8 kOhm} -body {
    set result [dict get $results path_resistor]
    set bad {}
    foreach {point current} {10n 10e-9 100n 100e-9 1u 1e-6 10u 10e-6 100u 100e-6 300u 300e-6} {
        set drop [ratio::figure $result drop_$point]
        if {$drop eq "" || abs($drop / ($current * 5.8e3) - 1) > 1e-6} { lappend bad "$point $drop" }
    }
    list [dict get $result code] [dict get $result errors] $bad
} -result {0 {} {}}

test path-under {1.740 V at 300 uA is inside the drop limit} -body {
    set drop [ratio::figure [dict get $results path_resistor] drop_300u]
    list [format %.4f $drop] [expr {$drop <= $drop_max}]
} -result {1.7400 1}

test path-over {1.752 V at 300 uA is past the drop limit} -body {
    set drop [ratio::figure [dict get $results path_resistor_over] drop_300u]
    list [format %.4f $drop] [expr {$drop <= $drop_max}]
} -result {1.7520 0}

foreach {name case} {missing path_wrong_cell garbled path_garbled} {
    test path-$name "a $name cell gives no figure and a failed run" -body {
        set result [dict get $results $case]
        list [ratio::figure $result drop_300u] [expr {[dict get $result code] != 0}]
    } -result {{} 1}
}

# ladder section shares

test ladder-ideal {resistors at the drawn values read no error, with the hand values} -body {
    set result [dict get $results ladder_path_ideal]
    list [dict get $result code] [expr {[ratio::figure $result err_pct] < 1e-6}] \
        [format %.2f [ratio::figure $result r3_ohm]] [format %.1f [ratio::figure $result r2_ohm]] \
        [format %.0f [ratio::figure $result r1_ohm]]
} -result {0 1 500.00 5000.0 1000000}

foreach {case passes} {ladder_path_r2_over 0 ladder_path_r2_under 1 ladder_path_r2_worst 0 ladder_path_r3_worst 0} {
    test ladder-$case "$case reads the hand share error" -body {
        set stream [open [file join $bench_cases $case.spice]]
        regexp {R3 IN n2 (\S+)\nR2 n2 n1 (\S+)\nR1 n1 A (\S+)} [read $stream] - r3 r2 r1
        close $stream
        set expected [share_error [list $r3 $r2 $r1] {0.025 0.25 50}]
        set error [ratio::figure [dict get $results $case] err_pct]
        list [expr {abs($error - $expected) < 1e-4}] [expr {$error <= $ladder_max}]
    } -result [list 1 $passes]
}

test ladder-worst-order {the larger section error is taken on either section} -body {
    list [format %.2f [ratio::figure [dict get $results ladder_path_r2_worst] err_pct]] \
        [format %.2f [ratio::figure [dict get $results ladder_path_r3_worst] err_pct]]
} -result {6.96 7.01}

test ladder-missing {a netlist without the ladder gives no figure and a failed run} -body {
    set result [dict get $results ladder_wrong_cell]
    list [ratio::figure $result err_pct] [expr {[dict get $result code] != 0}]
} -result {{} 1}

# runner output

test parse-1 {figures are plain decimal numbers; nan, inf and hex are not} -body {
    dict get [ratio::parse "a = 1.5e-03\nb = nan\nc = inf\nd = 0x10\ne = -2\nf = .5"] figures
} -result {a 1.5e-03 e -2 f .5}

test parse-2 {an ngspice error line is reported} -body {
    dict get [ratio::parse "Error: no such function as sum,\nerr_pct = 1"] errors
} -result {{Error: no such function as sum,}}

test parse-3 {a word that only starts with error is no error line} -body {
    dict get [ratio::parse "errors_seen = 0"] errors
} -result {}

cleanupTests
