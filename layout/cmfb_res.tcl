# cmfb_res: error amplifiers x3 and x4, sense resistor array with its MIM caps, and R_Q of vhf_gyrator

namespace eval cmfb_res {
    variable mirror 0
    variable width 0
    variable cells [dict create]

    # Offsets of the kit's MOS and high-po generators (magic sky130A), used to find
    # stripes, gate pads and resistor heads without reading the cells back
    variable kit {
        sd_extra 0.29
        nfet_pad {0.16 0.39}
        pfet_pad {0.205 0.435}
        res_pitch_extra 0.48
        res_head_out 2.05
        res_contact_out 2.08
        res_ring_extra_x 0.41
        res_ring_extra_y 2.73
        mim_capm_shift 0.73
        mim_plate_extra_x 0.93
        mim_plate_extra_y 0.2
        mim_contact_inset 0.195
    }
}

# geometry helpers

proc cmfb_res::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc cmfb_res::rect {layer x1 y1 x2 y2} {
    variable mirror
    variable width
    if {$mirror} {
        set left [expr {$width - $x2}]
        set x2 [expr {$width - $x1}]
        set x1 $left
    }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc cmfb_res::tag {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

proc cmfb_res::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc cmfb_res::via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.22}] [expr {$x + 0.2}] [expr {$y + 0.22}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc cmfb_res::via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}

# horizontal metal2 through a list of x, a via1 at each x in vias
proc cmfb_res::hline {y xs vias} {
    set xs [lsort -real [concat $xs $vias]]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.16}] \
        [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.16}]
    foreach x $vias {via1 $x $y}
}

# vertical metal1 through a list of y, a via1 at each y in vias
proc cmfb_res::vline {x ys vias {half 0.15}} {
    set ys [lsort -real [concat $ys $vias]]
    rect metal1 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.16}] \
        [expr {$x + $half}] [expr {[lindex $ys end] + 0.16}]
    foreach y $vias {via1 $x $y}
}

# kit cell with its origin at (x, y); the kit cells are symmetric, so a mirrored
# block only mirrors the position
proc cmfb_res::place {device x y args} {
    variable mirror
    variable width
    variable cells
    set orient 0
    if {[dict exists $args orient]} {
        set orient [dict get $args orient]
        set args [dict remove $args orient]
    }
    set key [list $device {*}$args]
    if {![dict exists $cells $key] ||
            [dict get $cells $key] ni [cellname list allcells]} {
        set saved [units]
        units internal
        dict set cells $key [magic::gencell_makecell sky130::$device {*}$args]
        units {*}$saved
    }
    set cell [dict get $cells $key]
    if {$mirror} {set x [expr {$width - $x}]}
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    return $cell
}

# tap ring of width 0.41 with licon and li all round; mcon and metal1 on the
# sides named in metal_sides (subset of {s n w e})
proc cmfb_res::ring {kind x1 y1 x2 y2 metal_sides} {
    if {$kind eq "p"} {
        set diff psubdiff
        set contact psubdiffcont
    } else {
        set diff nsubdiff
        set contact nsubdiffcont
    }
    set w 0.41
    set sides [dict create \
        s [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        n [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        w [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        e [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    dict for {side box} $sides {
        lassign $box a b c d
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        if {$side in {s n}} {
            set inner [list [expr {$a + 0.6}] [expr {$b + 0.12}] [expr {$c - 0.6}] [expr {$d - 0.12}]]
        } else {
            set inner [list [expr {$a + 0.12}] [expr {$b + 0.6}] [expr {$c - 0.12}] [expr {$d - 0.6}]]
        }
        rect $contact {*}$inner
        if {$side in $metal_sides} {
            rect mcon {*}$inner
            rect metal1 $a $b $c $d
        }
    }
}

# one row of MOS cells: cells is a list of {nf nets}, nets naming every stripe
# from left; returns a dict net -> stripe x, plus finger lists per cell
proc cmfb_res::mos_row {device w l x0 y cells} {
    variable kit
    set pitch [expr {$l + [dict get $kit sd_extra]}]
    set x $x0
    set stripes [dict create]
    set fingers {}
    foreach cell $cells {
        lassign $cell nf nets
        place $device [expr {$x + $nf * $pitch / 2.0}] $y \
            w [expr {double($w)}] l $l nf $nf guard 0 topc 1 botc 1 full_metal 1
        set cell_fingers {}
        for {set i 0} {$i <= $nf} {incr i} {
            dict lappend stripes [lindex $nets $i] [expr {$x + $i * $pitch}]
            if {$i < $nf} {lappend cell_fingers [expr {$x + ($i + 0.5) * $pitch}]}
        }
        lappend fingers $cell_fingers
        set x [expr {$x + ($nf + 1) * $pitch}]
    }
    return [dict create stripes $stripes fingers $fingers]
}

# metal1 bar over the gate pads of one cell
proc cmfb_res::gate_bar {fingers l pad_y} {
    set half [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {[lindex $fingers 0] - $half}] [expr {$pad_y - 0.115}] \
        [expr {[lindex $fingers end] + $half}] [expr {$pad_y + 0.115}]
}

# stripe nets of a cell of nf fingers, alternating from first
proc cmfb_res::alternate {first second nf} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# dummy with gate, source and drain shorted at its bottom gate pad
proc cmfb_res::dummy_short {xa xb y_stripe_end y_pad_out} {
    rect metal1 [expr {$xa - 0.115}] $y_pad_out [expr {$xb + 0.115}] [expr {$y_stripe_end + 0.2}]
}

# half the finger width on the 5 nm grid, as the generator draws it
proc cmfb_res::half_height {w} {
    return [expr {ceil($w / 2.0 * 200.0 - 1e-6) / 200.0}]
}

# one error amplifier in the left-hand frame (x from the block's outer edge)
proc cmfb_res::amplifier {prefix vpc_bus size plan} {
    variable kit
    dict with plan {}

    set pair_nf [dict get $size pair_nf]
    set pair_w [expr {double([dict get $size pair_w]) / $pair_nf}]
    set pair_l [dict get $size pair_l]
    set tail_nf [dict get $size tail_nf]
    set tail_w [expr {double([dict get $size tail_w]) / $tail_nf}]
    set tail_l [dict get $size tail_l]
    set load_nf [dict get $size load_nf]
    set load_w [expr {double([dict get $size load_w]) / $load_nf}]
    set load_l [dict get $size load_l]
    lassign [dict get $kit nfet_pad] n_pad_lo n_pad_hi
    lassign [dict get $kit pfet_pad] p_pad_lo p_pad_hi
    set n_pad [expr {($n_pad_lo + $n_pad_hi) / 2.0}]
    set p_pad [expr {($p_pad_lo + $p_pad_hi) / 2.0}]
    set pair_h [half_height $pair_w]
    set tail_h [half_height $tail_w]
    set load_h [half_height $load_w]
    set dsense ${prefix}_dsense
    set srcs ${prefix}_srcs
    set srcr ${prefix}_srcr
    set half_pair [expr {$pair_nf / 2}]

    # tail row: dummy, M3 M4 M4 M3 sharing vss sources, dummy
    set tail_nets {}
    for {set i 0} {$i < $tail_nf / 2} {incr i} {
        lappend tail_nets $srcs vss $srcr vss
    }
    lappend tail_nets $srcs
    set tail [mos_row sky130_fd_pr__nfet_01v8 $tail_w $tail_l $x_rows $y_tail [list \
        {1 {vss vss}} [list [expr {2 * $tail_nf}] $tail_nets] {1 {vss vss}}]]

    # pair row: dummy, M1 M2 M2 M1 (halves of M1 around M2), dummy
    set m1_nets [alternate $srcs $dsense $half_pair]
    set m2_nets [alternate $srcr $vpc_bus $pair_nf]
    set pair [mos_row sky130_fd_pr__nfet_01v8_lvt $pair_w $pair_l $x_rows $y_pair [list \
        {1 {vss vss}} [list $half_pair $m1_nets] [list $pair_nf $m2_nets] \
        [list $half_pair $m1_nets] {1 {vss vss}}]]

    # load row: dummy, M6 M5 M5 M6 diodes, dummy
    set m6_nets [alternate vdd $dsense [expr {$load_nf / 2}]]
    set m5_nets [alternate vdd $vpc_bus $load_nf]
    set load [mos_row sky130_fd_pr__pfet_01v8_lvt $load_w $load_l $x_rows $y_load [list \
        {1 {vdd vdd}} [list [expr {$load_nf / 2}] $m6_nets] [list $load_nf $m5_nets] \
        [list [expr {$load_nf / 2}] $m6_nets] {1 {vdd vdd}}]]

    # R1 between srcs (top) and srcr (bottom), inside the NMOS ring
    set rdeg_l [dict get $size rdeg_l]
    place sky130_fd_pr__res_high_po_0p69 $x_rdeg $y_rdeg \
        w [dict get $size rdeg_w] l $rdeg_l nx 1 guard 0
    set y_head [expr {$rdeg_l / 2.0 + 0.3}]
    rect metal1 [expr {$x_rdeg - 0.15}] [expr {$y_rdeg + $y_head}] \
        [expr {$x_rdeg + 0.15}] [expr {$y_pair - 2.5 + 0.16}]
    rect metal1 [expr {$x_rdeg - 0.15}] [expr {$y_tail + 2.5 - 0.16}] \
        [expr {$x_rdeg + 0.15}] [expr {$y_rdeg - $y_head}]

    # rings
    ring p $x_ring $y_nring_bottom $x_nring_right $y_nring_top {s n w e}
    rect nwell [expr {$x_ring - 0.25}] [expr {$y_pring_bottom - 0.25}] \
        [expr {$x_pring_right + 0.25}] [expr {$y_pring_top + 0.25}]
    ring n $x_ring $y_pring_bottom $x_pring_right $y_pring_top {s n w e}
    set x_ring_via [expr {$x_ring + 0.205}]

    # dummies shorted at the bottom pads
    foreach {row h pad_hi} [list $tail $tail_h $n_pad_hi $pair $pair_h $n_pad_hi $load $load_h $p_pad_hi] \
            y [list $y_tail $y_pair $y_load] {
        set stripes [dict get $row stripes]
        set power [expr {[dict exists $stripes vss] ? "vss" : "vdd"}]
        set xs [dict get $stripes $power]
        foreach {xa xb} [list [lindex $xs 0] [lindex $xs 1] [lindex $xs end-1] [lindex $xs end]] {
            dummy_short $xa $xb [expr {$y - $h}] [expr {$y - $h - $pad_hi}]
        }
    }

    # tail straps and vbn
    set s [dict get $tail stripes]
    hline [expr {$y_tail + 2.5}] [list $x_rdeg] [concat [dict get $s $srcr] $x_srcr $x_rdeg]
    hline $y_tail {} [concat [dict get $s vss] $x_ring_via]
    hline [expr {$y_tail - 2.5}] {} [concat [dict get $s $srcs] $x_srcs]
    set tail_fingers [lindex [dict get $tail fingers] 1]
    set y_vbn [expr {$y_tail - $tail_h - $n_pad}]
    gate_bar $tail_fingers $tail_l $y_vbn
    hline $y_vbn {} [concat $tail_fingers $x_vbn]

    # pair straps, sense and vcm gates
    set s [dict get $pair stripes]
    hline [expr {$y_pair + 3.5}] {} [concat [dict get $s $vpc_bus] $x_vpc]
    hline [expr {$y_pair + 2.0}] {} [concat [dict get $s $dsense] $x_dsense]
    hline [expr {$y_pair + 0.5}] {} [concat [dict get $s $srcr] $x_srcr]
    hline [expr {$y_pair - 1.0}] {} [concat [dict get $s vss] $x_ring_via]
    hline [expr {$y_pair - 2.5}] [list $x_rdeg] [concat [dict get $s $srcs] $x_srcs $x_rdeg]
    set fingers [dict get $pair fingers]
    set m1_fingers [concat [lindex $fingers 1] [lindex $fingers 3]]
    gate_bar [lindex $fingers 1] $pair_l $y_sense
    gate_bar [lindex $fingers 3] $pair_l $y_sense
    hline $y_sense [list $x_jog] [concat $m1_fingers $x_jog]
    set y_vcm [expr {$y_pair - $pair_h - $n_pad}]
    gate_bar [lindex $fingers 2] $pair_l $y_vcm
    hline $y_vcm {} [concat [lindex $fingers 2] $x_vcm]

    # load straps and diode gates
    set s [dict get $load stripes]
    hline [expr {$y_load + 2.5}] {} [concat [dict get $s vdd] $x_ring_via]
    hline $y_load {} [concat [dict get $s $vpc_bus] $x_vpc]
    hline [expr {$y_load - 2.5}] {} [concat [dict get $s $dsense] $x_dsense]
    set fingers [dict get $load fingers]
    set y_m6 [expr {$y_load + $load_h + $p_pad}]
    set y_m5 [expr {$y_load - $load_h - $p_pad}]
    gate_bar [lindex $fingers 1] $load_l $y_m6
    gate_bar [lindex $fingers 3] $load_l $y_m6
    hline $y_m6 {} [concat [lindex $fingers 1] [lindex $fingers 3] $x_dsense]
    gate_bar [lindex $fingers 2] $load_l $y_m5
    hline $y_m5 {} [concat [lindex $fingers 2] $x_vpc]

    # trunks
    vline $x_srcs {} [list [expr {$y_tail - 2.5}] [expr {$y_pair - 2.5}]]
    vline $x_srcr {} [list [expr {$y_tail + 2.5}] [expr {$y_pair + 0.5}]]
    vline $x_dsense {} [list [expr {$y_pair + 2.0}] [expr {$y_load - 2.5}] $y_m6]
    vline $x_vpc {} [list [expr {$y_pair + 3.5}] $y_m5 $y_load [dict get $bus $vpc_bus]]
    vline $x_vcm {} [list $y_vcm [dict get $bus vcm]]
    vline $x_vbn {} [list $y_vbn [dict get $bus vbn]]

    # power: NMOS ring down to vss, PMOS ring up to vdd
    set y_vss [dict get $bus vss]
    rect metal1 $x_ring [expr {$y_vss - 0.7}] $x_nring_right [expr {$y_nring_bottom + 0.41}]
    for {set x [expr {$x_ring + 0.5}]} {$x < $x_nring_right - 0.4} {set x [expr {$x + 0.6}]} {
        via1 $x [expr {$y_vss - 0.3}]
        via1 $x [expr {$y_vss + 0.3}]
    }
    set y_vdd [dict get $bus vdd]
    foreach x [list [expr {$x_ring + 1.0}] [expr {$x_pring_right - 2.0}]] {
        rect metal1 $x [expr {$y_pring_top - 0.41}] [expr {$x + 1.0}] [expr {$y_vdd + 0.7}]
        foreach dx {0.25 0.75} {
            via1 [expr {$x + $dx}] [expr {$y_vdd - 0.3}]
            via1 [expr {$x + $dx}] [expr {$y_vdd + 0.3}]
        }
    }

    # internal net names
    tag $srcs metal1 [expr {$x_srcs - 0.15}] $y_tail [expr {$x_srcs + 0.15}] [expr {$y_tail + 0.3}]
    tag $srcr metal1 [expr {$x_srcr - 0.15}] [expr {$y_pair - 0.5}] [expr {$x_srcr + 0.15}] [expr {$y_pair - 0.2}]
    tag $dsense metal1 [expr {$x_dsense - 0.15}] [expr {$y_load + 1}] [expr {$x_dsense + 0.15}] [expr {$y_load + 1.3}]
}

# MIM column at the block's outer edge: the sensea cap above the sense tracks, the
# senseb cap below, bottom plates to their buses on metal1 lanes; returns the
# metal3/metal4 rectangle of the column
proc cmfb_res::capacitors {upper_net lower_net size plan} {
    variable kit
    variable mirror
    variable width
    dict with plan {}

    set w [dict get $size mim_w]
    set l [dict get $size mim_l]
    set half_x [expr {$w / 2.0 + [dict get $kit mim_plate_extra_x]}]
    set half_y [expr {$l / 2.0 + [dict get $kit mim_plate_extra_y]}]
    set x_cap [expr {0.3 + $half_x}]
    set x_capm_inner [expr {$x_cap + $w / 2.0 + [dict get $kit mim_capm_shift]}]
    set x_plate_inner [expr {$x_capm_inner - [dict get $kit mim_contact_inset]}]
    set x_via $x_island_via
    set x_island [expr {$x_via - 0.35}]
    set y_upper [expr {$y_track_a + 0.2 + $half_y}]
    set y_lower [expr {$y_track_b - 0.2 - $half_y}]

    # The kit cell has its bottom-plate via3 column on the right; flip the left
    # column so that both columns keep it at the block edge.
    set orient [expr {$mirror ? 0 : "h"}]

    foreach {y y_track side net x_lane} [list \
            $y_upper $y_track_a 1 $upper_net 1.55 \
            $y_lower $y_track_b -1 $lower_net 0.95] {
        place sky130_fd_pr__cap_mim_m3_1 $x_cap $y w $w l $l orient $orient

        # top plate: metal4 tab onto a metal3 island on the sense track
        set y_tab [expr {$y - $side * ($half_y - 0.9)}]
        rect metal4 [expr {$x_plate_inner - 0.6}] [expr {$y_tab - 0.35}] \
            [expr {$x_island + 0.7}] [expr {$y_tab + 0.35}]
        via3 $x_via $y_tab
        via2 $x_via $y_track
        rect metal3 $x_island [expr {min($y_tab - 0.35, $y_track - 0.25)}] \
            [expr {$x_island + 0.7}] [expr {max($y_tab + 0.35, $y_track + 0.25)}]

        # bottom plate: via2 in the outer margin, metal1 lane up to the bus
        via2 $x_lane $y
        rect metal2 [expr {$x_lane - 0.2}] [expr {$y - 0.22}] [expr {$x_lane + 0.2}] [expr {$y + 0.75}]
        vline $x_lane {} [list [expr {$y + 0.55}] [dict get $bus $net]] 0.2
    }

    set x1 0.3
    set x2 [expr {$x_island + 0.7}]
    if {$mirror} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    return [list [grid $x1] [grid [expr {$y_lower - $half_y}]] [grid $x2] [grid [expr {$y_upper + $half_y}]]]
}

proc cmfb_res {} {
    # sizes (um); resistor lengths are totals of two series bars
    set size {
        pair_w 40    pair_l 0.5  pair_nf 4
        tail_w 18.75 tail_l 1    tail_nf 2
        load_w 44    load_l 1    load_nf 4
        rdeg_w 0.69  rdeg_l 0.7
        sense_w 0.35 sense_l 49
        rq_w 1.41    rq_l 18.8
        mim_w 8.5    mim_l 8.5
    }
    set kit $cmfb_res::kit
    lassign [dict get $kit nfet_pad] n_pad_lo n_pad_hi
    lassign [dict get $kit pfet_pad] p_pad_lo p_pad_hi
    set n_pad [expr {($n_pad_lo + $n_pad_hi) / 2.0}]
    set p_pad [expr {($p_pad_lo + $p_pad_hi) / 2.0}]
    set pair_h [cmfb_res::half_height [expr {double([dict get $size pair_w]) / [dict get $size pair_nf]}]]
    set tail_h [cmfb_res::half_height [expr {double([dict get $size tail_w]) / [dict get $size tail_nf]}]]
    set load_h [cmfb_res::half_height [expr {double([dict get $size load_w]) / [dict get $size load_nf]}]]
    set sd_extra [dict get $kit sd_extra]
    set res_extra [dict get $kit res_pitch_extra]
    set head_out [dict get $kit res_head_out]

    # rows of one amplifier, bottom up
    set y_vss 1.0
    set y_nring_bottom 2.5
    set y_tail [expr {$y_nring_bottom + 0.41 + 0.5 + 0.16 + $n_pad + $tail_h}]
    set y_pair [expr {$y_tail + $tail_h + $n_pad_hi + 1.0 + $pair_h + $n_pad + 0.16}]
    set y_sense [expr {$y_pair + $pair_h + $n_pad}]
    set y_nring_top [expr {$y_sense + 0.16 + 0.5 + 0.41}]
    set y_pring_bottom [expr {$y_nring_top + 1.2 + 0.25}]
    set y_load [expr {$y_pring_bottom + 0.41 + 0.5 + 0.16 + $p_pad + $load_h}]
    set y_pring_top [expr {$y_load + $load_h + $p_pad + 0.16 + 0.5 + 0.41}]
    set y_rdeg [expr {($y_tail + 2.5 + $y_pair - 2.5) / 2.0}]
    set y_m5 [expr {$y_pring_bottom + 0.41 + 0.5 + 0.16}]
    set y_track_b [expr {$y_sense + 0.82}]
    set y_track_a [expr {$y_m5 - 0.82}]

    # MIM column at the outer edge. Magic keeps unrelated metal3 1.34 um from capm
    # (capm.11), so the top-plate island sits 1.4 um beyond the capm edge.
    set x_island_via [expr {0.3 + [dict get $size mim_w] + [dict get $kit mim_plate_extra_x] \
        + [dict get $kit mim_capm_shift] + 1.4 + 0.35}]
    set x_column [cmfb_res::grid [expr {$x_island_via + 0.35 + 0.7}]]

    # columns of one amplifier, from the outer edge
    set x_vbn [expr {$x_column + 0.6}]
    set x_vcm [expr {$x_column + 1.5}]
    set x_ring [expr {$x_column + 2.3}]
    set x_rows [expr {$x_ring + 0.41 + 0.8}]
    set pair_pitch [expr {[dict get $size pair_l] + $sd_extra}]
    set tail_pitch [expr {[dict get $size tail_l] + $sd_extra}]
    set load_pitch [expr {[dict get $size load_l] + $sd_extra}]
    set pair_end [expr {$x_rows + $pair_pitch * (2 * [dict get $size pair_nf] + 6)}]
    set tail_end [expr {$x_rows + $tail_pitch * (2 * [dict get $size tail_nf] + 2 + 2)}]
    set load_end [expr {$x_rows + $load_pitch * (2 * [dict get $size load_nf] + 2 + 4)}]
    set x_srcs [expr {max($pair_end, $tail_end) + 1.0}]
    set x_srcr [expr {$x_srcs + 0.9}]
    set x_rdeg [expr {$x_srcr + 1.05}]
    set x_nring_right [expr {$x_rdeg + [dict get $size rdeg_w] / 2.0 + 0.6 + 0.41}]
    set x_pring_right [expr {$load_end + 0.145 + 0.655 + 0.41}]
    set x_dsense [expr {max($x_nring_right, $x_pring_right + 0.25) + 0.8}]
    set x_vpc [expr {$x_dsense + 0.9}]
    set amp_width [expr {$x_vpc + 0.6}]

    # centre: R_Q halves end to end, sense array above
    set rq_half [expr {[dict get $size rq_l] / 2.0}]
    set rq_w [dict get $size rq_w]
    # 1.4 um between the R_Q heads keeps their rpm apart (rpm.2, 0.84 um)
    set rq_offset [expr {$rq_half / 2.0 + [dict get $kit res_contact_out] + 0.7}]
    set rq_ring_half [expr {$rq_offset + $rq_half / 2.0 + [dict get $kit res_contact_out] + 0.6 + 0.41}]
    set x_centre [cmfb_res::grid [expr {$amp_width + 0.6 + $rq_ring_half}]]
    set width [expr {2.0 * $x_centre}]
    set y_rq [expr {$y_nring_bottom + 0.41 + 0.6 + $rq_w / 2.0}]
    set y_rq_ring_top [expr {$y_rq + $rq_w / 2.0 + 0.6 + 0.41}]

    set sense_seg [expr {[dict get $size sense_l] / 2.0}]
    set sense_pitch [expr {[dict get $size sense_w] + $res_extra}]
    set array_half_y [expr {$sense_seg / 2.0 + [dict get $kit res_ring_extra_y]}]
    set array_half_x [expr {5 * $sense_pitch + [dict get $kit res_ring_extra_x]}]
    set y_array [expr {$y_rq_ring_top + 0.5 + $array_half_y}]
    set y_sensea [expr {$y_array + $sense_seg / 2.0 + 1.75}]
    set y_senseb [expr {$y_array + $sense_seg / 2.0 + 0.25}]
    set x_jog [expr {$x_centre - $array_half_x - 0.85}]

    # buses: signals then vdd on top, vss at the bottom
    set y_bus [expr {max($y_pring_top + 0.25, $y_array + $array_half_y) + 0.6}]
    set bus [dict create vss $y_vss]
    set pins [dict create vss [list metal2 0 0 $width 2.0]]
    foreach net {bn bp an ap vbn vcm vpcb vpca} {
        dict set bus $net [expr {$y_bus + 0.3}]
        dict set pins $net [list metal2 0 [cmfb_res::grid $y_bus] $width [cmfb_res::grid [expr {$y_bus + 0.6}]]]
        set y_bus [expr {$y_bus + 1.1}]
    }
    set y_bus [expr {$y_bus + 0.4}]
    dict set bus vdd [expr {$y_bus + 1.0}]
    dict set pins vdd [list metal2 0 [cmfb_res::grid $y_bus] $width [cmfb_res::grid [expr {$y_bus + 2.0}]]]
    set height [cmfb_res::grid [expr {$y_bus + 2.2}]]

    set cmfb_res::width $width
    set cmfb_res::mirror 0
    dict for {net pin} $pins {
        cmfb_res::tag $net metal2 {*}[lrange $pin 1 end]
        port make
    }

    # amplifiers, x4 the mirror image of x3
    set plan [dict create bus $bus]
    foreach name {y_nring_bottom y_tail y_pair y_sense y_nring_top y_pring_bottom y_load \
            y_pring_top y_rdeg x_vbn x_vcm x_ring x_rows x_srcs x_srcr x_rdeg \
            x_nring_right x_pring_right x_dsense x_vpc x_jog} {
        dict set plan $name [set $name]
    }
    cmfb_res::amplifier x3 vpca $size $plan
    set cmfb_res::mirror 1
    cmfb_res::amplifier x4 vpcb $size $plan
    set cmfb_res::mirror 0

    # MIM columns, an/bn the mirror image of ap/bp
    foreach name {y_track_a y_track_b x_island_via} {
        dict set plan $name [set $name]
    }
    set keepout [list [cmfb_res::capacitors ap bp $size $plan]]
    set cmfb_res::mirror 1
    lappend keepout [cmfb_res::capacitors an bn $size $plan]
    set cmfb_res::mirror 0

    # sense array: dummy, ap bp sa sb | sb sa bn an, dummy; two segments a resistor,
    # joined at the bottom heads
    cmfb_res::place sky130_fd_pr__res_high_po_0p35 $x_centre $y_array \
        w [dict get $size sense_w] l $sense_seg nx 10 guard 1
    set bars {}
    for {set i 0} {$i < 10} {incr i} {
        lappend bars [expr {$x_centre + ($i - 4.5) * $sense_pitch}]
    }
    set head_top [expr {$y_array + $sense_seg / 2.0 + $head_out}]
    set head_bottom [expr {$y_array - $sense_seg / 2.0 - $head_out}]
    foreach {i net} {1 ap 2 bp 7 bn 8 an} {
        cmfb_res::vline [lindex $bars $i] [list [expr {$head_top - 0.5}]] [list [dict get $bus $net]]
    }
    cmfb_res::hline $y_sensea [list] [list [lindex $bars 3] [lindex $bars 6] $x_jog]
    cmfb_res::hline $y_senseb [list] [list [lindex $bars 4] [lindex $bars 5] [expr {$width - $x_jog}]]
    cmfb_res::vline $x_jog {} [list $y_sense $y_sensea]
    cmfb_res::vline [expr {$width - $x_jog}] {} [list $y_sense $y_senseb]
    cmfb_res::tag sensea metal1 [expr {$x_jog - 0.15}] [expr {$y_sense + 1}] [expr {$x_jog + 0.15}] [expr {$y_sense + 1.3}]
    cmfb_res::tag senseb metal1 [expr {$width - $x_jog - 0.15}] [expr {$y_sense + 1}] [expr {$width - $x_jog + 0.15}] [expr {$y_sense + 1.3}]

    # sense tracks to the MIM islands, dropped from the sense heads at both halves
    foreach {y_track y_head i j} [list $y_track_a $y_sensea 3 6 $y_track_b $y_senseb 4 5] {
        cmfb_res::hline $y_track [list $x_island_via [expr {$width - $x_island_via}]] {}
        foreach bar [list [lindex $bars $i] [lindex $bars $j]] {
            cmfb_res::vline $bar {} [list $y_track $y_head]
        }
    }

    set y_joint_a [expr {$y_array - $sense_seg / 2.0 - 1.75}]
    set y_joint_b [expr {$y_array - $sense_seg / 2.0 - 0.25}]
    foreach {a b y} [list 1 3 $y_joint_a 2 4 $y_joint_b 5 7 $y_joint_b 6 8 $y_joint_a] {
        cmfb_res::hline $y [list] [list [lindex $bars $a] [lindex $bars $b]]
    }

    # array dummies and ring to vss through the R_Q ring below
    set y_array_ring_top [expr {$y_array + $array_half_y - 0.085}]
    set y_array_ring_bottom [expr {$y_array - $array_half_y + 0.085}]
    foreach i {0 9} {
        set x [lindex $bars $i]
        cmfb_res::rect mcon [expr {$x - 0.085}] [expr {$y_array_ring_top - 0.085}] \
            [expr {$x + 0.085}] [expr {$y_array_ring_top + 0.085}]
        cmfb_res::rect metal1 [expr {$x - 0.15}] [expr {$head_top - 0.5}] \
            [expr {$x + 0.15}] [expr {$y_array_ring_top + 0.145}]
        cmfb_res::rect metal1 [expr {$x - 0.15}] [expr {$y_array_ring_bottom - 0.145}] \
            [expr {$x + 0.15}] [expr {$head_bottom + 0.5}]
    }
    set x_tie [expr {[lindex $bars 0] - 0.15}]
    cmfb_res::rect mcon [expr {$x_tie + 0.3}] [expr {$y_array_ring_bottom - 0.085}] \
        [expr {$width - $x_tie - 0.3}] [expr {$y_array_ring_bottom + 0.085}]
    cmfb_res::rect metal1 $x_tie [expr {$y_rq_ring_top - 0.41}] \
        [expr {$width - $x_tie}] [expr {$y_array_ring_bottom + 0.145}]

    # R_Q: bp half, midpoint on the axis, bn half
    foreach side {-1 1} {
        cmfb_res::place sky130_fd_pr__res_high_po_1p41 [expr {$x_centre + $side * $rq_offset}] $y_rq \
            w $rq_w l $rq_half nx 1 guard 0 orient 90
    }
    set x_rq_ring [expr {$x_centre - $rq_ring_half}]
    cmfb_res::ring p $x_rq_ring $y_nring_bottom [expr {$width - $x_rq_ring}] $y_rq_ring_top {s}
    set mid [expr {$rq_half / 2.0 + 1.0}]
    cmfb_res::rect metal1 [expr {$x_centre - $rq_offset + $mid}] [expr {$y_rq - 0.4}] \
        [expr {$x_centre + $rq_offset - $mid}] [expr {$y_rq + 0.4}]
    cmfb_res::rect mcon [expr {$x_tie + 0.3}] [expr {$y_rq_ring_top - 0.29}] \
        [expr {$width - $x_tie - 0.3}] [expr {$y_rq_ring_top - 0.12}]
    set x_rq_bp [expr {$x_centre - $rq_offset - $mid}]
    cmfb_res::vline $x_rq_bp [list $y_rq] [list [dict get $bus bp]] 0.2
    cmfb_res::vline [expr {$width - $x_rq_bp}] [list $y_rq] [list [dict get $bus bn]] 0.2
    cmfb_res::rect metal1 $x_rq_ring [expr {$y_vss - 0.7}] [expr {$width - $x_rq_ring}] [expr {$y_nring_bottom + 0.41}]
    for {set x [expr {$x_rq_ring + 0.5}]} {$x < $width - $x_rq_ring - 0.4} {set x [expr {$x + 0.6}]} {
        cmfb_res::via1 $x [expr {$y_vss - 0.3}]
        cmfb_res::via1 $x [expr {$y_vss + 0.3}]
    }

    return [dict create size [list $width $height] pins $pins keepout $keepout]
}
