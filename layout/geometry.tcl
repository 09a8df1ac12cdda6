# Geometry helpers shared by the layout scripts; coordinates in um on Magic's 5 nm grid

namespace eval geo {}

proc geo::snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc geo::um {value} {
    return [snap $value]um
}

proc geo::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# rectangle of half-widths dx, dy about (x, y)
proc geo::square {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc geo::mcon {x y} {
    square mcon $x $y 0.085 0.085
    square metal1 $x $y 0.145 0.115
}

proc geo::via1 {x y} {
    square via1 $x $y 0.13 0.13
    square metal1 $x $y 0.16 0.16
    square metal2 $x $y 0.16 0.16
}

proc geo::via2 {x y} {
    square via2 $x $y 0.14 0.14
    square metal2 $x $y 0.2 0.22
    square metal3 $x $y 0.2 0.2
}

proc geo::via3 {x y} {
    square via3 $x $y 0.16 0.16
    square metal3 $x $y 0.2 0.2
    square metal4 $x $y 0.22 0.22
}

# port label on a 0.6 um square of the given metal, in the top cell
proc geo::pin {net layer x y index} {
    square $layer $x $y 0.3 0.3
    label $net c $layer
    port make $index
}

# kit device cell (sky130::NAME), generated once for each parameter set
namespace eval geo {
    variable cells [dict create]
}

proc geo::cell {device args} {
    variable cells
    set key [list $device {*}$args]
    if {![dict exists $cells $key] || [dict get $cells $key] ni [cellname list allcells]} {
        set saved [units]
        units internal
        dict set cells $key [magic::gencell_makecell sky130::$device {*}$args]
        units {*}$saved
    }
    return [dict get $cells $key]
}

# instance of a cell def at (x, y) with an orientation
proc geo::place {def x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def $orient child 0 0
}
