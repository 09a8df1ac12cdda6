# PMOS loads of gm1 (x1) and gm2 (x2) for the vhf_gyrator core

namespace eval loads_draw {}

interp alias {} loads_draw::snap {} geo::snap
interp alias {} loads_draw::rect {} geo::rect

# via1 with metal1 and metal2 landing pads
proc loads_draw::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc loads_draw::device {name w l nf} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w $w l $l nf $nf \
        guard 0 topc 1 botc 0 full_metal 1
    set def [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $def
}

# n+ tap strip in the nwell, tied to metal1
proc loads_draw::tap {x y1 y2 metal_y1 metal_y2} {
    rect nsubdiff $x [expr {$y1 - 0.12}] [expr {$x + 0.17}] [expr {$y2 + 0.12}]
    rect locali $x [expr {$y1 - 0.08}] [expr {$x + 0.17}] [expr {$y2 + 0.08}]
    rect nsubdiffcont $x $y1 [expr {$x + 0.17}] $y2
    rect viali $x $y1 [expr {$x + 0.17}] $y2
    rect metal1 [expr {$x - 0.03}] $metal_y1 [expr {$x + 0.2}] $metal_y2
}

# One row of taps, dummies and units. Returns the strips as {net x} (vdd for
# sources, taps and dummies), the gate bars of the units as
# {net x1 x2 first_gate pitch}, and the y range of the gate pads.
proc loads_draw::row {x0 bottom w l nf unit_def dummy_def flipped pattern} {
    set gap 0.34
    set pitch [expr {$l + 0.29}]
    set unit_width [expr {$nf * $l + ($nf + 1) * 0.29}]
    set dummy_width [expr {$l + 0.58}]
    set top [expr {$bottom + $w}]
    if {$flipped} {
        set origin_y [expr {$top - $w / 2.0 - 0.18}]
        set orientation 180
        set pad_y1 [expr {$bottom - 0.435}]
        set pad_y2 [expr {$bottom - 0.205}]
    } else {
        set origin_y [expr {$bottom + $w / 2.0 + 0.18}]
        set orientation 0
        set pad_y1 [expr {$top + 0.205}]
        set pad_y2 [expr {$top + 0.435}]
    }
    set items [list dummy]
    foreach net $pattern {lappend items $net}
    lappend items dummy

    set strips {}
    set bars {}
    set x $x0
    set count [llength $pattern]
    set index 0
    foreach item $items {
        tap $x $bottom $top [expr {$bottom - 0.06}] [expr {$top + 0.06}]
        lappend strips [list vdd [expr {$x + 0.085}]]
        set x [expr {$x + 0.17 + $gap}]
        if {$item eq "dummy"} {
            set center [expr {$x + $dummy_width / 2.0}]
            box values [snap $center] [snap $origin_y] [snap $center] [snap $origin_y]
            getcell $dummy_def $orientation child 0 0
            lappend strips [list vdd [expr {$center - $pitch / 2.0}]] [list vdd [expr {$center + $pitch / 2.0}]]

            # dummy gate tied to its own source and drain
            foreach side {-1 1} {
                set strip_x [expr {$center + $side * $pitch / 2.0}]
                set pad_x [expr {$center + $side * ($l / 2.0 - 0.3)}]
                if {$flipped} {
                    rect metal1 [expr {min($strip_x, $pad_x) - 0.115}] $pad_y1 \
                        [expr {max($strip_x, $pad_x) + 0.115}] [expr {$bottom + 0.5}]
                } else {
                    rect metal1 [expr {min($strip_x, $pad_x) - 0.115}] [expr {$top - 0.5}] \
                        [expr {max($strip_x, $pad_x) + 0.115}] $pad_y2
                }
            }
            set x [expr {$x + $dummy_width + $gap}]
        } else {
            set center [expr {$x + $unit_width / 2.0}]
            box values [snap $center] [snap $origin_y] [snap $center] [snap $origin_y]
            getcell $unit_def $orientation child 0 0

            # mirrored source/drain roles in the right half of the row
            set mirrored [expr {$index >= $count / 2}]
            for {set j 0} {$j <= $nf} {incr j} {
                set strip_x [expr {$center + ($j - $nf / 2.0) * $pitch}]
                if {($j % 2 == 0) != $mirrored} {
                    lappend strips [list vdd $strip_x]
                } else {
                    lappend strips [list $item $strip_x]
                }
            }
            set first_gate [expr {$center - ($nf - 1) / 2.0 * $pitch}]
            set last_gate [expr {$center + ($nf - 1) / 2.0 * $pitch}]
            lappend bars [list $item [expr {$first_gate - $l / 2.0 + 0.02}] \
                [expr {$last_gate + $l / 2.0 - 0.02}] $first_gate $pitch]
            set x [expr {$x + $unit_width + $gap}]
            incr index
        }
    }
    tap $x $bottom $top [expr {$bottom - 0.06}] [expr {$top + 0.06}]
    lappend strips [list vdd [expr {$x + 0.085}]]
    return [list $strips $bars $pad_y1 $pad_y2]
}

# Two via2 cuts stacked in y, with metal2 and metal3 pads 0.4 x 0.8
proc loads_draw::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.34}] [expr {$x + 0.14}] [expr {$y + 0.34}]
}

# Two via1 cuts side by side on a 0.5 um bus
proc loads_draw::via1_wide {x y} {
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
}

# via1 from every strip of a net onto the track at height y
proc loads_draw::land {strips net y} {
    foreach strip $strips {
        lassign $strip strip_net x
        if {$strip_net eq $net} {
            loads_draw::via1 $x $y
        }
    }
}

# Drain collector over one unit: via1 on each drain strip, via2 pads for the straps
proc loads_draw::collect {centre nf pitch mirrored y strap_xs} {
    set xs $strap_xs
    for {set j 0} {$j <= $nf} {incr j} {
        if {($j % 2 == 0) == $mirrored} {
            set x [expr {$centre + ($j - $nf / 2.0) * $pitch}]
            via1 $x $y
            lappend xs $x
        }
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
        [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.25}]
    foreach x $strap_xs {
        via2 $x $y
    }
}

proc loads {} {
    set saved_units [units]
    units microns
    # device sizes as in the schematic (um), fingers per layout unit
    set size {
        fixed_w 605  fixed_l 4  fixed_nf 5
        control_w 118 control_l 1 control_nf 5
    }
    set fixed_l [dict get $size fixed_l]
    set fixed_nf [dict get $size fixed_nf]
    set control_l [dict get $size control_l]
    set control_nf [dict get $size control_nf]

    # A drain group (two fixed devices) is four units, a controlled device two.
    set fixed_w [loads_draw::snap [expr {2.0 * [dict get $size fixed_w] / (4 * $fixed_nf)}]]
    set control_w [loads_draw::snap [expr {[dict get $size control_w] / (2.0 * $control_nf)}]]

    # Unit orders. Fixed rows: common centroid, and mirror images of each other
    # with ap/an and bp/bn swapped, so that both lines of a pair get the same
    # wiring. Controlled row: common centroid.
    set lower_order {ap bn bp an ap bn bp an}
    set upper_order {an bp bn ap an bp bn ap}
    set control_order {an bp bn ap ap bn bp an}
    set gate_of {an vpca ap vpca bp vpcb bn vpcb}

    # device cells
    set fixed_unit [loads_draw::device loads_fixed $fixed_w $fixed_l $fixed_nf]
    set fixed_dummy [loads_draw::device loads_fixed_dummy $fixed_w $fixed_l 1]
    set control_unit [loads_draw::device loads_control $control_w $control_l $control_nf]
    set control_dummy [loads_draw::device loads_control_dummy $control_w $control_l 1]

    # horizontal plan
    set ring_outer 0.3
    set ring_width 2.0
    set vpb_column [expr {$ring_outer + $ring_width + 0.5}]
    set row_x0 [expr {$vpb_column + 1.0}]
    set gap 0.34
    set fixed_pitch [expr {$fixed_l + 0.29}]
    set control_pitch [expr {$control_l + 0.29}]
    set fixed_unit_width [expr {$fixed_nf * $fixed_l + ($fixed_nf + 1) * 0.29}]
    set control_unit_width [expr {$control_nf * $control_l + ($control_nf + 1) * 0.29}]
    set fixed_row_width [expr {11 * 0.17 + 20 * $gap + 8 * $fixed_unit_width + 2 * ($fixed_l + 0.58)}]
    set control_row_width [expr {11 * 0.17 + 20 * $gap + 8 * $control_unit_width + 2 * ($control_l + 0.58)}]
    set width [loads_draw::snap [expr {2 * $row_x0 + $fixed_row_width}]]
    set centre [expr {$width / 2.0}]
    set control_x0 [expr {$centre - $control_row_width / 2.0}]

    # The core runs metal3 straps over the block for vdd (centre +-38) and
    # vpca/vpcb (centre -+40.5); drain straps keep clear of that band.
    set vpca_x [expr {$centre - 40.5}]
    set vpcb_x [expr {$centre + 40.5}]
    set keepout {37.0 41.5}

    # vertical plan, bottom up
    set vdd_low {0.3 1.3}
    set bus_ap {2.3 2.8}
    set bus_bn {3.8 4.3}
    set bus_bp {5.3 5.8}
    set bus_an {6.8 7.3}
    set vdd_shield {8.3 8.8}
    set bus_vpb {9.8 10.6}
    set drop_y 11.9
    set control_bottom 13.6
    set control_top [expr {$control_bottom + $control_w}]
    set track_vpcb [list [expr {$control_top + 0.6}] [expr {$control_top + 1.1}]]
    set track_vpca [list [expr {$control_top + 1.5}] [expr {$control_top + 2.0}]]
    set lower_bottom [expr {$control_top + 2.5}]
    set lower_top [expr {$lower_bottom + $fixed_w}]
    set track_vpb [list [expr {$lower_top + 0.7}] [expr {$lower_top + 1.5}]]
    set upper_bottom [expr {$lower_top + 2.2}]
    set upper_top [expr {$upper_bottom + $fixed_w}]
    set bus_vpcb [list [expr {$upper_top + 0.6}] [expr {$upper_top + 1.2}]]
    set bus_vpca [list [expr {$upper_top + 1.6}] [expr {$upper_top + 2.2}]]
    set vdd_high [list [expr {$upper_top + 2.7}] [expr {$upper_top + 4.7}]]
    set height [loads_draw::snap [expr {[lindex $vdd_high 1] + 0.3}]]

    # nwell and n+ guard ring
    loads_draw::rect nwell 0 0 $width $height
    set ring_inner [expr {$ring_outer + $ring_width}]
    foreach {x1 y1 x2 y2} [list \
        $ring_outer $ring_outer [expr {$width - $ring_outer}] [expr {$ring_outer + 1.0}] \
        $ring_outer [expr {$height - $ring_inner}] [expr {$width - $ring_outer}] [expr {$height - $ring_outer}] \
        $ring_outer $ring_outer $ring_inner [expr {$height - $ring_outer}] \
        [expr {$width - $ring_inner}] $ring_outer [expr {$width - $ring_outer}] [expr {$height - $ring_outer}]] {
        loads_draw::rect metal1 $x1 $y1 $x2 $y2
    }
    set cont_outer 0.45
    set cont_inner [expr {$cont_outer + 0.34}]
    set contact_boxes [list \
        $cont_outer $cont_outer [expr {$width - $cont_outer}] $cont_inner \
        $cont_outer [expr {$height - $cont_inner}] [expr {$width - $cont_outer}] [expr {$height - $cont_outer}] \
        $cont_outer $cont_outer $cont_inner [expr {$height - $cont_outer}] \
        [expr {$width - $cont_inner}] $cont_outer [expr {$width - $cont_outer}] [expr {$height - $cont_outer}]]
    foreach {x1 y1 x2 y2} $contact_boxes {
        loads_draw::rect nsubdiff [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
        loads_draw::rect locali [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    }
    foreach {x1 y1 x2 y2} $contact_boxes {
        loads_draw::rect nsubdiffcont $x1 $y1 $x2 $y2
        loads_draw::rect viali $x1 $y1 $x2 $y2
    }

    # device rows
    lassign [loads_draw::row $control_x0 $control_bottom $control_w $control_l $control_nf \
        $control_unit $control_dummy 0 $control_order] control_strips control_bars control_pad_y1
    lassign [loads_draw::row $row_x0 $lower_bottom $fixed_w $fixed_l $fixed_nf \
        $fixed_unit $fixed_dummy 0 $lower_order] lower_strips lower_bars lower_pad_y1
    lassign [loads_draw::row $row_x0 $upper_bottom $fixed_w $fixed_l $fixed_nf \
        $fixed_unit $fixed_dummy 1 $upper_order] upper_strips upper_bars upper_pad_y1 upper_pad_y2

    # gates of the fixed loads, both rows onto the vpb track between them
    set vpb_y [expr {([lindex $track_vpb 0] + [lindex $track_vpb 1]) / 2.0}]
    foreach lower $lower_bars upper $upper_bars {
        lassign $lower net x1 x2 first pitch
        loads_draw::rect metal1 $x1 $lower_pad_y1 $x2 $upper_pad_y2
        for {set k 0} {$k < $fixed_nf} {incr k} {
            loads_draw::via1 [expr {$first + $k * $pitch}] $vpb_y
        }
    }

    # gates of the controlled loads
    foreach bar $control_bars {
        lassign $bar net x1 x2 first pitch
        set track [expr {[dict get $gate_of $net] eq "vpca" ? $track_vpca : $track_vpcb}]
        loads_draw::rect metal1 $x1 $control_pad_y1 $x2 [lindex $track 1]
        set y [expr {([lindex $track 0] + [lindex $track 1]) / 2.0}]
        loads_draw::via1 [expr {$first + $pitch}] $y
        loads_draw::via1 [expr {$first + ($control_nf - 2) * $pitch}] $y
    }

    # vdd bands across the rows, tied to the ring sides
    set ring_vias [list [expr {$ring_outer + 0.6}] [expr {$ring_outer + 1.4}] \
        [expr {$width - $ring_outer - 0.6}] [expr {$width - $ring_outer - 1.4}]]
    foreach {strips y half} [list $control_strips [expr {$control_top - 1.2}] 0.4 \
            $lower_strips [expr {$lower_top - 1.5}] 0.5 $upper_strips [expr {$upper_top - 1.5}] 0.5] {
        loads_draw::rect metal2 $ring_outer [expr {$y - $half}] [expr {$width - $ring_outer}] [expr {$y + $half}]
        loads_draw::land $strips vdd $y
        foreach x $ring_vias {
            loads_draw::via1 $x $y
        }
    }

    # Drain straps: metal3, two per fixed column (the net of each row) and one
    # per controlled unit, dropped near the buses to metal1 stubs under the buses.
    set straps {}
    set fixed_offset [expr {$fixed_pitch / 4.0}]
    for {set k 0} {$k < 8} {incr k} {
        lassign [lindex $lower_bars $k] lower_net x1 x2 first
        set unit_centre [expr {$first + ($fixed_nf - 1) / 2.0 * $fixed_pitch}]
        set mirrored [expr {$k >= 4}]
        set side [expr {$mirrored ? 1 : -1}]
        set lower_x [expr {$unit_centre + $side * $fixed_offset}]
        set upper_x [expr {$unit_centre - $side * $fixed_offset}]
        # on a 10 nm grid about the centre, so that via widths survive snapping
        set lower_x [expr {$centre + round(($lower_x - $centre) * 100) / 100.0}]
        set upper_x [expr {$centre + round(($upper_x - $centre) * 100) / 100.0}]
        set upper_net [lindex $upper_order $k]
        foreach {net x bottom} [list $lower_net $lower_x $lower_bottom $upper_net $upper_x $upper_bottom] {
            set y [expr {$bottom + 1.0}]
            loads_draw::collect $unit_centre $fixed_nf $fixed_pitch $mirrored $y [list $x]
            lappend straps [list $net $x $y]
        }
    }
    set taken [lmap strap $straps {lindex $strap 1}]
    for {set k 0} {$k < 8} {incr k} {
        lassign [lindex $control_bars $k] net x1 x2 first
        set unit_centre [expr {$first + ($control_nf - 1) / 2.0 * $control_pitch}]
        set mirrored [expr {$k >= 4}]
        set side [expr {$mirrored ? -1 : 1}]
        # gate positions inside the unit, the one farthest from other straps
        set best_x $unit_centre
        set best_distance -1
        foreach step {0 1 -1 2 -2} {
            set x [expr {$unit_centre + $side * $step * $control_pitch}]
            set x [expr {$centre + round(($x - $centre) * 100) / 100.0}]
            set distance [tcl::mathfunc::min {*}[lmap other $taken {expr {abs($other - $x)}}]]
            if {$distance > $best_distance + 0.001} {
                set best_distance $distance
                set best_x $x
            }
        }
        set y [expr {$control_bottom + 1.0}]
        loads_draw::collect $unit_centre $control_nf $control_pitch $mirrored $y [list $best_x]
        lappend straps [list $net $best_x $y]
        lappend taken $best_x
    }
    set bus_of [dict create ap $bus_ap an $bus_an bp $bus_bp bn $bus_bn]
    foreach strap $straps {
        lassign $strap net x y
        set distance [expr {abs($x - $centre)}]
        if {$distance > [lindex $keepout 0] && $distance < [lindex $keepout 1]} {
            error "drain strap of $net at $x inside the core's strap band"
        }
        loads_draw::rect metal3 [expr {$x - 0.2}] [expr {$drop_y - 0.8}] [expr {$x + 0.2}] [expr {$y + 0.4}]
        loads_draw::via2 $x [expr {$drop_y + 0.4}]
        loads_draw::rect metal2 [expr {$x - 0.2}] [expr {$drop_y - 0.8}] [expr {$x + 0.2}] [expr {$drop_y + 0.8}]
        loads_draw::rect metal1 [expr {$x - 0.2}] [expr {$drop_y - 0.8}] [expr {$x + 0.2}] [expr {$drop_y - 0.03}]
        loads_draw::rect via1 [expr {$x - 0.13}] [expr {$drop_y - 0.7}] [expr {$x + 0.13}] [expr {$drop_y - 0.1}]
        # Every stub reaches down to the lowest bus, so that all four nets carry
        # the same stub length and cross the same buses; only the via differs.
        loads_draw::rect metal1 [expr {$x - 0.2}] [lindex $bus_ap 0] [expr {$x + 0.2}] [expr {$drop_y - 0.8}]
        set band [dict get $bus_of $net]
        loads_draw::via1_wide $x [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
    }

    # vpca and vpcb: local tracks over the controlled row, metal3 up to the top buses
    set track_x1 [expr {$vpca_x - 0.6}]
    set track_x2 [expr {$vpcb_x + 0.6}]
    foreach {x track bus} [list $vpca_x $track_vpca $bus_vpca $vpcb_x $track_vpcb $bus_vpcb] {
        loads_draw::rect metal2 $track_x1 [lindex $track 0] $track_x2 [lindex $track 1]
        loads_draw::rect metal3 [expr {$x - 0.5}] [lindex $track 0] [expr {$x + 0.5}] [lindex $bus 1]
        foreach band [list $track $bus] {
            set y [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
            loads_draw::rect metal2 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
            loads_draw::rect via2 [expr {$x - 0.34}] [expr {$y - 0.14}] [expr {$x + 0.34}] [expr {$y + 0.14}]
        }
    }

    # vpb: track between the fixed rows, down the sides to the bus
    loads_draw::rect metal2 $vpb_column {*}[list [lindex $track_vpb 0]] [expr {$width - $vpb_column}] [lindex $track_vpb 1]
    foreach x [list $vpb_column [expr {$width - $vpb_column - 0.5}]] {
        loads_draw::rect metal1 $x [lindex $bus_vpb 0] [expr {$x + 0.5}] [lindex $track_vpb 1]
        loads_draw::via1 [expr {$x + 0.25}] [expr {([lindex $bus_vpb 0] + [lindex $bus_vpb 1]) / 2.0}]
        loads_draw::via1 [expr {$x + 0.25}] $vpb_y
    }

    # buses that span the whole block
    set pins {}
    foreach {net band} [list ap $bus_ap bn $bus_bn bp $bus_bp an $bus_an vpb $bus_vpb \
            vpcb $bus_vpcb vpca $bus_vpca vdd $vdd_high] {
        dict set pins $net [list metal2 [loads_draw::snap $ring_outer] [loads_draw::snap [lindex $band 0]] \
            [loads_draw::snap [expr {$width - $ring_outer}]] [loads_draw::snap [lindex $band 1]]]
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        loads_draw::rect metal2 $x1 $y1 $x2 $y2
    }
    loads_draw::rect metal2 $ring_outer [lindex $vdd_low 0] [expr {$width - $ring_outer}] [lindex $vdd_low 1]

    # vdd shield between the drain buses and vpb, tied to the ring sides
    lassign $vdd_shield y1 y2
    loads_draw::rect metal2 $ring_outer $y1 [expr {$width - $ring_outer}] $y2
    foreach x $ring_vias {
        loads_draw::via1 $x [expr {($y1 + $y2) / 2.0}]
    }
    for {set x 1.0} {$x < $width - 1.0} {set x [expr {$x + 4.0}]} {
        loads_draw::via1 $x [expr {[lindex $vdd_low 0] + 0.5}]
        loads_draw::via1 $x [expr {[lindex $vdd_high 0] + 0.5}]
        loads_draw::via1 $x [expr {[lindex $vdd_high 1] - 0.5}]
    }

    # labels on the buses
    foreach net {ap an bp bn vpb vpca vpcb vdd} {
        lassign [dict get $pins $net] layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $net c metal2
        port make
    }

    units {*}$saved_units
    return [dict create size [list $width $height] pins $pins]
}
