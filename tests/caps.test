# MIM arrays: parameters, placement, netlist, drawing in Magic, benches and hand script

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
lappend auto_path [file join $root ragcell]
package require ragcell
source [file join $root benches ratio_run.tcl]
source [file join $root tests cases caps_bad.tcl]

set kit [ragcell::kit sky130]
set cases [file join $root tests cases]
set folder [file join $root build caps_tests]
set magicrc [file join $ratio::pdk sky130A libs.tech magic sky130A.magicrc]

proc plan_error {arguments} {
    global kit
    if {![catch {ragcell::caps_plan $kit $arguments} message]} {
        return "no error"
    }
    return $message
}

# long-running parts first, all at once: Magic, the bench runs, the hand script

set magic [open |[list env RAGCELL_ROOT=$root magic -dnull -noconsole -rcfile $magicrc \
                      [file join $cases magic_caps.tcl] 2>@1] r]

set runs [dict create]
foreach name {drawn c1_inside c1_past c1_low c2_past wrong_cell garbled} {
    dict set runs ratio_$name [ratio::start_bench [file join $root benches caps_1_2_4.sp] \
                                   [file join $cases caps_1_2_4_$name.spice] [file join $folder ratio_$name]]
}
foreach name {inside past swapped wrong_cell garbled top_0p049 top_0p051} {
    dict set runs boot_$name [ratio::start_bench [file join $root benches caps_boot.sp] \
                                  [file join $cases caps_boot_$name.spice] [file join $folder boot_$name]]
}
foreach name {extra_9p9 extra_10p1 garbled} {
    dict set runs f_$name [ratio::start_bench [file join $root benches caps_f.sp] \
                               [file join $cases caps_f_$name.spice] [file join $folder f_$name]]
}
foreach name {c_14p0 c_14p2 wrong_cell} {
    dict set runs vref_$name [ratio::start_bench [file join $root benches caps_vref.sp] \
                                  [file join $cases caps_vref_$name.spice] [file join $folder vref_$name]]
}

# Signoff run folders for the hand script. The sampled shares spread by
# +-s alternately, s the sigma that the continuous library's 0.47% um gives a
# 10 x 10 um unit (10.15 um drawn), so the sampled sigma is s sqrt(40/39).
proc fake_run {name bottom_pf spread} {
    global folder
    set run [file join $folder hand_$name]
    file delete -force $run
    set unit [expr {0.47 / 10.15}]
    set logs [list [file join $run spec caps_boot tt_27] "bottom_pf = $bottom_pf"]
    for {set sample 1} {$sample <= 40} {incr sample} {
        set sign [expr {$sample % 2 ? 1 : -1}]
        set lines {}
        foreach index {1 2 3} count {1 2 4} {
            set sigma [expr {$spread * $unit * sqrt(1.0 / $count - 1.0 / 7)}]
            lappend lines [format "dev%d_pct = %.6e" $index [expr {$sign * $sigma}]]
        }
        lappend logs [file join $run spec caps_1_2_4 tt_27_sample_$sample] [join $lines \n]
    }
    foreach {path text} $logs {
        file mkdir $path
        set stream [open [file join $path run.log] w]
        puts $stream $text
        close $stream
    }
    return $run
}

set hand_runs [dict create]
foreach {name bottom_pf spread} {agree 0.167 1 bottom_double 0.334 1 sigma_double 0.167 2} {
    dict set hand_runs $name [fake_run $name $bottom_pf $spread]
}
dict set hand_runs missing [file join $folder hand_missing]
file delete -force [dict get $hand_runs missing]
set hand_pipes [dict map {name run} $hand_runs {
    open |[list [info nameofexecutable] [file join $root benches caps_hand.tcl] $run 2>@1] r
}]

set magic_output [read $magic]
catch {close $magic}
set magic_cases [dict create]
foreach line [split $magic_output \n] {
    if {[regexp {^CASE (\S+) (.*)$} $line - name rest]} { dict set magic_cases $name $rest }
    if {[regexp {^(HOST|RATIO|BOOT|VREF|CROSS|ONE) (.*)$} $line - name rest]} { dict set magic_cases $name $rest }
}
proc magic_case {name} {
    global magic_cases
    if {![dict exists $magic_cases $name]} { return "case $name did not run" }
    dict get $magic_cases $name
}

set results [dict map {name run} $runs { ratio::finish $run }]
set hand [dict map {name pipe} $hand_pipes {
    set output [read $pipe]
    set code 0
    if {[catch {close $pipe} - options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    list $code $output
}]

# parameters

test caps-plan-good {the recipe's parameters pass} -body {
    plan_error $caps_good
} -result {no error}

foreach {label arguments pattern} $caps_bad {
    test caps-plan-$label "bad parameter $label is refused, naming it" -body {
        plan_error $arguments
    } -match glob -result $pattern
}

test caps-plan-kit {an unknown kit is refused before any plan} -body {
    ragcell::caps_plan [ragcell::kit nokit] $caps_good
} -returnCodes error -result {ragcell: unknown kit 'nokit'}

test caps-plan-bounds {sides at the kit's largest MIM and its least width pass} -body {
    list [plan_error {-name cell -w 30 -l 1 -counts {1 2 4} -common T}] \
        [plan_error {-name cell -w 1.95 -l 30 -counts {2 2} -rows 2 -common T}]
} -result {{no error} {no error}}

test caps-plan-substrate {the common net may be the substrate when it holds the bottom plate} -body {
    dict get [ragcell::caps_plan $kit {-name cell -w 29 -l 29 -counts {12} -nets {VREF} -common VSS
                                       -bottom common -rows 3}] ports
} -result {VREF VSS}

# placement

proc centroids {grid} {
    set places [dict create]
    set rows [llength $grid]
    for {set row 0} {$row < $rows} {incr row} {
        set columns [llength [lindex $grid $row]]
        for {set column 0} {$column < $columns} {incr column} {
            dict lappend places [lindex $grid $row $column] [list $row $column]
        }
    }
    dict map {terminal list} $places {
        set row_sum 0.0
        set column_sum 0.0
        foreach place $list {
            lassign $place row column
            set row_sum [expr {$row_sum + $row}]
            set column_sum [expr {$column_sum + $column}]
        }
        list [llength $list] [expr {$row_sum / [llength $list]}] [expr {$column_sum / [llength $list]}]
    }
}

test caps-place-1-2-4 {1:2:4 in one row: the one unit in the middle, the four at the ends} -body {
    dict get [ragcell::caps_plan $kit $caps_good] placement
} -result {{2 2 1 0 1 2 2}}

test caps-place-centroid {every terminal keeps its count and the array's centre} -body {
    set bad {}
    foreach {counts rows} {{1 2 4} 1 {12} 3 {2 2} 2 {4 4} 2 {1 2 2} 1 {2 4 6} 2 {3 6} 3 {8 8} 4 {1 8} 3} {
        set plan [ragcell::caps_plan $kit [list -name cell -w 10 -l 10 -counts $counts -rows $rows -common T]]
        set grid [dict get $plan placement]
        set middle_row [expr {([llength $grid] - 1) / 2.0}]
        set middle_column [expr {([llength [lindex $grid 0]] - 1) / 2.0}]
        dict for {terminal entry} [centroids $grid] {
            lassign $entry count row column
            if {$count != [lindex $counts $terminal] || abs($row - $middle_row) > 1e-9
                || abs($column - $middle_column) > 1e-9} {
                lappend bad [list $counts $rows $terminal $entry]
            }
        }
    }
    set bad
} -result {}

test caps-place-ring {the dummies form a complete ring on the substrate, the units fill the inside} -body {
    set sites [dict get [ragcell::caps_plan $kit {-name cell -w 29 -l 29 -counts {12} -nets {IN}
                                                  -common G -rows 3}] sites]
    set last_row [expr {[llength $sites] - 1}]
    set last_column [expr {[llength [lindex $sites 0]] - 1}]
    set wrong 0
    set kinds [dict create]
    for {set row 0} {$row <= $last_row} {incr row} {
        for {set column 0} {$column <= $last_column} {incr column} {
            set entry [lindex $sites $row $column]
            dict incr kinds [lindex $entry 0]
            set edge [expr {$row in [list 0 $last_row] || $column in [list 0 $last_column]}]
            set wanted [expr {$edge ? {dummy -1 VSS VSS} : {unit 0 IN G}}]
            if {$entry ne $wanted} { incr wrong }
        }
    }
    list [expr {$last_row + 1}] [expr {$last_column + 1}] $kinds $wrong
} -result {5 6 {dummy 18 unit 12} 0}

# netlist

test caps-netlist-boot {the bootstrap array: top plate G first, the dummies shorted on VSS, no m=} -body {
    set netlist [ragcell::caps_netlist $kit -name caps_boot -w 29 -l 29 -counts {12} -nets {IN} -common G -rows 3]
    set lines [dict get $netlist lines]
    list [dict get $netlist ports] [llength [lsearch -all $lines XC1_*]] [llength [lsearch -all $lines XCDUMMY*]] \
        [lindex $lines 0] [lindex $lines end] [llength [lsearch -all $lines {* m=*}]]
} -result {{IN G VSS} 12 18 {XC1_1 G IN sky130_fd_pr__cap_mim_m3_1 w=29 l=29} {XCDUMMY18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29} 0}

test caps-netlist-vref {VSS on the bottom plate: VREF first, VSS once among the ports} -body {
    set netlist [ragcell::caps_netlist $kit -name caps_vref -w 29 -l 29 -counts {12} -nets {VREF} -common VSS \
                     -bottom common -rows 3]
    list [dict get $netlist ports] [lindex [dict get $netlist lines] 0]
} -result {{VREF VSS} {XC1_1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29}}

test caps-netlist-ratio {1:2:4: units per terminal on the common top plate} -body {
    set lines [dict get [ragcell::caps_netlist $kit {*}$caps_good] lines]
    lmap pattern {{XC1_* T C1 *} {XC2_* T C2 *} {XC3_* T C3 *} {XCDUMMY* VSS VSS *}} {
        llength [lsearch -all $lines $pattern]
    }
} -result {1 2 4 20}

# inside Magic

foreach {label - pattern} $caps_bad {
    test caps-magic-$label "bad parameter $label draws nothing in Magic" -body {
        magic_case $label
    } -match glob -result "code=1 new={} message={$pattern}"
    test caps-magic-netlist-$label "the netlist refuses $label too" -body {
        magic_case netlist_$label
    } -match glob -result "code=1 new={} message={$pattern}"
}

test caps-magic-kit {the made-up kit draws nothing} -body {
    magic_case kit
} -match glob -result {code=1 new={} message={*unknown kit 'nokit'*}}

test caps-magic-host {failed calls left the open cell empty} -body {
    magic_case HOST
} -result {painted=0}

foreach {tag ports} {
    RATIO {C1 C2 C3 T VSS}
    BOOT  {G IN VSS}
    VREF  {VREF VSS}
    CROSS {M N P VSS}
    ONE   {IN OUT VSS}
} {
    test caps-magic-[string tolower $tag] "a good array ($tag) draws DRC-clean with its pins" -body {
        magic_case $tag
    } -result "drc=0 painted=1 ports={$ports}"
}

# benches

# the [[spec]] rows on a figure, each as a dict of its keys
proc spec_rows {figure} {
    global root
    set stream [open [file join $root signoff prims_sky130.toml]]
    set text [read $stream]
    close $stream
    set rows {}
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![string match "spec\]\]*" $block]} continue
        set row [dict create]
        foreach {- key value} [regexp -all -line -inline {^(\w+) = (.*)$} $block] {
            dict set row $key [string trim $value \"]
        }
        if {[dict exists $row figure] && [dict get $row figure] eq $figure} { lappend rows $row }
    }
    return $rows
}

proc corner_limit {figure} {
    foreach row [spec_rows $figure] {
        if {![dict exists $row samples]} { return [dict get $row max] }
    }
    error "no corner row on $figure"
}

# err_pct of capacitances to T, by hand: the largest deviation of a share
proc share_error {measured} {
    set drawn {1 2 4}
    set scale [expr {[tcl::mathop::+ {*}$drawn] / double([tcl::mathop::+ {*}$measured])}]
    tcl::mathfunc::max {*}[lmap value $measured count $drawn {
        expr {100 * abs($value / $count * $scale - 1)}
    }]
}

proc ratio_verdict {result measured limit} {
    set error [ratio::figure $result err_pct]
    if {$error eq "" || [dict get $result code]} {
        return "no figure, exit [dict get $result code]"
    }
    set deviations [lmap index {1 2 3} {ratio::figure $result dev${index}_pct}]
    set sizes [lmap value $deviations {expr {abs($value)}}]
    set worst [lsearch -exact -real $sizes [tcl::mathfunc::max {*}$sizes]]
    list worst C[expr {$worst + 1}] by_hand [expr {abs($error - [share_error $measured]) < 1e-4}] \
        passes [expr {$error <= $limit}]
}

set ratio_limit [corner_limit caps_1_2_4.err_pct]
set boot_limit [corner_limit caps_boot.bottom_pf]

test caps-bench-drawn {MIM units at 1:2:4 read no error} -body {
    set result [dict get $results ratio_drawn]
    list [dict get $result code] [expr {[ratio::figure $result err_pct] < 1e-6}]
} -result {0 1}

foreach {name measured expected} {
    c1_inside {201.6 400 800} {worst C1 by_hand 1 passes 1}
    c1_past   {202.4 400 800} {worst C1 by_hand 1 passes 0}
    c1_low    {197.6 400 800} {worst C1 by_hand 1 passes 0}
    c2_past   {200 406 800}   {worst C2 by_hand 1 passes 0}
} {
    test caps-bench-ratio-$name "ratio bench on capacitances $measured fF" -body {
        ratio_verdict [dict get $results ratio_$name] $measured $ratio_limit
    } -result $expected
}

foreach {name bottom top expected} {
    inside  0.19 0.03 1
    past    0.21 0.03 0
    swapped 0.03 0.21 1
} {
    test caps-bench-boot-$name "bottom-plate bench reads IN's $bottom pF, not G's $top pF" -body {
        set result [dict get $results boot_$name]
        set bottom_pf [ratio::figure $result bottom_pf]
        list [dict get $result code] [expr {abs($bottom_pf - $bottom) < 1e-6}] \
            [expr {abs([ratio::figure $result top_pf] - $top) < 1e-6}] [expr {$bottom_pf <= $boot_limit}]
    } -result [list 0 1 1 $expected]
}

set top_limit [corner_limit caps_boot.top_pf]
foreach {name top expected} {
    top_0p049 0.049 1
    top_0p051 0.051 0
} {
    test caps-bench-boot-$name "top-plate bench reads G's $top pF against its limit" -body {
        set result [dict get $results boot_$name]
        set top_pf [ratio::figure $result top_pf]
        list [dict get $result code] [expr {abs($top_pf - $top) < 1e-6}] \
            [expr {abs([ratio::figure $result bottom_pf] - 0.15) < 1e-6}] [expr {$top_pf <= $top_limit}]
    } -result [list 0 1 1 $expected]
}

set f_limit [corner_limit caps_f.extra_ff]
foreach {name extra expected} {
    extra_9p9  9.9  1
    extra_10p1 10.1 0
} {
    test caps-bench-f-$name "Cf bench reads $extra fF of wiring beside the MIM" -body {
        set result [dict get $results f_$name]
        set extra_ff [ratio::figure $result extra_ff]
        list [dict get $result code] [expr {abs($extra_ff - $extra) < 1e-3}] [expr {$extra_ff <= $f_limit}]
    } -result [list 0 1 $expected]
}

proc corner_least {figure} {
    foreach row [spec_rows $figure] {
        if {![dict exists $row samples]} { return [dict get $row min] }
    }
    error "no corner row on $figure"
}

set vref_limit [corner_least caps_vref.c_pf]
foreach {name value expected} {
    c_14p0 14.0 0
    c_14p2 14.2 1
} {
    test caps-bench-vref-$name "VREF bench reads $value pF against its least value" -body {
        set result [dict get $results vref_$name]
        set c_pf [ratio::figure $result c_pf]
        list [dict get $result code] [expr {abs($c_pf - $value) < 1e-4}] [expr {$c_pf >= $vref_limit}]
    } -result [list 0 1 $expected]
}

foreach {run figure} {f_garbled extra_ff vref_wrong_cell c_pf} {
    test caps-bench-$run "$run: no figure and a failed run" -body {
        set result [dict get $results $run]
        list [ratio::figure $result $figure] [expr {[dict get $result code] != 0 || [llength [dict get $result errors]] > 0}]
    } -result {{} 1}
}

test caps-bench-boot-capacitor {the second analysis reads the MIM itself (one 29 x 29 um unit)} -body {
    expr {abs([ratio::figure [dict get $results boot_inside] c_pf] - 1.699) < 0.001}
} -result 1

foreach run {ratio_wrong_cell ratio_garbled boot_wrong_cell boot_garbled} {
    test caps-bench-$run "$run: no figure and a failed run" -body {
        set result [dict get $results $run]
        list [ratio::figure $result err_pct] [ratio::figure $result bottom_pf] [expr {[dict get $result code] != 0}]
    } -result {{} {} 1}
}

test caps-rows {each bench figure has a row at every corner and a 40-sample row at tt_27, at one limit} -body {
    lmap figure {caps_1_2_4.err_pct caps_boot.bottom_pf caps_boot.top_pf caps_f.extra_ff caps_vref.c_pf} {
        lmap row [spec_rows $figure] {
            list [expr {[dict exists $row max] ? [dict get $row max] : [dict get $row min]}] \
                [expr {[dict exists $row samples] ? [dict get $row samples] : 0}] \
                [expr {[dict exists $row corners] ? [dict get $row corners] : "all"}]
        }
    }
} -result [lmap limit [list $ratio_limit $boot_limit $top_limit $f_limit $vref_limit] {
    list [list $limit 0 all] [list $limit 40 {["tt_27"]}]
}]

# hand script

test caps-hand-agree {runs that agree with the hand figures pass} -body {
    lassign [dict get $hand agree] code output
    list $code [regexp -line {^bottom_ratio = 1\.0[0-9]+$} $output] [regexp -line {^c1_ratio = 1\.01[0-9]$} $output]
} -result {0 1 1}

foreach name {bottom_double sigma_double} {
    test caps-hand-$name "a run at twice the hand figure fails ($name)" -body {
        lassign [dict get $hand $name] code output
        list $code [regexp {differ by more than} $output]
    } -result {1 1}
}

test caps-hand-missing {a run folder without the logs cannot be compared and fails} -body {
    lassign [dict get $hand missing] code output
    list $code [regexp {cannot read} $output]
} -result {2 1}

cleanupTests
