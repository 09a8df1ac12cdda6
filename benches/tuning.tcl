# Tuning range and the largest step between adjacent codes
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
set sweeps [vhfmeas::read_ac_sweeps [file join $folder ac_codes.txt]]
if {[llength $sweeps] != 256} {
    error "tuning: [llength $sweeps] sweeps in ac_codes.txt, expected 256"
}
set f0s {}
foreach sweep $sweeps {
    lappend f0s [dict get [vhfmeas::bandpass {*}$sweep] f0]
}

vhfmeas::figures [list \
    f0_top_mhz [expr {[tcl::mathfunc::max {*}$f0s] / 1e6}] \
    f0_bottom_mhz [expr {[tcl::mathfunc::min {*}$f0s] / 1e6}] \
    step_max_pct [vhfmeas::largest_step $f0s]]
