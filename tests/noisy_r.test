# One res_xhigh_po unit through .noise: the body's 4kT/R under the converter configuration's start-up lines

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root benches ratio_run.tcl]

namespace eval ::noisy {
    variable folder [file join $::root build noisy_r_tests]
    variable deck [file join $::root tests cases noisy_r_unit.sp]
    variable plain [file join $::root tests cases noisy_r_plain.spice]
    variable configuration [file join $::root signoff iv_sky130.toml]
    variable flag "set enable_noisy_r"

    # signoff's own start-up lines for the kit, as ratio::start writes them
    variable base {"set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1"}
}

# The strings of `init = [...]` under [spice] in a configuration; none without one.
proc noisy::init_lines {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set table ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[+([^\]]+)\]+\s*$} $line - name]} {
            set table $name
            continue
        }
        if {$table eq "spice" && [regexp {^\s*init\s*=\s*\[(.*)\]\s*$} $line - items]} {
            foreach {- item} [regexp -all -inline {"((?:[^"\\]|\\.)*)"} $items] { lappend lines $item }
        }
    }
    return $lines
}

# Runs the unit deck with these start-up lines at 27 C, on the kit's tt models
# or on the plain stand-in in place of the kit.
proc noisy::run {name startup {standin ""}} {
    variable folder
    variable deck
    set here [file join $folder $name]
    file mkdir $here
    set init [open [file join $here .spiceinit] w]
    puts $init [join $startup \n]
    close $init

    set stream [open $deck]
    set lines [split [string trimright [read $stream]] \n]
    close $stream
    set header [list ".temp 27" [expr {$standin eq "" ? ".lib $ratio::models tt" : ".include $standin"}]]
    set out [open [file join $here deck.sp] w]
    puts $out [join [concat [lrange $lines 0 0] $header [lrange $lines 1 end]] \n]
    close $out

    set channel [open |[list env SPICE_USERINIT_DIR=$here ngspice -b [file join $here deck.sp] 2>@1] r]
    ratio::finish [dict create channel $channel folder $here]
}

# pass or fail, with the density against 4kT/R; a missing or garbled figure fails
proc noisy::judge {density expected {bound 0.02}} {
    foreach value [list $density $expected] {
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
            return [list fail "no usable figure ($density against $expected)"]
        }
    }
    set ratio [expr {$density / $expected}]
    set verdict [expr {abs($ratio - 1) <= $bound ? "pass" : "fail"}]
    list $verdict [format "%.4f of 4kT/R" $ratio]
}

proc noisy::result {run} {
    set figures [dict get $run figures]
    set density [expr {[dict exists $figures noise_density] ? [dict get $figures noise_density] : ""}]
    set expected [expr {[dict exists $figures thermal_density] ? [dict get $figures thermal_density] : ""}]
    if {[dict get $run code] != 0 || [llength [dict get $run errors]]} {
        return [list fail "ngspice failed: [dict get $run errors]"]
    }
    judge $density $expected
}

set noisy::configured [noisy::init_lines $noisy::configuration]
set noisy::stripped [lsearch -all -inline -not -exact $noisy::configured $noisy::flag]

test noisy-judge {the check's own bound: 1.019 passes, 1.021 and 0.979 fail, and a missing or garbled figure fails} -body {
    lmap {density expected} {1.019 1 1.021 1 0.979 1 {} 1 1.0e-8x 1e-8 nan 1 1 {}} {
        lindex [noisy::judge $density $expected] 0
    }
} -result {pass fail fail fail fail fail fail}

test noisy-flag {with the flag, the unit's noise is its 4kT/R within 2%} -body {
    lindex [noisy::result [noisy::run flag [concat $noisy::base [list $noisy::flag]]]] 0
} -result pass

test noisy-no-flag {without the flag, the unit's noise misses its 4kT/R} -body {
    lindex [noisy::result [noisy::run no_flag [concat $noisy::base $noisy::stripped]]] 0
} -result fail

test noisy-plain {a plain resistor in the unit's place passes with or without the flag} -body {
    list [lindex [noisy::result [noisy::run plain_flag [concat $noisy::base [list $noisy::flag]] $noisy::plain]] 0] \
        [lindex [noisy::result [noisy::run plain_bare $noisy::base $noisy::plain]] 0]
} -result {pass pass}

# The converter configuration must carry the flag, so that its noise row reads
# the resistor bodies (design review R14).
test noisy-configuration {under iv_sky130's own start-up lines the unit's noise is its 4kT/R} -body {
    noisy::result [noisy::run configured [concat $noisy::base $noisy::configured]]
} -match glob -result {pass *}

cleanupTests
