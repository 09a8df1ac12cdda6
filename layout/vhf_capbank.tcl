# vhf_capbank: both lines' MIM rows mirrored about a channel of code lines, NOR gates and their release along the bottom

set here [file dirname [file normalize [info script]]]
source [file join $here geometry.tcl]
set gds_out [file join [file dirname $here] build gds vhf_capbank.gds]

namespace eval bank {
    # centre line of the block
    variable xc 0.0
    # inner end of every MIM row (capm edge), as distance from the centre line
    variable um 0.0
}

# kit device cell, generated once for each parameter set
proc bank::cell {device args} {
    geo::cell $device {*}$args
}

# kit cells are centred on their origin
proc bank::place {def x y {orient 0}} {
    geo::place $def $x $y $orient
}

# Mirrored frame: u is the distance from the centre line, outward positive;
# line p lies on the left, line n on the right
proc bank::x {side u} {
    variable xc
    expr {$side eq "p" ? $xc - $u : $xc + $u}
}

proc bank::rect {layer side u1 u2 y1 y2} {
    set xa [x $side $u1]
    set xb [x $side $u2]
    geo::rect $layer [expr {min($xa, $xb)}] [expr {min($y1, $y2)}] [expr {max($xa, $xb)}] [expr {max($y1, $y2)}]
}

proc bank::via {kind side u y} {
    geo::$kind [x $side $u] $y
}

# Tap column on the centre line x from y1 to y2 with licon, li, mcon and metal1,
# as the input cell's guard rings draw their sides (kind p or n)
proc bank::tap {kind x y1 y2} {
    set h 0.085
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    geo::rect $diff [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
    geo::rect locali [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
    geo::rect $contact [expr {$x - $h}] [expr {$y1 + 0.3}] [expr {$x + $h}] [expr {$y2 - 0.3}]
    geo::rect mcon [expr {$x - $h}] [expr {$y1 + 0.3}] [expr {$x + $h}] [expr {$y2 - 0.3}]
    geo::rect metal1 [expr {$x - 0.25}] [expr {$y1 - $h}] [expr {$x + 0.25}] [expr {$y2 + $h}]
}

# Tap row on the centre line y from x1 to x2
proc bank::tap_row {kind x1 x2 y} {
    set h 0.085
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    geo::rect $diff [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
    geo::rect locali [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
    geo::rect $contact [expr {$x1 + 0.3}] [expr {$y - $h}] [expr {$x2 - 0.3}] [expr {$y + $h}]
    geo::rect mcon [expr {$x1 + 0.3}] [expr {$y - $h}] [expr {$x2 - 0.3}] [expr {$y + $h}]
    geo::rect metal1 [expr {$x1 - $h}] [expr {$y - 0.25}] [expr {$x2 + $h}] [expr {$y + 0.25}]
}

# One MIM row of a line: a single unit of side s, or an array of count units of
# bit 4's side, turned so that the row runs outward from the capm edge at um and its
# bottom-plate contact strip lies along the row's lower edge. Returns the row's
# centre y of capm.
proc bank::mim_row {side s count bottom} {
    variable um
    set cy [expr {$bottom + $s / 2.0 + 0.93}]
    if {$count == 1} {
        set def [cell sky130_fd_pr__cap_mim_m3_1 w $s l $s]
        set centre [expr {$um + $s / 2.0}]
    } else {
        set def [cell sky130_fd_pr__cap_mim_m3_1 w $s l $s nx 1 ny $count]
        set pitch [expr {$s + 1.6}]
        set centre [expr {$um + ($count * $pitch - 1.6) / 2.0}]
        # close the bottom plate between the units
        for {set k 1} {$k < $count} {incr k} {
            set gap [expr {$um - 0.2 + $k * $pitch - 1.2}]
            rect metal3 $side $gap [expr {$gap + 1.2}] [expr {$cy - $s / 2.0 - 0.93}] [expr {$cy + $s / 2.0 + 0.93}]
        }
    }
    place $def [x $side $centre] $cy 90
    return [expr {$cy + 0.73}]
}

# Switch segment of a bit in one row: nf fingers of width fw, outer edge 3.4 um
# inside the capm edge, centred at ys. The kit cell puts metal1 on a third of
# each stripe, drains (plate) at the lower end and sources (vss) at the upper,
# so that no plate metal runs beside vss metal and each bus crosses the other
# net's stripes in local interconnect only. Draws its gate bars, the buses and
# the substrate tap beside it. Returns the vss bus y, the inner end of its gate
# bars and the plate bus y.
proc bank::switch {side nf fw ys} {
    variable um
    set half [expr {0.24 * $nf + 0.27}]
    set su [expr {$um - 3.4 - $half}]
    place [cell sky130_fd_pr__nfet_01v8 w $fw l 0.15 nf $nf guard 0 viadrn -30 viasrc +30] [x $side $su] $ys

    # stripes from the outer end: even ones are sources, odd ones drains
    set yv [expr {$ys + $fw / 2.0 - 0.3}]
    set yp [expr {$ys - $fw / 2.0 + 0.3}]
    for {set k 0} {$k <= $nf} {incr k} {
        set u [expr {$su + ($nf / 2.0 - $k) * 0.48}]
        via via1 $side $u [expr {$k % 2 ? $yp : $yv}]
    }
    set outer [expr {$su + $nf * 0.24}]
    set inner [expr {$su - $nf * 0.24}]
    rect metal2 $side [expr {$inner + 0.32}] [expr {$um - 1.6}] [expr {$yp - 0.2}] [expr {$yp + 0.2}]
    via via2 $side [expr {$um - 1.8}] $yp

    # gate bars over the alternating poly contacts, joined at the inner end
    set joiner [expr {$inner - 0.42}]
    foreach y1 [list [expr {$ys - $fw / 2.0 - 0.39}] [expr {$ys + $fw / 2.0 + 0.16}]] {
        rect metal1 $side [expr {$joiner - 0.115}] [expr {$outer - 0.095}] $y1 [expr {$y1 + 0.23}]
    }
    rect metal1 $side [expr {$joiner - 0.115}] [expr {$joiner + 0.115}] \
        [expr {$ys - $fw / 2.0 - 0.39}] [expr {$ys + $fw / 2.0 + 0.39}]

    # substrate tap beside the inner end, on the source bus
    set tap [expr {$inner - 1.02}]
    tap p [x $side $tap] [expr {$ys - $fw / 2.0 + 0.35}] [expr {$ys + $fw / 2.0 - 0.35}]
    via via1 $side $tap $yv
    return [list $yv $joiner $yp]
}

# Keeper above the switch and plate holder below it, for the one row of each bit
# that hosts them. The keeper's well is the line, tied through a tap on the
# line's island, a metal3 strip fed from the row's bottom-plate strip. Returns
# the y of the keeper's and the holder's vk links and of the holder's gate link,
# then the holder's and the keeper's source and the holder's gate positions.
proc bank::hold_keep {side fw ys wh line_y} {
    variable um

    # keeper: pfet_01v8_lvt kl long, gate contact along its lower edge, its drain
    # contact (outer end) 3.725 um inside the capm edge, under the well's island
    set kl 2.5
    set kend [expr {$kl / 2.0 + 0.145}]
    set ku [expr {$um - 3.725 - $kend}]
    set yk [expr {$ys + $fw / 2.0 + 1.2}]
    place [cell sky130_fd_pr__pfet_01v8_lvt w 0.42 l $kl nf 1 guard 0 topc 0 botc 1] [x $side $ku] $yk
    # its gate bar onto the switch's upper gate bar
    rect metal1 $side [expr {$ku - $kl / 2.0 + 0.02}] [expr {$ku + $kl / 2.0 - 0.02}] [expr {$ys + $fw / 2.0 + 0.16}] [expr {$yk - 0.235}]
    set pad [expr {$yk + 0.18}]
    # drain (outer end) to the plate spine, source (inner end) to vk
    via via1 $side [expr {$ku + $kend}] $pad
    rect metal2 $side [expr {$ku + $kend - 0.16}] [expr {$um - 1.6}] [expr {$pad - 0.16}] [expr {$pad + 0.16}]
    via via2 $side [expr {$um - 1.8}] $pad
    via via1 $side [expr {$ku - $kend}] $pad

    # well tap on the line's island
    set tap_y [expr {$yk + 1.15}]
    set island [expr {$um - 2.8}]
    rect nwell $side [expr {$um - 3.6}] [expr {$um - 2.3}] [expr {$yk - 0.53}] [expr {$yk + 1.58}]
    rect nsubdiff $side [expr {$island - 0.25}] [expr {$island + 0.25}] [expr {$tap_y - 0.25}] [expr {$tap_y + 0.25}]
    rect nsubdiffcont $side [expr {$island - 0.085}] [expr {$island + 0.085}] [expr {$tap_y - 0.085}] [expr {$tap_y + 0.085}]
    rect locali $side [expr {$island - 0.165}] [expr {$island + 0.165}] [expr {$tap_y - 0.165}] [expr {$tap_y + 0.165}]
    rect mcon $side [expr {$island - 0.085}] [expr {$island + 0.085}] [expr {$tap_y - 0.085}] [expr {$tap_y + 0.085}]
    via via1 $side $island $tap_y
    via via2 $side $island $tap_y
    # the island reaches 0.4 um below the strip, so that it meets the island of
    # the row below where that row's keeper tap stands over the row boundary
    rect metal3 $side [expr {$island - 0.3}] [expr {$island + 0.3}] [expr {$line_y - 0.4}] [expr {$tap_y + 0.2}]
    via via3 $side $island $line_y
    rect metal4 $side [expr {$um + 0.5}] [expr {$island - 0.3}] [expr {$line_y - 0.23}] [expr {$line_y + 0.23}]

    # holder: nfet_01v8, gate contact along its lower edge, stripes' tops 0.9 um below the switch
    set hu [expr {$um - 3.89}]
    set top [expr {$ys - $fw / 2.0 - 0.9}]
    set yh [expr {$top - $wh / 2.0 - 0.155}]
    place [cell sky130_fd_pr__nfet_01v8 w $wh l 0.15 nf 1 guard 0 topc 0 botc 1] [x $side $hu] $yh
    set stub [expr {$top - 0.115}]
    # drain stub outward to the plate spine, source stub inward to vk
    rect metal1 $side [expr {$hu + 0.105}] [expr {$hu + 0.95}] [expr {$stub - 0.115}] [expr {$stub + 0.115}]
    via via1 $side [expr {$hu + 0.79}] $stub
    rect metal2 $side [expr {$hu + 0.63}] [expr {$um - 1.6}] [expr {$stub - 0.16}] [expr {$stub + 0.16}]
    via via2 $side [expr {$um - 1.8}] $stub
    rect metal1 $side [expr {$hu - 0.95}] [expr {$hu - 0.105}] [expr {$stub - 0.115}] [expr {$stub + 0.115}]
    via via1 $side [expr {$hu - 0.79}] $stub
    # gate contact down to the gate link
    set gate [expr {$yh - $wh / 2.0 - 0.37}]
    rect metal1 $side [expr {$hu - 0.145}] [expr {$hu + 0.145}] [expr {$gate - 0.23}] [expr {$yh - $wh / 2.0 - 0.005}]
    return [list $pad $stub $gate [expr {$hu - 0.79}] [expr {$ku - $kend}] $hu]
}

proc vhf_capbank {} {
    variable ::bank::xc
    variable ::bank::um

    # bits from the bottom: MIM side, units in a row, rows, switch fingers and
    # finger width per row, holder width (schematic sizes)
    set bits {
        0 {5.88 1 1 2 1.8 0.42}
        1 {8.37 1 1 2 3.6 0.42}
        2 {11.9 1 1 4 3.6 0.42}
        3 {16.9 1 1 8 3.6 0.42}
        4 {23.96 1 1 16 3.6 1}
        5 {23.96 2 1 16 3.6 2}
        6 {23.96 2 2 16 3.6 4}
        7 {23.96 2 4 16 3.6 8}
    }
    # side of bit 4, the unit that bits 5 to 7 repeat
    set unit [lindex [dict get $bits 4] 0]

    # channel tracks, left to right, as {net width}; each NOR sits under its pair
    set order {b7 h7 b6 h6 b5 h5 b4 h4 vk vss b3 h3 b2 h2 b1 h1 b0 h0}
    set widths [dict create vk 0.6 vss 1.6]
    set total 0.0
    foreach net $order {
        set total [expr {$total + ([dict exists $widths $net] ? [dict get $widths $net] : 0.4) + 0.4}]
    }
    set channel [expr {$total / 2.0 + 0.2}]
    set um [expr {$channel + 0.5 + 12.8}]
    set half [expr {$um + 2 * ($unit + 1.6) - 1.2 + 0.6}]
    set xc [expr {round($half * 100) / 100.0}]
    set width [expr {2 * $xc}]

    cellname create vhf_capbank
    load vhf_capbank

    set track [dict create]
    set x [expr {$xc - $total / 2.0 + 0.2}]
    foreach net $order {
        set w [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.4}]
        dict set track $net [expr {$x + $w / 2.0}]
        dict set track_width $net $w
        set x [expr {$x + $w + 0.4}]
    }

    # Rows, bottom up; the band below holds the NOR gates and the line pull-downs
    set band 16.6
    set y $band
    # rows 0.1 um apart, so that a bottom-plate strip keeps 0.4 um from the wide
    # top plate below it; metal3 closes the gap
    set row_gap 0.1
    set below 0.0
    set reach [dict create]
    foreach {bit spec} $bits {
        lassign $spec s count rows nf fw wh
        set spine_low {}
        set spine_high {}
        for {set r 0} {$r < $rows} {incr r} {
            set length [expr {$count == 1 ? $s + 0.4 : $count * ($s + 1.6) - 1.2}]
            foreach side {p n} {
                if {$below > 0} {
                    bank::rect metal3 $side [expr {$um - 0.2}] [expr {$um - 0.2 + $below}] [expr {$y - $row_gap}] $y
                }
                set ys [bank::mim_row $side $s $count $y]
                # top plate onto the plate spine
                bank::rect metal4 $side [expr {$um + 1.0}] [expr {$um - 2.2}] [expr {$ys - 0.5}] [expr {$ys + 0.5}]
                bank::via via3 $side [expr {$um - 1.8}] $ys
                lassign [bank::switch $side $nf $fw $ys] yv joiner yp
                if {$r == 0} {
                    set line_y [expr {$y + 0.24}]
                    lassign [bank::hold_keep $side $fw $ys $wh $line_y] keeper_vk holder_vk gate holder_source keeper_source hu
                }
            }
            # links across the channel, p to n: vss bus, code line, and for the
            # host row the keepers' and holders' vk and the holders' gates
            set outer [expr {$um - 3.4 - 0.27}]
            geo::rect metal2 [bank::x p $outer] [expr {$yv - 0.2}] [bank::x n $outer] [expr {$yv + 0.2}]
            dict lappend reach vss $yv
            set bar [expr {$ys - $fw / 2.0 - 0.39}]
            geo::rect metal1 [bank::x p $joiner] $bar [bank::x n $joiner] [expr {$bar + 0.23}]
            dict lappend reach b$bit [expr {$bar + 0.115}]
            if {$r == 0} {
                geo::rect metal2 [expr {[bank::x p $keeper_source] - 0.16}] [expr {$keeper_vk - 0.16}] \
                    [expr {[bank::x n $keeper_source] + 0.16}] [expr {$keeper_vk + 0.16}]
                geo::rect metal2 [expr {[bank::x p $holder_source] - 0.16}] [expr {$holder_vk - 0.16}] \
                    [expr {[bank::x n $holder_source] + 0.16}] [expr {$holder_vk + 0.16}]
                dict lappend reach vk $keeper_vk $holder_vk
                geo::rect metal1 [expr {[bank::x p $hu] - 0.145}] [expr {$gate - 0.23}] \
                    [expr {[bank::x n $hu] + 0.145}] $gate
                dict lappend reach h$bit [expr {$gate - 0.115}]
                set spine_low [expr {$holder_vk - 0.3}]
                set spine_high [expr {$keeper_vk + 0.3}]
            }
            set spine_high [expr {max($spine_high, $ys + 0.3)}]
            set y [expr {$y + $s + 1.86 + $row_gap}]
            set below $length
        }
        foreach side {p n} {
            bank::rect metal3 $side [expr {$um - 2.2}] [expr {$um - 1.4}] $spine_low $spine_high
        }
    }
    set top [expr {$y - $row_gap}]
    set height [expr {$top + 0.5}]

    # Channel tracks down from their highest link; m1 links take via1 and via2,
    # m2 links via2
    dict for {net ys} $reach {
        set x [dict get $track $net]
        foreach y $ys {
            if {[string match {[bh]*} $net]} {
                geo::via1 $x $y
            }
            if {$net eq "vss"} {
                foreach dx {-0.6 0 0.6} {
                    geo::via2 [expr {$x + $dx}] $y
                }
                geo::rect metal2 [expr {$x - 0.8}] [expr {$y - 0.22}] [expr {$x + 0.8}] [expr {$y + 0.22}]
            } else {
                geo::via2 $x $y
            }
        }
        dict set track_top $net [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # Band: NOR gates 7..4, a gap for vk and vss, 3..0
    set cell_width 3.8
    set gap 3.4
    set row_width [expr {8 * $cell_width + $gap}]
    set left [expr {$xc - $row_width / 2.0}]
    set nor_x [dict create]
    set k 0
    foreach bit {7 6 5 4 3 2 1 0} {
        set xl [expr {$left + $k * $cell_width + ($k >= 4 ? $gap : 0)}]
        dict set nor_x $bit $xl
        incr k
    }
    set target [dict create vk [expr {$left + 4 * $cell_width + 0.9}] vss [expr {$left + 4 * $cell_width + 2.3}]]
    dict for {bit xl} $nor_x {
        dict set target b$bit [expr {$xl + 0.5}]
        dict set target h$bit [expr {$xl + 2.67}]
    }
    set nor_end [dict create]
    dict for {bit xl} $nor_x {
        dict set nor_end b$bit 0.0
        dict set nor_end h$bit 4.7
    }
    dict set nor_end vk 0.0
    dict set nor_end vss 0.0

    # fan-out in metal3: tracks moving outward turn lower the nearer they start to the middle
    set levels [dict create]
    set moving_left {}
    set moving_right {}
    foreach net $order {
        set d [expr {[dict get $target $net] - [dict get $track $net]}]
        if {$d < 0} {lappend moving_left $net} else {lappend moving_right $net}
    }
    set k 0
    foreach net $moving_left {
        dict set levels $net [expr {$band - 0.8 - $k * 0.8}]
        incr k
    }
    set k 0
    foreach net [lreverse $moving_right] {
        dict set levels $net [expr {$band - 0.8 - $k * 0.8}]
        incr k
    }
    foreach net $order {
        set x [dict get $track $net]
        set w [dict get $track_width $net]
        set h [expr {$w / 2.0}]
        set X [dict get $target $net]
        set L [dict get $levels $net]
        geo::rect metal3 [expr {$x - $h}] [expr {$L - 0.2}] [expr {$x + $h}] [dict get $track_top $net]
        geo::rect metal3 [expr {min($x, $X) - $h}] [expr {$L - 0.2}] [expr {max($x, $X) + $h}] [expr {$L + 0.2}]
        geo::rect metal3 [expr {$X - $h}] [dict get $nor_end $net] [expr {$X + $h}] [expr {$L + 0.2}]
    }

    # NOR gates: h = NOR(b, sbl), MPa and MPb in series from vdd, MNa and MNb to vss
    set pfet [bank::cell sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
    set nfet [bank::cell sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set yn 3.9
    set yp 5.8
    set yg 4.715
    dict for {bit xl} $nor_x {
        set xa [expr {$xl + 1.4}]
        set xb [expr {$xl + 2.45}]
        foreach xd [list $xa $xb] {
            bank::place $pfet $xd $yp
            bank::place $nfet $xd $yn
            # gate link between the two contacts
            geo::rect metal1 [expr {$xd - 0.145}] [expr {$yn + 0.215}] [expr {$xd + 0.145}] [expr {$yp - 0.525}]
        }
        # a from the code line, b from sbl
        geo::rect metal1 [expr {$xl + 0.34}] [expr {$yg - 0.115}] [expr {$xa + 0.145}] [expr {$yg + 0.115}]
        geo::via1 [expr {$xl + 0.5}] $yg
        geo::via2 [expr {$xl + 0.5}] $yg
        geo::rect metal1 [expr {$xb - 0.145}] [expr {$yg - 0.115}] [expr {$xl + 3.365}] [expr {$yg + 0.115}]
        geo::rect metal1 [expr {$xl + 3.135}] 0.5 [expr {$xl + 3.365}] [expr {$yg + 0.115}]
        # series node above the pfets, vdd stripe up to the rail
        geo::rect metal1 [expr {$xa + 0.105}] [expr {$yp + 0.68}] [expr {$xa + 0.335}] [expr {$yp + 1.21}]
        geo::rect metal1 [expr {$xb - 0.335}] [expr {$yp + 0.68}] [expr {$xb - 0.105}] [expr {$yp + 1.21}]
        geo::rect metal1 [expr {$xa + 0.105}] [expr {$yp + 0.98}] [expr {$xb - 0.105}] [expr {$yp + 1.21}]
        geo::rect metal1 [expr {$xa - 0.335}] [expr {$yp + 0.68}] [expr {$xa - 0.105}] 7.5
        # output: drains below the nfets, and the pfet drain over metal2
        geo::rect metal1 [expr {$xa + 0.105}] 3.0 [expr {$xa + 0.335}] [expr {$yn - 0.365}]
        geo::rect metal1 [expr {$xb - 0.335}] 3.0 [expr {$xb - 0.105}] [expr {$yn - 0.365}]
        geo::rect metal1 [expr {$xa + 0.105}] 2.95 [expr {$xb - 0.105}] 3.28
        set xm [expr {($xa + $xb) / 2.0}]
        geo::via1 $xm 3.115
        geo::via1 [expr {$xb + 0.22}] [expr {$yp + 0.18}]
        geo::rect metal2 [expr {$xb + 0.06}] 2.955 [expr {$xb + 0.38}] [expr {$yp + 0.34}]
        geo::rect metal2 [expr {$xm - 0.16}] 2.955 [expr {$xb + 0.38}] 3.275
        geo::via2 [expr {$xb + 0.22}] 4.7
        # sources down to the vss rail, with a substrate tap between them
        foreach xs [list [expr {$xa - 0.22}] [expr {$xb + 0.22}]] {
            geo::rect metal1 [expr {$xs - 0.115}] 2.3 [expr {$xs + 0.115}] [expr {$yn - 0.365}]
            geo::via1 $xs 2.3
        }
        geo::rect psubdiff [expr {$xm - 0.25}] 2.05 [expr {$xm + 0.25}] 2.55
        geo::rect psubdiffcont [expr {$xm - 0.085}] 2.215 [expr {$xm + 0.085}] 2.385
        geo::rect locali [expr {$xm - 0.165}] 2.135 [expr {$xm + 0.165}] 2.465
        geo::rect mcon [expr {$xm - 0.085}] 2.215 [expr {$xm + 0.085}] 2.385
        geo::via1 $xm 2.3
    }
    set nor_left [expr {$left - 0.3}]
    set nor_right [expr {$left + $row_width + 0.3}]
    # well and vdd tap over the pfets, vdd rail, vss rail, sbl bus
    geo::rect nwell $nor_left [expr {$yp - 0.82}] $nor_right 8.3
    bank::tap_row n [expr {$nor_left + 0.6}] [expr {$nor_right - 0.6}] 7.6
    geo::rect metal1 $nor_left 7.35 $nor_right 7.85
    geo::rect metal2 [bank::x p [expr {$um + 4.6}]] 1.9 [bank::x n [expr {$um + 4.6}]] 2.7
    geo::rect metal1 $nor_left 0.5 $nor_right 0.8
    set vss_x [dict get $target vss]
    foreach dx {-0.5 0 0.5} {
        geo::via2 [expr {$vss_x + $dx}] 2.3
    }

    # Line pull-downs under each line's lowest row, gated by hold
    set off [bank::cell sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf 4 guard 0]
    set yo [expr {$band - 2.3}]
    set ou [expr {$um + 3.0}]
    foreach side {p n} {
        bank::place $off [bank::x $side $ou] $yo
        for {set k 0} {$k <= 4} {incr k} {
            set u [expr {$ou + (2 - $k) * 0.48}]
            bank::via via1 $side $u [expr {$k % 2 ? $yo + 0.75 : $yo - 0.75}]
        }
        # drains onto a metal3 tail of the lowest row's bottom plate
        bank::rect metal2 $side [expr {$ou - 1.2}] [expr {$ou + 1.2}] [expr {$yo + 0.45}] [expr {$yo + 1.05}]
        bank::rect metal3 $side [expr {$ou - 1.2}] [expr {$ou + 1.2}] [expr {$yo + 0.45}] $band
        foreach du {-0.6 0 0.6} {
            bank::via via2 $side [expr {$ou + $du}] [expr {$yo + 0.75}]
        }
        # sources down to the vss rail
        bank::rect metal2 $side [expr {$ou - 2.1}] [expr {$ou + 1.6}] [expr {$yo - 1.05}] [expr {$yo - 0.45}]
        bank::rect metal2 $side [expr {$ou + 1.0}] [expr {$ou + 1.6}] 1.9 [expr {$yo - 0.45}]
        # gate bars joined at the outer end and down to the hold bus
        foreach y1 [list [expr {$yo - 1.89}] [expr {$yo + 1.66}]] {
            bank::rect metal1 $side [expr {$ou - 0.865}] [expr {$ou + 1.6}] $y1 [expr {$y1 + 0.23}]
        }
        bank::rect metal1 $side [expr {$ou + 1.37}] [expr {$ou + 1.6}] 1.1 [expr {$yo + 1.89}]
        bank::via via1 $side [expr {$ou + 1.485}] 1.3
        # substrate tap inside
        bank::tap p [bank::x $side [expr {$ou - 1.9}]] [expr {$yo - 1.2}] [expr {$yo + 1.2}]
        bank::via via1 $side [expr {$ou - 1.9}] [expr {$yo - 0.75}]
    }
    geo::rect metal2 [bank::x p [expr {$ou + 1.7}]] 1.1 [bank::x n [expr {$ou + 1.7}]] 1.5

    # Release gate left of line p's pull-down, on the band's rails
    set tail [expr {$yo + 1.2}]
    set release [bank::release [bank::x p [expr {$ou + 1.6}]] $nor_left \
        [bank::x p $ou] [bank::x n $ou] $tail $yn $yp $yg]

    # Ports on metal in the top cell, in the schematic's order
    set line_pin_u [expr {$um + $unit + 1.02}]
    set pins [list \
        p metal3 [bank::x p $line_pin_u] [expr {$top - 1.0}] \
        n metal3 [bank::x n $line_pin_u] [expr {$top - 1.0}]]
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend pins b$bit metal3 [dict get $target b$bit] 0.3
    }
    lappend pins vk metal3 [dict get $target vk] 0.3 \
        vss metal3 [dict get $target vss] 0.3 \
        hold metal2 [bank::x p [expr {$ou + 1.4}]] 1.3 \
        seatb metal1 [dict get $release seatb] 1.25 \
        vdd metal1 [expr {$nor_left + 0.3}] 7.6
    set index 1
    foreach {net layer x y} $pins {
        geo::pin $net $layer $x $y $index
        incr index
    }
    # sbl labelled for the benches' probes
    geo::rect metal1 [expr {$nor_left - 0.4}] 0.5 [expr {$nor_left - 0.2}] 0.8
    label sbl c metal1
    return [list $width $height]
}

# Release gate: sbl = AND(seatb, up), up = NOT(dnl), dnl pulled low by two nfets
# in series on the lines p and n against a long lvt pfet. Columns in the NOR
# gates' rows yn and yp, right to left from the pull-down's outer edge at edge;
# the sbl bus runs under the pull-down to the NOR row at nor_left. Line p comes
# down in metal3 from the pull-down's tail at xp, line n across the band in
# metal4 from xn, both at height tail. Returns the seatb pin's x in a dict.
proc bank::release {edge nor_left xp xn tail yn yp yg} {
    set nfet [cell sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
    set pfet [cell sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
    set sense [cell sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0]
    set pull [cell sky130_fd_pr__pfet_01v8_lvt w 0.42 l 20 nf 1 guard 0 topc 1 botc 0]

    # columns: sbl inverter, NAND b and a, up inverter, detector p and n
    set xs [expr {$edge - 1.96}]
    set xb [expr {$xs - 2.3}]
    set xa [expr {$xb - 1.05}]
    set xu [expr {$xa - 2.0}]
    set xq1 [expr {$xu - 2.65}]
    set xq2 [expr {$xq1 - 1.4}]
    set yu 9.2
    set xpu [expr {$xu - 0.8 - 10.145}]
    set left [expr {$xpu - 10.6}]
    set right [expr {$edge - 0.7}]

    # well over the pfets and the pull-up, vdd tap row and rail, vss rail
    geo::rect nwell [expr {$xpu - 10.47}] [expr {$yp - 0.82}] [expr {$xs + 0.6}] [expr {$yu + 0.53}]
    bank::tap_row n [expr {$left + 0.6}] [expr {$xs + 0.2}] 7.6
    geo::rect metal1 $left 7.35 $right 7.85
    geo::rect metal2 [expr {$xpu - 9.4}] 1.9 $edge 2.7

    # vdd over the pull-down to the NOR row in metal3
    set hop [expr {$nor_left - 4.0}]
    geo::rect metal1 $hop 7.35 $nor_left 7.85
    foreach x [list [expr {$right - 0.2}] [expr {$hop + 0.2}]] {
        geo::via1 $x 7.6
        geo::via2 $x 7.6
    }
    geo::rect metal3 [expr {$right - 0.4}] 7.4 [expr {$hop + 0.4}] 7.8

    # substrate taps on the vss rail
    foreach x [list [expr {$xq2 - 1.0}] [expr {$xu + 0.9}] [expr {($xa + $xb) / 2.0}] [expr {$xs + 0.9}]] {
        geo::rect psubdiff [expr {$x - 0.25}] 2.05 [expr {$x + 0.25}] 2.55
        geo::rect psubdiffcont [expr {$x - 0.085}] 2.215 [expr {$x + 0.085}] 2.385
        geo::rect locali [expr {$x - 0.165}] 2.135 [expr {$x + 0.165}] 2.465
        geo::rect mcon [expr {$x - 0.085}] 2.215 [expr {$x + 0.085}] 2.385
        geo::via1 $x 2.3
    }

    # inverters and NAND: gate links, inputs from the left at yg
    foreach xd [list $xs $xb $xa $xu] {
        place $pfet $xd $yp
        place $nfet $xd $yn
        geo::rect metal1 [expr {$xd - 0.145}] [expr {$yn + 0.215}] [expr {$xd + 0.145}] [expr {$yp - 0.525}]
    }
    foreach xd [list $xs $xa $xu] {
        geo::rect metal1 [expr {$xd - 0.96}] [expr {$yg - 0.115}] [expr {$xd + 0.145}] [expr {$yg + 0.115}]
        geo::via1 [expr {$xd - 0.8}] $yg
    }
    # pfet sources up to vdd, nfet sources down to vss
    foreach xv [list [expr {$xs - 0.22}] [expr {$xb + 0.22}] [expr {$xa - 0.22}] [expr {$xu - 0.22}]] {
        geo::rect metal1 [expr {$xv - 0.115}] [expr {$yp + 0.68}] [expr {$xv + 0.115}] 7.5
    }
    foreach xv [list [expr {$xs - 0.22}] [expr {$xb + 0.22}] [expr {$xu - 0.22}]] {
        geo::rect metal1 [expr {$xv - 0.115}] 2.3 [expr {$xv + 0.115}] [expr {$yn - 0.365}]
        geo::via1 $xv 2.3
    }

    # up: nfet drain below, pfet drain over metal2, on to the NAND's a
    geo::rect metal1 [expr {$xu + 0.105}] 2.95 [expr {$xu + 0.335}] [expr {$yn - 0.365}]
    geo::via1 [expr {$xu + 0.22}] 3.115
    geo::via1 [expr {$xu + 0.22}] [expr {$yp + 0.18}]
    geo::rect metal2 [expr {$xu + 0.06}] 2.955 [expr {$xu + 0.38}] [expr {$yp + 0.34}]
    geo::rect metal2 [expr {$xu + 0.06}] [expr {$yg - 0.16}] [expr {$xa - 0.64}] [expr {$yg + 0.16}]

    # NAND: pfet drains joined above, nfets in series below, b from seatb
    geo::rect metal1 [expr {$xa + 0.105}] [expr {$yp + 0.68}] [expr {$xa + 0.335}] [expr {$yp + 1.21}]
    geo::rect metal1 [expr {$xb - 0.335}] [expr {$yp + 0.68}] [expr {$xb - 0.105}] [expr {$yp + 1.21}]
    geo::rect metal1 [expr {$xa + 0.105}] [expr {$yp + 0.935}] [expr {$xb - 0.105}] [expr {$yp + 1.255}]
    set xm [expr {($xa + $xb) / 2.0}]
    geo::via1 $xm [expr {$yp + 1.095}]
    geo::rect metal1 [expr {$xa + 0.105}] 3.0 [expr {$xa + 0.335}] [expr {$yn - 0.365}]
    geo::rect metal1 [expr {$xb - 0.335}] 3.0 [expr {$xb - 0.105}] [expr {$yn - 0.365}]
    geo::rect metal1 [expr {$xa + 0.105}] 2.95 [expr {$xb - 0.105}] 3.28
    geo::rect metal1 [expr {$xa - 0.335}] 2.95 [expr {$xa - 0.105}] [expr {$yn - 0.365}]
    geo::via1 [expr {$xa - 0.22}] 3.115
    set top [expr {$yp + 1.095}]
    geo::rect metal2 [expr {$xa - 0.38}] 2.955 [expr {$xa - 0.06}] [expr {$top + 0.16}]
    geo::rect metal2 [expr {$xa - 0.38}] [expr {$top - 0.16}] [expr {$xs - 0.64}] [expr {$top + 0.16}]
    geo::rect metal2 [expr {$xs - 0.96}] [expr {$yg - 0.16}] [expr {$xs - 0.64}] [expr {$top + 0.16}]
    geo::rect metal1 [expr {$xb - 0.145}] [expr {$yg - 0.115}] [expr {$xb + 1.015}] [expr {$yg + 0.115}]
    geo::rect metal1 [expr {$xb + 0.785}] 1.1 [expr {$xb + 1.015}] [expr {$yg + 0.115}]
    set seatb [expr {$left + 0.3}]
    geo::rect metal1 $left 1.1 [expr {$xb + 1.015}] 1.4

    # sbl: nfet drain straight down to the bus, pfet drain over metal2
    geo::rect metal1 [expr {$xs + 0.105}] 0.5 [expr {$xs + 0.335}] [expr {$yn - 0.365}]
    geo::via1 [expr {$xs + 0.22}] 3.115
    geo::via1 [expr {$xs + 0.22}] [expr {$yp + 0.18}]
    geo::rect metal2 [expr {$xs + 0.06}] 2.955 [expr {$xs + 0.38}] [expr {$yp + 0.34}]
    geo::rect metal1 [expr {$xs + 0.105}] 0.5 $nor_left 0.8

    # line detector: nfet on n at xq2 to vss, nfet on p at xq1 to dnl
    place $sense $xq2 $yn
    place $sense $xq1 $yn
    geo::rect metal1 [expr {$xq2 - 0.51}] 2.3 [expr {$xq2 - 0.28}] [expr {$yn - 0.365}]
    geo::via1 [expr {$xq2 - 0.395}] 2.3
    geo::rect metal1 [expr {$xq2 + 0.28}] 2.95 [expr {$xq2 + 0.51}] [expr {$yn - 0.365}]
    geo::rect metal1 [expr {$xq1 - 0.51}] 2.95 [expr {$xq1 - 0.28}] [expr {$yn - 0.365}]
    geo::rect metal1 [expr {$xq2 + 0.28}] 2.95 [expr {$xq1 - 0.28}] 3.28
    geo::rect metal1 [expr {$xq1 + 0.28}] 2.95 [expr {$xq1 + 0.51}] [expr {$yn - 0.365}]
    geo::via1 [expr {$xq1 + 0.395}] 3.115
    # dnl over metal2 to the up inverter's input and the pull-up's drain
    set xd [expr {$xu - 0.8}]
    geo::rect metal2 [expr {$xq1 + 0.235}] 2.955 [expr {$xd + 0.16}] 3.275
    geo::rect metal2 [expr {$xd - 0.16}] 2.955 [expr {$xd + 0.16}] [expr {$yu - 0.02}]
    # gates up to the line metal
    set yl 4.7
    foreach xq [list $xq1 $xq2] {
        geo::rect metal1 [expr {$xq - 0.145}] [expr {$yn + 0.215}] [expr {$xq + 0.145}] [expr {$yl + 0.16}]
        geo::via1 $xq $yl
        geo::via2 $xq $yl
    }
    geo::via3 $xq2 $yl
    geo::rect metal3 [expr {$xq2 - 0.2}] [expr {$yl - 0.35}] [expr {$xq2 + 0.2}] [expr {$yl + 0.35}]
    geo::rect metal3 [expr {$xq1 - 0.2}] $yl [expr {$xq1 + 0.2}] [expr {$tail + 0.3}]
    geo::rect metal3 [expr {$xq1 - 0.2}] [expr {$tail - 0.3}] [expr {$xp + 0.6}] [expr {$tail + 0.3}]
    geo::rect metal4 [expr {$xq2 - 0.22}] $yl [expr {$xq2 + 0.22}] [expr {$tail + 0.2}]
    geo::rect metal4 [expr {$xq2 - 0.22}] [expr {$tail - 0.2}] $xn [expr {$tail + 0.2}]
    geo::via3 $xn $tail

    # pull-up: source to vdd, gate to vss, drain onto dnl
    place $pull $xpu $yu
    geo::rect metal1 [expr {$xpu - 10.26}] 7.5 [expr {$xpu - 10.03}] [expr {$yu - 0.39}]
    geo::via1 [expr {$xpu - 9.0}] [expr {$yu + 0.35}]
    geo::rect metal2 [expr {$xpu - 9.16}] 1.9 [expr {$xpu - 8.84}] [expr {$yu + 0.51}]
    geo::via1 $xd [expr {$yu - 0.18}]
    return [dict create seatb $seatb]
}

lassign [vhf_capbank] width height
select top cell
puts "vhf_capbank bbox: [box values] ($width x $height um)"
# no DRC or extraction in this session: once Magic has loaded a CIF style for
# either, it drops the res layers from what it writes
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
