# Parameter checks and placement, in plain tclsh

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join $::env(RAGCELL_ROOT) ragcell]
package require ragcell

set kit [ragcell::kit sky130]
set good {-name cell -w 10 -l 1 -ratio {1 6}}

proc plan_error {args} {
    global kit
    if {![catch {ragcell::array_plan $kit $args} message]} {
        return "no error"
    }
    return $message
}

proc guard_error {args} {
    global kit
    if {![catch {ragcell::guard_plan $kit $args} message]} {
        return "no error"
    }
    return $message
}

# kits

test kit-1 {unknown kit is refused} -body {
    ragcell::kit nokit
} -returnCodes error -result {ragcell: unknown kit 'nokit'}

test kit-2 {a path is no kit name} -body {
    ragcell::kit ../kit/sky130
} -returnCodes error -match glob -result {*unknown kit*}

test kit-3 {the table names the device model} -body {
    dict get [ragcell::device $kit nmos5] spice
} -result sky130_fd_pr__nfet_g5v0d10v5

test kit-4 {unknown device type is refused} -body {
    ragcell::device $kit pmos9
} -returnCodes error -match glob -result {*unknown device type 'pmos9'*}

test kit-5 {unknown rule is refused} -body {
    ragcell::rule $kit no_such_rule
} -returnCodes error -match glob -result {*no rule 'no_such_rule'*}

# array parameters

test array-1 {the recipe's parameters pass} -body {
    dict get [ragcell::array_plan $kit $good] placement
} -result {{1 1 1 0 1 1 1}}

test array-2 {non-integer ratio} -body {
    plan_error -name cell -w 10 -l 1 -ratio {1 6.5}
} -match glob -result {*-ratio {1 6.5}*not an integer*}

test array-3 {zero units} -body {
    plan_error -name cell -w 10 -l 1 -ratio {0 6}
} -match glob -result {*-ratio {0 6} holds 0 units*}

test array-4 {negative units} -body {
    plan_error -name cell -w 10 -l 1 -ratio {1 -6}
} -match glob -result {*-ratio*holds -6 units*}

test array-5 {empty ratio} -body {
    plan_error -name cell -w 10 -l 1 -ratio {}
} -match glob -result {*-ratio is empty*}

test array-6 {finger width just below the minimum} -body {
    plan_error -name cell -w 0.83 -l 1 -ratio {1 1} -fingers 2 -rows 2
} -match glob -result {*-w 0.83 over 2 fingers gives 0.415 um, below the minimum 0.42*}

test array-7 {finger width at the minimum passes} -body {
    plan_error -name cell -w 0.84 -l 1 -ratio {2 2}
} -result {no error}

test array-8 {length just below the minimum} -body {
    plan_error -name cell -w 10 -l 0.495 -ratio {1 6}
} -match glob -result {*-l = 0.495 is below the minimum 0.5*}

test array-9 {length at the minimum passes} -body {
    plan_error -name cell -w 10 -l 0.5 -ratio {1 6}
} -result {no error}

test array-10 {unknown device type} -body {
    plan_error -name cell -type pmos9 -w 10 -l 1 -ratio {1 6}
} -match glob -result {*unknown device type 'pmos9'*}

test array-11 {missing width} -body {
    plan_error -name cell -l 1 -ratio {1 6}
} -match glob -result {*option -w is required*}

test array-12 {unknown option} -body {
    plan_error -name cell -w 10 -l 1 -ratio {1 6} -colour red
} -match glob -result {*unknown option '-colour'*}

test array-13 {odd finger count} -body {
    plan_error -name cell -w 9 -l 1 -ratio {1 6} -fingers 3
} -match glob -result {*-fingers 3 must be even*}

test array-14 {width not a number} -body {
    plan_error -name cell -w ten -l 1 -ratio {1 6}
} -match glob -result {*-w must be a number, got 'ten'*}

test array-15 {off-grid length} -body {
    plan_error -name cell -w 10 -l 1.0025 -ratio {1 6}
} -match glob -result {*must lie on the 0.005 um grid*}

test array-16 {rows that do not divide the units} -body {
    plan_error -name cell -w 10 -l 1 -ratio {1 6} -rows 2
} -match glob -result {*-rows 2 does not divide the 7 units*}

test array-17 {two odd counts cannot share a centroid} -body {
    plan_error -name cell -w 10 -l 1 -ratio {1 3}
} -match glob -result {*ratio {1 3} cannot be placed common-centroid*}

test array-18 {one drain name per device} -body {
    plan_error -name cell -w 10 -l 1 -ratio {1 6} -drains {N1}
} -match glob -result {*-drains {N1} must name one net for each of the 2 devices*}

test array-19 {nets must differ} -body {
    plan_error -name cell -w 10 -l 1 -ratio {1 6} -drains {A N2}
} -match glob -result {*must differ*}

test array-20 {bad cell name} -body {
    plan_error -name 1cell -w 10 -l 1 -ratio {1 6}
} -match glob -result {*-name '1cell' is not a valid name*}

test array-21 {fractional rows} -body {
    plan_error -name cell -w 10 -l 1 -ratio {2 2} -rows 1.5
} -match glob -result {*-rows must be an integer, got '1.5'*}

# placement

proc centroids {grid} {
    set sums {}
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set device [lindex $grid $row $column]
            dict lappend sums $device [list $row $column]
        }
    }
    set result {}
    foreach device [lsort -integer [dict keys $sums]] {
        set places [dict get $sums $device]
        set row_sum 0.0
        set column_sum 0.0
        foreach place $places {
            set row_sum [expr {$row_sum + [lindex $place 0]}]
            set column_sum [expr {$column_sum + [lindex $place 1]}]
        }
        set count [llength $places]
        lappend result [list $device $count [expr {$row_sum / $count}] [expr {$column_sum / $count}]]
    }
    return $result
}

test place-1 {1:6 puts MN1 in the middle} -body {
    ragcell::centroid_placement {1 6} 1
} -result {{1 1 1 0 1 1 1}}

test place-2 {1:1 with four units is ABBA} -body {
    ragcell::centroid_placement {2 2} 1
} -result {{1 0 0 1}}

test place-3 {2 x 2 is cross-coupled} -body {
    ragcell::centroid_placement {2 2} 2
} -result {{0 1} {1 0}}

test place-4 {every device keeps its count and the common centroid} -body {
    set bad {}
    foreach {ratio rows} {{1 6} 1 {2 6} 1 {4 4} 1 {4 4} 2 {1 2 2} 1 {2 4 6} 2 {3 6} 3 {1 8} 3} {
        set grid [ragcell::centroid_placement $ratio $rows]
        set rows_n [llength $grid]
        set columns [llength [lindex $grid 0]]
        foreach entry [centroids $grid] {
            lassign $entry device count row column
            if {$count != [lindex $ratio $device]
                || abs($row - ($rows_n - 1) / 2.0) > 1e-9
                || abs($column - ($columns - 1) / 2.0) > 1e-9} {
                lappend bad [list $ratio $rows $entry]
            }
        }
    }
    set bad
} -result {}

test place-5 {equal devices alternate} -body {
    ragcell::centroid_placement {4 4} 1
} -result {{1 0 1 0 0 1 0 1}}

# netlist

test netlist-1 {1:6 netlist has one line per finger and two dummies} -body {
    set netlist [ragcell::array_netlist $kit {*}$good]
    set lines [dict get $netlist lines]
    list [dict get $netlist ports] [llength [lsearch -all $lines XM1_*]] \
        [llength [lsearch -all $lines XM2_*]] [llength [lsearch -all $lines XDUMMY*]] \
        [lindex $lines 0]
} -result {{G D1 D2 A NW} 2 12 2 {XM1_1 D1 G A A sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58}}

test netlist-2 {netlist refuses the same bad parameter} -body {
    ragcell::array_netlist $kit -name cell -w 10 -l 1 -ratio {1 0}
} -returnCodes error -match glob -result {*holds 0 units*}

# guard parameters

test guard-1 {good parameters pass} -body {
    guard_error -around {0 0 10 10}
} -result {no error}

test guard-2 {three numbers are no rectangle} -body {
    guard_error -around {0 0 10}
} -match glob -result {*-around {0 0 10} must be a rectangle*}

test guard-3 {reversed rectangle} -body {
    guard_error -around {10 0 0 10}
} -match glob -result {*-around {10 0 0 10} is empty or reversed*}

test guard-4 {unknown kind} -body {
    guard_error -around {0 0 10 10} -kind nwell
} -match glob -result {*-kind 'nwell' must be ptap or ntap*}

test guard-5 {space just below the tap-to-well rule} -body {
    guard_error -around {0 0 10 10} -space 0.125
} -match glob -result {*-space = 0.125 is below the minimum 0.13*}

test guard-6 {space at the rule passes} -body {
    guard_error -around {0 0 10 10} -space 0.13
} -result {no error}

test guard-7 {bad pin name} -body {
    guard_error -around {0 0 10 10} -pin {V SS}
} -match glob -result {*-pin 'V SS' is not a valid name*}

test guard-8 {a corner that is not a number} -body {
    guard_error -around {0 0 10 x}
} -match glob -result {*-around must be a number, got 'x'*}

# grid and rectangles

test grid-1 {snapping rounds to the 5 nm grid} -body {
    list [ragcell::snap $kit 0.0024] [ragcell::snap $kit 0.0026] [ragcell::snap $kit -0.0026] [ragcell::snap $kit 1.2]
} -result {0.0 0.005 -0.005 1.2}

test grid-2 {snapping up never rounds down} -body {
    list [ragcell::snap_up $kit 0.2501] [ragcell::snap_up $kit 0.25] [ragcell::snap_up $kit 0.2549]
} -result {0.255 0.25 0.255}

test grid-3 {on-grid test just off and on the grid} -body {
    list [ragcell::on_grid $kit 0.5] [ragcell::on_grid $kit 0.5025] [ragcell::on_grid $kit 2.5] [ragcell::on_grid $kit 0.001]
} -result {1 0 1 0}

test rect-1 {a ring's four sides touch its inner edge} -body {
    ragcell::ring_sides {0 0 10 4} 1
} -result {{-1 -1 11 0} {-1 4 11 5} {-1 0 0 4} {10 0 11 4}}

test rect-2 {grow by a negative amount shrinks} -body {
    ragcell::grow {0 0 10 4} -1
} -result {1 1 9 3}

# ladder parameters

set ladder_good {-name ladder -w 0.69 -l 6.34 -segments {1 1 50} -parallel {40 4 1} -taps {IN n2 n1 A} -rows 2}

proc ladder_error {args} {
    global kit
    if {![catch {ragcell::ladder_plan $kit $args} message]} {
        return "no error"
    }
    return $message
}

# strips per row as unit and dummy counts, and the nets at each row's ends
proc ladder_rows {args} {
    global kit
    set plan [ragcell::ladder_plan $kit $args]
    lmap row [dict get $plan plan_rows] {
        list [llength [lsearch -all -index 0 $row unit]] [llength [lsearch -all -index 0 $row dummy]] \
            [lindex $row 0] [lindex $row end]
    }
}

test ladder-1 {the DC path's ladder splits into two rows of 47 units} -body {
    ladder_rows {*}$ladder_good
} -result {{47 2 {dummy IN IN} {dummy node5 node5}} {47 2 {dummy A A} {dummy node5 node5}}}

test ladder-2 {the first row ends on its top side and the second starts facing it} -body {
    set rows [dict get [ragcell::ladder_plan $kit $ladder_good] plan_rows]
    list [lindex $rows 0 end-1] [lindex $rows 1 end-1]
} -result {{unit node4 node5} {unit node5 node6}}

test ladder-3 {one row holds every strip with a dummy at each end} -body {
    ladder_rows -name ladder -w 1.41 -l 10 -segments {2 2}
} -result {{4 2 {dummy T0 T0} {dummy T2 T2}}}

test ladder-4 {a width that is not one of the kit's fixed widths} -body {
    ladder_error -name ladder -w 0.5 -l 6.34 -segments {1 1}
} -match glob -result {*-w 0.5 is not one of the fixed widths of xhigh (0.35 0.69 1.41 2.85 5.73)*}

test ladder-5 {zero segments in a section} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {1 0 2}
} -match glob -result {*-segments {1 0 2} holds 0; every section needs at least one segment*}

test ladder-6 {zero strips in parallel} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {1 1} -parallel {2 0}
} -match glob -result {*-parallel {2 0} holds 0*}

test ladder-7 {no sections} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {}
} -match glob -result {*-segments is empty*}

test ladder-8 {a fractional segment count} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {1 2.5}
} -match glob -result {*-segments {1 2.5} holds '2.5', which is not an integer*}

test ladder-9 {one parallel count for each section} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {1 1} -parallel {2}
} -match glob -result {*-parallel {2} must give one count for each of the 2 sections*}

test ladder-10 {one tap at each end of every section} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {1 1} -taps {A B}
} -match glob -result {*-taps {A B} must name 3 nets*}

test ladder-11 {taps and substrate must differ} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {1 1} -taps {A B VSS}
} -match glob -result {*must differ*}

test ladder-12 {a tap may not take an inner node's name} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {1 1} -taps {A node1 B}
} -match glob -result {*'node1' clashes with the ladder's inner node names*}

test ladder-13 {length just below the kit's minimum} -body {
    ladder_error -name ladder -w 0.69 -l 0.495 -segments {1 1}
} -match glob -result {*-l = 0.495 is below the minimum 0.5*}

test ladder-14 {length at the minimum passes} -body {
    ladder_error -name ladder -w 0.69 -l 0.5 -segments {1 1}
} -result {no error}

test ladder-15 {three rows are refused} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {2 2} -rows 3
} -match glob -result {*-rows 3: a ladder is drawn in one or two rows*}

test ladder-16 {two rows need two groups in series} -body {
    ladder_error -name ladder -w 0.69 -l 6.34 -segments {1} -parallel {4} -rows 2
} -match glob -result {*-rows 2 needs at least two groups in series, the ladder has 1*}

test ladder-17 {a transistor type is no resistor} -body {
    ladder_error -name ladder -type nmos5 -w 0.69 -l 6.34 -segments {1 1}
} -match glob -result {*-type nmos5 is a mos, not a resistor*}

test ladder-18 {an unknown kit is refused before any plan} -body {
    ragcell::ladder_plan [ragcell::kit nokit] $ladder_good
} -returnCodes error -result {ragcell: unknown kit 'nokit'}

test ladder-19 {off-grid length} -body {
    ladder_error -name ladder -w 0.69 -l 6.342 -segments {1 1}
} -match glob -result {*-l 6.342 must lie on the 0.005 um grid*}

test ladder-netlist-1 {a ladder of three two-strip sections, serpentine with dummies} -body {
    dict get [ragcell::ladder_netlist $kit -name ladder -w 0.69 -l 6.34 -segments {2 2 2} -taps {A B C D}] lines
} -result {{XRDUMMY1 A A VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34} {XR1 node1 A VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34} {XR2 node1 B VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34} {XR3 node3 B VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34} {XR4 node3 C VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34} {XR5 node5 C VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34} {XR6 node5 D VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34} {XRDUMMY2 D D VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34}}

test ladder-netlist-2 {the DC path's ladder: 40, 4 and 50 units between its taps} -body {
    set lines [dict get [ragcell::ladder_netlist $kit {*}$ladder_good] lines]
    set counts [dict create]
    foreach line $lines {
        lassign $line label top bottom
        if {[string match XRDUMMY* $label]} { dict incr counts dummy; continue }
        dict incr counts [lsort [list $top $bottom]]
    }
    list [dict get $counts {IN n2}] [dict get $counts {n1 n2}] [dict get $counts dummy] [dict size $counts]
} -result {40 4 4 53}

# ladder tap exits

proc exits_clash {exits} {
    set seen {}
    dict for {tap exit} $exits {
        lassign $exit - column - direction
        if {"$direction $column" in $seen} { return "$tap shares $direction $column" }
        lappend seen "$direction $column"
    }
    return none
}

test ladder-exits-1 {three one-unit sections in one row: each tap leaves from its own side} -body {
    set exits [dict get [ragcell::ladder_plan $kit {-name ladder -w 0.69 -l 6.34 -segments {1 1 1}}] exits]
    list [dict map {tap exit} $exits {lindex $exit 3}] [exits_clash $exits]
} -result {{T0 down T1 up T2 down T3 up} none}

test ladder-exits-2 {the DC path's ladder: n2 faces the other row and leaves down in a free column} -body {
    set exits [dict get [ragcell::ladder_plan $kit $ladder_good] exits]
    list [dict map {tap exit} $exits {lreplace $exit 1 1}] [exits_clash $exits]
} -result {{IN {0 bottom down} n1 {0 bottom down} A {1 top up} n2 {0 top down}} none}

test ladder-exits-3 {an inner tap with every column taken is refused before anything is drawn} -body {
    ragcell::ladder_exits ladder {P Q R} {
        {{dummy P P} {unit P Q} {dummy Q Q}}
        {{dummy R R} {unit Q R} {dummy Q Q}}
    } 3
} -returnCodes error -result {ragcell: tap Q of ladder ladder has no free column to leave by}

test array-22 {the isolated p-well takes no PMOS} -body {
    plan_error -name cell -type pmos5 -w 10 -l 1 -ratio {1 6}
} -match glob -result {*-type pmos5 is a p-channel device; this procedure takes n*}

test array-23 {a resistor is no array device} -body {
    plan_error -name cell -type xhigh -w 10 -l 1 -ratio {1 6}
} -match glob -result {*-type xhigh is a resistor, not a MOS device*}

# mirror parameters

proc mirror_error {args} {
    global kit
    if {![catch {ragcell::mirror_plan $kit $args} message]} { return "no error" }
    return $message
}

set mirror_good {-name m -w 5 -l 2 -ratio {1 10}}

test mirror-1 {the recipe's 1:10 tail mirror centres its reference} -body {
    dict get [ragcell::mirror_plan $kit $mirror_good] placement
} -result {{1 1 1 1 1 0 1 1 1 1 1}}

test mirror-2 {an NMOS mirror's pins: the reference drain is the gate} -body {
    dict get [ragcell::mirror_plan $kit $mirror_good] ports
} -result {D1 D2 S VSS}

test mirror-3 {a PMOS mirror adds its well pin} -body {
    dict get [ragcell::mirror_plan $kit [list {*}$mirror_good -type pmos5]] ports
} -result {D1 D2 S NW VSS}

test mirror-4 {without the diode the gate is a pin of its own} -body {
    dict get [ragcell::mirror_plan $kit [list {*}$mirror_good -diode 0]] ports
} -result {G D1 D2 S VSS}

test mirror-5 {a PMOS mirror's devices sit on the well, an NMOS mirror's on the substrate} -body {
    list [dict get [ragcell::mirror_plan $kit [list {*}$mirror_good -type pmos5]] body] \
        [dict get [ragcell::mirror_plan $kit $mirror_good] body]
} -result {NW VSS}

foreach {index arguments pattern} {
    6  {-name m -w 5 -l 2 -ratio {4}}              {*-ratio {4} must give a reference and at least one output*}
    7  {-name m -w 5 -l 2 -ratio {1 2.5}}          {*-ratio {1 2.5} holds '2.5', which is not an integer*}
    8  {-name m -w 5 -l 2 -ratio {1 0}}            {*-ratio {1 0} holds 0 units*}
    9  {-name m -w 5 -l 2 -ratio {1 1}}            {*-ratio {1 1} in -rows 1*cannot be placed common-centroid*}
    10 {-name m -w 5 -l 2 -ratio {1 10} -rows 2}   {*-ratio {1 10} in -rows 2*does not divide*}
    11 {-name m -w 5 -l 0.45 -ratio {1 10}}        {*-l = 0.45 is below the minimum 0.5*}
    12 {-name m -w 0.8 -l 2 -ratio {1 10}}         {*-w 0.8 over 2 fingers gives 0.4 um, below the minimum 0.42*}
    13 {-name m -w 5 -l 2 -ratio {1 10} -fingers 3} {*-fingers 3 must be even*}
    14 {-name m -w 5 -l 2 -ratio {1 10} -type xhigh} {*-type xhigh is a resistor, not a MOS device*}
    15 {-name m -w 5 -l 2 -ratio {1 10} -type nfet}  {*unknown device type 'nfet'*}
    16 {-name m -w 5 -l 2 -ratio {1 10} -diode yes2} {*-diode must be 0 or 1, got 'yes2'*}
    17 {-name m -w 5 -l 2 -ratio {1 10} -guard 2}    {*-guard must be 0 or 1, got '2'*}
    18 {-name m -w 5 -l 2 -ratio {1 10} -drains {X}} {*-drains {X} must name one net for each of the 2 devices*}
    19 {-name m -w 5 -l 2 -ratio {1 10} -drains {S OUT}} {*the nets {S OUT S VSS}*must differ*}
    20 {-name m -w 5 -l 2 -ratio {1 10} -source VSS}     {*the nets {D1 D2 VSS VSS}*must differ*}
    21 {-name m -w 5 -l 2 -ratio {1 10} -drains {m_gate OUT}} {*net 'm_gate' clashes with the mirror's inner gate name*}
    22 {-name m -w 5 -l 2 -ratio {1 10} -source 9S}     {*net '9S' is not a valid name*}
    23 {-name 9m -w 5 -l 2 -ratio {1 10}}              {*-name '9m' is not a valid name*}
    24 {-name m -l 2 -ratio {1 10}}                    {*option -w is required*}
    25 {-name m -w 5 -l 2 -ratio {1 10} -colour red}   {*unknown option '-colour'*}
    26 {-name m -w 5 -l 2 -ratio {1 10} -w}            {*options must come in pairs*}
} {
    test mirror-$index "bad mirror parameters: $arguments" -body {
        mirror_error {*}$arguments
    } -match glob -result $pattern
}

test mirror-27 {the diode's drain and the gate share one net in the netlist} -body {
    set lines [dict get [ragcell::mirror_netlist $kit -name m -w 5 -l 2 -ratio {1 2}] lines]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lindex $lines end]
} -result {8 {XM1_1 D1 D1 S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58} {XM2_1 D2 D1 S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58} {XDUMMY2 S S S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58}}

test mirror-28 {a PMOS mirror's fingers and dummies sit on the well} -body {
    set lines [dict get [ragcell::mirror_netlist $kit -name m -type pmos5 -w 10 -l 2 -ratio {1 4} -diode 0] lines]
    list [llength $lines] [lrange [lindex $lines 0] 0 5] [lrange [lindex $lines end] 0 5]
} -result {12 {XM1_1 D1 G S NW sky130_fd_pr__pfet_g5v0d10v5} {XDUMMY2 S S S NW sky130_fd_pr__pfet_g5v0d10v5}}

# pair parameters

proc pair_error {args} {
    global kit
    if {![catch {ragcell::pair_plan $kit $args} message]} { return "no error" }
    return $message
}

test pair-1 {ABBA with four units a side} -body {
    dict get [ragcell::pair_plan $kit {-name p -w 20 -l 1 -units 4}] placement
} -result {{0 1 1 0 0 1 1 0}}

test pair-2 {the cross-coupled quad} -body {
    dict get [ragcell::pair_plan $kit {-name p -w 10 -l 1 -units 2 -pattern cross}] placement
} -result {{0 1} {1 0}}

test pair-3 {both patterns give both sides one centroid} -body {
    lmap pattern {abba cross} {
        centroids [dict get [ragcell::pair_plan $kit [list -name p -w 10 -l 1 -units 4 -pattern $pattern]] placement]
    }
} -result {{{0 4 0.0 3.5} {1 4 0.0 3.5}} {{0 4 0.5 1.5} {1 4 0.5 1.5}}}

test pair-4 {pins of an NMOS and a PMOS pair} -body {
    list [dict get [ragcell::pair_plan $kit {-name p -w 10 -l 1 -units 2}] ports] \
        [dict get [ragcell::pair_plan $kit {-name p -type pmos5 -w 10 -l 1 -units 2}] ports]
} -result {{G1 G2 D1 D2 S VSS} {G1 G2 D1 D2 S NW VSS}}

foreach {index arguments pattern} {
    5  {-name p -w 10 -l 1 -units 3}                  {*-units 3 must be even*}
    6  {-name p -w 10 -l 1 -units 1}                  {*-units = 1 is below 2*}
    7  {-name p -w 10 -l 1 -units two}                {*-units must be an integer, got 'two'*}
    8  {-name p -w 10 -l 1 -units 2 -pattern abab}    {*-pattern 'abab' must be abba or cross*}
    9  {-name p -w 10 -l 1 -units 2 -gates {IN}}      {*-gates {IN} must name two nets*}
    10 {-name p -w 10 -l 1 -units 2 -drains {X Y Z}}  {*-drains {X Y Z} must name two nets*}
    11 {-name p -w 10 -l 1 -units 2 -gates {INP INP}} {*must differ*}
    12 {-name p -w 10 -l 1 -units 2 -source D1}       {*must differ*}
    13 {-name p -w 10 -l 0.4 -units 2}                {*-l = 0.4 is below the minimum 0.5*}
    14 {-name p -w 10 -l 1 -units 2 -type xhigh}      {*-type xhigh is a resistor, not a MOS device*}
    15 {-name p -w 10 -l 1 -units 2 -guard maybe}     {*-guard must be 0 or 1, got 'maybe'*}
    16 {-name p -w 10 -l 1.0025 -units 2}             {*must lie on the 0.005 um grid*}
    17 {-name p -w 10 -l 1}                           {*option -units is required*}
} {
    test pair-$index "bad pair parameters: $arguments" -body {
        pair_error {*}$arguments
    } -match glob -result $pattern
}

test pair-18 {each side's fingers carry its own gate and drain} -body {
    set lines [dict get [ragcell::pair_netlist $kit -name p -w 10 -l 1 -units 2] lines]
    list [llength $lines] [lrange [lindex $lines 0] 0 5] [lrange [lindex $lines 4] 0 5]
} -result {10 {XM1_1 D1 G1 S VSS sky130_fd_pr__nfet_g5v0d10v5} {XM2_1 D2 G2 S VSS sky130_fd_pr__nfet_g5v0d10v5}}

cleanupTests
