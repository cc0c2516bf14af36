# Mirror and pair benches on stand-ins, and the Pelgrom comparison on made-up sample logs

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root benches ratio_run.tcl]
lappend auto_path [file join $root ragcell]
package require ragcell

set prims_cases [file join $root tests cases]
set prims_folder [file join $root build prims_tests]
file delete -force $prims_folder

# the limit of a figure's corner row in prims_sky130.toml
proc prims_limit {figure} {
    global root
    set stream [open [file join $root signoff prims_sky130.toml]]
    set text [read $stream]
    close $stream
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![string match "spec\]\]*" $block] || [string match *samples* $block]} continue
        if {[regexp -line "^figure = \"$figure\"$" $block] && [regexp -line {^max = (\S+)$} $block - max]} {
            return $max
        }
    }
    error "no corner row on $figure"
}

# every bench run at once; each ngspice keeps to one thread
set runs [dict create]
foreach {bench cases} {
    mirror_mn_tail {mirror_tail_gain_11p01 mirror_tail_gain_10p99 mirror_tail_gain_8p99 mirror_tail_gain_9p01
                    mirror_tail_garbled mirror_wrong_cell}
    offset_mn_tia  {pair_tia_offset_5p01 pair_tia_offset_4p99 pair_tia_offset_m5p01 pair_tia_offset_60
                    pair_tia_offset_400 pair_tia_flat}
} {
    foreach case $cases {
        dict set runs $case [ratio::start_bench [file join $root benches $bench.sp] \
                                 [file join $prims_cases $case.spice] [file join $prims_folder $case]]
    }
}
set results [dict map {case run} $runs { ratio::finish $run }]

proc figure_of {case name} {
    global results
    ratio::figure [dict get $results $case] $name
}

set mirror_max [prims_limit mirror_mn_tail.err_pct]
set offset_max [prims_limit offset_mn_tia.vos_mv]

# mirror ratio
foreach {case ratio} {
    mirror_tail_gain_11p01 11.01
    mirror_tail_gain_10p99 10.99
    mirror_tail_gain_8p99  8.99
    mirror_tail_gain_9p01  9.01
} {
    set expected [expr {100 * abs($ratio / 10.0 - 1)}]
    set verdict [expr {$expected > $mirror_max ? "past" : "inside"}]
    test prims-mirror-$case "a 1:10 mirror that copies $ratio reads $expected% and lies $verdict the limit" -body {
        set error [figure_of $case err_pct]
        list [format %.3f $error] [expr {$error > $mirror_max ? "past" : "inside"}]
    } -result [list [format %.3f $expected] $verdict]
}

test prims-mirror-sign {a low copy reads a negative deviation and a positive error} -body {
    list [expr {[figure_of mirror_tail_gain_8p99 dev_pct] < 0}] [expr {[figure_of mirror_tail_gain_8p99 err_pct] > 0}]
} -result {1 1}

foreach case {mirror_tail_garbled mirror_wrong_cell} {
    test prims-mirror-$case "$case gives no figure and a failed run" -body {
        set result [dict get $results $case]
        list [ratio::figure $result err_pct] [expr {[dict get $result code] != 0 || [llength [dict get $result errors]] > 0}]
    } -result {{} 1}
}

# pair offset
foreach {case offset} {
    pair_tia_offset_5p01  5.01
    pair_tia_offset_4p99  4.99
    pair_tia_offset_m5p01 -5.01
    pair_tia_offset_60    60
} {
    set verdict [expr {abs($offset) > $offset_max ? "past" : "inside"}]
    test prims-offset-$case "a pair with $offset mV of offset lies $verdict the limit" -body {
        set signed [figure_of $case offset_mv]
        set magnitude [figure_of $case vos_mv]
        list [format %.3f $signed] [format %.3f $magnitude] [expr {$magnitude > $offset_max ? "past" : "inside"}]
    } -result [list [format %.3f $offset] [format %.3f [expr {abs($offset)}]] $verdict]
}

# The sweep reaches 0.3 V each way, so that a pair drawn 1:3 (the fault
# pair_uneven, about 70 mV) reads a figure rather than voiding its runs.
foreach case {pair_tia_offset_400 pair_tia_flat} {
    test prims-offset-$case "$case has no balance point in the sweep, so no figure and a failed run" -body {
        set result [dict get $results $case]
        list [ratio::figure $result vos_mv] [expr {[dict get $result code] != 0 || [llength [dict get $result errors]] > 0}]
    } -result {{} 1}
}

# Pelgrom comparison on made-up samples of offset_mn_tia. The pair's 8 fingers
# of 10/1 a side give 8.2 mV um x sqrt(2 / 80 um2) = 1.2966 mV.
set hand_folder [file join $prims_folder hand]
file mkdir [file join $hand_folder spice]
set netlist [ragcell::pair_netlist [ragcell::kit sky130] -name mn_pair_tia -w 20 -l 1 -units 4]
set stream [open [file join $hand_folder spice mn_pair_tia.spice] w]
puts $stream ".subckt mn_pair_tia [dict get $netlist ports]\n[join [dict get $netlist lines] \n]\n.ends"
close $stream

# 40 samples at +s and -s in turn, so the sample sigma is s sqrt(40/39)
proc hand_run {name sigma {count 40} {garbled 0}} {
    global hand_folder root
    set run [file join $hand_folder $name]
    set step [expr {$sigma / sqrt(40.0 / 39.0)}]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set folder [file join $run offset_mn_tia tt_27_sample_$sample]
        file mkdir $folder
        set value [expr {$sample % 2 ? $step : -$step}]
        set stream [open [file join $folder run.log] w]
        if {$garbled && $sample == 7} {
            puts $stream "offset_mv = nan"
        } else {
            puts $stream "offset_mv = $value\nvos_mv = [expr {abs($value)}]"
        }
        close $stream
    }
    set code [catch {exec [info nameofexecutable] [file join $root benches mismatch_hand.tcl] -run $run \
                         -netlists [file join $hand_folder spice] offset_mn_tia 2>@1} output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    list $status $output
}

set predicted [expr {8.2 * sqrt(2.0 / 80)}]

test prims-hand-predicted {the script's prediction is the hand value} -body {
    lassign [hand_run equal $predicted] status output
    regexp -line {^predicted_sigma = (\S+)$} $output - value
    list $status $value [format %.3f $predicted]
} -result {0 1.297 1.297}

foreach {name factor status} {
    inside_low   0.71 0
    past_low     0.69 1
    inside_high  1.29 0
    past_high    1.31 1
    double       0.50 1
} {
    test prims-hand-$name "sampled sigma at predicted / $factor gives exit $status" -body {
        lassign [hand_run $name [expr {$predicted / $factor}]] code output
        regexp -line {^agreement = (\S+)$} $output - agreement
        list $code [format %.2f $agreement]
    } -result [list $status [format %.2f $factor]]
}

test prims-hand-short {39 samples are refused} -body {
    lassign [hand_run short $predicted 39] code output
    list $code [string match "*39 sample(s)*not 40*" $output]
} -result {2 1}

test prims-hand-garbled {a sample log without a number fails} -body {
    lassign [hand_run garbled $predicted 40 1] code output
    list $code [string match "*prints no number for offset_mv*" $output]
} -result {2 1}

test prims-hand-missing {a missing run folder fails} -body {
    set code [catch {exec [info nameofexecutable] [file join $root benches mismatch_hand.tcl] \
                         -run [file join $hand_folder nothing] -netlists [file join $hand_folder spice] \
                         offset_mn_tia 2>@1} output options]
    list [lindex [dict get $options -errorcode] 2] [string match "*0 sample(s)*" $output]
} -result {2 1}

test prims-rows {every mirror and offset bench has a corner row and a 40-sample row at one limit} -body {
    global root
    set stream [open [file join $root signoff prims_sky130.toml]]
    set text [read $stream]
    close $stream
    set missing {}
    foreach deck [glob -directory [file join $root benches] mirror_*.sp offset_*.sp] {
        set bench [file rootname [file tail $deck]]
        set rows [regexp -all -inline "name = \"${bench}(_mismatch)?\"\nfigure = \"$bench\\.\[a-z_\]+\"\ncell = \"\\S+\"\nmax = (\\S+)" $text]
        if {[llength $rows] != 6 || [lindex $rows 2] ne [lindex $rows 5]} { lappend missing $bench }
    }
    set missing
} -result {}

cleanupTests
