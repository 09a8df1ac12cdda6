# Common-mode loops of both gyrator nodes at codes 0 and 255, by a Tian probe
# between each error amplifier and the loads it drives, and the node offsets
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set root [file dirname [file dirname [file normalize [info script]]]]
vhfmeas::signoff_env cmfb {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
set folder $env(SIGNOFF_DIR)

set break [vhfmeas::write_probed $env(SIGNOFF_NETLIST) [file join $folder cells_probe.spice]]

# deck
set deck [list "* napvhf common-mode loop gain" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include [file join $folder cells_probe.spice]" \
    ".include [file join $root spice napvhf.spice]" \
    ".include [file join $root benches surround.spice]" \
    ".include [file join $root benches code_dc.spice]" \
    "vsupply vdd 0 {vdd}" "ven den 0 {vdd}" "vsource sourcep 0 0" \
    ".control" "set num_threads=1"]
foreach code {0 255} {
    lappend deck {*}[vhfmeas::code_lines $code $env(SIGNOFF_VDD)]
    lappend deck "op" \
        "let cm_a = (v(xdut.ap) + v(xdut.an)) / 2" \
        "let cm_b = (v(outp) + v(outn)) / 2" \
        "let vcm = v(xdut.vcm)" \
        "echo \"\$&cm_a \$&cm_b \$&vcm\" > cm_$code.txt" \
        "destroy \$curplot" \
        {*}[vhfmeas::tian_runs xdut.xgyrator $break $code]
}
lappend deck ".endc" ".end"
set channel [open [file join $folder loop.sp] w]
puts $channel [join $deck \n]
close $channel

vhfmeas::run_ngspice [file join $folder loop.sp] [file join $folder loop.log]

# margins, the worse of the two codes for each loop, and the larger node offset
set figures {}
set worst {}
set offset 0.0
foreach node {a b} {
    set results {}
    foreach code {0 255} {
        lassign [vhfmeas::tian_loop $folder $node $code] freqs re im
        set result [vhfmeas::margins $freqs $re $im]
        lappend results $result
        lassign [lindex [vhfmeas::read_table [file join $folder cm_$code.txt] 3] 0] cm(a) cm(b) vcm
        set offset [expr {max($offset, abs($cm($node) - $vcm))}]
        lappend figures dc_gain_${node}_${code}_db [expr {20.0 * log10(hypot([lindex $re 0], [lindex $im 0]))}] \
            crossover_${node}_${code}_mhz [expr {[dict get $result fc] / 1e6}] \
            cm_${node}_${code}_v $cm($node)
    }
    set margin [vhfmeas::worst_margins $results]
    if {[dict get $margin bound]} {
        puts "note: loop $node never reaches -180 degrees below 20 GHz at one code; its gain margin there is the bound at 20 GHz"
    }
    lappend worst phase_margin_${node}_deg [dict get $margin pm] gain_margin_${node}_db [dict get $margin gm]
}
vhfmeas::figures [concat $figures [list vcm_v $vcm cm_offset_mv [expr {1000.0 * $offset}]] $worst]
