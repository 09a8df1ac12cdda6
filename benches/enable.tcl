# Supply current with en low, start-up time from en rising at 2 us, and the lowest
# off plate and node common mode after it
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
set rise 2e-6

# supply current
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder supply.txt] 2]] times current
set off [vhfmeas::mean $times $current 1.5e-6 $rise]
set final [vhfmeas::mean $times $current [expr {[lindex $times end] - 1e-6}] [lindex $times end]]
if {$final <= 0} {
    error "enable: the settled supply current is $final A"
}
set settle [vhfmeas::settling_time $times $current $rise $final [expr {0.02 * $final}]]

# off plates of both banks
set channel [open [file join $folder code.txt] r]
set code [string trim [read $channel]]
close $channel
set lines {}
foreach bank {a b} {
    set columns [vhfmeas::columns [vhfmeas::read_table [file join $folder plates_$bank.txt] 32]]
    set plate_times [lindex $columns 0]
    set plates {}
    foreach {unused values} $columns {
        lappend plates $values
    }
    lappend lines [lrange $plates 0 7] [lrange $plates 8 15]
}
set plate_low [vhfmeas::off_plates_low $code $plate_times $lines $rise]

# node common mode against vcm
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder nodes.txt] 6]] \
    node_times node_a unused node_b unused vcm
set node_low [vhfmeas::node_low_after_reach $node_times [list $node_a $node_b] $vcm $rise 0.05]

vhfmeas::figures [list idd_off_ua [expr {$off * 1e6}] en_startup_us [expr {$settle * 1e6}] \
    plate_low_v $plate_low node_low_v $node_low]
