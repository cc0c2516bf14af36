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
    set device [device $kit $type]
    need_count -fingers $fingers 2
    if {$fingers % 2} {
        error "ragcell: -fingers $fingers must be even so that every unit ends on a source"
    }
    need_number -w $w
    need_number -l $l [dict get $device lmin]
    set finger_w [expr {double($w) / $fingers}]
    if {$finger_w < [dict get $device wmin] - 1e-9} {
        error "ragcell: -w $w over $fingers fingers gives $finger_w um, below the minimum [dict get $device wmin]"
    }
    if {![on_grid $kit $finger_w] || ![on_grid $kit $l]} {
        error "ragcell: -w/-fingers ($finger_w) and -l ($l) must lie on the [dict get $kit grid] um grid"
    }
    if {[llength $ratio] < 1} {
        error "ragcell: -ratio is empty"
    }
    foreach count $ratio {
        if {![string is integer -strict $count]} {
            error "ragcell: -ratio {$ratio} holds '$count', which is not an integer"
        }
        if {$count < 1} {
            error "ragcell: -ratio {$ratio} holds $count units; every device needs at least one"
        }
    }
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

# Layout. Gates run vertically; each row is one diffusion strip with a dummy
# finger at each end, drains and sources on metal1 columns dropping to metal2
# buses below the row, and the gate bus on metal2 above it.
proc ragcell::array {kit args} {
    set plan [array_plan $kit $args]
    dict with plan {}

    set sd [expr {[rule $kit cont_size] + 2 * [rule $kit cont_gate_space]}]
    set pitch [expr {$l + $sd}]
    set units_per_row [llength [lindex $placement 0]]
    set gates_per_row [expr {$units_per_row * $fingers + 2}]
    set row_length [expr {$gates_per_row * $pitch + $sd}]

    set cont [rule $kit cont_size]
    set cont_enc [rule $kit diff_cont_enc]
    set li_enc [rule $kit li_cont_enc]
    set poly_enc [rule $kit poly_cont_enc]
    set m1_enc [rule $kit m1_mcon_enc]
    set via [rule $kit via1_size]
    set via_m1 [rule $kit m1_via1_enc]
    set bus_w [snap_up $kit [expr {$via + 2 * [rule $kit m2_via1_enc]}]]
    set bus_space [expr {max(0.2, [rule $kit m2_space])}]
    set column_m1 [expr {$via + 2 * $via_m1}]
    set stub_w $column_m1
    set strap_w $column_m1
    set strap_space 0.3

    set bus_nets [list {*}$drains $source]
    set row_nets [list $gate {*}$bus_nets]
    set strap_count [expr {$rows > 1 ? [llength $row_nets] : 0}]
    set strap_x0 [expr {-0.5 - $strap_count * ($strap_w + $strap_space)}]

    # vertical stack of one row, relative to the bottom of its diffusion
    set bus_top -0.4
    set bus_bottom [expr {$bus_top - [llength $bus_nets] * ($bus_w + $bus_space) + $bus_space}]
    set pad_y0 [expr {$finger_w + [rule $kit poly_cont_diff]}]
    set pad_y1 [expr {$pad_y0 + $cont}]
    set gate_bus_y0 [snap $kit [expr {$pad_y1 + $m1_enc + 0.4}]]
    set gate_bus_y1 [expr {$gate_bus_y0 + $bus_w}]
    set row_height [expr {$gate_bus_y1 - $bus_bottom + 0.5}]

    new_cell $name
    set gate_role [dict get $device gate]
    set diff_role [dict get $device diff]
    set diffcont_role [dict get $device diffcont]

    set bus_rects {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [snap $kit [expr {$row * $row_height - $bus_bottom}]]
        set units [lindex $placement $row]

        paint_type $kit $diff_role [list 0 $y $row_length [expr {$y + $finger_w}]]

        # nets of the diffusion columns, left to right
        set column_nets [list $source $source]
        foreach unit $units {
            for {set finger 1} {$finger <= $fingers} {incr finger} {
                lappend column_nets [expr {$finger % 2 ? [lindex $drains $unit] : $source}]
            }
        }
        lappend column_nets $source

        # buses of this row
        set bus_x0 [expr {$strap_x0 - 0.2}]
        set bus_x1 [expr {$row_length + 0.2}]
        set index 0
        foreach net $bus_nets {
            set top [expr {$y + $bus_top - $index * ($bus_w + $bus_space)}]
            set rect [list $bus_x0 [expr {$top - $bus_w}] $bus_x1 $top]
            paint $kit m2 $rect
            dict lappend bus_rects $net $rect
            incr index
        }
        set gate_rect [list $bus_x0 [expr {$y + $gate_bus_y0}] $bus_x1 [expr {$y + $gate_bus_y1}]]
        paint $kit m2 $gate_rect
        dict lappend bus_rects $gate $gate_rect
        set lowest [expr {$y + $bus_top - ([llength $bus_nets] - 1) * ($bus_w + $bus_space) - $bus_w}]

        # drain and source columns
        set cont_y0 [expr {$y + $cont_enc}]
        set cont_y1 [expr {$y + $finger_w - $cont_enc}]
        for {set column 0} {$column <= $gates_per_row} {incr column} {
            set x0 [expr {$column * $pitch}]
            set cx0 [expr {$x0 + [rule $kit cont_gate_space]}]
            set cx1 [expr {$cx0 + $cont}]
            set cut [list $cx0 $cont_y0 $cx1 $cont_y1]
            paint_type $kit $diffcont_role $cut
            paint $kit li [list $cx0 [expr {$cont_y0 - $li_enc}] $cx1 [expr {$cont_y1 + $li_enc}]]
            paint $kit mcon $cut
            set centre [expr {($cx0 + $cx1) / 2.0}]
            set half [expr {$column_m1 / 2.0}]
            paint $kit m1 [list [expr {$centre - $half}] $lowest [expr {$centre + $half}] [expr {$cont_y1 + $m1_enc}]]
            set net [lindex $column_nets $column]
            set bus [lindex [dict get $bus_rects $net] end]
            set vy [expr {([lindex $bus 1] + [lindex $bus 3]) / 2.0}]
            via1_at $kit $centre $vy
        }

        # gates: poly, contact pad, and either the gate bus or a tie to the source
        for {set index 0} {$index < $gates_per_row} {incr index} {
            set gx0 [expr {$sd + $index * $pitch}]
            set gx1 [expr {$gx0 + $l}]
            set dummy [expr {$index == 0 || $index == $gates_per_row - 1}]
            paint_type $kit $gate_role [list $gx0 $y $gx1 [expr {$y + $finger_w}]]
            paint $kit poly [list $gx0 [expr {$y - [rule $kit gate_ext]}] $gx1 $y]
            paint $kit poly [list $gx0 [expr {$y + $finger_w}] $gx1 [expr {$y + $pad_y1 + $poly_enc}]]
            set pad [list [expr {$gx0 + $poly_enc}] [expr {$y + $pad_y0}] [expr {$gx1 - $poly_enc}] [expr {$y + $pad_y1}]]
            paint $kit polycont $pad
            paint $kit li [list $gx0 [expr {$y + $pad_y0}] $gx1 [expr {$y + $pad_y1}]]
            if {$dummy} {
                # tie the dummy gate to its outer source column on local interconnect
                set outer [expr {$index == 0 ? 0 : $gates_per_row}]
                set cx0 [expr {$outer * $pitch + [rule $kit cont_gate_space]}]
                set cx1 [expr {$cx0 + $cont}]
                paint $kit li [list $cx0 $cont_y1 $cx1 [expr {$y + $pad_y1}]]
                paint $kit li [list [expr {min($cx0, $gx0)}] [expr {$y + $pad_y0}] \
                                   [expr {max($cx1, $gx1)}] [expr {$y + $pad_y1}]]
            } else {
                paint $kit mcon $pad
                paint $kit m1 [grow $pad $m1_enc]
                set centre [expr {($gx0 + $gx1) / 2.0}]
                set vy [expr {$y + ($gate_bus_y0 + $gate_bus_y1) / 2.0}]
                paint $kit m1 [list [expr {$centre - $stub_w / 2.0}] [expr {$y + $pad_y0}] \
                                   [expr {$centre + $stub_w / 2.0}] [expr {$vy + $stub_w / 2.0}]]
                via1_at $kit $centre $vy
            }
        }
    }

    # metal1 straps join the buses of all rows
    if {$strap_count} {
        set index 0
        foreach net $row_nets {
            set sx0 [expr {$strap_x0 + $index * ($strap_w + $strap_space)}]
            set sx1 [expr {$sx0 + $strap_w}]
            set rects [dict get $bus_rects $net]
            set y0 [expr {min([lindex $rects 0 1], [lindex $rects end 1])}]
            set y1 [expr {max([lindex $rects 0 3], [lindex $rects end 3])}]
            paint $kit m1 [list $sx0 $y0 $sx1 $y1]
            foreach rect $rects {
                set vy [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
                set vx [expr {($sx0 + $sx1) / 2.0}]
                via1_at $kit $vx $vy
            }
            incr index
        }
    }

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
    lassign $ntap_inner nx0 ny0 nx1 ny1
    set mid [expr {($ny0 + $ny1) / 2.0}]
    set rect [list [expr {$nx0 - $tap_w}] [expr {$mid - 0.15}] $nx0 [expr {$mid + 0.15}]]
    pin $kit m1 $well $rect
    dict set pins $well $rect

    return [dict create name $name bbox $nwell_outer core $core ports [list $gate {*}$drains $source $well] \
                pins $pins \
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
