# Corner headers for the studies that scale res_xhigh_po's sheet resistance by hand.

proc header {combined process res temperature parameters} {
    set rescap [dict get {nom typical high high low low} $res]
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
                   ".param process_mc_factor=1" ".param mismatch_factor=1" \
                   ".include [file join $combined continuous parameters_fet_$process.spice]" \
                   ".include $parameters" \
                   ".include [file join $combined continuous parameters_cap_$res.spice]"]
    foreach name {models_global models_fet models_bjt models_diodes models_resistors models_capacitors} {
        lappend lines ".include [file join $combined continuous $name.spice]"
    }
    lappend lines ".include [file join $combined corners $process.spice]" \
        ".include [file join $combined corners $process specialized_cells.spice]" \
        ".include [file join $combined rescap res_${rescap}__cap_${rescap}.spice]" \
        ".include [file join $combined rescap res_${rescap}__cap_${rescap}__lin.spice]" \
        ".temp $temperature"
    return $lines
}

# parameter file with the sheet resistance scaled, or the kit's own at factor 1
proc parameters {combined folder res factor} {
    set source [file join $combined continuous parameters_res_$res.spice]
    if {$factor == 1} { return $source }
    set stream [open $source]
    set text [read $stream]
    close $stream
    set count [regsub {(\.param sw_sky130_fd_pr__res_xhigh_po_rs = )\{([^\}]*)\}} $text \
                   "\\1{(\\2)*$factor}" text]
    if {$count != 1} {
        puts stderr "res_tc: no res_xhigh_po sheet resistance in $source"
        exit 2
    }
    set path [file join $folder parameters_res_${res}_[format %.4f $factor].spice]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# card temperature factor of res_xhigh_po at a corner's sheet resistance
proc card_factor {sheet temperature} {
    set tc1 [expr {-1.47e-3 - 5e-7 * $sheet}]
    set step [expr {$temperature - 25}]
    return [expr {1 + $tc1 * $step + 2.7e-6 * $step * $step}]
}

# one figure of a finished study run, or "" after a line on stderr when the run failed
proc study_figure {study label handle name} {
    set result [ratio::finish $handle]
    set value [ratio::figure $result $name]
    if {[dict get $result code] || [llength [dict get $result errors]] || $value eq ""} {
        puts stderr "$study: $label failed; see [dict get $result log]"
        return ""
    }
    return $value
}
