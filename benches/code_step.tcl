# Lowest common mode of either gyrator node after a code step, and the time
# until both are back within 10 mV, running and from the moment a code is accepted
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
set low {}
set settle 0.0
foreach {name file windows} {
    running cm.txt {{0.3e-6 1.8e-6} {1.8e-6 3.3e-6} {3.3e-6 4.8e-6}}
    release_255 cm_release_255.txt {{2.5e-6 4e-6}}
    release_128 cm_release_128.txt {{2.5e-6 4e-6}}
    ramp_255 cm_ramp_255.txt {{12e-6 13.5e-6}}
} {
    lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder $file] 4]] \
        times node_a times_b node_b
    set result [vhfmeas::code_steps $times [list $node_a $node_b] $windows 0.01]
    lappend figures ${name}_low_v [dict get $result low] ${name}_settle_us [expr {[dict get $result settle] * 1e6}]
    set low [expr {$low eq "" ? [dict get $result low] : min($low, [dict get $result low])}]
    set settle [expr {max($settle, [dict get $result settle])}]
}

vhfmeas::figures [concat $figures [list cm_low_v $low settle_us [expr {$settle * 1e6}]]]
