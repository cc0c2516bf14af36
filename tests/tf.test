# Equation (13) study: worked cases, the model against the .ac, values file and netlist reading

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
set tf_script [file join $root design iv analysis tf.tcl]
source $tf_script
source [file join $root design iv analysis tf_values.tcl]
set tf_cases [file join $root tests cases]

proc tf_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc tf_run {args} {
    global tf_script
    set channel [open |[list [info nameofexecutable] $tf_script {*}$args 2>@1] r]
    set output [read $channel]
    set code [catch {close $channel}]
    list $code [string trim $output]
}

set tf_hand [tf::read_values [file join $tf_cases tf_values_hand.txt]]

# worked by hand (tests/cases/tf_values_hand.txt): omega = 1e5 rad/s, Rf = 100 kOhm,
# gm = 1 mS and go = 10 uS, so G = (1m - 10u) / (10u + 10u) = 49.5, with Cf, c_in and
# c_out negligible (1e-30 F).

# 10 nA: the buffer passes nothing (A held), the loop is off. The path is a plain
# 10 kOhm to ground: Yin = 50.5 / 100k + 1 / 10k = 6.05e-4 S, H = 49.5 / 6.05e-4
# = 81818.18 Ohm = 98.2570 dBOhm.
test tf-hand-1 {our circuit with the path unbootstrapped} -body {
    format %.4f [tf::db [dict get [tf::circuit $tf_hand 10n] h]]
} -result 98.2570

# 300 uA: A follows G exactly, and the loop OTA drives G with 10 nS from OUT into
# C = 10 pF (sC = j1 uS) and go_loop = 1 uS. g/v = (j1u - 10n x 49.5) / (1u + j1u),
# so 1 - a/v = (1u + 0.495u) / (1u (1 + j)) = 0.7475 - j0.7475 and the path adds
# (0.7475 - j0.7475) / 10k. Yin = 5.7975e-4 - j7.475e-5, |Yin| = 5.84549e-4 S,
# H = 49.5 / 5.84549e-4 = 84680.7 Ohm = 98.5557 dBOhm.
test tf-hand-2 {our circuit with the bootstrap and the loop} -body {
    set circuit [tf::circuit $tf_hand 300u]
    list [format %.4f [tf::db [dict get $circuit h]]] \
        [lmap part [dict get $circuit leak] { format %.4f $part }]
} -result {98.5557 {0.7475 -0.7475}}

# Equation (13) as printed, with rc = 1 / go_loop = 1 MOhm and omega rc C = 1:
# Zp = 10k (1 + j), H = Zp 100k / (50.5 Zp + 100k) = 1e9 (1 + j) / (6.05e5 + j5.05e5),
# |H| = 1.414214e9 / 7.880673e5 = 1794.53 Ohm = 65.0790 dBOhm; times G, 98.9711 dBOhm.
test tf-hand-3 {equation (13) as printed and at the output} -body {
    set printed [tf::equation13 $tf_hand 10n]
    list [format %.4f [tf::db $printed]] [format %.4f [tf::db [tf::mul $printed [tf::real 49.5]]]] \
        [format %.4f [tf::dc_gain $tf_hand 10n]]
} -result {65.0790 98.9711 49.5000}

# with the loop left out at 300 uA, g/v = sC / (sC + go_loop) = j / (1 + j), so
# 1 - a/v = 0.5 - j0.5, Yin = 5.55e-4 - j5e-5, |Yin| = 5.57248e-4 S and H = 49.5 /
# 5.57248e-4 = 88829.7 Ohm = 98.9711 dBOhm. With A exact on G and no loop our circuit
# is equation (13) with Zp = Rp0 (1 + s rc C), times G: the same figure as tf-hand-3.
test tf-hand-4 {the loop left out} -body {
    format %.4f [tf::db [dict get [tf::circuit $tf_hand 300u 0] h]]
} -result 98.9711

# the model against the .ac

proc tf_rows {model_first ac_first model_last ac_last} {
    list [dict create point 10n model $model_first ac $ac_first] \
        [dict create point 300u model $model_last ac $ac_last]
}

test tf-judge-inside {inside 0.5 dB at each point and 0.1 dB on the change} -body {
    tf::judge [tf_rows 100.49 100.0 100.45 100.0]
} -result {}

test tf-judge-past-first {just past 0.5 dB at 10 nA} -body {
    llength [tf::judge [tf_rows 100.51 100.0 100.45 100.0]]
} -result 1

test tf-judge-past-last {just past 0.5 dB at 300 uA} -body {
    llength [tf::judge [tf_rows 100.45 100.0 99.51 99.0]]
} -result 1

test tf-judge-change-up {the model's change 0.11 dB above the .ac's} -body {
    tf::judge [tf_rows 100.0 100.0 100.41 100.3]
} -match glob -result {*change from 10n to 300u is +0.410 dB in the model and +0.300 dB*}

# a swapped sense of the loop term turns the change over
test tf-judge-change-down {the model's change 0.11 dB below the .ac's} -body {
    llength [tf::judge [tf_rows 100.3 100.0 100.19 100.0]]
} -result 1

test tf-judge-hand-file {the hand file's .ac figures are the hand results} -body {
    tf::judge [tf::rows $tf_hand]
} -result {}

# values file

test tf-file-missing {a missing values file} -body {
    tf_error { tf::read_values [file join $tf_cases no_such_values.txt] }
} -match glob -result {*missing or unreadable*}

test tf-file-no-comment {line 1 must name the script that wrote it} -body {
    tf_error { tf::read_values [file join $tf_cases tf_values_no_comment.txt] }
} -match glob -result {*line 1 must be a comment*}

test tf-file-unparsed {a line that is not key = value} -body {
    tf_error { tf::read_values [file join $tf_cases tf_values_unparsed.txt] }
} -match glob -result {*:3: cannot parse 'rf 100000'}

test tf-file-not-number {nan is no number} -body {
    tf_error { tf::read_values [file join $tf_cases tf_values_not_number.txt] }
} -match glob -result {*gm_tia_10n = 'nan' is not a number}

test tf-file-no-key {a key left out} -body {
    tf_error { tf::read_values [file join $tf_cases tf_values_no_key.txt] }
} -match glob -result {*no 'rp_300u'}

test tf-file-twice {a key given twice} -body {
    tf_error { tf::read_values [file join $tf_cases tf_values_twice.txt] }
} -match glob -result {*'rf' is given twice}

test tf-file-zero {Rf of zero} -body {
    tf_error { tf::read_values [file join $tf_cases tf_values_zero_rf.txt] }
} -match glob -result {*rf = 0.0 must be positive}

test tf-main-hand {the script on the hand file exits 0 and prints both points} -body {
    lassign [tf_run -values [file join $tf_cases tf_values_hand.txt]] code output
    list $code [regexp {model_db_10n = 98\.2570} $output] [regexp {model_db_300u = 98\.5557} $output]
} -result {0 1 1}

test tf-main-garbled {the script on a garbled file exits 1} -body {
    lassign [tf_run -values [file join $tf_cases tf_values_unparsed.txt]] code output
    list $code $output
} -match glob -result {1 *cannot parse*}

# the converter netlist's units

test tf-units-converter {Rf, C and Cf units of the converter schematic} -body {
    set units [tfv::units [file join $root design iv sky130 iv_converter.spice]]
    list [dict get $units rf_count] [dict get $units c_count] [dict get $units cf_device]
} -result {8 12 {sky130_fd_pr__cap_mim_m3_1 w=9 l=9}}

test tf-units-rf-open {Rf broken between OUT and IN} -body {
    tf_error { tfv::units [file join $tf_cases tf_conv_rf_open.spice] }
} -match glob -result {*not one series chain from OUT to IN (stops at f2)}

test tf-units-mixed {a unit of C unlike the others} -body {
    tf_error { tfv::units [file join $tf_cases tf_conv_mixed_c.spice] }
} -match glob -result {*XC_2 differs from the other units*}

test tf-units-no-cell {a netlist without iv_converter} -body {
    tf_error { tfv::units [file join $tf_cases conv_wrong_cell.spice] }
} -match glob -result {*has no iv_converter}

cleanupTests
