# MN1 alone and one unit segment at tt 27 C, written as the model file of req.tcl
# tclsh design/iv/analysis/req_model.tcl [-netlist FILE] [-out FILE]

set here [file dirname [file normalize [info script]]]
source [file join $here req.tcl]
source [file join $req::root benches ratio_run.tcl]

proc req::measure {netlist_path out} {
    variable root
    file delete $out
    set netlist [read_netlist $netlist_path]
    set device [dict get $netlist device]

    # MN1's share of 10 uA and 300 uA if the mirror took all of it, and a weak-inversion point
    set currents [dict create weak 10e-9 lo [expr {10e-6 / 7}] hi [expr {300e-6 / 7}]]
    set source 0.6
    set step 0.01
    set temperature 27

    set lines [list ".lib $ratio::models tt" ".temp $temperature" \
                   "Vsource a 0 $source" "Imn1 0 g [dict get $currents weak]"]
    for {set finger 1} {$finger <= [dict get $netlist mn1_fingers]} {incr finger} {
        lappend lines "XM1_$finger g g a a $device w=[dict get $netlist finger_width] l=[dict get $netlist mn1_length]"
    }
    lappend lines "Vend end 0 [expr {$source + $step}]" \
        "Xunit end a 0 [dict get $netlist segment] l=[dict get $netlist r_length]"
    set probe "@m.xm1_1.m$device"
    lappend lines ".control" "set num_threads=1" "set numdgt=9" "op" \
        "let r_unit = $step / (-i(vend))" \
        "let gm_id_weak = $probe\[gm\] / $probe\[id\]" \
        "print r_unit gm_id_weak"
    foreach point {lo hi} {
        lappend lines "alter imn1 dc = [dict get $currents $point]" "op" \
            "let vgs_$point = v(g) - v(a)" "print vgs_$point"
    }
    lappend lines ".endc"

    set result [ratio::simulate [file join $root build analysis model] "MN1 and one unit segment" $lines]
    if {[dict get $result code] != 0 || [llength [dict get $result errors]]} {
        error "req_model: ngspice failed (exit [dict get $result code]); see [dict get $result log]"
    }
    set model [dict create temperature $temperature i_weak [dict get $currents weak]]
    foreach name {gm_id_weak vgs_lo vgs_hi r_unit} {
        set value [ratio::figure $result $name]
        if {$value eq ""} {
            error "req_model: ngspice printed no $name; see [dict get $result log]"
        }
        dict set model $name $value
    }
    dict set model i_lo [dict get $currents lo]
    dict set model i_hi [dict get $currents hi]
    foreach key {r_length mn1_width mn1_length} {
        dict set model $key [dict get $netlist $key]
    }

    set stream [open $out w]
    set shown [file normalize $netlist_path]
    if {[string first $root/ $shown] == 0} {
        set shown [string range $shown [string length $root/] end]
    }
    puts $stream "# written by design/iv/analysis/req_model.tcl from $shown: tt, $temperature C, A at $source V, segment at $step V"
    foreach key $req::model_keys {
        puts $stream "$key = [format %.9g [dict get $model $key]]"
    }
    close $stream
}

set options [dict create -netlist [file join $req::root build sky130 spice dcpath.spice] \
                 -out [file join $req::root build analysis req_model.txt]]
if {[llength $argv] % 2} {
    puts stderr "req_model: usage: req_model.tcl \[-netlist FILE\] \[-out FILE\]"
    exit 1
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "req_model: unknown option '$option'"
        exit 1
    }
    dict set options $option $value
}
file mkdir [file dirname [dict get $options -out]]
if {[catch {req::measure [dict get $options -netlist] [dict get $options -out]} message]} {
    puts stderr $message
    exit 1
}
puts "req_model: wrote [dict get $options -out]"
