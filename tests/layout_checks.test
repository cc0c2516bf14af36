# checks/layout_checks.py against synthetic layouts and the built cells

package require tcltest
namespace import ::tcltest::*

namespace eval ::layout_checks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable check [file join $root checks layout_checks.py]
    variable generator [file join $root tests cases make_layout_cases.py]
    variable temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable scratch [file join $temporary layout_checks.[pid]]
    variable built [file join $root build sky130]

    # Runs a script; returns its exit status and everything it printed.
    proc run {script args} {
        variable python
        set status 0
        if {[catch {exec $python $script {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $output"}]
        }
        return [list $status $output]
    }

    # The cases are made and checked once, as one build folder; each test
    # then looks at the lines of its own case.
    proc folder_run {} {
        variable folder_result
        variable generator
        variable check
        variable scratch
        if {![info exists folder_result]} {
            file delete -force $scratch
            lassign [run $generator $scratch] status output
            if {$status != 0} { error "make_layout_cases.py failed ($status): $output" }
            set folder_result [run $check $scratch]
        }
        return $folder_result
    }

    proc lines {cell {label ""}} {
        set found {}
        foreach line [split [lindex [folder_run] 1] \n] {
            if {[string match "pass $cell $label*" $line] || [string match "FAIL $cell $label*" $line]} {
                lappend found $line
            }
        }
        if {![llength $found]} { return "no line for $cell $label" }
        return [join $found \n]
    }

    # guard ring

    test layout_checks-guard-1 {a closed, strapped p-tap ring with cuts all round passes} -body {
        lines guard_ring
    } -match glob -result {pass guard_ring guard ring 0.000 0.000 10.000 8.000: closed p-tap ring*strapped on li and metal1*}

    test layout_checks-guard-2 {no ring fails} -body {
        lines guard_removed
    } -match glob -result {FAIL guard_removed guard ring *: no guard ring: *}

    test layout_checks-guard-3 {a ring broken on one side fails} -body {
        lines guard_open
    } -match glob -result {FAIL guard_open guard ring *: no guard ring: no closed ring of p-tap *}

    test layout_checks-guard-4 {a ring with no licon cuts along one side fails} -body {
        lines guard_side_bare
    } -match glob -result {FAIL guard_side_bare guard ring *: guard ring: no licon cuts on the ring's top side}

    test layout_checks-guard-5 {licon cuts 2.01 um apart fail} -body {
        lines guard_gap_over
    } -match glob -result {FAIL guard_gap_over guard ring *: guard ring: licon cuts are 2.010 um apart*}

    test layout_checks-guard-6 {licon cuts 1.99 um apart pass} -body {
        lines guard_gap_under
    } -match glob -result {pass guard_gap_under guard ring *}

    test layout_checks-guard-7 {an n-tap ring in n-well is no guard ring} -body {
        lines guard_ntap
    } -match glob -result {FAIL guard_ntap guard ring *: no guard ring: *}

    test layout_checks-guard-8 {a p-tap ring under n-well is no guard ring} -body {
        lines guard_ptap_in_nwell
    } -match glob -result {FAIL guard_ptap_in_nwell guard ring *: no guard ring: *}

    test layout_checks-guard-9 {a tap ring under nsdm, outside n-well, is no guard ring} -body {
        lines guard_nplus_tap
    } -match glob -result {FAIL guard_nplus_tap guard ring *: no guard ring: *}

    test layout_checks-guard-10 {a p-tap ring in deep n-well (a body tie) is no guard ring} -body {
        lines guard_body_tie
    } -match glob -result {FAIL guard_body_tie guard ring *: no guard ring: *}

    test layout_checks-guard-11 {a ring that cuts into the marked rectangle fails} -body {
        lines guard_too_small
    } -match glob -result {FAIL guard_too_small guard ring 0.000 0.000 10.500 8.000: no guard ring: *}

    test layout_checks-guard-12 {licon cuts 2.25 um apart across a corner fail} -body {
        lines guard_corner_far
    } -match glob -result {FAIL guard_corner_far guard ring *: guard ring: licon cuts are 2.250 um apart*}

    test layout_checks-guard-13 {licon cuts 1.98 um apart across a corner pass} -body {
        lines guard_corner_near
    } -match glob -result {pass guard_corner_near guard ring *}

    test layout_checks-guard-14 {licon cuts 2.01 um apart across a corner fail} -body {
        lines guard_corner_over
    } -match glob -result {FAIL guard_corner_over guard ring *: guard ring: licon cuts are 2.010 um apart*}

    test layout_checks-guard-15 {licon cuts 1.99 um apart across a corner pass} -body {
        lines guard_corner_under
    } -match glob -result {pass guard_corner_under guard ring *}

    # guard ring straps and pin

    test layout_checks-strap-1 {a strapped ring labelled with its pin on metal1 passes} -body {
        lines guard_pin
    } -match glob -result {pass guard_pin guard ring 0.000 0.000 10.000 8.000 VSS: closed p-tap ring*, on a net labelled VSS}

    test layout_checks-strap-2 {a pin label on the ring's li passes} -body {
        lines guard_pin_on_li
    } -match glob -result {pass guard_pin_on_li guard ring * VSS: closed p-tap ring*, on a net labelled VSS}

    test layout_checks-strap-3 {a ring without li fails} -body {
        lines guard_no_li
    } -match glob -result {FAIL guard_no_li guard ring * VSS: guard ring: no li over the ring's licon cuts}

    test layout_checks-strap-4 {a ring with no mcon cuts along one side fails} -body {
        lines guard_mcon_side
    } -match glob -result {FAIL guard_mcon_side guard ring * VSS: guard ring: no mcon cuts on the ring's top side}

    test layout_checks-strap-5 {mcon cuts 2.01 um apart fail} -body {
        lines guard_mcon_over
    } -match glob -result {FAIL guard_mcon_over guard ring * VSS: guard ring: mcon cuts are 2.010 um apart*}

    test layout_checks-strap-6 {mcon cuts 1.99 um apart pass} -body {
        lines guard_mcon_under
    } -match glob -result {pass guard_mcon_under guard ring * VSS: closed p-tap ring*}

    test layout_checks-strap-7 {a ring without metal1 fails} -body {
        lines guard_no_metal
    } -match glob -result {FAIL guard_no_metal guard ring * VSS: guard ring: no metal1 over the ring's mcon cuts}

    test layout_checks-strap-8 {a pin label on metal1 cut off from the ring's tap fails} -body {
        lines guard_metal_broken
    } -match glob -result {FAIL guard_metal_broken guard ring * VSS: guard ring: metal1 near (-0.445, 4.000)\
        lies on the ring but is not joined to its tap (it carries VSS)}

    test layout_checks-strap-9 {a ring labelled with another name fails} -body {
        lines guard_other_label
    } -match glob -result {FAIL guard_other_label guard ring * VSS: guard ring: the ring's net is labelled GND, not VSS}

    test layout_checks-strap-10 {a ring labelled with its pin and another name fails} -body {
        lines guard_two_labels
    } -match glob -result {FAIL guard_two_labels guard ring * VSS: guard ring: the ring's net carries VSS and also A}

    test layout_checks-strap-11 {an unlabelled ring fails against a pin and passes without one} -body {
        lines guard_no_label
    } -match glob -result [join {
        {FAIL guard_no_label guard ring 0.000 0.000 10.000 8.000 VSS: guard ring: the ring carries no label VSS}
        {pass guard_no_label guard ring 0.000 0.000 10.000 8.000: closed p-tap ring*}
    } \n]

    # n-tap guard ring

    test layout_checks-ntap-1 {a PMOS mirror in an n-tap ring on VDD and a p-tap ring on VSS passes} -body {
        lines pmos_mirror
    } -match glob -result [join {
        {pass pmos_mirror guard ring ntap -1.000 -2.500 11.500 10.000 VDD: closed n-tap ring inside n-well,\
            strapped on li and metal1*, on a net labelled VDD}
        {pass pmos_mirror guard ring -1.770 -3.270 12.270 10.770 VSS: closed p-tap ring outside n-well,\
            strapped on li and metal1*, on a net labelled VSS}
        {pass pmos_mirror dummies VDD: 2 row(s), each with a dummy on VDD at both ends}
    } \n]

    test layout_checks-ntap-2 {a broken n-tap ring fails, the outer p-tap ring not blamed} -body {
        lines pmos_ring_open
    } -result {FAIL pmos_ring_open guard ring ntap -1.000 -2.500 11.500 10.000 VDD: no guard ring:\
        no closed ring of n-tap encloses -1.000 -2.500 11.500 10.000}

    test layout_checks-ntap-3 {an n-tap ring partly outside the n-well fails} -body {
        lines pmos_ring_off_well
    } -match glob -result {FAIL pmos_ring_off_well guard ring ntap * VDD: guard ring:\
        the n-tap ring lies partly outside n-well, near (11.995, 3.750)}

    test layout_checks-ntap-4 {licon cuts 2.01 um apart on an n-tap ring fail} -body {
        lines pmos_gap_over
    } -match glob -result {FAIL pmos_gap_over guard ring ntap * VDD: guard ring: licon cuts are 2.010 um apart*}

    test layout_checks-ntap-5 {licon cuts 1.99 um apart on an n-tap ring pass} -body {
        lines pmos_gap_under
    } -match glob -result {pass pmos_gap_under guard ring ntap * VDD: closed n-tap ring inside n-well*}

    test layout_checks-ntap-6 {an unlabelled n-tap ring fails, though the mirror's sources carry VDD} -body {
        lines pmos_no_label
    } -match glob -result {FAIL pmos_no_label guard ring ntap * VDD: guard ring:\
        the ring carries no label VDD; a net not joined to it does}

    test layout_checks-ntap-7 {an n-tap ring labelled with another net fails} -body {
        lines pmos_other_label
    } -match glob -result {FAIL pmos_other_label guard ring ntap * VDD: guard ring:\
        the ring's net is labelled VSS, not VDD}

    test layout_checks-ntap-8 {a p-tap ring drawn in place of the n-tap ring fails an ntap mark} -body {
        lines pmos_ptap_ring
    } -match glob -result {FAIL pmos_ptap_ring guard ring ntap * VDD: no guard ring: the cell has no n-tap *;\
        the innermost closed tap ring round * is p-tap (tap under psdm)}

    test layout_checks-ntap-9 {an ntap mark that only the outer p-tap ring encloses fails} -body {
        lines pmos_outer_mark
    } -match glob -result {FAIL pmos_outer_mark guard ring ntap -1.770 -3.270 12.270 10.770 VDD: no guard ring:\
        no closed ring of n-tap encloses *; the innermost closed tap ring round * is p-tap (tap under psdm)}

    test layout_checks-ntap-10 {a ptap mark over the n-tap ring fails} -body {
        lines pmos_ptap_mark
    } -match glob -result {FAIL pmos_ptap_mark guard ring -1.000 -2.500 11.500 10.000 VSS: no guard ring:\
        the cell has no p-tap *; the innermost closed tap ring round * is n-tap (tap under nsdm)}

    test layout_checks-ntap-11 {tap under both nsdm and psdm is no n-tap ring} -body {
        lines pmos_both_implants
    } -match glob -result {FAIL pmos_both_implants guard ring ntap * VDD: no guard ring:\
        the cell has no n-tap (tap under nsdm, clear of psdm);\
        the innermost closed tap ring round * is tap under both nsdm and psdm}

    test layout_checks-ntap-12 {an n-tap ring over the edge of a deep n-well passes, as in the arrays} -body {
        lines guard_ntap_dnwell
    } -match glob -result {pass guard_ntap_dnwell guard ring ntap 0.000 0.000 10.000 8.000 NW:\
        closed n-tap ring inside n-well*, on a net labelled NW}

    # body tie ring of the isolated p-well

    test layout_checks-body-1 {a closed, strapped p-tap ring on A inside deep n-well passes} -body {
        lines body_ring
    } -result {pass body_ring guard ring body 0.000 0.000 10.000 8.000 A: closed p-tap ring inside deep n-well,\
        strapped on li and metal1, licon and mcon cuts at most 2.00 um apart, on a net labelled A}

    test layout_checks-body-2 {a ring without the tap of one side fails} -body {
        lines body_no_tap_side
    } -result {FAIL body_no_tap_side guard ring body 0.000 0.000 10.000 8.000 A: no body ring:\
        no closed ring of p-tap inside deep n-well encloses 0.000 0.000 10.000 8.000}

    test layout_checks-body-3 {a ring without the psdm of one side fails} -body {
        lines body_no_psdm_side
    } -result {FAIL body_no_psdm_side guard ring body 0.000 0.000 10.000 8.000 A: no body ring:\
        no closed ring of p-tap inside deep n-well encloses 0.000 0.000 10.000 8.000}

    test layout_checks-body-4 {a ring with no licon cuts along one side fails} -body {
        lines body_no_licon_side
    } -match glob -result {FAIL body_no_licon_side guard ring body * A: guard ring: no licon cuts on the ring's right side}

    test layout_checks-body-5 {a ring with no mcon cuts along one side fails} -body {
        lines body_no_mcon_side
    } -match glob -result {FAIL body_no_mcon_side guard ring body * A: guard ring: no mcon cuts on the ring's left side}

    test layout_checks-body-6 {licon cuts 2.01 um apart fail} -body {
        lines body_gap_over
    } -match glob -result {FAIL body_gap_over guard ring body * A: guard ring: licon cuts are 2.010 um apart near (4.005, -0.445)*}

    test layout_checks-body-7 {licon cuts 1.99 um apart pass} -body {
        lines body_gap_under
    } -match glob -result {pass body_gap_under guard ring body * A: closed p-tap ring inside deep n-well*}

    test layout_checks-body-8 {of two gaps, the wider at the bottom is named} -body {
        lines body_gaps_bottom_wider
    } -match glob -result {FAIL body_gaps_bottom_wider guard ring body * A: guard ring:\
        licon cuts are 2.050 um apart near (4.025, -0.445)*}

    test layout_checks-body-9 {of two gaps, the wider on the left is named} -body {
        lines body_gaps_left_wider
    } -match glob -result {FAIL body_gaps_left_wider guard ring body * A: guard ring:\
        licon cuts are 2.050 um apart near (-0.445, 4.025)*}

    test layout_checks-body-10 {a body ring labelled with another net fails} -body {
        lines body_other_label
    } -match glob -result {FAIL body_other_label guard ring body * A: guard ring: the ring's net is labelled VSS, not A}

    test layout_checks-body-11 {a p-tap ring outside deep n-well is no body ring} -body {
        lines body_no_deep_well
    } -result {FAIL body_no_deep_well guard ring body 0.000 0.000 10.000 8.000 A: no body ring:\
        the cell has no p-tap (tap under psdm) inside deep n-well and outside n-well}

    test layout_checks-body-12 {a p-tap ring under n-well is no body ring} -body {
        lines body_under_nwell
    } -match glob -result {FAIL body_under_nwell guard ring body * A: no body ring: the cell has no p-tap *}

    test layout_checks-body-13 {a body mark without its GDS fails} -body {
        lines body_missing_gds
    } -match glob -result "FAIL body_missing_gds gds: no GDS file *\nFAIL body_missing_gds guard ring body *: not checked*"

    test layout_checks-body-14 {every garbled body mark fails, and the good line still runs} -body {
        lines body_garbled
    } -match glob -result [join {
        {FAIL body_garbled marks: line 2: cannot parse 'guard body 0 0 10 A': guard coordinates * are not all numbers}
        {FAIL body_garbled marks: line 3: cannot parse 'guard bodies 0 0 10 8 A': guard tap kind 'bodies' is not*}
        {FAIL body_garbled marks: line 4: cannot parse 'guard body ntap 0 0 10 8 A': guard needs *}
        {pass body_garbled guard ring body 0.000 0.000 10.000 8.000 A: *}
    } \n]

    # files and marks

    test layout_checks-files-1 {a marks file without its GDS fails, and so does its check} -body {
        lines missing_gds
    } -match glob -result "FAIL missing_gds gds: no GDS file *\nFAIL missing_gds guard ring *: not checked*"

    test layout_checks-files-2 {a GDS of garbage bytes fails} -body {
        lines garbage_gds
    } -match glob -result "FAIL garbage_gds gds: cannot read *\nFAIL garbage_gds guard ring *: not checked*"

    test layout_checks-files-3 {a GDS with no top cell fails} -body {
        lines no_top_cell
    } -match glob -result "FAIL no_top_cell gds: * has no top cell\nFAIL no_top_cell guard ring *: not checked*"

    test layout_checks-files-4 {a GDS without its marks file fails} -body {
        lines missing_marks
    } -match glob -result {FAIL missing_marks marks: no marks file *}

    test layout_checks-files-5 {every garbled marks line fails} -body {
        lines garbled_marks
    } -match glob -result [join {
        {FAIL garbled_marks marks: line 2: cannot parse 'guard 0 0 ten 8'*}
        {FAIL garbled_marks marks: line 3: cannot parse 'centroid D1'*}
        {FAIL garbled_marks marks: line 4: cannot parse 'dummies'*}
        {FAIL garbled_marks marks: line 5: cannot parse 'guard 0 0 10 8 1x': guard pin '1x' is not a net name}
        {FAIL garbled_marks marks: line 6: cannot parse 'guard 0 0 10 8 VSS A'*}
    } \n]

    test layout_checks-files-6 {an unknown mark kind fails beside the marks that run} -body {
        lines unknown_kind
    } -match glob -result "FAIL unknown_kind marks: line 3: unknown mark kind 'symmetry'*\npass unknown_kind guard ring *"

    test layout_checks-files-7 {a marks file with no marks fails} -body {
        lines no_checks
    } -match glob -result {FAIL no_checks marks: * holds no checks}

    test layout_checks-files-8 {every garbled guard tap kind fails} -body {
        lines garbled_tap
    } -match glob -result [join {
        {FAIL garbled_tap marks: line 2: cannot parse 'guard ntapp 0 0 10 8 VDD': guard tap kind 'ntapp' is not*}
        {FAIL garbled_tap marks: line 3: cannot parse 'guard NTAP 0 0 10 8': guard tap kind 'NTAP' is not*}
        {FAIL garbled_tap marks: line 4: cannot parse 'guard ntap ptap 0 0 10 8': guard coordinates *}
        {FAIL garbled_tap marks: line 5: cannot parse 'guard ntap 0 0 10 8 VDD A': guard needs *}
        {FAIL garbled_tap marks: line 6: cannot parse 'guard ntap': guard needs *}
    } \n]

    # centroid

    test layout_checks-centroid-1 {ABBA passes} -body {
        lines centroid_abba
    } -match glob -result {pass centroid_abba centroid D1 D2: worst pair D1-D2 0.0000 um*}

    test layout_checks-centroid-2 {AABB fails} -body {
        lines centroid_aabb
    } -match glob -result {FAIL centroid_aabb centroid D1 D2: centroids of D1-D2 are 4.0000 um apart*}

    test layout_checks-centroid-3 {0.011 um apart fails} -body {
        lines centroid_over
    } -match glob -result {FAIL centroid_over centroid D1 D2: centroids of D1-D2 are 0.0110 um apart*}

    test layout_checks-centroid-4 {0.009 um apart passes} -body {
        lines centroid_under
    } -match glob -result {pass centroid_under centroid D1 D2: worst pair D1-D2 0.0090 um*}

    # D2 and D3 each sit 0.008 um from D1 but 0.016 um from each other
    foreach {index nets pair} {
        5 {D1 D2 D3} D2-D3
        6 {D2 D1 D3} D2-D3
        7 {D3 D2 D1} D3-D2
    } {
        test layout_checks-centroid-$index "the worst pair is found when D2, D3 move, listed $nets" -body {
            lines centroid_three_d2_d3 "centroid $nets:"
        } -match glob -result "FAIL centroid_three_d2_d3 centroid $nets: centroids of $pair are 0.0160 um apart*"
    }

    # the same with D1 and D3 displaced
    foreach {index nets pair} {
        8 {D2 D1 D3} D1-D3
        9 {D1 D2 D3} D1-D3
        10 {D3 D1 D2} D3-D1
    } {
        test layout_checks-centroid-$index "the worst pair is found when D1, D3 move, listed $nets" -body {
            lines centroid_three_d1_d3 "centroid $nets:"
        } -match glob -result "FAIL centroid_three_d1_d3 centroid $nets: centroids of $pair are 0.0160 um apart*"
    }

    test layout_checks-centroid-11 {a labelled net with no devices fails} -body {
        lines centroid_no_devices "centroid D1 D2 D3"
    } -match glob -result {FAIL centroid_no_devices centroid D1 D2 D3: no device has a source or drain on D3*}

    test layout_checks-centroid-12 {a net with no label fails} -body {
        lines centroid_no_devices "centroid D1 D9"
    } -match glob -result {FAIL centroid_no_devices centroid D1 D9: no net is labelled D9*}

    # dummies

    test layout_checks-dummies-1 {a row with a dummy at each end passes} -body {
        lines dummies_both
    } -match glob -result {pass dummies_both dummies A: 1 row(s), each with a dummy on A at both ends}

    test layout_checks-dummies-2 {a row without its right dummy fails} -body {
        lines dummies_no_right
    } -match glob -result {FAIL dummies_no_right dummies A: row * right end device * is not a dummy on A*}

    test layout_checks-dummies-3 {a row without its left dummy fails} -body {
        lines dummies_no_left
    } -match glob -result {FAIL dummies_no_left dummies A: row * left end device * is not a dummy on A*}

    # resistor dummies

    test layout_checks-resistor-1 {a ladder row with a shorted strip at each end passes} -body {
        lines resistor_both
    } -result {pass resistor_both resistor_dummies: 1 row(s) of resistor bodies, each with a shorted dummy at both ends}

    test layout_checks-resistor-2 {two rows, each with both dummies, pass} -body {
        lines resistor_two_rows
    } -match glob -result {pass resistor_two_rows resistor_dummies: 2 row(s)*}

    test layout_checks-resistor-3 {a row without its left dummy fails} -body {
        lines resistor_no_left
    } -match glob -result {FAIL resistor_no_left resistor_dummies: row of 4 * first body is not shorted*}

    test layout_checks-resistor-4 {a row without its right dummy fails} -body {
        lines resistor_no_right
    } -match glob -result {FAIL resistor_no_right resistor_dummies: row of 4 * last body is not shorted*}

    test layout_checks-resistor-5 {the second row without its right dummy fails, the first passing} -body {
        lines resistor_second_row
    } -match glob -result {FAIL resistor_second_row resistor_dummies: row of 4 at (0.000, 12.080): last body*}

    test layout_checks-resistor-6 {a dummy with a head missing fails} -body {
        lines resistor_headless
    } -match glob -result {FAIL resistor_headless resistor_dummies: * first body has a head on no net}

    test layout_checks-resistor-7 {a row of two strips cannot hold dummies and a resistor} -body {
        lines resistor_short_row
    } -match glob -result {FAIL resistor_short_row resistor_dummies: row of 2 * too short*}

    test layout_checks-resistor-8 {a cell with no resistor body fails} -body {
        lines resistor_none
    } -match glob -result {FAIL resistor_none resistor_dummies: no poly resistor body*}

    test layout_checks-resistor-9 {the mark takes no arguments} -body {
        lines resistor_garbled
    } -match glob -result {FAIL resistor_garbled marks: line 2: cannot parse 'resistor_dummies A'*}

    # resistor heads

    test layout_checks-heads-1 {a ladder row with a licon in every head under its li passes} -body {
        lines heads_clean
    } -result {pass heads_clean resistor_heads: 10 resistor heads beside 5 bodies, each with a licon inside it\
        under the li that straps it}

    test layout_checks-heads-2 {a head without its licon fails} -body {
        lines heads_bare
    } -result {FAIL heads_bare resistor_heads: 1 of 10 resistor heads have no licon inside them, one near (1.245, 1.040)}

    test layout_checks-heads-3 {two heads without their licons are both counted} -body {
        lines heads_two_bare
    } -result {FAIL heads_two_bare resistor_heads: 2 of 10 resistor heads have no licon inside them, one near (1.245, 1.040)}

    test layout_checks-heads-4 {a bottom head's licon one 5 nm step into the body fails} -body {
        lines heads_past_bottom
    } -result {FAIL heads_past_bottom resistor_heads: 1 of 10 resistor heads have a licon across their edge\
        and none wholly inside, one near (1.245, 1.040)}

    test layout_checks-heads-5 {a top head's licon one 5 nm step into the body fails} -body {
        lines heads_past_top
    } -result {FAIL heads_past_top resistor_heads: 1 of 10 resistor heads have a licon across their edge\
        and none wholly inside, one near (2.145, 7.280)}

    test layout_checks-heads-6 {a bottom head's licon one 5 nm step inside its edge passes} -body {
        lines heads_inside_bottom
    } -match glob -result {pass heads_inside_bottom resistor_heads: 10 resistor heads *}

    test layout_checks-heads-7 {a top head's licon one 5 nm step inside its edge passes} -body {
        lines heads_inside_top
    } -match glob -result {pass heads_inside_top resistor_heads: 10 resistor heads *}

    test layout_checks-heads-8 {a head whose licon has no li over it fails} -body {
        lines heads_no_li
    } -result {FAIL heads_no_li resistor_heads: 1 of 2 resistor heads have no li over their licon, one near (0.345, 7.280)}

    test layout_checks-heads-9 {li over a head apart from the li on its licon fails} -body {
        lines heads_split_li
    } -result {FAIL heads_split_li resistor_heads: 1 of 2 resistor heads have li over them that is not the li on\
        their licon, one near (0.345, 1.040)}

    test layout_checks-heads-10 {a cell with no resistor body fails} -body {
        lines heads_none
    } -match glob -result {FAIL heads_none resistor_heads: no poly resistor body*}

    test layout_checks-heads-11 {a heads mark without its GDS fails} -body {
        lines heads_missing_gds
    } -match glob -result "FAIL heads_missing_gds gds: no GDS file *\nFAIL heads_missing_gds resistor_heads: not checked*"

    test layout_checks-heads-12 {the mark takes no arguments} -body {
        lines heads_garbled
    } -result {FAIL heads_garbled marks: line 2: cannot parse 'resistor_heads 10': resistor_heads takes no arguments, got 1}

    # MIM centroid

    test layout_checks-mim-centroid-1 {a 1:2:4 array in a ring of dummies passes both MIM checks} -body {
        lines mim_1_2_4
    } -match glob -result [join {
        {pass mim_1_2_4 mim_centroid C1 C2 C3: worst pair C1-C2 0.0000 um (limit 0.010 um); C1 1 unit(s) at\
            (26.000, 8.000); C2 2 unit(s) *; C3 4 unit(s) *; array of 27 MIMs (20 dummies) centred at (26.000, 8.000)}
        {pass mim_1_2_4 mim_dummies VSS: 3 x 9 MIM positions: 20 on the boundary, each with both plates on VSS;\
            7 inside, none with both}
    } \n]

    test layout_checks-mim-centroid-2 {a 3 x 4 array of one net in its ring passes both MIM checks} -body {
        lines mim_boot
    } -match glob -result [join {
        {pass mim_boot mim_centroid IN: worst pair IN-array 0.0000 um*; IN 12 unit(s) *; array of 30 MIMs (18 dummies) *}
        {pass mim_boot mim_dummies VSS: 5 x 6 MIM positions: 18 on the boundary*}
    } \n]

    test layout_checks-mim-centroid-3 {C1's unit 0.011 um off the centre fails} -body {
        lines mim_c1_past
    } -match glob -result {FAIL mim_c1_past mim_centroid C1 C2 C3: centroids of C1-C2 are 0.0110 um apart, over*}

    test layout_checks-mim-centroid-4 {C1's unit 0.009 um off the centre passes} -body {
        lines mim_c1_inside
    } -match glob -result {pass mim_c1_inside mim_centroid C1 C2 C3: worst pair C1-C2 0.0090 um*}

    test layout_checks-mim-centroid-5 {C1's unit at the end of the row fails} -body {
        lines mim_c1_aside
    } -match glob -result {FAIL mim_c1_aside mim_centroid C1 C2 C3: centroids of C1-C3 are 27.0000 um apart*}

    test layout_checks-mim-centroid-6 {one net's units 0.011 um off the ring's centre fail} -body {
        lines mim_boot_past
    } -match glob -result {FAIL mim_boot_past mim_centroid IN: centroids of IN-array are 0.0110 um apart*}

    test layout_checks-mim-centroid-7 {one net's units 0.009 um off the ring's centre pass} -body {
        lines mim_boot_inside
    } -match glob -result {pass mim_boot_inside mim_centroid IN: worst pair IN-array 0.0090 um*}

    # C2 and C3 each sit 0.008 um from C1 and the array's centre but 0.016 um from each other
    foreach {index nets pair} {
        8 {C1 C2 C3} C2-C3
        9 {C2 C1 C3} C2-C3
        10 {C3 C2 C1} C3-C2
    } {
        test layout_checks-mim-centroid-$index "the worst pair is found when C2, C3 move, listed $nets" -body {
            lines mim_three_c2_c3 "mim_centroid $nets:"
        } -match glob -result "FAIL mim_three_c2_c3 mim_centroid $nets: centroids of $pair are 0.0160 um apart*"
    }

    # the same with C1 and C3 displaced
    foreach {index nets pair} {
        11 {C2 C1 C3} C1-C3
        12 {C1 C2 C3} C1-C3
        13 {C3 C1 C2} C3-C1
    } {
        test layout_checks-mim-centroid-$index "the worst pair is found when C1, C3 move, listed $nets" -body {
            lines mim_three_c1_c3 "mim_centroid $nets:"
        } -match glob -result "FAIL mim_three_c1_c3 mim_centroid $nets: centroids of $pair are 0.0160 um apart*"
    }

    test layout_checks-mim-centroid-14 {a labelled net on no MIM fails} -body {
        lines mim_no_net "mim_centroid C1 C4:"
    } -result {FAIL mim_no_net mim_centroid C1 C4: no MIM other than a dummy has a plate on C4, so it has no centroid}

    test layout_checks-mim-centroid-15 {a net with no label fails} -body {
        lines mim_no_net "mim_centroid C1 C9:"
    } -result {FAIL mim_no_net mim_centroid C1 C9: no net is labelled C9, so it has no MIM for the centroid}

    test layout_checks-mim-centroid-16 {a cell without MIMs fails both MIM checks} -body {
        lines mim_none "mim_"
    } -result [join {
        {FAIL mim_none mim_centroid IN: no MIM (capm) in the cell, so there is no centroid}
        {FAIL mim_none mim_dummies VSS: no MIM (capm) in the cell, so there is no dummy ring to check}
    } \n]

    # MIM dummy ring

    test layout_checks-mim-dummies-1 {a unit in place of a ring dummy fails} -body {
        lines mim_ring_unit
    } -result {FAIL mim_ring_unit mim_dummies VSS: MIM at row 2, column 1 (2.000, 8.000) on the boundary\
        is not a dummy on VSS (bottom C3, top T)}

    test layout_checks-mim-dummies-2 {a ring dummy with its top plate on another net fails} -body {
        lines mim_ring_top
    } -result {FAIL mim_ring_top mim_dummies VSS: MIM at row 1, column 5 (26.000, 2.000) on the boundary\
        is not a dummy on VSS (bottom VSS, top T)}

    test layout_checks-mim-dummies-3 {an inner MIM tied as a dummy fails} -body {
        lines mim_inner_dummy
    } -result {FAIL mim_inner_dummy mim_dummies VSS: MIM at row 2, column 8 (44.000, 8.000) inside the boundary\
        is tied as a dummy on VSS (bottom VSS, top VSS)}

    test layout_checks-mim-dummies-4 {a ring with a corner dummy left out fails} -body {
        lines mim_ring_gap
    } -result {FAIL mim_ring_gap mim_dummies VSS: no MIM at row 1, column 1, so the ring has a gap}

    test layout_checks-mim-dummies-5 {two MIMs side by side hold no ring} -body {
        lines mim_too_small
    } -match glob -result {FAIL mim_too_small mim_dummies VSS: 1 x 2 MIM positions: too few*}

    test layout_checks-mim-marks-1 {every garbled MIM mark fails, and the good line still runs} -body {
        lines mim_garbled
    } -match glob -result [join {
        {FAIL mim_garbled marks: line 2: cannot parse 'mim_centroid': mim_centroid needs at least one net}
        {FAIL mim_garbled marks: line 3: cannot parse 'mim_centroid C1 C1': mim_centroid names a net twice*}
        {FAIL mim_garbled marks: line 4: cannot parse 'mim_centroid C1 2x': mim_centroid net '2x' is not a net name}
        {FAIL mim_garbled marks: line 5: cannot parse 'mim_dummies': mim_dummies needs exactly one net, got 0}
        {FAIL mim_garbled marks: line 6: cannot parse 'mim_dummies VSS VDD': mim_dummies needs exactly one net, got 2}
        {FAIL mim_garbled marks: line 7: cannot parse 'mim_dummies 1x': mim_dummies net '1x' is not a net name}
        {pass mim_garbled mim_dummies VSS: *}
    } \n]

    # implants

    test layout_checks-implant-1 {an HV NMOS row with hvi, hvntm and its implants passes} -body {
        lines implant_clean
    } -match glob -result {pass implant_clean implants: 10 thick-oxide gate(s) under hvi; 1 HV NMOS diffusion(s)\
        inside hvntm by at least 0.185 um; 1 p-tap and 0 n-tap piece(s) and every diffusion under its select implant}

    test layout_checks-implant-2 {an HV NMOS row without hvntm fails} -body {
        lines implant_no_hv_n
    } -match glob -result {FAIL implant_no_hv_n implants: 1 of 1 HV NMOS diffusions lie partly or wholly outside hvntm,*}

    test layout_checks-implant-3 {hvntm exactly 0.185 um round the diffusion passes} -body {
        lines implant_hv_n_exact
    } -match glob -result {pass implant_hv_n_exact implants: *inside hvntm by at least 0.185 um*}

    test layout_checks-implant-4 {hvntm pulled back 0.01 um past 0.185 um on one side fails} -body {
        lines implant_hv_n_past
    } -match glob -result {FAIL implant_hv_n_past implants: hvntm encloses an HV NMOS diffusion by 0.175 um\
        near (10.587, 1.000), under the 0.185 um required}

    test layout_checks-implant-5 {of two short sides, the left one at 0.175 um is named} -body {
        lines implant_hv_n_left_least
    } -match glob -result {FAIL implant_hv_n_left_least implants: * by 0.175 um near (-0.088, 1.000),*}

    test layout_checks-implant-6 {of two short sides, the right one at 0.175 um is named} -body {
        lines implant_hv_n_right_least
    } -match glob -result {FAIL implant_hv_n_right_least implants: * by 0.175 um near (10.587, 1.000),*}

    test layout_checks-implant-7 {an NMOS row without hvi fails} -body {
        lines implant_no_thick
    } -match glob -result {FAIL implant_no_thick implants: 10 of 10 thick-oxide gates lie partly or wholly outside hvi,*}

    test layout_checks-implant-8 {a PMOS mirror in its n-tap and p-tap rings with hvi passes} -body {
        lines implant_pmos
    } -match glob -result {pass implant_pmos implants: 20 thick-oxide gate(s) under hvi; 0 HV NMOS *;\
        1 p-tap and 1 n-tap piece(s)*}

    test layout_checks-implant-9 {a PMOS mirror without hvi fails} -body {
        lines implant_pmos_no_thick
    } -match glob -result {FAIL implant_pmos_no_thick implants: 20 of 20 thick-oxide gates lie * outside hvi,*}

    test layout_checks-implant-10 {a p-tap ring under nsdm fails} -body {
        lines implant_ptap_nsdm
    } -match glob -result {FAIL implant_ptap_nsdm implants: 1 of 1 p-tap (outside n-well) pieces lie partly or\
        wholly outside psdm, *; p-tap (outside n-well) lies under nsdm *}

    test layout_checks-implant-11 {an n-tap ring under psdm fails} -body {
        lines implant_ntap_psdm
    } -match glob -result {FAIL implant_ntap_psdm implants: 1 of 1 n-tap (in n-well) pieces lie partly or\
        wholly outside nsdm, *; n-tap (in n-well) lies under psdm *}

    test layout_checks-implant-12 {an NMOS row without nsdm fails} -body {
        lines implant_no_nsdm
    } -match glob -result {FAIL implant_no_nsdm implants: 1 of 1 n-diffusion (outside n-well) pieces lie *outside nsdm,*}

    test layout_checks-implant-13 {a missing GDS fails the implant check} -body {
        lines implant_missing_gds
    } -match glob -result "FAIL implant_missing_gds gds: no GDS file *\nFAIL implant_missing_gds implants: not checked*"

    test layout_checks-implant-14 {a GDS of garbage bytes fails the implant check} -body {
        lines implant_garbage_gds
    } -match glob -result "FAIL implant_garbage_gds gds: cannot read *\nFAIL implant_garbage_gds implants: not checked*"

    test layout_checks-implant-15 {a kit without a layer table fails, and so does the check} -body {
        lines implant_nokit
    } -match glob -result [join {
        {FAIL implant_nokit marks: line 3: kit 'nokit' has no layer table (known: sky130)}
        {FAIL implant_nokit implants: not checked: no kit}
    } \n]

    test layout_checks-implant-16 {a marks file without a kit line fails} -body {
        lines implant_no_kit_line
    } -match glob -result [join {
        {FAIL implant_no_kit_line marks: no kit line, so the layer table is unknown}
        {FAIL implant_no_kit_line implants: not checked: no kit}
    } \n]

    test layout_checks-implant-17 {a garbled implants mark and kit line fail} -body {
        lines implant_garbled
    } -match glob -result [join {
        {FAIL implant_garbled marks: line 2: cannot parse 'implants hvntm': implants takes no arguments, got 1}
        {FAIL implant_garbled marks: line 4: kit needs exactly one name, got 2 in 'kit sky130 sg'}
        {FAIL implant_garbled implants: not checked: no kit}
    } \n]

    # command line

    test layout_checks-command-1 {a folder with failures exits 1 after a closing count} -body {
        lassign [folder_run] status output
        list $status [regexp -line {^layout checks: \d+ passed, [1-9]\d* failed, \d+ cell\(s\)$} $output]
    } -result {1 1}

    test layout_checks-command-2 {one passing cell by --gds and --marks exits 0} -body {
        folder_run
        lassign [run $check --gds [file join $scratch gds guard_ring.gds] \
                     --marks [file join $scratch marks guard_ring.marks]] status output
        list $status [llength [regexp -all -inline -line {^pass guard_ring } $output]] \
            [regexp -line {^layout checks: 1 passed, 0 failed} $output]
    } -result {0 1 1}

    test layout_checks-command-3 {one failing cell by --gds and --marks exits 1} -body {
        folder_run
        lassign [run $check --gds [file join $scratch gds centroid_aabb.gds] \
                     --marks [file join $scratch marks centroid_aabb.marks]] status output
        list $status [regexp -line {^FAIL centroid_aabb centroid } $output]
    } -result {1 1}

    test layout_checks-command-4 {a missing GDS given by --gds exits 1} -body {
        folder_run
        lassign [run $check --gds [file join $scratch gds nothing.gds] \
                     --marks [file join $scratch marks guard_ring.marks]] status output
        list $status [regexp -line {^FAIL nothing gds: no GDS file } $output]
    } -result {1 1}

    test layout_checks-command-5 {--gds without --marks is a usage error} -body {
        lassign [run $check --gds [file join $scratch gds guard_ring.gds]] status output
        list $status [string match *usage* $output]
    } -result {2 1}

    test layout_checks-command-6 {a folder with no cells fails} -setup {
        set empty [file join $scratch empty]
        file mkdir $empty
    } -body {
        lassign [run $check $empty] status output
        list $status [regexp -line {^FAIL .* no GDS or marks files } $output]
    } -result {1 1}

    # built cells

    # Read the folder, not the constraint: the known-miss pass forces every
    # other constraint off.
    set have_built [file isdirectory [file join $built gds]]
    testConstraint builtCells $have_built
    if {!$have_built} {
        puts "layout_checks.test: [file join $built gds] is absent, so the built cells are not\
              checked (make cells builds them)"
    }

    # the checks each kind of built cell must pass
    variable built_checks {
        mn_array_*  {"guard ring ntap" {guard ring [-0-9]} centroid dummies}
        mn_mirror_* {{guard ring [-0-9]} centroid dummies}
        mp_mirror_* {"guard ring ntap" {guard ring [-0-9]} centroid dummies}
        mn_pair_*   {{guard ring [-0-9]} centroid dummies}
        mp_pair_*   {"guard ring ntap" {guard ring [-0-9]} centroid dummies}
        ladder_*    {"guard ring" resistor_dummies}
        caps_*      {{guard ring [-0-9]} mim_centroid mim_dummies}
        dcpath      {"guard ring ntap" {guard ring [-0-9]} centroid dummies resistor_dummies}
    }

    test layout_checks-built-1 {every built cell passes the checks of its kind} -constraints {
        builtCells
    } -body {
        variable built_checks
        lassign [run $check $built] status output
        set missing {}
        foreach gds [lsort [glob -nocomplain -directory [file join $built gds] *.gds]] {
            set cell [file rootname [file tail $gds]]
            set labels {}
            foreach {pattern checks} $built_checks {
                if {[string match $pattern $cell]} { set labels $checks; break }
            }
            if {![llength $labels]} { lappend missing "$cell (no kind)" }
            foreach label $labels {
                if {![regexp -line "^pass $cell $label" $output]} { lappend missing "$cell $label" }
            }
        }
        list $status [regexp -all -line {^FAIL } $output] $missing
    } -result {0 0 {}}

    test layout_checks-built-2 {every built guard ring carries VSS when the marks name its pin} -constraints {
        builtCells
    } -setup {
        set pinned [file join $scratch built_pin]
        file mkdir [file join $pinned gds] [file join $pinned marks]
        foreach gds [glob -nocomplain -directory [file join $built gds] *.gds] {
            file copy $gds [file join $pinned gds]
        }
        foreach marks [glob -nocomplain -directory [file join $built marks] *.marks] {
            set channel [open $marks]
            set text [read $channel]
            close $channel
            set lines {}
            foreach line [split [string trimright $text \n] \n] {
                if {[lindex $line 0] eq "guard" && [llength $line] == 5} { append line " VSS" }
                lappend lines $line
            }
            set channel [open [file join $pinned marks [file tail $marks]] w]
            puts $channel [join $lines \n]
            close $channel
        }
    } -body {
        lassign [run $check $pinned] status output
        list $status [regexp -all -line {^FAIL } $output] \
            [regexp -all -line {^pass \S+ guard ring \S+ \S+ \S+ \S+ VSS: } $output]
    } -result [list 0 0 [llength [glob -nocomplain -directory [file join $built gds] *.gds]]]

    test layout_checks-built-3 {every built cell passes the implant check, and every MOS cell has gates in it}\
    -constraints builtCells -body {
        lassign [run $check $built] status output
        set missing {}
        foreach gds [lsort [glob -nocomplain -directory [file join $built gds] *.gds]] {
            set cell [file rootname [file tail $gds]]
            if {![regexp -line "^pass $cell implants: (\\d+) thick-oxide gate\\(s\\) under hvi; (\\d+) HV NMOS" \
                      $output - gates diffusions]} {
                lappend missing "$cell (no pass)"
                continue
            }
            if {[string match m?_* $cell] || $cell eq "dcpath"} {
                if {$gates == 0} { lappend missing "$cell (no gates)" }
                if {[string match mn_* $cell] && $diffusions == 0} { lappend missing "$cell (no HV NMOS)" }
            }
        }
        set missing
    } -result {}

    # The first review's case: hvntm deleted from the drawn mn_array_1_6
    # passed DRC, LVS, extraction and every other check.
    test layout_checks-built-4 {mn_array_1_6 with its hvntm deleted fails the implant check} -constraints {
        builtCells
    } -setup {
        set stripped [file join $scratch stripped]
        file mkdir $stripped
        set copy [file join $stripped mn_array_1_6.gds]
        lassign [run [file join $root tests cases strip_layer.py] [file join $built gds mn_array_1_6.gds] \
                     $copy 125 20] strip_status strip_output
    } -body {
        lassign [run $check --gds $copy --marks [file join $built marks mn_array_1_6.marks]] status output
        list $strip_status $strip_output $status [regexp -all -line {^FAIL } $output] \
            [regexp -line {^FAIL mn_array_1_6 implants: 1 of 1 HV NMOS diffusions lie partly or wholly outside hvntm,} \
                 $output]
    } -result {0 {removed 1 shape(s) of 125/20} 1 1 1}

    # Copies a built GDS into the scratch folder without the one shape of a
    # layer over a point; returns the copy and what the helper said.
    proc drop_built {cell layer datatype x y} {
        variable root
        variable built
        variable scratch
        set folder [file join $scratch dropped_${layer}_$datatype]
        file mkdir $folder
        set copy [file join $folder $cell.gds]
        lassign [run [file join $root tests cases drop_shape.py] [file join $built gds $cell.gds] $copy \
                     $layer $datatype $x $y] status output
        return [list $copy $status $output]
    }

    test layout_checks-built-5 {every built cell with res_xhigh_po passes the head check, on two heads a resistor}\
    -constraints builtCells -body {
        lassign [run $check $built] status output
        set checked {}
        set missing {}
        foreach spice [lsort [glob -nocomplain -directory [file join $built spice] *.spice]] {
            set cell [file rootname [file tail $spice]]
            set channel [open $spice]
            set resistors [regexp -all -line {^X\S+ .* sky130_fd_pr__res_xhigh_po\S* } [read $channel]]
            close $channel
            if {!$resistors} continue
            lappend checked $cell
            set channel [open [file join $built marks $cell.marks]]
            set marked [regexp -line {^resistor_heads$} [read $channel]]
            close $channel
            if {!$marked} { lappend missing "$cell (no mark)"; continue }
            if {![regexp -line "^pass $cell resistor_heads: (\\d+) resistor heads " $output - heads]} {
                lappend missing "$cell (no pass)"
            } elseif {$heads != 2 * $resistors} {
                lappend missing "$cell ($heads heads, $resistors resistors)"
            }
        }
        list $checked $missing
    } -result {{dcpath ladder_1_2_4 ladder_path ladder_tap8} {}}

    # The second review's case: a res_xhigh_po head without its licon
    # passed DRC, LVS, extraction and every row, because Magic reads the
    # head back as contacted.
    test layout_checks-built-6 {ladder_path with one head licon deleted fails the head check} -constraints {
        builtCells
    } -setup {
        # the licon of R1's first strip in the upper row, bottom head
        lassign [drop_built ladder_path 66 44 1.245 11.8] copy drop_status drop_output
    } -body {
        lassign [run $check --gds $copy --marks [file join $built marks ladder_path.marks]] status output
        list $drop_status $drop_output $status [regexp -all -line {^FAIL } $output] \
            [regexp -line {^FAIL ladder_path resistor_heads: 1 of 196 resistor heads have no licon inside them,} $output]
    } -result {0 {removed 1 shape of 66/44 at (1.245, 11.8)} 1 1 1}

    test layout_checks-built-7 {every built array and dcpath passes its body ring on A} -constraints {
        builtCells
    } -body {
        lassign [run $check $built] status output
        set missing {}
        foreach gds [lsort [glob -nocomplain -directory [file join $built gds] *.gds]] {
            set cell [file rootname [file tail $gds]]
            if {![string match mn_array_* $cell] && $cell ne "dcpath"} continue
            if {![regexp -line "^pass $cell guard ring body \\S+ \\S+ \\S+ \\S+ A: closed p-tap ring inside deep n-well" \
                      $output]} {
                lappend missing $cell
            }
        }
        list [regexp -all -line {^pass \S+ guard ring body } $output] $missing
    } -result {5 {}}

    # The review's third case: one side of the body ring deleted passed,
    # since the other three sides still tie the well.
    test layout_checks-built-8 {mn_array_1_6 without the tap of its body ring's right side fails} -constraints {
        builtCells
    } -setup {
        lassign [drop_built mn_array_1_6 65 44 37.655 6.0] copy drop_status drop_output
    } -body {
        lassign [run $check --gds $copy --marks [file join $built marks mn_array_1_6.marks]] status output
        list $drop_status $status [regexp -all -line {^FAIL } $output] \
            [regexp -line {^FAIL mn_array_1_6 guard ring body [^:]* A: no body ring: no closed ring} $output]
    } -result {0 1 1 1}

    test layout_checks-built-9 {dcpath without the psdm of its body ring's right side fails} -constraints {
        builtCells
    } -setup {
        lassign [drop_built dcpath 94 20 37.655 6.0] copy drop_status drop_output
    } -body {
        lassign [run $check --gds $copy --marks [file join $built marks dcpath.marks]] status output
        list $drop_status $status [regexp -all -line {^FAIL } $output] \
            [regexp -line {^FAIL dcpath guard ring body [^:]* A: no body ring: no closed ring} $output] \
            [regexp -line {^FAIL dcpath implants: 1 of \d+ p-tap \(outside n-well\) pieces lie} $output]
    } -result {0 1 2 1 1}

    file delete -force $scratch
    unset -nocomplain folder_result
}

cleanupTests
