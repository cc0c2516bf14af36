# R4 study: the DC path's impedance at IN, bodies on A against bodies on VSS

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
            benches ratio_run.tcl]

namespace eval r4 {
    variable root $ratio::root
    variable deck [file join $root design studies r4_body.sp]
    variable folder [file join $root build r4_body]
    variable tolerance 0.03

    # gmbs/gm behind the review's -6.7 kOhm, and the TIA's input at A = 30 (finding R7)
    variable review_ratio 0.29
    variable feedback_resistance 150e3
    variable loop_gain 30

    variable figures {
        path_current v_in v_n2 v_n1 v_a v_in_tracking v_a_tracking
        id_mn1 gm_mn1 gmbs_mn1 gds_mn1 id_mn2 gm_mn2 gmbs_mn2 gds_mn2
        z_held_re_1k z_held_mag_1k z_held_re_40k z_held_mag_40k
        z_tracking_re_1k z_tracking_mag_1k z_tracking_re_40k z_tracking_mag_40k
    }
}

# The netlist with the fourth terminal of every nfet_g5v0d10v5 in dcpath_mn
# moved to VSS, and nothing else changed.
proc r4::bodies_on_vss {text} {
    set lines {}
    set cell ""
    set devices 0
    set moved 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line - cell ports]} {
            if {$cell eq "dcpath_mn" && "VSS" ni $ports} {
                error "dcpath_mn has no VSS port, so its bodies cannot be moved there"
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell ""
        } elseif {$cell eq "dcpath_mn" && [string match -nocase *nfet_g5v0d10v5* $line]} {
            incr devices
            if {[regexp {^(X\S+ \S+ \S+ \S+ )\S+( sky130_fd_pr__nfet_g5v0d10v5( .*)?)$} $line - head tail]} {
                set line ${head}VSS$tail
                incr moved
            }
        }
        lappend lines $line
    }
    if {!$devices || $moved != $devices} {
        error "dcpath_mn: $moved of $devices nfet_g5v0d10v5 lines could be read"
    }
    join $lines \n
}

proc r4::read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Fingers of MN1 (XM1_*) or MN2 (XM2_*) and their body net. The deck probes one
# finger of each, which stands for every finger only while all share nets and size.
proc r4::fingers {text prefix} {
    set lines [regexp -all -line -inline "^${prefix}_\\d+ (.*)\$" $text]
    set shapes [lsort -unique [lmap {- rest} $lines {set rest}]]
    if {![llength $lines] || [llength $shapes] != 1} {
        error "$prefix: [expr {[llength $lines] / 2}] fingers in [llength $shapes] different shapes"
    }
    list [expr {[llength $lines] / 2}] [lindex [lindex $shapes 0] 3]
}

# Z at IN from the nodal equations of n1 and n2, with IN at 1 V and A at track.
# A body on VSS sees v_bs = -v(A); a body on A sees none.
proc r4::hand_impedance {model track} {
    dict with model {}
    set bs [expr {$body eq "VSS" ? -$track : 0.0}]
    set g1 [expr {1.0 / $r1}]
    set g2 [expr {1.0 / $r2}]
    set g3 [expr {1.0 / $r3}]

    # n1: R2, R1 and the diode MN1
    set a11 [expr {$g2 + $g1 + $gm1 + $gds1}]
    set a12 [expr {-$g2}]
    set b1 [expr {$track * ($g1 + $gm1 + $gds1) - $gmbs1 * $bs}]
    # n2: R3, R2 and the drain of MN2
    set a21 [expr {$gm2 - $g2}]
    set a22 [expr {$g3 + $g2 + $gds2}]
    set b2 [expr {$g3 + $track * ($gm2 + $gds2) - $gmbs2 * $bs}]

    set n2 [expr {($a11 * $b2 - $a21 * $b1) / ($a11 * $a22 - $a12 * $a21)}]
    expr {1.0 / ($g3 * (1.0 - $n2))}
}

# Whole-device figures from the per-finger probes and the chord resistances
proc r4::model {figures text} {
    lassign [fingers $text XM1] count1 body
    lassign [fingers $text XM2] count2 body2
    if {$body ne $body2} { error "MN1 has its body on $body, MN2 on $body2" }
    dict with figures {}
    set i1 [expr {$count1 * $id_mn1}]
    set i2 [expr {$count2 * $id_mn2}]
    dict create body $body fingers1 $count1 fingers2 $count2 i1 $i1 i2 $i2 \
        gm1 [expr {$count1 * $gm_mn1}] gmbs1 [expr {$count1 * $gmbs_mn1}] gds1 [expr {$count1 * $gds_mn1}] \
        gm2 [expr {$count2 * $gm_mn2}] gmbs2 [expr {$count2 * $gmbs_mn2}] gds2 [expr {$count2 * $gds_mn2}] \
        r3 [expr {($v_in - $v_n2) / $path_current}] \
        r2 [expr {($v_n2 - $v_n1) / ($path_current - $i2)}] \
        r1 [expr {($v_n1 - $v_a) / ($path_current - $i1 - $i2)}] \
        drop [expr {$v_in - $v_a}] \
        ratio [expr {($gmbs_mn1 * $count1 + $gmbs_mn2 * $count2) / ($gm_mn1 * $count1 + $gm_mn2 * $count2)}]
}

# exit 2 is a run without figures; main returns 1 when the hand model disagrees
proc r4::fail {message} {
    puts stderr "r4_body: $message"
    exit 2
}

proc r4::main {arguments} {
    variable root
    variable deck
    variable folder
    variable tolerance
    variable review_ratio
    variable feedback_resistance
    variable loop_gain
    variable figures

    set netlists [dict create \
        drawn [file join $root build sky130 spice dcpath.spice] \
        bodies_vss [file join $root tests cases dcpath_bodies_vss.spice]]
    foreach {option value} $arguments {
        switch -- $option {
            -netlist { dict set netlists drawn [file normalize $value] }
            -variant { dict set netlists bodies_vss [file normalize $value] }
            default { fail "unknown option $option" }
        }
    }

    # the variant must be the drawn netlist with only the bodies moved
    dict for {name path} $netlists {
        if {[catch {read_file $path} text]} { fail "$name: $text" }
        dict set texts $name $text
    }
    if {[catch {bodies_on_vss [dict get $texts drawn]} derived]} { fail $derived }
    set variant [dict get $texts bodies_vss]
    if {[string range $variant [string first \n $variant]+1 end] ne $derived} {
        fail "[dict get $netlists bodies_vss] is not [dict get $netlists drawn] with the bodies on VSS"
    }

    if {![regexp -line {^\.param track=(\S+)$} [read_file $deck] - track]} {
        fail "$deck sets no track"
    }

    # both netlists at once, one thread each
    set runs [dict map {name path} $netlists {
        ratio::start_bench $deck $path [file join $folder $name]
    }]
    set results [dict map {name run} $runs { ratio::finish $run }]

    set models [dict create]
    dict for {name result} $results {
        if {[dict get $result code] || [llength [dict get $result errors]]} {
            fail "$name: ngspice failed ([lindex [dict get $result errors] 0]); see [dict get $result log]"
        }
        set values [dict create]
        foreach figure $figures {
            set value [ratio::figure $result $figure]
            if {$value eq ""} { fail "$name: no $figure; see [dict get $result log]" }
            dict set values $figure $value
        }
        dict with values {
            if {abs($v_a_tracking - $v_a) > 1e-5 || abs($v_in_tracking - $v_in) > 1e-5} {
                fail "$name: the tracking op moved the bias (A [format %.6f $v_a_tracking] V); see [dict get $result log]"
            }
        }
        if {[catch {model $values [dict get $texts $name]} model]} { fail "$name: $model" }
        dict set models $name $model
        dict set measured $name $values
    }
    if {[catch {exec git -C $root describe --always --dirty} commit]} { set commit unknown }
    puts "commit = $commit"
    dict for {name path} $netlists { puts "netlist $name = $path" }
    puts ""

    # bias and devices, whole MN1 and MN2
    puts [format "%-20s %12s %12s" "" drawn bodies_vss]
    puts [format "%-20s %12s %12s" "body net" {*}[lmap name {drawn bodies_vss} {dict get $models $name body}]]
    puts [format "%-20s %12s %12s" "fingers MN1, MN2" {*}[lmap name {drawn bodies_vss} {
        format "%d, %d" [dict get $models $name fingers1] [dict get $models $name fingers2]
    }]]
    foreach {label key scale form} {
        "path drop (V)" drop 1 %.4f
        "MN1 current (uA)" i1 1e6 %.2f
        "MN2 current (uA)" i2 1e6 %.2f
        "MN1 gm (mS)" gm1 1e3 %.4f
        "MN1 gmbs (mS)" gmbs1 1e3 %.4f
        "MN1 gds (uS)" gds1 1e6 %.3f
        "MN2 gm (mS)" gm2 1e3 %.4f
        "MN2 gmbs (mS)" gmbs2 1e3 %.4f
        "MN2 gds (uS)" gds2 1e6 %.3f
        "gmbs/gm" ratio 1 %.4f
        "R3 (kOhm)" r3 1e-3 %.4f
        "R2 (kOhm)" r2 1e-3 %.4f
        "R1 (kOhm)" r1 1e-3 %.1f
    } {
        puts [format "%-20s %12s %12s" $label {*}[lmap name {drawn bodies_vss} {
            format $form [expr {[dict get $models $name $key] * $scale}]
        }]]
    }
    puts ""

    # impedance at IN, kOhm
    set status 0
    set lines {}
    puts [format "%-11s %-9s %9s %9s %9s %9s %9s %9s" \
              netlist A "Re Z 1k" "|Z| 1k" "Re Z 40k" "|Z| 40k" hand hand/sim]
    dict for {name model} $models {
        set values [dict get $measured $name]
        foreach {case gain} [list held 0.0 tracking $track] {
            set simulated [dict get $values z_${case}_re_1k]
            set hand [hand_impedance $model $gain]
            set agreement [expr {$hand / $simulated}]
            puts [format "%-11s %-9s %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f" $name $case \
                      {*}[lmap key {re_1k mag_1k re_40k mag_40k} {
                          expr {[dict get $values z_${case}_$key] / 1e3}
                      }] [expr {$hand / 1e3}] $agreement]
            lappend lines [format "z_%s_%s_kohm = %.4f" $name $case [expr {$simulated / 1e3}]]
            lappend lines [format "hand_%s_%s_kohm = %.4f" $name $case [expr {$hand / 1e3}]]
            if {abs($agreement - 1) > $tolerance} {
                lappend lines "r4_body: $name, A $case: hand model and ngspice differ by more than [expr {round(100 * $tolerance)}]%"
                set status 1
            }
        }
    }
    puts ""

    # one-line form Z_held / (1 - track (1 + gmbs/gm)), and the TIA at A = 30
    set input [expr {$feedback_resistance / (1.0 + $loop_gain)}]
    dict for {name model} $models {
        set held [dict get $measured $name z_held_re_1k]
        set tracking [dict get $measured $name z_tracking_re_1k]
        set ratio [expr {[dict get $model body] eq "VSS" ? [dict get $model ratio] : 0.0}]
        lappend lines [format "formula_%s_kohm = %.4f" $name [expr {$held / (1 - $track * (1 + $ratio)) / 1e3}]]
        lappend lines [format "gain_change_%s_db = %.2f" $name [expr {20 * log10(abs($tracking / ($tracking + $input)))}]]
        if {$tracking < 0} {
            lappend lines [format "unstable_below_a_%s = %.2f" $name [expr {$feedback_resistance / abs($tracking) - 1}]]
        }
    }
    set held [dict get $measured bodies_vss z_held_re_1k]
    lappend lines [format "formula_review_ratio_kohm = %.4f" [expr {$held / (1 - $track * (1 + $review_ratio)) / 1e3}]]
    lappend lines [format "tia_input_kohm = %.4f" [expr {$input / 1e3}]]
    puts [join $lines \n]
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {r4::main $argv} status]} { r4::fail $status }
    exit $status
}
