# ragcell::pair: common-centroid differential pair with end dummies.

namespace eval ragcell {
    variable pair_defaults {
        name      !required
        type      nmos5
        w         !required
        l         !required
        units     !required
        pattern   abba
        fingers   2
        guard     1
        gates     {G1 G2}
        drains    {D1 D2}
        source    S
        well      NW
        substrate VSS
    }
}

# Unit placement of the two sides, 0 for A and 1 for B. abba: one row of
# A B B A groups. cross: two rows, A B ... over B A ..., each side on both
# diagonals of every 2 x 2 group.
proc ragcell::pair_placement {pattern units} {
    switch -- $pattern {
        abba {
            return [list [concat {*}[lrepeat [expr {$units / 2}] {0 1 1 0}]]]
        }
        cross {
            set half [expr {$units / 2}]
            return [list [concat {*}[lrepeat $half {0 1}]] [concat {*}[lrepeat $half {1 0}]]]
        }
    }
    error "ragcell: -pattern '$pattern' must be abba or cross"
}

# Checks every parameter and works out the plan; paints nothing.
proc ragcell::pair_plan {kit arguments} {
    variable pair_defaults
    set option [options pair $pair_defaults $arguments]
    dict with option {}

    need_name -name $name
    lassign [mos_unit $kit $type $w $l $fingers] device finger_w
    if {$pattern ni {abba cross}} {
        error "ragcell: -pattern '$pattern' must be abba or cross"
    }
    need_count -units $units 2
    if {$units % 2} {
        error "ragcell: -units $units must be even: each side takes two units of every group of four"
    }
    need_flag -guard $guard
    foreach option_name {-gates -drains} values [list $gates $drains] {
        if {[llength $values] != 2} {
            error "ragcell: $option_name {$values} must name two nets, one for each side"
        }
    }
    set nets [list {*}$gates {*}$drains $source]
    if {[dict get $device polarity] eq "p"} { lappend nets $well }
    lappend nets $substrate
    foreach net $nets { need_name net $net }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "ragcell: the nets {$nets} of -gates, -drains, -source, -well and -substrate must differ"
    }

    dict set option device $device
    dict set option finger_w $finger_w
    dict set option placement [pair_placement $pattern $units]
    dict set option ports $nets
    dict set option body [expr {[dict get $device polarity] eq "p" ? $well : $substrate}]
    return $option
}

proc ragcell::pair {kit args} {
    set plan [pair_plan $kit $args]
    dict with plan {}
    mos_block $kit $plan $gates {} [list {*}$gates {*}$drains $source]
}

# Netlist lines of the same pair, from the same parameters.
proc ragcell::pair_netlist {kit args} {
    set plan [pair_plan $kit $args]
    dict with plan {}
    set lines [mos_lines $kit $device $finger_w $l $fingers $placement $gates $drains $source $body]
    dict create ports $ports lines $lines
}
