# Noise hand sum: hand terms worked by hand, grouping of the .noise breakdown, limits

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
set noise_script [file join $root design iv analysis noise_sum.tcl]
source $noise_script
set noise_cases [file join $root tests cases]

proc noise_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc noise_file {name} {
    global noise_cases
    set stream [open [file join $noise_cases $name]]
    set text [read $stream]
    close $stream
    return $text
}

proc noise_run {args} {
    global noise_script
    set channel [open |[list [info nameofexecutable] $noise_script {*}$args 2>@1] r]
    set output [read $channel]
    set code [catch {close $channel}]
    list $code [string trim $output]
}

proc noise_na {value} { format %.4f [expr {$value * 1e9}] }

# worked by hand on tests/cases/tf_values_hand.txt: Rf = 100 kOhm, Rp0 = 10 kOhm,
# gm1 = 1 mS, gm3 = 0.4 mS, c_in and Cf negligible; kT = 1.380649e-23 x 300.15
# = 4.14402e-21 J and the band is 2 MHz - 30 kHz = 1.97 MHz.
#   Rf:   4kT / 1e5 x 1.97e6 = 3.26549e-19 A2, 0.5714 nA
#   path: ten times that, 3.26549e-18 A2, 1.8071 nA
#   TIA:  en2 = 8 kT (2/3) / 1e-3 x 1.4 = 3.09420e-17 V2/Hz (5.5626 nV), and with no
#         capacitance it is shaped by 1/Rf2 alone: 3.09420e-17 x 1.97e6 / 1e10 = 6.0956e-21 A2,
#         0.0781 nA
#   sum:  sqrt(3.26549e-19 + 3.26549e-18 + 6.0956e-21) = 1.8969 nA
test noise-hand-1 {the three hand terms and their sum} -body {
    set hand [noise_sum::hand [tf::read_values [file join $noise_cases tf_values_hand.txt]]]
    list [noise_na [dict get $hand rf]] [noise_na [dict get $hand path]] \
        [noise_na [dict get $hand tia_thermal]] [noise_na [dict get $hand sum]] \
        [format %.4f [dict get $hand en_nv]]
} -result {0.5714 1.8071 0.0781 1.8969 5.5626}

# grouping: tests/cases/noise_totals_small.txt holds a TIA device of 4 (thermal 3.2,
# flicker 2.4), an Rf head of 2, a path head of 1, a buffer device of 1 and a bias
# device of 1, all in 1e-10 A, and a total of sqrt(23) = 4.7958.
test noise-group-small {devices into their terms} -body {
    set rms [noise_sum::group [noise_sum::read_totals [noise_file noise_totals_small.txt]]]
    lmap key {tia tia_thermal tia_flicker rf path buffer rest total} { format %.4f [expr {[dict get $rms $key] * 1e10}] }
} -result {4.0000 3.2000 2.4000 2.0000 1.0000 1.0000 1.0000 4.7958}

test noise-group-open {devices that do not add up to the total} -body {
    noise_error { noise_sum::group [noise_sum::read_totals [noise_file noise_totals_open.txt]] }
} -match glob -result {*the devices add up to 4.796e-10 A, inoise_total is 6e-10 A}

test noise-read-no-total {a breakdown without inoise_total} -body {
    noise_error { noise_sum::read_totals [noise_file noise_totals_no_total.txt] }
} -match glob -result {*has no inoise_total}

test noise-read-garbled {a device line without a number} -body {
    noise_error { noise_sum::read_totals [noise_file noise_totals_garbled.txt] }
} -match glob -result {*cannot read 'inoise_total.m.xdut.xbuf.xm7.mpfet = nan'}

test noise-read-empty {an empty breakdown} -body {
    noise_error { noise_sum::read_totals "" }
} -match glob -result {*has no inoise_total}

# the TIA's thermal term, hand against .noise, within a factor of 1.5 either way

proc noise_judge {hand_na sim_na} {
    llength [noise_sum::judge [dict create tia_thermal [expr {$hand_na * 1e-9}]] \
                 [dict create tia_thermal [expr {$sim_na * 1e-9}]]]
}

test noise-judge-inside-high {hand 1.49 times .noise} -body { noise_judge 1.49 1.0 } -result 0
test noise-judge-past-high {hand 1.51 times .noise} -body { noise_judge 1.51 1.0 } -result 1
test noise-judge-inside-low {.noise 1.49 times hand} -body { noise_judge 1.0 1.49 } -result 0
test noise-judge-past-low {.noise 1.51 times hand} -body { noise_judge 1.0 1.51 } -result 1

test noise-main-saved {the script on a saved breakdown: the TIA term is 0.0781 nA against 0.32 nA, so it fails} -body {
    lassign [noise_run -values [file join $noise_cases tf_values_hand.txt] \
                 -totals [file join $noise_cases noise_totals_small.txt]] code output
    list $code [regexp {noise_sim_na = 0\.4796} $output] [regexp {ratio 0\.24, beyond 1\.5} $output]
} -result {1 1 1}

test noise-main-missing {a missing breakdown file} -body {
    lassign [noise_run -values [file join $noise_cases tf_values_hand.txt] \
                 -totals [file join $noise_cases no_such_totals.txt]] code output
    list $code $output
} -match glob -result {1 {*missing or unreadable}}

test noise-main-option {an unknown option} -body {
    lassign [noise_run -value x] code output
    list $code $output
} -match glob -result {1 {*unknown option '-value'}}

cleanupTests
