# Noise figure from .noise; vsource is half the differential EMF
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
lassign [lindex [vhfmeas::read_table [file join $folder noise.txt] 2] 0] frequency inoise
lassign [lindex [vhfmeas::read_table [file join $folder source_temp.txt] 1] 0] source_temp
if {abs($frequency - 100e6) > 1.0} {
    error "noise: the spot lies at $frequency Hz, not 100 MHz"
}

vhfmeas::figures [list nf_db \
    [vhfmeas::noise_figure [expr {2.0 * $inoise}] 100.0 [expr {$source_temp + 273.15}]]]
