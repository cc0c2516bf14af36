# Req(I) hand analysis: worked cases, fits, model file and netlist reading

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
set req_script [file join $root design iv analysis req.tcl]
source $req_script
set req_cases [file join $root tests cases]

# K = 1e-4 A/V2 and Vth = 0.7 V in a round path: R1 = 1 MOhm, R2 = 5 kOhm, R3 = 500 Ohm
set req_law {law square k 1e-4 vth 0.7}
set req_resistors {1e6 5e3 500}

proc req_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc req_within {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc req_run {args} {
    global req_script
    set channel [open |[list [info nameofexecutable] $req_script {*}$args 2>@1] r]
    set output [read $channel]
    set code [catch {close $channel}]
    list $code [string trim $output]
}

# worked by hand

# Both on at I = 7.8 uA. With Vgs = 0.8 V the overdrive is 0.1 V, so I1 = 1e-4 x 0.01
# = 1 uA, I2 = 6 uA, and R1 carries 0.8 V / 1 MOhm = 0.8 uA: 0.8 + 1 + 6 = 7.8 uA.
# The drop is 500 x 7.8u + 5k x 1.8u + 1M x 0.8u = 3.9 mV + 9 mV + 0.8 V = 0.8129 V,
# so Req = 0.8129 / 7.8u = 104217.949 Ohm, and by (5) 1005500 - (7/7.8) 1e6 - (6/7.8) 5e3
# gives the same.
test req-hand-1 {equation (5) at 7.8 uA with both devices on} -body {
    set point [req::solve $req_law 6 1e6 7.8e-6]
    list [req_within [dict get $point vgs] 0.8] [req_within [dict get $point i1] 1e-6 1e-8] \
        [req_within [dict get $point i2] 6e-6 1e-8] \
        [format %.3f [req::resistance $req_resistors 7.8e-6 [dict get $point i1] [dict get $point i2]]]
} -result {1 1 1 104217.949}

# MN2 removed at I = 4.9 uA. Vgs = 0.9 V gives I1 = 1e-4 x 0.2^2 = 4 uA and 0.9 uA in R1.
# The drop is 500 x 4.9u + 5k x 4.9u + 1M x 0.9u = 0.92695 V, Req = 189173.469 Ohm,
# which (4) gives as 1005500 - (4/4.9) 1e6.
test req-hand-2 {equation (4) at 4.9 uA with MN2 removed} -body {
    set point [req::solve $req_law 0 1e6 4.9e-6]
    list [req_within [dict get $point vgs] 0.9] [dict get $point i2] \
        [format %.3f [req::resistance $req_resistors 4.9e-6 [dict get $point i1] 0]]
} -result {1 0.0 189173.469}

# At 0.5 uA, R1 alone gives 0.5 V, below Vth, so Req is R1 + R2 + R3 by (3).
test req-hand-3 {equation (3) below threshold} -body {
    set point [req::solve $req_law 6 1e6 0.5e-6]
    list [req_within [dict get $point vgs] 0.5] [dict get $point i1] \
        [req::resistance $req_resistors 0.5e-6 [dict get $point i1] [dict get $point i2]]
} -result {1 0.0 1005500.0}

test req-solve-1 {a law that conducts more than I at Vgs = 0 has no operating point} -body {
    req::solve {law ekv is 1e-5 vth -0.5 n 2 ut 0.025} 6 1e6 10e-9
} -returnCodes error -match glob -result {*no operating point at I = 1e-08 A*}

# square-law fit

# 1 uA at 0.8 V and 4 uA at 0.9 V: the overdrive doubles, so Vth = 0.7 V and K = 1e-4.
test req-fit-1 {the fit is the same in both orders} -body {
    lmap order {{{1e-6 0.8} {4e-6 0.9}} {{4e-6 0.9} {1e-6 0.8}}} {
        set fit [req::fit_square {*}$order]
        list [req_within [dict get $fit k] 1e-4] [req_within [dict get $fit vth] 0.7]
    }
} -result {{1 1} {1 1}}

test req-fit-2 {equal currents are refused} -body {
    req_error { req::fit_square {2e-6 0.8} {2e-6 0.9} }
} -match glob -result {*both fit points carry 2e-06 A*}

test req-fit-3 {equal voltages are refused} -body {
    req_error { req::fit_square {1e-6 0.8} {4e-6 0.8} }
} -match glob -result {*wrong sense*}

test req-fit-4 {a higher current at a lower voltage is refused in both orders} -body {
    list [req_error { req::fit_square {1e-6 0.9} {4e-6 0.8} }] \
        [req_error { req::fit_square {4e-6 0.8} {1e-6 0.9} }]
} -match glob -result {*wrong sense* *wrong sense*}

test req-fit-5 {a point without a positive current is refused} -body {
    list [req_error { req::fit_square {0 0.8} {4e-6 0.9} }] \
        [req_error { req::fit_square {1e-6 0.8} {4e-6 high} }]
} -match glob -result {*positive current* *positive current*}

# EKV fit

test req-ekv-1 {two points of a known law give it back, in both orders} -body {
    set law {law ekv is 1e-5 vth 0.9 n 2.0 ut 0.025}
    set low [list [req::current $law 0.85] 0.85]
    set high [list [req::current $law 1.2] 1.2]
    lmap order [list [list $low $high] [list $high $low]] {
        set fit [req::fit_ekv {*}$order 2.0 0.025]
        list [req_within [dict get $fit is] 1e-5 1e-6] [req_within [dict get $fit vth] 0.9 1e-6]
    }
} -result {{1 1} {1 1}}

# With n = 2 and Ut = 25 mV, a current step of e^2 needs more than n Ut ln(e^2) = 0.1 V.
test req-ekv-2 {a rise just under the weak-inversion floor is refused, just over it fits} -body {
    set ratio [expr {exp(2)}]
    list [req_error { req::fit_ekv [list 1e-6 0.5] [list [expr {1e-6 * $ratio}] 0.5999] 2.0 0.025 }] \
        [dict get [req::fit_ekv [list 1e-6 0.5] [list [expr {1e-6 * $ratio}] 0.6001] 2.0 0.025] law]
} -match glob -result {*no more than weak inversion gives at n = 2.0* ekv}

# model file

test req-model-1 {the case model file reads} -body {
    set model [req::read_model [file join $req_cases req_model.txt]]
    list [dict size $model] [dict get $model vgs_hi] [dict get $model r_unit]
} -result {11 1.0804834 19990.9572}

test req-model-2 {a missing model file fails} -body {
    req::read_model [file join $req_cases req_model_absent.txt]
} -returnCodes error -match glob -result {*model file *req_model_absent.txt is missing or unreadable*}

test req-model-3 {a line without " = " fails} -body {
    req::read_model [file join $req_cases req_model_unparsed.txt]
} -returnCodes error -match glob -result {*req_model_unparsed.txt:6: cannot parse 'vgs_lo 0.788056907'}

test req-model-4 {a missing key fails} -body {
    req::read_model [file join $req_cases req_model_no_key.txt]
} -returnCodes error -match glob -result {*req_model_no_key.txt: no 'vgs_hi'}

test req-model-5 {a value with a SPICE suffix is no number here} -body {
    req::read_model [file join $req_cases req_model_not_number.txt]
} -returnCodes error -match glob -result {*req_model_not_number.txt:9: r_unit = '20k' is not a number}

test req-model-6 {the model file must describe the netlist's MN1} -body {
    set model [req::read_model [file join $req_cases req_model.txt]]
    req::match $model [req::read_netlist [file join $req_cases req_dcpath.spice]]
} -returnCodes error -result {req: the model file has mn1_width = 20.0, the netlist 10.0}

# netlist

test req-netlist-1 {sections, ratio and finger of the small dcpath} -body {
    set netlist [req::read_netlist [file join $req_cases req_dcpath.spice]]
    lmap key {r3 r2 r1 ratio mn1_fingers mn1_width mn1_length r_length segment} {
        dict get $netlist $key
    }
} -result {0.25 0.5 3.0 3.0 1 10.0 2.0 6.34 sky130_fd_pr__res_xhigh_po_0p69}

test req-netlist-2 {a ladder left open fails} -body {
    req::read_netlist [file join $req_cases req_dcpath_open.spice]
} -returnCodes error -match glob -result {*ladder node Xr.node5 joins 1 segments, not a plain series node}

test req-netlist-3 {a missing netlist fails} -body {
    req::read_netlist [file join $req_cases req_dcpath_absent.spice]
} -returnCodes error -match glob -result {*netlist *req_dcpath_absent.spice is missing or unreadable*}

test req-number-1 {SPICE numbers in the netlist} -body {
    list [req_within [req::number 10n] 1e-8] [req_within [req::number 1meg] 1e6] [req::number 6.34] \
        [req_error { req::number ten }]
} -result {1 1 6.34 {req: 'ten' is not a number}}

test req-number-2 {model values must be plain decimals} -body {
    lmap value {0.788 -1.5e-06 .5 19990.9572 NaN Inf 0x10 1e 20k} { req::decimal $value }
} -result {1 1 1 1 0 0 0 0 0}

# script

test req-main-1 {the script exits non-zero on a missing model file} -body {
    req_run -model [file join $req_cases req_model_absent.txt]
} -match glob -result {1 {*req_model_absent.txt is missing or unreadable*}}

test req-main-2 {the script exits non-zero on a garbled model file} -body {
    req_run -model [file join $req_cases req_model_no_key.txt]
} -match glob -result {1 {*no 'vgs_hi'}}

cleanupTests
