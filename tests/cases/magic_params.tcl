# Bad parameters inside Magic: each call must fail and leave no cell or paint.

lappend auto_path [file join $::env(RAGCELL_ROOT) ragcell]
package require ragcell
set kit [ragcell::kit sky130]

source [file join $::env(RAGCELL_ROOT) tests cases magic_attempt.tcl]

attempt ratio_fraction {ragcell::array $kit -name bad1 -w 10 -l 1 -ratio {1 6.5}}
attempt ratio_zero     {ragcell::array $kit -name bad2 -w 10 -l 1 -ratio {1 0}}
attempt width_small    {ragcell::array $kit -name bad3 -w 0.8 -l 1 -ratio {1 6}}
attempt length_small   {ragcell::array $kit -name bad4 -w 10 -l 0.45 -ratio {1 6}}
attempt type_unknown   {ragcell::array $kit -name bad5 -type pfet -w 10 -l 1 -ratio {1 6}}
attempt kit_unknown    {ragcell::array [ragcell::kit nokit] -name bad6 -w 10 -l 1 -ratio {1 6}}

attempt ladder_width   {ragcell::ladder $kit -name bad7 -w 0.5 -l 6.34 -segments {1 1}}
attempt ladder_zero    {ragcell::ladder $kit -name bad8 -w 0.69 -l 6.34 -segments {1 0}}
attempt ladder_kit     {ragcell::ladder [ragcell::kit nokit] -name bad9 -w 0.69 -l 6.34 -segments {1 1}}

attempt mirror_kit     {ragcell::mirror [ragcell::kit nokit] -name bad10 -w 5 -l 2 -ratio {1 10}}
attempt mirror_ratio   {ragcell::mirror $kit -name bad11 -w 5 -l 2 -ratio {1 1}}
attempt mirror_length  {ragcell::mirror $kit -name bad12 -type pmos5 -w 10 -l 0.45 -ratio {1 4}}
attempt mirror_guard   {ragcell::mirror $kit -name bad13 -w 5 -l 2 -ratio {1 10} -guard on2}
attempt pair_kit       {ragcell::pair [ragcell::kit nokit] -name bad14 -w 20 -l 1 -units 4}
attempt pair_units     {ragcell::pair $kit -name bad15 -w 20 -l 1 -units 3}
attempt pair_pattern   {ragcell::pair $kit -name bad16 -w 20 -l 1 -units 4 -pattern baab}
attempt pair_nets      {ragcell::pair $kit -name bad17 -w 20 -l 1 -units 4 -gates {IN IN}}

load host -silent
attempt guard_kind     {ragcell::guard $kit -around {0 0 10 10} -kind nwell}
attempt guard_space    {ragcell::guard $kit -around {0 0 10 10} -space 0.1}
attempt guard_around   {ragcell::guard $kit -around {0 0 10}}
puts "HOST painted=[painted host]"

proc drawn {tag cell} {
    load $cell -silent
    select top cell
    drc check
    drc catchup
    puts "$tag drc=[drc listall count total] painted=[painted $cell]"
}

attempt good_array     {set layout [ragcell::array $kit -name good -w 10 -l 1 -ratio {1 6}]}
load good -silent
ragcell::guard $kit -around [dict get $layout bbox]
drawn GOOD good
set ports {}
for {set label [port first]} {$label != -1} {set label [port $label next]} {
    lappend ports [port $label name]
}
puts "GOOD ports={[lsort $ports]}"

attempt minimum_length {set small [ragcell::array $kit -name small -w 0.84 -l 0.5 -ratio {2 6}]}
load small -silent
ragcell::guard $kit -around [dict get $small bbox]
drawn SMALL small

attempt good_ladder    {set ladder [ragcell::ladder $kit -name ladder -w 0.69 -l 6.34 \
                            -segments {1 1 4} -parallel {4 1 1} -taps {P Q R S} -rows 2]}
load ladder -silent
ragcell::guard $kit -around [dict get $ladder bbox] -space [ragcell::rule $kit res_diff_space]
drawn LADDER ladder
set ports {}
for {set label [port first]} {$label != -1} {set label [port $label next]} {
    lappend ports [port $label name]
}
puts "LADDER ports={[lsort $ports]}"

proc ports_of {cell} {
    load $cell -silent
    set ports {}
    for {set label [port first]} {$label != -1} {set label [port $label next]} {
        lappend ports [port $label name]
    }
    lsort $ports
}

attempt nmos_mirror    {ragcell::mirror $kit -name nmirror -w 5 -l 2 -ratio {1 10}}
drawn NMIRROR nmirror
puts "NMIRROR ports={[ports_of nmirror]}"

attempt pmos_mirror    {ragcell::mirror $kit -name pmirror -type pmos5 -w 10 -l 1 -ratio {2 2} -rows 2 -diode 0}
drawn PMIRROR pmirror
puts "PMIRROR ports={[ports_of pmirror]}"

attempt nmos_pair      {ragcell::pair $kit -name npair -w 10 -l 0.5 -units 2 -pattern cross}
drawn NPAIR npair
puts "NPAIR ports={[ports_of npair]}"

attempt pmos_pair      {ragcell::pair $kit -name ppair -type pmos5 -w 20 -l 0.5 -units 2 -guard 0}
drawn PPAIR ppair
puts "PPAIR ports={[ports_of ppair]}"

load ntap_ring -silent
ragcell::guard $kit -around {0 0 8 6} -kind ntap -pin NW
drawn NTAP ntap_ring

quit -noprompt
