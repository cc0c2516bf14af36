# Procedures inside Magic: bad parameters paint nothing, a good array draws clean

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
set magicrc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                 sky130A libs.tech magic sky130A.magicrc]

proc magic_run {script {environment {}}} {
    global magicrc
    set command [list env {*}$environment magic -dnull -noconsole -rcfile $magicrc $script]
    set code [catch {exec {*}$command 2>@1} output]
    list $code $output
}

lassign [magic_run [file join $root tests cases magic_params.tcl]] code output
set cases [dict create]
foreach line [split $output \n] {
    if {[regexp {^CASE (\S+) (.*)$} $line - name rest]} { dict set cases $name $rest }
    if {[regexp {^(HOST|GOOD|SMALL|NTAP|LADDER|NMIRROR|PMIRROR|NPAIR|PPAIR) (.*)$} $line - name rest]} { dict append cases $name "$rest " }
}

proc case {name} {
    global cases
    if {![dict exists $cases $name]} { return "case $name did not run" }
    dict get $cases $name
}

foreach {name pattern} {
    ratio_fraction {code=1 new={} message={*-ratio {1 6.5}*not an integer*}}
    ratio_zero     {code=1 new={} message={*holds 0 units*}}
    width_small    {code=1 new={} message={*-w 0.8 over 2 fingers*below the minimum 0.42*}}
    length_small   {code=1 new={} message={*-l = 0.45 is below the minimum 0.5*}}
    type_unknown   {code=1 new={} message={*unknown device type 'pfet'*}}
    kit_unknown    {code=1 new={} message={*unknown kit 'nokit'*}}
    ladder_width   {code=1 new={} message={*-w 0.5 is not one of the fixed widths*}}
    ladder_zero    {code=1 new={} message={*-segments {1 0} holds 0*}}
    ladder_kit     {code=1 new={} message={*unknown kit 'nokit'*}}
    mirror_kit     {code=1 new={} message={*unknown kit 'nokit'*}}
    mirror_ratio   {code=1 new={} message={*-ratio {1 1} in -rows 1*}}
    mirror_length  {code=1 new={} message={*-l = 0.45 is below the minimum 0.5*}}
    mirror_guard   {code=1 new={} message={*-guard must be 0 or 1, got 'on2'*}}
    pair_kit       {code=1 new={} message={*unknown kit 'nokit'*}}
    pair_units     {code=1 new={} message={*-units 3 must be even*}}
    pair_pattern   {code=1 new={} message={*-pattern 'baab' must be abba or cross*}}
    pair_nets      {code=1 new={} message={*must differ*}}
    guard_kind     {code=1 new={} message={*-kind 'nwell'*}}
    guard_space    {code=1 new={} message={*-space = 0.1 is below*}}
    guard_around   {code=1 new={} message={*must be a rectangle*}}
} {
    test magic-$name "bad parameter $name fails and draws nothing" -body {
        case $name
    } -match glob -result $pattern
}

test magic-host {failed guard calls left the host cell empty} -body {
    string trim [case HOST]
} -result {painted=0}

test magic-good {a good array and ring draw clean with all pins} -body {
    string trim [case GOOD]
} -result {drc=0 painted=1 ports={A D1 D2 G NW VSS}}

test magic-small {a minimum-size array (0.42/0.5 fingers) draws clean} -body {
    string trim [case SMALL]
} -result {drc=0 painted=1}

test magic-ladder {a two-row ladder with a guard ring draws clean with its taps as pins} -body {
    string trim [case LADDER]
} -result {drc=0 painted=1 ports={P Q R S VSS}}

test magic-nmos-mirror {an NMOS 1:10 mirror with its guard ring draws clean with all pins} -body {
    string trim [case NMIRROR]
} -result {drc=0 painted=1 ports={D1 D2 S VSS}}

test magic-pmos-mirror {a two-row PMOS mirror without its diode draws clean in its well} -body {
    string trim [case PMIRROR]
} -result {drc=0 painted=1 ports={D1 D2 G NW S VSS}}

test magic-nmos-pair {a cross-coupled NMOS quad draws clean with all pins} -body {
    string trim [case NPAIR]
} -result {drc=0 painted=1 ports={D1 D2 G1 G2 S VSS}}

test magic-pmos-pair {a PMOS pair without the outer guard has its well ring and no VSS} -body {
    string trim [case PPAIR]
} -result {drc=0 painted=1 ports={D1 D2 G1 G2 NW S}}

test magic-ntap {an n-tap guard ring in its own n-well draws clean} -body {
    string trim [case NTAP]
} -result {drc=0 painted=1}

test magic-build-nokit {the recipe runner refuses an unknown kit and writes no cell} -body {
    set out [file join [tcltest::temporaryDirectory] build_nokit]
    file delete -force $out
    lassign [magic_run [file join $root cells build.tcl] [list RAGCELL_KIT=nokit RAGCELL_OUT=$out]] code output
    list $code [regexp {unknown kit 'nokit'} $output] [glob -nocomplain -directory $out */*]
} -result {1 1 {}}

cleanupTests
