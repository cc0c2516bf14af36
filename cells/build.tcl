# Builds every cell of a kit's recipe: GDS, SPICE netlist and marks.
# RAGCELL_KIT=sky130 RAGCELL_OUT=build/sky130 magic -dnull -noconsole -rcfile <magicrc> cells/build.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root ragcell]
package require ragcell

proc fail {message} {
    puts stderr "build: $message"
    exit 1
}

foreach name {RAGCELL_KIT RAGCELL_OUT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set kit_name $::env(RAGCELL_KIT)
set outdir $::env(RAGCELL_OUT)
if {[catch {ragcell::kit $kit_name} kit]} { fail $kit }
foreach folder {gds spice marks} {
    file mkdir [file join $outdir $folder]
}
set marks [dict create]

proc mark {cell kind args} {
    global marks
    dict lappend marks $cell [list $kind {*}[join $args]]
}

# Magic notes what it had to mend while writing GDS as feedback; print each
# note into the build log, since Magic itself only counts them.
proc report_feedback {cell} {
    global outdir
    if {![feedback count]} return
    set path [file join $outdir $cell.feedback]
    feedback save $path
    set stream [open $path]
    foreach line [split [read $stream] \n] {
        if {[regexp {^feedback add "([^"]*)"} $line - text]} { puts "build: $cell: Magic: $text" }
    }
    close $stream
    file delete $path
    feedback clear
}

# subcircuits: {name ports lines} for each, the cell itself last
proc write_cell {cell subcircuits} {
    global outdir kit_name marks
    load $cell -silent
    select top cell
    gds write [file join $outdir gds $cell.gds]
    report_feedback $cell

    set spice [open [file join $outdir spice $cell.spice] w]
    puts $spice "* $cell: written by cells/build.tcl from cells/$kit_name.tcl"
    foreach subcircuit $subcircuits {
        lassign $subcircuit name ports lines
        puts $spice ".subckt $name $ports"
        foreach line $lines { puts $spice $line }
        puts $spice ".ends $name"
    }
    close $spice

    set out [open [file join $outdir marks $cell.marks] w]
    puts $out "# $cell: written by cells/build.tcl from cells/$kit_name.tcl"
    puts $out "kit $kit_name"
    puts $out "implants"
    foreach entry [expr {[dict exists $marks $cell] ? [dict get $marks $cell] : {}}] {
        puts $out [join $entry " "]
    }
    close $out
    puts "build: $cell"
}

if {[catch {source [file join $root cells $kit_name.tcl]} message]} {
    puts stderr $::errorInfo
    fail $message
}
exit 0
