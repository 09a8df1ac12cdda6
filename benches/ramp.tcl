# Lowest off plate and node common mode on a 100 us supply ramp with en high, and the
# start-up from the end of the ramp until the plates are let go and both nodes settle
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
set channel [open [file join $folder code.txt] r]
set code [string trim [read $channel]]
close $channel

lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder nodes.txt] 10]] \
    times supply unused cm_a unused cm_b unused vcm unused release
set vdd [lindex $supply end]
# the nodes follow the supply while it ramps, so start-up counts from its end
set start [lindex $times [lsearch -real -sorted -increasing -bisect $supply [expr {0.999 * $vdd}]]]
set stop [lindex $times end]

# plates from the start of the ramp
lassign [vhfmeas::read_plate_lines $folder] plate_times lines
set plate_low [vhfmeas::off_plates_low $code $plate_times $lines [lindex $plate_times 0]]

# nodes from their first coming up to vcm
set node_low [vhfmeas::node_low_after_reach $times [list $cm_a $cm_b] $vcm 0 0.05]

# start-up: the plates' release and both nodes within 2% of their final level
set released [vhfmeas::last_rise $times $release [expr {$vdd / 2.0}] 0 $stop]
if {$released eq ""} {
    error "ramp: the plates are never let go"
}
set settled 0.0
foreach values [list $cm_a $cm_b] {
    set final [vhfmeas::mean $times $values [expr {$stop - 1e-6}] $stop]
    set settled [expr {max($settled, [vhfmeas::settling_time $times $values $start $final [expr {0.02 * $final}]])}]
}
set startup [expr {max($settled, $released - $start, 0.0)}]

vhfmeas::figures [list release_vdd_v [lindex $supply [lsearch -real -sorted -increasing -bisect $times $released]] \
    plate_low_v $plate_low node_low_v $node_low startup_us [expr {$startup * 1e6}]]
