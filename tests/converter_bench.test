# Converter benches (op, ac, noise, tran) on ideal stand-ins of iv_converter

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root benches ratio_run.tcl]
source [file join $root tests spec_tables.tcl]

set converter_cases [file join $root tests cases]
set converter_folder [file join $root build converter_tests]
set points {10n 30n 100n 300n 1u 3u 10u 30u 100u 150u 200u 300u}

# signoff gives every deck its corner's vdd and ratio::start_bench does not, so
# the run's netlist sets tt_27's supply ahead of the stand-in
proc start_converter {bench case} {
    global root converter_cases converter_folder
    set folder [file join $converter_folder ${bench}_$case]
    file mkdir $folder
    # the broken netlists serve every bench
    set standin [expr {$case in {wrong_cell garbled} ? "conv_$case" : "conv_${bench}_$case"}]
    set netlist [file join $folder netlist.spice]
    set out [open $netlist w]
    puts $out "* tt_27 supply and the stand-in $standin"
    puts $out ".param vdd=[corner_value tt_27 vdd]"
    puts $out ".include [file join $converter_cases $standin.spice]"
    close $out
    ratio::start_bench [file join $root benches $bench.sp] $netlist $folder
}

# at most six ngspice runs at once, each on one thread
proc run_converters {jobs} {
    set running {}
    set results [dict create]
    foreach {bench case} $jobs {
        if {[llength $running] == 6} {
            set running [lassign $running oldest]
            dict set results {*}[lrange $oldest 0 1] [ratio::finish [lindex $oldest 2]]
        }
        lappend running [list $bench $case [start_converter $bench $case]]
    }
    foreach entry $running {
        dict set results {*}[lrange $entry 0 1] [ratio::finish [lindex $entry 2]]
    }
    return $results
}

proc converter_figure {bench case name} {
    ratio::figure [dict get $::converter_results $bench $case] $name
}

proc standin_text {name} {
    global converter_cases
    set stream [open [file join $converter_cases conv_$name.spice]]
    set text [read $stream]
    close $stream
    return $text
}

# the corners of the pwl on a stand-in's element, control value then value
proc standin_pwl {name element} {
    regexp -line "^$element .*pwl\\(v\\(\\w+\\), (\[^)\]*)\\)" [standin_text $name] - corners
    regexp -all -inline {[-+0-9.e]+} $corners
}

# a stand-in's control value at a DC point: the photocurrent in units of 10 nA
proc photocurrent_units {point} {
    expr {[string map {n e-9 u e-6} $point] / 1e-8}
}

# linear interpolation in the corners of a pwl, as ngspice does
proc pwl_at {corners x} {
    foreach {x0 y0} [lrange $corners 0 end-2] {x1 y1} [lrange $corners 2 end] {
        if {$x1 eq ""} break
        if {$x >= $x0 && $x <= $x1} { return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}] }
    }
    error "$x lies outside the pwl corners $corners"
}

# upper -3 dB point of a single pole against its 40 kHz value, in MHz
proc pole_edge {pole} {
    expr {$pole * sqrt(10 ** 0.3 * (1 + (40e3 / $pole) ** 2) - 1) / 1e6}
}

# longest runs first. The runner sources this file again for its listed
# misses, which read the runs of the first pass.
if {![info exists converter_results]} {
    set converter_results [run_converters {
        ac past_early ac past_late ac inside_early ac inside_late ac wide ac wide_late
        tran past_early tran past_late tran inside_early tran inside_late
        noise inside noise past noise edge
        op past_early op past_late op inside_early op inside_late
        op wrong_cell ac wrong_cell tran garbled
        op past_handover ac past_handover
        ac gerr_past_early ac gerr_past_late ac gerr_inside_early ac gerr_inside_late
        noise lift_past_above noise lift_past_below noise lift_inside_above noise lift_inside_below
        op unsettled ac unsettled noise unsettled tran unsettled
    }]
}

# clean runs

test converter-clean {every stand-in run exits 0 with no ngspice error} -body {
    set bad {}
    dict for {bench cases} $converter_results {
        dict for {case result} $cases {
            if {$case in {wrong_cell garbled unsettled}} continue
            if {[dict get $result code] != 0 || [llength [dict get $result errors]]} {
                lappend bad "$bench $case [dict get $result code] [dict get $result errors]"
            }
        }
    }
    return $bad
} -result {}

# op

set shift_max [converter_limit op.dc_shift_mv max]
set idd_max [converter_limit op.idd_ma max]
set track_max [converter_limit op.buf_track_mv max]

foreach {case value passes about} {
    past_early 150.5 0 {-150.5 mV at 100 nA beside +149 mV at 300 uA is past the limit, on its magnitude}
    past_late 150.5 0 {+60 mV at 100 nA and +150.5 mV at 300 uA is past the limit}
    inside_early 149.5 1 {+149.5 mV at 100 nA and +60 mV at 300 uA is inside the limit}
    inside_late 149.5 1 {+60 mV at 100 nA and -149.5 mV at 300 uA is inside the limit}
} {
    test op-shift-[string map {_ -} $case] "dc_shift: $about" -body {
        set shift [converter_figure op $case dc_shift_mv]
        list [format %.1f $shift] [expr {$shift <= $shift_max}]
    } -result [list $value $passes]
}

foreach {name case value passes about} {
    past-late past_early 1.205 0 {1.205 mA at 300 uA, after 0.9 mA at 10 nA, is past the limit}
    past-early inside_early 1.205 0 {1.205 mA at 10 nA, before 0.9 mA at 300 uA, is past the limit}
    inside-early past_late 1.195 1 {1.195 mA at 10 nA, before 0.9 mA at 300 uA, is inside the limit}
    inside-late inside_late 1.195 1 {1.195 mA at 300 uA is inside the limit, without the 300 uA photocurrent that leaves IN to VSS}
} {
    test op-idd-$name "idd: $about" -body {
        set idd [converter_figure op $case idd_ma]
        list [format %.3f $idd] [expr {$idd <= $idd_max}]
    } -result [list $value $passes]
}

foreach {name case value passes about} {
    past-early past_late 30.2 0 {A 30.2 mV below G at 10 nA beside 29.5 mV above at 300 uA is past the limit, on its magnitude}
    past-late inside_late 30.2 0 {30.2 mV at 300 uA, after 5 mV at 10 nA, is past the limit}
    inside-early past_early 29.8 1 {29.8 mV at 10 nA, before 15 mV at 300 uA, is inside the limit}
    inside-late inside_early 29.8 1 {29.8 mV at 300 uA, after 5 mV at 10 nA, is inside the limit}
} {
    test op-track-$name "buf_track: $about" -body {
        set track [converter_figure op $case buf_track_mv]
        list [format %.1f $track] [expr {$track <= $track_max}]
    } -result [list $value $passes]
}

# ac

set tz_min [converter_limit ac.tz_db min]
set change_max [converter_limit ac.tz_change_db max]
set bw_min [converter_limit ac.bw_mhz min]

foreach {name case value passes} {past past_early 99.90 0 inside past_late 100.10 1} {
    test ac-tz-$name "tz_db of $value dBOhm at 10 nA against the limit" -body {
        set tz [converter_figure ac $case tz_db]
        list [format %.2f $tz] [expr {$tz >= $tz_min}]
    } -result [list $value $passes]
}

foreach {case value passes about} {
    past_early 1.51 0 {-1.51 dB at 100 nA beside +0.8 dB at 300 uA is past the limit, on its magnitude}
    past_late 1.51 0 {+0.8 dB at 100 nA and +1.51 dB at 300 uA is past the limit}
    inside_early 1.49 1 {+1.49 dB at 100 nA and -0.8 dB at 300 uA is inside the limit}
    inside_late 1.49 1 {-0.8 dB at 100 nA and -1.49 dB at 300 uA is inside the limit}
} {
    test ac-change-[string map {_ -} $case] "tz_change: $about" -body {
        set change [converter_figure ac $case tz_change_db]
        list [format %.2f $change] [expr {$change <= $change_max}]
    } -result [list $value $passes]
}

foreach {case point value passes} {
    past_early 100n 1.99 0 past_late 300u 1.99 0 inside_early 100n 2.01 1 inside_late 300u 2.01 1
} {
    test ac-bw-[string map {_ -} $case] "bw_mhz is the lowest point, $value MHz at $point, against the limit" -body {
        set lowest [converter_figure ac $case bw_mhz]
        list [expr {$lowest == [converter_figure ac $case bw_$point]}] [format %.2f $lowest] \
            [expr {$lowest >= $bw_min}]
    } -result [list 1 $value $passes]
}

test ac-pole-hand {every bw point reads the -3 dB edge of its single pole within 0.1%} -body {
    set bad {}
    foreach case {past_early past_late inside_early inside_late} {
        set corners [standin_pwl ac_$case Bpole]
        foreach point $points {
            set edge [converter_figure ac $case bw_$point]
            set hand [pole_edge [pwl_at $corners [photocurrent_units $point]]]
            if {$edge eq "" || abs($edge / $hand - 1) > 1e-3} { lappend bad "$case $point $edge $hand" }
        }
    }
    return $bad
} -result {}

# The second review's sample 19 at ff_85 read 0.39 dB over the six points of
# the first sweep and 0.59 dB at 200 uA, which that sweep never sampled.
test ac-change-handover {tz_change sees -1.51 dB at 200 uA, between the points of the first sweep} -body {
    set change [converter_figure ac past_handover tz_change_db]
    list [format %.2f $change] [format %.2f [converter_figure ac past_handover tz_200u]] \
        [expr {$change <= $change_max}]
} -result {1.51 98.59 0}

test op-shift-handover {dc_shift sees +150.5 mV at 150 uA, between the points of the first sweep} -body {
    set shift [converter_figure op past_handover dc_shift_mv]
    list [format %.1f $shift] [expr {$shift <= $shift_max}]
} -result {150.5 0}

test ac-wide {R6: a response that never falls 3 dB still gives tz_db and tz_change_db, and no bandwidth} -body {
    set result [dict get $converter_results ac wide]
    set bands [dict filter [dict get $result figures] key bw_*]
    list [dict get $result code] [dict get $result errors] [format %.2f [ratio::figure $result tz_db]] \
        [format %.2f [ratio::figure $result tz_change_db]] $bands
} -result {0 {} 100.10 0.70 {}}

# vector(12) holds 0 to 11, so bands and found must be cleared; before they
# were, a point without a -3 dB edge kept its index as found and as bandwidth
test ac-wide-late {a response that never falls 3 dB at 300 uA alone gives no bw_mhz} -body {
    set result [dict get $converter_results ac wide_late]
    set edges {}
    foreach point $points { lappend edges [expr {[ratio::figure $result bw_$point] ne ""}] }
    list $edges [ratio::figure $result bw_mhz]
} -result {{1 1 1 1 1 1 1 1 1 1 1 0} {}}

# the buffer's gain error, A/G - 1 at 40 kHz, in percent

set gerr_max [converter_limit ac.gain_error_pct max]

foreach {case point value passes about} {
    gerr_past_early 100n 0.51 0 {+0.51% at 100 nA beside -0.3% at 300 uA is past the limit}
    gerr_past_late 300u 0.51 0 {+0.2% at 100 nA and -0.51% at 300 uA is past the limit, on its magnitude}
    gerr_inside_early 100n 0.49 1 {-0.49% at 100 nA beside +0.2% at 300 uA is inside the limit, on its magnitude}
    gerr_inside_late 300u 0.49 1 {+0.3% at 100 nA and +0.49% at 300 uA is inside the limit}
} {
    test ac-[string map {_ -} $case] "gain_error: $about" -body {
        set worst [converter_figure ac $case gain_error_pct]
        list [expr {$worst == [converter_figure ac $case gerr_$point]}] [format %.3f $worst] \
            [expr {$worst <= $gerr_max}]
    } -result [list 1 [format %.3f $value] $passes]
}

test ac-gerr-hand {every point reads the stand-in's A/G - 1 within 0.001 points of a percent} -body {
    set bad {}
    foreach case {gerr_past_early gerr_past_late gerr_inside_early gerr_inside_late} {
        set corners [standin_pwl ac_$case Ba]
        foreach point $points {
            set error [converter_figure ac $case gerr_$point]
            set hand [expr {abs([pwl_at $corners [photocurrent_units $point]])}]
            if {$error eq "" || abs($error - $hand) > 1e-3} { lappend bad "$case $point $error $hand" }
        }
    }
    return $bad
} -result {}

test ac-gerr-none {A following G exactly reads a gain error of 0} -body {
    format %.4f [converter_figure ac inside_late gain_error_pct]
} -result 0.0000

# noise

set noise_max [converter_limit noise.in_rms_na max]
set lift_max [converter_limit noise.a_in_mv max]

foreach {case value passes about} {
    lift_past_above 200.5 0 {A 200.5 mV above IN is past the limit}
    lift_past_below 200.5 0 {A 200.5 mV below IN is past the limit, on its magnitude}
    lift_inside_above 199.5 1 {A 199.5 mV above IN is inside the limit}
    lift_inside_below 199.5 1 {A 199.5 mV below IN is inside the limit, on its magnitude}
} {
    test noise-[string map {_ -} $case] "a_in: $about" -body {
        set lift [converter_figure noise $case a_in_mv]
        set signed [converter_figure noise $case a_in_signed_mv]
        list [format %.1f $lift] [format %.1f [expr {abs($signed)}]] [expr {$lift <= $lift_max}]
    } -result [list $value $value $passes]
}

test noise-lift-sign {a_in_signed_mv is A - IN, positive with A above} -body {
    list [expr {[converter_figure noise lift_past_above a_in_signed_mv] > 0}] \
        [expr {[converter_figure noise lift_past_below a_in_signed_mv] < 0}]
} -result {1 1}

# current noise of Rt from 30 kHz to 2 MHz, in nA
proc resistor_noise {case} {
    regexp -line {^Rt IN VSS (\S+)$} [standin_text noise_$case] - ohms
    set kelvin [expr {[corner_value tt_27 temp] + 273.15}]
    expr {sqrt(4 * 1.380649e-23 * $kelvin / $ohms * (2e6 - 30e3)) * 1e9}
}

test noise-hand {in_rms of Rt alone is its hand current noise within 1%} -body {
    set bad {}
    foreach case {inside past} {
        set rms [converter_figure noise $case in_rms_na]
        set hand [resistor_noise $case]
        if {$rms eq "" || abs($rms / $hand - 1) > 0.01} { lappend bad "$case $rms $hand" }
    }
    return $bad
} -result {}

foreach {case value passes} {inside 1.98 1 past 2.02 0} {
    test noise-$case "Rt of $value nA by hand against the limit" -body {
        set rms [converter_figure noise $case in_rms_na]
        list [format %.2f [resistor_noise $case]] [expr {$rms <= $noise_max}]
    } -result [list $value $passes]
}

# a dec sweep from 30 kHz ended on 1.982 MHz and read this case inside
test noise-edge {Rt of 2.005 nA by hand is past the limit} -body {
    set rms [converter_figure noise edge in_rms_na]
    list [format %.3f [resistor_noise edge]] [expr {$rms <= $noise_max}]
} -result {2.005 0}

# tran

set delta_max [converter_limit tran.ac_delta_db max]

foreach {case point value passes about} {
    past_early 10n 0.51 0 {+0.51 dB at 10 nA beside +0.2 dB at 300 uA is past the limit}
    past_late 300u 0.51 0 {+0.2 dB at 10 nA and -0.51 dB at 300 uA is past the limit, on its magnitude}
    inside_early 10n 0.49 1 {+0.49 dB at 10 nA beside -0.2 dB at 300 uA is inside the limit}
    inside_late 300u 0.49 1 {-0.2 dB at 10 nA and +0.49 dB at 300 uA is inside the limit}
} {
    test tran-delta-[string map {_ -} $case] "ac_delta: $about" -body {
        set delta [converter_figure tran $case ac_delta_db]
        set at_point [expr {abs([converter_figure tran $case tran_db_$point] - [converter_figure tran $case ac_db_$point])}]
        list [expr {abs($delta - $at_point) < 1e-3}] [expr {abs($delta - $value) < 0.02}] \
            [expr {$delta <= $delta_max}]
    } -result [list 1 1 $passes]
}

# meas keeps seven figures, which rounded top and bottom of a 1.5 V output by
# up to 0.009 dB, so the bench takes them from vectors
test tran-hand {each tran amplitude is the stand-in's offset on 100 dBOhm within 0.005 dB} -body {
    set bad {}
    foreach case {past_early past_late inside_early inside_late} {
        foreach {control offset} [standin_pwl tran_$case Bout] point {10n 300u} {
            set ac [converter_figure tran $case ac_db_$point]
            set large [converter_figure tran $case tran_db_$point]
            if {$ac eq "" || $large eq "" || abs($ac - 100) > 1e-3 || abs($large - 100 - $offset) > 0.005} {
                lappend bad "$case $point $ac $large"
            }
        }
    }
    return $bad
} -result {}

# operating points that break KCL

foreach {bench figure} {op dc_shift_mv ac tz_db noise in_rms_na tran ac_delta_db} {
    test unsettled-$bench "$bench prints no $figure when no solve settles" -body {
        set result [dict get $converter_results $bench unsettled]
        set output [read [set stream [open [dict get $result log]]]][close $stream]
        list [ratio::figure $result $figure] [regexp {no settled operating point} $output] \
            [expr {[ratio::figure $result op_solves] > 1}]
    } -result {{} 1 1}
}

# missing and garbled netlists

foreach {bench case} {op wrong_cell ac wrong_cell tran garbled} {
    test missing-$bench-[string map {_ -} $case] "$bench on the $case netlist gives no figure and a failed run" -body {
        set result [dict get $converter_results $bench $case]
        list [dict size [dict get $result figures]] [expr {[dict get $result code] != 0}] \
            [expr {[llength [dict get $result errors]] > 0}]
    } -result {0 1 1}
}

cleanupTests
