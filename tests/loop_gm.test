# loop_gm bench on ideal stand-ins of iv_loop: the input offset and the Gm pick

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root benches ratio_run.tcl]
source [file join $root tests spec_tables.tcl]

set loop_cases [file join $root tests cases]
set loop_folder [file join $root build loop_gm_tests]

proc start_loop {case} {
    global root loop_cases loop_folder
    set folder [file join $loop_folder $case]
    file mkdir $folder
    set netlist [file join $folder netlist.spice]
    set out [open $netlist w]
    puts $out ".param vdd=[corner_value tt_27 vdd]"
    puts $out ".include [file join $loop_cases loop_$case.spice]"
    close $out
    ratio::start_bench [file join $root benches loop_gm.sp] $netlist $folder
}

if {![info exists loop_results]} {
    set loop_results [dict create]
    set running {}
    foreach case {offset_positive offset_negative offset_saturated garbled} { lappend running $case [start_loop $case] }
    foreach {case run} $running { dict set loop_results $case [ratio::finish $run] }
}

proc loop_figure {case name} { ratio::figure [dict get $::loop_results $case] $name }

set gm_max [converter_limit loop_gm.gm_ns max]

foreach {case offset} {offset_positive 12.3 offset_negative -40.0} {
    test loop-offset-[lindex [split $case _] 1] "vos_mv reads the stand-in's $offset mV, sign kept" -body {
        format %.2f [loop_figure $case vos_mv]
    } -result [format %.2f $offset]
}

foreach {case value passes about} {
    offset_positive 12.1 0 {12.1 nS at 0.45 V, before 8 and 11.9 nS, is past the limit}
    offset_negative 12.1 0 {12.1 nS at 2.2 V, after 11.9 and 8 nS, is past the limit}
} {
    test loop-gm-[lindex [split $case _] 1] "gm_ns: $about" -body {
        set gm [loop_figure $case gm_ns]
        list [format %.1f $gm] [expr {$gm <= $gm_max}]
    } -result [list $value $passes]
}

test loop-offset-unsettled {an offset search that does not settle gives no vos_mv} -body {
    loop_figure offset_saturated vos_mv
} -result {}

test loop-garbled {a netlist ngspice cannot read gives no figure and a failed run} -body {
    set result [dict get $loop_results garbled]
    list [dict size [dict get $result figures]] [expr {[dict get $result code] != 0 || [llength [dict get $result errors]] > 0}]
} -result {0 1}

cleanupTests
