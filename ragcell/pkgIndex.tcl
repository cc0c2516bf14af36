package ifneeded ragcell 0.1 [list apply {{dir} {
    source [file join $dir ragcell.tcl]
    source [file join $dir rows.tcl]
    source [file join $dir array.tcl]
    source [file join $dir mirror.tcl]
    source [file join $dir pair.tcl]
    source [file join $dir guard.tcl]
    source [file join $dir ladder.tcl]
}} $dir]
