# Known-answer and failure cases of the measurement package
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

# Signals with known answers

proc bandpass_sweep {f0 q {points_per_decade 200}} {
    set freqs {}
    set mags {}
    for {set i 0} {$i <= 2 * $points_per_decade} {incr i} {
        set f [expr {$f0 / 10.0 * pow(10.0, double($i) / $points_per_decade)}]
        set x [expr {$f / $f0 - $f0 / $f}]
        lappend freqs $f
        lappend mags [expr {2.5 / sqrt(1.0 + $q * $q * $x * $x)}]
    }
    return [list $freqs $mags]
}

proc loop_three_poles {gain pole} {
    set freqs {}
    set re {}
    set im {}
    for {set i 0} {$i <= 600} {incr i} {
        set f [expr {$pole / 100.0 * pow(10.0, $i / 150.0)}]
        set x [expr {$f / $pole}]
        # (1 + jx)^3 = (1 - 3x^2) + j(3x - x^3)
        set a [expr {1.0 - 3.0 * $x * $x}]
        set b [expr {3.0 * $x - $x * $x * $x}]
        set d [expr {$a * $a + $b * $b}]
        lappend freqs $f
        lappend re [expr {$gain * $a / $d}]
        lappend im [expr {-$gain * $b / $d}]
    }
    return [list $freqs $re $im]
}

proc sines {amplitudes frequencies step stop} {
    set times {}
    set values {}
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i * $step <= $stop} {incr i} {
        # uneven steps, as a transient gives
        set t [expr {$i * $step + 0.2 * $step * sin(0.7 * $i)}]
        set v 0.0
        foreach a $amplitudes f $frequencies {
            set v [expr {$v + $a * cos(2.0 * $pi * $f * $t + 0.4)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test bandpass-1 {f0 and Q of a Q = 4 bandpass at 100 MHz} -body {
    set band [vhfmeas::bandpass {*}[bandpass_sweep 100e6 4.0]]
    list [near [dict get $band f0] 100e6 0.1e6] [near [dict get $band q] 4.0 0.01] \
        [near [dict get $band peak_db] [expr {20 * log10(2.5)}] 0.01]
} -result {1 1 1}

test bandpass-2 {f0 and Q of a Q = 3 bandpass at 45 MHz, coarse sweep} -body {
    set band [vhfmeas::bandpass {*}[bandpass_sweep 45e6 3.0 40]]
    list [near [dict get $band f0] 45e6 0.2e6] [near [dict get $band q] 3.0 0.03]
} -result {1 1}

test bandpass-3 {edges come out in order, lower below upper} -body {
    set band [vhfmeas::bandpass {*}[bandpass_sweep 180e6 5.5]]
    expr {[dict get $band low] < 180e6 && [dict get $band high] > 180e6}
} -result 1

test bandpass-4 {a peak at the edge of the sweep fails} -body {
    lassign [bandpass_sweep 100e6 4.0] freqs mags
    vhfmeas::bandpass [lrange $freqs 0 150] [lrange $mags 0 150]
} -returnCodes error -match glob -result {*edge of the sweep*}

test bandpass-5 {a missing -3 dB edge fails} -body {
    lassign [bandpass_sweep 100e6 4.0] freqs mags
    vhfmeas::bandpass [lrange $freqs 190 230] [lrange $mags 190 230]
} -returnCodes error -match glob -result {*-3 dB edge lies outside*}

test rejection-1 {response at 3 f0 of a Q = 4 bandpass} -body {
    # |H(3 f0)| = 1 / sqrt(1 + 16 (3 - 1/3)^2)
    set expected [expr {10.0 * log10(1.0 + 16.0 * pow(3.0 - 1.0 / 3.0, 2))}]
    lassign [bandpass_sweep 100e6 4.0] freqs mags
    near [vhfmeas::rejection_3f0 $freqs $mags] $expected 0.02
} -result 1

test level-1 {level at a frequency outside the sweep fails} -body {
    vhfmeas::level_at {1 2 3} {1 1 1} 4
} -returnCodes error -match glob -result {*outside the sweep*}

test step-1 {largest step, the worst one first} -body {
    format %.3f [vhfmeas::largest_step {106 100 99 98}]
} -result 6.000

test step-2 {largest step, the worst one last} -body {
    format %.3f [vhfmeas::largest_step {100 99 98 92.45283018867924}]
} -result 6.000

test step-3 {a code whose f0 rises counts by its size} -body {
    format %.3f [vhfmeas::largest_step {100 99 104.94}]
} -result 6.000

test tone-1 {amplitudes of three tones over a whole-period window} -body {
    lassign [sines {0.3 0.01 0.02} {99e6 97e6 103e6} 50e-12 2.2e-6] times values
    list [near [vhfmeas::tone $times $values 99e6 1e-6 2e-6] 0.3 1e-4] \
        [near [vhfmeas::tone $times $values 97e6 1e-6 2e-6] 0.01 1e-4] \
        [near [vhfmeas::tone $times $values 103e6 1e-6 2e-6] 0.02 1e-4] \
        [expr {[vhfmeas::tone $times $values 101e6 1e-6 2e-6] < 1e-5}]
} -result {1 1 1 1}

test tone-2 {a window that is not whole periods fails} -body {
    lassign [sines {0.3} {99e6} 50e-12 2.2e-6] times values
    vhfmeas::tone $times $values 99e6 1e-6 1.995e-6
} -returnCodes error -match glob -result {*not a whole number*}

test tone-3 {a window past the record fails} -body {
    lassign [sines {0.3} {99e6} 50e-12 1.5e-6] times values
    vhfmeas::tone $times $values 99e6 1e-6 2e-6
} -returnCodes error -match glob -result {*outside the record*}

test iip3-1 {IIP3 = P_in + IMR3 / 2} -body {
    format %.3f [vhfmeas::iip3 -20 0.1 0.1 0.001 0.001]
} -result 0.000

test iip3-2 {the worse side is taken, worse product low} -body {
    format %.3f [vhfmeas::iip3 -20 0.1 0.1 0.002 0.001]
} -result -3.010

test iip3-3 {the worse side is taken, worse product high} -body {
    format %.3f [vhfmeas::iip3 -20 0.1 0.1 0.001 0.002]
} -result -3.010

test iip3-4 {a zero product fails} -body {
    vhfmeas::iip3 -20 0.1 0.1 0 0.001
} -returnCodes error -match glob -result {*not a positive number*}

test nf-1 {noise figure of a 3 dB stage at 290 K} -body {
    set inoise [expr {sqrt(2.0 * 4.0 * 1.380649e-23 * 290.0 * 100.0)}]
    format %.3f [vhfmeas::noise_figure $inoise 100 290]
} -result 3.010

test nf-2 {source noise at 300 K is taken out before referring to 290 K} -body {
    # added noise 9 times the 290 K source noise: NF = 10 dB
    set k 1.380649e-23
    set inoise [expr {sqrt(4.0 * $k * 300.0 * 100.0 + 9.0 * 4.0 * $k * 290.0 * 100.0)}]
    format %.3f [vhfmeas::noise_figure $inoise 100 300]
} -result 10.000

test nf-3 {noise below the source's own fails} -body {
    vhfmeas::noise_figure 1e-10 100 290
} -returnCodes error -match glob -result {*below the source*}

test margins-1 {three equal poles with a DC loop gain of 4} -body {
    # |T| = 1 at x = sqrt(4^(2/3) - 1); phase -180 at x = sqrt(3), where |T| = 1/2
    set x [expr {sqrt(pow(4.0, 2.0 / 3.0) - 1.0)}]
    set pm [expr {180.0 - 3.0 * atan($x) * 180.0 / acos(-1.0)}]
    set result [vhfmeas::margins {*}[loop_three_poles 4.0 1e6]]
    list [near [dict get $result pm] $pm 0.1] [near [dict get $result gm] 6.0206 0.02] \
        [near [dict get $result fc] [expr {$x * 1e6}] 0.01e6] [dict get $result bound]
} -result {1 1 1 0}

test margins-2 {a loop that never reaches -180 degrees gives a bound} -body {
    lassign [loop_three_poles 4.0 1e6] freqs re im
    set result [vhfmeas::margins [lrange $freqs 0 330] [lrange $re 0 330] [lrange $im 0 330]]
    list [dict get $result bound] [expr {[dict get $result gm] > 0}]
} -result {1 1}

test margins-3 {a loop gain with the wrong sign fails} -body {
    lassign [loop_three_poles 4.0 1e6] freqs re im
    set negated {}
    foreach x $re {lappend negated [expr {-$x}]}
    set flipped {}
    foreach y $im {lappend flipped [expr {-$y}]}
    vhfmeas::margins $freqs $negated $flipped
} -returnCodes error -match glob -result {*not negative feedback*}

test margins-4 {a loop gain below unity at DC fails} -body {
    vhfmeas::margins {*}[loop_three_poles 0.5 1e6]
} -returnCodes error -match glob -result {*below unity*}

test mean-1 {mean of a ramp over a window cut inside samples} -body {
    format %.6f [vhfmeas::mean {0 1 2 3 4} {0 1 2 3 4} 0.5 3.5]
} -result 2.000000

test mean-2 {mean over a window past the record fails} -body {
    vhfmeas::mean {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*outside the record*}

test tian-1 {Tian probe on a driver of gain -A and impedance Zs into a load Zl} -body {
    # true loop gain A Zl / (Zs + Zl); run V gives vy = 1 / (1 + A + Zs/Zl) and
    # vx = vy - 1, run I gives iy = Zs / (Zs + Zl (1 + A))
    set gain {3.0 0.5}
    set ratio {1.0 -0.4}
    set vy [vhfmeas::cdiv {1 0} [vhfmeas::cadd [vhfmeas::cadd {1 0} $gain] $ratio]]
    set vx [vhfmeas::cadd $vy {-1 0}]
    set iy [vhfmeas::cdiv $ratio [vhfmeas::cadd $ratio [vhfmeas::cadd {1 0} $gain]]]
    set expected [vhfmeas::cdiv $gain [vhfmeas::cadd {1 0} $ratio]]
    set result [vhfmeas::tian $vx $vy $iy]
    list [near [lindex $result 0] [lindex $expected 0] 1e-9] [near [lindex $result 1] [lindex $expected 1] 1e-9]
} -result {1 1}

test settling-1 {first-order step settles to 2% in tau ln 50} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 1e-10}]
        lappend times $t
        lappend values [expr {$t < 1e-7 ? 0.0 : 1.0 - exp(-($t - 1e-7) / 1e-7)}]
    }
    near [vhfmeas::settling_time $times $values 1e-7 1.0 0.02] [expr {1e-7 * log(50.0)}] 1e-10
} -result 1

test settling-2 {a signal that ends outside the band fails} -body {
    vhfmeas::settling_time {0 1 2} {0 0.5 0.9} 0 1.0 0.02
} -returnCodes error -match glob -result {*outside*}

test figure-1 {a figure that is not a number stops every figure being printed} -body {
    vhfmeas::figures {q_45 3.9 q_100 nan}
} -returnCodes error -match glob -result {*no numeric value*} -output {}

test figure-2 {good figures print as name = value} -body {
    vhfmeas::figures {q_45 3.9 q_100 4.25}
} -output "q_45 = 3.9\nq_100 = 4.25\n"

test worst-margins-1 {the worse loop first} -body {
    set worse [dict create pm 50.0 gm 12.0 bound 0]
    set better [dict create pm 70.0 gm 18.0 bound 1]
    set result [vhfmeas::worst_margins [list $worse $better]]
    list [dict get $result pm] [dict get $result gm] [dict get $result bound]
} -result {50.0 12.0 1}

test worst-margins-2 {the worse loop last, with phase and gain worst at different codes} -body {
    set first [dict create pm 70.0 gm 11.0 bound 0]
    set second [dict create pm 50.0 gm 18.0 bound 0]
    set result [vhfmeas::worst_margins [list $first $second]]
    list [dict get $result pm] [dict get $result gm] [dict get $result bound]
} -result {50.0 11.0 0}

proc kicked_record {dips taus} {
    # 1 V common mode, a dip of depth d at each step that recovers with time constant tau
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-9}]
        set v 1.0
        foreach start {1e-6 2.5e-6} d $dips tau $taus {
            if {$t >= $start && $t < $start + 1.5e-6} {
                set v [expr {$v - $d * exp(-($t - $start) / $tau)}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test code-steps-1 {deeper and slower step first} -body {
    lassign [kicked_record {0.4 0.1} {100e-9 20e-9}] times values
    set result [vhfmeas::code_steps $times [list $values] {{1e-6 2.5e-6} {2.5e-6 4e-6}} 0.01]
    list [format %.3f [dict get $result low]] [near [dict get $result settle] [expr {100e-9 * log(40.0)}] 2e-9]
} -result {0.600 1}

test code-steps-2 {deeper and slower step last, on the second of two records} -body {
    lassign [kicked_record {0.1 0.4} {20e-9 100e-9}] times values
    lassign [kicked_record {0.05 0.05} {10e-9 10e-9}] times other
    set result [vhfmeas::code_steps $times [list $other $values] {{1e-6 2.5e-6} {2.5e-6 4e-6}} 0.01]
    list [format %.3f [dict get $result low]] [near [dict get $result settle] [expr {100e-9 * log(40.0)}] 2e-9]
} -result {0.600 1}

# Power-down

proc plate_line {times lows} {
    set line {}
    foreach low $lows {
        set values {}
        foreach t $times {
            lappend values [expr {$t >= 1.0 && $t < 2.0 ? $low : 0.5}]
        }
        lappend line $values
    }
    return $line
}

test off-plates-1 {only the off bits count, and only after t_start} -body {
    set times {0 0.5 1 1.5 2 2.5 3}
    set line [plate_line $times {-0.9 -0.1 -0.2 -0.8 -0.3 -0.05 -0.05 -0.05}]
    lset line 6 1 -2.0
    # bits 0 and 3 on
    vhfmeas::off_plates_low 9 $times [list $line] 0.8
} -result -0.3

test off-plates-2 {the lowest plate on the first of two lines} -body {
    set times {0 1 1.5 2 3}
    set first [plate_line $times {-0.1 -0.1 -0.1 -0.1 -0.1 -0.1 -0.1 -0.45}]
    set second [plate_line $times {-0.2 -0.2 -0.2 -0.2 -0.2 -0.2 -0.2 -0.2}]
    vhfmeas::off_plates_low 0 $times [list $first $second] 0
} -result -0.45

test off-plates-3 {the lowest plate on the second of two lines} -body {
    set times {0 1 1.5 2 3}
    set first [plate_line $times {-0.2 -0.2 -0.2 -0.2 -0.2 -0.2 -0.2 -0.2}]
    set second [plate_line $times {-0.1 -0.1 -0.1 -0.1 -0.1 -0.1 -0.1 -0.45}]
    vhfmeas::off_plates_low 0 $times [list $first $second] 0
} -result -0.45

test off-plates-4 {code 255 leaves no bit off and fails} -body {
    set times {0 1 2}
    vhfmeas::off_plates_low 255 $times [list [plate_line $times {0 0 0 0 0 0 0 0}]] 0
} -returnCodes error -match glob -result {*no bit is off*}

test off-plates-5 {a garbled code fails} -body {
    set times {0 1 2}
    vhfmeas::off_plates_low 5x $times [list [plate_line $times {0 0 0 0 0 0 0 0}]] 0
} -returnCodes error -match glob -result {*not 0 to 254*}

test off-plates-6 {a line short of a plate record fails} -body {
    set times {0 1 2}
    vhfmeas::off_plates_low 0 $times [list [plate_line $times {0 0 0 0 0 0 0}]] 0
} -returnCodes error -match glob -result {*7 plate records*}

test off-plates-7 {a cut plate record fails} -body {
    set times {0 1 2}
    set line [plate_line $times {0 0 0 0 0 0 0 0}]
    lset line 4 {0 0}
    vhfmeas::off_plates_low 0 $times [list $line] 0
} -returnCodes error -match glob -result {*bit 4 does not match*}

# a node that starts at start, falls to dip at 2.2 and recovers to 1.0
proc node_record {times start dip} {
    set values {}
    foreach t $times {
        if {$t < 2.0} {
            lappend values $start
        } elseif {$t < 2.2} {
            lappend values [expr {$start + ($dip - $start) * ($t - 2.0) / 0.2}]
        } else {
            lappend values [expr {1.0 + ($dip - 1.0) * exp(-($t - 2.2) / 0.3)}]
        }
    }
    return $values
}

proc time_steps {stop step} {
    set times {}
    for {set i 0} {$i * $step <= $stop + 1e-12} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

test node-low-1 {a node that starts high and dips after the reference is up} -body {
    set times [time_steps 5.0 0.01]
    set reference {}
    foreach t $times {
        lappend reference [expr {$t < 2.0 ? 0.0 : 0.9 * (1.0 - exp(-($t - 2.0) / 0.05))}]
    }
    format %.3f [vhfmeas::node_low_after_reach $times [list [node_record $times 1.8 0.03]] $reference 2.0 0.02]
} -result 0.030

test node-low-2 {a node rising with the reference counts only once it is up} -body {
    set times [time_steps 5.0 0.01]
    set reference {}
    set node {}
    foreach t $times {
        set up [expr {$t < 2.0 ? 0.0 : 1.0 - exp(-($t - 2.0) / 0.2)}]
        lappend reference [expr {0.9 * $up}]
        # rises with the reference, then sags by 0.3 V at 3.5
        lappend node [expr {0.95 * $up - 0.3 * exp(-pow(($t - 3.5) / 0.1, 2))}]
    }
    format %.2f [vhfmeas::node_low_after_reach $times [list $node] $reference 2.0 0.02]
} -result 0.65

test node-low-3 {the deeper dip on the first of two nodes} -body {
    set times [time_steps 5.0 0.01]
    set reference [lrepeat [llength $times] 0.9]
    set records [list [node_record $times 1.8 0.05] [node_record $times 1.8 0.4]]
    format %.3f [vhfmeas::node_low_after_reach $times $records $reference 2.0 0.02]
} -result 0.050

test node-low-4 {the deeper dip on the second of two nodes} -body {
    set times [time_steps 5.0 0.01]
    set reference [lrepeat [llength $times] 0.9]
    set records [list [node_record $times 1.8 0.4] [node_record $times 1.8 0.05]]
    format %.3f [vhfmeas::node_low_after_reach $times $records $reference 2.0 0.02]
} -result 0.050

test node-low-5 {a node that never comes up fails} -body {
    set times [time_steps 5.0 0.01]
    set reference [lrepeat [llength $times] 0.9]
    vhfmeas::node_low_after_reach $times [list [lrepeat [llength $times] 0.3]] $reference 2.0 0.02
} -returnCodes error -match glob -result {*never comes up*}

test node-low-6 {a reference that ends at zero fails} -body {
    set times [time_steps 5.0 0.01]
    set reference [lrepeat [llength $times] 0.0]
    vhfmeas::node_low_after_reach $times [list [node_record $times 1.8 0.05]] $reference 2.0 0.02
} -returnCodes error -match glob -result {*ends at 0*}

test node-low-7 {a cut node record fails} -body {
    set times [time_steps 5.0 0.01]
    set reference [lrepeat [llength $times] 0.9]
    vhfmeas::node_low_after_reach $times [list {1.8 1.8}] $reference 2.0 0.02
} -returnCodes error -match glob -result {*does not match*}

# Input files

set cases [file join [file dirname [file normalize [info script]]] cases]

test read-1 {a missing file fails} -body {
    vhfmeas::read_ac [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test read-2 {an empty file fails} -body {
    vhfmeas::read_ac [file join $cases empty.txt]
} -returnCodes error -match glob -result {*holds no data*}

test read-3 {a garbled line fails} -body {
    vhfmeas::read_ac [file join $cases garbled_ac.txt]
} -returnCodes error -match glob -result {*line 3*}

test read-4 {a NaN fails} -body {
    vhfmeas::read_ac [file join $cases nan_ac.txt]
} -returnCodes error -match glob -result {*line 2*}

test read-5 {frequencies that do not rise fail} -body {
    vhfmeas::read_ac [file join $cases unsorted_ac.txt]
} -returnCodes error -match glob -result {*not strictly rising*}

test read-6 {appended sweeps split where the frequency falls back} -body {
    set sweeps [vhfmeas::read_ac_sweeps [file join $cases two_sweeps_ac.txt]]
    list [llength $sweeps] [lindex $sweeps 1 0] [format %.3f [lindex $sweeps 1 1 1]]
} -result {2 {1e6 2e6 3e6} 0.500}

test read-7 {a cut-off last sweep fails} -body {
    vhfmeas::read_ac_sweeps [file join $cases cut_sweeps_ac.txt]
} -returnCodes error -match glob -result {*unequal length*}

# Common-mode loop probes

set netlists [file join $cases netlists]

test probe-1 {the schematic's vhf_gm instances take the probe nets} -body {
    lassign [vhfmeas::probe_cmfb [vhfmeas::read_netlist [file join $netlists hierarchical.spice]]] lines break
    list $break [lindex $lines 2 9] [lindex $lines 3 9] [lindex $lines 4 5] \
        [lsearch -inline $lines vtian_a*] [lsearch -inline $lines itian_b*] [lindex $lines 6]
} -result {{a vpca b vpcb} vpca_probe vpcb_probe vpca {vtian_a vpca_probe vpca dc 0 ac 0} {itian_b 0 vpcb dc 0 ac 0} {XR1 bn rq vss sky130_fd_pr__res_high_po W=1.41 L=9.4  mult=1 m=1}}

test probe-2 {an extraction's loads move, in either channel order, and the diodes stay} -body {
    lassign [vhfmeas::probe_cmfb [vhfmeas::read_netlist [file join $netlists flat.spice]]] lines break
    list [dict get $break a] [dict get $break b] [lmap i {2 3 4 5 6 7 8} {lindex $lines $i 2}]
} -result {vpca vpcb {vpcb_probe vpcb_probe vpca_probe vpca_probe vpca vpcb vpb}}

test probe-3 {a gate net that drives both nodes fails} -body {
    vhfmeas::probe_cmfb [vhfmeas::read_netlist [file join $netlists crossed.spice]]
} -returnCodes error -match glob -result {*vpca drives the loads of both node b and node a*}

test probe-4 {a netlist with one loop fails} -body {
    vhfmeas::probe_cmfb [vhfmeas::read_netlist [file join $netlists one_loop.spice]]
} -returnCodes error -match glob -result {*found loops for nodes a, expected a and b*}

test probe-5 {a netlist without vhf_gyrator fails} -body {
    vhfmeas::probe_cmfb [vhfmeas::read_netlist [file join $cases empty.txt]]
} -returnCodes error -match glob -result {*no vhf_gyrator*}

test probe-6 {a missing netlist fails} -body {
    vhfmeas::read_netlist [file join $netlists nothing.spice]
} -returnCodes error -match glob -result {*cannot read*}

# Subcircuits from xschem netlists

test subckt-1 {the top cell becomes a subcircuit, continuations joined, .end dropped} -body {
    vhfmeas::xschem_subckt [file join $netlists xschem_top.spice] divider
} -result {{** sch_path: /cases/divider.sch} {.subckt divider top mid bot} {*.iopin top} {*.iopin bot} {R1 top mid 1k  m=1} {xload mid bot half} .ends {} {.subckt half a b} {R2 a b 2k} .ends {} {}}

test subckt-2 {the written file holds the same lines} -setup {
    set folder [makeDirectory subckt_written]
} -body {
    set target [vhfmeas::write_xschem_subckt [file join $netlists xschem_top.spice] divider $folder]
    list [file tail $target] [expr {[lrange [vhfmeas::read_netlist $target] 0 end-1] eq
        [vhfmeas::xschem_subckt [file join $netlists xschem_top.spice] divider]}]
} -cleanup {
    removeDirectory subckt_written
} -result {divider.spice 1}

test subckt-3 {a cell the netlist does not hold fails} -body {
    vhfmeas::xschem_subckt [file join $netlists xschem_top.spice] vhf_bias
} -returnCodes error -match glob -result {*no vhf_bias subcircuit in*}

test subckt-4 {a missing netlist fails} -body {
    vhfmeas::xschem_subckt [file join $netlists nothing.spice] vhf_bias
} -returnCodes error -match glob -result {*cannot read*}

# Simulator runs

test ngspice-1 {a good deck runs in its own folder} -setup {
    set folder [makeDirectory ngspice_good]
    file copy -force [file join $cases decks divider.sp] $folder
} -body {
    vhfmeas::run_ngspice [file join $folder divider.sp] [file join $folder divider.log]
    format %.3f [lindex [vhfmeas::read_table [file join $folder divider.txt] 1] 0 0]
} -result 0.500

test ngspice-2 {an error line in the log fails} -setup {
    set folder [makeDirectory ngspice_bad]
    file copy -force [file join $cases decks bad_node.sp] $folder
} -body {
    vhfmeas::run_ngspice [file join $folder bad_node.sp] [file join $folder bad_node.log]
} -returnCodes error -match glob -result {*ngspice reported*}

test ngspice-3 {a missing deck fails} -body {
    vhfmeas::run_ngspice [file join $cases decks nothing.sp] [file join [temporaryDirectory] nothing.log]
} -returnCodes error -match glob -result {*cannot read the deck*}

# Tian files as the loop benches write them: voltage_NODE_TAG.txt (f, vx, f, vy) and
# current_NODE_TAG.txt (f, iy), for a driver of gain -A into Zs/Zl = ratio
proc tian_files {folder node tag gain ratio freqs {shift 0}} {
    set vy [vhfmeas::cdiv {1 0} [vhfmeas::cadd [vhfmeas::cadd {1 0} $gain] $ratio]]
    set vx [vhfmeas::cadd $vy {-1 0}]
    set iy [vhfmeas::cdiv $ratio [vhfmeas::cadd $ratio [vhfmeas::cadd {1 0} $gain]]]
    set voltage [open [file join $folder voltage_${node}_$tag.txt] w]
    set current [open [file join $folder current_${node}_$tag.txt] w]
    foreach f $freqs {
        puts $voltage "$f [join $vx] $f [join $vy]"
        puts $current "[expr {$f + $shift}] [join $iy]"
    }
    close $voltage
    close $current
}

test tian-loop-1 {the loop gain comes back from the bench's files} -setup {
    set folder [makeDirectory tian_known]
    tian_files $folder a 0 {3.0 0.5} {1.0 -0.4} {1e3 1e4 1e5}
} -body {
    lassign [vhfmeas::tian_loop $folder a 0] freqs re im
    set expected [vhfmeas::cdiv {3.0 0.5} {2.0 -0.4}]
    list $freqs [near [lindex $re 2] [lindex $expected 0] 1e-9] [near [lindex $im 2] [lindex $expected 1] 1e-9]
} -result {{1e3 1e4 1e5} 1 1}

test tian-loop-2 {sweeps on different frequencies fail} -setup {
    set folder [makeDirectory tian_shifted]
    tian_files $folder b 255 {3.0 0.5} {1.0 -0.4} {1e3 1e4 1e5} 1.0
} -body {
    vhfmeas::tian_loop $folder b 255
} -returnCodes error -match glob -result {*different frequencies*}

test tian-loop-3 {a missing current file fails} -setup {
    set folder [makeDirectory tian_missing]
    tian_files $folder a 0 {3.0 0.5} {1.0 -0.4} {1e3 1e4 1e5}
    file delete [file join $folder current_a_0.txt]
} -body {
    vhfmeas::tian_loop $folder a 0
} -returnCodes error -match glob -result {*cannot read*}

# Characterisation for the model

test admittance-1 {a known two-port comes back from its impedance columns} -body {
    # y = [[2+1j, -3], [4, 0.5+2j]]; z is its inverse
    set det [vhfmeas::cadd [vhfmeas::cmul {2 1} {0.5 2}] {12 0}]
    set za [list [vhfmeas::cdiv {0.5 2} $det] [vhfmeas::cdiv {-4 0} $det]]
    set zb [list [vhfmeas::cdiv {3 0} $det] [vhfmeas::cdiv {2 1} $det]]
    set y [vhfmeas::admittance $za $zb]
    set result {}
    foreach key {yaa yab yba ybb} expected {{2 1} {-3 0} {4 0} {0.5 2}} {
        lappend result [near [lindex [dict get $y $key] 0] [lindex $expected 0] 1e-12] \
            [near [lindex [dict get $y $key] 1] [lindex $expected 1] 1e-12]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test odd-fit-1 {g and k of a cubic with a fifth-order bend, either sign} -body {
    set result {}
    foreach k {-7e-5 7e-5} {
        set xs {}
        set ys {}
        for {set i -8} {$i <= 8} {incr i} {
            set x [expr {0.05 * $i}]
            lappend xs $x
            lappend ys [expr {2e-3 * $x + $k * $x ** 3 - 1e-4 * $x ** 5}]
        }
        lassign [vhfmeas::odd_fit $xs $ys 0.4] g fitted
        lappend result [near $g 2e-3 1e-12] [near $fitted $k 1e-10]
    }
    set result
} -result {1 1 1 1}

test odd-fit-2 {too few points within the limit fail} -body {
    vhfmeas::odd_fit {-0.5 0 0.5} {-1 0 1} 0.4
} -returnCodes error -match glob -result {*at least five points*}

test quadratic-fit-1 {a + b f^2 over VHF frequencies} -body {
    set freqs {20e6 60e6 100e6 140e6 180e6}
    set values {}
    foreach f $freqs {
        lappend values [expr {7e-5 + 2e-21 * $f * $f}]
    }
    lassign [vhfmeas::quadratic_fit $freqs $values] a b
    list [near $a 7e-5 1e-12] [near $b 2e-21 1e-27]
} -result {1 1}

test quadratic-fit-2 {one point cannot fit two terms} -body {
    vhfmeas::quadratic_fit {1e8} {1e-4}
} -returnCodes error -match glob -result {*at least 2 points*}

test phasor-1 {phasor of a shifted cosine} -body {
    lassign [sines {0.3} {20e6} 0.1e-9 300e-9] times values
    lassign [vhfmeas::phasor $times $values 20e6 50e-9 300e-9] re im
    list [near $re [expr {0.3 * cos(0.4)}] 1e-4] [near $im [expr {0.3 * sin(0.4)}] 1e-4]
} -result {1 1}

test cubic-two-tone-1 {k of a cubic transconductor from its two-tone products, either sign} -body {
    set result {}
    foreach k {-4e-4 4e-4 -8e-4} {
        set times {}
        set vin {}
        set current {}
        set pi [expr {acos(-1.0)}]
        for {set i 0} {$i <= 3000} {incr i} {
            set t [expr {$i * 0.1e-9}]
            set v [expr {0.2 * sin(2 * $pi * 20e6 * $t) + 0.2 * sin(2 * $pi * 24e6 * $t)}]
            lappend times $t
            lappend vin $v
            lappend current [expr {2.3e-3 * $v + $k * $v ** 3}]
        }
        set v1 [vhfmeas::phasor $times $vin 20e6 50e-9 300e-9]
        set v2 [vhfmeas::phasor $times $vin 24e6 50e-9 300e-9]
        set low [vhfmeas::phasor $times $current 16e6 50e-9 300e-9]
        set high [vhfmeas::phasor $times $current 28e6 50e-9 300e-9]
        lappend result [near [vhfmeas::cubic_two_tone $v1 $v2 $low $high] $k 1e-6]
    }
    set result
} -result {1 1 1}

test cubic-two-tone-2 {the larger of two unequal sides is taken, in both orders} -body {
    # sides of k = -2e-4 and -6e-4 from unit tones
    list [near [vhfmeas::cubic_two_tone {1 0} {1 0} {-1.5e-4 0} {-4.5e-4 0}] -6e-4 1e-12] \
        [near [vhfmeas::cubic_two_tone {1 0} {1 0} {-4.5e-4 0} {-1.5e-4 0}] -6e-4 1e-12]
} -result {1 1}

test cubic-two-tone-3 {a zero input tone fails} -body {
    vhfmeas::cubic_two_tone {0 0} {1 0} {1e-5 0} {1e-5 0}
} -returnCodes error -match glob -result {*complex zero*}

test code-lines-1 {code 5 drives bits 0 and 2 high, the rest low} -body {
    vhfmeas::code_lines 5 1.8
} -result {{alter vb0 dc = 1.8} {alter vb1 dc = 0} {alter vb2 dc = 1.8} {alter vb3 dc = 0} {alter vb4 dc = 0} {alter vb5 dc = 0} {alter vb6 dc = 0} {alter vb7 dc = 0}}

test code-lines-2 {a code past 255 fails} -body {
    vhfmeas::code_lines 256 1.8
} -returnCodes error -match glob -result {*not 0 to 255*}

test window-1 {the samples from t0 up to but not including t1} -body {
    vhfmeas::window {0 1 2 3 4 5} {{10 11 12 13 14 15} {20 21 22 23 24 25}} 1 4
} -result {{1 2 3} {11 12 13} {21 22 23}}

test window-2 {edges between samples keep the samples inside} -body {
    vhfmeas::window {0 1 2 3 4 5} {{10 11 12 13 14 15}} 0.5 4.5
} -result {{1 2 3 4} {11 12 13 14}}

test window-3 {a window with t1 before t0 fails} -body {
    vhfmeas::window {0 1 2 3} {{0 1 2 3}} 3 1
} -returnCodes error -match glob -result {*is empty*}

test window-4 {a window past the record fails} -body {
    vhfmeas::window {0 1 2 3} {{0 1 2 3}} 5 6
} -returnCodes error -match glob -result {*fewer than two samples*}

test window-5 {a record shorter than the times fails} -body {
    vhfmeas::window {0 1 2 3} {{0 1 2}} 0 3
} -returnCodes error -match glob -result {*does not match*}

# A tone at 100 MHz whose amplitude steps from low to high at t_step, sampled every 0.2 ns
proc stepped_tone {low high t_step stop} {
    set times {}
    set values {}
    for {set i 0} {$i * 0.2e-9 <= $stop} {incr i} {
        set t [expr {$i * 0.2e-9}]
        lappend times $t
        lappend values [expr {($t < $t_step ? $low : $high) * sin(2 * acos(-1) * 100e6 * $t)}]
    }
    return [list $times $values]
}

test tone-settling-1 {a tone that steps up at 0.52 us settles at the end of the window holding the step} -body {
    lassign [stepped_tone 0.1 1.0 0.52e-6 1.2e-6] times values
    format %.3f [expr {1e6 * [vhfmeas::tone_settling $times $values 100e6 0.1e-6 1.1e-6 4 1.0]}]
} -result 0.440

test tone-settling-2 {a step of 0.5 dB is within 1 dB and reads as settled at once} -body {
    lassign [stepped_tone 0.944 1.0 0.5e-6 1.2e-6] times values
    vhfmeas::tone_settling $times $values 100e6 0.1e-6 1.1e-6 4 1.0
} -result 0.0

test tone-settling-3 {a step down by half at 0.72 us is caught as well as a step up} -body {
    lassign [stepped_tone 2.0 1.0 0.72e-6 1.2e-6] times values
    format %.3f [expr {1e6 * [vhfmeas::tone_settling $times $values 100e6 0.1e-6 1.1e-6 4 1.0]}]
} -result 0.640

test tone-settling-4 {a span shorter than two windows fails} -body {
    lassign [stepped_tone 1.0 1.0 0.5e-6 1.2e-6] times values
    vhfmeas::tone_settling $times $values 100e6 0.1e-6 0.15e-6 4 1.0
} -returnCodes error -match glob -result {*fewer than two windows*}

test tone-settling-5 {a tone that ends at zero fails} -body {
    lassign [stepped_tone 1.0 0.0 0.5e-6 1.2e-6] times values
    vhfmeas::tone_settling $times $values 100e6 0.1e-6 1.1e-6 4 1.0
} -returnCodes error -match glob -result {*no amplitude*}

test last-rise-1 {the later of two rises, interpolated between samples} -body {
    vhfmeas::last_rise {0 1 2 3 4 5 6} {0 1 0 0 0.5 1.5 1.5} 1.0 0 6
} -result 4.5

test last-rise-2 {a rise outside the window is not taken} -body {
    vhfmeas::last_rise {0 1 2 3 4 5 6} {0 1 0 0 0.5 1.5 1.5} 1.0 0 3
} -result 1.0

test last-rise-3 {a falling record has no rise} -body {
    vhfmeas::last_rise {0 1 2} {2 1 0} 1.0 0 3
} -result {}

test last-rise-4 {a record shorter than the times fails} -body {
    vhfmeas::last_rise {0 1 2} {0 1} 0.5 0 3
} -returnCodes error -match glob -result {*matching*}

# Merging parallel fingers of an extracted netlist

test spice-value-1 {scale suffixes, meg before m} -body {
    lmap text {5.6k 0.42u 3meg 2m 1e-3 -4} {format %.4g [vhfmeas::spice_value $text]}
} -result {5600 4.2e-07 3e+06 0.002 0.001 -4}

test spice-value-2 {a word that is no number fails} -body {
    vhfmeas::spice_value 4x
} -returnCodes error -match glob -result {*not a SPICE number*}

test merge-fingers-1 {three fingers, one with drain and source swapped, become one device of three fingers} -body {
    vhfmeas::merge_fingers {
        {.subckt cell d g s b}
        {X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=5 l=0.5}
        {X1 s g d b sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1 ps=4 w=5 l=0.5}
        {X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5}
        {C0 d b 1.5f}
        .ends
    }
} -result {{.subckt cell d g s b} {C0 d b 1.5f} {Xm0 d g s b sky130_fd_pr__nfet_01v8 ad=3 pd=12 as=5 ps=20 w=15 l=0.5 nf=3} .ends}

test merge-fingers-2 {fingers on other gates or of other widths stay apart} -body {
    llength [vhfmeas::merge_fingers {
        {.subckt cell d g h s b}
        {X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5}
        {X1 d h s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5}
        {X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2.5 l=0.5}
        .ends
    }]
} -result 5

test merge-fingers-3 {a garbled parameter fails} -body {
    vhfmeas::merge_fingers {{.subckt cell d g s b} {X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 w=5 l=0.5 junk} .ends}
} -returnCodes error -match glob -result {*no parameter*}

test merge-fingers-4 {a netlist that ends inside a subcircuit fails} -body {
    vhfmeas::merge_fingers {{.subckt cell d g s b} {X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 w=5 l=0.5}}
} -returnCodes error -match glob -result {*ends inside a subcircuit*}

# Plate records of both banks

proc write_plates {folder bank rows} {
    set channel [open [file join $folder plates_$bank.txt] w]
    foreach t $rows {
        set line {}
        for {set k 0} {$k < 16} {incr k} {
            lappend line $t [expr {$k + 100 * ($bank eq "b") + $t}]
        }
        puts $channel [join $line " "]
    }
    close $channel
}

test read-plate-lines-1 {four lines of eight records, bank A's line p first and bank B's line n last} -setup {
    set folder [makeDirectory plates_known]
    write_plates $folder a {0 1}
    write_plates $folder b {0 1}
} -body {
    lassign [vhfmeas::read_plate_lines $folder] times lines
    list $times [llength $lines] [lindex $lines 0 0] [lindex $lines 1 0] [lindex $lines 3 7]
} -cleanup {
    removeDirectory plates_known
} -result {{0 1} 4 {0 1} {8 9} {115 116}}

test read-plate-lines-2 {a missing bank fails} -setup {
    set folder [makeDirectory plates_missing]
    write_plates $folder a {0 1}
} -body {
    vhfmeas::read_plate_lines $folder
} -cleanup {
    removeDirectory plates_missing
} -returnCodes error -match glob -result {*plates_b.txt*}

test signoff-env-1 {a variable that signoff did not set fails, naming the bench} -body {
    vhfmeas::signoff_env bank {NAPVHF_NOT_SET_ANYWHERE}
} -returnCodes error -result {bank: NAPVHF_NOT_SET_ANYWHERE is not set; this bench runs under signoff}

test signoff-env-2 {set variables pass} -body {
    vhfmeas::signoff_env bank {PATH}
} -result {}

cleanupTests
