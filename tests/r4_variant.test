# The R4 study's bodies-on-VSS netlist against the built dcpath netlist

package require tcltest
namespace import ::tcltest::*

set root $::env(RAGCELL_ROOT)
source [file join $root design studies r4_body.tcl]

set r4_built [file join $root build sky130 spice dcpath.spice]
set r4_case [file join $root tests cases dcpath_bodies_vss.spice]

# first differing lines of two texts, as {line number, expected, found}
proc r4_differences {expected found} {
    set expected [split $expected \n]
    set found [split $found \n]
    set differences {}
    for {set index 0} {$index < max([llength $expected], [llength $found])} {incr index} {
        set want [lindex $expected $index]
        set have [lindex $found $index]
        if {$want ne $have} {
            lappend differences [list [expr {$index + 1}] $want $have]
            if {[llength $differences] == 3} break
        }
    }
    return $differences
}

set r4_sample [join {
    ".subckt dcpath_mn G D1 D2 A NW VSS"
    "XM1_1 D1 G A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2"
    "XDUMMY1 A A A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2"
    "XR1 D1 A VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.34"
    ".ends dcpath_mn"
    ".subckt other D G A VSS"
    "XM1 D G A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2"
    ".ends other"
} \n]

test r4-derive {only the nfet bodies inside dcpath_mn move to VSS} -body {
    r4_differences $r4_sample [r4::bodies_on_vss $r4_sample]
} -result [list \
    {2 {XM1_1 D1 G A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2} {XM1_1 D1 G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2}} \
    {3 {XDUMMY1 A A A A sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2} {XDUMMY1 A A A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2}}]

test r4-derive-no-port {a dcpath_mn without a VSS port is refused} -body {
    r4::bodies_on_vss [string map {" NW VSS" " NW"} $r4_sample]
} -returnCodes error -match glob -result "*no VSS port*"

test r4-derive-unread {an nfet line that cannot be read is refused, not passed over} -body {
    r4::bodies_on_vss [string map {"XM1_1 D1 G A A" "XM1_1 D1 G A"} $r4_sample]
} -returnCodes error -match glob -result "*1 of 2*"

test r4-derive-none {a netlist without dcpath_mn devices is refused} -body {
    r4::bodies_on_vss ".subckt dcpath IN A NW VSS\n.ends dcpath"
} -returnCodes error -match glob -result "*0 of 0*"

test r4-variant-header {the committed variant says what it is on its first line} -body {
    set first [lindex [split [r4::read_file $r4_case] \n] 0]
    list [string match {\**} $first] [string match "*bodies on VSS*R4*" $first]
} -result {1 1}

# A missing built netlist fails here, never skips: make check builds it first.
test r4-variant-current {the variant is the built netlist with the bodies on VSS and nothing else} -body {
    set variant [r4::read_file $r4_case]
    set body [string range $variant [string first \n $variant]+1 end]
    r4_differences [r4::bodies_on_vss [r4::read_file $r4_built]] $body
} -result {}

cleanupTests
