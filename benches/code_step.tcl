# Lowest common mode of either gyrator node after a code step, and the time
# until both are back within 10 mV
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder cm.txt] 4]] \
    times node_a times_b node_b

set lowest {}
set slowest 0.0
foreach {start stop} {0.3e-6 1.8e-6 1.8e-6 3.3e-6 3.3e-6 4.8e-6} {
    set first [lsearch -real -sorted -increasing -bisect $times $start]
    set last [lsearch -real -sorted -increasing -bisect $times $stop]
    set span [lrange $times $first $last]
    foreach node [list $node_a $node_b] {
        set values [lrange $node $first $last]
        set final [vhfmeas::mean $span $values [expr {$stop - 0.1e-6}] $stop]
        set slowest [expr {max($slowest, [vhfmeas::settling_time $span $values $start $final 0.01])}]
        set low [tcl::mathfunc::min {*}$values]
        set lowest [expr {$lowest eq "" ? $low : min($lowest, $low)}]
    }
}

vhfmeas::figure cm_low_v $lowest
vhfmeas::figure settle_us [expr {$slowest * 1e6}]
