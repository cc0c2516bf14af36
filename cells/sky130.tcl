# SKY130 library cells

# guard marks of the tap rings a procedure drew
proc mark_rings {cell layout} {
    foreach ring [dict get $layout rings] {
        lassign $ring kind rect net
        set corners [lmap value $rect {format %.3f $value}]
        if {$kind eq "ptap"} {
            mark $cell guard {*}$corners $net
        } else {
            mark $cell guard $kind {*}$corners $net
        }
    }
}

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
    mark_rings $cell $layout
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
    mark $cell resistor_heads
    ragcell::guard $kit -around [dict get $layout bbox] -space $space -pin VSS
    write_cell $cell [list [list $cell [dict get $netlist ports] [dict get $netlist lines]]]
}

source [file join $root design iv dcpath.tcl]
set path [iv::dcpath $kit dcpath {-w 20 -l 2 -ratio {1 6}} $path_ladder]
ragcell::guard $kit -around [dict get $path bbox] -pin VSS
mark_rings dcpath $path
mark dcpath guard {*}[lmap value [dict get $path bbox] {format %.3f $value}] VSS
mark dcpath centroid n1 n2
mark dcpath dummies A
mark dcpath resistor_dummies
mark dcpath resistor_heads
write_cell dcpath [dict get $path netlist]

# Current mirrors; the first device is the diode-connected reference.
#   mn_mirror_bias  VBN's diode and its copy in iv_bias, 5/2 each
#   mn_mirror_tail  a 5/2 diode and the TIA's ten-unit tail
#   mp_mirror_bias  VBP's diode and the buffer's 40 uA tail, 10/2 units
#   mp_mirror_load  the TIA's PMOS load, 2 x 10/1 a side
set mirrors {
    mn_mirror_bias {-type nmos5 -w 2.5 -l 2 -ratio {2 2}}
    mn_mirror_tail {-type nmos5 -w 5 -l 2 -ratio {1 10}}
    mp_mirror_bias {-type pmos5 -w 10 -l 2 -ratio {1 4}}
    mp_mirror_load {-type pmos5 -w 10 -l 1 -ratio {2 2}}
}

# Differential pairs
#   mn_pair_tia     the TIA's input pair, 4 x 20/1 a side
#   mn_pair_buffer  the buffer's NMOS pair, 2 x 10/0.5 a side
#   mp_pair_buffer  the buffer's PMOS pair, 2 x 20/0.5 a side
set pairs {
    mn_pair_tia    {-type nmos5 -w 20 -l 1 -units 4 -pattern abba}
    mn_pair_buffer {-type nmos5 -w 10 -l 0.5 -units 2 -pattern cross}
    mp_pair_buffer {-type pmos5 -w 20 -l 0.5 -units 2 -pattern abba}
}


foreach {cell parameters} $mirrors {
    set layout [ragcell::mirror $kit -name $cell {*}$parameters]
    set netlist [ragcell::mirror_netlist $kit -name $cell {*}$parameters]
    mark_rings $cell $layout
    set ports [dict get $netlist ports]
    set drains [lsearch -all -inline -regexp $ports {^D[0-9]+$}]
    mark $cell centroid $drains
    mark $cell dummies S
    write_cell $cell [list [list $cell $ports [dict get $netlist lines]]]
}

foreach {cell parameters} $pairs {
    set layout [ragcell::pair $kit -name $cell {*}$parameters]
    set netlist [ragcell::pair_netlist $kit -name $cell {*}$parameters]
    mark_rings $cell $layout
    mark $cell centroid D1 D2
    mark $cell dummies S
    write_cell $cell [list [list $cell [dict get $netlist ports] [dict get $netlist lines]]]
}

# MIM arrays: the converter's bootstrap capacitor (IN on the bottom plate, G
# on the top), VREF's filter capacitor (VSS on the bottom plate), Cf, and a
# 1:2:4 array on a common top plate. Each sits in a ring of dummy units on VSS.

# name         caps parameters
set mim_arrays {
    caps_boot  {-w 29 -l 29 -counts {12} -nets {IN} -common G -rows 3}
    caps_vref  {-w 29 -l 29 -counts {12} -nets {VREF} -common VSS -bottom common -rows 3}
    caps_f     {-w 9 -l 9 -counts {1} -nets {IN} -common OUT}
    caps_1_2_4 {-w 10 -l 10 -counts {1 2 4} -common T}
}

foreach {cell parameters} $mim_arrays {
    set layout [ragcell::caps $kit -name $cell {*}$parameters]
    set netlist [ragcell::caps_netlist $kit -name $cell {*}$parameters]
    mark_rings $cell $layout
    mark $cell mim_centroid [dict get [ragcell::caps_plan $kit [list -name $cell {*}$parameters]] nets]
    mark $cell mim_dummies VSS
    write_cell $cell [list [list $cell [dict get $netlist ports] [dict get $netlist lines]]]
}
