# Req(I) of the DC path by hand, beside the path bench at tt 27 C
# tclsh design/iv/analysis/req.tcl [-model FILE] [-netlist FILE]

namespace eval req {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable model_keys {temperature i_weak gm_id_weak i_lo vgs_lo i_hi vgs_hi r_unit r_length mn1_width mn1_length}
    variable points {10n 100n 1u 10u 100u 300u}
    variable taps {IN n2 n1 A}
}

source [file join [file dirname [file normalize [info script]]] keyfile.tcl]
interp alias {} req::decimal {} keyfile::decimal

proc req::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text - mantissa suffix]
        && [string is double -strict $mantissa]} {
        return [expr {$suffix eq "" ? double($mantissa) : $mantissa * [dict get $scale [string tolower $suffix]]}]
    }
    error "req: '$text' is not a number"
}

# model file

proc req::read_model {path} {
    variable model_keys
    set model [keyfile::read req "model file" $path $model_keys design/iv/analysis/req_model.tcl]
    foreach key {i_weak gm_id_weak i_lo i_hi r_unit r_length mn1_width mn1_length} {
        if {[dict get $model $key] <= 0} {
            error "req: $path: $key = [dict get $model $key] must be positive"
        }
    }
    return $model
}

# netlist

proc req::subcircuits {text} {
    set text [regsub -all {\n\+} $text " "]
    set circuits [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set circuits $current [dict create ports [lrange $words 2 end] devices {}]
            }
            .ends { set current "" }
            default {
                if {$current ne ""} { dict with circuits $current { lappend devices $words } }
            }
        }
    }
    return $circuits
}

# Flattens TOP by one level into {name nodes model params} rows. Every device of a
# child must be a device of the kit, not a further subcircuit of the file.
proc req::flatten {circuits top} {
    if {![dict exists $circuits $top]} {
        error "req: the netlist has no subcircuit '$top'"
    }
    set rows {}
    foreach words [dict get $circuits $top devices] {
        set positional [lsearch -all -inline -not [lrange $words 1 end] *=*]
        set child [lindex $positional end]
        set nets [lrange $positional 0 end-1]
        if {![dict exists $circuits $child]} {
            error "req: $top instance [lindex $words 0] calls '$child', which the netlist does not define"
        }
        set ports [dict get $circuits $child ports]
        if {[llength $ports] != [llength $nets]} {
            error "req: $top instance [lindex $words 0] gives [llength $nets] nets to the [llength $ports] ports of $child"
        }
        set map [dict create]
        foreach port $ports net $nets { dict set map $port $net }
        foreach device [dict get $circuits $child devices] {
            set name [lindex $device 0]
            if {![string match -nocase x* $name]} {
                error "req: $child: cannot read device line '$device'"
            }
            set positional [lsearch -all -inline -not [lrange $device 1 end] *=*]
            set params [dict create]
            foreach pair [lsearch -all -inline [lrange $device 1 end] *=*] {
                lassign [split $pair =] key value
                dict set params [string tolower $key] $value
            }
            if {[dict exists $circuits [lindex $positional end]]} {
                error "req: $child: $name calls subcircuit [lindex $positional end]; only one level is read"
            }
            set nodes [lmap node [lrange $positional 0 end-1] {
                expr {[dict exists $map $node] ? [dict get $map $node] : "[lindex $words 0].$node"}
            }]
            lappend rows [list [lindex $words 0].$name $nodes [lindex $positional end] $params]
        }
    }
    return $rows
}

proc req::parameter {row key} {
    lassign $row name - - params
    if {![dict exists $params $key]} {
        error "req: $name has no $key="
    }
    number [dict get $params $key]
}

# Resistance in unit segments of each section of the ladder, from the series and
# parallel segments between the taps. A dummy (both ends on one node) carries no
# current and is left out.
proc req::ladder_units {segments} {
    variable taps
    set edges {}
    set incident [dict create]
    foreach row $segments {
        lassign [lindex $row 1] end_a end_b
        if {$end_a eq $end_b} continue
        set index [llength $edges]
        lappend edges [list $end_a $end_b]
        dict lappend incident $end_a $index
        dict lappend incident $end_b $index
    }

    set used [dict create]
    set conductance [dict create]
    foreach start $taps {
        if {![dict exists $incident $start]} {
            error "req: no segment reaches the tap $start"
        }
        foreach first [dict get $incident $start] {
            if {[dict exists $used $first]} continue
            set node $start
            set edge $first
            set count 0
            while 1 {
                dict set used $edge 1
                incr count
                lassign [lindex $edges $edge] end_a end_b
                set node [expr {$end_a eq $node ? $end_b : $end_a}]
                if {$node in $taps} break
                set others [lsearch -all -inline -not -exact [dict get $incident $node] $edge]
                if {[llength $others] != 1} {
                    error "req: ladder node $node joins [llength [dict get $incident $node]] segments, not a plain series node"
                }
                set edge [lindex $others 0]
            }
            if {$node eq $start} {
                error "req: a chain of $count segments runs from $start back to itself"
            }
            set pair [lsort [list $start $node]]
            dict set conductance $pair [expr {([dict exists $conductance $pair] ? [dict get $conductance $pair] : 0) + 1.0 / $count}]
        }
    }
    if {[dict size $used] != [llength $edges]} {
        error "req: [expr {[llength $edges] - [dict size $used]}] segments reach no tap"
    }

    set units [dict create]
    foreach {name from to} {r3 IN n2 r2 n2 n1 r1 n1 A} {
        set pair [lsort [list $from $to]]
        if {![dict exists $conductance $pair]} {
            error "req: no segments between $from and $to"
        }
        dict set units $name [expr {1.0 / [dict get $conductance $pair]}]
        dict unset conductance $pair
    }
    if {[dict size $conductance]} {
        error "req: segments between [join [dict keys $conductance] {, }] are not part of the path"
    }
    return $units
}

proc req::read_netlist {path} {
    if {![file readable $path]} {
        error "req: netlist $path is missing or unreadable; run make cells"
    }
    set stream [open $path]
    set rows [flatten [subcircuits [read $stream]] dcpath]
    close $stream

    set segments {}
    set mn1 {}
    set mn2 {}
    foreach row $rows {
        lassign $row name nodes model
        if {[string match *__res_* $model]} {
            lappend segments $row
        } elseif {[string match *fet* $model]} {
            lassign $nodes drain gate source body
            if {$drain eq $source && $gate eq $source && $body eq $source} continue
            switch -- [list $drain $gate $source $body] {
                {n1 n1 A A} { lappend mn1 $row }
                {n2 n1 A A} { lappend mn2 $row }
                default { error "req: $name sits on $drain $gate $source $body, neither MN1 nor MN2" }
            }
        } else {
            error "req: $name: unknown device $model"
        }
    }
    if {![llength $segments] || ![llength $mn1] || ![llength $mn2]} {
        error "req: $path: dcpath needs resistor segments, MN1 and MN2"
    }

    set models [lsort -unique [lmap row $segments { lindex $row 2 }]]
    set lengths [lsort -unique -real [lmap row $segments { parameter $row l }]]
    if {[llength $models] != 1 || [llength $lengths] != 1} {
        error "req: the ladder mixes segments ([join $models {, }] at l = [join $lengths {, }])"
    }
    set fingers [concat $mn1 $mn2]
    set shapes [lsort -unique [lmap row $fingers { list [lindex $row 2] [parameter $row w] [parameter $row l] }]]
    if {[llength $shapes] != 1} {
        error "req: MN1 and MN2 mix finger shapes: [join $shapes {; }]"
    }
    lassign [lindex $shapes 0] device width length

    set netlist [ladder_units $segments]
    dict set netlist segment [lindex $models 0]
    dict set netlist r_length [lindex $lengths 0]
    dict set netlist device $device
    dict set netlist finger_width $width
    dict set netlist mn1_fingers [llength $mn1]
    dict set netlist mn1_width [expr {$width * [llength $mn1]}]
    dict set netlist mn1_length $length
    dict set netlist ratio [expr {double([llength $mn2]) / [llength $mn1]}]
    return $netlist
}

# The model file must describe the netlist's own MN1 and unit segment.
proc req::match {model netlist} {
    foreach key {mn1_width mn1_length r_length} {
        set wanted [dict get $netlist $key]
        if {abs([dict get $model $key] - $wanted) > 1e-6 * $wanted} {
            error "req: the model file has $key = [dict get $model $key], the netlist $wanted"
        }
    }
}

# device laws

proc req::ordered {point_a point_b} {
    foreach point [list $point_a $point_b] {
        lassign $point current voltage
        if {![string is double -strict $current] || ![string is double -strict $voltage] || $current <= 0} {
            error "req: fit point {$point} needs a positive current and a voltage"
        }
    }
    if {[lindex $point_a 0] > [lindex $point_b 0]} {
        lassign [list $point_b $point_a] point_a point_b
    }
    lassign $point_a current_a voltage_a
    lassign $point_b current_b voltage_b
    if {$current_a == $current_b} {
        error "req: both fit points carry [format %g $current_a] A"
    }
    if {$voltage_b <= $voltage_a} {
        error [format "req: the fit points are in the wrong sense: %g A at %g V against %g A at %g V" \
                   $current_b $voltage_b $current_a $voltage_a]
    }
    list $point_a $point_b
}

# I = K (Vgs - Vth)^2 through both points
proc req::fit_square {point_a point_b} {
    lassign [ordered $point_a $point_b] low high
    lassign $low current_a voltage_a
    lassign $high current_b voltage_b
    set root_ratio [expr {sqrt($current_b / $current_a)}]
    set threshold [expr {($root_ratio * $voltage_a - $voltage_b) / ($root_ratio - 1)}]
    set gain [expr {$current_a / ($voltage_a - $threshold) ** 2}]
    dict create law square k $gain vth $threshold
}

proc req::softplus {x} {
    if {$x > 40} { return $x }
    set power [expr {exp($x)}]
    expr {$power < 1e-8 ? $power : log(1 + $power)}
}

# Inverse of softplus: log(exp(y) - 1), written to keep small y accurate.
proc req::softplus_inverse {y} {
    if {$y > 40} { return $y }
    set excess [expr {$y < 1e-5 ? $y * (1 + $y / 2 + $y * $y / 6) : exp($y) - 1}]
    expr {log($excess)}
}

# I = Is ln^2(1 + exp((Vgs - Vth) / (2 n Ut))) with n fixed; Is by bisection in log Is
proc req::fit_ekv {point_a point_b slope thermal} {
    lassign [ordered $point_a $point_b] low high
    lassign $low current_a voltage_a
    lassign $high current_b voltage_b
    set span [expr {2 * $slope * $thermal}]
    set target [expr {($voltage_b - $voltage_a) / $span}]
    set floor [expr {0.5 * log($current_b / $current_a)}]
    if {$target <= $floor * (1 + 1e-9)} {
        error "req: the fit points rise [format %.4g [expr {$voltage_b - $voltage_a}]] V, no more than weak inversion gives at n = $slope"
    }

    # the spread falls from infinity to the floor as Is grows
    set low_log [expr {log($current_a) - 60}]
    set high_log [expr {log($current_b) + 60}]
    for {set step 0} {$step < 200 && $high_log - $low_log > 1e-13} {incr step} {
        set middle [expr {($low_log + $high_log) / 2}]
        set scale [expr {exp($middle)}]
        set spread [expr {[softplus_inverse [expr {sqrt($current_b / $scale)}]]
                          - [softplus_inverse [expr {sqrt($current_a / $scale)}]]}]
        if {$spread > $target} { set low_log $middle } else { set high_log $middle }
    }
    set scale [expr {exp(($low_log + $high_log) / 2)}]
    set threshold [expr {$voltage_a - $span * [softplus_inverse [expr {sqrt($current_a / $scale)}]]}]
    dict create law ekv is $scale vth $threshold n $slope ut $thermal
}

proc req::current {fit vgs} {
    switch -- [dict get $fit law] {
        square {
            set overdrive [expr {max(0.0, $vgs - [dict get $fit vth])}]
            expr {[dict get $fit k] * $overdrive ** 2}
        }
        ekv {
            set x [expr {($vgs - [dict get $fit vth]) / (2 * [dict get $fit n] * [dict get $fit ut])}]
            expr {[dict get $fit is] * [softplus $x] ** 2}
        }
    }
}

# path

# KCL at n1: Vgs/R1 + (1 + ratio) I1 = I; the left side rises with Vgs, so bisect on [0, I R1].
proc req::solve {fit ratio r1 current} {
    if {$current <= 0 || $r1 <= 0} {
        error [format "req: cannot solve the path at I = %g A with R1 = %g Ohm" $current $r1]
    }
    set low 0.0
    set high [expr {$current * $r1}]
    for {set step 0} {$step < 200 && $high - $low > 1e-13} {incr step} {
        set vgs [expr {($low + $high) / 2}]
        if {$vgs / $r1 + (1 + $ratio) * [current $fit $vgs] > $current} {
            set high $vgs
        } else {
            set low $vgs
        }
    }
    set vgs [expr {($low + $high) / 2}]
    set mn1 [current $fit $vgs]

    # a device that conducts more than I at Vgs = 0 leaves no root to find
    set residual [expr {$vgs / $r1 + (1 + $ratio) * $mn1 - $current}]
    if {abs($residual) > 1e-6 * $current} {
        error [format "req: no operating point at I = %g A; KCL at n1 is off by %.3g A" $current $residual]
    }
    dict create vgs $vgs i1 $mn1 i2 [expr {$ratio * $mn1}]
}

# Equation (5); I2 = 0 gives (4) and I1 = I2 = 0 gives (3).
proc req::resistance {resistors current i1 i2} {
    lassign $resistors r1 r2 r3
    expr {($r1 + $r2 + $r3) - ($i1 + $i2) / $current * $r1 - $i2 / $current * $r2}
}

proc req::thermal {celsius} {
    expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}
}

proc req::rows {model netlist laws} {
    variable points
    set unit [dict get $model r_unit]
    set resistors [lmap key {r1 r2 r3} { expr {[dict get $netlist $key] * $unit} }]
    set rows {}
    foreach point $points {
        set current [number $point]
        set row [dict create point $point current $current \
                     eq3 [resistance $resistors $current 0 0]]
        dict for {name fit} $laws {
            set alone [solve $fit 0 [lindex $resistors 0] $current]
            set both [solve $fit [dict get $netlist ratio] [lindex $resistors 0] $current]
            dict set row $name eq4 [resistance $resistors $current [dict get $alone i1] 0]
            dict set row $name eq5 [resistance $resistors $current [dict get $both i1] [dict get $both i2]]
            dict set row $name vgs [dict get $both vgs]
        }
        lappend rows $row
    }
    return $rows
}

proc req::simulated {result rows} {
    if {[dict get $result code] != 0 || [llength [dict get $result errors]]} {
        error "req: the path bench failed (exit [dict get $result code]); see [dict get $result log]"
    }
    lmap row $rows {
        set point [dict get $row point]
        foreach name {drop vgs} {
            set value [ratio::figure $result ${name}_$point]
            if {![decimal $value]} {
                error "req: the path bench printed no number for ${name}_$point; see [dict get $result log]"
            }
            dict set row sim $name $value
        }
        dict set row sim req [expr {[dict get $row sim drop] / [dict get $row current]}]
        set row
    }
}

proc req::print {model netlist laws rows} {
    set unit [dict get $model r_unit]
    puts [format "unit segment %.1f Ohm; R1 = %.4g kOhm, R2 = %.4g kOhm, R3 = %.4g kOhm; MN2:MN1 = %g" \
              $unit {*}[lmap key {r1 r2 r3} { expr {[dict get $netlist $key] * $unit / 1e3} }] \
              [dict get $netlist ratio]]
    set square [dict get $laws square]
    set ekv [dict get $laws ekv]
    puts [format "square law: K = %.4g A/V2, Vth = %.4f V" [dict get $square k] [dict get $square vth]]
    puts [format "EKV: Is = %.4g A, Vth = %.4f V, n = %.3f (fixed)" \
              [dict get $ekv is] [dict get $ekv vth] [dict get $ekv n]]
    foreach {name title} {square "square law" ekv EKV} {
        puts ""
        puts "Req in kOhm, $title"
        puts [format "%-6s %10s %10s %10s %10s %8s %9s %9s" I "eq 3" "eq 4" "eq 5" simulated "eq 5/sim" "Vgs hand" "Vgs sim"]
        foreach row $rows {
            puts [format "%-6s %10.3f %10.3f %10.3f %10.3f %8.3f %9.4f %9.4f" \
                      [dict get $row point] \
                      [expr {[dict get $row eq3] / 1e3}] \
                      [expr {[dict get $row $name eq4] / 1e3}] \
                      [expr {[dict get $row $name eq5] / 1e3}] \
                      [expr {[dict get $row sim req] / 1e3}] \
                      [expr {[dict get $row $name eq5] / [dict get $row sim req]}] \
                      [dict get $row $name vgs] [dict get $row sim vgs]]
        }
    }
    puts ""
    puts "eq 4 is the MN2-removed limit: MN2 shares MN1's gate, so the path has no MN1-only regime."
}

proc req::main {arguments} {
    variable root
    set options [dict create \
                     -model [file join $root build analysis req_model.txt] \
                     -netlist [file join $root build sky130 spice dcpath.spice]]
    if {[llength $arguments] % 2} {
        error "req: usage: req.tcl \[-model FILE\] \[-netlist FILE\]"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "req: unknown option '$option'"
        }
        dict set options $option $value
    }

    set model [read_model [dict get $options -model]]
    set netlist [read_netlist [dict get $options -netlist]]
    match $model $netlist

    set low [list [dict get $model i_lo] [dict get $model vgs_lo]]
    set high [list [dict get $model i_hi] [dict get $model vgs_hi]]
    set thermal [thermal [dict get $model temperature]]
    set slope [expr {1.0 / ($thermal * [dict get $model gm_id_weak])}]
    set laws [dict create square [fit_square $low $high] ekv [fit_ekv $low $high $slope $thermal]]

    source [file join $root benches ratio_run.tcl]
    set result [ratio::bench [file join $root benches path.sp] [dict get $options -netlist] \
                    [file join $root build analysis path]]
    set rows [simulated $result [rows $model $netlist $laws]]
    print $model $netlist $laws $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {req::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
