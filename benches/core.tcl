# Common-mode loops of vhf_gyrator alone: vhf_bias from its schematic, each node
# line loaded by kit MIMs equal to the bank's at codes 0 and 255 plus the node A
# dummy, which stands for the mixer and gm_in on node B. The off bits' switch
# capacitance at code 0 is left out, so code 0 is the lighter load.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set root [file dirname [file dirname [file normalize [info script]]]]
vhfmeas::signoff_env core {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set folder $env(SIGNOFF_DIR)

set break [vhfmeas::write_probed $env(SIGNOFF_NETLIST) [file join $folder cells_probe.spice]]

set bias [vhfmeas::write_xschem_subckt [file join $root build netlists vhf_bias.spice] vhf_bias $folder]

# bit MIMs of one bank line, from the bank's own netlist; bits 5 to 7 are
# several units each (XCp7[0] and so on)
set units {}
set found {}
foreach line [vhfmeas::read_netlist [file join $root build netlists vhf_capbank.spice]] {
    if {[regexp {^XCp(\d)(?:\[\d+\])? \S+ p sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)} $line -> bit w l]} {
        lappend units [list $w $l]
        lappend found $bit
    }
}
if {[lsort -unique $found] ne {0 1 2 3 4 5 6 7}} {
    error "core: found MIMs of bits [lsort -unique $found] in the bank netlist, expected 0 to 7"
}
# node A dummy of the top level, which equals the mixer and gm_in on node B
set dummy {}
foreach line [vhfmeas::read_netlist [file join $root spice napvhf.spice]] {
    if {[regexp {^xdummyp ap vss sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)} $line -> w l]} {
        set dummy [list $w $l]
    }
}
if {$dummy eq ""} {
    error "core: no node A dummy in spice/napvhf.spice"
}

foreach code {0 255} {
    set deck [list "* vhf_gyrator common-mode loops, code $code loads" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include [file join $folder cells_probe.spice]" \
        ".include $bias" \
        "vsupply vdd 0 {vdd}" \
        "xbias vdd 0 vdd vbn vpb vcm vcmi vk hold seatb vhf_bias" \
        "xgyrator vdd 0 ap an bp bn vbn vpb vcm vhf_gyrator"]
    set index 0
    foreach line {ap an bp bn} {
        set caps [list $dummy]
        if {$code == 255} {
            lappend caps {*}$units
        }
        foreach cap $caps {
            lassign $cap w l
            lappend deck "xload[incr index] $line 0 sky130_fd_pr__cap_mim_m3_1 W=$w L=$l MF=1 m=1"
        }
    }
    lappend deck ".control" "set num_threads=1" "op" \
        "let cm_a = (v(ap) + v(an)) / 2" "let cm_b = (v(bp) + v(bn)) / 2" \
        "echo \"\$&cm_a \$&cm_b\" > cm_$code.txt" "destroy \$curplot" \
        {*}[vhfmeas::tian_runs xgyrator $break $code] ".endc" ".end"
    set channel [open [file join $folder core_$code.sp] w]
    puts $channel [join $deck \n]
    close $channel

    vhfmeas::run_ngspice [file join $folder core_$code.sp] [file join $folder core_$code.log]
}

# worst phase margin over both loops and both codes
set results {}
set figures {}
foreach node {a b} {
    foreach code {0 255} {
        set result [vhfmeas::margins {*}[vhfmeas::tian_loop $folder $node $code]]
        lappend results $result
        lappend figures pm_${node}_${code}_deg [dict get $result pm] gm_${node}_${code}_db [dict get $result gm]
    }
}
lassign [lindex [vhfmeas::read_table [file join $folder cm_0.txt] 2] 0] cm_a cm_b
lappend figures cm_a_v $cm_a cm_b_v $cm_b cmfb_pm_deg [dict get [vhfmeas::worst_margins $results] pm]
vhfmeas::figures $figures
