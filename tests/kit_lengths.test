# Built cells against a reference commit, by XOR: the kit-table lengths must draw what the literals drew

package require tcltest
namespace import ::tcltest::*

namespace eval ::kit_lengths {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Reference: the last commit before the lengths of mos_rows, array and
    # guard moved into the kit table. An intended change to these cells
    # moves the reference forward to the commit that makes it.
    variable reference 79a35921d7a56a7c42821b478387307f9d555d00

    variable arrays {mn_array_1_6 mn_array_2_2 mn_array_2_2r2 mn_array_2_6}
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable magicrc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                          sky130A libs.tech magic sky130A.magicrc]
    variable temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable scratch [file join $temporary kit_lengths.[pid]]

    # Builds the recipe of the tree at folder into out with Magic.
    proc build {folder out} {
        variable magicrc
        set command [list env RAGCELL_KIT=sky130 RAGCELL_OUT=$out \
                         magic -dnull -noconsole -rcfile $magicrc [file join $folder cells build.tcl]]
        if {[catch {exec {*}$command 2>@1} output]} {
            error "Magic build of $folder failed: [join [lrange [split $output \n] end-10 end] \n]"
        }
        set cells [lmap path [lsort [glob -nocomplain -directory [file join $out gds] *.gds]] {
            file rootname [file tail $path]
        }]
        if {![llength $cells]} { error "Magic build of $folder wrote no GDS" }
        return $cells
    }

    # Extracts and builds the reference, builds the working tree, and
    # returns the reference's cells. A missing tool or commit is an error,
    # so the tests fail rather than skip.
    proc prepare {} {
        variable prepared
        variable root
        variable reference
        variable scratch
        if {[info exists prepared]} {
            lassign $prepared code value
            return -code $code $value
        }
        set code [catch {
            foreach tool {git magic tar} {
                if {[auto_execok $tool] eq ""} { error "$tool is not on the PATH" }
            }
            if {[catch {exec git -C $root cat-file -e $reference^{commit}}]} {
                error "the reference commit $reference is not in $root"
            }
            file delete -force $scratch
            set tree [file join $scratch before]
            file mkdir $tree

            # dcpath.tcl is sourced by the recipe, so it comes along
            exec git -C $root archive $reference ragcell cells design/iv/dcpath.tcl | tar -x -C $tree

            set cells [build $tree [file join $scratch before_out]]
            build $root [file join $scratch after_out]
            set cells
        } value]
        set prepared [list $code $value]
        return -code $code $value
    }

    # XOR of the named cells; the "same" lines are dropped, so a pass reads
    # as the closing count alone.
    proc xor {cells} {
        variable python
        variable root
        variable scratch
        set command [list $python [file join $root checks gds_xor.py] \
                         [file join $scratch before_out gds] [file join $scratch after_out gds] --cells {*}$cells]
        set status 0
        if {[catch {exec {*}$command 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $output"}]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        set lines [lsearch -all -inline -not -glob [split $output \n] {same *}]
        list $status [join $lines \n]
    }

    test kit_lengths-arrays {the four array cells match the reference} -body {
        prepare
        xor $arrays
    } -result {0 {xor: 4 cell(s), 0 with differences}}

    test kit_lengths-others {every other cell of the reference matches} -body {
        set others [lmap cell [prepare] {expr {$cell in $arrays ? [continue] : $cell}}]
        xor $others
    } -result {0 {xor: 15 cell(s), 0 with differences}}

    test kit_lengths-guard-space {guard takes its default -space from the kit table} -body {
        lappend ::auto_path [file join $root ragcell]
        package require ragcell
        set kit [ragcell::kit sky130]
        set wider $kit
        dict set wider rule guard_space 0.45
        lmap {table arguments} [list $kit {} $wider {} $wider {-space 0.5}] {
            dict get [ragcell::guard_plan $table [list -around {0 0 1 1} {*}$arguments]] space
        }
    } -result {0.30 0.45 0.5}

    file delete -force $scratch
}

cleanupTests
