# ragcell::mirror: NMOS or PMOS current mirror, interdigitated, with end dummies.

namespace eval ragcell {
    variable mirror_defaults {
        name      !required
        type      nmos5
        w         !required
        l         !required
        ratio     !required
        fingers   2
        rows      1
        diode     1
        guard     1
        gate      G
        source    S
        well      NW
        substrate VSS
        drains    {}
    }
}

# Checks every parameter and works out the plan; paints nothing. The first
# device of the ratio is the reference: with -diode 1 its drain is the gate.
proc ragcell::mirror_plan {kit arguments} {
    variable mirror_defaults
    set option [options mirror $mirror_defaults $arguments]
    dict with option {}

    need_name -name $name
    lassign [mos_unit $kit $type $w $l $fingers] device finger_w
    need_units -ratio $ratio device 2
    need_count -rows $rows 1
    need_flag -diode $diode
    need_flag -guard $guard
    if {$drains eq ""} {
        for {set index 1} {$index <= [llength $ratio]} {incr index} { lappend drains D$index }
    }
    if {[llength $drains] != [llength $ratio]} {
        error "ragcell: -drains {$drains} must name one net for each of the [llength $ratio] devices"
    }

    # pins: the gate is the reference drain when diode connected
    set nets [list {*}[expr {$diode ? {} : [list $gate]}] {*}$drains $source]
    if {[dict get $device polarity] eq "p"} { lappend nets $well }
    lappend nets $substrate
    foreach net $nets { need_name net $net }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "ragcell: the nets {$nets} of -gate, -drains, -source, -well and -substrate must differ"
    }
    # the diode's gate bus carries an inner name of its own until it is tied
    set gate_net [expr {$diode ? "${name}_gate" : $gate}]
    if {$diode && $gate_net in $nets} {
        error "ragcell: net '$gate_net' clashes with the mirror's inner gate name"
    }
    if {[catch {centroid_placement $ratio $rows} placement]} {
        error "ragcell: -ratio {$ratio} in -rows $rows: [string range $placement 9 end]"
    }

    dict set option drains $drains
    dict set option device $device
    dict set option finger_w $finger_w
    dict set option placement $placement
    dict set option gate_net $gate_net
    dict set option ports $nets
    dict set option body [expr {[dict get $device polarity] eq "p" ? $well : $substrate}]
    return $option
}

proc ragcell::mirror {kit args} {
    set plan [mirror_plan $kit $args]
    dict with plan {}
    set ties [expr {$diode ? [list [list $gate_net [lindex $drains 0]]] : {}}]
    set pin_nets [list {*}[expr {$diode ? {} : [list $gate]}] {*}$drains $source]
    mos_block $kit $plan [lrepeat [llength $ratio] $gate_net] $ties $pin_nets
}

# Netlist lines of the same mirror, from the same parameters.
proc ragcell::mirror_netlist {kit args} {
    set plan [mirror_plan $kit $args]
    dict with plan {}
    set gate [expr {$diode ? [lindex $drains 0] : $gate}]
    set gates [lrepeat [llength $ratio] $gate]
    set lines [mos_lines $kit $device $finger_w $l $fingers $placement $gates $drains $source $body]
    dict create ports $ports lines $lines
}
