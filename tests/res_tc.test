# res_xhigh_po against its model card's temperature coefficient, with and without the include

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root benches ratio_run.tcl]
source [file join $root design studies corner_header.tcl]

set combined [file join $ratio::pdk sky130A libs.tech combined]
set res_cases [file join $root tests cases]
set res_folder [file join $root build res_tc_tests]
set res_include [file join $root design iv sky130 res_xhigh_po_tc.spice]
set tolerance 0.005
set units {narrow 0.69 6.34 wide 1.41 10}

proc kit_text {name} {
    global combined
    set stream [open [file join $combined continuous $name]]
    set text [read $stream]
    close $stream
    return $text
}

# a corner file's value of a parameter, {base+corner_factor*step} at corner_factor 1
proc corner_level {res name} {
    set number {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?}
    if {![regexp -line "^\\.param $name = \\{($number)\\+corner_factor\\*($number)\\}" \
              [kit_text parameters_res_$res.spice] - base step]} {
        error "no $name in parameters_res_$res.spice"
    }
    expr {$base + $step}
}

# body card: tc1 = offset + slope x rs, tc2, tnom; head card: tc1, tc2, tnom
proc card_coefficients {} {
    set number {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?}
    set text [kit_text models_resistors.spice]
    if {![regexp -line "^\\.model resbody r tc1 = \\{($number)($number)\\*sw_sky130_fd_pr__res_xhigh_po_rs\\} tc2 = ($number) tnom = ($number)\\s*$" \
              $text - offset slope body_tc2 body_tnom]
        || ![regexp -line "^\\.model reshead r tc1 = ($number) tc2 = ($number) tnom = ($number)\\s*$" \
                 $text - head_tc1 head_tc2 head_tnom]} {
        error "no resbody or reshead card in models_resistors.spice"
    }
    list $offset $slope $body_tc2 $body_tnom $head_tc1 $head_tc2 $head_tnom
}
lassign [card_coefficients] body_offset body_slope body_tc2 body_tnom head_tc1 head_tc2 head_tnom

# The kit's geometry: leff = l - 0.0592, weff = w - 0.056 (its 2 sw_polycd is metres in a micron sum),
# narrowed by 0.0672 (0.69 - w) below 0.69 um; each head is 188.2 / (weff + 1.41) Ohm.
proc card_parts {width length res temperature} {
    global body_offset body_slope body_tc2 body_tnom head_tc1 head_tc2 head_tnom
    set sheet [corner_level $res sw_sky130_fd_pr__res_xhigh_po_rs]
    set head_level [corner_level $res sw_poly_head_res]
    set weff [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    set leff [expr {$length - 0.0592}]

    set step [expr {$temperature - $body_tnom}]
    set body [expr {$sheet * $leff / $weff * (1 + ($body_offset + $body_slope * $sheet) * $step + $body_tc2 * $step ** 2)}]
    set step [expr {$temperature - $head_tnom}]
    set heads [expr {2 * 188.2 / ($weff + 1.41) * $head_level * (1 + $head_tc1 * $step + $head_tc2 * $step ** 2)}]
    list $body $heads
}

proc card_value {width length res temperature} {
    tcl::mathop::+ {*}[card_parts $width $length $res $temperature]
}

# units missing from a run or off the card by more than the tolerance; a failed run is one entry
proc card_misses {result res temperature} {
    global units tolerance
    if {[dict get $result code] || [llength [dict get $result errors]]} {
        return [list "run failed"]
    }
    set misses {}
    foreach {name width length} $units {
        set reading [ratio::figure $result r_$name]
        set expected [card_value $width $length $res $temperature]
        if {$reading eq ""} {
            lappend misses "$name missing"
        } elseif {abs($reading / $expected - 1) > $tolerance} {
            lappend misses [format "%s %+.3f%%" $name [expr {100 * ($reading / $expected - 1)}]]
        }
    }
    return $misses
}

# a deck on a netlist with tt transistors, in signoff's order: kit and temperature, seed, include, cells, deck
proc start_unit {name res temperature deck netlist include {seed 0}} {
    global combined res_cases res_folder res_include
    set folder [file join $res_folder $name]
    set lines [header $combined tt $res $temperature [parameters $combined $folder $res 1]]
    if {$seed} {
        set lines [lreplace $lines 0 0 ".param MC_MM_SWITCH=1"]
    }
    lappend lines ".option seed=[expr {max($seed, 1)}]"
    if {$include} {
        lappend lines ".include $res_include"
    }
    lappend lines ".include [file join $res_cases $netlist]"

    set stream [open [file join $res_cases $deck]]
    set text [split [string trimright [read $stream]] \n]
    close $stream
    set body [lsearch -all -inline -not -regexp [lrange $text 1 end] {(?i)^\.end\s*$}]
    ratio::start $folder [lindex $text 0] [concat $lines $body]
}

# every run at once; each ngspice keeps to one thread
set started [dict create]
foreach res {nom high low} {
    foreach temperature {-40 27 85} {
        foreach include {1 0} {
            dict set started $res/$temperature/$include \
                [start_unit ${res}_${temperature}_$include $res $temperature res_tc_bench.sp res_tc_units.spice $include]
        }
    }
}
foreach case {over under inside garbled wrong_cell} {
    dict set started $case [start_unit $case nom 85 res_tc_bench.sp res_tc_$case.spice 1]
}
foreach include {1 0} {
    dict set started sample/$include [start_unit sample_$include nom 85 res_tc_body.sp res_tc_units.spice $include 2]
}
set results [dict map {name run} $started { ratio::finish $run }]

# readings against the card

foreach res {nom high low} {
    foreach temperature {-40 27 85} {
        test card-$res-$temperature "with the include, $res at $temperature C reads the card within 0.5%" -body {
            card_misses [dict get $results $res/$temperature/1] $res $temperature
        } -result {}
    }
    foreach temperature {-40 85} {
        test bare-$res-$temperature "without it, $res at $temperature C is off the card" -body {
            lmap miss [card_misses [dict get $results $res/$temperature/0] $res $temperature] { lindex $miss 0 }
        } -result {narrow wide}
    }
}

test card-hand {the card by hand: tt, 85 C, 0.69 x 6.34} -body {
    # 2000 x 6.2808 / 0.634 x (1 - 2.47e-3 x 60 + 2.7e-6 x 3600) = 17069.51,
    # heads 2 x 188.2 / 2.044 x (1 - 4.3e-4 x 60 - 1.3e-5 x 3600) = 170.78
    format %.2f [card_value 0.69 6.34 nom 85]
} -result 17240.29

# the bound, on stand-ins at tt, 85 C

foreach {case expected} {over {narrow wide} under {narrow wide} inside {}} {
    test bound-$case "a stand-in $case the card" -body {
        set result [dict get $results $case]
        set shares {}
        foreach {name width length} $units {
            lappend shares [format %.2f [expr {100 * abs([ratio::figure $result r_$name] / [card_value $width $length nom 85] - 1)}]]
        }
        list $shares [lmap miss [card_misses $result nom 85] { lindex $miss 0 }]
    } -result [list [expr {$case eq "inside" ? {0.48 0.48} : {0.52 0.52}}] $expected]
}

foreach case {garbled wrong_cell} {
    test run-$case "a $case netlist fails the comparison" -body {
        card_misses [dict get $results $case] nom 85
    } -result {{run failed}}
}

test output-missing {a reading that was never printed is a miss} -body {
    set result [dict merge [ratio::parse "r_narrow = 1.7240000000e+04\n"] {code 0}]
    card_misses $result nom 85
} -result {{wide missing}}

test output-garbled {a garbled or nan reading is a miss} -body {
    set result [dict merge [ratio::parse "r_narrow = 1.72400e+0x4\nr_wide = nan\n"] {code 0}]
    card_misses $result nom 85
} -result {{narrow missing} {wide missing}}

# mismatch: seed 2 draws the same body with and without the include

test sample-same-draw {a mismatch sample's body scales by exactly the card factor} -body {
    set with [dict get $results sample/1]
    set without [dict get $results sample/0]
    set factor [expr {1 + ($body_offset + $body_slope * 2000) * 60 + $body_tc2 * 3600}]
    set checks {}
    foreach {name width length} $units {
        set ratio [expr {[ratio::figure $with body_$name] / [ratio::figure $without body_$name]}]
        set drawn [expr {[ratio::figure $without body_$name] / [lindex [card_parts $width $length nom 25] 0] - 1}]
        lappend checks [expr {abs($ratio / $factor - 1) < 1e-6}] [expr {abs($drawn) > 0.005}]
    }
    list [dict get $with code] [dict get $with errors] $checks
} -result {0 {} {1 1 1 1}}

cleanupTests
