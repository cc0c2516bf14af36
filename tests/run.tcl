# Runs every tests/*.test file; the last line is "N passed, N failed".
# Tests marked with the constraint knownMiss are listed misses: they run in a
# second pass and are reported, but do not fail the suite.

set here [file dirname [file normalize [info script]]]
set ::env(RAGCELL_ROOT) [file dirname $here]
package require tcltest

array set total {Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Passed Failed Skipped} {
        incr ::total($key) $numTests($key)
    }
}

proc run_files {files} {
    foreach file $files {
        puts "== [file tail $file]"
        if {[catch {uplevel #0 [list source $file]} message]} {
            # a file that stops early counts as a failure, never a pass
            puts "test file error in [file tail $file]: $message"
            incr ::total(Failed)
            tcltest::cleanupTests
        }
    }
}

set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set files [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $files]} {
    puts "no test files match $pattern"
    puts "0 passed, 1 failed"
    exit 1
}

tcltest::configure -verbose {error skip}
run_files $files
set counted [array get total]

array set total {Passed 0 Failed 0 Skipped 0}
tcltest::configure -constraints knownMiss -limitconstraints 1 -verbose {pass error}
set with_misses {}
foreach file $files {
    set channel [open $file]
    if {[string match *knownMiss* [read $channel]]} { lappend with_misses $file }
    close $channel
}
run_files $with_misses
set missed $total(Failed)
array set total $counted

puts "known misses still failing: $missed"
puts "$total(Passed) passed, $total(Failed) failed"
exit [expr {$total(Failed) > 0}]
