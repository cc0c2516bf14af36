# ragcell::caps: MIM unit array, common-centroid, in a ring of dummy units.

namespace eval ragcell {
    variable caps_defaults {
        name      !required
        w         !required
        l         !required
        counts    !required
        nets      {}
        common    COM
        bottom    terminals
        rows      1
        substrate VSS
    }
}

# Checks every parameter and works out the plan; paints nothing.
#
# Sites are the units and the dummy ring, rows from the bottom, each entry
# {kind terminal bottom_net top_net}; kind is "unit" or "dummy", terminal the
# index into -counts (-1 for a dummy). Slots are the metal2 buses under each
# column, the substrate's first.
proc ragcell::caps_plan {kit arguments} {
    variable caps_defaults
    set option [options caps $caps_defaults $arguments]
    dict with option {}

    need_name -name $name
    set largest [rule $kit mim_size_max]
    foreach {option_name value} [list -w $w -l $l] {
        need_number $option_name $value [rule $kit mim_width]
        if {$value > $largest} {
            error "ragcell: $option_name = $value is above the kit's largest MIM side $largest"
        }
        if {![on_grid $kit $value]} {
            error "ragcell: $option_name $value must lie on the [dict get $kit grid] um grid"
        }
    }

    need_units -counts $counts terminal
    if {$nets eq ""} {
        for {set index 1} {$index <= [llength $counts]} {incr index} { lappend nets C$index }
    }
    if {[llength $nets] != [llength $counts]} {
        error "ragcell: -nets {$nets} must name one net for each of the [llength $counts] terminals"
    }
    foreach net $nets { need_name -nets $net }
    need_name -common $common
    need_name -substrate $substrate
    if {$bottom ni {terminals common}} {
        error "ragcell: -bottom '$bottom' must be terminals or common"
    }
    if {$bottom eq "common" && [llength $counts] > 1} {
        error "ragcell: -bottom common takes one terminal, and -counts {$counts} has [llength $counts];\
               several terminals on the top plate would need routing above metal4"
    }
    set distinct [list {*}$nets $common]
    if {$common ne $substrate || $bottom ne "common"} { lappend distinct $substrate }
    if {[llength [lsort -unique $distinct]] != [llength $distinct]} {
        error "ragcell: the nets {$distinct} of -nets, -common and -substrate must differ\
               (-common may be -substrate only with -bottom common)"
    }

    need_count -rows $rows 1
    set total [tcl::mathop::+ {*}$counts]
    if {$total % $rows} {
        error "ragcell: -rows $rows does not divide the $total units of -counts {$counts}"
    }
    set odd 0
    foreach count $counts { incr odd [expr {$count % 2}] }
    if {$odd != $total % 2} {
        error "ragcell: -counts {$counts} cannot be placed common-centroid:\
               $odd terminal(s) with an odd unit count and [expr {$total % 2}] centre site(s)"
    }
    set placement [centroid_placement $counts $rows]
    set columns [expr {$total / $rows}]

    # sites, with the ring of dummies round the units
    set site_rows [expr {$rows + 2}]
    set site_columns [expr {$columns + 2}]
    set sites {}
    for {set row 0} {$row < $site_rows} {incr row} {
        set entries {}
        for {set column 0} {$column < $site_columns} {incr column} {
            if {$row == 0 || $column == 0 || $row == $site_rows - 1 || $column == $site_columns - 1} {
                lappend entries [list dummy -1 $substrate $substrate]
                continue
            }
            set terminal [lindex $placement $row-1 $column-1]
            if {$bottom eq "terminals"} {
                lappend entries [list unit $terminal [lindex $nets $terminal] $common]
            } else {
                lappend entries [list unit $terminal $common [lindex $nets 0]]
            }
        }
        lappend sites $entries
    }

    # metal2 bus slots under each column
    set bottom_nets [expr {$bottom eq "terminals" ? $nets : [list $common]}]
    set trunk_nets [lsearch -all -inline -not -exact $bottom_nets $substrate]
    set slots {}
    for {set column 0} {$column < $site_columns} {incr column} {
        set present [lmap entries $sites {lindex $entries $column 2}]
        set names [list $substrate]
        foreach net $trunk_nets {
            if {$net in $present} { lappend names $net }
        }
        lappend slots $names
    }
    set bus_w [snap_up $kit [expr {[rule $kit via2_size] + 2 * [rule $kit m2_via2_enc]}]]
    set bus_pitch [expr {$bus_w + [rule $kit m2_space]}]
    set most [tcl::mathfunc::max {*}[lmap names $slots {llength $names}]]
    set room [expr {$w - [rule $kit mim_cont_enc] - [rule $kit via3_size]}]
    if {$most * $bus_pitch > $room + 1e-9} {
        error "ragcell: -w $w is too narrow for the $most metal2 buses that run under one column\
               ([format %.3f [expr {$most * $bus_pitch}]] um, [format %.3f $room] um free)"
    }

    # spacings: the bottom plate's lower margin holds the via2 (and a dummy's
    # via3), and every plate keeps capm.11 from its neighbours' MIMs
    set margin [expr {max([rule $kit mim_via2_space] + [rule $kit via2_size] + [rule $kit m3_via2_enc],
                          [rule $kit mim_via3_space] + [rule $kit via3_size] + [rule $kit m3_via3_enc])}]
    set gap_x [expr {max([rule $kit mim_space], [rule $kit m3_mim_enc] + [rule $kit mim_m3_space])}]
    set gap_y [expr {max($gap_x, $margin + [rule $kit mim_m3_space])}]
    set top_inset [expr {[rule $kit mim_cont_enc] - [rule $kit m4_mimcont_enc]}]
    set strap_w [snap $kit [expr {$gap_x + 2 * $top_inset - 2 * [rule $kit m4_wide_space]}]]
    if {$strap_w < [rule $kit m4_width]} {
        error "ragcell: kit [dict get $kit name]: a column gap of $gap_x um leaves no room for the top plate's metal4 strap"
    }

    set top_net [expr {$bottom eq "terminals" ? $common : [lindex $nets 0]}]
    set ports [list {*}$nets $common]
    if {$substrate ne $common} { lappend ports $substrate }

    dict set option nets $nets
    dict set option placement $placement
    dict set option columns $columns
    dict set option sites $sites
    dict set option slots $slots
    dict set option bottom_nets $bottom_nets
    dict set option trunk_nets $trunk_nets
    dict set option top_net $top_net
    dict set option ports $ports
    dict set option margin [snap_up $kit $margin]
    dict set option gap_x [snap_up $kit $gap_x]
    dict set option gap_y [snap_up $kit $gap_y]
    dict set option top_inset $top_inset
    dict set option bus_w $bus_w
    dict set option bus_pitch $bus_pitch
    dict set option strap_w $strap_w
    dict set option model [dict get [device $kit mim] spice]
    return $option
}

# Layout. Every unit is the same: its metal3 bottom plate reaches far enough
# below the MIM to hold one via2 onto the metal2 bus of its net, and its top
# plate is metal4 over the MIM contact. The units' top plates join in one
# metal4 sheet that leaves by a strap between two dummies of the top row.
# Bottom-plate buses run down to one metal1 trunk per net below the array.
#
# Each dummy has its top plate dropped by a via3 onto its own bottom plate,
# and the bottom plate on the substrate ring. A dummy is then a shorted MIM
# on the substrate: it couples to no terminal and to the common net through
# fringe only, and it puts none of its plate on the terminals or the common
# net, where it would add bottom-plate load (on G of the bootstrap capacitor
# that would be a divider against C).
proc ragcell::caps {kit args} {
    set plan [caps_plan $kit $args]
    dict with plan {}

    set m3_enc [rule $kit m3_mim_enc]
    set cont_enc [rule $kit mim_cont_enc]
    set via2 [rule $kit via2_size]
    set via3 [rule $kit via3_size]
    set via3_enc [rule $kit m4_via3_enc]
    set pin_length [rule $kit pin_length]
    set trunk_w [snap_up $kit [expr {[rule $kit via1_size] + 2 * [rule $kit m1_via1_enc]}]]
    set trunk_pitch [expr {$trunk_w + [rule $kit m1_space]}]
    set pitch_x [expr {$w + $gap_x}]
    set pitch_y [expr {$l + $gap_y}]
    set site_rows [llength $sites]
    set site_columns [llength [lindex $sites 0]]
    set half_bus [expr {$bus_w / 2.0}]
    set via2_y [expr {-[rule $kit mim_via2_space] - $via2 / 2.0}]

    new_cell $name

    # units and dummies
    set taps [dict create]
    for {set row 0} {$row < $site_rows} {incr row} {
        for {set column 0} {$column < $site_columns} {incr column} {
            lassign [lindex $sites $row $column] kind - bottom_net
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set mim [list $x $y [expr {$x + $w}] [expr {$y + $l}]]
            paint $kit m3 [list [expr {$x - $m3_enc}] [expr {$y - $margin}] \
                               [expr {$x + $w + $m3_enc}] [expr {$y + $l + $m3_enc}]]
            paint $kit mim $mim
            paint $kit mimcont [grow $mim -$cont_enc]
            paint $kit m4 [grow $mim -$top_inset]

            set slot [lsearch -exact [lindex $slots $column] $bottom_net]
            via2_at $kit [expr {$x + $half_bus + $slot * $bus_pitch}] [expr {$y + $via2_y}]
            dict lappend taps $column,$bottom_net [expr {$y + $via2_y}]

            if {$kind eq "dummy"} {
                set vx1 [expr {$x + $w - $top_inset - $via3_enc}]
                set vy1 [expr {$y - [rule $kit mim_via3_space]}]
                set cut [list [expr {$vx1 - $via3}] [expr {$vy1 - $via3}] $vx1 $vy1]
                paint $kit via3 $cut
                lassign [grow $cut $via3_enc] mx0 my0 mx1 -
                paint $kit m4 [list $mx0 $my0 $mx1 [expr {$y + $top_inset + $via3}]]
            }
        }
    }

    # a bottom side of one net is one metal3 sheet, reached by a single bus
    if {[llength $bottom_nets] == 1} {
        paint $kit m3 [list [expr {$pitch_x - $m3_enc}] [expr {$pitch_y - $margin}] \
                           [expr {$columns * $pitch_x + $w + $m3_enc}] \
                           [expr {($site_rows - 2) * $pitch_y + $l + $m3_enc}]]
    }

    # top plates: one sheet over the units, out by a strap to the top edge
    set sheet [list [expr {$pitch_x + $top_inset}] [expr {$pitch_y + $top_inset}] \
                   [expr {$columns * $pitch_x + $w - $top_inset}] \
                   [expr {($site_rows - 2) * $pitch_y + $l - $top_inset}]]
    paint $kit m4 $sheet
    set gap [expr {$columns / 2}]
    set strap_x0 [expr {$gap * $pitch_x + $w + ($gap_x - $strap_w) / 2.0}]
    set strap_x1 [expr {$strap_x0 + $strap_w}]
    set strap_y0 [expr {[lindex $sheet 3] - $strap_w}]
    set top_edge [expr {($site_rows - 1) * $pitch_y + $l + $m3_enc + $pin_length}]
    paint $kit m4 [list $strap_x0 $strap_y0 $strap_x1 $top_edge]
    if {$gap == 0} {
        # one column of units: the strap stands beside the sheet
        paint $kit m4 [list $strap_x0 $strap_y0 [lindex $sheet 0] [lindex $sheet 3]]
    }
    set pins [dict create]
    set pin_rect [list $strap_x0 [expr {$top_edge - $pin_length}] $strap_x1 $top_edge]
    pin $kit m4 $top_net $pin_rect
    dict set pins $top_net $pin_rect

    # bottom plates: buses down to the trunks, each net's first bus on to its
    # pin. A merged sheet needs one bus only, from its middle column's lowest
    # unit, since every metal2 edge adds fringe to the substrate.
    set merged [expr {[llength $bottom_nets] == 1}]
    set trunked [expr {$merged ? {} : $trunk_nets}]
    set exit_column [expr {1 + ($columns - 1) / 2}]
    set trunk_y [dict create]
    set y [expr {-$margin - [rule $kit m1_space] - $trunk_w / 2.0}]
    foreach net $trunked {
        dict set trunk_y $net $y
        set y [expr {$y - $trunk_pitch}]
    }
    set bottom_edge [expr {[llength $trunked] ? $y + $trunk_pitch - $trunk_w / 2.0 - $pin_length
                                               : -$margin - $pin_length}]
    set spans [dict create]
    for {set column 0} {$column < $site_columns} {incr column} {
        set slot 0
        foreach net [lindex $slots $column] {
            set bx [expr {$column * $pitch_x + $half_bus + $slot * $bus_pitch}]
            incr slot
            if {$net ni $trunk_nets || ($merged && $column != $exit_column)} continue
            set ys [dict get $taps $column,$net]
            if {$merged} {
                set high [expr {[tcl::mathfunc::min {*}$ys] + $half_bus}]
            } else {
                set high [expr {[tcl::mathfunc::max {*}$ys] + $half_bus}]
                set ty [dict get $trunk_y $net]
                via1_at $kit $bx $ty
                dict lappend spans $net $bx
            }
            if {[dict exists $pins $net]} {
                set low $ty
            } else {
                set low $bottom_edge
                set pin_rect [list [expr {$bx - $half_bus}] $bottom_edge [expr {$bx + $half_bus}] \
                                  [expr {$bottom_edge + $pin_length}]]
                pin $kit m2 $net $pin_rect
                dict set pins $net $pin_rect
            }
            paint $kit m2 [list [expr {$bx - $half_bus}] $low [expr {$bx + $half_bus}] $high]
        }
    }
    dict for {net xs} $spans {
        set ty [dict get $trunk_y $net]
        set half [expr {$trunk_w / 2.0}]
        paint $kit m1 [list [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$ty - $half}] \
                           [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$ty + $half}]]
    }

    # substrate ring, and the substrate plates dropped onto it
    set inside [cell_bbox_um $kit]
    set space [dict get [guard_plan $kit [list -around $inside -pin $substrate]] space]
    guard $kit -around $inside -pin $substrate
    lassign [grow $inside [expr {$space + [rule $kit tap_width] / 2.0}]] - ring_y0 - ring_y1
    for {set column 0} {$column < $site_columns} {incr column} {
        set bx [expr {$column * $pitch_x + $half_bus}]
        set ys [dict get $taps $column,$substrate]
        if {[llength $ys] == $site_rows} {
            paint $kit m2 [list [expr {$bx - $half_bus}] $ring_y0 [expr {$bx + $half_bus}] $ring_y1]
        } else {
            # only the end dummies: keep the substrate bus from under the units
            set low [expr {[tcl::mathfunc::min {*}$ys] + $half_bus}]
            set high [expr {[tcl::mathfunc::max {*}$ys] - $half_bus}]
            paint $kit m2 [list [expr {$bx - $half_bus}] $ring_y0 [expr {$bx + $half_bus}] $low]
            paint $kit m2 [list [expr {$bx - $half_bus}] $high [expr {$bx + $half_bus}] $ring_y1]
        }
        via1_at $kit $bx $ring_y0
        via1_at $kit $bx $ring_y1
    }

    set bbox [cell_bbox_um $kit]
    return [dict create name $name bbox $bbox inside $inside ports $ports pins $pins placement $placement \
                rings [list [list ptap $inside $substrate]]]
}

# Netlist lines of the same array, from the same parameters. The MIM's top
# plate comes first.
proc ragcell::caps_netlist {kit args} {
    set plan [caps_plan $kit $args]
    dict with plan {}
    set lines {}
    set index 1
    foreach net $nets count $counts {
        if {$bottom eq "terminals"} {
            lassign [list $common $net] top plate
        } else {
            lassign [list $net $common] top plate
        }
        for {set unit 1} {$unit <= $count} {incr unit} {
            lappend lines [format "XC%d_%d %s %s %s w=%s l=%s" $index $unit $top $plate $model $w $l]
        }
        incr index
    }
    set dummies [expr {[llength $sites] * [llength [lindex $sites 0]] - [tcl::mathop::+ {*}$counts]}]
    for {set dummy 1} {$dummy <= $dummies} {incr dummy} {
        lappend lines [format "XCDUMMY%d %s %s %s w=%s l=%s" $dummy $substrate $substrate $model $w $l]
    }
    return [dict create ports $ports lines $lines]
}
