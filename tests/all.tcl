# Runs every tcltest file in this folder and closes with a count line
package require tcltest 2
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set totals {Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable currentFailure
    foreach key {Passed Failed Skipped} {
        dict set ::totals $key $numTests($key)
    }
}
runAllTests
puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
if {[dict get $totals Failed] > 0 || [dict get $totals Passed] == 0} {
    exit 1
}
