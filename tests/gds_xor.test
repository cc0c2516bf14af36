# checks/gds_xor.py against synthetic GDS pairs

package require tcltest
namespace import ::tcltest::*

namespace eval ::gds_xor {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable check [file join $root checks gds_xor.py]
    variable generator [file join $root tests cases make_xor_cases.py]
    variable temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable scratch [file join $temporary gds_xor.[pid]]

    # Runs a script; returns its exit status and everything it printed.
    proc run {script args} {
        variable python
        set status 0
        if {[catch {exec $python $script {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $output"}]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        return [list $status $output]
    }

    # The cases are written once; each test runs the XOR on one of them.
    proc cases {} {
        variable made
        variable generator
        variable scratch
        if {![info exists made]} {
            file delete -force $scratch
            lassign [run $generator $scratch] status output
            if {$status != 0} { error "make_xor_cases.py failed ($status): $output" }
            set made 1
        }
        return $scratch
    }

    # Exit status and output of the XOR of CASE/before against CASE/after,
    # with the scratch folder cut from the paths it prints.
    proc xor {case args} {
        variable check
        set folder [file join [cases] $case]
        lassign [run $check [file join $folder before] [file join $folder after] {*}$args] status output
        list $status [string map [list [cases]/ {}] $output]
    }

    test gds_xor-same {identical cells pass} -body {
        xor same
    } -result {0 {same unit: 2 layers
xor: 1 cell(s), 0 with differences}}

    test gds_xor-flattened {an instance and the same shapes drawn flat pass} -body {
        xor flattened
    } -result {0 {same unit: 2 layers
xor: 1 cell(s), 0 with differences}}

    test gds_xor-finer-grid {the same shapes on a finer database unit pass} -body {
        xor finer_grid
    } -result {0 {same unit: 2 layers
xor: 1 cell(s), 0 with differences}}

    test gds_xor-moved {a box moved by one 5 nm grid step fails on its own layer only} -body {
        xor moved
    } -match glob -result {1 {DIFF unit 68/20: area 0.020000 um2 near (*, 1.000)
xor: 1 cell(s), 1 with differences}}

    test gds_xor-extra-layer {a layer on one side only fails} -body {
        xor extra_layer
    } -result {1 {DIFF unit 70/20: area 1.000000 um2 near (0.500, 3.500)
xor: 1 cell(s), 1 with differences}}

    test gds_xor-split {a box split in two, abutting or overlapping, passes} -body {
        xor split
    } -result {0 {same abutting: 2 layers
same overlapping: 2 layers
xor: 2 cell(s), 0 with differences}}

    test gds_xor-one-side {a cell in one folder only fails} -body {
        xor one_side
    } -result {1 {MISSING spare: no spare.gds in one_side/after
same unit: 2 layers
xor: 2 cell(s), 1 with differences}}

    test gds_xor-garbled {a garbled and a truncated GDS fail} -body {
        xor garbled
    } -match glob -result {1 {ERROR short: cannot read garbled/after/short.gds: *
ERROR unit: cannot read garbled/after/unit.gds: *
xor: 2 cell(s), 2 with differences}}

    test gds_xor-no-top {a GDS without any cell fails} -body {
        xor no_top
    } -result {1 {ERROR unit: no_top/after/unit.gds has no top cell
xor: 1 cell(s), 1 with differences}}

    test gds_xor-two-tops {a GDS with two top cells fails} -body {
        xor two_tops
    } -result {1 {ERROR unit: two_tops/after/unit.gds has 2 top cells (spare, unit)
xor: 1 cell(s), 1 with differences}}

    test gds_xor-empty {an empty folder fails} -body {
        xor empty
    } -result {1 {ERROR: empty/after holds no .gds file}}

    test gds_xor-absent {a folder that does not exist fails} -body {
        xor no_such_case
    } -result {1 {ERROR: no_such_case/before does not exist}}

    # extras of 1 um2 on metal1 and 0.25 um2 on metal2
    foreach case {two_layers two_layers_swapped two_layers_mixed} side {before after both} {
        test gds_xor-$case "unequal differences on two layers are both reported, extras $side" -body {
            xor $case
        } -result {1 {DIFF unit 68/20: area 1.000000 um2 near (0.500, 5.500)
DIFF unit 69/20: area 0.250000 um2 near (2.250, 5.250)
xor: 1 cell(s), 1 with differences}}
    }

    # --cells and single files

    test gds_xor-cells-1 {--cells leaves out a differing cell} -body {
        xor select --cells a
    } -result {0 {same a: 2 layers
xor: 1 cell(s), 0 with differences}}

    test gds_xor-cells-2 {a named cell missing from both folders fails} -body {
        xor select --cells a c
    } -result {1 {same a: 2 layers
MISSING c: no c.gds in select/before and select/after
xor: 2 cell(s), 1 with differences}}

    test gds_xor-cells-3 {a named differing cell fails} -body {
        lindex [xor select --cells b] 0
    } -result 1

    test gds_xor-files-1 {two equal files pass} -body {
        set folder [file join [cases] select]
        run $check [file join $folder before a.gds] [file join $folder after a.gds]
    } -result {0 {same a: 2 layers
xor: 1 cell(s), 0 with differences}}

    test gds_xor-files-2 {two differing files fail} -body {
        set folder [file join [cases] select]
        lindex [run $check [file join $folder before b.gds] [file join $folder after b.gds]] 0
    } -result 1

    file delete -force $scratch
}

cleanupTests
