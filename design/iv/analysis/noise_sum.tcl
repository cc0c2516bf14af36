# Input noise at 10 nA: a hand sum of its three main terms beside the .noise breakdown, tt 27 C
# tclsh design/iv/analysis/noise_sum.tcl [-values FILE] [-totals FILE]
#
# Hand terms, from the element values of tf_values.tcl:
#   Rf      4kT/Rf
#   path    4kT/Rp0, the path's small-signal resistance at 10 nA
#   TIA     en^2 |1/Rf + j 2 pi f (c_in + Cf)|^2 with en^2 = 2 x 4kT (2/3) / gm1 x (1 + gm3/gm1),
#           the pair and its mirror in saturation, thermal part only
# The .noise breakdown is ngspice's per-device integrated input noise (pts_per_summary),
# grouped into the same terms. -totals reads a saved breakdown instead of running ngspice.

namespace eval noise_sum {
    variable here [file dirname [file normalize [info script]]]
    variable low 30e3
    variable high 2e6
    variable celsius 27
    variable boltzmann 1.380649e-23
    # hand against .noise for the TIA's thermal term: inside a factor of 1.5 either way
    variable factor 1.5
    # the groups' squares against the total
    variable closure 0.02
    variable groups {
        rf       {^inoise_total_r\.xdut\.xrf_}
        path     {^inoise_total_r\.xdut\.xpath\.}
        tia      {^inoise_total\.m\.xdut\.xtia\.}
        buffer   {\.xdut\.xbuf\.}
    }
}
source [file join $noise_sum::here tf.tcl]
source [file join $noise_sum::here tf_values.tcl]

# name -> value for every "inoise_total... = number" line; any other inoise_total line is an error
proc noise_sum::read_totals {text} {
    set totals [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![string match inoise_total* $line]} continue
        if {![regexp {^(inoise_total\S*) = (\S+)$} $line - name value] || ![tf::decimal $value]} {
            error "noise_sum: line $number: cannot read '$line'"
        }
        dict set totals $name [expr {double($value)}]
    }
    if {![dict exists $totals inoise_total]} {
        error "noise_sum: the breakdown has no inoise_total"
    }
    return $totals
}

# Device totals: MOS entries whose sources follow as NAME.source, resistor entries
# (inoise_total_r.) without their _thermal or _1overf parts, and any other leaf.
proc noise_sum::devices {totals} {
    set parents [dict create]
    dict for {name value} $totals {
        set parent [string range $name 0 [expr {[string last . $name] - 1}]]
        if {[dict exists $totals $parent] && $parent ne "inoise_total"} {
            dict set parents $parent 1
        }
    }
    set devices [dict create]
    dict for {name value} $totals {
        if {$name eq "inoise_total"} continue
        if {[string match inoise_total_r.* $name]} {
            if {[regexp {_(thermal|1overf)$} $name]} continue
        } else {
            set parent [string range $name 0 [expr {[string last . $name] - 1}]]
            if {[dict exists $parents $parent]} continue
        }
        dict set devices $name $value
    }
    return $devices
}

# rms in A of each group, the TIA split into thermal (.id) and flicker (.1overf)
proc noise_sum::group {totals} {
    variable groups
    variable closure
    set squares [dict create rest 0.0 tia_thermal 0.0 tia_flicker 0.0]
    dict for {key pattern} $groups { dict set squares $key 0.0 }
    set devices [devices $totals]
    dict for {name value} $devices {
        set found rest
        dict for {key pattern} $groups {
            if {[regexp $pattern $name]} {
                set found $key
                break
            }
        }
        dict set squares $found [expr {[dict get $squares $found] + $value * $value}]
        if {$found eq "tia"} {
            foreach {part suffix} {tia_thermal id tia_flicker 1overf} {
                if {[dict exists $totals $name.$suffix]} {
                    set share [dict get $totals $name.$suffix]
                    dict set squares $part [expr {[dict get $squares $part] + $share * $share}]
                }
            }
        }
    }
    set sum 0.0
    foreach key [concat [dict keys $groups] rest] {
        set sum [expr {$sum + [dict get $squares $key]}]
    }
    set total [dict get $totals inoise_total]
    if {$total <= 0 || abs(sqrt($sum) / $total - 1) > $closure} {
        error [format "noise_sum: the devices add up to %.4g A, inoise_total is %.4g A" [expr {sqrt($sum)}] $total]
    }
    set rms [dict create total $total]
    dict for {key value} $squares { dict set rms $key [expr {sqrt($value)}] }
    return $rms
}

# hand terms in A rms from tf.tcl's values at 10 nA
proc noise_sum::hand {values} {
    variable low
    variable high
    variable celsius
    variable boltzmann
    set kt [expr {$boltzmann * ($celsius + 273.15)}]
    set band [expr {$high - $low}]
    set rf [dict get $values rf]
    set gm1 [dict get $values gm_tia_10n]
    set gm3 [dict get $values gm_mirror_10n]
    set capacitance [expr {[dict get $values c_in_10n] + [dict get $values cf]}]
    set en2 [expr {2 * 4 * $kt * (2.0 / 3) / $gm1 * (1 + $gm3 / $gm1)}]
    set shaped [expr {$band / ($rf * $rf) + pow(2 * acos(-1) * $capacitance, 2) * (pow($high, 3) - pow($low, 3)) / 3}]
    set terms [dict create \
                   rf [expr {sqrt(4 * $kt / $rf * $band)}] \
                   path [expr {sqrt(4 * $kt / [dict get $values rp_10n] * $band)}] \
                   tia_thermal [expr {sqrt($en2 * $shaped)}] \
                   en_nv [expr {sqrt($en2) * 1e9}]]
    dict set terms sum [expr {sqrt(pow([dict get $terms rf], 2) + pow([dict get $terms path], 2) + pow([dict get $terms tia_thermal], 2))}]
    return $terms
}

proc noise_sum::judge {hand rms} {
    variable factor
    set ratio [expr {[dict get $hand tia_thermal] / [dict get $rms tia_thermal]}]
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        return [list [format "the TIA's thermal term is %.3f nA by hand and %.3f nA in .noise (ratio %.2f, beyond %g)" \
                          [expr {[dict get $hand tia_thermal] * 1e9}] [expr {[dict get $rms tia_thermal] * 1e9}] $ratio $factor]]
    }
    return {}
}

proc noise_sum::simulate {} {
    set lines [concat [tfv::header] [tfv::bench 10n] [list ".control" "set num_threads=1"] [tfv::settle] \
                   [list "if settled eq 1" "noise v(out) iin lin 400 30k 2meg 1" "print all" \
                        "else" "echo \"no settled operating point\"" "end" ".endc"]]
    set folder [file join $tfv::root build analysis noise_sum]
    set result [ratio::simulate $folder "iv_converter noise breakdown at 10n" $lines]
    if {[dict get $result code] != 0 || [llength [dict get $result errors]]} {
        error "noise_sum: ngspice failed (exit [dict get $result code]); see [dict get $result log]"
    }
    set stream [open [dict get $result log]]
    set text [read $stream]
    close $stream
    return $text
}

proc noise_sum::print {hand rms} {
    set na {{value} { format %.4f [expr {$value * 1e9}] }}
    puts "input noise at 10 nA, tt 27 C, 30 kHz to 2 MHz, nA rms"
    puts [format "%-34s %8s %8s" term hand .noise]
    foreach {key title} {rf "Rf thermal" path "path thermal" tia_thermal "TIA thermal (pair and mirror)"} {
        puts [format "%-34s %8s %8s" $title [apply $na [dict get $hand $key]] [apply $na [dict get $rms $key]]]
    }
    foreach {key title} {tia_flicker "TIA flicker" buffer "buffer" rest "all else"} {
        puts [format "%-34s %8s %8s" $title - [apply $na [dict get $rms $key]]]
    }
    puts [format "%-34s %8s %8s" "hand sum of the three / .noise" [apply $na [dict get $hand sum]] [apply $na [dict get $rms total]]]
    # what .noise leaves out of Rf and the path, put back by hand
    set missing 0.0
    foreach key {rf path} {
        set missing [expr {$missing + max(0.0, pow([dict get $hand $key], 2) - pow([dict get $rms $key], 2))}]
    }
    set completed [expr {sqrt(pow([dict get $rms total], 2) + $missing)}]
    puts ""
    puts [format "en_hand_nv = %.3f" [dict get $hand en_nv]]
    foreach key {rf path tia_thermal} {
        puts [format "%s_ratio = %.3f" $key [expr {[dict get $hand $key] / [dict get $rms $key]}]]
    }
    puts [format "noise_sim_na = %.4f" [expr {[dict get $rms total] * 1e9}]]
    puts [format "noise_hand_sum_na = %.4f" [expr {[dict get $hand sum] * 1e9}]]
    puts [format "noise_completed_na = %.4f" [expr {$completed * 1e9}]]
}

proc noise_sum::main {arguments} {
    set options [dict create -values [file join $tfv::root build analysis tf_values.txt] -totals ""]
    if {[llength $arguments] % 2} {
        error "noise_sum: usage: noise_sum.tcl \[-values FILE\] \[-totals FILE\]"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "noise_sum: unknown option '$option'"
        }
        dict set options $option $value
    }
    set hand [hand [tf::read_values [dict get $options -values]]]
    if {[dict get $options -totals] eq ""} {
        set text [simulate]
    } else {
        set path [dict get $options -totals]
        if {![file readable $path]} {
            error "noise_sum: $path is missing or unreadable"
        }
        set stream [open $path]
        set text [read $stream]
        close $stream
    }
    set rms [group [read_totals $text]]
    print $hand $rms
    set problems [judge $hand $rms]
    foreach problem $problems {
        puts "noise_sum: $problem"
    }
    expr {[llength $problems] ? 1 : 0}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_sum::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
