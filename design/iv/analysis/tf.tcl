# Equation (13) of the combined-compensation paper with our element values, beside the .ac at 40 kHz
# tclsh design/iv/analysis/tf.tcl [-values FILE]
#
# The values come from tf_values.tcl (tt, 27 C). Complex numbers are {re im}.

namespace eval tf {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable points {10n 300u}
    variable common_keys {frequency rf c cf}
    variable point_keys {gm_tia gm_mirror go_tia c_in c_out tz_ac gac_re gac_im lac_re lac_im lin_re lin_im
        rp leak_re leak_im pass_re pass_im gm_loop_re gm_loop_im go_loop}
    variable positive {frequency rf c cf gm_tia gm_mirror go_tia c_in c_out rp go_loop}
    # model against .ac: at each point, and the change from 10 nA to 300 uA
    variable tolerance_db 0.5
    variable change_tolerance_db 0.1
}

source [file join [file dirname [file normalize [info script]]] keyfile.tcl]
interp alias {} tf::decimal {} keyfile::decimal

proc tf::keys {} {
    variable points
    variable common_keys
    variable point_keys
    set keys $common_keys
    foreach point $points {
        foreach key $point_keys { lappend keys ${key}_$point }
    }
    return $keys
}

proc tf::read_values {path} {
    variable points
    variable positive
    set values [keyfile::read tf "values file" $path [keys] design/iv/analysis/tf_values.tcl]
    foreach key $positive {
        set names [expr {[dict exists $values $key] ? [list $key] : [lmap point $points { string cat ${key}_$point }]}]
        foreach name $names {
            if {[dict get $values $name] <= 0} {
                error "tf: $path: $name = [dict get $values $name] must be positive"
            }
        }
    }
    return $values
}

# complex arithmetic on {re im}
proc tf::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc tf::sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc tf::mul {a b} {
    lassign $a p q
    lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}
proc tf::div {a b} {
    lassign $a p q
    lassign $b r s
    set d [expr {$r * $r + $s * $s}]
    if {$d == 0} { error "tf: division by zero" }
    list [expr {($p * $r + $q * $s) / $d}] [expr {($q * $r - $p * $s) / $d}]
}
proc tf::magnitude {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc tf::db {a} { expr {20 * log10([magnitude $a])} }
proc tf::real {x} { list [expr {double($x)}] 0.0 }

# Equation (13) as printed: Rp0 (1 + s rc C) Rf / ((G + 1) Rp0 (1 + s rc C) + Rf), with
# G the TIA's gain at DC, Rp0 the path's small-signal resistance and rc 1 / go_loop.
proc tf::equation13 {values point} {
    dict with values {}
    set omega [expr {2 * acos(-1) * $frequency}]
    set gain [dc_gain $values $point]
    set rp [dict get $values rp_$point]
    set rc [expr {1.0 / [dict get $values go_loop_$point]}]
    set zp [list $rp [expr {$rp * $omega * $rc * $c}]]
    div [mul $zp [real $rf]] [add [mul [real [expr {$gain + 1}]] $zp] [real $rf]]
}

proc tf::dc_gain {values point} {
    set gm [dict get $values gm_tia_$point]
    set go [dict get $values go_tia_$point]
    set yf [expr {1.0 / [dict get $values rf]}]
    expr {($gm - $yf) / ($go + $yf)}
}

# Our circuit, node by node at 40 kHz. u = -G v at OUT, with G from the TIA's gm and
# output conductance loaded by Rf || Cf and c_out. The loop OTA drives G from OUT;
# C couples IN to G; the buffer sets A from G and IN as a two-port measured alone.
# KCL at IN: I = (1 + G) Yf v + (v - a) / rp + s c_in v, and H = u / I.
# With loop = 0 the loop OTA's drive of G is left out.
proc tf::circuit {values point {loop 1}} {
    dict with values {}
    set omega [expr {2 * acos(-1) * $frequency}]
    set s [list 0.0 $omega]
    set yf [list [expr {1.0 / $rf}] [expr {$omega * $cf}]]
    set gm [dict get $values gm_tia_$point]
    set go [dict get $values go_tia_$point]
    set gain [div [sub [real $gm] $yf] [add [add [real $go] $yf] [mul $s [real [dict get $values c_out_$point]]]]]

    set gm_loop [list [expr {$loop * [dict get $values gm_loop_re_$point]}] [expr {$loop * [dict get $values gm_loop_im_$point]}]]
    set sc [mul $s [real $c]]
    set g_per_v [div [sub $sc [mul $gm_loop $gain]] [add $sc [real [dict get $values go_loop_$point]]]]

    set from_g [sub {1.0 0.0} [list [dict get $values leak_re_$point] [dict get $values leak_im_$point]]]
    set from_in [list [dict get $values pass_re_$point] [dict get $values pass_im_$point]]
    set a_per_v [add [mul $from_g $g_per_v] $from_in]
    set leak [sub {1.0 0.0} $a_per_v]

    set admittance [add [mul [add {1.0 0.0} $gain] $yf] [div $leak [real [dict get $values rp_$point]]]]
    set admittance [add $admittance [mul $s [real [dict get $values c_in_$point]]]]
    dict create h [div [mul {-1.0 0.0} $gain] $admittance] gain $gain leak $leak \
        leak_g [sub {1.0 0.0} [div $a_per_v $g_per_v]]
}

proc tf::rows {values} {
    variable points
    lmap point $points {
        set circuit [circuit $values $point]
        set printed [equation13 $values $point]
        set gain [dc_gain $values $point]
        dict create point $point rp [dict get $values rp_$point] gain $gain \
            gain_circuit [dict get $circuit gain] \
            gain_ac [list [dict get $values gac_re_$point] [dict get $values gac_im_$point]] \
            leak [dict get $circuit leak] \
            leak_ac [list [dict get $values lin_re_$point] [dict get $values lin_im_$point]] \
            leak_g [dict get $circuit leak_g] \
            leak_g_ac [list [dict get $values lac_re_$point] [dict get $values lac_im_$point]] \
            eq13 [db $printed] eq13_out [db [mul $printed [real $gain]]] \
            no_loop [db [dict get [circuit $values $point 0] h]] \
            model [db [dict get $circuit h]] ac [dict get $values tz_ac_$point]
    }
}

# 0 when the model holds the .ac at both points and in the change between them
proc tf::judge {rows} {
    variable tolerance_db
    variable change_tolerance_db
    set problems {}
    foreach row $rows {
        set off [expr {[dict get $row model] - [dict get $row ac]}]
        if {abs($off) > $tolerance_db} {
            lappend problems [format "at %s the model is %+.3f dB off the .ac (more than %g dB)" \
                                  [dict get $row point] $off $tolerance_db]
        }
    }
    set first [lindex $rows 0]
    set last [lindex $rows end]
    set model_change [expr {[dict get $last model] - [dict get $first model]}]
    set ac_change [expr {[dict get $last ac] - [dict get $first ac]}]
    if {abs($model_change - $ac_change) > $change_tolerance_db} {
        lappend problems [format "the change from %s to %s is %+.3f dB in the model and %+.3f dB in the .ac (more than %g dB apart)" \
                              [dict get $first point] [dict get $last point] $model_change $ac_change $change_tolerance_db]
    }
    return $problems
}

proc tf::print {values rows} {
    dict with values {}
    puts [format "tt, 27 C, %g kHz: Rf = %.2f kOhm, Cf = %.1f fF, C = %.2f pF" \
              [expr {$frequency / 1e3}] [expr {$rf / 1e3}] [expr {$cf * 1e15}] [expr {$c * 1e12}]]
    puts ""
    set complex {{value} { format "%.4g%+.4gj" {*}$value }}
    puts [format "%-5s %10s %7s %15s %15s" point "Rp0 kOhm" "G (DC)" "G model" "G in .ac"]
    foreach row $rows {
        puts [format "%-5s %10.4g %7.2f %15s %15s" [dict get $row point] \
                  [expr {[dict get $row rp] / 1e3}] [dict get $row gain] \
                  [apply $complex [dict get $row gain_circuit]] [apply $complex [dict get $row gain_ac]]]
    }
    puts ""
    puts [format "%-5s %20s %20s %20s %20s" point "1 - A/IN model" "1 - A/IN in .ac" "1 - A/G model" "1 - A/G in .ac"]
    foreach row $rows {
        puts [format "%-5s %20s %20s %20s %20s" [dict get $row point] \
                  {*}[lmap key {leak leak_ac leak_g leak_g_ac} { apply $complex [dict get $row $key] }]]
    }
    puts ""
    puts "Transimpedance in dBOhm"
    puts [format "%-5s %11s %13s %13s %10s %8s %9s" point "eq 13" "eq 13 x G" "model, no loop" "model" ".ac" "model-ac"]
    foreach row $rows {
        puts [format "%-5s %11.3f %13.3f %14.3f %10.3f %8.3f %+9.3f" [dict get $row point] \
                  [dict get $row eq13] [dict get $row eq13_out] [dict get $row no_loop] \
                  [dict get $row model] [dict get $row ac] [expr {[dict get $row model] - [dict get $row ac]}]]
    }
    set first [lindex $rows 0]
    set last [lindex $rows end]
    puts [format "%-5s %11.3f %13.3f %14.3f %10.3f %8.3f" change \
              {*}[lmap key {eq13 eq13_out no_loop model ac} { expr {[dict get $last $key] - [dict get $first $key]} }]]
    puts ""
    puts "Where equation (13) and our circuit differ:"
    puts "- (12) and (13) give I_Rf x R_feq, the amplifier's input; the output is G times it (column eq 13 x G)"
    puts "- rc is the loop OTA's output resistance, so s rc C is huge at 40 kHz and (13) sees no path at all"
    puts "- (8) takes A = G; the model uses the buffer's two-port, measured alone"
    puts "- (13) has no DC loop; ours drives G from OUT, and that term is the whole change from 10 nA to 300 uA"
    puts "- (13) drops C_TIA; the model keeps c_in, c_out and Cf"
    puts ""
    foreach row $rows {
        set point [dict get $row point]
        puts [format "model_db_%s = %.4f" $point [dict get $row model]]
        puts [format "ac_db_%s = %.4f" $point [dict get $row ac]]
    }
    puts [format "change_model_db = %.4f" [expr {[dict get $last model] - [dict get $first model]}]]
    puts [format "change_ac_db = %.4f" [expr {[dict get $last ac] - [dict get $first ac]}]]
}

proc tf::main {arguments} {
    variable root
    set path [file join $root build analysis tf_values.txt]
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-values"} {
        set path [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error "tf: usage: tf.tcl \[-values FILE\]"
    }
    set values [read_values $path]
    set rows [rows $values]
    print $values $rows
    set problems [judge $rows]
    foreach problem $problems {
        puts "tf: $problem"
    }
    expr {[llength $problems] ? 1 : 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tf::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
