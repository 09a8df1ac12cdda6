# Q at the codes nearest 45, 100 and 180 MHz, and the response at 3 f0
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
set figures {}
set qs {}
foreach target {45 100 180} {
    lassign [vhfmeas::read_ac [file join $folder ac_$target.txt]] freqs mags
    set band [vhfmeas::bandpass $freqs $mags]
    lappend figures f0_${target}_mhz [expr {[dict get $band f0] / 1e6}] \
        gain_${target}_db [dict get $band peak_db]
    lappend qs q_$target [dict get $band q]
    if {$target == 100} {
        set reject [vhfmeas::rejection_3f0 $freqs $mags]
    }
}
vhfmeas::figures [concat $figures $qs [list reject_3f0_db $reject]]
