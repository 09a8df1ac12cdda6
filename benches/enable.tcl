# Supply current with en low, start-up time from en rising at 2 us, and the lowest
# off plate and node common mode after it, at the bench's code and at code 0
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

# off plates and node common modes, at the bench's code and at code 0
set channel [open [file join $folder code.txt] r]
set code [string trim [read $channel]]
close $channel

# lowest off plate from the first rise to the end, and lowest node common mode after
# each rise of en until it falls again
proc lowest {folder suffix code rises end} {
    set lines {}
    foreach bank {a b} {
        set columns [vhfmeas::columns [vhfmeas::read_table [file join $folder plates_$bank$suffix.txt] 32]]
        set plate_times [lindex $columns 0]
        set plates {}
        foreach {unused values} $columns {
            lappend plates $values
        }
        lappend lines [lrange $plates 0 7] [lrange $plates 8 15]
    }
    set plate_low [vhfmeas::off_plates_low $code $plate_times $lines [lindex $rises 0 0]]
    lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder nodes$suffix.txt] 6]] \
        node_times node_a unused node_b unused vcm
    set node_low {}
    foreach rise $rises {
        lassign $rise t0 t1
        lassign [vhfmeas::window $node_times [list $node_a $node_b $vcm] $t0 [expr {min($t1, $end)}]] times a b reference
        set low [vhfmeas::node_low_after_reach $times [list $a $b] $reference $t0 0.05]
        set node_low [expr {$node_low eq "" ? $low : min($node_low, $low)}]
    }
    list $plate_low $node_low
}
lassign [lowest $folder "" $code [list [list $rise 5e-6]] 5e-6] plate_code node_code
lassign [lowest $folder _code0 0 {{2e-6 4e-6} {6e-6 8e-6}} 8e-6] plate_zero node_zero

vhfmeas::figures [list idd_off_ua [expr {$off * 1e6}] en_startup_us [expr {$settle * 1e6}] \
    plate_low_code0_v $plate_zero node_low_code0_v $node_zero \
    plate_low_v [expr {min($plate_code, $plate_zero)}] node_low_v [expr {min($node_code, $node_zero)}]]
