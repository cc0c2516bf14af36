# ngspice runs of the ratio benches outside signoff: tt models, 27 C, one thread

namespace eval ratio {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable models [file join $pdk sky130A libs.tech combined sky130.lib.spice]
}

# Starts ngspice on a deck in its own folder; ratio::finish waits for it.
proc ratio::start {folder title lines} {
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init

    set deck [file join $folder deck.sp]
    set out [open $deck w]
    puts $out $title
    puts $out [join $lines \n]
    puts $out ".end"
    close $out

    # ngspice runs from the caller's folder, so point it at this .spiceinit: the
    # kit's models need the hsa compatibility mode that signoff also sets.
    set channel [open |[list env SPICE_USERINIT_DIR=$folder ngspice -b $deck 2>@1] r]
    dict create channel $channel folder $folder
}

# Returns a dict: code (ngspice's exit status), errors, figures (name to value), log.
proc ratio::finish {run} {
    set channel [dict get $run channel]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 1}]
    }
    set log [file join [dict get $run folder] run.log]
    set out [open $log w]
    puts -nonewline $out $output
    close $out

    dict merge [parse $output] [dict create code $code log $log]
}

# Errors and "name = number" figures in ngspice's output. Only plain decimal
# numbers count, so a nan or inf printed by ngspice is no figure.
proc ratio::parse {output} {
    set errors {}
    set figures [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\y|interrupted due to error|no such vector|^undefined parameter} $line]} {
            lappend errors $line
        }
        if {[regexp {^(\w+) = ([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    dict create errors $errors figures $figures
}

proc ratio::simulate {folder title lines} {
    finish [start $folder $title $lines]
}

# A bench deck on a given netlist, with the models and temperature of signoff's tt_27.
proc ratio::start_bench {deck netlist folder} {
    variable models
    set stream [open $deck]
    set lines [split [string trimright [read $stream]] \n]
    close $stream
    set body [lsearch -all -inline -not -regexp [lrange $lines 1 end] {(?i)^\.end\s*$}]
    set header [list ".lib $models tt" ".temp 27" ".include [file normalize $netlist]"]
    start $folder [lindex $lines 0] [concat $header $body]
}

proc ratio::bench {deck netlist folder} {
    finish [start_bench $deck $netlist $folder]
}

# The last value of a figure, or "" where none was printed.
proc ratio::figure {result name} {
    set figures [dict get $result figures]
    expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}
}
