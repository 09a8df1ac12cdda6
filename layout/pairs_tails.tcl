# NMOS rows of gm1 and gm2: input pairs, tails and the R_deg array

namespace eval pairs_tails {}

# Coordinates go to Magic on the 5 nm internal grid
interp alias {} pairs_tails::um {} geo::um

proc pairs_tails::round {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

interp alias {} pairs_tails::rect {} geo::rect

proc pairs_tails::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Gate pad on a poly contact bar; metal1 is widened in x, where the
# neighbouring source/drain columns leave room for it.
proc pairs_tails::gate_pad {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc pairs_tails::column {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Column from a device down or up to a metal2 track, ending in a via
proc pairs_tails::drop {x from to {width 0.23}} {
    if {$to < $from} {
        column $x $from [expr {$to - 0.16}] $width
    } else {
        column $x $from [expr {$to + 0.16}] $width
    }
    via1 $x $to
}

proc pairs_tails::place {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# P+ tap ring on the centre line (x1 y1 x2 y2). Top and bottom sides are
# local interconnect only, so that metal1 columns can cross them; the left
# and right sides carry metal1.
proc pairs_tails::tap_ring {x1 y1 x2 y2} {
    set h 0.085
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psd [expr {$ax - $h}] [expr {$ay - $h}] [expr {$bx + $h}] [expr {$by + $h}]
        rect locali [expr {$ax - $h}] [expr {$ay - $h}] [expr {$bx + $h}] [expr {$by + $h}]
        rect psc [expr {$ax + 0.3}] [expr {$ay - $h}] [expr {$bx - 0.3}] [expr {$by + $h}]
    }
    foreach x [list $x1 $x2] {
        rect psd [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        rect locali [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
        rect psc [expr {$x - $h}] [expr {$y1 + 0.3}] [expr {$x + $h}] [expr {$y2 - 0.3}]
        rect metal1 [expr {$x - 0.25}] [expr {$y1 - $h}] [expr {$x + 0.25}] [expr {$y2 + $h}]
        rect mcon [expr {$x - $h}] [expr {$y1 + 0.3}] [expr {$x + $h}] [expr {$y2 - 0.3}]
    }
}

proc pairs_tails {} {
    # rdeg_l is the total of two series bars
    set sizes [dict create \
        pair_w 270 pair_l 0.5 pair_nf 6 \
        tail_w 200 tail_l 1 tail_nf 2 \
        rdeg_w 5.73 rdeg_l 2.62]

    set units_per_device 4
    set pair_fw [expr {double([dict get $sizes pair_w]) / ($units_per_device * [dict get $sizes pair_nf])}]
    set tail_fw [expr {double([dict get $sizes tail_w]) / ($units_per_device * [dict get $sizes tail_nf])}]
    set pair_l [dict get $sizes pair_l]
    set tail_l [dict get $sizes tail_l]
    set segment_l [expr {[dict get $sizes rdeg_l] / 2.0}]

    set savesnap [snap]
    snap internal

    # Device cells
    set pair_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $pair_fw l $pair_l nf [dict get $sizes pair_nf] guard 0 topc 1 botc 0 viagate 0]
    set pair_dummy_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $pair_fw l $pair_l nf 2 guard 0 topc 1 botc 0 viagate 0]
    set tail_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $tail_fw l $tail_l nf [dict get $sizes tail_nf] guard 0 topc 0 botc 1 viagate 0]
    set rdeg_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
        w [dict get $sizes rdeg_w] l $segment_l nx 6 guard 0]

    # Column grid
    # Pair sources sit on even multiples of the pair pitch from the centre
    # line, tail drains and resistor taps on odd ones, so that metal1 coming
    # down from the pairs never meets metal1 coming up from below.
    set pitch [expr {$pair_l + 0.29}]
    set tail_pitch [expr {$tail_l + 0.29}]
    set pair_unit [expr {8 * $pitch}]
    set tail_unit [expr {4 * $pitch}]
    set segment_pitch [expr {[dict get $sizes rdeg_w] + 0.48}]
    set tail_gap [expr {27 * $pitch}]
    set ring_x 0.59
    set xc [expr {$ring_x + 69 * $pitch}]
    set width [expr {2 * $xc}]

    # Vertical plan
    # The generator centres each FET cell on its poly, so the diffusion sits
    # 0.155 off the origin, away from the gate contacts, and the contact row
    # 0.275 beyond the diffusion edge.
    set bus_w 1.0
    set bus_space 0.6
    set vss_bus {0.3 2.3}
    set vbn_bus {2.9 3.9}
    set tail_ring_bottom 4.8
    set tail_half [expr {$tail_fw / 2.0}]
    set tail_y [expr {$tail_ring_bottom + 0.085 + 0.5 + $tail_half + 0.285}]
    set tail_bottom [expr {$tail_y - $tail_half + 0.155}]
    set tail_top [expr {$tail_y + $tail_half + 0.155}]
    set tail_gate_y [expr {$tail_bottom - 0.275}]
    set tail_ring_top [expr {$tail_y + $tail_half + 0.285 + 0.5 + 0.085}]
    set track_w 0.8
    set track_pitch 1.4
    set slot [dict create]
    for {set s 4} {$s >= 1} {incr s -1} {
        dict set slot $s [expr {$tail_ring_top + 0.085 + 0.6 + $track_w / 2.0 + (4 - $s) * $track_pitch}]
    }
    set pair_ring_bottom [expr {[dict get $slot 1] + $track_w / 2.0 + 0.6 + 0.085}]
    set pair_half [expr {$pair_fw / 2.0}]
    set pair_y [expr {$pair_ring_bottom + 0.085 + 0.5 + $pair_half + 0.285}]
    set pair_bottom [expr {$pair_y - $pair_half - 0.155}]
    set pair_top [expr {$pair_y + $pair_half - 0.155}]
    set pair_gate_y [expr {$pair_top + 0.275}]
    set pair_ring_top [expr {$pair_y + $pair_half + 0.285 + 0.5 + 0.085}]
    set bus_y [dict create]
    set y [expr {$pair_ring_top + 0.085 + 0.7}]
    foreach net {an bn bp ap} {
        dict set bus_y $net [list $y [expr {$y + $bus_w}]]
        set y [expr {$y + $bus_w + $bus_space}]
    }
    set height [expr {$y - $bus_space + 0.3}]

    # Nets of each device and the slot of each source net, per half row
    set pair_nets [dict create \
        P1 {drain an gate bp source x1_srcp} \
        N1 {drain ap gate bn source x1_srcn} \
        P2 {drain bp gate ap source x2_srcp} \
        N2 {drain bn gate an source x2_srcn}]
    set tail_nets [dict create T1p x1_srcp T1n x1_srcn T2p x2_srcp T2n x2_srcn]
    set slot_of(left) [dict create x1_srcp 1 x1_srcn 2 x2_srcp 3 x2_srcn 4]
    set slot_of(right) [dict create x1_srcn 1 x1_srcp 2 x2_srcn 3 x2_srcp 4]
    set device_name [dict create P1 x1_M1 N1 x1_M2 P2 x2_M1 N2 x2_M2 \
        T1p x1_M3 T1n x1_M4 T2p x2_M3 T2n x2_M4]

    # Common-centroid order; the right half mirrors the left with p and n swapped
    set pair_order {P1 P2 N2 N1 N1 N2 P2 P1 N1 N2 P2 P1 P1 P2 N2 N1}
    set tail_order {T1p T2p T2n T1n T1n T2n T2p T1p T1n T2n T2p T1p T1p T2p T2n T1n}

    # Pair row
    set count [dict create]
    for {set i 0} {$i < 16} {incr i} {
        set device [lindex $pair_order $i]
        if {$i < 8} {
            set side left
            set x [expr {$xc - 5 * $pitch - (7 - $i) * $pair_unit}]
        } else {
            set side right
            set x [expr {$xc + 5 * $pitch + ($i - 8) * $pair_unit}]
        }
        dict incr count $device
        pairs_tails::place $pair_cell "[dict get $device_name $device]_u[dict get $count $device]" $x $pair_y
        set nets [dict get $pair_nets $device]
        set drain_y [expr {[lindex [dict get $bus_y [dict get $nets drain]] 0] + $bus_w / 2.0}]
        set gate_y [expr {[lindex [dict get $bus_y [dict get $nets gate]] 0] + $bus_w / 2.0}]
        set source_y [dict get $slot [dict get $slot_of($side) [dict get $nets source]]]
        pairs_tails::rect locali [expr {$x - 3 * $pitch + 0.145}] [expr {$pair_gate_y - 0.085}] \
            [expr {$x + 3 * $pitch - 0.145}] [expr {$pair_gate_y + 0.085}]
        foreach k {-1 1} {
            pairs_tails::gate_pad [expr {$x + $k * $pitch}] $pair_gate_y
            pairs_tails::drop [expr {$x + $k * $pitch}] $pair_gate_y $gate_y
        }
        foreach k {-2 0 2} {
            pairs_tails::drop [expr {$x + $k * $pitch}] [expr {$pair_top - 0.1}] $drain_y
        }
        foreach k {-3 -1 1 3} {
            pairs_tails::drop [expr {$x + $k * $pitch}] [expr {$pair_bottom + 0.1}] $source_y
        }
    }

    # Pair dummies, tied to the ring
    foreach k {-1 1} {
        set x [expr {$xc + $k * 67 * $pitch}]
        pairs_tails::place $pair_dummy_cell "pair_dummy_[expr {$k < 0 ? "left" : "right"}]" $x $pair_y
        pairs_tails::rect locali [expr {$x - $pitch + 0.145}] [expr {$pair_gate_y - 0.085}] \
            [expr {$x + $pitch - 0.145}] [expr {$pair_gate_y + 0.085}]
        pairs_tails::gate_pad $x $pair_gate_y
        pairs_tails::rect metal1 [expr {$x - $pitch - 0.115}] [expr {$pair_top - 0.3}] \
            [expr {$x + $pitch + 0.115}] [expr {$pair_gate_y + 0.115}]
        pairs_tails::rect metal1 [expr {min($x, $xc + $k * ($xc - $ring_x))}] [expr {$pair_gate_y - 0.115}] \
            [expr {max($x, $xc + $k * ($xc - $ring_x))}] [expr {$pair_gate_y + 0.115}]
    }

    # Tail row, split around the resistor array
    set count [dict create]
    set vbn_y [expr {([lindex $vbn_bus 0] + [lindex $vbn_bus 1]) / 2.0}]
    set vss_y [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2.0}]
    set tail_x [list]
    for {set i 0} {$i < 16} {incr i} {
        if {$i < 8} {
            lappend tail_x [expr {$xc - $tail_gap - (8 - $i) * $tail_unit}]
        } else {
            lappend tail_x [expr {$xc + $tail_gap + ($i - 7) * $tail_unit}]
        }
    }
    for {set i 0} {$i < 16} {incr i} {
        set device [lindex $tail_order $i]
        set side [expr {$i < 8 ? "left" : "right"}]
        set x [lindex $tail_x $i]
        dict incr count $device
        pairs_tails::place $tail_cell "[dict get $device_name $device]_u[dict get $count $device]" $x $tail_y
        pairs_tails::rect locali [expr {$x - $tail_pitch + 0.145}] [expr {$tail_gate_y - 0.085}] \
            [expr {$x + $tail_pitch - 0.145}] [expr {$tail_gate_y + 0.085}]
        pairs_tails::gate_pad $x $tail_gate_y
        pairs_tails::drop $x $tail_gate_y $vbn_y
        pairs_tails::drop $x [expr {$tail_top - 0.1}] [dict get $slot [dict get $slot_of($side) [dict get $tail_nets $device]]]
        foreach k {-1 1} {
            pairs_tails::drop [expr {$x + $k * $tail_pitch}] [expr {$tail_bottom + 0.1}] $vss_y
        }
    }

    # Tail dummies at both row ends and both sides of the resistor array
    set dummy_x [list [expr {$xc - $tail_gap - 9 * $tail_unit}] [expr {$xc - $tail_gap}] \
        [expr {$xc + $tail_gap}] [expr {$xc + $tail_gap + 9 * $tail_unit}]]
    foreach x $dummy_x name {tail_dummy_outer_left tail_dummy_inner_left tail_dummy_inner_right tail_dummy_outer_right} {
        pairs_tails::place $tail_cell $name $x $tail_y
        pairs_tails::rect locali [expr {$x - $tail_pitch + 0.145}] [expr {$tail_gate_y - 0.085}] \
            [expr {$x + $tail_pitch - 0.145}] [expr {$tail_gate_y + 0.085}]
        pairs_tails::gate_pad $x $tail_gate_y
        pairs_tails::rect metal1 [expr {$x - $tail_pitch - 0.115}] [expr {$tail_gate_y - 0.115}] \
            [expr {$x + $tail_pitch + 0.115}] [expr {$tail_bottom + 0.3}]
        foreach k {-1 1} {
            pairs_tails::drop [expr {$x + $k * $tail_pitch}] [expr {$tail_bottom + 0.1}] $vss_y
        }
    }

    # R_deg array: dummy, x1 R1, x2 R1, x2 R1, x1 R1, dummy
    set body_half [expr {($segment_l - 0.16) / 2.0}]
    set rdeg_y [expr {$tail_top - 0.2 - $body_half - 2.16}]
    set head_top [expr {$rdeg_y + $body_half + 1.08}]
    set head_bottom [expr {$rdeg_y - $body_half - 1.08}]
    # One array cell: with six separate cells the GDS carries the implant
    # (rpm) between segments as thin slivers that KLayout flags as rpm.1a.
    pairs_tails::place $rdeg_cell rdeg_array $xc $rdeg_y
    for {set i 0} {$i < 6} {incr i} {
        set segment_x($i) [expr {$xc + ($i - 2.5) * $segment_pitch}]
    }

    # Resistor taps to the source tracks, on the odd grid
    foreach i {1 2 3 4} net {x1_srcp x2_srcp x2_srcn x1_srcn} offsets {{-9 -13} {-3 -5} {3 5} {9 13}} {
        set side [expr {$i < 3 ? "left" : "right"}]
        foreach n $offsets {
            pairs_tails::drop [expr {$xc + $n * $pitch}] $head_top [dict get $slot [dict get $slot_of($side) $net]] 0.5
        }
    }

    # Series links at the bottom heads: x2 directly in metal1, x1 in metal2
    pairs_tails::rect metal1 [expr {$xc - 0.6}] [expr {$head_bottom - 0.5}] [expr {$xc + 0.6}] [expr {$head_bottom + 0.5}]
    pairs_tails::rect metal2 [expr {$segment_x(1) - 1.5}] [expr {$head_bottom - 0.4}] \
        [expr {$segment_x(4) + 1.5}] [expr {$head_bottom + 0.4}]
    foreach i {1 4} {
        foreach dx {-1.2 0 1.2} {
            pairs_tails::via1 [expr {$segment_x($i) + $dx}] $head_bottom
        }
    }

    # Resistor dummies to the inner tail dummies' outer columns
    foreach i {0 5} k {-1 1} {
        set column_x [expr {$xc + $k * ($tail_gap - $tail_pitch)}]
        set head_x [expr {$segment_x($i) + $k * 2.3}]
        foreach y [list $head_top $head_bottom] {
            pairs_tails::rect metal1 [expr {min($column_x, $head_x) - 0.115}] [expr {$y - 0.3}] \
                [expr {max($column_x, $head_x) + 0.115}] [expr {$y + 0.3}]
        }
    }

    # Source tracks, twisted at the centre line so that p and n mirror
    # At each twist the upper net jogs down in metal2 and the lower net
    # crosses under the jog in metal1.
    set track_x_left [expr {$xc - 64 * $pitch - 0.4}]
    set track_x_right [expr {2 * $xc - $track_x_left}]
    set half_w [expr {$track_w / 2.0}]
    foreach {upper lower} {1 2 3 4} {
        set yu [dict get $slot $upper]
        set yl [dict get $slot $lower]
        pairs_tails::rect metal2 $track_x_left [expr {$yu - $half_w}] [expr {$xc + 0.15}] [expr {$yu + $half_w}]
        pairs_tails::rect metal2 [expr {$xc - 0.15}] [expr {$yl - $half_w}] [expr {$xc + 0.15}] [expr {$yu + $half_w}]
        pairs_tails::rect metal2 [expr {$xc - 0.15}] [expr {$yl - $half_w}] $track_x_right [expr {$yl + $half_w}]
        pairs_tails::rect metal2 $track_x_left [expr {$yl - $half_w}] [expr {$xc - 0.44}] [expr {$yl + $half_w}]
        pairs_tails::via1 [expr {$xc - 0.6}] $yl
        pairs_tails::rect metal1 [expr {$xc - 0.76}] [expr {$yl - 0.16}] [expr {$xc - 0.44}] [expr {$yu + 0.16}]
        pairs_tails::rect metal1 [expr {$xc - 0.76}] [expr {$yu - 0.16}] [expr {$xc + 0.76}] [expr {$yu + 0.16}]
        pairs_tails::via1 [expr {$xc + 0.6}] $yu
        pairs_tails::rect metal2 [expr {$xc + 0.44}] [expr {$yu - $half_w}] $track_x_right [expr {$yu + $half_w}]
    }
    foreach s {1 2 3 4} {
        set y [dict get $slot $s]
        box values [pairs_tails::um [expr {$track_x_left + 0.2}]] [pairs_tails::um [expr {$y - 0.2}]] \
            [pairs_tails::um [expr {$track_x_left + 0.6}]] [pairs_tails::um [expr {$y + 0.2}]]
        label [lindex [dict keys [dict get $slot_of(left)]] [expr {$s - 1}]] c metal2
    }

    # Guard rings, tied to vss down the left and right sides
    set ring_x2 [expr {2 * $xc - $ring_x}]
    pairs_tails::tap_ring $ring_x $pair_ring_bottom $ring_x2 $pair_ring_top
    pairs_tails::tap_ring $ring_x $tail_ring_bottom $ring_x2 $tail_ring_top
    foreach x [list $ring_x $ring_x2] {
        pairs_tails::column $x [lindex $vss_bus 0] $pair_ring_top 0.5
        foreach dy {-0.6 0 0.6} {
            pairs_tails::via1 $x [expr {$vss_y + $dy}]
        }
    }

    # Buses
    set pins [dict create]
    dict set bus_y vbn $vbn_bus
    dict set bus_y vss $vss_bus
    foreach net {ap bp bn an vbn vss} {
        lassign [dict get $bus_y $net] y1 y2
        pairs_tails::rect metal2 0.3 $y1 [expr {$width - 0.3}] $y2
        box values [pairs_tails::um 0.3] [pairs_tails::um $y1] [pairs_tails::um [expr {$width - 0.3}]] [pairs_tails::um $y2]
        label $net c metal2
        port make
        set corners [lmap value [list 0.3 $y1 [expr {$width - 0.3}] $y2] {pairs_tails::round $value}]
        dict set pins $net [list metal2 {*}$corners]
    }

    snap $savesnap
    set size [list [pairs_tails::round $width] [pairs_tails::round $height]]
    return [dict create size $size pins $pins]
}
