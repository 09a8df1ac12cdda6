# In-band IIP3 from the two-tone record, over one common period of the tones and
# their third-order products (1 us) from 0.3 us
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder tones.txt] 4]] \
    times output times_in input
set start 0.3e-6
set stop 1.3e-6

foreach f {97e6 99e6 101e6 103e6} {
    set out($f) [vhfmeas::tone $times $output $f $start $stop]
}
set pin_low [vhfmeas::tone $times $input 99e6 $start $stop]
set pin_high [vhfmeas::tone $times $input 101e6 $start $stop]

# tone power at the pins into 100 ohm differential, in dBm
set pin_dbm [expr {10.0 * log10(($pin_low ** 2 + $pin_high ** 2) / 2.0 / (2.0 * 100.0) / 1e-3)}]

vhfmeas::figures [list \
    pin_dbm $pin_dbm \
    gain_db [expr {[vhfmeas::db $out(99e6)] - [vhfmeas::db $pin_low]}] \
    iip3_dbm [vhfmeas::iip3 $pin_dbm $out(99e6) $out(101e6) $out(97e6) $out(103e6)]]
