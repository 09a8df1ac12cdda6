# vhf_gyrator core: the three block rows stacked and strapped in metal3

set here [file dirname [file normalize [info script]]]
source [file join $here geometry.tcl]
foreach block {pairs_tails loads cmfb_res} {
    source [file join $here $block.tcl]
}
set gds_out [file join [file dirname $here] build gds vhf_gyrator.gds]

namespace eval core {}
interp alias {} core::um {} geo::um
interp alias {} core::rect {} geo::rect

# Metal3 strap at x from y1 to y2, 0.8 um wide
proc core::strap {x y1 y2} {
    rect metal3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
}

# Via2 where a strap crosses a metal2 bus (bus rectangle in top coordinates)
proc core::land {x bus} {
    lassign $bus x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    set h [expr {min(0.4, ($y2 - $y1) / 2.0)}]
    rect metal2 [expr {$x - 0.4}] [expr {$yc - $h}] [expr {$x + 0.4}] [expr {$yc + $h}]
    rect metal3 [expr {$x - 0.4}] [expr {$yc - $h}] [expr {$x + 0.4}] [expr {$yc + $h}]
    rect via2 [expr {$x - 0.3}] [expr {$yc - $h + 0.05}] [expr {$x + 0.3}] [expr {$yc + $h - 0.05}]
}

proc core::pin {net x y index} {
    box values [um [expr {$x - 0.3}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.3}]]
    label $net c metal3
    port make $index
}

# Strap joining every bus of one net, with a via on each bus but those of the
# blocks in skip
proc core::join {net x pins {skip {}}} {
    set buses {}
    foreach block [dict keys $pins] {
        if {[dict exists $pins $block $net]} {
            lappend buses [dict get $pins $block $net]
        }
    }
    set low [tcl::mathfunc::min {*}[lmap bus $buses {lindex $bus 1}]]
    set high [tcl::mathfunc::max {*}[lmap bus $buses {lindex $bus 3}]]
    strap $x $low $high
    foreach block [dict keys $pins] {
        if {$block ni $skip && [dict exists $pins $block $net]} {
            land $x [dict get $pins $block $net]
        }
    }
    return [list $low $high]
}

proc vhf_gyrator {} {
    set gap 3.0
    set stack {cmfb_res pairs_tails loads}
    foreach name $stack {
        cellname create $name
        load $name
        set result($name) [$name]
    }

    # stack centred on the widest block, error amplifiers at the bottom
    cellname create vhf_gyrator
    load vhf_gyrator
    set width [lindex [dict get $result(loads) size] 0]
    set centre [expr {round($width * 100) / 200.0}]
    set y 0.0
    set pins [dict create]
    foreach name $stack {
        lassign [dict get $result($name) size] w h
        set x [expr {round(($centre - $w / 2.0) * 200) / 200.0}]
        box values [core::um $x] [core::um $y] [core::um $x] [core::um $y]
        getcell $name child 0 0
        dict for {net rectangle} [dict get $result($name) pins] {
            lassign $rectangle layer x1 y1 x2 y2
            dict set pins $name $net [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
        }
        set y [expr {round(($y + $h + $gap) * 200) / 200.0}]
    }

    # node lines: four straps a net, ap/an and bp/bn mirrored about the centre,
    # all four nets over the same span so that each crosses the same buses
    set node_low 1e9
    set node_high -1e9
    foreach net {ap an bp bn} {
        foreach block $stack {
            lassign [dict get $pins $block $net] x1 y1 x2 y2
            set node_low [expr {min($node_low, $y1)}]
            set node_high [expr {max($node_high, $y2)}]
        }
    }
    foreach offset {8 14 20 26} {
        foreach {net side} {ap -1 an 1} {
            set x [expr {$centre + $side * $offset}]
            core::strap $x $node_low $node_high
            foreach block $stack {core::land $x [dict get $pins $block $net]}
        }
        foreach {net side} {bp -1 bn 1} {
            set x [expr {$centre + $side * ($offset + 3)}]
            core::strap $x $node_low $node_high
            foreach block $stack {core::land $x [dict get $pins $block $net]}
        }
    }

    # bias, CMFB and supply straps, in mirrored pairs where the net allows
    foreach side {-1 1} {
        core::join vbn [expr {$centre + $side * 32}] $pins
        core::join vss [expr {$centre + $side * 35}] $pins
        core::join vdd [expr {$centre + $side * 38}] $pins
    }
    # the loads block has its own straps to its vpca and vpcb buses here, so
    # these overlap them in metal3 with no second via
    core::join vpca [expr {$centre - 40.5}] $pins loads
    core::join vpcb [expr {$centre + 40.5}] $pins loads

    # vpb and vcm are ports only: a short stub at the centre of their bus
    foreach {net block} {vpb loads vcm cmfb_res} {
        lassign [dict get $pins $block $net] x1 y1 x2 y2
        core::strap $centre [expr {$y1 - 0.5}] [expr {$y2 + 0.5}]
        core::land $centre [dict get $pins $block $net]
        set stub($net) [list $centre [expr {($y1 + $y2) / 2.0}]]
    }

    # ports on metal3 in the top cell, in the schematic's order
    set top [expr {$node_high - 0.6}]
    set place [dict create \
        vdd [list [expr {$centre - 38}] [expr {[lindex [dict get $pins loads vdd] 1] + 1}]] \
        vss [list [expr {$centre - 35}] 1.0] \
        ap [list [expr {$centre - 8}] $top] an [list [expr {$centre + 8}] $top] \
        bp [list [expr {$centre - 11}] $top] bn [list [expr {$centre + 11}] $top] \
        vbn [list [expr {$centre - 32}] [expr {[lindex [dict get $pins pairs_tails vbn] 1] + 0.5}]] \
        vpb $stub(vpb) vcm $stub(vcm)]
    set index 1
    foreach net {vdd vss ap an bp bn vbn vpb vcm} {
        core::pin $net {*}[dict get $place $net] $index
        incr index
    }
    return $pins
}

vhf_gyrator
select top cell
puts "vhf_gyrator bbox: [box values]"
# no DRC or extraction in this session: once Magic has loaded a CIF style for
# either, it drops the res_high_po layers from what it writes and extracts
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
