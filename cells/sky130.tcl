# SKY130 library cells

# name           array parameters
set arrays {
    mn_array_1_6   {-w 20 -l 2 -ratio {1 6}}
    mn_array_2_2   {-w 10 -l 2 -ratio {2 2}}
    mn_array_2_2r2 {-w 10 -l 2 -ratio {2 2} -rows 2}
    mn_array_2_6   {-w 5 -l 2 -ratio {2 6}}
}

foreach {cell parameters} $arrays {
    set layout [ragcell::array $kit -name $cell {*}$parameters]
    set netlist [ragcell::array_netlist $kit -name $cell {*}$parameters]
    mark $cell guard {*}[lmap value [dict get $layout bbox] {format %.3f $value}] VSS
    mark $cell centroid [lrange [dict get $netlist ports] 1 end-2]
    mark $cell dummies [lindex [dict get $netlist ports] end-1]
    ragcell::guard $kit -around [dict get $layout bbox] -pin VSS
    write_cell $cell [dict get $netlist ports] VSS [dict get $netlist lines]
}
