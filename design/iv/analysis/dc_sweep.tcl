# dc_shift two ways at tt 27 C: the op bench (a fresh solve at each point) against one
# .dc sweep of the photocurrent from 10 nA to 300 uA (each point starts from the last)
# tclsh design/iv/analysis/dc_sweep.tcl

namespace eval dc_sweep {
    variable here [file dirname [file normalize [info script]]]
    variable points {10n 100n 1u 10u 100u 300u}
    # log10 of the current, 0.1 decade a step. Newton from the last point fails on this
    # circuit, so every step is solved by gmin stepping from it, about 5 s a step.
    variable step 0.1
    # the two dc_shift figures may differ by this much, in mV
    variable tolerance_mv 0.1
}
source [file join $dc_sweep::here tf_values.tcl]
source [file join $dc_sweep::here req.tcl]

proc dc_sweep::exponent {point} {
    expr {log10([req::number $point])}
}

# the op bench as signoff runs it, on tt models at 27 C and 3 V
proc dc_sweep::bench_lines {} {
    set path [file join $tfv::root benches op.sp]
    set stream [open $path]
    set lines [split [string trimright [read $stream]] \n]
    close $stream
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {(?i)^\.end\s*$}]
    concat [tfv::header] [string map {"{vdd}" 3.0} $body]
}

# The bench's circuit with the photocurrent set by log10(I) on node x: one sweep in
# 0.1 decade steps from 10 nA to 100 uA and one in five steps on to 300 uA, so that
# each of the six points compared here is a point of a sweep. The op bench's other
# six points lie between them, off the 0.1 decade grid. A sweep point that breaks the
# op bench's check is counted and left out; one of the six points must not break it.
proc dc_sweep::sweep_lines {} {
    variable points
    variable step
    set first [exponent [lindex $points 0]]
    set knee [exponent [lindex $points end-1]]
    set last [exponent [lindex $points end]]
    set lines [concat [tfv::header] \
                   [list "Vdd vdd 0 3.0" "Vpd vpd 0 3.0" "Vx x 0 dc $first" \
                        "* the stimulus only: 10^v(x) A into IN" \
                        "Bin vpd in i = pow(10, v(x))" "Cpd vpd in 5p" \
                        "Cload out 0 1p" "Xdut vdd 0 in out iv_converter" \
                        ".control" "set num_threads=1" "setplot const" \
                        "let reference = 0" "let largest = 0" "let false_points = 0" "let steps = 0" \
                        "let levels = vector([llength $points]) * 0"] \
                   [tfv::settle]]
    set sweeps [list [list $first $knee $step [lrange $points 0 end-1]] \
                    [list $knee $last [expr {($last - $knee) / 5}] [lrange $points end-1 end]]]
    lappend lines "if settled eq 1"
    foreach sweep $sweeps {
        lassign $sweep from to by named
        lappend lines [format "dc vx %.9f %.9f %.9f" $from [expr {$to + $by / 1000}] $by] \
            "let outside = (v(out) lt -0.05) + (v(out) gt 3.05) + (v(in) lt -0.05) + (v(in) gt 3.05)" \
            "let outside = outside + (v(xdut.a) lt -0.05) + (v(xdut.a) gt 3.05)" \
            "let outside = outside + (v(xdut.g) lt -0.05) + (v(xdut.g) gt 3.05)" \
            "let outside = outside + (abs(v(xdut.vref) - v(xdut.xref.tap)) gt 1m)" \
            "let good = outside eq 0" \
            "let const.false_points = const.false_points + length(good) * (1 - mean(good))"
        foreach point $named {
            set index [expr {round(([exponent $point] - $from) / $by)}]
            lappend lines "let level = v(out)\[$index\]" "echo \"sweep_out_$point = \$&level\"" \
                "let const.levels\[[lsearch $points $point]\] = level" \
                "let flag = outside\[$index\]" "echo \"sweep_off_$point = \$&flag\""
        }
        if {$sweep eq [lindex $sweeps 0]} {
            lappend lines "let const.reference = v(out)\[0\]"
        }
        lappend lines "let swing = abs(v(out) - const.reference) * 1000 * good" \
            "let peak = vecmax(swing)" "if peak gt const.largest" "let const.largest = peak" "end" \
            "let const.steps = const.steps + length(good)"
    }
    lappend lines "setplot const" "echo \"sweep_largest_mv = \$&largest\"" \
        "let shift = vecmax(abs(levels - levels\[0\])) * 1000" "echo \"sweep_shift_mv = \$&shift\"" \
        "echo \"false_points = \$&false_points\"" "echo \"sweep_steps = \$&steps\"" \
        "else" "echo \"no settled operating point\"" "end" ".endc"
    return $lines
}

# problems found comparing the bench's outputs with the sweep's
proc dc_sweep::compare {bench sweep} {
    variable points
    variable tolerance_mv
    set problems {}
    foreach point $points {
        if {[dict get $sweep sweep_off_$point] != 0} {
            lappend problems "the sweep's point at $point breaks the operating-point check"
        }
    }
    set first [lindex $points 0]
    set shift [dict get $sweep sweep_shift_mv]
    set off [expr {$shift - [dict get $bench dc_shift_mv]}]
    if {abs($off) > $tolerance_mv} {
        lappend problems [format "dc_shift is %.4f mV from the sweep and %.4f mV from the op bench" $shift [dict get $bench dc_shift_mv]]
    }
    set last [lindex $points end]
    set bench_sense [expr {[dict get $bench out_$last] - [dict get $bench out_$first]}]
    set sweep_sense [expr {[dict get $sweep sweep_out_$last] - [dict get $sweep sweep_out_$first]}]
    if {$bench_sense * $sweep_sense < 0} {
        lappend problems [format "OUT moves %+.4f mV from %s to %s in the op bench and %+.4f mV in the sweep" \
                              [expr {$bench_sense * 1000}] $first $last [expr {$sweep_sense * 1000}]]
    }
    list $shift $problems
}

proc dc_sweep::main {} {
    variable points
    set build [file join $tfv::root build analysis dc_sweep]
    set bench [tfv::run [file join $build op] "op bench" [bench_lines] \
                   [concat dc_shift_mv [lmap point $points { string cat out_$point }]] dc_sweep]
    set sweep [tfv::run [file join $build sweep] "dc sweep" [sweep_lines] \
                   [concat false_points sweep_largest_mv sweep_shift_mv sweep_steps \
                        [lmap point $points { string cat sweep_out_$point }] [lmap point $points { string cat sweep_off_$point }]] dc_sweep]
    lassign [compare $bench $sweep] shift problems
    puts "dc_shift at tt 27 C: the op bench against one .dc sweep (0.1 decade steps, false states left out)"
    puts [format "%-6s %12s %12s %10s" point "bench OUT V" "sweep OUT V" "diff mV"]
    foreach point $points {
        puts [format "%-6s %12.6f %12.6f %+10.4f" $point [dict get $bench out_$point] [dict get $sweep sweep_out_$point] \
                  [expr {([dict get $sweep sweep_out_$point] - [dict get $bench out_$point]) * 1000}]]
    }
    puts [format "dc_shift_bench_mv = %.4f" [dict get $bench dc_shift_mv]]
    puts [format "dc_shift_sweep_mv = %.4f" $shift]
    puts [format "sweep_largest_mv = %.4f" [dict get $sweep sweep_largest_mv]]
    puts [format "sweep_steps = %d" [expr {int([dict get $sweep sweep_steps])}]]
    puts [format "false_points = %d" [expr {int([dict get $sweep false_points])}]]
    foreach problem $problems {
        puts "dc_sweep: $problem"
    }
    expr {[llength $problems] ? 1 : 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dc_sweep::main} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
