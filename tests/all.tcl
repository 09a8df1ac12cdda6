# Runs every tcltest file in this folder and closes with a count line
package require tcltest 2
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# Every file that runs to its end calls cleanupTests once, and runAllTests once more,
# so a file that stops on an error shows as a missing call.
set totals {Passed 0 Failed 0 Skipped 0}
set finished 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Passed Failed Skipped} {
        dict set ::totals $key $numTests($key)
    }
    incr ::finished
}
set files [llength [glob -directory [configure -testdir] *.test]]
runAllTests
set stopped [expr {$files + 1 - $finished}]
puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped, $stopped of $files files stopped on an error"
if {[dict get $totals Failed] > 0 || [dict get $totals Passed] == 0 || $stopped != 0} {
    exit 1
}
