# Third-order current of each transconductor at 2 f1 - f2 and 2 f2 - f1, found as its
# output current (half the pair's drain current difference) less G times its own input
# voltage there. The degenerated pair's output conductance is left out; it is under 2%
# of G.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder cells.txt] 16]] \
    times node_b - node_a - gate_in - current_in - current_gm1 - current_gm2 - source_in - source_gm1
set start 1e-6
set stop 2e-6

proc phasors {times values} {
    set result {}
    foreach f {97e6 99e6 101e6 103e6 2e6 200e6} {
        dict set result $f [vhfmeas::phasor $times $values $f $::start $::stop]
    }
    return $result
}
proc magnitude {z} {
    return [expr {hypot([lindex $z 0], [lindex $z 1])}]
}

# each cell: its input voltage and its output current
set cells [list gm_in $gate_in $current_in gm1 $node_b $current_gm1 gm2 $node_a $current_gm2]
set figures {}
foreach {cell input current} $cells {
    set v [phasors $times $input]
    set halves {}
    foreach value $current {
        lappend halves [expr {$value / 2.0}]
    }
    set i [phasors $times $halves]
    foreach {side tone product} {low 99e6 97e6 high 101e6 103e6} {
        set g [vhfmeas::cdiv [dict get $i $tone] [dict get $v $tone]]
        set linear [vhfmeas::cmul $g [dict get $v $product]]
        set residue [vhfmeas::cadd [dict get $i $product] [list [expr {-[lindex $linear 0]}] [expr {-[lindex $linear 1]}]]]
        lappend figures ${cell}_im3_${side}_ua [expr {1e6 * [magnitude $residue]}]
    }
    lappend figures ${cell}_input_mv [expr {1e3 * [magnitude [dict get $v 99e6]]}]
    lappend figures ${cell}_g_ms [expr {1e3 * [magnitude [vhfmeas::cdiv [dict get $i 99e6] [dict get $v 99e6]]]}]
}

# second-order common mode of the source nodes, at f2 - f1 and f1 + f2
foreach {cell values} [list gm_in $source_in gm1 $source_gm1] {
    set s [phasors $times $values]
    lappend figures ${cell}_source_2mhz_mv [expr {1e3 * [magnitude [dict get $s 2e6]]}]
    lappend figures ${cell}_source_200mhz_mv [expr {1e3 * [magnitude [dict get $s 200e6]]}]
}
set out [phasors $times $node_b]
foreach f {97e6 99e6 101e6 103e6} {
    lappend figures output_[expr {int($f / 1e6)}]mhz_mv [expr {1e3 * [magnitude [dict get $out $f]]}]
}
vhfmeas::figures $figures
