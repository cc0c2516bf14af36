# ragcell core: kit tables, grid snapping, painting, contacts and pins.
# Runs inside Magic; the table lookups and parameter checks also run in tclsh.

namespace eval ragcell {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]
    variable kits [dict create]
    namespace export kit
}

proc ragcell::kit_define {name body} {
    variable kits
    dict set kits $name $body
}

proc ragcell::kit {name} {
    variable kits
    variable home
    if {![dict exists $kits $name]} {
        set path [file join $home kit $name.tcl]
        if {![regexp {^[a-z0-9_]+$} $name] || ![file exists $path]} {
            error "ragcell: unknown kit '$name'"
        }
        source $path
    }
    set table [dict get $kits $name]
    dict set table name $name
    return $table
}

# Table lookups

proc ragcell::layer {kit role} {
    if {![dict exists $kit layer $role]} {
        error "ragcell: kit [dict get $kit name] has no layer '$role'"
    }
    dict get $kit layer $role
}

proc ragcell::rule {kit name} {
    if {![dict exists $kit rule $name]} {
        error "ragcell: kit [dict get $kit name] has no rule '$name'"
    }
    dict get $kit rule $name
}

proc ragcell::device {kit type} {
    if {![dict exists $kit device $type]} {
        set known [dict keys [dict get $kit device]]
        error "ragcell: unknown device type '$type' for kit [dict get $kit name] (known: $known)"
    }
    dict get $kit device $type
}

# Grid

proc ragcell::grid_count {kit value} {
    expr {round(double($value) / [dict get $kit grid])}
}

proc ragcell::snap {kit value} {
    set grid [dict get $kit grid]
    expr {[grid_count $kit $value] * $grid}
}

proc ragcell::snap_up {kit value} {
    set grid [dict get $kit grid]
    expr {ceil(double($value) / $grid - 1e-6) * $grid}
}

proc ragcell::on_grid {kit value} {
    set grid [dict get $kit grid]
    expr {abs($value / $grid - round($value / $grid)) < 1e-6}
}

# Parameter checks: each raises an error that names the parameter.

proc ragcell::need_number {option value {min ""}} {
    if {![string is double -strict $value]} {
        error "ragcell: $option must be a number, got '$value'"
    }
    if {$min ne "" && $value < $min} {
        error "ragcell: $option = $value is below the minimum $min"
    }
}

proc ragcell::need_count {option value {min 1}} {
    if {![string is integer -strict $value]} {
        error "ragcell: $option must be an integer, got '$value'"
    }
    if {$value < $min} {
        error "ragcell: $option = $value is below $min"
    }
}

proc ragcell::need_name {option value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "ragcell: $option '$value' is not a valid name"
    }
}

# Reads -option value pairs against a dict of defaults; unknown options fail.
proc ragcell::options {proc defaults arguments} {
    if {[llength $arguments] % 2} {
        error "ragcell: $proc: options must come in pairs, got '$arguments'"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            error "ragcell: $proc: unknown option '$key' (known: [lmap k [dict keys $defaults] {string cat - $k}])"
        }
        dict set result $name $value
    }
    dict for {name value} $result {
        if {$value eq "!required"} {
            error "ragcell: $proc: option -$name is required"
        }
    }
    return $result
}

# Painting, in um on the kit's grid

proc ragcell::um {kit value} {
    format %.4fum [snap $kit $value]
}

# Magic rescales its internal grid as finer coordinates appear, so boxes are
# given in um and Magic converts them.
proc ragcell::box_um {kit rect} {
    lassign $rect x0 y0 x1 y1
    set xa [snap $kit [expr {min($x0, $x1)}]]
    set xb [snap $kit [expr {max($x0, $x1)}]]
    set ya [snap $kit [expr {min($y0, $y1)}]]
    set yb [snap $kit [expr {max($y0, $y1)}]]
    if {abs($xa - $xb) < 1e-6 || abs($ya - $yb) < 1e-6} {
        error "ragcell: empty rectangle $rect"
    }
    box values [um $kit $xa] [um $kit $ya] [um $kit $xb] [um $kit $yb]
}

proc ragcell::paint {kit role rect} {
    box_um $kit $rect
    magic::paint [layer $kit $role]
}

proc ragcell::paint_type {kit type rect} {
    box_um $kit $rect
    magic::paint $type
}

# Rectangle helpers: {x0 y0 x1 y1}

proc ragcell::grow {rect by {by_y ""}} {
    if {$by_y eq ""} { set by_y $by }
    lassign $rect x0 y0 x1 y1
    list [expr {$x0 - $by}] [expr {$y0 - $by_y}] [expr {$x1 + $by}] [expr {$y1 + $by_y}]
}

# Four sides of a ring of the given width whose inner edge is rect.
proc ragcell::ring_sides {rect width} {
    lassign $rect x0 y0 x1 y1
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    list [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
         [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]
}

proc ragcell::paint_ring {kit role rect width} {
    foreach side [ring_sides $rect $width] {
        paint $kit $role $side
    }
}

# Contacts. Magic draws a contact type over an area and makes the cut array in
# it at GDS output. A licon or mcon area is the cut region itself; a via1 area
# is the cut with its enclosure, 0.26 um across at the least.

# Via1 with its metal1 and metal2 enclosures.
proc ragcell::via1 {kit rect} {
    paint $kit m1 [grow $rect [rule $kit m1_via1_enc]]
    paint $kit m2 [grow $rect [rule $kit m2_via1_enc]]
    paint $kit via1 $rect
}

# Square via1 of the kit's drawn size centred on a point.
proc ragcell::via1_at {kit x y} {
    set half [expr {[rule $kit via1_size] / 2.0}]
    via1 $kit [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Via2 with its metal2 and metal3 enclosures, centred on a point. The metal2
# enclosure is the larger one-direction value on every side.
proc ragcell::via2_at {kit x y} {
    set half [expr {[rule $kit via2_size] / 2.0}]
    set rect [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    paint $kit m2 [grow $rect [rule $kit m2_via2_enc]]
    paint $kit m3 [grow $rect [rule $kit m3_via2_enc]]
    paint $kit via2 $rect
}

# A net name on metal in the edit cell, without a port.
proc ragcell::net_label {kit role name rect} {
    paint $kit $role $rect
    box_um $kit $rect
    label $name c [layer $kit $role]
}

# A pin: metal, label and port in the edit cell.
proc ragcell::pin {kit role name rect} {
    paint $kit $role $rect
    box_um $kit $rect
    label $name c [layer $kit $role]
    port make
}

proc ragcell::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "ragcell: cell '$name' already exists"
    }
    load $name -silent
    return $name
}

# Tap ring whose tap diffusion has inner edge rect: contacts along its middle,
# local interconnect and metal1 over them. Returns the outer edge of the tap.
proc ragcell::tap_ring {kit tap_role cont_role inner} {
    set tap_w [rule $kit tap_width]
    set cont [rule $kit cont_size]
    set li_enc [rule $kit li_cont_enc]
    set m1_enc [rule $kit m1_mcon_enc]
    paint_ring $kit $tap_role $inner $tap_w
    set cont_inner [grow $inner [expr {($tap_w - $cont) / 2.0}]]
    paint_ring $kit li [grow $cont_inner -$li_enc] [expr {$cont + 2 * $li_enc}]
    # contacts stop short of the corners, where the tap could not enclose them
    lassign $inner x0 y0 x1 y1
    lassign [ring_sides $cont_inner $cont] bottom top left right
    set clear [rule $kit mcon_space]
    foreach side [list $bottom $top] {
        lassign $side - sy0 - sy1
        set segment [list [expr {$x0 + $clear}] $sy0 [expr {$x1 - $clear}] $sy1]
        paint $kit $cont_role $segment
        paint $kit mcon $segment
    }
    foreach side [list $left $right] {
        lassign $side sx0 - sx1 -
        paint $kit $cont_role [list $sx0 $y0 $sx1 $y1]
        paint $kit mcon [list $sx0 $y0 $sx1 $y1]
    }
    paint_ring $kit m1 [grow $cont_inner -$m1_enc] [expr {$cont + 2 * $m1_enc}]
    return [grow $inner $tap_w]
}

proc ragcell::cell_bbox_um {kit} {
    select top cell
    set values [box values]
    set unit [cif scale out]
    select clear
    lmap value $values {snap $kit [expr {$value * $unit}]}
}

package provide ragcell $ragcell::version
