# DC path of the converter: the MN1:MN2 array and the R3/R2/R1 ladder, guarded.
# Sourced by the kit recipes under cells/; all lengths come from the kit table.
#
#   IN -- R3 -- n2 -- R2 -- n1 -- R1 -- A
#   MN1: drain and gate on n1, MN2: drain on n2, gate on n1; sources and
#   isolated well on A

namespace eval iv {}

# Draws NAME with subcells NAME_mn (array) and NAME_r (ladder) and returns the
# netlist: a list of {subcircuit ports lines} with the top cell last.
proc iv::dcpath {kit name array_args ladder_args} {
    set array_name ${name}_mn
    set ladder_name ${name}_r
    set ladder_args [list {*}$ladder_args -taps {IN n2 n1 A}]

    # the routing below assumes these ports and tap directions; check before drawing
    set mn_netlist [ragcell::array_netlist $kit -name $array_name {*}$array_args]
    set r_netlist [ragcell::ladder_netlist $kit -name $ladder_name {*}$ladder_args]
    if {[dict get $mn_netlist ports] ne {G D1 D2 A NW}} {
        error "dcpath: the array must have the ports G D1 D2 A NW, not [dict get $mn_netlist ports]"
    }
    dict for {tap exit} [dict get [ragcell::ladder_plan $kit [list -name $ladder_name {*}$ladder_args]] exits] {
        set wanted [expr {$tap eq "A" ? "up" : "down"}]
        if {[lindex $exit 3] ne $wanted} {
            error "dcpath: ladder tap $tap leaves [lindex $exit 3], and the routing needs it $wanted"
        }
    }

    set mn [ragcell::array $kit -name $array_name {*}$array_args]
    set r [ragcell::ladder $kit -name $ladder_name {*}$ladder_args]

    set via [ragcell::rule $kit via2_size]
    set wire [ragcell::snap_up $kit [expr {max([ragcell::rule $kit m3_width], $via + 2 * [ragcell::rule $kit m3_via2_enc])}]]
    set track_pitch [expr {$wire + [ragcell::rule $kit m3_space]}]
    set exit_w [ragcell::snap_up $kit [expr {$via + 2 * [ragcell::rule $kit m2_via2_enc]}]]
    set clear [ragcell::rule $kit res_diff_space]

    # array at its own origin, then three trunks (A, n2, n1), then the ladder
    lassign [dict get $mn bbox] ax0 ay0 ax1 ay1
    lassign [dict get $r bbox] lx0 ly0 lx1 ly1
    set trunks [dict create]
    set x [expr {$ax1 + $clear + $wire / 2.0}]
    foreach net {A n2 n1} {
        dict set trunks $net [ragcell::snap $kit $x]
        set x [expr {$x + $track_pitch}]
    }
    set dx [ragcell::snap $kit [expr {$x - $track_pitch + $wire / 2.0 + $clear - $lx0}]]
    set dy [ragcell::snap $kit [expr {$ay0 - $ly0}]]

    ragcell::new_cell $name
    box values 0 0 0 0
    getcell $array_name child 0 0 parent 0 0
    getcell $ladder_name child 0 0 parent [ragcell::um $kit $dx] [ragcell::um $kit $dy]

    # tracks below both blocks (IN, n2, n1 from the bottom) and one above for A
    set floor [expr {min($ay0, $ly0 + $dy) - $clear - $wire / 2.0}]
    set tracks [dict create]
    foreach net {n1 n2 IN} {
        dict set tracks $net [ragcell::snap $kit $floor]
        set floor [expr {$floor - $track_pitch}]
    }
    dict set tracks A [ragcell::snap $kit [expr {max($ay1, $ly1 + $dy) + $clear + $wire / 2.0}]]
    set right [expr {$lx1 + $dx + $clear}]

    # ladder exits down or up to their tracks
    set ends [dict create]
    dict for {tap pin} [dict get $r pins] {
        lassign $pin rect direction
        lassign $rect px0 py0 px1 py1
        set cx [expr {($px0 + $px1) / 2.0 + $dx}]
        set ty [dict get $tracks $tap]
        set from [expr {$direction eq "down" ? $py0 + $dy : $py1 + $dy}]
        ragcell::paint $kit m2 [list [expr {$cx - $exit_w / 2.0}] $from [expr {$cx + $exit_w / 2.0}] $ty]
        ragcell::via2_at $kit $cx $ty
        dict set ends $tap $cx
    }

    # array buses run on in metal2 to their trunks
    set spans [dict create]
    foreach {pin net} {G n1 D1 n1 D2 n2 A A} {
        lassign [dict get [dict get $mn pins] $pin] px0 py0 px1 py1
        set cy [expr {($py0 + $py1) / 2.0}]
        set tx [dict get $trunks $net]
        ragcell::paint $kit m2 [list $px0 $py0 $tx $py1]
        ragcell::via2_at $kit $tx $cy
        dict lappend spans $net $cy
    }

    # metal3 trunks, each turning into its track; the trunk nearer the
    # ladder takes the track nearer the ladder, so no two cross
    foreach net {A n2 n1} {
        set tx [dict get $trunks $net]
        set ty [dict get $tracks $net]
        set ys [list {*}[dict get $spans $net] $ty]
        set half [expr {$wire / 2.0}]
        ragcell::paint $kit m3 [list [expr {$tx - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
                                    [expr {$tx + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]]
        ragcell::paint $kit m3 [list [expr {$tx - $half}] [expr {$ty - $half}] \
                                    [expr {[dict get $ends $net] + $half}] [expr {$ty + $half}]]
    }
    set ty [dict get $tracks IN]
    ragcell::paint $kit m3 [list [expr {[dict get $ends IN] - $wire / 2.0}] [expr {$ty - $wire / 2.0}] $right [expr {$ty + $wire / 2.0}]]

    # pins and probe labels in the top cell
    set half [expr {$wire / 2.0}]
    ragcell::pin $kit m3 IN [list [expr {$right - $wire}] [expr {$ty - $half}] $right [expr {$ty + $half}]]
    set ty [dict get $tracks A]
    set tx [dict get $trunks A]
    ragcell::pin $kit m3 A [list $tx [expr {$ty - $half}] [expr {$tx + $wire}] [expr {$ty + $half}]]
    foreach net {n1 n2} {
        set ty [dict get $tracks $net]
        set tx [dict get $trunks $net]
        ragcell::net_label $kit m3 $net [list $tx [expr {$ty - $half}] [expr {$tx + $wire}] [expr {$ty + $half}]]
    }
    ragcell::pin $kit m1 NW [dict get [dict get $mn pins] NW]

    set netlist [list \
        [list $array_name [list {*}[dict get $mn_netlist ports] VSS] [dict get $mn_netlist lines]] \
        [list $ladder_name [dict get $r_netlist ports] [dict get $r_netlist lines]] \
        [list $name {IN A NW VSS} [list "Xmn n1 n1 n2 A NW VSS $array_name" "Xr IN n2 n1 A VSS $ladder_name"]]]
    return [dict create bbox [ragcell::cell_bbox_um $kit] netlist $netlist rings [dict get $mn rings]]
}
