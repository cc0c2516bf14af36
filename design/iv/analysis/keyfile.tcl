# "key = value" files of the hand analyses (req_model.txt, tf_values.txt): line 1 a
# comment naming the script that wrote it, then one plain decimal per key.

namespace eval keyfile {}

# Plain decimal numbers only: Tcl would also take NaN, Inf and hexadecimal.
proc keyfile::decimal {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# A dict of every key in keys; who prefixes each error, what names the file, and
# writer is the script that makes it.
proc keyfile::read {who what path keys writer} {
    if {![file readable $path]} {
        error "$who: $what $path is missing or unreadable; run $writer"
    }
    set stream [open $path]
    set lines [split [::read $stream] \n]
    close $stream
    if {![string match "#*" [lindex $lines 0]]} {
        error "$who: $path: line 1 must be a comment naming the script that wrote it"
    }
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        if {![regexp {^(\w+) = (\S+)$} $line - key value]} {
            error "$who: $path:$number: cannot parse '$line'"
        }
        if {$key ni $keys} {
            error "$who: $path:$number: unknown key '$key'"
        }
        if {[dict exists $values $key]} {
            error "$who: $path:$number: '$key' is given twice"
        }
        if {![decimal $value]} {
            error "$who: $path:$number: $key = '$value' is not a number"
        }
        dict set values $key [expr {double($value)}]
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$who: $path: no '$key'"
        }
    }
    return $values
}
