# Rejection of the tone at 3 f0 against the tone at f0, each referred to its own
# level at the pins, over 20 periods of f0 from 2.8 us
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
lassign [lindex [vhfmeas::read_table [file join $folder tone_f0.txt] 1] 0] f0
if {$f0 < 20e6 || $f0 > 500e6} {
    error "function: tone frequency $f0 Hz is not a filter frequency (a failed search leaves -1)"
}
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder tones.txt] 4]] \
    times output times_in input
set start 2.8e-6
set stop [expr {$start + 20 / $f0}]

set f3 [expr {3.0 * $f0}]
set gain_f0 [expr {[vhfmeas::tone $times $output $f0 $start $stop] / [vhfmeas::tone $times $input $f0 $start $stop]}]
set gain_3f0 [expr {[vhfmeas::tone $times $output $f3 $start $stop] / [vhfmeas::tone $times $input $f3 $start $stop]}]

vhfmeas::figures [list \
    tone_f0_mhz [expr {$f0 / 1e6}] \
    gain_f0_db [vhfmeas::db $gain_f0] \
    rejection_3f0_db [expr {[vhfmeas::db $gain_f0] - [vhfmeas::db $gain_3f0]}]]
