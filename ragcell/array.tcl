# ragcell::array: ratioed device array in an isolated well, common-centroid.

namespace eval ragcell {
    variable array_defaults {
        name    !required
        type    nmos5
        w       !required
        l       !required
        ratio   !required
        fingers 2
        rows    1
        gate    G
        source  A
        well    NW
        drains  {}
    }
}

# Point-symmetric placement of the units of each device.
# Returns a list of rows, each a list of device indices (0-based).
proc ragcell::centroid_placement {ratio rows} {
    set total [tcl::mathop::+ {*}$ratio]
    if {$total % $rows} {
        error "ragcell: -rows $rows does not divide the $total units of ratio {$ratio}"
    }
    set columns [expr {$total / $rows}]
    set odd_devices {}
    for {set index 0} {$index < [llength $ratio]} {incr index} {
        if {[lindex $ratio $index] % 2} { lappend odd_devices $index }
    }
    set has_centre [expr {$total % 2}]
    if {[llength $odd_devices] != $has_centre} {
        error "ragcell: ratio {$ratio} cannot be placed common-centroid in $rows row(s)\
               ([llength $odd_devices] device(s) with an odd unit count)"
    }

    # positions ordered from the centre outwards, one of each mirror pair
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set positions {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirror_row [expr {$rows - 1 - $row}]
            set mirror_column [expr {$columns - 1 - $column}]
            if {$row * $columns + $column > $mirror_row * $columns + $mirror_column} continue
            set distance [expr {($row - $centre_row) ** 2 + ($column - $centre_column) ** 2}]
            lappend positions [list $distance $row $column $mirror_row $mirror_column]
        }
    }
    set positions [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $positions]]]

    set grid [lrepeat $rows [lrepeat $columns -1]]
    set remaining $ratio
    if {$has_centre} {
        set device [lindex $odd_devices 0]
        lassign [lindex $positions 0] - row column
        lset grid $row $column $device
        lset remaining $device [expr {[lindex $remaining $device] - 1}]
        set positions [lrange $positions 1 end]
    }

    # the first device with pairs left takes the innermost pair, then the
    # pairs are dealt out in proportion so that each device is spread
    set pairs [lmap count $remaining {expr {$count / 2}}]
    set total_pairs [tcl::mathop::+ {*}$pairs]
    set given [lrepeat [llength $pairs] 0]
    set first 1
    foreach position $positions {
        lassign $position - row column mirror_row mirror_column
        set chosen -1
        if {$first} {
            for {set index 0} {$index < [llength $pairs]} {incr index} {
                if {[lindex $pairs $index] > 0} { set chosen $index; break }
            }
            set first 0
        } else {
            set dealt [expr {[tcl::mathop::+ {*}$given] + 1}]
            set best -1e9
            for {set index 0} {$index < [llength $pairs]} {incr index} {
                set need [lindex $pairs $index]
                if {[lindex $given $index] >= $need} continue
                set lag [expr {double($need) * $dealt / $total_pairs - [lindex $given $index]}]
                if {$lag > $best + 1e-9} { set best $lag; set chosen $index }
            }
        }
        lset given $chosen [expr {[lindex $given $chosen] + 1}]
        lset grid $row $column $chosen
        lset grid $mirror_row $mirror_column $chosen
    }
    return $grid
}

# Checks every parameter and works out the plan; paints nothing.
proc ragcell::array_plan {kit arguments} {
    variable array_defaults
    set option [options array $array_defaults $arguments]
    dict with option {}

    need_name -name $name
    # the isolated well is a p-well, so the array takes NMOS only
    lassign [mos_unit $kit $type $w $l $fingers n] device finger_w
    need_units -ratio $ratio device
    need_count -rows $rows 1
    if {$drains eq ""} {
        for {set index 1} {$index <= [llength $ratio]} {incr index} { lappend drains D$index }
    }
    if {[llength $drains] != [llength $ratio]} {
        error "ragcell: -drains {$drains} must name one net for each of the [llength $ratio] devices"
    }
    set nets [list $gate $source $well {*}$drains]
    foreach net $nets { need_name net $net }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "ragcell: the nets {$nets} of -gate, -source, -well and -drains must differ"
    }
    set placement [centroid_placement $ratio $rows]

    dict set option drains $drains
    dict set option device $device
    dict set option finger_w $finger_w
    dict set option placement $placement
    return $option
}

# Layout: the rows of mos_rows in an isolated p-well on the source net.
proc ragcell::array {kit args} {
    set plan [array_plan $kit $args]
    dict with plan {}

    new_cell $name
    set units [llength $ratio]
    set bus_rects [mos_rows $kit [dict create device $device finger_w $finger_w l $l fingers $fingers \
                                      placement $placement gates [lrepeat $units $gate] drains $drains \
                                      source $source ties {}]]
    set bus_w [mos_bus_width $kit]
    set row_nets [list $gate {*}$drains $source]

    # core extent: everything drawn so far
    set core [cell_bbox_um $kit]

    # body tie ring in the isolated well, joined to the source buses
    set tap_w [rule $kit tap_width]
    set body_inner [grow $core [rule $kit diff_tap_space]]
    set body_outer [tap_ring $kit ptap ptapcont $body_inner]
    foreach rect [dict get $bus_rects $source] {
        lassign $rect bx0 by0 bx1 by1
        set ring_x0 [lindex $body_outer 0]
        set vx [expr {$ring_x0 + $tap_w / 2.0}]
        set vy [expr {($by0 + $by1) / 2.0}]
        paint $kit m2 [list [expr {$vx - $bus_w / 2.0}] $by0 $bx0 $by1]
        via1_at $kit $vx $vy
    }

    # isolated p-well inside the deep n-well, n-well ring over its edge
    set nwell_inner [grow $body_outer [rule $kit body_nwell_space]]
    paint $kit pwell $nwell_inner
    set dnwell_rect [grow $nwell_inner [rule $kit nwell_dnwell_in]]
    paint $kit dnwell $dnwell_rect
    set nwell_outer [grow $dnwell_rect [rule $kit nwell_dnwell_out]]
    set nwell_w [expr {[lindex $nwell_inner 0] - [lindex $nwell_outer 0]}]
    paint_ring $kit nwell $nwell_inner $nwell_w
    set ntap_inner [grow $nwell_inner [snap $kit [expr {($nwell_w - $tap_w) / 2.0}]]]
    tap_ring $kit ntap ntapcont $ntap_inner

    # pins
    set pins [dict create]
    foreach net $row_nets {
        lassign [lindex [dict get $bus_rects $net] 0] bx0 by0 bx1 by1
        set rect [list [expr {$bx1 - $bus_w}] $by0 $bx1 $by1]
        pin $kit m2 $net $rect
        dict set pins $net $rect
    }
    dict set pins $well [ring_pin $kit $well $ntap_inner]

    return [dict create name $name bbox $nwell_outer core $core ports [list $gate {*}$drains $source $well] \
                pins $pins rings [list [list ntap $nwell_inner $well] [list body $core $source]] \
                placement $placement]
}

# Netlist lines of the same array, from the same parameters.
proc ragcell::array_netlist {kit args} {
    set plan [array_plan $kit $args]
    dict with plan {}
    set model [dict get $device spice]

    # each finger with a contacted source and drain of its own, so the
    # schematic carries junctions where the layout has them
    set sd [expr {[rule $kit cont_size] + 2 * [rule $kit cont_gate_space]}]
    set junction [format "ad=%.4g as=%.4g pd=%.4g ps=%.4g" [expr {$finger_w * $sd}] [expr {$finger_w * $sd}] \
                      [expr {2 * ($finger_w + $sd)}] [expr {2 * ($finger_w + $sd)}]]
    set lines {}
    set counts {}
    foreach row $placement {
        foreach unit $row { dict incr counts $unit }
    }
    set index 0
    foreach drain $drains {
        set units [dict get $counts $index]
        for {set finger 1} {$finger <= $units * $fingers} {incr finger} {
            lappend lines [format "XM%d_%d %s %s %s %s %s w=%s l=%s %s" [expr {$index + 1}] $finger \
                               $drain $gate $source $source $model $finger_w $l $junction]
        }
        incr index
    }
    for {set dummy 1} {$dummy <= 2 * $rows} {incr dummy} {
        lappend lines [format "XDUMMY%d %s %s %s %s %s w=%s l=%s %s" $dummy \
                           $source $source $source $source $model $finger_w $l $junction]
    }
    return [dict create ports [list $gate {*}$drains $source $well] lines $lines]
}
