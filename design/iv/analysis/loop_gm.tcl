# Gm and DC gain of iv_loop by hand, beside the loop_gm bench at tt_27 and ff_m40
# tclsh design/iv/analysis/loop_gm.tcl

set split 64
set units 40
set unit_length 20.0
set gmin 1e-12

# res_xhigh_po_0p69 unit by the kit's card: body rs leff / weff and two heads
proc unit_ohm {sheet head_factor} {
    global unit_length
    set width [expr {0.69 - 0.056}]
    set body [expr {$sheet * ($unit_length - 0.0592) / $width}]
    set head [expr {188.2 / ($width + 1.41) * $head_factor}]
    return [expr {$body + 2 * $head}]
}

# From an .op of the cell biased as in the bench, OUT at 1.3 V and both inputs at 2.2 V:
# tail current, XM1's gm/Id and n = 1 + gmb/gm, and k, the output unit's current
# over one load unit's (its drain sits 0.5 to 0.65 V higher). source and sink are
# the output cascode's gm + gmb, its gds and its unit's gds, in S. Then the bench's
# gm_ns and a0_130.
set corners {
    tt_27 {
        sheet 2000 head_factor 1.0
        tail 159.2e-9 gm_id 20.50 n 1.253 k 0.967
        source {6.084e-8 2.169e-10 1.848e-10}
        sink {6.014e-8 7.148e-11 2.072e-10}
        gm_bench 7.958 a0_bench 2736
    }
    ff_m40 {
        sheet 1700 head_factor 0.875
        tail 148.2e-9 gm_id 26.25 n 1.250 k 0.952
        source {6.685e-8 2.466e-10 2.064e-10}
        sink {7.032e-8 7.575e-11 3.060e-10}
        gm_bench 9.263 a0_bench 2994
    }
}

set status 0
foreach {corner figures} $corners {
    dict with figures {}
    set resistance [expr {$units * [unit_ohm $sheet $head_factor]}]
    set gm_pair [expr {$gm_id * $tail}]

    # the body effect scales the degeneration by n
    set gm_plain [expr {1.0 / ($split * ($n * $resistance / 2 + 1 / $gm_pair))}]
    set gm_hand [expr {$k * $gm_plain}]

    # each cascoded side conducts gds_cascode gds_unit / (gm + gmb); ngspice adds gmin at both drains on OUT
    set conductance [expr {2 * $gmin}]
    foreach side [list $source $sink] {
        lassign $side gm_cascode gds_cascode gds_unit
        set conductance [expr {$conductance + $gds_cascode * $gds_unit / $gm_cascode}]
    }
    set a0_hand [expr {$gm_hand / $conductance}]

    set gm_ratio [expr {$gm_hand * 1e9 / $gm_bench}]
    set a0_ratio [expr {$a0_hand / $a0_bench}]
    puts "corner = $corner"
    puts [format "r_mohm = %.4f" [expr {$resistance / 1e6}]]
    puts [format "gm_plain_ns = %.3f" [expr {$gm_plain * 1e9}]]
    puts [format "gm_hand_ns = %.3f" [expr {$gm_hand * 1e9}]]
    puts [format "gm_bench_ns = %.3f" $gm_bench]
    puts [format "gm_ratio = %.3f" $gm_ratio]
    puts [format "gout_hand_ps = %.3f" [expr {$conductance * 1e12}]]
    puts [format "a0_hand = %.0f" $a0_hand]
    puts [format "a0_bench = %.0f" $a0_bench]
    puts [format "a0_ratio = %.3f" $a0_ratio]
    if {abs($gm_ratio - 1) > 0.2 || abs($a0_ratio - 1) > 0.2} {
        puts "loop_gm: $corner: hand and bench differ by more than 20%"
        set status 1
    }
}
exit $status
