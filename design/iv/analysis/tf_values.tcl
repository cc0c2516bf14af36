# Element values of equation (13) for tf.tcl, from the converter and its blocks at tt 27 C
# tclsh design/iv/analysis/tf_values.tcl [-out FILE]
#
# Deck 1 solves the converter at each DC point as the op bench does and takes the
# TIA's gm and output conductance from its devices, the node voltages, and the
# .ac transimpedance at 40 kHz. Deck 2 biases each block alone at those voltages:
# the path at the point's current with A held; the buffer as a follower into the
# path, driven once from G with IN held and once from IN with G held; the loop OTA
# with its output held at G; and one unit each of Rf, C and Cf.

namespace eval tfv {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname [file dirname $here]]]
    variable points {10n 300u}
    variable frequency 40e3
    variable temperature 27
    variable nfet sky130_fd_pr__nfet_g5v0d10v5
    variable pfet sky130_fd_pr__pfet_g5v0d10v5
}
source [file join $tfv::root benches ratio_run.tcl]

proc tfv::includes {} {
    variable root
    lmap path {build/sky130/spice/dcpath.spice design/iv/sky130/iv_buffer.spice
        design/iv/sky130/iv_loop.spice design/iv/sky130/iv_converter.spice} {
        set full [file join $root $path]
        if {![file readable $full]} {
            error "tf_values: $path is missing; run make cells"
        }
        string cat ".include $full"
    }
}

# Rf, C and Cf units of iv_converter: Rf must be one series chain from OUT to IN
proc tfv::units {path} {
    set stream [open $path]
    set text [regsub -all {\n\+} [read $stream] " "]
    close $stream
    if {![regexp {(?s)\n\.subckt iv_converter [^\n]*\n(.*?)\n\.ends} $text - body]} {
        error "tf_values: $path has no iv_converter"
    }
    set rf {}
    set caps {}
    set cf {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $words 0] {
            {^XRF_[0-9]+$} { lappend rf $words }
            {^XC_[0-9]+$} { lappend caps $words }
            {^XCF$} { lappend cf $words }
        }
    }
    if {[llength $rf] == 0 || [llength $caps] == 0 || [llength $cf] != 1} {
        error "tf_values: iv_converter needs XRF_ units, XC_ units and one XCF"
    }
    set node OUT
    set left $rf
    while {$node ne "IN"} {
        set next [lsearch -index 1 $left $node]
        if {$next < 0} {
            error "tf_values: Rf is not one series chain from OUT to IN (stops at $node)"
        }
        set node [lindex $left $next 2]
        set left [lreplace $left $next $next]
    }
    if {[llength $left]} {
        error "tf_values: [llength $left] Rf units are off the chain from OUT to IN"
    }
    # Rf units carry a body net before the device, capacitors none
    foreach group [list $rf $caps] first {4 3} {
        set device [lrange [lindex $group 0] $first end]
        foreach words $group {
            if {[lrange $words $first end] ne $device} {
                error "tf_values: [lindex $words 0] differs from the other units of its group"
            }
        }
    }
    foreach words $caps {
        if {[lrange $words 1 2] ne {G IN}} {
            error "tf_values: [lindex $words 0] is not between G and IN"
        }
    }
    if {[lrange [lindex $cf 0] 1 2] ne {OUT IN}} {
        error "tf_values: XCF is not between OUT and IN"
    }
    dict create rf_count [llength $rf] rf_device [lrange [lindex $rf 0] 4 end] \
        c_count [llength $caps] c_device [lrange [lindex $caps 0] 3 end] \
        cf_device [lrange [lindex $cf 0] 3 end]
}

proc tfv::header {} {
    variable temperature
    concat [list ".lib $ratio::models tt" ".temp $temperature"] [includes]
}

# the converter bench's circuit at one DC point
proc tfv::bench {point} {
    list "Vdd vdd 0 3.0" "Vpd vpd 0 3.0" "Iin vpd in dc $point ac 1" "Cpd vpd in 5p" \
        "Cload out 0 1p" "Xdut vdd 0 in out iv_converter"
}

# Control lines that solve the operating point with the op bench's five settings
# until it passes the bench's check; the last settings stay for what follows.
proc tfv::settle {} {
    set lines [list "let settled = 0"]
    foreach {shunt factor reltol} {1e15 10 1e-4  1e15 3 1e-4  1e14 10 1e-4  1e15 5 1e-4  1e15 10 1e-3} {
        lappend lines "if settled eq 0" "reset" \
            "option noopiter keepopinfo rshunt=$shunt gminfactor=$factor reltol=$reltol" "op" \
            "let outside = (v(out) lt -0.05) + (v(out) gt 3.05) + (v(in) lt -0.05) + (v(in) gt 3.05)" \
            "let outside = outside + (v(xdut.a) lt -0.05) + (v(xdut.a) gt 3.05)" \
            "let outside = outside + (v(xdut.g) lt -0.05) + (v(xdut.g) gt 3.05)" \
            "let divider = abs(v(xdut.vref) - v(xdut.xref.tap))" \
            "if outside eq 0 & divider lt 1m" "let settled = 1" "end" "end"
    }
    return $lines
}

# the converter at one point, solved and checked as in benches/op.sp
proc tfv::converter {point} {
    variable frequency
    variable nfet
    variable pfet
    set lines [concat [header] [bench $point] [list ".control" "set num_threads=1"] [settle]]
    lappend lines "if settled eq 1" "echo \"settled = 1\""
    foreach {name node} {v_out out v_in in v_a xdut.a v_g xdut.g v_vref xdut.vref} {
        lappend lines "let $name = v($node)" "echo \"$name = \$&$name\""
    }
    # the INN side of the pair and its mirror output drive OUT
    set m2 [lmap unit {1 2 3 4} { string cat "@m.xdut.xtia.xm2_$unit.m$nfet" }]
    set m4 [lmap unit {1 2} { string cat "@m.xdut.xtia.xm4_$unit.m$pfet" }]
    lappend lines "let gm_tia = [join [lmap m $m2 { string cat "$m\[gm\]" }] { + }]" \
        "let gm_mirror = [join [lmap m $m4 { string cat "$m\[gm\]" }] { + }]" \
        "let go_tia = [join [lmap m [concat $m2 $m4] { string cat "$m\[gds\]" }] { + }]" \
        "let c_in = 5p + [join [lmap m $m2 { string cat "$m\[cgg\]" }] { + }]" \
        "let c_out = 1p + [join [lmap m [concat $m2 $m4] { string cat "$m\[capbd\]" }] { + }]"
    foreach name {gm_tia gm_mirror go_tia c_in c_out} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines "ac lin 1 $frequency $frequency" \
        "let tz_ac = vdb(out)" \
        "let gain = -v(out) / v(in)" \
        "let track = v(xdut.a) / v(xdut.g)" \
        "let gac_re = real(gain)" "let gac_im = imag(gain)" \
        "let lac_re = 1 - real(track)" "let lac_im = -imag(track)" \
        "let follow = v(xdut.a) / v(in)" \
        "let lin_re = 1 - real(follow)" "let lin_im = -imag(follow)"
    foreach name {tz_ac gac_re gac_im lac_re lac_im lin_re lin_im} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines "else" "echo \"no settled operating point\"" "end" ".endc"
    return $lines
}

# the blocks alone at the converter's voltages
proc tfv::blocks {point voltages units} {
    variable frequency
    dict with voltages {}
    set lines [header]
    lappend lines "Vdd vdd 0 3.0" "Vps ps 0 3.0" \
        "* the loop OTA, inputs at OUT and VREF, output held at G" \
        "Xbl vdd 0 lbn lbp iv_bias" \
        "Vlo lo 0 dc $v_out ac 1" "Vlr lr 0 dc $v_vref" "Vlg lg 0 dc $v_g ac 0" \
        "Xloop vdd 0 lo lr lg lbn lbp iv_loop" \
        "* the buffer as a follower from G into the path; A per G with IN held, then per IN with G held" \
        "Xbb vdd 0 bbn bbp iv_bias" \
        "Vbg bg 0 dc $v_g ac 1" "Vbi bi 0 dc $v_in" \
        "Xbuf vdd 0 bg ba ba bbn bbp iv_buffer" "Xbpath bi ba vdd 0 dcpath" \
        "* the path at the point's current, A held" \
        "Ip ps pn dc $point ac 1" "Vpa pa 0 dc $v_a" "Xpath pn pa vdd 0 dcpath" \
        "* one unit each of Rf, C and Cf at their own common modes" \
        [format "Vr1 r1 0 dc %.6f" [expr {$v_in + 0.005}]] \
        [format "Vr2 r2 0 dc %.6f" [expr {$v_in - 0.005}]] \
        "Xr r1 r2 0 [join [dict get $units rf_device]]" \
        "Vc1 c1 0 dc $v_g ac 1" "Vc2 c2 0 dc $v_in" "Xc c1 c2 [join [dict get $units c_device]]" \
        "Vf1 f1 0 dc $v_out ac 1" "Vf2 f2 0 dc $v_in" "Xf f1 f2 [join [dict get $units cf_device]]" \
        ".control" "set num_threads=1" "set numdgt=10" \
        "option noopiter rshunt=1e15 gminfactor=10 reltol=1e-4" \
        "op" "let r_unit = 0.01 / (-i(vr1))" "echo \"r_unit = \$&r_unit\"" \
        "ac lin 1 $frequency $frequency" \
        "let omega = 2 * pi * $frequency" \
        "let gm_loop_re = real(i(vlg))" "let gm_loop_im = imag(i(vlg))" \
        "let leak_re = 1 - real(v(ba))" "let leak_im = -imag(v(ba))" \
        "let rp = real(v(pn))" \
        "let c_unit = abs(i(vc1)) / omega" "let cf_unit = abs(i(vf1)) / omega"
    foreach name {gm_loop_re gm_loop_im leak_re leak_im rp c_unit cf_unit} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines \
        "alter vlo acmag = 0" "alter vbg acmag = 0" "alter ip acmag = 0" \
        "alter vc1 acmag = 0" "alter vf1 acmag = 0" "alter vlg acmag = 1" "alter vbi acmag = 1" \
        "ac lin 1 $frequency $frequency" \
        "let go_loop = -real(i(vlg))" \
        "let pass_re = real(v(ba))" "let pass_im = imag(v(ba))"
    foreach name {go_loop pass_re pass_im} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines ".endc"
    return $lines
}

# the named figures of one deck; who prefixes the errors
proc tfv::run {folder title lines names {who tf_values}} {
    set result [ratio::simulate $folder $title $lines]
    if {[dict get $result code] != 0 || [llength [dict get $result errors]]} {
        error "$who: ngspice failed on $title (exit [dict get $result code]); see [dict get $result log]"
    }
    set values [dict create]
    foreach name $names {
        set value [ratio::figure $result $name]
        if {$value eq ""} {
            error "$who: $title printed no $name; see [dict get $result log]"
        }
        dict set values $name $value
    }
    return $values
}

proc tfv::measure {out} {
    variable root
    variable points
    variable frequency
    variable temperature
    set units [units [file join $root design iv sky130 iv_converter.spice]]
    set build [file join $root build analysis tf]
    set values [dict create]
    foreach point $points {
        set converter [run [file join $build converter_$point] "iv_converter at $point" [converter $point] \
                           {settled v_out v_in v_a v_g v_vref gm_tia gm_mirror go_tia c_in c_out tz_ac gac_re gac_im lac_re lac_im lin_re lin_im}]
        set voltages [dict filter $converter key v_*]
        set blocks [run [file join $build blocks_$point] "iv_converter blocks at $point" [blocks $point $voltages $units] \
                        {r_unit gm_loop_re gm_loop_im leak_re leak_im rp c_unit cf_unit go_loop pass_re pass_im}]
        if {$point eq [lindex $points 0]} {
            dict set values rf [expr {[dict get $units rf_count] * [dict get $blocks r_unit]}]
            dict set values c [expr {[dict get $units c_count] * [dict get $blocks c_unit]}]
            dict set values cf [dict get $blocks cf_unit]
        }
        foreach name {gm_tia gm_mirror go_tia c_in c_out tz_ac gac_re gac_im lac_re lac_im lin_re lin_im} {
            dict set values ${name}_$point [dict get $converter $name]
        }
        foreach name {rp leak_re leak_im pass_re pass_im gm_loop_re gm_loop_im go_loop} {
            dict set values ${name}_$point [dict get $blocks $name]
        }
    }

    set stream [open $out w]
    puts $stream "# written by design/iv/analysis/tf_values.tcl: tt, $temperature C, [format %g $frequency] Hz, points $points"
    puts $stream "frequency = [format %g $frequency]"
    dict for {key value} $values {
        puts $stream "$key = [format %.9g $value]"
    }
    close $stream
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $tfv::root build analysis tf_values.txt]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-out"} {
        set out [lindex $argv 1]
    } elseif {[llength $argv]} {
        puts stderr "tf_values: usage: tf_values.tcl \[-out FILE\]"
        exit 1
    }
    file mkdir [file dirname $out]
    if {[catch {tfv::measure $out} message]} {
        puts stderr $message
        exit 1
    }
    puts "tf_values: wrote $out"
}
