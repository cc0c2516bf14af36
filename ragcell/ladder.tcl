# ragcell::ladder: unit-segment resistor ladder with taps and end dummies.

namespace eval ragcell {
    variable ladder_defaults {
        name      !required
        type      xhigh
        w         !required
        l         !required
        segments  !required
        parallel  {}
        taps      {}
        rows      1
        substrate VSS
    }
}

# Checks every parameter and works out the plan; paints nothing.
#
# A section is s groups in series, each of p equal strips in parallel. The
# groups of all sections form one serpentine: group j starts on the side where
# group j-1 ended, so the node between two groups lies on one side of the row.
# Row plan entries are {kind bottom_net top_net} from left to right, with
# physical sides; kind is "unit" or "dummy".
proc ragcell::ladder_plan {kit arguments} {
    variable ladder_defaults
    set option [options ladder $ladder_defaults $arguments]
    dict with option {}

    need_name -name $name
    set device [device $kit $type]
    if {[dict get $device class] ne "resistor"} {
        error "ragcell: -type $type is a [dict get $device class], not a resistor"
    }
    need_number -w $w
    set suffix ""
    foreach {width code} [dict get $device widths] {
        if {abs($w - $width) < 1e-6} { set suffix $code }
    }
    if {$suffix eq ""} {
        error "ragcell: -w $w is not one of the fixed widths of $type\
               ([dict keys [dict get $device widths]])"
    }
    need_number -l $l [dict get $device lmin]
    if {![on_grid $kit $l]} {
        error "ragcell: -l $l must lie on the [dict get $kit grid] um grid"
    }

    if {[llength $segments] < 1} {
        error "ragcell: -segments is empty"
    }
    if {$parallel eq ""} { set parallel [lrepeat [llength $segments] 1] }
    foreach {option_name values} [list -segments $segments -parallel $parallel] {
        foreach count $values {
            if {![string is integer -strict $count]} {
                error "ragcell: $option_name {$values} holds '$count', which is not an integer"
            }
            if {$count < 1} {
                error "ragcell: $option_name {$values} holds $count; every section needs at least one segment"
            }
        }
    }
    if {[llength $parallel] != [llength $segments]} {
        error "ragcell: -parallel {$parallel} must give one count for each of the [llength $segments] sections"
    }

    if {$taps eq ""} {
        for {set index 0} {$index <= [llength $segments]} {incr index} { lappend taps T$index }
    }
    if {[llength $taps] != [llength $segments] + 1} {
        error "ragcell: -taps {$taps} must name [expr {[llength $segments] + 1}] nets, one at each end of every section"
    }
    set nets [list {*}$taps $substrate]
    foreach net $nets {
        need_name net $net
        if {[regexp {^node[0-9]+$} $net]} {
            error "ragcell: net '$net' clashes with the ladder's inner node names"
        }
    }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "ragcell: the nets {$nets} of -taps and -substrate must differ"
    }
    need_count -rows $rows 1
    if {$rows > 2} {
        error "ragcell: -rows $rows: a ladder is drawn in one or two rows"
    }

    # groups in series order, each {strips bottom_node top_node}
    set node_names {}
    set groups {}
    set node 0
    set tap_nodes [list 0]
    foreach count $segments width $parallel {
        for {set group 0} {$group < $count} {incr group} {
            lappend groups [list $width $node [expr {$node + 1}]]
            incr node
        }
        lappend tap_nodes $node
    }
    for {set index 0} {$index <= $node} {incr index} {
        set at [lsearch -exact $tap_nodes $index]
        lappend node_names [expr {$at >= 0 ? [lindex $taps $at] : "node$index"}]
    }

    # split into rows: the first row must end on its top side, which an odd
    # number of groups does, so that the second row (mirrored) starts facing it
    set total [llength $groups]
    set split $total
    if {$rows == 2} {
        if {$total < 2} {
            error "ragcell: -rows 2 needs at least two groups in series, the ladder has $total"
        }
        set strips [lmap group $groups {lindex $group 0}]
        set all [tcl::mathop::+ {*}$strips]
        set best ""
        for {set count 1} {$count < $total} {incr count 2} {
            set first [tcl::mathop::+ {*}[lrange $strips 0 $count-1]]
            set imbalance [expr {abs(2 * $first - $all)}]
            if {$best eq "" || $imbalance < $best} {
                set best $imbalance
                set split $count
            }
        }
    }
    set row_groups [list [lrange $groups 0 $split-1]]
    if {$rows == 2} { lappend row_groups [lreverse [lrange $groups $split end]] }

    set plan_rows {}
    set row 0
    foreach members $row_groups {
        set entries {}
        set index 0
        foreach group $members {
            lassign $group width from to
            set serial [expr {$row == 0 ? $index : $split + [llength $members] - 1 - $index}]
            # even serial (0-based) goes up from its start node
            set bottom [lindex $node_names [expr {$serial % 2 ? $to : $from}]]
            set top [lindex $node_names [expr {$serial % 2 ? $from : $to}]]
            if {$row == 1} { lassign [list $top $bottom] bottom top }
            for {set strip 0} {$strip < $width} {incr strip} {
                lappend entries [list unit $bottom $top]
            }
            incr index
        }
        # dummies take the net of the row's end node beside them
        if {$row == 0} {
            set left [lindex $node_names 0]
            set right [lindex $node_names $split]
        } else {
            set left [lindex $node_names end]
            set right [lindex $node_names $split]
        }
        set entries [list [list dummy $left $left] {*}$entries [list dummy $right $right]]
        lappend plan_rows $entries
        incr row
    }

    # columns, right-aligned so that the rows' linked ends sit in one column
    set columns 0
    foreach entries $plan_rows { set columns [expr {max($columns, [llength $entries])}] }
    set link ""
    if {$rows == 2} {
        set ends {}
        foreach entries $plan_rows {
            set units [lsearch -all -index 0 $entries unit]
            lappend ends [expr {$columns - [llength $entries] + [lindex $units end]}]
        }
        if {[lindex $ends 0] != [lindex $ends 1]} {
            error "ragcell: ladder $name: the rows end in columns $ends and cannot be linked"
        }
        set link [lindex $ends 0]
    }

    dict set option columns $columns
    dict set option link $link
    dict set option exits [ladder_exits $name $taps $plan_rows $columns]
    dict set option parallel $parallel
    dict set option taps $taps
    dict set option device $device
    dict set option model [dict get $device spice]_$suffix
    dict set option body [expr {$l - [dict get $device l_extract]}]
    dict set option node_names $node_names
    dict set option plan_rows $plan_rows
    return $option
}

# Where each tap leaves the ladder: {row column side direction}. A pad on an
# outer side (the first row's bottom, the last row's top) leaves straight
# out; a pad facing the other row leaves across its own row, in a column that
# no other exit of that direction uses. Outer pads are placed first, and they
# cannot clash, since each holds one net.
proc ragcell::ladder_exits {name taps plan_rows columns} {
    set last [expr {[llength $plan_rows] - 1}]
    set choices [dict create]
    foreach tap $taps {
        set outer {}
        set inner {}
        set row 0
        foreach entries $plan_rows {
            set first [expr {$columns - [llength $entries]}]
            set index 0
            foreach entry $entries {
                lassign $entry kind bottom top
                foreach side {bottom top} net [list $bottom $top] {
                    if {$kind ne "unit" || $net ne $tap} continue
                    set place [list $row [expr {$first + $index}] $side]
                    if {($row == 0 && $side eq "bottom") || ($row == $last && $side eq "top")} {
                        lappend outer [list {*}$place [expr {$side eq "bottom" ? "down" : "up"}]]
                    } else {
                        lappend inner [list {*}$place [expr {$row == 0 ? "down" : "up"}]]
                    }
                }
                incr index
            }
            incr row
        }
        dict set choices $tap [expr {[llength $outer] ? [list 0 $outer] : [list 1 $inner]}]
    }

    set used {down {} up {}}
    set exits [dict create]
    foreach pass {0 1} {
        foreach tap $taps {
            lassign [dict get $choices $tap] inner_only candidates
            if {$inner_only != $pass} continue
            set middle [expr {([lindex $candidates 0 1] + [lindex $candidates end 1]) / 2.0}]
            set ranked [lmap candidate $candidates {
                list [expr {abs([lindex $candidate 1] - $middle)}] [lindex $candidate 1] $candidate
            }]
            set chosen ""
            foreach item [lsort -real -index 0 [lsort -integer -index 1 $ranked]] {
                lassign [lindex $item 2] - column - direction
                if {$column ni [dict get $used $direction]} {
                    set chosen [lindex $item 2]
                    break
                }
            }
            if {$chosen eq ""} {
                error "ragcell: tap $tap of ladder $name has no free column to leave by"
            }
            dict lappend used [lindex $chosen 3] [lindex $chosen 1]
            dict set exits $tap $chosen
        }
    }
    return $exits
}

# Layout. Strips run vertically with a contact head at each end; metal1
# joins heads of one net along each side, and every tap leaves on a metal2
# line to the ladder's outer edge, as the plan's exits say.
proc ragcell::ladder {kit args} {
    set plan [ladder_plan $kit $args]
    dict with plan {}

    set head [rule $kit res_head]
    set pitch [expr {$w + [rule $kit res_space]}]
    set row_gap [rule $kit res_space]
    set inset [rule $kit li_cont_enc]
    set m1_enc [rule $kit m1_mcon_enc]
    set via [rule $kit via1_size]
    set exit_w [snap_up $kit [expr {$via + 2 * [rule $kit m2_via1_enc]}]]
    set pin_length [rule $kit pin_length]
    set row_height [expr {$body + 2 * $head}]
    set body_role [dict get $device body]
    set head_role [dict get $device head]

    new_cell $name

    # strips and their head pads; pads are keyed by row, column and side
    set pads [dict create]
    set row 0
    foreach entries $plan_rows {
        set y0 [expr {$row * ($row_height + $row_gap)}]
        set first [expr {$columns - [llength $entries]}]
        set column $first
        foreach entry $entries {
            set x0 [expr {$column * $pitch}]
            set x1 [expr {$x0 + $w}]
            paint $kit $body_role [list $x0 [expr {$y0 + $head}] $x1 [expr {$y0 + $head + $body}]]
            foreach side {bottom top} hy0 [list $y0 [expr {$y0 + $head + $body}]] {
                set head_rect [list $x0 $hy0 $x1 [expr {$hy0 + $head}]]
                paint $kit $head_role $head_rect
                set cut [grow $head_rect -$inset]
                paint $kit mcon $cut
                set pad [grow $cut $m1_enc]
                paint $kit m1 $pad
                dict set pads $row,$column,$side $pad
            }
            incr column
        }
        incr row
    }

    # joins: heads of one net side by side, dummies across their bodies,
    # and the link between the rows
    set row 0
    foreach entries $plan_rows {
        set first [expr {$columns - [llength $entries]}]
        for {set index 0} {$index < [llength $entries]} {incr index} {
            set column [expr {$first + $index}]
            lassign [lindex $entries $index] kind bottom top
            if {$kind eq "dummy"} {
                lassign [dict get $pads $row,$column,bottom] px0 py0 px1 -
                lassign [dict get $pads $row,$column,top] - - - py1
                paint $kit m1 [list $px0 $py0 $px1 $py1]
            }
            if {$index + 1 < [llength $entries]} {
                lassign [lindex $entries $index+1] - next_bottom next_top
                foreach side {bottom top} net [list $bottom $top] next [list $next_bottom $next_top] {
                    if {$net ne $next} continue
                    lassign [dict get $pads $row,$column,$side] px0 py0 - py1
                    lassign [dict get $pads $row,[expr {$column + 1}],$side] - - px1 -
                    paint $kit m1 [list $px0 $py0 $px1 $py1]
                }
            }
        }
        incr row
    }
    if {$link ne ""} {
        lassign [dict get $pads 0,$link,top] px0 py0 px1 -
        lassign [dict get $pads 1,$link,bottom] - - - py1
        paint $kit m1 [list $px0 $py0 $px1 $py1]
    }

    # tap exits
    set bottom_edge [expr {-$pin_length}]
    set top_edge [expr {[llength $plan_rows] * $row_height + ([llength $plan_rows] - 1) * $row_gap + $pin_length}]
    set pins [dict create]
    foreach tap $taps {
        lassign [dict get $exits $tap] exit_row column side direction
        lassign [dict get $pads $exit_row,$column,$side] px0 py0 px1 py1
        set cx [expr {($px0 + $px1) / 2.0}]
        set cy [expr {($py0 + $py1) / 2.0}]
        via1_at $kit $cx $cy
        set half [expr {$exit_w / 2.0}]
        if {$direction eq "down"} {
            paint $kit m2 [list [expr {$cx - $half}] $bottom_edge [expr {$cx + $half}] $cy]
            set pin_rect [list [expr {$cx - $half}] $bottom_edge [expr {$cx + $half}] [expr {$bottom_edge + $pin_length}]]
        } else {
            paint $kit m2 [list [expr {$cx - $half}] $cy [expr {$cx + $half}] $top_edge]
            set pin_rect [list [expr {$cx - $half}] [expr {$top_edge - $pin_length}] [expr {$cx + $half}] $top_edge]
        }
        pin $kit m2 $tap $pin_rect
        dict set pins $tap [list $pin_rect $direction]
    }

    set bbox [cell_bbox_um $kit]
    return [dict create name $name bbox $bbox ports [list {*}$taps $substrate] pins $pins]
}

# Netlist lines of the same ladder, from the same parameters.
proc ragcell::ladder_netlist {kit args} {
    set plan [ladder_plan $kit $args]
    dict with plan {}
    set lines {}
    set unit 0
    set dummy 0
    foreach entries $plan_rows {
        foreach entry $entries {
            lassign $entry kind bottom top
            if {$kind eq "unit"} {
                set label XR[incr unit]
            } else {
                set label XRDUMMY[incr dummy]
            }
            lappend lines [format "%s %s %s %s %s l=%s" $label $top $bottom $substrate $model $l]
        }
    }
    return [dict create ports [list {*}$taps $substrate] lines $lines]
}
