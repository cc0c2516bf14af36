# buffer_stab on stand-ins: G from the converter's operating point, and the least margin and bandwidth

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root benches ratio_run.tcl]

namespace eval ::stab {
    variable cases [file join $::root tests cases]
    variable folder [file join $::root build stab_tests]
    variable points {10n 30u 100u 150u 200u 300u}

    # the stand-in converter's G at each point, and the stand-in buffer's
    # DC gain and first pole (1 mS into 1 MOhm and 15.915 pF)
    variable levels {2.15 1.3 1.1 1.0 0.9 0.7}
    variable gain 1000.0
    variable first_pole [expr {1 / (2 * acos(-1) * 1e6 * 15.915e-12)}]
}

proc stab::text {name} {
    variable cases
    set stream [open [file join $cases stab_$name.spice]]
    set text [read $stream]
    close $stream
    return $text
}

# second pole of a stand-in at level x, by the pwl on Bsecond
proc stab::second_pole {name x} {
    regexp -line {^Bsecond .*pwl\(v\(INP\), ([^)]*)\)} [text $name] - corners
    set corners [regexp -all -inline {[-+0-9.e]+} $corners]
    foreach {x0 y0} [lrange $corners 0 end-2] {x1 y1} [lrange $corners 2 end] {
        if {$x1 eq ""} break
        if {$x >= $x0 - 1e-12 && $x <= $x1 + 1e-12} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x lies outside the corners of $name"
}

# loop gain K / ((1 + s/p1)(1 + s/p2)) at f
proc stab::loop {f p2} {
    variable gain
    variable first_pole
    set a [expr {$f / $first_pole}]
    set b [expr {$f / $p2}]
    # (1 + ja)(1 + jb) = (1 - ab) + j(a + b)
    list [expr {$gain * (1 - $a * $b) / ((1 - $a * $b) ** 2 + ($a + $b) ** 2)}] \
        [expr {-$gain * ($a + $b) / ((1 - $a * $b) ** 2 + ($a + $b) ** 2)}]
}

# bisection on a log frequency for a falling function of f
proc stab::crossing {function} {
    set low 1e3
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$function $middle] > 0} { set low $middle } else { set high $middle }
    }
    expr {sqrt($low * $high)}
}

proc stab::loop_excess {p2 f} {
    lassign [loop $f $p2] re im
    expr {hypot($re, $im) - 1}
}

# |T| / |T(0)| less 1/sqrt(2), with T = L / (1 + L)
proc stab::closed_excess {p2 f} {
    variable gain
    lassign [loop $f $p2] re im
    set magnitude [expr {hypot($re, $im) / hypot(1 + $re, $im)}]
    expr {$magnitude / ($gain / (1 + $gain)) - sqrt(0.5)}
}

# phase margin (degrees) and closed-loop -3 dB point (MHz) by hand
proc stab::hand {p2} {
    variable first_pole
    set unity [crossing [list stab::loop_excess $p2]]
    set margin [expr {180 - (atan($unity / $first_pole) + atan($unity / $p2)) * 180 / acos(-1)}]
    list $margin [expr {[crossing [list stab::closed_excess $p2]] / 1e6}]
}

proc stab::run_all {} {
    variable folder
    variable cases
    variable results
    set runs {}
    foreach name {least_first least_last no_crossing unsettled} {
        dict set runs $name [ratio::start_bench [file join $::root benches buffer_stab.sp] \
                                 [file join $cases stab_$name.spice] [file join $folder $name]]
    }
    dict for {name run} $runs { dict set results $name [ratio::finish $run] }
}

proc stab::figure {name key} {
    variable results
    ratio::figure [dict get $results $name] $key
}

if {![info exists stab::results]} { stab::run_all }

test stab-clean {every stand-in run exits 0 with no ngspice error} -body {
    set bad {}
    dict for {name result} $stab::results {
        if {[dict get $result code] != 0 || [llength [dict get $result errors]]} {
            lappend bad "$name [dict get $result code] [dict get $result errors]"
        }
    }
    return $bad
} -result {}

test stab-level {G at every point is the stand-in converter's own} -body {
    set bad {}
    foreach point $stab::points level $stab::levels {
        set g [stab::figure least_first g_$point]
        if {$g eq "" || abs($g - $level) > 1e-4} { lappend bad "$point $g $level" }
    }
    return $bad
} -result {}

test stab-hand {every margin within 0.5 degrees and every bandwidth within 1% of the hand figure} -body {
    set bad {}
    foreach name {least_first least_last} {
        foreach point $stab::points level $stab::levels {
            lassign [stab::hand [stab::second_pole $name $level]] margin band
            set pm [stab::figure $name pm_$point]
            set bw [stab::figure $name bw_${point}_mhz]
            if {$pm eq "" || abs($pm - $margin) > 0.5} { lappend bad "$name pm_$point $pm $margin" }
            if {$bw eq "" || abs($bw / $band - 1) > 0.01} { lappend bad "$name bw_$point $bw $band" }
        }
    }
    return $bad
} -result {}

foreach {name point} {least_first 10n least_last 300u} {
    test stab-pm-$name "pm_min is the margin at $point, the least of the six" -body {
        set least [stab::figure $name pm_min]
        set margins [lmap other $stab::points { stab::figure $name pm_$other }]
        list [expr {$least == [stab::figure $name pm_$point]}] \
            [expr {$least == [tcl::mathfunc::min {*}$margins]}] [expr {$least < 70}]
    } -result {1 1 1}
}

foreach {name point} {least_first 300u least_last 10n} {
    test stab-bw-$name "bw_min_mhz is the bandwidth at $point, the least of the six" -body {
        set least [stab::figure $name bw_min_mhz]
        set bands [lmap other $stab::points { stab::figure $name bw_${other}_mhz }]
        list [expr {$least == [stab::figure $name bw_${point}_mhz]}] \
            [expr {$least == [tcl::mathfunc::min {*}$bands]}]
    } -result {1 1}
}

test stab-no-crossing {a point whose loop gain never reaches 0 dB leaves no pm_min} -body {
    list [stab::figure no_crossing pm_150u] [stab::figure no_crossing pm_min] \
        [expr {[stab::figure no_crossing pm_10n] ne ""}]
} -result {{} {} 1}

test stab-unsettled {no figure when the converter's operating point never settles} -body {
    set result [dict get $stab::results unsettled]
    set output [read [set stream [open [dict get $result log]]]][close $stream]
    list [stab::figure unsettled pm_min] [stab::figure unsettled bw_min_mhz] \
        [regexp -all {no settled operating point} $output] [stab::figure unsettled op_solves]
} -result {{} {} 6 30}

cleanupTests
