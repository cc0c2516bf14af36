# dc_shift two ways: the comparison of the op bench with the .dc sweep

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root design iv analysis dc_sweep.tcl]

proc sweep_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# OUT in V at the six points, bench then sweep; dc_shift_mv as the bench prints it
proc sweep_case {bench_out sweep_out {false_point ""}} {
    set bench [dict create]
    set sweep [dict create]
    set shift 0.0
    set other_shift 0.0
    foreach point $dc_sweep::points level $bench_out other $sweep_out {
        dict set bench out_$point $level
        dict set sweep sweep_out_$point $other
        dict set sweep sweep_off_$point [expr {$point eq $false_point}]
        set shift [expr {max($shift, abs($level - [lindex $bench_out 0]) * 1000)}]
        set other_shift [expr {max($other_shift, abs($other - [lindex $sweep_out 0]) * 1000)}]
    }
    dict set bench dc_shift_mv $shift
    dict set sweep sweep_shift_mv $other_shift
    dc_sweep::compare $bench $sweep
}

set sweep_base {2.2010 2.2010 2.2008 2.2008 2.2007 2.2005}

test sweep-same {the same outputs both ways} -body {
    lassign [sweep_case $sweep_base $sweep_base] shift problems
    list [format %.4f $shift] $problems
} -result {0.5000 {}}

test sweep-inside {the sweep's shift 0.09 mV above the bench's} -body {
    lassign [sweep_case $sweep_base {2.2010 2.2010 2.2008 2.2008 2.2007 2.20041}] shift problems
    list [format %.4f $shift] $problems
} -result {0.5900 {}}

test sweep-past-above {the sweep's shift 0.11 mV above the bench's} -body {
    lassign [sweep_case $sweep_base {2.2010 2.2010 2.2008 2.2008 2.2007 2.20039}] shift problems
    llength $problems
} -result 1

test sweep-past-below {the sweep's shift 0.11 mV below the bench's} -body {
    lassign [sweep_case $sweep_base {2.2010 2.2010 2.2008 2.2008 2.2007 2.20061}] shift problems
    lindex $problems 0
} -match glob -result {dc_shift is 0.3900 mV from the sweep and 0.5000 mV*}

# The largest change over the six points is taken inside ngspice (vecmax in the
# sweep deck), so no case here checks that pick; the real run of dc_sweep.tcl does.

test sweep-sense {OUT rises in one and falls in the other by the same amount} -body {
    lassign [sweep_case $sweep_base {2.2010 2.2010 2.2012 2.2012 2.2013 2.2015}] shift problems
    lindex $problems 0
} -match glob -result {OUT moves -0.5000 mV from 10n to 300u in the op bench and +0.5000 mV in the sweep}

test sweep-false-first {the sweep's 10 nA point on a false state} -body {
    lassign [sweep_case $sweep_base $sweep_base 10n] shift problems
    lindex $problems 0
} -result {the sweep's point at 10n breaks the operating-point check}

test sweep-false-last {the sweep's 300 uA point on a false state} -body {
    lassign [sweep_case $sweep_base $sweep_base 300u] shift problems
    llength $problems
} -result 1

test sweep-current {a garbled current} -body {
    sweep_error { dc_sweep::exponent 10x }
} -result {req: '10x' is not a number}

# a deck that prints nothing the comparison needs
test sweep-run-missing {ngspice prints no figure} -body {
    sweep_error {
        tfv::run [file join $root build tests dc_sweep_empty] "empty deck" \
            {"R1 a 0 1k" "V1 a 0 1" ".control" "op" ".endc"} {dc_shift_mv} dc_sweep
    }
} -match glob -result {dc_sweep: empty deck printed no dc_shift_mv*}

cleanupTests
