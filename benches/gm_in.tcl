# Noise figure of the filter with vhf_gm_in and vhf_gyrator extracted, by the
# noise bench's own deck and post script. vhf_bias and vhf_capbank come from
# their schematics, which this configuration does not list as cells.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "gm_in: $name is not set; this bench runs under signoff"
    }
}
set folder $env(SIGNOFF_DIR)

set includes {}
foreach cell {vhf_bias vhf_capbank} {
    set target [vhfmeas::schematic_subckt [file join $root build netlists $cell.spice] $cell \
        [file join $folder $cell.spice]]
    lappend includes ".include $target"
}

# the noise bench's deck after its title line, with the project's root filled in
set body [lrange [vhfmeas::read_netlist [file join $root benches noise.sp]] 1 end]
set body [lmap line $body {string map [list {$ROOT} $root] $line}]
set deck [list "* napvhf noise figure at 100 MHz, vhf_gm_in extracted" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" {*}$includes {*}$body]
set channel [open [file join $folder noise.sp] w]
puts $channel [join $deck \n]
close $channel

vhfmeas::run_ngspice [file join $folder noise.sp] [file join $folder noise.log]
puts [exec tclsh [file join $root benches noise.tcl] $folder]
