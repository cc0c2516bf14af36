# benches/two_pass.py on converter stand-ins: seeds from the pass without the flag, figures from the pass with it

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)

namespace eval ::two_pass {
    variable folder [file join $::root build two_pass_tests]
    variable script [file join $::root benches two_pass.py]
    variable cases [file join $::root tests cases]
}

# Runs the op bench through two_pass.py on a stand-in as signoff would: a run
# folder, a header, a netlist and a start-up file that carries the flag. The
# stand-ins scale the photocurrent onto a node at up to 30 kV, so the rail the
# script checks seeds against is set above it.
proc two_pass::run {case} {
    variable folder
    variable script
    variable cases
    set here [file join $folder $case]
    file delete -force $here
    file mkdir $here
    set init [open [file join $here .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset enable_noisy_r"
    close $init
    set header [file join $here header.spice]
    set out [open $header w]
    puts $out ".param vdd=3.0\n.temp 27"
    close $out
    set command [list env SIGNOFF_DIR=$here SIGNOFF_HEADER=$header SIGNOFF_VDD=40000 \
                     SIGNOFF_NETLIST=[file join $cases conv_op_$case.spice] SPICE_USERINIT_DIR=$here \
                     python3 $script [file join $::root benches op.sp]]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
    }
    list $status $output $here
}

test two_pass-clean {a stand-in that settles gives its figures from the flagged pass, seeded at all twelve points} -body {
    lassign [two_pass::run inside_early] status output here
    set stream [open [file join $here seeds.spice]]
    set seeds [read $stream]
    close $stream
    list $status [regexp -line {^dc_shift_mv = 149\.5} $output] [llength [glob -directory [file join $here plain] seed_*.raw]] \
        [expr {[regexp -all -line {^\.nodeset } $seeds] > 0}] [regexp {gmin stepping} $output]
} -result {0 1 12 1 0}

test two_pass-unsettled {a stand-in that never settles fails before the flagged pass} -body {
    lassign [two_pass::run unsettled] status output
    list $status [regexp {the pass without enable_noisy_r} $output] [regexp -line {^dc_shift_mv = } $output]
} -result {1 1 0}

test two_pass-far-node {a seed with a node past the rails at every setting fails after five first passes} -body {
    lassign [two_pass::run far_node] status output here
    list $status [regexp {past the rails} $output] [regexp -all {shift \d: settled point} $output] \
        [regexp {failed at every setting} $output] [file isdirectory [file join $here plain_4]] \
        [regexp -line {^dc_shift_mv = } $output]
} -result {1 1 5 1 1 0}

cleanupTests
