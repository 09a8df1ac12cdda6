# Start-up of the extracted vhf_bias inside the whole filter, en tied to vdd, on the
# startup bench's supply ramp at the code nearest 100 MHz
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set root [file dirname [file dirname [file normalize [info script]]]]
vhfmeas::signoff_env bias {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set folder $env(SIGNOFF_DIR)

# every output of vhf_bias, as the filter names it
set outputs {vbn vpb vcm vcmi vk hold seatb}
set probes [lmap net $outputs {string cat v(xdut. $net )}]

set deck [list "* vhf_bias start-up in the filter on a supply ramp of 1 us" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice napvhf.spice]" \
    ".include [file join $root benches surround.spice]" \
    ".include [file join $root benches code_dc.spice]" \
    ".csparam vdd = {vdd}" \
    "vsupply vdd 0 dc {vdd} pwl(0 0 1u {vdd})" \
    "ven den vdd 0" \
    "vsource sourcep 0 dc 0 ac 0.5" \
    ".control" "set num_threads=1" "save outp outn $probes" "let target = 100e6" ".endc" \
    ".include [file join $root benches find_code.ctl]" \
    ".control" "tran 1n 6u 0 2n" "wrdata outputs.txt $probes" ".endc" ".end"]
set channel [open [file join $folder bias.sp] w]
puts $channel [join $deck \n]
close $channel

vhfmeas::run_ngspice [file join $folder bias.sp] [file join $folder bias.log]

# Each output settles once it stays within 2% of its mean over the last
# microsecond, or within 10 mV where that mean lies below 0.5 V (hold ends at vss).
set columns [vhfmeas::columns [vhfmeas::read_table [file join $folder outputs.txt] [expr {2 * [llength $outputs]}]]]
set times [lindex $columns 0]
set ramp_end 0.9e-6
set figures {}
set slowest 0.0
set index 1
foreach net $outputs {
    set values [lindex $columns $index]
    set final [vhfmeas::mean $times $values 5e-6 6e-6]
    set tolerance [expr {max(0.02 * abs($final), 0.01)}]
    set settle [vhfmeas::settling_time $times $values $ramp_end $final $tolerance]
    set slowest [expr {max($slowest, $settle)}]
    lappend figures ${net}_us [expr {$settle * 1e6}] ${net}_v $final
    incr index 2
}
vhfmeas::figures [list startup_us [expr {$slowest * 1e6}] {*}$figures]
