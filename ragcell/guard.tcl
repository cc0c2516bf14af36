# ragcell::guard: tap ring around a region, on a pin of its own.

namespace eval ragcell {
    variable guard_defaults {
        around  !required
        kind    ptap
        space   {}
        pin     VSS
    }
}

proc ragcell::guard_plan {kit arguments} {
    variable guard_defaults
    set option [options guard $guard_defaults $arguments]
    dict with option {}
    if {[llength $around] != 4} {
        error "ragcell: -around {$around} must be a rectangle {x0 y0 x1 y1}"
    }
    foreach value $around { need_number -around $value }
    lassign $around x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "ragcell: -around {$around} is empty or reversed"
    }
    if {$kind ni {ptap ntap}} {
        error "ragcell: -kind '$kind' must be ptap or ntap"
    }
    if {$space eq ""} {
        set space [rule $kit guard_space]
        dict set option space $space
    }
    need_number -space $space [rule $kit tap_nwell_space]
    need_name -pin $pin
    return $option
}

# Draws into the edit cell. Returns the outer edge of everything it drew.
proc ragcell::guard {kit args} {
    set plan [guard_plan $kit $args]
    dict with plan {}
    set tap_w [rule $kit tap_width]
    set inner [grow [lmap value $around {snap $kit $value}] [snap $kit $space]]
    if {$kind eq "ptap"} {
        set outer [tap_ring $kit ptap ptapcont $inner]
    } else {
        set enclosure [rule $kit ntap_nwell_enc]
        set outer [tap_ring $kit ntap ntapcont $inner]
        set well_inner [grow $inner [expr {-$enclosure}]]
        paint_ring $kit nwell $well_inner [expr {$tap_w + 2 * $enclosure}]
        set outer [grow $outer $enclosure]
    }
    ring_pin $kit $pin $inner
    return $outer
}
