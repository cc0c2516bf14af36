# Pelgrom sigma of the mirror and pair benches from the kit's threshold mismatch, against the sampled sigma.
# tclsh benches/mismatch_hand.tcl [-run FOLDER] [-netlists FOLDER] [BENCH ...]
# (default every mirror_* and offset_* bench, samples from build/signoff/prims_sky130/spec;
#  exit 1 on a disagreement, 2 when a figure cannot be had)

source [file join [file dirname [file normalize [info script]]] ratio_run.tcl]

namespace eval mismatch {
    variable tolerance 0.30
    variable samples 40
    variable globals [file join $ratio::pdk sky130A libs.tech combined continuous models_global.spice]
}

proc mismatch::fail {message} {
    puts stderr "mismatch_hand: $message"
    exit 2
}

proc mismatch::read_file {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# A_VT of a model in V um, as the kit's continuous models draw delvto
proc mismatch::avt {model} {
    variable globals
    set name "sw_mm_vth0_$model"
    if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" [read_file $globals] - value]
        || ![string is double -strict $value]} {
        fail "no $name in $globals"
    }
    return $value
}

# One .param of a bench deck, as a number in SI units
proc mismatch::deck_param {text name deck} {
    if {![regexp -line "^\\.param $name=(\\S+)$" $text - value]} {
        fail "$deck sets no $name"
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $value - number suffix] && [string is double -strict $number]} {
        return [expr {$number * ($suffix eq "" ? 1 : [dict get $scale $suffix])}]
    }
    fail "$deck: $name = '$value' is not a number"
}

# Devices of a cell's netlist: {index {model finger_w l fingers}}
proc mismatch::devices {netlist} {
    set found [dict create]
    foreach {- index model width length} [regexp -all -line -inline \
            {^XM(\d+)_\d+ \S+ \S+ \S+ \S+ (\S+) w=(\S+) l=(\S+)} [read_file $netlist]] {
        if {[dict exists $found $index]} {
            dict with found $index { incr fingers }
        } else {
            dict set found $index [dict create model $model finger_w $width l $length fingers 1]
        }
    }
    if {[dict size $found] != 2} {
        fail "$netlist holds [dict size $found] device(s), not two"
    }
    return $found
}

proc mismatch::area {device} {
    dict with device { expr {$finger_w * $l * $fingers} }
}

# Signed figure of every sample of a bench in a signoff run
proc mismatch::sampled {run bench figure} {
    set values {}
    foreach log [glob -nocomplain -directory [file join $run $bench] tt_27_sample_*/run.log] {
        set found ""
        foreach line [split [read_file $log] \n] {
            if {[regexp "^$figure = (\\S+)$" [string trim $line] - value]} { set found $value }
        }
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $found]} {
            fail "$log prints no number for $figure"
        }
        lappend values $found
    }
    return $values
}

proc mismatch::sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# gm/Id of one reference finger, diode connected at its share of the bias
proc mismatch::gm_id {folder device current polarity} {
    dict with device {}
    set model_lib [file join $ratio::pdk sky130A libs.tech combined sky130.lib.spice]
    if {$polarity eq "n"} {
        set lines [list "Iref 0 g $current" "Xone g g 0 0 $model w=$finger_w l=$l"]
        set probe "@m.xone.m$model"
    } else {
        set lines [list "Vs s 0 3.0" "Iref g 0 $current" "Xone g g s s $model w=$finger_w l=$l"]
        set probe "@m.xone.m$model"
    }
    set lines [list ".lib $model_lib tt" ".temp 27" {*}$lines ".control" "op" \
                   "let gm_id = abs(${probe}\[gm\] / ${probe}\[id\])" "print gm_id" ".endc"]
    set result [ratio::simulate $folder "one reference finger" $lines]
    set value [ratio::figure $result gm_id]
    if {[dict get $result code] || [llength [dict get $result errors]] || $value eq ""} {
        fail "the gm/Id run failed; see [dict get $result log]"
    }
    return $value
}

set run [file join $ratio::root build signoff prims_sky130 spec]
set netlists [file join $ratio::root build sky130 spice]
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -run      { set run [file normalize [lindex $argv 1]] }
        -netlists { set netlists [file normalize [lindex $argv 1]] }
        default   { mismatch::fail "unknown option [lindex $argv 0]" }
    }
    set argv [lrange $argv 2 end]
}
set benches $argv
if {![llength $benches]} {
    foreach deck [lsort [glob -directory [file join $ratio::root benches] mirror_*.sp offset_*.sp]] {
        lappend benches [file rootname [file tail $deck]]
    }
}

set status 0
foreach bench $benches {
    set deck [file join $ratio::root benches $bench.sp]
    set text [mismatch::read_file $deck]
    if {![regexp -line {^Xdut .* (\S+)$} $text - cell]} { mismatch::fail "$deck instantiates no cell" }
    set devices [mismatch::devices [file join $netlists $cell.spice]]
    set first [dict get $devices 1]
    set second [dict get $devices 2]
    set model [dict get $first model]
    set polarity [expr {[string match *pfet* $model] ? "p" : "n"}]
    set avt [mismatch::avt $model]
    set spread [expr {$avt * sqrt(1.0 / [mismatch::area $first] + 1.0 / [mismatch::area $second])}]

    if {[string match mirror_* $bench]} {
        # the reference's threshold step moves the shared gate, the output's its own current
        set current [expr {[mismatch::deck_param $text i_ref $deck] / [dict get $first fingers]}]
        set gm_id [mismatch::gm_id [file join $ratio::root build mismatch_hand $bench] $first $current $polarity]
        set predicted [expr {100 * $gm_id * $spread}]
        set figure dev_pct
        set unit %
    } else {
        set gm_id ""
        set predicted [expr {1000 * $spread}]
        set figure offset_mv
        set unit mV
    }

    set values [mismatch::sampled $run $bench $figure]
    if {[llength $values] < $mismatch::samples} {
        mismatch::fail "$bench: [llength $values] sample(s) under [file join $run $bench], not $mismatch::samples"
    }
    lassign [mismatch::sigma $values] mean sampled
    set agreement [expr {$predicted / $sampled}]

    puts "bench = $bench"
    puts "cell = $cell"
    puts [format "avt_mv_um = %.2f" [expr {1000 * $avt}]]
    puts [format "area_um2 = %.2f %.2f" [mismatch::area $first] [mismatch::area $second]]
    if {$gm_id ne ""} { puts [format "gm_id = %.3f" $gm_id] }
    puts [format "predicted_sigma = %.3f" $predicted]
    puts [format "sampled_sigma = %.3f" $sampled]
    puts [format "sampled_mean = %.3f" $mean]
    puts "samples = [llength $values]"
    puts [format "agreement = %.3f" $agreement]
    if {abs($agreement - 1) > $mismatch::tolerance} {
        puts "mismatch_hand: $bench: predicted and sampled sigma ($unit) differ by more than [expr {round(100 * $mismatch::tolerance)}]%"
        set status 1
    }
}
exit $status
