# Studies outside CI: the noise completion and the figure tables

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root design studies noise_completed.tcl]
source [file join $root design studies figure_tables.tcl]
set studies_cases [file join $root tests cases]

proc studies_error {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# noise completion, worked by hand with Rf = 100 kOhm, Rp0 = 1 MOhm and .noise 0.6 nA.
# tt_27: sheet 2000, card factor 1 + (-1.47e-3 - 1e-3) x 2 + 2.7e-6 x 4 = 0.9950708;
# 4kT x 1.97 MHz = 4 x 4.14402e-21 x 1.97e6 = 3.26549e-14, times (1e-5 + 1e-6) / 0.9950708
# gives 3.60983e-19 A2, 0.6008 nA; completed sqrt(0.36 + 0.36098) = 0.8491 nA.
test studies-completed-tt {tt_27} -body {
    lmap value [completed tt_27 0.6 1e5 1e6] { format %.4f $value }
} -result {0.9951 0.6008 0.8491}

# ss_lowp_85: sheet 1700 (0.85), card factor 1 + (-1.47e-3 - 8.5e-4) x 60 + 2.7e-6 x 3600
# = 0.87052, scale 0.739942; kT at 358.15 K. Added 0.7611 nA, completed 0.9692 nA.
test studies-completed-crossing {a crossing's own passives} -body {
    lmap value [completed ss_lowp_85 0.6 1e5 1e6] { format %.4f $value }
} -result {0.7399 0.7611 0.9692}

test studies-completed-sample {a mismatch sample takes its corner's resistors} -body {
    expr {[completed tt_27_sample_3 0.6 1e5 1e6] eq [completed tt_27 0.6 1e5 1e6]}
} -result 1

test studies-corner-garbled {a run name that is no corner} -body {
    studies_error { corner_of xx_27 }
} -result {noise_completed: cannot read the corner of 'xx_27'}

test studies-noise-missing {a run log without in_rms_na gives no figure} -body {
    noise_of [file join $studies_cases no_such_run.log]
} -result {}

# figure tables on a run folder written from tests/cases/figures_case.txt
proc studies_folder {} {
    global root studies_cases
    set folder [file join $root build tests figures_case]
    file delete -force $folder
    set stream [open [file join $studies_cases figures_case.txt]]
    foreach line [split [read $stream] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        lassign $line run name value
        set dir [file join $folder spec op $run]
        file mkdir $dir
        set log [open [file join $dir run.log] a]
        puts $log [expr {$name eq "" ? "Note: nothing printed" : "$name = $value"}]
        close $log
    }
    close $stream
    return $folder
}

proc studies_table {args} {
    global root
    set out [file join $root build tests figures_case.md]
    figure_tables_main [concat [list [studies_folder] $out "Case" "Run: none."] $args]
    set stream [open $out]
    set text [read $stream]
    close $stream
    return $text
}

test studies-table-corners {corner columns in the order given} -body {
    set text [studies_table tt_27 ss_27]
    list [regexp {\| Figure \| tt_27 \| ss_27 \|} $text] [regexp {\| dc_shift_mv \| 0\.5 \| 0\.7 \|} $text]
} -result {1 1}

# least and greatest in both orders: dc_shift's greatest is the later sample, idd's the earlier
test studies-table-samples {least, greatest, mean and sigma over the samples} -body {
    set text [studies_table tt_27 ss_27]
    list [regexp {\| dc_shift_mv \| 0\.4 \| 1 \| 0\.9 \| 2 \| 0\.633333 \| 0\.251661 \| 3 \|} $text] \
        [regexp {\| idd_ma \| 0\.2 \| 3 \| 0\.5 \| 1 \| 0\.333333 \| 0\.152753 \| 3 \|} $text]
} -result {1 1}

test studies-table-empty-run {a run without figures is named} -body {
    regexp {No figures from: tt_27 sample 4\.} [studies_table]
} -result 1

test studies-table-no-folder {a folder that signoff sim did not write} -body {
    studies_error { figure_tables_main [list [file join $root build tests no_such_run] x.md T N] }
} -match glob -result {figure_tables: * is not a folder*}

test studies-table-usage {too few arguments} -body {
    studies_error { figure_tables_main [list a b] }
} -match glob -result {figure_tables: usage*}

cleanupTests
