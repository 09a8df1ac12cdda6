# vhf_gm_in: input MIMs and gate bias, NMOS pair and tails about R_deg, PMOS loads above

set here [file dirname [file normalize [info script]]]
source [file join $here geometry.tcl]
set gds_out [file join [file dirname $here] build gds vhf_gm_in.gds]

namespace eval gm_in {}

# kit device cell, generated once for each parameter set
proc gm_in::cell {device args} {
    geo::cell $device {*}$args
}

# kit cells are centred on their origin
proc gm_in::place {def name x y {orient 0}} {
    geo::place $def $x $y $orient
    identify $name
}

proc gm_in::column {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    geo::rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# metal1 from a device stripe end to a metal2 track, ending in a via
proc gm_in::drop {x from to {width 0.23}} {
    set end [expr {$to < $from ? $to - 0.16 : $to + 0.16}]
    column $x $from $end $width
    geo::via1 $x $to
}

# poly contact with its metal1 pad on a gate bar of local interconnect
proc gm_in::gate_pad {x y} {
    geo::square mcon $x $y 0.085 0.085
    geo::square metal1 $x $y 0.145 0.115
}

proc gm_in::gate_bar {x1 x2 y} {
    geo::rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# p+ tap ring on the centre line x1 y1 x2 y2: top and bottom sides in local
# interconnect only, so that metal1 columns cross them, the sides in metal1
proc gm_in::tap_ring {x1 y1 x2 y2} {
    set h 0.085
    foreach y [list $y1 $y2] {
        geo::rect psd [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
        geo::rect locali [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
        geo::rect psc [expr {$x1 + 0.3}] [expr {$y - $h}] [expr {$x2 - 0.3}] [expr {$y + $h}]
    }
    foreach x [list $x1 $x2] {
        geo::rect psd [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        geo::rect locali [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        geo::rect psc [expr {$x - $h}] [expr {$y1 + 0.3}] [expr {$x + $h}] [expr {$y2 - 0.3}]
        geo::rect mcon [expr {$x - $h}] [expr {$y1 + 0.3}] [expr {$x + $h}] [expr {$y2 - 0.3}]
        geo::rect metal1 [expr {$x - 0.25}] [expr {$y1 - $h}] [expr {$x + 0.25}] [expr {$y2 + $h}]
    }
}

# Two metal2 tracks of width w at y1 (lower) and y2 that swap nets at the
# centre line xc, so the lower net of the left half is the upper one of the
# right. The lower-left net crosses in metal3, the other jogs in metal2 under
# it. The lower track reaches low either side of xc, the upper high.
proc gm_in::twist {xc y1 y2 w low high} {
    set h [expr {$w / 2.0}]
    geo::rect metal2 [expr {$xc - $low}] [expr {$y1 - $h}] [expr {$xc - 1.3}] [expr {$y1 + $h}]
    geo::rect metal2 [expr {$xc + 1.3}] [expr {$y2 - $h}] [expr {$xc + $high}] [expr {$y2 + $h}]
    geo::via2 [expr {$xc - 1.5}] $y1
    geo::via2 [expr {$xc + 1.5}] $y2
    geo::rect metal3 [expr {$xc - 1.7}] [expr {$y1 - 0.2}] [expr {$xc - 1.3}] [expr {$y2 + 0.2}]
    geo::rect metal3 [expr {$xc - 1.7}] [expr {$y2 - 0.2}] [expr {$xc + 1.7}] [expr {$y2 + 0.2}]
    geo::rect metal2 [expr {$xc - $high}] [expr {$y2 - $h}] [expr {$xc + 0.4}] [expr {$y2 + $h}]
    geo::rect metal2 [expr {$xc - 0.4}] [expr {$y1 - $h}] [expr {$xc + 0.4}] [expr {$y2 + $h}]
    geo::rect metal2 [expr {$xc - 0.4}] [expr {$y1 - $h}] [expr {$xc + $low}] [expr {$y1 + $h}]
}

# centre of a band {y1 y2}
proc gm_in::middle {band} {
    return [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
}

# n+ tap strip in the nwell between load units, tied in metal1
proc gm_in::ntap {x y1 y2} {
    geo::rect nsubdiff $x [expr {$y1 - 0.12}] [expr {$x + 0.17}] [expr {$y2 + 0.12}]
    geo::rect locali $x [expr {$y1 - 0.08}] [expr {$x + 0.17}] [expr {$y2 + 0.08}]
    geo::rect nsubdiffcont $x $y1 [expr {$x + 0.17}] $y2
    geo::rect viali $x $y1 [expr {$x + 0.17}] $y2
    geo::rect metal1 [expr {$x - 0.03}] [expr {$y1 - 0.06}] [expr {$x + 0.2}] [expr {$y2 + 0.06}]
}

# One row of PMOS loads: taps, an end dummy, the units in order, an end dummy.
# Units of an even finger count have vdd stripes at both ends; with an odd
# count the right half mirrors the stripe roles of the left. Returns the stripes as
# {net x} (vdd for sources, taps and dummies), each unit's gate span and
# drain stripes as {net x1 x2 first_gate drains}, and the gate pad band.
proc gm_in::load_row {x0 bottom w l nf unit dummy flipped order} {
    set gap 0.34
    set pitch [expr {$l + 0.29}]
    set unit_width [expr {$nf * $l + ($nf + 1) * 0.29}]
    set dummy_width [expr {$l + 0.58}]
    set top [expr {$bottom + $w}]
    if {$flipped} {
        set origin_y [expr {$top - $w / 2.0 - 0.18}]
        set orient 180
        set pad [list [expr {$bottom - 0.435}] [expr {$bottom - 0.205}]]
    } else {
        set origin_y [expr {$bottom + $w / 2.0 + 0.18}]
        set orient 0
        set pad [list [expr {$top + 0.205}] [expr {$top + 0.435}]]
    }
    lassign $pad pad_y1 pad_y2

    set stripes {}
    set units {}
    set x $x0
    set index 0
    foreach item [concat dummy $order dummy] {
        ntap $x $bottom $top
        lappend stripes [list vdd [expr {$x + 0.085}]]
        set x [expr {$x + 0.17 + $gap}]
        if {$item eq "dummy"} {
            set centre [expr {$x + $dummy_width / 2.0}]
            place $dummy "load_dummy_[expr {$index ? "right" : "left"}]_[expr {$flipped ? "upper" : "lower"}]" \
                $centre $origin_y $orient
            # gate tied to its own source and drain
            foreach side {-1 1} {
                set stripe_x [expr {$centre + $side * $pitch / 2.0}]
                lappend stripes [list vdd $stripe_x]
                set pad_x [expr {$centre + $side * ($l / 2.0 - 0.3)}]
                if {$flipped} {
                    geo::rect metal1 [expr {min($stripe_x, $pad_x) - 0.115}] $pad_y1 \
                        [expr {max($stripe_x, $pad_x) + 0.115}] [expr {$bottom + 0.5}]
                } else {
                    geo::rect metal1 [expr {min($stripe_x, $pad_x) - 0.115}] [expr {$top - 0.5}] \
                        [expr {max($stripe_x, $pad_x) + 0.115}] $pad_y2
                }
            }
            set x [expr {$x + $dummy_width + $gap}]
        } else {
            set centre [expr {$x + $unit_width / 2.0}]
            place $unit "load_${item}_[expr {$flipped ? "upper" : "lower"}]_$index" $centre $origin_y $orient
            set mirrored [expr {$nf % 2 && $index >= [llength $order] / 2}]
            set drains {}
            for {set j 0} {$j <= $nf} {incr j} {
                set stripe_x [expr {$centre + ($j - $nf / 2.0) * $pitch}]
                if {($j % 2 == 0) != $mirrored} {
                    lappend stripes [list vdd $stripe_x]
                } else {
                    lappend drains $stripe_x
                }
            }
            set first [expr {$centre - ($nf - 1) / 2.0 * $pitch}]
            set last [expr {$centre + ($nf - 1) / 2.0 * $pitch}]
            lappend units [list $item [expr {$first - $l / 2.0 + 0.02}] [expr {$last + $l / 2.0 - 0.02}] \
                $first $drains $centre]
            set x [expr {$x + $unit_width + $gap}]
            incr index
        }
    }
    ntap $x $bottom $top
    lappend stripes [list vdd [expr {$x + 0.085}]]
    return [list $stripes $units $pad_y1 $pad_y2]
}

proc vhf_gm_in {} {
    # device sizes as in the schematic (um); fingers are split into units
    set size {
        pair_w 180 pair_l 0.5
        tail_w 400 tail_l 1
        load_w 1561.6 load_l 4
        rdeg_w 5.73 rdeg_l 0.72
        bias_w 0.35 bias_l 36
        mim_w 50 mim_l 50
    }
    dict with size {}

    # four pair units a device of 4 fingers; the one tail in eight units of 2;
    # eight load units a side of 4 fingers, the two loads of a side merged. An even
    # count keeps every drain stripe between two gates, which matches the
    # schematic's junctions and gives the least drain metal beside the gates.
    set pair_nf 4
    set tail_nf 2
    set load_nf 4
    set pair_fw [expr {$pair_w / (4.0 * $pair_nf)}]
    set tail_fw [expr {$tail_w / (8.0 * $tail_nf)}]
    set load_fw [expr {$load_w / (8.0 * $load_nf)}]
    set pitch [expr {$pair_l + 0.29}]
    set tail_pitch [expr {$tail_l + 0.29}]
    set load_pitch [expr {$load_l + 0.29}]

    # device cells
    set pair_cell [gm_in::cell sky130_fd_pr__nfet_01v8_lvt w $pair_fw l $pair_l nf $pair_nf \
        guard 0 topc 1 botc 0 viagate 0]
    set pair_dummy [gm_in::cell sky130_fd_pr__nfet_01v8_lvt w $pair_fw l $pair_l nf 2 \
        guard 0 topc 1 botc 0 viagate 0]
    set tail_cell [gm_in::cell sky130_fd_pr__nfet_01v8 w $tail_fw l $tail_l nf $tail_nf \
        guard 0 topc 0 botc 1 viagate 0]
    set rdeg_cell [gm_in::cell sky130_fd_pr__res_high_po_5p73 w $rdeg_w l $rdeg_l nx 2 guard 0]
    set bias_cell [gm_in::cell sky130_fd_pr__res_high_po_0p35 w $bias_w l $bias_l nx 1 guard 0]
    set mim_cell [gm_in::cell sky130_fd_pr__cap_mim_m3_1 w $mim_w l $mim_l]
    set load_cell [gm_in::cell sky130_fd_pr__pfet_01v8_lvt w $load_fw l $load_l nf $load_nf \
        guard 0 topc 1 botc 0 full_metal 1]
    set load_dummy [gm_in::cell sky130_fd_pr__pfet_01v8_lvt w $load_fw l $load_l nf 1 \
        guard 0 topc 1 botc 0 full_metal 1]

    cellname create vhf_gm_in
    load vhf_gm_in

    # horizontal plan: the load rows set the width, everything mirrors about xc
    set load_unit_width [expr {$load_nf * $load_l + ($load_nf + 1) * 0.29}]
    set load_row_width [expr {11 * 0.17 + 20 * 0.34 + 8 * $load_unit_width + 2 * ($load_l + 0.58)}]
    set width 176.0
    set xc [expr {$width / 2.0}]
    set load_x0 [expr {$xc - $load_row_width / 2.0}]
    set ring_dx 25.3
    set bias_dx 30.5
    set bus_x1 [expr {$xc - $bias_dx - 0.5}]
    set bus_x2 [expr {$xc + $bias_dx + 0.5}]

    # vertical plan, bottom up
    set vss_bus {0.3 2.3}
    set vbn_bus {2.9 3.9}
    set vcmi_bus {4.5 5.5}
    set tail_ring_bottom 6.5
    set tail_half [expr {$tail_fw / 2.0}]
    set tail_y [expr {$tail_ring_bottom + 0.085 + 0.5 + $tail_half + 0.285}]
    set tail_bottom [expr {$tail_y - $tail_half + 0.155}]
    set tail_top [expr {$tail_y + $tail_half + 0.155}]
    set tail_gate_y [expr {$tail_bottom - 0.275}]
    set tail_ring_top [expr {$tail_y + $tail_half + 0.285 + 0.5 + 0.085}]
    set track_w 0.8
    # the tail's track lowest, then the two source tracks
    set ctail_y [expr {$tail_ring_top + 0.085 + 0.6 + $track_w / 2.0}]
    set source_1 [expr {$ctail_y + 1.4}]
    set source_2 [expr {$source_1 + 1.4}]
    set pair_ring_bottom [expr {$source_2 + $track_w / 2.0 + 0.6 + 0.085}]
    set pair_half [expr {$pair_fw / 2.0}]
    set pair_y [expr {$pair_ring_bottom + 0.085 + 0.5 + $pair_half + 0.285}]
    set pair_bottom [expr {$pair_y - $pair_half - 0.155}]
    set pair_top [expr {$pair_y + $pair_half - 0.155}]
    set pair_gate_y [expr {$pair_top + 0.275}]
    set pair_ring_top [expr {$pair_y + $pair_half + 0.285 + 0.5 + 0.085}]
    set gate_1 [expr {$pair_ring_top + 0.085 + 0.6 + 0.5}]
    set gate_2 [expr {$gate_1 + 1.6}]
    set shield [expr {$gate_2 + 1.6}]
    # the two node B lines 3 um apart, since their coupling counts twice
    set drain_1 [expr {$shield + 1.6}]
    set drain_2 [expr {$drain_1 + 4.0}]
    set load_base [expr {$drain_2 + 0.5 + 1.1}]

    # nets of the pair units; the right half takes the other track of each pair
    set pair_nets [dict create \
        P {drain outn gate gatep source srcp} \
        N {drain outp gate gaten source srcn}]
    set track(left) [dict create srcp $source_1 srcn $source_2 gatep $gate_1 gaten $gate_2 \
        outn $drain_1 outp $drain_2]
    set track(right) [dict create srcn $source_1 srcp $source_2 gaten $gate_1 gatep $gate_2 \
        outp $drain_1 outn $drain_2]

    # common-centroid orders, the right half the mirror of the left with p and n swapped
    set pair_order {P N N P N P P N}

    # Pair row
    set unit_pitch [expr {6 * $pitch}]
    set count [dict create]
    for {set i 0} {$i < 8} {incr i} {
        set device [lindex $pair_order $i]
        if {$i < 4} {
            set side left
            set x [expr {$xc - (4 - $i) * $unit_pitch}]
        } else {
            set side right
            set x [expr {$xc + ($i - 3) * $unit_pitch}]
        }
        dict incr count $device
        set name [expr {$device eq "P" ? "M1" : "M2"}]
        gm_in::place $pair_cell "${name}_u[dict get $count $device]" $x $pair_y
        set nets [dict get $pair_nets $device]
        gm_in::gate_bar [expr {$x - 2 * $pitch + 0.145}] [expr {$x + 2 * $pitch - 0.145}] $pair_gate_y
        gm_in::gate_pad $x $pair_gate_y
        gm_in::drop $x $pair_gate_y [dict get $track($side) [dict get $nets gate]]
        foreach k {-1 1} {
            gm_in::drop [expr {$x + $k * $pitch}] [expr {$pair_top - 0.1}] \
                [dict get $track($side) [dict get $nets drain]]
        }
        foreach k {-2 0 2} {
            gm_in::drop [expr {$x + $k * $pitch}] [expr {$pair_bottom + 0.1}] \
                [dict get $track($side) [dict get $nets source]]
        }
    }

    # pair dummies, tied to the ring
    foreach k {-1 1} {
        set x [expr {$xc + $k * 5 * $unit_pitch}]
        gm_in::place $pair_dummy "pair_dummy_[expr {$k < 0 ? "left" : "right"}]" $x $pair_y
        gm_in::gate_bar [expr {$x - $pitch + 0.145}] [expr {$x + $pitch - 0.145}] $pair_gate_y
        gm_in::gate_pad $x $pair_gate_y
        geo::rect metal1 [expr {$x - $pitch - 0.115}] [expr {$pair_top - 0.3}] \
            [expr {$x + $pitch + 0.115}] [expr {$pair_gate_y + 0.115}]
        set ring_x [expr {$xc + $k * $ring_dx}]
        geo::rect metal1 [expr {min($x, $ring_x)}] [expr {$pair_gate_y - 0.115}] \
            [expr {max($x, $ring_x)}] [expr {$pair_gate_y + 0.115}]
    }

    # Tail row, split about R_deg: eight units of the one tail, drains on the ctail track
    set tail_gap 7.0
    set tail_unit [expr {4 * $pitch}]
    set vbn_y [gm_in::middle $vbn_bus]
    set vss_y [gm_in::middle $vss_bus]
    for {set i 0} {$i < 8} {incr i} {
        if {$i < 4} {
            set x [expr {$xc - $tail_gap - (4 - $i) * $tail_unit}]
        } else {
            set x [expr {$xc + $tail_gap + ($i - 3) * $tail_unit}]
        }
        gm_in::place $tail_cell "M3_u[expr {$i + 1}]" $x $tail_y
        gm_in::gate_bar [expr {$x - $tail_pitch + 0.145}] [expr {$x + $tail_pitch - 0.145}] $tail_gate_y
        gm_in::gate_pad $x $tail_gate_y
        gm_in::drop $x $tail_gate_y $vbn_y
        gm_in::drop $x [expr {$tail_top - 0.1}] $ctail_y
        foreach k {-1 1} {
            gm_in::drop [expr {$x + $k * $tail_pitch}] [expr {$tail_bottom + 0.1}] $vss_y
        }
    }
    set ctail_reach [expr {$tail_gap + 4 * $tail_unit + 0.5}]
    geo::rect metal2 [expr {$xc - $ctail_reach}] [expr {$ctail_y - $track_w / 2.0}] \
        [expr {$xc + $ctail_reach}] [expr {$ctail_y + $track_w / 2.0}]
    geo::square metal2 [expr {$xc - $ctail_reach + 0.6}] $ctail_y 0.2 0.2
    label ctail c metal2

    # tail dummies at the row ends and on both sides of R_deg
    set dummies [list outer_left [expr {$xc - $tail_gap - 5 * $tail_unit}] inner_left [expr {$xc - $tail_gap}] \
        inner_right [expr {$xc + $tail_gap}] outer_right [expr {$xc + $tail_gap + 5 * $tail_unit}]]
    foreach {name x} $dummies {
        gm_in::place $tail_cell tail_dummy_$name $x $tail_y
        gm_in::gate_bar [expr {$x - $tail_pitch + 0.145}] [expr {$x + $tail_pitch - 0.145}] $tail_gate_y
        gm_in::gate_pad $x $tail_gate_y
        geo::rect metal1 [expr {$x - $tail_pitch - 0.115}] [expr {$tail_gate_y - 0.115}] \
            [expr {$x + $tail_pitch + 0.115}] [expr {$tail_bottom + 0.3}]
        foreach k {-1 1} {
            gm_in::drop [expr {$x + $k * $tail_pitch}] [expr {$tail_bottom + 0.1}] $vss_y
        }
    }

    # R_deg as two bars across the centre line, one a side of the tail: the upper
    # bar from srcp (left head) to ctail, the lower from ctail to srcn (right head).
    # Each source head rises in metal3 to its source track's left or right half
    # (srcp joins the twist's metal3 riser); each ctail head jogs out in metal2
    # and rises to the ctail track.
    gm_in::place $rdeg_cell rdeg $xc $tail_y 90
    set head_x [expr {($rdeg_l - 0.16) / 2.0 + 1.08}]
    set bar_dy [expr {($rdeg_w + 0.48) / 2.0}]
    foreach k {-1 1} {
        # k = -1: upper bar, srcp on the left; k = 1: lower bar, srcn on the right
        set y_bar [expr {$tail_y - $k * $bar_dy}]
        set x_source [expr {$xc + $k * $head_x}]
        set x_tail [expr {$xc - $k * $head_x}]
        geo::via1 $x_source $y_bar
        geo::via2 $x_source $y_bar
        if {$k < 0} {
            # srcp's riser widens onto the twist's metal3 riser (xc - 1.7 to xc - 1.3),
            # whose via2 lands it on its track
            set x_left [expr {min($x_source - 0.2, $xc - 1.7)}]
        } else {
            set x_left [expr {$x_source - 0.2}]
            geo::via2 $x_source $source_1
        }
        geo::rect metal3 $x_left [expr {$y_bar - 0.2}] [expr {$x_source + 0.2}] [expr {$source_1 + 0.2}]
        geo::via1 $x_tail $y_bar
        set x_riser [expr {$xc - $k * 3.5}]
        geo::rect metal2 [expr {min($x_tail, $x_riser) - 0.2}] [expr {$y_bar - 0.2}] \
            [expr {max($x_tail, $x_riser) + 0.2}] [expr {$y_bar + 0.2}]
        geo::rect metal2 [expr {$x_riser - 0.2}] [expr {$y_bar - 0.2}] [expr {$x_riser + 0.2}] $ctail_y
    }

    # source, gate and drain tracks, each pair twisted at the centre line; the
    # lower gate track runs out to the MIMs, the upper one only over the pair row
    set span [expr {5 * $unit_pitch + 0.5}]
    set pair_span [expr {4 * $unit_pitch + 1.0}]
    set mim_half_x 25.93
    set capm_inner 25.73
    set mim_x [expr {$xc - 0.5 - $mim_half_x}]
    set gate_reach [expr {$mim_x - $capm_inner - 2.8 + 0.4}]
    gm_in::twist $xc $source_1 $source_2 $track_w $span $span
    gm_in::twist $xc $gate_1 $gate_2 1.0 $gate_reach $pair_span
    gm_in::twist $xc $drain_1 $drain_2 1.0 [expr {$xc - 0.3}] [expr {$xc - 0.3}]
    foreach {net x y} [list srcp [expr {$xc - $span + 0.6}] $source_1 srcn [expr {$xc - $span + 0.6}] $source_2 \
            gatep [expr {$xc - $pair_span + 0.6}] $gate_1 gaten [expr {$xc - $pair_span + 0.6}] $gate_2] {
        geo::square metal2 $x $y 0.2 0.2
        label $net c metal2
    }

    # guard rings, tied to vss and to the shield down the sides
    set ring_x1 [expr {$xc - $ring_dx}]
    set ring_x2 [expr {$xc + $ring_dx}]
    gm_in::tap_ring $ring_x1 $pair_ring_bottom $ring_x2 $pair_ring_top
    gm_in::tap_ring $ring_x1 $tail_ring_bottom $ring_x2 $tail_ring_top
    set shield_y1 [expr {$shield - 0.5}]
    set shield_y2 [expr {$shield + 0.5}]
    geo::rect metal2 [expr {$ring_x1 - 0.5}] $shield_y1 [expr {$ring_x2 + 0.5}] $shield_y2
    foreach x [list $ring_x1 $ring_x2] {
        gm_in::column $x [lindex $vss_bus 0] $shield_y2 0.5
        foreach dy {-0.6 0 0.6} {
            geo::via1 $x [expr {$vss_y + $dy}]
        }
        geo::via1 $x $shield
    }

    # bottom buses between the bias resistors
    foreach {net band} [list vss $vss_bus vbn $vbn_bus vcmi $vcmi_bus] {
        geo::rect metal2 $bus_x1 [lindex $band 0] $bus_x2 [lindex $band 1]
    }

    # Input MIMs at the outer edges, bottom plates outward (their via3 column
    # on the block edge); each top plate reaches its gate track on a metal4 tab
    set mim_y [expr {$gate_1 + 0.35 - 24.805}]
    foreach k {-1 1} {
        set cx [expr {$xc + $k * $mim_x}]
        gm_in::place $mim_cell "C[expr {$k < 0 ? 1 : 2}]" $cx $mim_y [expr {$k < 0 ? "h" : 0}]
        # Magic keeps other metal3 1.34 um from capm, so the island sits 1.4 um out
        set island [expr {$cx - $k * ($capm_inner + 1.4)}]
        set via3_x [expr {$island - $k * 0.35}]
        set via2_x [expr {$island - $k * 1.4}]
        geo::rect metal4 [expr {min($cx - $k * 24.0, $island - $k * 0.7)}] [expr {$gate_1 - 0.35}] \
            [expr {max($cx - $k * 24.0, $island - $k * 0.7)}] [expr {$gate_1 + 0.35}]
        geo::rect metal3 [expr {min($island, $island - $k * 1.75)}] [expr {$gate_1 - 0.35}] \
            [expr {max($island, $island - $k * 1.75)}] [expr {$gate_1 + 0.35}]
        geo::via3 $via3_x $gate_1
        geo::via2 $via2_x $gate_1
    }

    # gate bias resistors, top head to the gate track, bottom head to vcmi
    set bias_y [expr {($gate_1 - 0.5 - 0.3 + [lindex $vcmi_bus 1] + 0.7) / 2.0}]
    set head 19.0
    foreach k {-1 1} name {R1 R2} {
        set x [expr {$xc + $k * $bias_dx}]
        gm_in::place $bias_cell $name $x $bias_y
        gm_in::drop $x [expr {$bias_y + $head}] $gate_1 0.25
        gm_in::drop $x [expr {$bias_y - $head}] [gm_in::middle $vcmi_bus] 0.25
    }

    # Loads: two rows of eight units in common centroid, the upper row the
    # mirror image of the lower with outp and outn swapped
    set lower_order {outn outp outp outn outp outn outn outp}
    set upper_order {outp outn outn outp outn outp outp outn}
    set lower_bottom [expr {$load_base + 2.8}]
    set lower_top [expr {$lower_bottom + $load_fw}]
    set vpb_track [list [expr {$lower_top + 0.7}] [expr {$lower_top + 1.5}]]
    set upper_bottom [expr {$lower_top + 2.2}]
    set upper_top [expr {$upper_bottom + $load_fw}]
    set vdd_bus [list [expr {$upper_top + 2.7}] [expr {$upper_top + 4.7}]]
    set height [expr {[lindex $vdd_bus 1] + 0.3}]

    geo::rect nwell 0 $load_base $width $height
    # n+ ring: metal1 sides 2 um wide, bottom side 1 um
    set ring_metal [list 0.3 [expr {$load_base + 0.3}] [expr {$width - 0.3}] [expr {$load_base + 1.3}] \
        0.3 [expr {$height - 2.3}] [expr {$width - 0.3}] [expr {$height - 0.3}] \
        0.3 [expr {$load_base + 0.3}] 2.3 [expr {$height - 0.3}] \
        [expr {$width - 2.3}] [expr {$load_base + 0.3}] [expr {$width - 0.3}] [expr {$height - 0.3}]]
    foreach {x1 y1 x2 y2} $ring_metal {
        geo::rect metal1 $x1 $y1 $x2 $y2
    }
    set a 0.45
    set b [expr {$a + 0.34}]
    set contacts [list $a [expr {$load_base + $a}] [expr {$width - $a}] [expr {$load_base + $b}] \
        $a [expr {$height - $b}] [expr {$width - $a}] [expr {$height - $a}] \
        $a [expr {$load_base + $a}] $b [expr {$height - $a}] \
        [expr {$width - $b}] [expr {$load_base + $a}] [expr {$width - $a}] [expr {$height - $a}]]
    foreach {x1 y1 x2 y2} $contacts {
        geo::rect nsubdiff [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
        geo::rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    }
    foreach {x1 y1 x2 y2} $contacts {
        geo::rect nsubdiffcont $x1 $y1 $x2 $y2
        geo::rect viali $x1 $y1 $x2 $y2
    }

    lassign [gm_in::load_row $load_x0 $lower_bottom $load_fw $load_l $load_nf $load_cell $load_dummy 0 \
        $lower_order] lower_stripes lower_units lower_pad_y1
    lassign [gm_in::load_row $load_x0 $upper_bottom $load_fw $load_l $load_nf $load_cell $load_dummy 1 \
        $upper_order] upper_stripes upper_units upper_pad_y1 upper_pad_y2

    # gates of both rows onto the vpb track between them
    set vpb_y [gm_in::middle $vpb_track]
    geo::rect metal2 2.8 [lindex $vpb_track 0] [expr {$width - 2.8}] [lindex $vpb_track 1]
    foreach lower $lower_units {
        lassign $lower net x1 x2 first
        geo::rect metal1 $x1 $lower_pad_y1 $x2 $upper_pad_y2
        for {set k 0} {$k < $load_nf} {incr k} {
            geo::via1 [expr {$first + $k * $load_pitch}] $vpb_y
        }
    }

    # vdd bands over the rows, tied to the ring sides
    set ring_vias [list 0.9 1.7 [expr {$width - 0.9}] [expr {$width - 1.7}]]
    foreach {stripes y} [list $lower_stripes [expr {$lower_top - 1.5}] $upper_stripes [expr {$upper_top - 1.5}]] {
        geo::rect metal2 0.3 [expr {$y - 0.5}] [expr {$width - 0.3}] [expr {$y + 0.5}]
        foreach stripe $stripes {
            lassign $stripe net x
            geo::via1 $x $y
        }
        foreach x $ring_vias {
            geo::via1 $x $y
        }
    }
    geo::rect metal2 0.3 [lindex $vdd_bus 0] [expr {$width - 0.3}] [lindex $vdd_bus 1]
    for {set x 1.0} {$x < $width - 0.5} {set x [expr {$x + 4.0}]} {
        geo::via1 $x [expr {[lindex $vdd_bus 0] + 0.5}]
        geo::via1 $x [expr {[lindex $vdd_bus 1] - 0.5}]
    }

    # Drain straps: a collector over each unit's drain stripes and a metal3
    # strap from it down to the unit's own drain track. An upper unit's strap
    # crosses the lower row over the middle vdd stripe of the unit below.
    set offset [expr {$load_pitch / 4.0}]
    foreach row [list $lower_units $upper_units] bottom [list $lower_bottom $upper_bottom] shift [list $offset 0] {
        set index 0
        foreach unit $row {
            lassign $unit net x1 x2 first drains centre
            set side [expr {$index >= 4 ? 1 : -1}]
            set x [expr {$centre - $side * $shift}]
            set x [expr {$xc + round(($x - $xc) * 100) / 100.0}]
            set y [expr {$bottom + 1.0}]
            foreach drain $drains {
                geo::via1 $drain $y
            }
            set xs [concat $drains $x]
            geo::rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.25}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.25}]
            geo::via2 $x $y
            set bus [dict get $track([expr {$index >= 4 ? "right" : "left"}]) $net]
            geo::rect metal3 [expr {$x - 0.2}] [expr {$bus - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            geo::via2 $x $bus
            incr index
        }
    }

    # ports on metal in the top cell, in the schematic's order
    set pins [list \
        vdd metal2 [expr {$xc - 60}] [gm_in::middle $vdd_bus] \
        vss metal2 [expr {$bus_x1 + 0.5}] [gm_in::middle $vss_bus] \
        inp metal3 0.9 $mim_y \
        inn metal3 [expr {$width - 0.9}] $mim_y \
        outp metal2 [expr {$width - 0.9}] $drain_1 \
        outn metal2 0.9 $drain_1 \
        vcmi metal2 [expr {$bus_x1 + 0.5}] [gm_in::middle $vcmi_bus] \
        vbn metal2 [expr {$bus_x1 + 0.5}] [gm_in::middle $vbn_bus] \
        vpb metal2 3.3 $vpb_y]
    set index 1
    foreach {net layer x y} $pins {
        geo::pin $net $layer $x $y $index
        incr index
    }
    return [list $width $height]
}

vhf_gm_in
select top cell
puts "vhf_gm_in bbox: [box values]"
# no DRC or extraction in this session: once Magic has loaded a CIF style for
# either, it drops the res_high_po layers from what it writes and extracts
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
