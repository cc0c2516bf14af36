# ragcell::mos_rows: rows of MOS units with end dummies, shared by array, mirror and pair.

# Draws into the edit cell. Gates run vertically; each row is one diffusion
# strip with a dummy finger at each end, drains and sources on metal1 columns
# dropping to metal2 buses below the row, and one gate bus per gate net on
# metal2 above it. Several rows are joined by metal1 straps on the left.
#
# row is a dict: device, finger_w, l, fingers, placement (rows of device
# indices), gates and drains (one net per device), source, and ties (pairs
# of nets joined by a metal1 column of their own in the first row).
# Returns {net {bus rectangles, one per row}}.
proc ragcell::mos_rows {kit row} {
    dict with row {}

    set sd [expr {[rule $kit cont_size] + 2 * [rule $kit cont_gate_space]}]
    set pitch [expr {$l + $sd}]
    set rows [llength $placement]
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
    set bus_space [expr {max([rule $kit bus_space], [rule $kit m2_space])}]
    set column_m1 [expr {$via + 2 * $via_m1}]
    set stub_w $column_m1
    set strap_w $column_m1
    set strap_space [rule $kit strap_space]
    set overhang [rule $kit bus_overhang]

    set gate_nets {}
    foreach net $gates { if {$net ni $gate_nets} { lappend gate_nets $net } }
    set bus_nets {}
    foreach net $drains { if {$net ni $bus_nets} { lappend bus_nets $net } }
    lappend bus_nets $source
    set row_nets [list {*}$gate_nets {*}$bus_nets]
    set strap_count [expr {$rows > 1 ? [llength $row_nets] : 0}]
    set columns_left [expr {$strap_count + [llength $ties]}]
    set strap_x0 [expr {-[rule $kit strap_offset] - $columns_left * ($strap_w + $strap_space)}]

    # vertical stack of one row, relative to the bottom of its diffusion
    set bus_top [expr {-[rule $kit bus_offset]}]
    set bus_bottom [expr {$bus_top - [llength $bus_nets] * ($bus_w + $bus_space) + $bus_space}]
    set pad_space [rule $kit [expr {[dict get $device polarity] eq "p" ? "poly_cont_pdiff" : "poly_cont_diff"}]]
    set pad_y0 [expr {$finger_w + $pad_space}]
    set pad_y1 [expr {$pad_y0 + $cont}]
    set gate_bus_y0 [snap $kit [expr {$pad_y1 + $m1_enc + [rule $kit gate_bus_offset]}]]
    set gate_buses [dict create]
    set index 0
    foreach net $gate_nets {
        set by0 [expr {$gate_bus_y0 + $index * ($bus_w + $bus_space)}]
        dict set gate_buses $net [list $by0 [expr {$by0 + $bus_w}]]
        incr index
    }
    set gate_bus_top [lindex [dict get $gate_buses [lindex $gate_nets end]] 1]
    set row_height [expr {$gate_bus_top - $bus_bottom + [rule $kit row_space]}]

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
        set bus_x0 [expr {$strap_x0 - $overhang}]
        set bus_x1 [expr {$row_length + $overhang}]
        set index 0
        foreach net $bus_nets {
            set top [expr {$y + $bus_top - $index * ($bus_w + $bus_space)}]
            set rect [list $bus_x0 [expr {$top - $bus_w}] $bus_x1 $top]
            paint $kit m2 $rect
            dict lappend bus_rects $net $rect
            incr index
        }
        foreach net $gate_nets {
            lassign [dict get $gate_buses $net] by0 by1
            set rect [list $bus_x0 [expr {$y + $by0}] $bus_x1 [expr {$y + $by1}]]
            paint $kit m2 $rect
            dict lappend bus_rects $net $rect
        }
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

        # gates: poly, contact pad, and either a gate bus or a tie to the source
        set gate_of_finger {}
        foreach unit $units {
            lappend gate_of_finger {*}[lrepeat $fingers [lindex $gates $unit]]
        }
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
                lassign [dict get $gate_buses [lindex $gate_of_finger [expr {$index - 1}]]] by0 by1
                set vy [expr {$y + ($by0 + $by1) / 2.0}]
                paint $kit m1 [list [expr {$centre - $stub_w / 2.0}] [expr {$y + $pad_y0}] \
                                   [expr {$centre + $stub_w / 2.0}] [expr {$vy + $stub_w / 2.0}]]
                via1_at $kit $centre $vy
            }
        }
    }

    # metal1 straps join the buses of all rows
    set index 0
    if {$strap_count} {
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

    # ties between two nets, in the first row
    foreach tie $ties {
        set sx0 [expr {$strap_x0 + $index * ($strap_w + $strap_space)}]
        set sx1 [expr {$sx0 + $strap_w}]
        set ends [lmap net $tie {lindex [dict get $bus_rects $net] 0}]
        set y0 [tcl::mathfunc::min {*}[lmap rect $ends {lindex $rect 1}]]
        set y1 [tcl::mathfunc::max {*}[lmap rect $ends {lindex $rect 3}]]
        paint $kit m1 [list $sx0 $y0 $sx1 $y1]
        foreach rect $ends {
            via1_at $kit [expr {($sx0 + $sx1) / 2.0}] [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
        }
        incr index
    }
    return $bus_rects
}

# Bus width of mos_rows, for pins placed on its buses.
proc ragcell::mos_bus_width {kit} {
    snap_up $kit [expr {[rule $kit via1_size] + 2 * [rule $kit m2_via1_enc]}]
}

# Unit checks shared by the MOS procedures: type, fingers, width and length.
# Returns the device's table entry and the finger width.
proc ragcell::mos_unit {kit type w l fingers {polarities {n p}}} {
    set device [device $kit $type]
    if {[dict get $device class] ne "mos"} {
        error "ragcell: -type $type is a [dict get $device class], not a MOS device"
    }
    if {[dict get $device polarity] ni $polarities} {
        error "ragcell: -type $type is a [dict get $device polarity]-channel device; this procedure takes [join $polarities { or }]"
    }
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
    list $device $finger_w
}

# A list of unit counts, one per device or terminal, at least least of them
proc ragcell::need_units {option values what {least 1}} {
    if {[llength $values] < 1} {
        error "ragcell: $option is empty"
    }
    if {[llength $values] < $least} {
        error "ragcell: $option {$values} must give a reference and at least one output"
    }
    foreach count $values {
        if {![string is integer -strict $count]} {
            error "ragcell: $option {$values} holds '$count', which is not an integer"
        }
        if {$count < 1} {
            error "ragcell: $option {$values} holds $count units; every $what needs at least one"
        }
    }
}

proc ragcell::need_flag {option value} {
    if {![string is boolean -strict $value]} {
        error "ragcell: $option must be 0 or 1, got '$value'"
    }
}

# Taps around rows drawn by mos_rows. An NMOS block sits in the substrate,
# which the p-tap guard ring ties to the substrate pin. A PMOS block gets an
# n-well with an n-tap ring on the well pin, and the guard ring outside the
# well. Returns {bbox pins rings}; rings lists {kind rectangle pin} for the
# marks.
proc ragcell::mos_enclose {kit device core guard well substrate} {
    set tap_w [rule $kit tap_width]
    set pins [dict create]
    set rings {}
    set outer $core
    if {[dict get $device polarity] eq "p"} {
        set ntap_inner [grow $core [rule $kit pdiff_ntap_space]]
        set ntap_outer [tap_ring $kit ntap ntapcont $ntap_inner]
        set nwell [grow $ntap_outer [rule $kit ntap_nwell_enc]]
        paint $kit nwell $nwell
        dict set pins $well [ring_pin $kit $well $ntap_inner]
        lappend rings [list ntap $core $well]
        set outer $nwell
        set ptap_inner [grow $ntap_outer [rule $kit well_ptap_space]]
    } else {
        set ptap_inner [grow $core [rule $kit diff_tap_space]]
    }
    if {$guard} {
        set guarded $outer
        set outer [tap_ring $kit ptap ptapcont $ptap_inner]
        dict set pins $substrate [ring_pin $kit $substrate $ptap_inner]
        lappend rings [list ptap $guarded $substrate]
    }
    dict create bbox $outer pins $pins rings $rings
}

# A metal1 pin on the left side of a tap ring whose inner edge is rect.
proc ragcell::ring_pin {kit net inner} {
    set tap_w [rule $kit tap_width]
    set reach [rule $kit ring_pin_reach]
    lassign $inner x0 y0 x1 y1
    set mid [expr {($y0 + $y1) / 2.0}]
    set rect [list [expr {$x0 - $tap_w}] [expr {$mid - $reach}] $x0 [expr {$mid + $reach}]]
    pin $kit m1 $net $rect
    return $rect
}

# Netlist lines of rows drawn by mos_rows: every finger with a contacted
# source and drain of its own, and two dummies a row on the source.
proc ragcell::mos_lines {kit device finger_w l fingers placement gates drains source body {prefix XM}} {
    set model [dict get $device spice]
    set sd [expr {[rule $kit cont_size] + 2 * [rule $kit cont_gate_space]}]
    set junction [format "ad=%.4g as=%.4g pd=%.4g ps=%.4g" [expr {$finger_w * $sd}] [expr {$finger_w * $sd}] \
                      [expr {2 * ($finger_w + $sd)}] [expr {2 * ($finger_w + $sd)}]]
    set counts {}
    foreach row $placement {
        foreach unit $row { dict incr counts $unit }
    }
    set lines {}
    for {set index 0} {$index < [llength $drains]} {incr index} {
        set units [dict get $counts $index]
        for {set finger 1} {$finger <= $units * $fingers} {incr finger} {
            lappend lines [format "%s%d_%d %s %s %s %s %s w=%s l=%s %s" $prefix [expr {$index + 1}] $finger \
                               [lindex $drains $index] [lindex $gates $index] $source $body $model \
                               $finger_w $l $junction]
        }
    }
    for {set dummy 1} {$dummy <= 2 * [llength $placement]} {incr dummy} {
        lappend lines [format "XDUMMY%d %s %s %s %s %s w=%s l=%s %s" $dummy \
                           $source $source $source $body $model $finger_w $l $junction]
    }
    return $lines
}

# Draws the rows of a mirror or pair plan in a new cell, its rings and its
# pins: metal2 at the right end of the first row's buses of pin_nets.
proc ragcell::mos_block {kit plan gates ties pin_nets} {
    dict with plan {}
    new_cell $name
    set bus_rects [mos_rows $kit [dict create device $device finger_w $finger_w l $l fingers $fingers \
                                      placement $placement gates $gates drains $drains \
                                      source $source ties $ties]]
    set core [cell_bbox_um $kit]
    set enclosure [mos_enclose $kit $device $core $guard $well $substrate]

    set bus_w [mos_bus_width $kit]
    set pins [dict get $enclosure pins]
    foreach net $pin_nets {
        lassign [lindex [dict get $bus_rects $net] 0] bx0 by0 bx1 by1
        set rect [list [expr {$bx1 - $bus_w}] $by0 $bx1 $by1]
        pin $kit m2 $net $rect
        dict set pins $net $rect
    }
    dict create name $name bbox [dict get $enclosure bbox] core $core ports $ports pins $pins \
        rings [dict get $enclosure rings] placement $placement
}
