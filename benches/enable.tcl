# Supply current with en low, and start-up time from en rising at 2 us
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder supply.txt] 2]] times current
set off [vhfmeas::mean $times $current 1.5e-6 2e-6]
set final [vhfmeas::mean $times $current 5e-6 6e-6]
if {$final <= 0} {
    error "enable: the settled supply current is $final A"
}
set settle [vhfmeas::settling_time $times $current 2e-6 $final [expr {0.02 * $final}]]

vhfmeas::figures [list idd_off_ua [expr {$off * 1e6}] en_startup_us [expr {$settle * 1e6}]]
