# Lowest common mode of either gyrator node after a code step, and the time
# until both are back within 10 mV
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder cm.txt] 4]] \
    times node_a times_b node_b
set result [vhfmeas::code_steps $times [list $node_a $node_b] \
    {{0.3e-6 1.8e-6} {1.8e-6 3.3e-6} {3.3e-6 4.8e-6}} 0.01]

vhfmeas::figures [list cm_low_v [dict get $result low] settle_us [expr {[dict get $result settle] * 1e6}]]
