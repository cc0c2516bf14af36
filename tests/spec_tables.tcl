# rows and corners of the iv_sky130 tables, for tests that follow their limits

# blocks of a table, each as its kind and a dict of its keys
proc table_blocks {file} {
    global root
    set stream [open [file join $root signoff $file]]
    set text [read $stream]
    close $stream
    set blocks {}
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        set row [dict create]
        foreach {- key value} [regexp -all -line -inline {^(\w+) = (.*)$} $block] {
            dict set row $key [string trim $value \"]
        }
        lappend blocks [lindex [split $block \]] 0] $row
    }
    return $blocks
}

# the limit of the corner row on a figure, so that the tests follow the tables
proc converter_limit {figure bound} {
    foreach file {iv_sky130.limits.toml iv_sky130.toml} {
        foreach {kind row} [table_blocks $file] {
            if {$kind ne "spec" || [dict exists $row samples]} continue
            if {[dict get $row figure] eq $figure && [dict exists $row $bound]} {
                return [dict get $row $bound]
            }
        }
    }
    error "no corner row with a $bound on $figure"
}

proc corner_value {name key} {
    foreach {kind row} [table_blocks iv_sky130.limits.toml] {
        if {$kind eq "corner" && [dict get $row name] eq $name} { return [dict get $row $key] }
    }
    error "no corner $name"
}
