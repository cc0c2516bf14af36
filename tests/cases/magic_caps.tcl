# MIM arrays inside Magic: bad parameters leave no cell or paint, good arrays draw clean.

lappend auto_path [file join $::env(RAGCELL_ROOT) ragcell]
package require ragcell
source [file join $::env(RAGCELL_ROOT) tests cases caps_bad.tcl]
set kit [ragcell::kit sky130]

source [file join $::env(RAGCELL_ROOT) tests cases magic_attempt.tcl]

# a failed call may only paint into the edit cell, so keep one open and empty
load host -silent
foreach {label arguments -} $caps_bad {
    attempt $label [list ragcell::caps $kit {*}$arguments]
    attempt netlist_$label [list ragcell::caps_netlist $kit {*}$arguments]
}
attempt kit {ragcell::caps [ragcell::kit nokit] -name cell -w 10 -l 10 -counts {1 2 4} -common T}
puts "HOST painted=[painted host]"

proc ports {cell} {
    load $cell -silent
    set names {}
    for {set label [port first]} {$label != -1} {set label [port $label next]} {
        lappend names [port $label name]
    }
    lsort $names
}

proc drawn {tag cell} {
    load $cell -silent
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "$tag drc=[drc listall count total] painted=[painted $cell] ports={[ports $cell]}"
}

foreach {tag cell arguments} {
    RATIO ratio   {-w 10 -l 10 -counts {1 2 4} -common T}
    BOOT  boot    {-w 12 -l 12 -counts {4} -nets {IN} -common G -rows 2}
    VREF  vref    {-w 8 -l 8 -counts {2} -nets {VREF} -common VSS -bottom common}
    CROSS cross   {-w 6 -l 5 -counts {2 2} -nets {P N} -common M -rows 2}
    ONE   one     {-w 9 -l 9 -counts {1} -nets {IN} -common OUT}
} {
    attempt good_$cell [list ragcell::caps $kit -name $cell {*}$arguments]
    drawn $tag $cell
}

quit -noprompt
