# SKY130 library cells

# name           array parameters
set arrays {
    mn_array_1_6   {-w 20 -l 2 -ratio {1 6}}
    mn_array_2_2   {-w 10 -l 2 -ratio {2 2}}
    mn_array_2_2r2 {-w 10 -l 2 -ratio {2 2} -rows 2}
    mn_array_2_6   {-w 5 -l 2 -ratio {2 6}}
}

# R3, R2 and R1 of the DC path from one 20 kOhm unit: 40 in parallel,
# 4 in parallel, 50 in series
set path_ladder {-w 0.69 -l 6.34 -segments {1 1 50} -parallel {40 4 1} -rows 2}

# name           ladder parameters
set ladders [list \
    ladder_path  [list {*}$path_ladder -taps {IN n2 n1 A}] \
    ladder_tap8  {-w 1.41 -l 10 -segments {2 2 2 2 2 2 2 2}} \
    ladder_1_2_4 {-w 1.41 -l 10 -segments {1 2 4} -parallel {2 1 1}} \
]

foreach {cell parameters} $arrays {
    set layout [ragcell::array $kit -name $cell {*}$parameters]
    set netlist [ragcell::array_netlist $kit -name $cell {*}$parameters]
    mark $cell guard {*}[lmap value [dict get $layout bbox] {format %.3f $value}] VSS
    mark $cell centroid [lrange [dict get $netlist ports] 1 end-2]
    mark $cell dummies [lindex [dict get $netlist ports] end-1]
    ragcell::guard $kit -around [dict get $layout bbox] -pin VSS
    write_cell $cell [list [list $cell [list {*}[dict get $netlist ports] VSS] [dict get $netlist lines]]]
}

foreach {cell parameters} $ladders {
    set layout [ragcell::ladder $kit -name $cell {*}$parameters]
    set netlist [ragcell::ladder_netlist $kit -name $cell {*}$parameters]
    set space [ragcell::rule $kit res_diff_space]
    mark $cell guard {*}[lmap value [dict get $layout bbox] {format %.3f $value}] VSS
    mark $cell resistor_dummies
    ragcell::guard $kit -around [dict get $layout bbox] -space $space -pin VSS
    write_cell $cell [list [list $cell [dict get $netlist ports] [dict get $netlist lines]]]
}

source [file join $root design iv dcpath.tcl]
set path [iv::dcpath $kit dcpath {-w 20 -l 2 -ratio {1 6}} $path_ladder]
ragcell::guard $kit -around [dict get $path bbox] -pin VSS
mark dcpath guard {*}[lmap value [dict get $path bbox] {format %.3f $value}] VSS
mark dcpath centroid n1 n2
mark dcpath dummies A
mark dcpath resistor_dummies
write_cell dcpath [dict get $path netlist]
