# MIM benches against hand figures: caps_boot's bottom plate, caps_1_2_4's mismatch sigma.
# tclsh benches/caps_hand.tcl [RUN]
# (RUN: a signoff run folder, default build/signoff/prims_sky130; exit 1 on a
# disagreement, 2 when an input is missing)

source [file join [file dirname [file normalize [info script]]] ratio_run.tcl]
set root $ratio::root
lappend auto_path [file join $root ragcell]
package require ragcell

set bottom_tolerance 0.25
set sigma_tolerance 0.40
set run [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff prims_sky130]}]]
set status 0

proc fail {message} {
    puts stderr "caps_hand: $message"
    exit 2
}

proc read_text {path} {
    if {[catch {open $path} stream]} { fail "cannot read $path" }
    set text [read $stream]
    close $stream
    return $text
}

# a figure of one bench run, or a failure
proc run_figure {run bench corner name} {
    set log [file join $run spec $bench $corner run.log]
    set result [ratio::parse [read_text $log]]
    set figures [dict get $result figures]
    if {[llength [dict get $result errors]] || ![dict exists $figures $name]} {
        fail "$log has no clean $name"
    }
    dict get $figures $name
}

# first number after a pattern, with the line it stood on
proc number_after {path pattern {from ""}} {
    set number 0
    set started [expr {$from eq ""}]
    foreach line [split [read_text $path] \n] {
        incr number
        if {!$started} {
            set started [regexp $from $line]
            continue
        }
        if {[regexp $pattern $line - value]} { return [list $value $number] }
    }
    fail "$path: nothing matches $pattern"
}

set kit [ragcell::kit sky130]
set recipe [read_text [file join $root cells sky130.tcl]]
foreach cell {caps_boot caps_1_2_4} {
    if {![regexp -line "^\\s*$cell\\s+(\\{.*\\})\\s*\$" $recipe - parameters]} {
        fail "cells/sky130.tcl has no recipe line for $cell"
    }
    dict set plans $cell [ragcell::caps_plan $kit [list -name $cell {*}[lindex $parameters 0]]]
}

# Bottom plate: caps_boot's units sit on one metal3 sheet, the units and
# their gaps with the plate's margin round them.
set pdk $ratio::pdk
set tech [file join $pdk sky130A libs.tech magic sky130A.tech]
lassign [number_after $tech {^\s*defaultareacap\s+allm3\s+metal3\s+(\S+)} {^extract}] area_cap area_line
lassign [number_after $tech {^\s*defaultperimeter\s+allm3\s+metal3\s+(\S+)} {^extract}] fringe_cap fringe_line
dict with plans caps_boot {
    set unit_rows [llength $placement]
    set enclosure [ragcell::rule $kit m3_mim_enc]
    set sheet_w [expr {$columns * $w + ($columns - 1) * $gap_x + 2 * $enclosure}]
    set sheet_h [expr {$unit_rows * $l + ($unit_rows - 1) * $gap_y + $enclosure + $margin}]
}
set sheet_area [expr {$sheet_w * $sheet_h}]
set sheet_perimeter [expr {2 * ($sheet_w + $sheet_h)}]
set hand_pf [expr {($sheet_area * $area_cap + $sheet_perimeter * $fringe_cap) * 1e-6}]
set bench_pf [run_figure $run caps_boot tt_27 bottom_pf]

puts "tech = $tech"
puts [format "metal3_area_af_um2 = %s" $area_cap]
puts "metal3_area_line = $area_line"
puts [format "metal3_fringe_af_um = %s" $fringe_cap]
puts "metal3_fringe_line = $fringe_line"
puts [format "sheet_w_um = %.3f" $sheet_w]
puts [format "sheet_h_um = %.3f" $sheet_h]
puts [format "hand_bottom_pf = %.4f" $hand_pf]
puts [format "bench_bottom_pf = %.4f" $bench_pf]
puts [format "bottom_ratio = %.3f" [expr {$bench_pf / $hand_pf}]]
if {abs($bench_pf / $hand_pf - 1) > $bottom_tolerance} {
    puts "caps_hand: caps_boot bottom plate: bench and hand differ by more than [expr {round(100 * $bottom_tolerance)}]%"
    set status 1
}

# Mismatch: each unit varies on its own by k / sqrt(area), so terminal i of
# n_i among N units spreads in share by k / sqrt(area) * sqrt(1/n_i - 1/N).
# ngspice runs the continuous library's MIM; the kit's model card in libs.ref
# is printed beside it.
set continuous [file join $pdk sky130A libs.tech combined continuous]
lassign [number_after [file join $continuous models_global.spice] {sw_mm_cmim\s*=\s*(\S+)}] simulated_k
lassign [number_after [file join $continuous parameters_cap_nom.spice] \
             {sw_cap_mim_dw\s*=\s*\{([0-9.]+(?:[eE][-+]?[0-9]+)?)}] simulated_dw
set card [file join $pdk sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__cap_mim_m3_1.model.spice]
lassign [number_after $card {AGAUSS\(0,1.0,1\)\*0\.01\*([0-9.]+)\*}] card_pct
dict with plans caps_1_2_4 {
    set total [tcl::mathop::+ {*}$counts]
    set simulated_area [expr {($w + $simulated_dw * 1e6) * ($l + $simulated_dw * 1e6)}]
    set simulated_sigma [expr {100 * $simulated_k / sqrt($simulated_area)}]
    set card_sigma [expr {$card_pct / sqrt($w * $l)}]
}
puts [format "simulated_k_pct_um = %.3f" [expr {100 * $simulated_k}]]
puts [format "card_k_pct_um = %.3f" $card_pct]
puts [format "unit_sigma_pct = %.4f" $simulated_sigma]
puts [format "card_unit_sigma_pct = %.4f" $card_sigma]

set index 0
foreach count [dict get $plans caps_1_2_4 counts] {
    incr index
    set samples {}
    for {set sample 1} {$sample <= 40} {incr sample} {
        lappend samples [run_figure $run caps_1_2_4 tt_27_sample_$sample dev${index}_pct]
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / 40.0}]
    set sum 0.0
    foreach value $samples { set sum [expr {$sum + ($value - $mean) ** 2}] }
    set sampled [expr {sqrt($sum / 39.0)}]
    set spread [expr {sqrt(1.0 / $count - 1.0 / $total)}]
    set hand [expr {$simulated_sigma * $spread}]
    set card [expr {$card_sigma * $spread}]
    puts [format "c%d_hand_sigma_pct = %.4f" $index $hand]
    puts [format "c%d_card_sigma_pct = %.4f" $index $card]
    puts [format "c%d_sampled_sigma_pct = %.4f" $index $sampled]
    puts [format "c%d_ratio = %.3f" $index [expr {$sampled / $hand}]]
    puts [format "c%d_card_ratio = %.3f" $index [expr {$sampled / $card}]]
    if {abs($sampled / $card - 1) > $sigma_tolerance} {
        puts "caps_hand: note: C$index: the model card's [format %.1f $card_pct]% um is not what ngspice samples;\
              the continuous library's [format %.2f [expr {100 * $simulated_k}]]% um is"
    }
    if {abs($sampled / $hand - 1) > $sigma_tolerance} {
        puts "caps_hand: caps_1_2_4 C$index: sampled and hand sigma differ by more than [expr {round(100 * $sigma_tolerance)}]%"
        set status 1
    }
}
exit $status
