# Start-up time from 90% of the supply until the supply current stays within 2%,
# and the mean supply current afterwards
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder supply.txt] 2]] times current
set final [vhfmeas::mean $times $current 5e-6 6e-6]
if {$final <= 0} {
    error "startup: the settled supply current is $final A"
}
set settle [vhfmeas::settling_time $times $current 0.9e-6 $final [expr {0.02 * $final}]]

vhfmeas::figures [list startup_us [expr {$settle * 1e6}] idd_ma [expr {$final * 1e3}]]
