# vhf_bias: beta-multiplier core, mirrors and the power-down sequence in rows about shared channels

set here [file dirname [file normalize [info script]]]
source [file join $here geometry.tcl]
set gds_out [file join [file dirname $here] build gds vhf_bias.gds]

namespace eval bias {
    variable track_pitch 0.7
    variable column_pitch 1.0
    # first track and last track this far from the devices' front edge
    variable front_clearance 1.0
}

# Devices of vhf_bias with vhf_seq flattened: model, total W, L, drain, gate, source
set bias::devices {
    Mcp1     pfet_01v8_lvt 6.5   1    pg    pg    vdd
    Mcp2     pfet_01v8_lvt 6.5   1    ng    pg    vdd
    Mcn2     nfet_01v8_lvt 800   1    pg    ng    sb
    Mcn1     nfet_01v8_lvt 100   1    ng    ng    vss
    Msp      pfet_01v8_lvt 0.42  20   st    off   vdd
    Msn      nfet_01v8     1     1    st    vbn   vss
    Msi      nfet_01v8     1     0.5  vdd   st    ng
    Moffpg   pfet_01v8_lvt 1     0.35 pg    offb  vdd
    Moffvpb  pfet_01v8_lvt 20    0.35 vpb   offb  vdd
    Moffng   nfet_01v8     1     2    ng    off   vss
    Moffst   nfet_01v8     0.5   0.15 st    off   vss
    Moffvbn  nfet_01v8     2     0.15 vbn   off   vss
    Moffvcm  nfet_01v8     1     0.15 vcm   off   vss
    Moffvcmi nfet_01v8     1     0.15 vcmi  off   vss
    Moffvk   nfet_01v8     50    0.15 vk    lock  vss
    Mpn      pfet_01v8_lvt 31.5  1    vbn   pg    vdd
    Mnref    nfet_01v8     6.25  1    vbn   vbn   vss
    Mpref    pfet_01v8_lvt 400   4    vpb   vpb   vdd
    Mnp      nfet_01v8     48.6  1    vpb   vbn   vss
    Mpcm     pfet_01v8_lvt 63    1    vbot  pg    vdd
    Mrcm     nfet_01v8_lvt 8     0.5  vbot  vbot  tcm
    Mpcmi    pfet_01v8_lvt 63    1    vcmi  pg    vdd
    Mrcmi    nfet_01v8_lvt 8     0.5  vcmi  vcmi  tcmi
    Mpk      pfet_01v8_lvt 12.5  2    vk    pg    vdd
    Mnk      nfet_01v8_lvt 40    1    vk    vk    vss
    Mpft     pfet_01v8_lvt 15.25 1    vtop  pg    vdd
    Mft      pfet_01v8_lvt 400   4    vss   vpb   vtop
    Miep     pfet_01v8     1     0.15 enb0  en    vdd
    Mien     nfet_01v8     0.5   0.15 enb0  en    vss
    Msc      pfet_01v8     1     0.15 sc    enb0  vdd
    Msd      nfet_01v8     4     0.15 dn    enb0  vss
    Mtp1     pfet_01v8     1     0.15 tx    dn    vdd
    Mtp2     pfet_01v8     1     0.15 sx    dn    tx
    Mtn2     nfet_01v8     0.5   0.15 sx    dn    ty
    Mtn1     nfet_01v8     0.5   0.15 ty    dn    vss
    Mtp3     pfet_01v8     0.5   0.15 tx    sx    vss
    Mtn3     nfet_01v8     0.5   0.15 ty    sx    vdd
    Mbqp     pfet_01v8     4     0.15 pdb   sx    vdd
    Mbqn     nfet_01v8     2     0.15 pdb   sx    vss
    Mbpp     pfet_01v8     8     0.15 pd    pdb   vdd
    Mbpn     nfet_01v8     4     0.15 pd    pdb   vss
    Mxc      pfet_01v8     1     0.15 xc    pdb   pd
    Mxd      nfet_01v8     1     0.15 dx    pdb   vss
    Mxip     pfet_01v8     2     0.15 offb  dx    vdd
    Mxin     nfet_01v8     1     0.15 offb  dx    vss
    Mxop     pfet_01v8     4     0.15 off   offb  vdd
    Mxon     nfet_01v8     2     0.15 off   offb  vss
    Mdet     pfet_01v8_lvt 20    0.5  det   vcm   vdd
    Mdsk     nfet_01v8     0.42  19   det   vbn   dsk
    Mdsk2    nfet_01v8     0.42  1    dsk   vbn   vss
    Milop    pfet_01v8     1     0.15 low   det   vdd
    Milon    nfet_01v8     0.5   0.15 low   det   vss
    Mr1      pfet_01v8_lvt 0.5   1    r1    pg    vdd
    Mr1d     nfet_01v8     1     0.15 r1    pd    vss
    Mr1l     nfet_01v8     0.5   0.15 r1    low   vss
    Milp     pfet_01v8     1     0.15 lock  r1    vdd
    Miln     nfet_01v8     0.5   0.15 lock  r1    vss
    Mibp     pfet_01v8     1     0.15 lockb lock  vdd
    Mibn     nfet_01v8     0.5   0.15 lockb lock  vss
    Mhp      pfet_01v8_lvt 0.42  20   hold  lockb vdd
    Mhn      nfet_01v8     1     0.15 hold  lockb vss
    Mr2      pfet_01v8_lvt 0.5   1    r2    pg    vdd
    Mr2d     nfet_01v8     1     0.15 r2    lock  vss
    Misp     pfet_01v8     1     0.15 seat  r2    vdd
    Misn     nfet_01v8     0.5   0.15 seat  r2    vss
    Misbp    pfet_01v8     2     0.15 seatb seat  vdd
    Misbn    nfet_01v8     1     0.15 seatb seat  vss
}

# Resistors: total L and the nets at the first and last bar
set bias::resistors {
    RB    122.9 vss  sb
    Rtcm  5.2   tcm  vss
    Rtcmi 14.5  tcmi vss
    Rbot  35    vbot vcm
    Rtop  100   vcm  vtop
    Rst   93    sc   dn
    Rx    186   xc   dx
}

# MIMs, all with the bottom plate on vss: side (um) and top-plate net
set bias::mims {
    Ck    10 vk
    Ccmi  20 vcmi
    Ccm   20 vcm
    Cr1   19 r1
    Cr2   13 r2
    Chold 10 hold
    Cst   19 dn
    Cx    27 dx
}

set bias::ports {vdd vss en vbn vpb vcm vcmi vk hold seatb}

# Rows from the bottom up. A row routes up or down into its channel; two
# rows facing each other share one. Items: tap column, mos NAME NF W (a
# cell of NF fingers of width W), dummy MODEL W L (tied to the group's
# net), res NAME KIND W SEGMENT BARS. Groups are n (vss taps), p NET (an
# nwell tapped to NET) or r (no taps).
proc bias::core_row {} {
    set items [list tap {dummy nfet_01v8_lvt 10 1}]
    for {set i 0} {$i < 45} {incr i} {
        if {$i in {6 15 22 29 38}} {
            lappend items {mos Mcn1 1 10}
        } else {
            lappend items {mos Mcn2 1 10}
        }
    }
    lappend items {dummy nfet_01v8_lvt 10 1} tap
    return $items
}

proc bias::rows {} {
    set core [core_row]
    set mirror [list tap {dummy pfet_01v8_lvt 7.875 1} {mos Mr1 1 0.5} {mos Mpcm 4 7.875} \
        {mos Mpcmi 4 7.875} {mos Mpn 2 7.875} {mos Mpft 1 7.625} {mos Mpk 1 6.25} \
        {mos Mcp1 1 6.5} {mos Mcp2 1 6.5} {mos Mpk 1 6.25} {mos Mpft 1 7.625} \
        {mos Mpn 2 7.875} {mos Mpcmi 4 7.875} {mos Mpcm 4 7.875} {mos Mr2 1 0.5} \
        {dummy pfet_01v8_lvt 7.875 1} tap]
    set bias_n [list tap {mos Mnref 1 6.25} {mos Mnp 4 12.15} {mos Msn 1 1} {mos Msi 1 1} \
        {mos Moffng 1 1} {mos Moffst 1 0.5} {mos Moffvbn 1 2} {mos Moffvcm 1 1} \
        {mos Moffvcmi 1 1} tap {mos Mrcm 1 8} {mos Mrcmi 1 8} {mos Mnk 4 10} tap]
    for {set i 0} {$i < 10} {incr i} {
        lappend bias_n {mos Moffvk 1 5}
    }
    lappend bias_n tap
    set seq_p [list tap {mos Miep 1 1} {mos Msc 1 1} {mos Mtp1 1 1} {mos Mtp2 1 1} \
        {mos Mtp3 1 0.5} {mos Mbqp 1 4} {mos Mbpp 1 8} {mos Mxc 1 1} {mos Mxip 1 2} \
        {mos Mxop 1 4} {mos Milop 1 1} {mos Milp 1 1} {mos Mibp 1 1} {mos Misp 1 1} \
        {mos Misbp 1 2} tap {mos Mdet 2 10} {mos Moffpg 1 1} {mos Moffvpb 4 5} \
        {mos Msp 1 0.42} {mos Mhp 1 0.42} tap]
    set seq_n [list tap {mos Mien 1 0.5} {mos Msd 1 4} {mos Mtn1 1 0.5} {mos Mtn2 1 0.5} \
        {mos Mtn3 1 0.5} {mos Mbqn 1 2} {mos Mbpn 1 4} {mos Mxd 1 1} {mos Mxin 1 1} \
        {mos Mxon 1 2} {mos Milon 1 0.5} {mos Mr1d 1 1} {mos Mr1l 1 0.5} {mos Miln 1 0.5} \
        {mos Mibn 1 0.5} {mos Mhn 1 1} {mos Mr2d 1 1} {mos Misn 1 0.5} {mos Misbn 1 1} \
        {mos Mdsk 1 0.42} {mos Mdsk2 1 0.42} tap]
    # R_B at the left end, the release delay's resistors at the right
    set big [list \
        [list n vss tap {res RB nd 2 30.725 4} tap] \
        [list p vdd tap {mos Mpref 4 50} tap {mos Mpref 4 50} tap] \
        [list p vtop tap {mos Mft 4 50} tap {mos Mft 4 50} tap] \
        [list r - {res Rtcm 1p41 1 5.2 1} {res Rtcmi 1p41 1 14.5 1} {res Rbot 0p35 0.35 17.5 2} \
            {res Rtop 0p35 0.35 50 2} {res Rst 0p35 0.35 46.5 2} {res Rx 0p35 0.35 46.5 4}]]
    return [list \
        [list core_lower 1 core [list [list n vss {*}$core]]] \
        [list core_upper -1 core [list [list n vss {*}$core]]] \
        [list bias_n 1 bias [list [list n vss {*}$bias_n]]] \
        [list mirror -1 bias [list [list p vdd {*}$mirror]]] \
        [list seq_p 1 seq [list [list p vdd {*}$seq_p]]] \
        [list seq_n -1 seq [list [list n vss {*}$seq_n]]] \
        [list big 1 big $big]]
}

# Device cells

proc bias::cell {device args} {
    geo::cell sky130_fd_pr__$device {*}$args
}

proc bias::place {def x y {orient 0}} {
    geo::place $def $x $y $orient
}

# Geometry of a MOS cell from the kit's generator, gate contacts on one side:
# the diffusion edge on that side lies off from the cell's origin line by
# W/2 - off, and the gate contacts gate_offset beyond it
proc bias::mos_kind {model} {
    set pmos [string match pfet* $model]
    dict create pmos $pmos lvt [string match *lvt $model] \
        off [expr {$pmos ? 0.18 : 0.155}] gate_offset [expr {$pmos ? 0.32 : 0.275}]
}

# Placement along a row

proc bias::element_width {element} {
    switch [dict get $element kind] {
        mos {
            set nf [dict get $element nf]
            return [expr {$nf * [dict get $element l] + ($nf + 1) * 0.29}]
        }
        tap {return 0.41}
        res {return [dict get $element span]}
    }
}

# Space between two neighbours, diffusion to diffusion
proc bias::spacing {left right} {
    set gap 0.6
    set kinds [list [dict get $left kind] [dict get $right kind]]
    if {"res" in $kinds} {
        set gap 1.5
    } elseif {"tap" in $kinds} {
        set gap 0.8
    }
    if {[dict get $left kind] eq "mos" && [dict get $left end_pad]} {
        set gap [expr {max($gap, 1.0)}]
    }
    if {$kinds eq {mos mos} && [dict get $left lvt] != [dict get $right lvt]} {
        set gap [expr {max($gap, 1.2)}]
    }
    return $gap
}

proc bias::add {dictionary key value} {
    upvar $dictionary sums
    if {[dict exists $sums $key]} {
        set value [expr {[dict get $sums $key] + $value}]
    }
    dict set sums $key $value
}

# Turns a row's items into elements with their x, stubs and pads
proc bias::elements {groups net_drawn} {
    upvar $net_drawn drawn
    variable devices
    set elements {}
    foreach group $groups {
        set items [lassign $group type net]
        foreach item $items {
            set words [lassign $item kind]
            switch $kind {
                tap {
                    lappend elements [dict create kind tap net $net type $type]
                }
                mos - dummy {
                    if {$kind eq "mos"} {
                        lassign $words name nf width
                        set row [lsearch -exact $devices $name]
                        lassign [lrange $devices [expr {$row + 1}] [expr {$row + 6}]] model total l drain gate source
                        add drawn $name [expr {$nf * $width}]
                    } else {
                        lassign $words model width l
                        set nf 1
                        set name dummy
                        lassign [list $net $net $net] drain gate source
                    }
                    set element [dict merge [mos_kind $model] [dict create kind mos name $name \
                        model $model nf $nf w $width l $l drain $drain gate $gate source $source \
                        net $net type $type end_pad [expr {$l < 0.6}]]]
                    lappend elements $element
                }
                res {
                    lassign $words name res_kind width segment bars
                    if {$res_kind eq "nd"} {
                        set pitch [expr {$width + 0.3}]
                    } else {
                        set pitch [expr {$width + 0.48}]
                    }
                    set span [expr {($bars - 1) * $pitch + $width}]
                    if {$bars == 1} {
                        # the far head comes back beside the bar
                        set span [expr {$width + 1.4}]
                    }
                    add drawn $name [expr {$bars * $segment}]
                    lappend elements [dict create kind res name $name res_kind $res_kind w $width \
                        segment $segment bars $bars pitch $pitch span $span net $net type $type]
                }
                default {
                    error "vhf_bias: unknown item $item"
                }
            }
        }
        lappend elements [dict create kind group_end type $type net $net]
    }
    return $elements
}

# Places a row's elements from x0; returns the elements with x and the row's right edge
proc bias::place_row {elements x0} {
    set placed {}
    set x $x0
    set previous {}
    set gap_after_group 3.0
    foreach element $elements {
        if {[dict get $element kind] eq "group_end"} {
            set previous {}
            set x [expr {$x + $gap_after_group}]
            continue
        }
        set width [element_width $element]
        if {$previous ne ""} {
            set x [expr {$x + [spacing $previous $element]}]
        }
        if {[dict get $element kind] eq "res" && [dict get $element bars] == 1} {
            dict set element x [expr {$x + [dict get $element w] / 2.0}]
        } else {
            dict set element x [expr {$x + $width / 2.0}]
        }
        dict set element left $x
        set x [expr {$x + $width}]
        dict set element right $x
        lappend placed $element
        set previous $element
    }
    return [list $placed [expr {$x - $gap_after_group}]]
}

# Stubs of a placed element: {x net depth}, depth measured from the row's
# front edge into the row (negative beyond it, toward the channel)
proc bias::stubs {element} {
    set stubs {}
    set x [dict get $element x]
    switch [dict get $element kind] {
        mos {
            set nf [dict get $element nf]
            set l [dict get $element l]
            set pitch [expr {$l + 0.29}]
            for {set j 0} {$j <= $nf} {incr j} {
                set net [dict get $element [expr {$j % 2 ? "drain" : "source"}]]
                lappend stubs [list [expr {$x + ($j - $nf / 2.0) * $pitch}] $net 0.1]
            }
            foreach pad [gate_pads $element] {
                lappend stubs [list $pad [dict get $element gate] [expr {-[dict get $element gate_offset]}]]
            }
        }
        tap {
            lappend stubs [list $x [dict get $element net] 0.5]
        }
        res {
            lappend stubs {*}[res_terminals $element]
        }
    }
    return $stubs
}

proc bias::gate_pads {element} {
    set x [dict get $element x]
    set nf [dict get $element nf]
    set pitch [expr {[dict get $element l] + 0.29}]
    if {[dict get $element end_pad]} {
        # short gates leave no room between the stripes
        return [list [expr {$x + $nf * $pitch / 2.0 + 0.45}]]
    }
    set finger [expr {($nf - 1) / 2}]
    return [list [expr {$x + ($finger + 0.5 - $nf / 2.0) * $pitch}]]
}

# Bars of a resistor, its length and the depths of its cell's centre and of its heads
proc bias::res_geometry {element} {
    set x [dict get $element x]
    set bars [dict get $element bars]
    set pitch [dict get $element pitch]
    set segment [dict get $element segment]
    set xs {}
    for {set i 0} {$i < $bars} {incr i} {
        lappend xs [expr {$x + ($i - ($bars - 1) / 2.0) * $pitch}]
    }
    if {[dict get $element res_kind] eq "nd"} {
        set length [expr {$segment + 1.03}]
        set head 0.3
    } else {
        set length [expr {$segment + 4.16}]
        set head 1.0
    }
    set centre [expr {0.1 + $length / 2.0}]
    set far [expr {0.1 + $length - $head}]
    return [dict create xs $xs length [expr {$length + 0.1}] centre $centre near $head far $far]
}

proc bias::res_terminals {element} {
    variable resistors
    set geometry [res_geometry $element]
    set xs [dict get $geometry xs]
    set index [lsearch -exact $resistors [dict get $element name]]
    lassign [lrange $resistors [expr {$index + 2}] [expr {$index + 3}]] first last
    set near [dict get $geometry near]
    if {[dict get $element bars] == 1} {
        set x [lindex $xs 0]
        return [list [list $x $first $near] [list [expr {$x + [dict get $element w] / 2.0 + 0.5}] $last [dict get $geometry far]]]
    }
    return [list [list [lindex $xs 0] $first $near] [list [lindex $xs end] $last $near]]
}

# Depth of an element below the front edge
proc bias::element_depth {element} {
    switch [dict get $element kind] {
        mos {return [dict get $element w]}
        res {return [dict get [res_geometry $element] length]}
        tap {return 0}
    }
}

# Left-edge packing of intervals {key lo hi} on tracks from first up, each
# waiting for the keys in its entry of before; returns a dict key -> track
proc bias::pack {intervals first {before {}}} {
    set track [dict create]
    set index $first
    while {[dict size $track] < [llength $intervals]} {
        set ready {}
        foreach interval $intervals {
            set key [lindex $interval 0]
            if {[dict exists $track $key]} continue
            set waiting 0
            if {[dict exists $before $key]} {
                foreach other [dict get $before $key] {
                    if {![dict exists $track $other] || [dict get $track $other] >= $index} {
                        set waiting 1
                    }
                }
            }
            if {!$waiting} {
                lappend ready $interval
            }
        }
        if {[llength $ready] == 0} {
            return {}
        }
        set end -1e9
        foreach candidate [lsort -real -index 1 $ready] {
            lassign $candidate key lo hi
            if {$lo > $end + 0.6} {
                dict set track $key $index
                set end $hi
            }
        }
        incr index
    }
    return $track
}

proc bias::span {stubs net reach} {
    set xs [lmap stub $stubs {expr {[lindex $stub 1] eq $net ? [lindex $stub 0] : [continue]}}]
    lappend xs {*}$reach
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Where the stubs {x net} of two nets from opposite sides of a channel meet,
# the lower row's net must take the lower track: returns net -> nets below it
proc bias::order {below above} {
    set before [dict create]
    foreach low $below {
        lassign $low xl netl
        foreach high $above {
            lassign $high xh neth
            if {$netl ne $neth && abs($xl - $xh) < 0.47} {
                dict lappend before $neth $netl
            }
        }
    }
    return $before
}

# Tracks of one channel. Joined: one track a net, ordered as bias::order
# asks. Split: the lower row's nets take the lower tracks and the upper
# row's the upper ones, so a net on both sides has two, which a metal3
# column joins. reach gives the column x that each net's tracks run to.
# Returns the track of each {net side} (side below or above) and its span.
proc bias::channel_tracks {below above reach split} {
    set result [dict create]
    set spans [dict create]
    if {!$split} {
        set nets [lsort -unique [lmap stub [concat $below $above] {lindex $stub 1}]]
        set intervals {}
        foreach net $nets {
            set extra [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
            lappend intervals [list $net {*}[span [concat $below $above] $net $extra]]
        }
        set track [pack $intervals 0 [order $below $above]]
        foreach interval $intervals {
            lassign $interval net lo hi
            foreach side {below above} {
                dict set result [list $net $side] [dict get $track $net]
                dict set spans [list $net $side] [list $lo $hi]
            }
        }
        return [list $result $spans]
    }
    set first 0
    foreach side {below above} stubs [list $below $above] {
        set intervals {}
        foreach net [lsort -unique [lmap stub $stubs {lindex $stub 1}]] {
            set extra [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
            set interval [span $stubs $net $extra]
            lappend intervals [list [list $net $side] {*}$interval]
            dict set spans [list $net $side] $interval
        }
        set track [pack $intervals $first]
        dict for {key index} $track {
            dict set result $key $index
        }
        set first [expr {[tcl::mathfunc::max {*}[dict values $track]] + 1}]
    }
    return [list $result $spans]
}

# Metal3 columns on a grid of pitch 1 um from x0: each request {key pref lo hi}
# takes the free slot nearest pref among columns whose channel ranges
# lo..hi overlap; longer ranges choose first. Returns key -> x.
proc bias::allocate {requests x0 x1} {
    variable column_pitch
    set taken {}
    set result [dict create]
    set slots [expr {int(($x1 - $x0) / $column_pitch)}]
    foreach request [lsort -integer -decreasing -command {apply {{a b} {
            expr {([lindex $a 3] - [lindex $a 2]) - ([lindex $b 3] - [lindex $b 2])}}}} $requests] {
        lassign $request key pref lo hi
        set best {}
        for {set slot 0} {$slot <= $slots} {incr slot} {
            set free 1
            foreach used $taken {
                lassign $used other_slot other_lo other_hi
                if {$other_slot == $slot && $other_lo <= $hi && $lo <= $other_hi} {
                    set free 0
                    break
                }
            }
            if {!$free} continue
            set x [expr {$x0 + $slot * $column_pitch}]
            if {$best eq "" || abs($x - $pref) < abs([lindex $best 1] - $pref)} {
                set best [list $slot $x]
            }
        }
        if {$best eq ""} {
            error "vhf_bias: no free column for $key"
        }
        lappend taken [list [lindex $best 0] $lo $hi]
        dict set result $key [lindex $best 1]
    }
    return $result
}

proc bias::median {values} {
    set values [lsort -real $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

# Drawing primitives

# horizontal or vertical tap strip of width 0.41 along the centre line
proc bias::tap_line {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        set diffusion psubdiff
        set contact psubdiffcont
    } else {
        set diffusion nsubdiff
        set contact nsubdiffcont
    }
    set vertical [expr {abs($x2 - $x1) < abs($y2 - $y1)}]
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    if {$vertical} {
        geo::rect $diffusion [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x1 + 0.205}] [expr {$y2 + 0.205}]
        geo::rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        geo::rect $contact [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2
        geo::rect mcon [expr {$x1 - 0.085}] $y1 [expr {$x1 + 0.085}] $y2
        geo::rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.06}] [expr {$x1 + 0.115}] [expr {$y2 + 0.06}]
    } else {
        geo::rect $diffusion [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y1 + 0.205}]
        geo::rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        geo::rect $contact $x1 [expr {$y1 - 0.085}] $x2 [expr {$y1 + 0.085}]
        geo::rect mcon $x1 [expr {$y1 - 0.085}] $x2 [expr {$y1 + 0.085}]
        geo::rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.115}] [expr {$x2 + 0.06}] [expr {$y1 + 0.115}]
    }
}

proc bias::column {x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    geo::rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# metal1 from y_from to a track at y_track, ending in a via
proc bias::stub {x y_from y_track} {
    set end [expr {$y_track < $y_from ? $y_track - 0.16 : $y_track + 0.16}]
    column $x $y_from $end
    geo::via1 $x $y_track
}

proc bias::draw_mos {element y_front dir} {
    set model [dict get $element model]
    set nf [dict get $element nf]
    set w [dict get $element w]
    set l [dict get $element l]
    set x [dict get $element x]
    set def [cell $model w $w l $l nf $nf guard 0 topc 0 botc 1 viagate 0 full_metal 1]
    set off [dict get $element off]
    if {$dir < 0} {
        place $def $x [expr {$y_front + $w / 2.0 - $off}] 0
    } else {
        place $def $x [expr {$y_front - $w / 2.0 + $off}] 180
    }
    # gate contacts joined in local interconnect, with metal1 pads on it
    set pitch [expr {$l + 0.29}]
    set y_gate [expr {$y_front + $dir * [dict get $element gate_offset]}]
    set x1 [expr {$x - $nf * $pitch / 2.0 + 0.145}]
    set x2 [expr {$x + $nf * $pitch / 2.0 - 0.145}]
    set pads [gate_pads $element]
    foreach pad $pads {
        set x1 [expr {min($x1, $pad - 0.085)}]
        set x2 [expr {max($x2, $pad + 0.085)}]
        geo::square mcon $pad $y_gate 0.085 0.085
        geo::square metal1 $pad $y_gate 0.115 0.145
    }
    geo::rect locali $x1 [expr {$y_gate - 0.085}] $x2 [expr {$y_gate + 0.085}]
}

proc bias::draw_res {element y_front dir} {
    set geometry [res_geometry $element]
    set xs [dict get $geometry xs]
    set bars [dict get $element bars]
    set width [dict get $element w]
    set segment [dict get $element segment]
    switch [dict get $element res_kind] {
        nd {set def [cell res_generic_nd w $width l $segment nx $bars guard 0]}
        0p35 {set def [cell res_high_po_0p35 w $width l $segment nx $bars guard 0]}
        1p41 {set def [cell res_high_po_1p41 w $width l $segment nx $bars guard 0]}
    }
    place $def [dict get $element x] [expr {$y_front - $dir * [dict get $geometry centre]}]
    set half [expr {[dict get $element res_kind] eq "nd" ? $width / 2.0 : 0.125}]
    set link [expr {[dict get $element res_kind] eq "nd" ? 0.15 : 0.25}]
    # series links, alternately at the far and the near heads
    for {set i 0} {$i < $bars - 1} {incr i} {
        set depth [dict get $geometry [expr {$i % 2 ? "near" : "far"}]]
        set y [expr {$y_front - $dir * $depth}]
        geo::rect metal1 [expr {[lindex $xs $i] - $half}] [expr {$y - $link}] \
            [expr {[lindex $xs [expr {$i + 1}]] + $half}] [expr {$y + $link}]
    }
    if {$bars == 1} {
        # far head back to the channel beside the bar
        set x [lindex $xs 0]
        set y [expr {$y_front - $dir * [dict get $geometry far]}]
        geo::rect metal1 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + $width / 2.0 + 0.615}] [expr {$y + 0.25}]
    }
}

proc vhf_bias {} {
    variable ::bias::track_pitch
    variable ::bias::column_pitch
    variable ::bias::front_clearance

    # Placement along each row
    set drawn [dict create]
    set rows {}
    set right_edge 0
    foreach row [bias::rows] {
        lassign $row name dir channel groups
        lassign [bias::place_row [bias::elements $groups drawn] 1.0] elements right
        set right_edge [expr {max($right_edge, $right)}]
        set depth 0
        set stubs {}
        foreach element $elements {
            set depth [expr {max($depth, [bias::element_depth $element])}]
            lappend stubs {*}[bias::stubs $element]
        }
        set kinds [lsort -unique [lmap group $groups {lindex $group 0}]]
        lappend rows [dict create name $name dir $dir channel $channel elements $elements \
            depth $depth stubs $stubs right $right kinds $kinds]
    }

    # every device drawn at its schematic width, resistors at their length
    foreach {name model total l drain gate source} $bias::devices {
        if {![dict exists $drawn $name] || abs([dict get $drawn $name] - $total) > 1e-6} {
            error "vhf_bias: $name drawn with W [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}], schematic $total"
        }
    }
    foreach {name length first last} $bias::resistors {
        if {![dict exists $drawn $name] || abs([dict get $drawn $name] - $length) > 1e-6} {
            error "vhf_bias: $name drawn with L [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}], schematic $length"
        }
    }

    # Channels in order from the bottom, the stubs of each side, and each
    # net's channels
    set channel_list {}
    set below [dict create]
    set above [dict create]
    set net_channels [dict create]
    foreach row $rows {
        set channel [dict get $row channel]
        if {$channel ni $channel_list} {
            lappend channel_list $channel
            dict set below $channel {}
            dict set above $channel {}
        }
        set index [lsearch $channel_list $channel]
        foreach stub [dict get $row stubs] {
            lassign $stub x net
            dict lappend [expr {[dict get $row dir] > 0 ? "below" : "above"}] $channel [list $x $net]
            dict set net_channels $net $index 1
        }
    }

    # A channel whose two sides would cross in a cycle gives each side its own tracks
    set split [dict create]
    foreach channel $channel_list {
        set order [bias::order [dict get $below $channel] [dict get $above $channel]]
        set nets [lsort -unique [lmap stub [concat [dict get $below $channel] [dict get $above $channel]] {lindex $stub 1}]]
        set trial [bias::pack [lmap net $nets {list $net 0 0}] 0 $order]
        dict set split $channel [expr {[dict size $trial] == 0}]
    }

    # Metal3 columns: the MIM nets on a spine of their own right of the rows,
    # vss right of the MIMs, any other net of several channels on a column
    # near its stubs, and a net on both sides of a split channel on a short
    # one there
    set mim_nets [lmap {name side net} $bias::mims {set net}]
    set column_x [dict create]
    set x [expr {$right_edge + 2.0}]
    foreach net [lsort -unique $mim_nets] {
        dict set column_x [list $net all] $x
        set x [expr {$x + $column_pitch}]
    }
    set spine_right [expr {$x - $column_pitch + 0.25}]
    set largest [tcl::mathfunc::max {*}[lmap {name side net} $bias::mims {set side}]]
    # MIM cells right-aligned; capm keeps 1.34 um from other metal3
    set mim_x [expr {$spine_right + 1.8 + $largest / 2.0 + 0.93}]
    set vss_x [expr {$mim_x + $largest / 2.0 + 0.93 + 1.8 + 0.5}]
    dict set column_x {vss all} $vss_x

    set requests {}
    dict for {net indices} $net_channels {
        if {$net in $mim_nets || $net eq "vss"} continue
        set indices [lsort -integer [dict keys $indices]]
        set xs {}
        foreach channel $channel_list {
            foreach stub [concat [dict get $below $channel] [dict get $above $channel]] {
                if {[lindex $stub 1] eq $net} {
                    lappend xs [lindex $stub 0]
                }
            }
        }
        if {[llength $indices] > 1} {
            lappend requests [list [list $net all] [bias::median $xs] [lindex $indices 0] [lindex $indices end]]
            continue
        }
        set channel [lindex $channel_list [lindex $indices 0]]
        set lower [lmap stub [dict get $below $channel] {lindex $stub 1}]
        set upper [lmap stub [dict get $above $channel] {lindex $stub 1}]
        if {[dict get $split $channel] && $net in $lower && $net in $upper} {
            lappend requests [list [list $net $channel] [bias::median $xs] [lindex $indices 0] [lindex $indices 0]]
        }
    }
    set column_x [dict merge $column_x [bias::allocate $requests 1.0 $right_edge]]

    # Tracks of each channel, each net's reaching its columns there
    set tracks [dict create]
    set track_count [dict create]
    set channel_span [dict create]
    foreach channel $channel_list {
        set index [lsearch $channel_list $channel]
        set reach [dict create]
        dict for {key x} $column_x {
            lassign $key net scope
            if {$scope eq $channel || ($scope eq "all" && [dict exists $net_channels $net $index])} {
                dict lappend reach $net $x
            }
        }
        lassign [bias::channel_tracks [dict get $below $channel] [dict get $above $channel] $reach \
            [dict get $split $channel]] assigned spans
        dict set tracks $channel $assigned
        dict set track_count $channel [expr {[tcl::mathfunc::max {*}[dict values $assigned]] + 1}]
        dict set channel_span $channel $spans
    }

    # Heights, bottom up: a row's back edge, its front, the channel
    set y 0.0
    set placed {}
    set track_y [dict create]
    foreach row $rows next [lrange $rows 1 end] {
        set depth [dict get $row depth]
        set channel [dict get $row channel]
        set n [dict get $track_count $channel]
        if {[dict get $row dir] > 0} {
            set front [expr {$y + $depth + 1.5}]
            set base [expr {$front + $front_clearance}]
            dict for {key index} [dict get $tracks $channel] {
                dict set track_y $channel $key [expr {$base + $index * $track_pitch}]
            }
            set y [expr {$base + ($n - 1) * $track_pitch + $front_clearance}]
        } else {
            set front $y
            set y [expr {$front + $depth + 1.5}]
        }
        dict set row front $front
        lappend placed $row
        # rows back to back share their taps and well; other kinds keep apart
        if {$next ne "" && [dict get $row dir] < 0 && [dict get $row kinds] ne [dict get $next kinds]} {
            set y [expr {$y + 2.0}]
        }
    }
    set rows $placed

    # MIMs stacked from the bottom, right edges aligned
    set mim_y [dict create]
    set y 1.0
    foreach {name side net} $bias::mims {
        set centre [expr {$y + $side / 2.0 + 0.2}]
        dict set mim_y $name [list [expr {$mim_x + ($largest - $side) / 2.0}] $centre $side $net]
        set y [expr {$centre + $side / 2.0 + 0.2 + 2.0}]
    }

    cellname create vhf_bias
    load vhf_bias

    # Rows
    set landings [dict create]
    foreach row $rows {
        set dir [dict get $row dir]
        set front [dict get $row front]
        set depth [dict get $row depth]
        set channel [dict get $row channel]
        set back [expr {$front - $dir * ($depth + 0.8)}]
        set groups {}
        foreach element [dict get $row elements] {
            switch [dict get $element kind] {
                mos {bias::draw_mos $element $front $dir}
                res {bias::draw_res $element $front $dir}
                tap {
                    set x [dict get $element x]
                    bias::tap_line [dict get $element type] $x [expr {$front - $dir * 0.5}] $x $back
                }
            }
            if {[dict get $element kind] eq "tap"} {
                set key [list [dict get $element type] [dict get $element net]]
                dict lappend groups $key [dict get $element x]
            }
        }
        # back strips over each tapped group, and the nwell of a p group
        dict for {key xs} $groups {
            lassign $key type net
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            bias::tap_line $type $x1 $back $x2 $back
            if {$type eq "p"} {
                set y1 [expr {$front + $dir * 0.7}]
                set y2 [expr {$back - $dir * 0.7}]
                geo::rect nwell [expr {$x1 - 0.7}] [expr {min($y1, $y2)}] [expr {$x2 + 0.7}] [expr {max($y1, $y2)}]
            }
        }
        foreach stub [dict get $row stubs] {
            lassign $stub x net depth
            set side [expr {$dir > 0 ? "below" : "above"}]
            set y [dict get $track_y $channel [list $net $side]]
            bias::stub $x [expr {$front - $dir * $depth}] $y
            dict lappend landings $y $x
        }
    }

    # landings of one net closer than metal1 spacing allows, joined
    dict for {y xs} $landings {
        set xs [lsort -real $xs]
        foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
            if {$x2 - $x1 < 0.5} {
                geo::rect metal1 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
            }
        }
    }

    # Channel tracks in metal2
    dict for {channel keys} $track_y {
        dict for {key y} $keys {
            lassign [dict get $channel_span $channel $key] lo hi
            geo::rect metal2 [expr {$lo - 0.16}] [expr {$y - 0.16}] [expr {$hi + 0.16}] [expr {$y + 0.16}]
        }
    }

    # MIMs: top plate on metal4 to its net's column, bottom plate to the vss column
    set plate_y [dict create]
    foreach {name side net} $bias::mims {
        lassign [dict get $mim_y $name] cx cy
        bias::place [bias::cell cap_mim_m3_1 w $side l $side] $cx $cy
        set plate_left [expr {$cx - $side / 2.0 - 0.535}]
        set column [dict get $column_x [list $net all]]
        geo::rect metal4 [expr {$column - 0.3}] [expr {$cy - 0.5}] [expr {$plate_left + 1.0}] [expr {$cy + 0.5}]
        geo::via3 $column $cy
        geo::rect metal4 [expr {$cx + $side / 2.0 + 0.43}] [expr {$cy - 0.5}] [expr {$vss_x + 0.3}] [expr {$cy + 0.5}]
        geo::via3 $vss_x $cy
        dict lappend plate_y $net $cy
        dict lappend plate_y vss $cy
    }

    # Metal3 columns with a via on each of their tracks
    set column_top [dict create]
    dict for {key x} $column_x {
        lassign $key net scope
        set ys {}
        dict for {channel keys} $track_y {
            if {$scope ne "all" && $scope ne $channel} continue
            dict for {track y} $keys {
                if {[lindex $track 0] eq $net && $y ni $ys} {
                    lappend ys $y
                    geo::via2 $x $y
                }
            }
        }
        if {$scope eq "all" && [dict exists $plate_y $net]} {
            lappend ys {*}[dict get $plate_y $net]
        }
        if {$net eq "vss"} {
            lappend ys 0.5
        }
        set half [expr {$net eq "vss" ? 0.5 : $net eq "vdd" ? 0.3 : 0.25}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        geo::rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        if {$scope eq "all" || ![dict exists $column_top $net]} {
            dict set column_top $net [list $x [expr {$y2 - 0.3}]]
        }
    }

    # ports in the schematic's order, on the top of their column or else at
    # the left end of their track
    set index 1
    foreach net $bias::ports {
        if {[dict exists $column_top $net]} {
            geo::pin $net metal3 {*}[dict get $column_top $net] $index
        } else {
            set found 0
            dict for {channel keys} $track_y {
                dict for {key y} $keys {
                    if {[lindex $key 0] eq $net && !$found} {
                        set lo [lindex [dict get $channel_span $channel $key] 0]
                        geo::pin $net metal2 [expr {$lo + 0.14}] $y $index
                        set found 1
                    }
                }
            }
            if {!$found} {
                error "vhf_bias: port $net has no metal"
            }
        }
        incr index
    }
}

vhf_bias
select top cell
puts "vhf_bias bbox: [box values]"
# no DRC or extraction in this session: once Magic has loaded a CIF style for
# either, it drops the res layers from what it writes and extracts
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
