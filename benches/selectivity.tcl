# Q at the codes nearest 45, 100 and 180 MHz, and the response at 3 f0
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
foreach target {45 100 180} {
    lassign [vhfmeas::read_ac [file join $folder ac_$target.txt]] freqs mags
    set band($target) [vhfmeas::bandpass $freqs $mags]
    set reject($target) [vhfmeas::rejection_3f0 $freqs $mags]
}

foreach target {45 100 180} {
    vhfmeas::figure f0_${target}_mhz [expr {[dict get $band($target) f0] / 1e6}]
    vhfmeas::figure gain_${target}_db [dict get $band($target) peak_db]
}
foreach target {45 100 180} {
    vhfmeas::figure q_$target [dict get $band($target) q]
}
vhfmeas::figure reject_3f0_db $reject(100)
