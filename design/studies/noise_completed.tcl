# The noise row with the res_xhigh_po body noise that .noise leaves out, added by hand.
# tclsh design/studies/noise_completed.tcl RUN_FOLDER [VALUES]
#   RUN_FOLDER  a signoff sim --out folder holding spec/noise/CORNER/run.log
#   VALUES      tf_values.tcl's file (default build/analysis/tf_values.txt), for Rf and
#               the path's Rp0 at 10 nA as modelled at tt 27 C
#
# The kit writes the body of res_xhigh_po as a resistor whose value depends on its own
# voltage, which ngspice turns into a noiseless source (design review R14). Each corner
# gets 4kT/R over 30 kHz to 2 MHz for Rf and for the path, with R scaled by the corner's
# sheet resistance and the card's temperature coefficient.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here corner_header.tcl]
source [file join $root design iv analysis tf.tcl]

proc corner_of {run} {
    if {![regexp {^(tt|ss|ff)(?:_(nomp|lowp|highp))?_(m40|27|85)(?:_sample_[0-9]+)?$} $run - process passives temperature]} {
        error "noise_completed: cannot read the corner of '$run'"
    }
    if {$passives eq ""} {
        set passives [dict get {tt nomp ss highp ff lowp} $process]
    }
    list [dict get {nomp 2000 highp 2300 lowp 1700} $passives] [expr {$temperature eq "m40" ? -40 : $temperature}]
}

# scale of the resistors, the added noise and the completed noise in nA, for one run
proc completed {run simulated rf rp} {
    set band [expr {2e6 - 30e3}]
    lassign [corner_of $run] sheet celsius
    set scale [expr {$sheet / 2000.0 * [card_factor $sheet $celsius]}]
    set kt [expr {1.380649e-23 * ($celsius + 273.15)}]
    set added [expr {sqrt(4 * $kt * $band * (1 / ($rf * $scale) + 1 / ($rp * $scale))) * 1e9}]
    list $scale $added [expr {sqrt($simulated ** 2 + $added ** 2)}]
}

proc noise_of {log} {
    if {![file readable $log]} { return "" }
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {[regexp -line {^in_rms_na = ([-+0-9.eE]+)\s*$} $text - value] && [tf::decimal $value]} {
        return $value
    }
    return ""
}

proc noise_completed_main {arguments} {
    global root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "noise_completed: usage: noise_completed.tcl RUN_FOLDER \[VALUES\]"
    }
    set folder [file join [lindex $arguments 0] spec noise]
    set values [tf::read_values [expr {[llength $arguments] == 2 ? [lindex $arguments 1] : [file join $root build analysis tf_values.txt]}]]
    set rf [dict get $values rf]
    set rp [dict get $values rp_10n]
    set runs [lsort -dictionary [lmap path [glob -nocomplain -types d -directory $folder *] { file tail $path }]]
    if {![llength $runs]} {
        error "noise_completed: $folder holds no noise runs"
    }
    puts [format "%-20s %8s %9s %9s %8s %10s" run .noise rf_kohm rp_kohm added completed]
    set worst {}
    set failed 0
    foreach run $runs {
        set simulated [noise_of [file join $folder $run run.log]]
        if {$simulated eq ""} {
            puts [format "%-20s no in_rms_na" $run]
            set failed 1
            continue
        }
        lassign [completed $run $simulated $rf $rp] scale added completed
        puts [format "%-20s %8.4f %9.2f %9.1f %8.4f %10.4f" $run $simulated [expr {$rf * $scale / 1e3}] \
                  [expr {$rp * $scale / 1e3}] $added $completed]
        if {$worst eq "" || $completed > [lindex $worst 1]} {
            set worst [list $run $completed]
        }
    }
    if {$worst ne ""} {
        puts [format "worst_completed_na = %.4f" [lindex $worst 1]]
        puts "worst_run = [lindex $worst 0]"
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_completed_main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
