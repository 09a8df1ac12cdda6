# Measurements for the napvhf benches: AC sweeps, tones, margins and settling
package require Tcl 8.6
package provide vhfmeas 1.0

namespace eval vhfmeas {
    namespace export *
    variable k_boltzmann 1.380649e-23
    variable t_reference 290.0
}

# Input files

# Reads a wrdata table with exactly ncols numeric columns. Any missing, empty or
# malformed input, and any NaN or infinity, is an error naming the file and line.
proc vhfmeas::read_table {path ncols} {
    if {![file readable $path]} {
        error "vhfmeas: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $ncols} {
            error "vhfmeas: $path line $number has [llength $line] columns, expected $ncols"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "vhfmeas: $path line $number: '$value' is not a number"
            }
            if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "vhfmeas: $path line $number holds $value"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "vhfmeas: $path holds no data"
    }
    return $rows
}

# Splits rows into columns: returns a list of ncols lists
proc vhfmeas::columns {rows} {
    set ncols [llength [lindex $rows 0]]
    for {set i 0} {$i < $ncols} {incr i} {
        set column($i) {}
    }
    foreach row $rows {
        for {set i 0} {$i < $ncols} {incr i} {
            lappend column($i) [lindex $row $i]
        }
    }
    set result {}
    for {set i 0} {$i < $ncols} {incr i} {
        lappend result $column($i)
    }
    return $result
}

# Reads a complex AC vector (frequency, real, imaginary) as frequencies and magnitudes
proc vhfmeas::read_ac {path} {
    lassign [columns [read_table $path 3]] freqs re im
    set mags {}
    foreach x $re y $im {
        lappend mags [expr {hypot($x, $y)}]
    }
    check_rising $freqs $path
    return [list $freqs $mags]
}

# Reads AC sweeps appended one after another to one file; a new sweep starts
# where the frequency falls back. Returns a list of {freqs mags} pairs.
proc vhfmeas::read_ac_sweeps {path} {
    set sweeps {}
    set freqs {}
    set mags {}
    foreach row [read_table $path 3] {
        lassign $row f x y
        if {[llength $freqs] > 0 && $f <= [lindex $freqs end]} {
            lappend sweeps [list $freqs $mags]
            set freqs {}
            set mags {}
        }
        lappend freqs $f
        lappend mags [expr {hypot($x, $y)}]
    }
    lappend sweeps [list $freqs $mags]
    set first [llength [lindex $sweeps 0 0]]
    foreach sweep $sweeps {
        if {[llength [lindex $sweep 0]] != $first} {
            error "vhfmeas: $path holds sweeps of unequal length"
        }
    }
    return $sweeps
}

proc vhfmeas::check_rising {xs what} {
    set previous {}
    foreach x $xs {
        if {$previous ne "" && $x <= $previous} {
            error "vhfmeas: $what is not strictly rising at $x"
        }
        set previous $x
    }
}

proc vhfmeas::db {x} {
    if {$x <= 0} {
        error "vhfmeas: cannot take dB of $x"
    }
    return [expr {20.0 * log10($x)}]
}

# Bandpass figures

# Centre frequency, peak and Q of a bandpass from a logarithmic sweep. The peak is
# a parabola through the three highest points in log f against dB, and each -3 dB
# edge is interpolated linearly in log f against dB.
proc vhfmeas::bandpass {freqs mags} {
    set n [llength $freqs]
    if {$n < 5 || [llength $mags] != $n} {
        error "vhfmeas: a bandpass needs at least five points of frequency and magnitude"
    }
    set top 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $mags $i] > [lindex $mags $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $n - 1} {
        error "vhfmeas: the peak lies at the edge of the sweep ([lindex $freqs $top] Hz)"
    }

    set x0 [expr {log10([lindex $freqs [expr {$top - 1}]])}]
    set x1 [expr {log10([lindex $freqs $top])}]
    set x2 [expr {log10([lindex $freqs [expr {$top + 1}]])}]
    set y0 [db [lindex $mags [expr {$top - 1}]]]
    set y1 [db [lindex $mags $top]]
    set y2 [db [lindex $mags [expr {$top + 1}]]]
    set denominator [expr {($x0 - $x1) * ($x0 - $x2) * ($x1 - $x2)}]
    set a [expr {($x2 * ($y1 - $y0) + $x1 * ($y0 - $y2) + $x0 * ($y2 - $y1)) / $denominator}]
    set b [expr {($x2 * $x2 * ($y0 - $y1) + $x1 * $x1 * ($y2 - $y0) + $x0 * $x0 * ($y1 - $y2)) / $denominator}]
    set c [expr {$y1 - $a * $x1 * $x1 - $b * $x1}]
    set xpeak [expr {-$b / (2.0 * $a)}]
    set peak_db [expr {$a * $xpeak * $xpeak + $b * $xpeak + $c}]
    set f0 [expr {pow(10.0, $xpeak)}]

    set level [expr {$peak_db - 10.0 * log10(2.0)}]
    set low [edge $freqs $mags $top -1 $level]
    set high [edge $freqs $mags $top 1 $level]
    return [dict create f0 $f0 peak_db $peak_db low $low high $high \
        q [expr {$f0 / ($high - $low)}]]
}

# Walks from index start in direction step until the response falls below level_db
proc vhfmeas::edge {freqs mags start step level_db} {
    set n [llength $freqs]
    for {set i $start} {$i + $step >= 0 && $i + $step < $n} {incr i $step} {
        set j [expr {$i + $step}]
        set yi [db [lindex $mags $i]]
        set yj [db [lindex $mags $j]]
        if {$yj < $level_db} {
            set xi [expr {log10([lindex $freqs $i])}]
            set xj [expr {log10([lindex $freqs $j])}]
            set x [expr {$xi + ($level_db - $yi) * ($xj - $xi) / ($yj - $yi)}]
            return [expr {pow(10.0, $x)}]
        }
    }
    set side [expr {$step < 0 ? "lower" : "upper"}]
    error "vhfmeas: the $side -3 dB edge lies outside the sweep"
}

# Magnitude at frequency f, interpolated in log f against log magnitude
proc vhfmeas::level_at {freqs mags f} {
    set n [llength $freqs]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "vhfmeas: $f Hz lies outside the sweep"
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $freqs $i] >= $f} break
    }
    set fa [lindex $freqs [expr {$i - 1}]]
    set fb [lindex $freqs $i]
    set ya [db [lindex $mags [expr {$i - 1}]]]
    set yb [db [lindex $mags $i]]
    set y [expr {$ya + ($yb - $ya) * log10($f / $fa) / log10($fb / $fa)}]
    return [expr {pow(10.0, $y / 20.0)}]
}

# Response at 3 f0 below that at f0, in dB
proc vhfmeas::rejection_3f0 {freqs mags} {
    set band [bandpass $freqs $mags]
    set f0 [dict get $band f0]
    set at3 [level_at $freqs $mags [expr {3.0 * $f0}]]
    return [expr {[dict get $band peak_db] - [db $at3]}]
}

# Tuning

# Largest spacing of adjacent codes in percent, f0(n)/f0(n+1) - 1. A code whose
# f0 does not fall counts by the size of its step either way.
proc vhfmeas::largest_step {f0s} {
    if {[llength $f0s] < 2} {
        error "vhfmeas: a step needs at least two codes"
    }
    set worst 0.0
    foreach a [lrange $f0s 0 end-1] b [lrange $f0s 1 end] {
        if {$a <= 0 || $b <= 0} {
            error "vhfmeas: f0 of $a or $b Hz"
        }
        set ratio [expr {$a > $b ? double($a) / $b : double($b) / $a}]
        set worst [expr {max($worst, 100.0 * ($ratio - 1.0))}]
    }
    return $worst
}

# Tones

# Phasor {re im} of the tone at f over [t0, t1], so that the signal is
# re cos(wt) - im sin(wt), by trapezoidal integration of the samples against cos
# and sin, so uneven time steps are fine. The window must hold whole periods of f.
proc vhfmeas::phasor {times values f t0 t1} {
    set periods [expr {($t1 - $t0) * $f}]
    if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods) || round($periods) < 1} {
        error "vhfmeas: the window holds $periods periods of $f Hz, not a whole number"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "vhfmeas: the window $t0 to $t1 s lies outside the record"
    }
    set w [expr {2.0 * acos(-1.0) * $f}]
    set sum_c 0.0
    set sum_s 0.0
    set previous {}
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} {
            set previous {}
            if {$t > $t1} break
            set before [list $t $v]
            continue
        }
        if {$previous eq "" && [info exists before]} {
            # start the window exactly at t0
            lassign $before tb vb
            set v0 [expr {$vb + ($v - $vb) * ($t0 - $tb) / ($t - $tb)}]
            set previous [list $t0 $v0]
        }
        if {$previous ne ""} {
            lassign $previous tp vp
            set h [expr {$t - $tp}]
            set sum_c [expr {$sum_c + 0.5 * $h * ($vp * cos($w * $tp) + $v * cos($w * $t))}]
            set sum_s [expr {$sum_s + 0.5 * $h * ($vp * sin($w * $tp) + $v * sin($w * $t))}]
        }
        set previous [list $t $v]
        set last [list $t $v]
    }
    lassign $last tl vl
    if {$tl < $t1} {
        # finish the window exactly at t1
        set index [lsearch -real -sorted -increasing -bisect $times $t1]
        set ta [lindex $times $index]
        set va [lindex $values $index]
        set tb [lindex $times [expr {$index + 1}]]
        set vb [lindex $values [expr {$index + 1}]]
        set v1 [expr {$va + ($vb - $va) * ($t1 - $ta) / ($tb - $ta)}]
        set h [expr {$t1 - $tl}]
        set sum_c [expr {$sum_c + 0.5 * $h * ($vl * cos($w * $tl) + $v1 * cos($w * $t1))}]
        set sum_s [expr {$sum_s + 0.5 * $h * ($vl * sin($w * $tl) + $v1 * sin($w * $t1))}]
    }
    set scale [expr {2.0 / ($t1 - $t0)}]
    return [list [expr {$scale * $sum_c}] [expr {-$scale * $sum_s}]]
}

# Amplitude of the tone at f over [t0, t1]
proc vhfmeas::tone {times values f t0 t1} {
    lassign [phasor $times $values $f $t0 $t1] re im
    return [expr {hypot($re, $im)}]
}

# In-band IIP3 from two tones at power pin_dbm each: IIP3 = P_in + IMR3/2, with
# IMR3 the smaller of the two sides' ratios of tone to third-order product.
proc vhfmeas::iip3 {pin_dbm tone_low tone_high im3_low im3_high} {
    foreach value [list $tone_low $tone_high $im3_low $im3_high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "vhfmeas: tone amplitude '$value' is not a positive number"
        }
    }
    set imr_low [expr {[db $tone_low] - [db $im3_low]}]
    set imr_high [expr {[db $tone_high] - [db $im3_high]}]
    return [expr {$pin_dbm + min($imr_low, $imr_high) / 2.0}]
}

# Noise

# Noise figure against source resistance rs from the input-referred noise density
# (V/sqrt(Hz)), whose source part was made at temperature t_source. The added noise
# is referred to 290 K.
proc vhfmeas::noise_figure {inoise rs t_source} {
    variable k_boltzmann
    variable t_reference
    if {$inoise <= 0 || $rs <= 0 || $t_source <= 0} {
        error "vhfmeas: noise figure of inoise $inoise, rs $rs, temperature $t_source"
    }
    set source [expr {4.0 * $k_boltzmann * $t_source * $rs}]
    set added [expr {$inoise * $inoise - $source}]
    if {$added < 0} {
        error "vhfmeas: input noise $inoise V/sqrt(Hz) is below the source's own"
    }
    return [expr {10.0 * log10(1.0 + $added / (4.0 * $k_boltzmann * $t_reference * $rs))}]
}

# Simulator runs

# Runs one ngspice deck in batch in its own folder and fails on a non-zero exit or
# any error line in its log, which ngspice does not always turn into an exit code
proc vhfmeas::run_ngspice {deck log} {
    if {![file readable $deck]} {
        error "vhfmeas: cannot read the deck $deck"
    }
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "vhfmeas: ngspice failed on $deck ($message); see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "vhfmeas: ngspice reported '$line' on $deck; see $log"
        }
    }
}

# Loop stability

# Phase and gain margin of a loop gain T (negative feedback, so T is positive at
# the lowest frequency). Returns fc, pm, and gm with f180 where the phase reaches
# -180 degrees. Where it never does within the sweep, gm is the bound
# -20 log|T| at the last point and bound is 1.
proc vhfmeas::margins {freqs re im} {
    set n [llength $freqs]
    if {$n < 3 || [llength $re] != $n || [llength $im] != $n} {
        error "vhfmeas: a loop gain needs at least three complex points"
    }
    check_rising $freqs "the loop gain's frequency"
    set pi [expr {acos(-1.0)}]
    set first_re [lindex $re 0]
    set first_im [lindex $im 0]
    if {$first_re <= 0 || abs(atan2($first_im, $first_re)) > $pi / 4.0} {
        error "vhfmeas: the loop gain is not positive at [lindex $freqs 0] Hz, so the loop is not negative feedback"
    }
    set magnitudes {}
    set phases {}
    set previous 0.0
    foreach x $re y $im {
        set phase [expr {atan2($y, $x) * 180.0 / $pi}]
        while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
        while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        lappend magnitudes [expr {hypot($x, $y)}]
        lappend phases $phase
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "vhfmeas: the loop gain is [lindex $magnitudes 0] at the lowest frequency, below unity"
    }

    set fc {}
    for {set i 1} {$i < $n} {incr i} {
        set ma [lindex $magnitudes [expr {$i - 1}]]
        set mb [lindex $magnitudes $i]
        if {$ma >= 1.0 && $mb < 1.0} {
            set u [expr {log($ma) / (log($ma) - log($mb))}]
            set fa [lindex $freqs [expr {$i - 1}]]
            set fb [lindex $freqs $i]
            set fc [expr {$fa * pow($fb / $fa, $u)}]
            set pa [lindex $phases [expr {$i - 1}]]
            set pb [lindex $phases $i]
            set pm [expr {180.0 + $pa + $u * ($pb - $pa)}]
            break
        }
    }
    if {$fc eq ""} {
        error "vhfmeas: the loop gain never falls through unity within the sweep"
    }

    for {set i 1} {$i < $n} {incr i} {
        set pa [lindex $phases [expr {$i - 1}]]
        set pb [lindex $phases $i]
        if {$pa > -180.0 && $pb <= -180.0} {
            set u [expr {(-180.0 - $pa) / ($pb - $pa)}]
            set fa [lindex $freqs [expr {$i - 1}]]
            set fb [lindex $freqs $i]
            set ma [lindex $magnitudes [expr {$i - 1}]]
            set mb [lindex $magnitudes $i]
            set magnitude [expr {exp(log($ma) + $u * (log($mb) - log($ma)))}]
            return [dict create fc $fc pm $pm gm [expr {-20.0 * log10($magnitude)}] \
                f180 [expr {$fa * pow($fb / $fa, $u)}] bound 0]
        }
    }
    return [dict create fc $fc pm $pm gm [expr {-20.0 * log10([lindex $magnitudes end])}] \
        f180 {} bound 1]
}

# Time average of a record over [t0, t1], with the segments cut at the ends
proc vhfmeas::mean {times values t0 t1} {
    if {$t1 <= $t0 || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "vhfmeas: the window $t0 to $t1 s lies outside the record"
    }
    set area 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        if {$tb <= $t0 || $ta >= $t1 || $tb <= $ta} continue
        set left [expr {max($ta, $t0)}]
        set right [expr {min($tb, $t1)}]
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set vleft [expr {$va + $slope * ($left - $ta)}]
        set vright [expr {$va + $slope * ($right - $ta)}]
        set area [expr {$area + 0.5 * ($vleft + $vright) * ($right - $left)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Complex numbers as {re im}
proc vhfmeas::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc vhfmeas::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "vhfmeas: division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc vhfmeas::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# Loop gain from a Tian probe at a break between driver node x and load node y:
# a series source (y minus x) in one run gives vx and vy, a 1 A injection into x
# in the other gives iy, the current from x into the load side. With
# Tv = -vx/vy and Ti = (1 - iy)/iy, T = (Tv Ti - 1)/(Tv + Ti + 2).
proc vhfmeas::tian {vx vy iy} {
    set tv [cmul {-1 0} [cdiv $vx $vy]]
    set ti [cdiv [cadd {1 0} [cmul {-1 0} $iy]] $iy]
    cdiv [cadd [cmul $tv $ti] {-1 0}] [cadd [cadd $tv $ti] {2 0}]
}

# Characterisation for the model

# Admittance matrix of a two-port from its two impedance columns: za holds the
# node voltages {va vb} for a 1 A injection into A, zb those for one into B.
proc vhfmeas::admittance {za zb} {
    lassign $za zaa zba
    lassign $zb zab zbb
    set det [cadd [cmul $zaa $zbb] [cmul {-1 0} [cmul $zab $zba]]]
    dict create yaa [cdiv $zbb $det] yab [cdiv [cmul {-1 0} $zab] $det] \
        yba [cdiv [cmul {-1 0} $zba] $det] ybb [cdiv $zaa $det]
}

# Least squares: the coefficients c that minimise sum (y - sum c_k row_k)^2, by
# the normal equations and elimination with partial pivoting
proc vhfmeas::least_squares {rows ys} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n || [llength $rows] != [llength $ys]} {
        error "vhfmeas: a fit of $n terms needs at least $n points"
    }
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j <= $n} {incr j} {
            set sum 0.0
            foreach row $rows y $ys {
                set other [expr {$j < $n ? [lindex $row $j] : $y}]
                set sum [expr {$sum + [lindex $row $i] * $other}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $r
            }
        }
        if {[lindex $matrix $pivot $col] == 0} {
            error "vhfmeas: the fit is singular"
        }
        set line [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $col]
        lset matrix $col $line
        for {set r [expr {$col + 1}]} {$r < $n} {incr r} {
            set factor [expr {[lindex $matrix $r $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $r $k [expr {[lindex $matrix $r $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set sum [lindex $matrix $r $n]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $r $k] * [lindex $result $k]}]
        }
        lset result $r [expr {$sum / [lindex $matrix $r $r]}]
    }
    return $result
}

# Odd polynomial y = g x + k x^3 + k5 x^5 through the points with |x| <= limit.
# The fifth-order term keeps the large-swing bend out of k. Returns {g k k5}.
proc vhfmeas::odd_fit {xs ys limit} {
    set rows {}
    set used {}
    foreach x $xs y $ys {
        if {abs($x) <= $limit} {
            lappend rows [list $x [expr {$x ** 3}] [expr {$x ** 5}]]
            lappend used $y
        }
    }
    if {[llength $rows] < 5} {
        error "vhfmeas: an odd fit needs at least five points within $limit"
    }
    least_squares $rows $used
}

# g(f) = a + b f^2 through the points; returns {a b}. Frequencies are scaled to
# the largest so that the normal equations stay well conditioned.
proc vhfmeas::quadratic_fit {freqs values} {
    set top 0.0
    foreach f $freqs {
        set top [expr {max($top, abs($f))}]
    }
    if {$top == 0} {
        error "vhfmeas: a quadratic fit needs non-zero frequencies"
    }
    set rows {}
    foreach f $freqs {
        lappend rows [list 1.0 [expr {($f / $top) ** 2}]]
    }
    lassign [least_squares $rows $values] a b
    list $a [expr {$b / ($top * $top)}]
}

# Cubic term k of a transconductor i = g v + k v^3 from a two-tone test: input
# phasors v1 and v2 at f1 and f2, output-current phasors at 2 f1 - f2 and
# 2 f2 - f1. Each side gives k = 4/3 I3 / (v1^2 v2*) (real part); the side of
# larger magnitude is returned.
proc vhfmeas::cubic_two_tone {v1 v2 low high} {
    set conj1 [list [lindex $v1 0] [expr {-[lindex $v1 1]}]]
    set conj2 [list [lindex $v2 0] [expr {-[lindex $v2 1]}]]
    set k_low [expr {4.0 / 3.0 * [lindex [cdiv $low [cmul [cmul $v1 $v1] $conj2]] 0]}]
    set k_high [expr {4.0 / 3.0 * [lindex [cdiv $high [cmul [cmul $v2 $v2] $conj1]] 0]}]
    expr {abs($k_low) >= abs($k_high) ? $k_low : $k_high}
}

# Control lines that set the code drivers vb7 .. vb0 of benches/code_dc.spice
proc vhfmeas::code_lines {code vdd} {
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "vhfmeas: code '$code' is not 0 to 255"
    }
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "alter vb$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return $lines
}

# SPICE netlist as a list of lines, with continuation lines joined
proc vhfmeas::read_netlist {path} {
    if {![file readable $path]} {
        error "vhfmeas: cannot read $path"
    }
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# An xschem netlist as subcircuit lines: xschem keeps its top cell as comment lines
# (**.subckt, **.ends), which become a subcircuit again, and the final .end goes
proc vhfmeas::xschem_subckt {path cell} {
    set lines {}
    foreach line [read_netlist $path] {
        regsub {^\*\*\.subckt } $line {.subckt } line
        regsub {^\*\*\.ends} $line {.ends} line
        if {[regexp -nocase {^\.end\s*$} $line]} continue
        lappend lines $line
    }
    if {[lsearch -regexp $lines "^\\.subckt $cell "] < 0} {
        error "vhfmeas: no $cell subcircuit in $path"
    }
    return $lines
}

# Writes the subcircuit of cell from its xschem netlist at path into folder as CELL.spice;
# returns the file
proc vhfmeas::write_xschem_subckt {path cell folder} {
    set lines [xschem_subckt $path $cell]
    set target [file join $folder $cell.spice]
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
    return $target
}

# Breaks both common-mode loops of vhf_gyrator for a Tian probe: the gates of
# the loads that each error amplifier drives move to a new net NET_probe, and a
# series source (vtian_a, vtian_b) and an injection (itian_a, itian_b) go in at
# the break. The schematic's vhf_gm instances and an extraction's flat pfets
# (gate on vpca or vpcb, a channel end on a node line) are both found.
# Returns the new lines and a dict from node (a, b) to the driver's net.
proc vhfmeas::probe_cmfb {lines} {
    set start [lsearch -regexp $lines {(?i)^\.subckt\s+vhf_gyrator\s}]
    if {$start < 0} {
        error "vhfmeas: no vhf_gyrator in the netlist"
    }
    set stop [lsearch -start $start -regexp $lines {(?i)^\.ends}]
    set node_of [dict create ap a an a bp b bn b]
    set break [dict create]
    set hierarchical [expr {[lsearch -regexp [lrange $lines $start $stop] {(?i)\svhf_gm\s*$}] >= 0}]
    for {set i $start} {$i < $stop} {incr i} {
        set words [lindex $lines $i]
        if {$hierarchical} {
            # vhf_gm pins: vdd vss inp inn outp outn vbn vpb vpc sense
            if {[string tolower [lindex $words end]] ne "vhf_gm"} continue
            set gate_index 9
            set ends [lrange $words 5 6]
        } else {
            if {![regexp -nocase {^[xm]} [lindex $words 0]] || ![string match -nocase *pfet* [lindex $words 5]]} continue
            set gate_index 2
            set ends [list [lindex $words 1] [lindex $words 3]]
        }
        set gate [lindex $words $gate_index]
        if {$gate ni {vpca vpcb}} continue
        set nodes {}
        foreach net $ends {
            if {[dict exists $node_of $net]} {
                lappend nodes [dict get $node_of $net]
            }
        }
        set nodes [lsort -unique $nodes]
        if {[llength $nodes] == 0} {
            # the error amplifier's own diode
            continue
        }
        if {[llength $nodes] != 1} {
            error "vhfmeas: [lindex $words 0] is gated by $gate but drives [join $ends {, }]"
        }
        set node [lindex $nodes 0]
        if {[dict exists $break $node] && [dict get $break $node] ne $gate} {
            error "vhfmeas: node $node's loads take both [dict get $break $node] and $gate"
        }
        dict for {other net} $break {
            if {$other ne $node && $net eq $gate} {
                error "vhfmeas: $gate drives the loads of both node $other and node $node"
            }
        }
        dict set break $node $gate
        lset words $gate_index ${gate}_probe
        lset lines $i $words
    }
    if {[lsort [dict keys $break]] ne {a b}} {
        error "vhfmeas: found loops for nodes [lsort [dict keys $break]], expected a and b"
    }
    set probes {}
    dict for {node gate} $break {
        lappend probes "vtian_$node ${gate}_probe $gate dc 0 ac 0" "itian_$node 0 $gate dc 0 ac 0"
    }
    return [list [linsert $lines $stop {*}$probes] $break]
}

# Writes the netlist at source with both loops broken to target; returns the breaks
proc vhfmeas::write_probed {source target} {
    lassign [probe_cmfb [read_netlist $source]] lines break
    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
    return $break
}

# Control lines for the two Tian runs of each loop; files voltage_NODE_TAG.txt
# and current_NODE_TAG.txt. instance is the path to vhf_gyrator (xdut.xgyrator).
proc vhfmeas::tian_runs {instance break tag} {
    set lines {}
    dict for {node gate} $break {
        set source v.$instance.vtian_$node
        set injection i.$instance.itian_$node
        set x $instance.$gate
        lappend lines "alter $source acmag = 1" "alter $injection acmag = 0" \
            "ac dec 20 1e3 2e10" \
            "wrdata voltage_${node}_$tag.txt v($x) v(${x}_probe)" \
            "destroy \$curplot" \
            "alter $source acmag = 0" "alter $injection acmag = 1" \
            "ac dec 20 1e3 2e10" \
            "wrdata current_${node}_$tag.txt -i($source)" \
            "destroy \$curplot" \
            "alter $injection acmag = 0"
    }
    return $lines
}

# Loop gain of one node's loop from the files of tian_runs: frequencies, re, im
proc vhfmeas::tian_loop {folder node tag} {
    set voltages [read_table [file join $folder voltage_${node}_$tag.txt] 6]
    set currents [read_table [file join $folder current_${node}_$tag.txt] 3]
    if {[llength $voltages] != [llength $currents]} {
        error "vhfmeas: the two sweeps of loop $node ($tag) differ in length"
    }
    set freqs {}
    set re {}
    set im {}
    foreach row $voltages current $currents {
        lassign $row f xr xi f2 yr yi
        lassign $current f3 ir ii
        if {$f != $f2 || $f != $f3} {
            error "vhfmeas: the sweeps of loop $node ($tag) are on different frequencies"
        }
        set loop [tian [list $xr $xi] [list $yr $yi] [list $ir $ii]]
        lappend freqs $f
        lappend re [lindex $loop 0]
        lappend im [lindex $loop 1]
    }
    return [list $freqs $re $im]
}

# Worst phase and gain margin over several loop-gain results (dicts from margins)
proc vhfmeas::worst_margins {results} {
    if {[llength $results] == 0} {
        error "vhfmeas: no loop-gain results to compare"
    }
    set pm {}
    set gm {}
    set bound 0
    foreach result $results {
        set pm [expr {$pm eq "" ? [dict get $result pm] : min($pm, [dict get $result pm])}]
        set gm [expr {$gm eq "" ? [dict get $result gm] : min($gm, [dict get $result gm])}]
        set bound [expr {$bound || [dict get $result bound]}]
    }
    return [dict create pm $pm gm $gm bound $bound]
}

# Settling

# Time after t_start at which the signal last leaves final +/- tolerance.
# It is an error if the record ends outside the band.
proc vhfmeas::settling_time {times values t_start final tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "vhfmeas: settling needs matching times and values"
    }
    if {abs([lindex $values end] - $final) > $tolerance} {
        error "vhfmeas: the signal ends at [lindex $values end], outside $final +/- $tolerance"
    }
    set last $t_start
    foreach t $times v $values {
        if {$t < $t_start} continue
        if {abs($v - $final) > $tolerance} {
            set last $t
        }
    }
    return [expr {$last - $t_start}]
}

# Lowest level and slowest recovery of several records after code steps. Each step
# is a window {start stop}; a record's final value is its mean over the last 100 ns
# of the window, and it has recovered once it stays within tolerance of it.
proc vhfmeas::code_steps {times records windows tolerance} {
    set lowest {}
    set slowest 0.0
    foreach window $windows {
        lassign $window start stop
        if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
            error "vhfmeas: the step window $start to $stop s lies outside the record"
        }
        set first [lsearch -real -sorted -increasing -bisect $times $start]
        set last [lsearch -real -sorted -increasing -bisect $times $stop]
        if {[lindex $times $last] >= $stop} {
            # the next step begins at stop
            incr last -1
        }
        set span [lrange $times $first $last]
        foreach values $records {
            set part [lrange $values $first $last]
            set final [mean $span $part [expr {$stop - 100e-9}] [lindex $span end]]
            set slowest [expr {max($slowest, [settling_time $span $part $start $final $tolerance])}]
            set low [tcl::mathfunc::min {*}$part]
            set lowest [expr {$lowest eq "" ? $low : min($lowest, $low)}]
        }
    }
    return [dict create low $lowest settle $slowest]
}

# Power-down

# Lowest level of the switch-side plates of the bits that code leaves off, at or after
# t_start. Each line is a list of eight plate records, bit 0 first.
proc vhfmeas::off_plates_low {code times lines t_start} {
    if {![string is integer -strict $code] || $code < 0 || $code > 254} {
        error "vhfmeas: code '$code' is not 0 to 254, so no bit is off"
    }
    if {$t_start < [lindex $times 0] || $t_start > [lindex $times end]} {
        error "vhfmeas: $t_start s lies outside the record"
    }
    set first [lsearch -real -sorted -increasing -bisect $times $t_start]
    if {[lindex $times $first] < $t_start} {
        incr first
    }
    set lowest {}
    foreach plates $lines {
        if {[llength $plates] != 8} {
            error "vhfmeas: a bank line has [llength $plates] plate records, expected 8"
        }
        for {set bit 0} {$bit < 8} {incr bit} {
            set values [lindex $plates $bit]
            if {[llength $values] != [llength $times]} {
                error "vhfmeas: plate record of bit $bit does not match the times"
            }
            if {($code >> $bit) & 1} continue
            set low [tcl::mathfunc::min {*}[lrange $values $first end]]
            set lowest [expr {$lowest eq "" ? $low : min($lowest, $low)}]
        }
    }
    if {$lowest eq ""} {
        error "vhfmeas: no bank line was given"
    }
    return $lowest
}

# The plate records that a bench wrote for banks A and B (plates_a.txt, plates_b.txt in
# folder, 16 records each, line p's bits 0 to 7 then line n's), as the sample times and
# four lines of eight records for off_plates_low
proc vhfmeas::read_plate_lines {folder} {
    set lines {}
    set times {}
    foreach bank {a b} {
        set columns [columns [read_table [file join $folder plates_$bank.txt] 32]]
        if {$times ne "" && [lindex $columns 0] ne $times} {
            error "vhfmeas: the plate records of the two banks have different times"
        }
        set times [lindex $columns 0]
        set plates {}
        foreach {unused values} $columns {
            lappend plates $values
        }
        lappend lines [lrange $plates 0 7] [lrange $plates 8 15]
    }
    return [list $times $lines]
}

# Lowest level of several node records once each has first come up to the reference,
# at or after t_start. A node has come up at its first sample no more than tolerance
# below the reference's final value, which is the last sample of the reference.
proc vhfmeas::node_low_after_reach {times records reference t_start tolerance} {
    if {[llength $reference] != [llength $times] || [llength $times] < 2} {
        error "vhfmeas: the reference does not match the times"
    }
    set level [expr {[lindex $reference end] - $tolerance}]
    if {$level <= 0} {
        error "vhfmeas: the reference ends at [lindex $reference end] V"
    }
    set lowest {}
    foreach values $records {
        if {[llength $values] != [llength $times]} {
            error "vhfmeas: a node record does not match the times"
        }
        set first {}
        set index 0
        foreach t $times v $values {
            if {$t >= $t_start && $v >= $level} {
                set first $index
                break
            }
            incr index
        }
        if {$first eq ""} {
            error "vhfmeas: a node never comes up to the reference after $t_start s"
        }
        set low [tcl::mathfunc::min {*}[lrange $values $first end]]
        set lowest [expr {$lowest eq "" ? $low : min($lowest, $low)}]
    }
    if {$lowest eq ""} {
        error "vhfmeas: no node record was given"
    }
    return $lowest
}

# The samples of times and of each record from t0 up to but not including t1, as a
# list of the cut times followed by the cut records
proc vhfmeas::window {times records t0 t1} {
    if {$t1 <= $t0} {
        error "vhfmeas: the window $t0 to $t1 s is empty"
    }
    set first [lsearch -real -sorted -increasing -bisect $times $t0]
    if {$first < 0 || [lindex $times $first] < $t0} {
        incr first
    }
    set last [lsearch -real -sorted -increasing -bisect $times $t1]
    if {$last >= 0 && [lindex $times $last] == $t1} {
        incr last -1
    }
    if {$last <= $first} {
        error "vhfmeas: fewer than two samples between $t0 and $t1 s"
    }
    set cut [list [lrange $times $first $last]]
    foreach values $records {
        if {[llength $values] != [llength $times]} {
            error "vhfmeas: a record does not match the times"
        }
        lappend cut [lrange $values $first $last]
    }
    return $cut
}

# Time after t_start at which the tone at f has settled: its amplitude, taken over
# consecutive windows of the given number of periods from t_start to t_end, stays
# within tolerance_db of that of the last window from the end of the returned time on
proc vhfmeas::tone_settling {times values f t_start t_end periods tolerance_db} {
    if {$f <= 0 || $periods < 1} {
        error "vhfmeas: a tone needs a positive frequency and at least one period a window"
    }
    set span [expr {$periods / double($f)}]
    set count [expr {int(floor(($t_end - $t_start) / $span + 1e-9))}]
    if {$count < 2} {
        error "vhfmeas: $t_start to $t_end s holds fewer than two windows of $periods periods"
    }
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        set t0 [expr {$t_start + $k * $span}]
        lappend levels [tone $times $values $f $t0 [expr {$t0 + $span}]]
    }
    set final [lindex $levels end]
    if {$final <= 0} {
        error "vhfmeas: the tone at $f Hz ends with no amplitude"
    }
    set settled 0.0
    set k 0
    foreach level $levels {
        incr k
        if {$level <= 0 || abs(20.0 * log10($level / $final)) > $tolerance_db} {
            set settled [expr {$k * $span}]
        }
    }
    return $settled
}

# Time of the last rise of a record through level within [t0, t1), or an empty
# string where it does not rise there
proc vhfmeas::last_rise {times values level t0 t1} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "vhfmeas: a rise needs matching times and values"
    }
    set found {}
    set previous {}
    foreach t $times v $values {
        if {$previous ne "" && $t >= $t0 && $t < $t1} {
            lassign $previous tp vp
            if {$vp < $level && $v >= $level} {
                set found [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
            }
        }
        set previous [list $t $v]
    }
    return $found
}

# A SPICE number with an optional scale suffix (5.6k, 0.42u, 3meg)
proc vhfmeas::spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "vhfmeas: '$text' is not a SPICE number"
    }
    set scale [dict get {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# Lines of an extracted netlist with the parallel fingers of each transistor merged:
# fingers of one model, width and length that share gate, bulk and the pair of
# source/drain nets become one device with nf fingers, its width the sum and each
# junction's area and perimeter summed on the net it sits on. Every other line is
# kept as it is.
proc vhfmeas::merge_fingers {lines} {
    set result {}
    set groups [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .ends* [lindex $words 0]]} {
            lappend result {*}[merged_devices $groups]
            set groups [dict create]
        }
        if {![regexp -nocase {^x\S*$} [lindex $words 0]] || ![string match *fet* [lindex $words 5]]} {
            lappend result $line
            continue
        }
        lassign $words name drain gate source bulk model
        set values [dict create ad 0 pd 0 as 0 ps 0]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} [string tolower $word] -> key text]} {
                error "vhfmeas: '$word' of $name is no parameter"
            }
            dict set values $key [spice_value $text]
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "vhfmeas: $name has no $key"
            }
        }
        if {[dict exists $values nf] && [dict get $values nf] != 1} {
            error "vhfmeas: $name already has [dict get $values nf] fingers"
        }
        set nets [lsort [list $drain $source]]
        set key [list $model $gate $bulk $nets [dict get $values w] [dict get $values l]]
        dict lappend groups $key [list $drain $source $values]
    }
    if {[dict size $groups]} {
        error "vhfmeas: the netlist ends inside a subcircuit"
    }
    return $result
}

proc vhfmeas::merged_devices {groups} {
    set devices {}
    set index 0
    dict for {key fingers} $groups {
        lassign $key model gate bulk nets w l
        lassign $nets first second
        # junctions summed by the side they sit on: first net, second net
        set sums {0.0 0.0 0.0 0.0}
        foreach finger $fingers {
            lassign $finger drain source values
            if {$drain eq $first} {
                set sides [list [dict get $values ad] [dict get $values pd] [dict get $values as] [dict get $values ps]]
            } else {
                set sides [list [dict get $values as] [dict get $values ps] [dict get $values ad] [dict get $values pd]]
            }
            set sums [lmap sum $sums side $sides {expr {$sum + $side}}]
        }
        set count [llength $fingers]
        lappend devices [format "Xm%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" \
            $index $first $gate $second $bulk $model {*}$sums [expr {$w * $count}] $l $count]
        incr index
    }
    return $devices
}

# Fails unless every environment variable in names is set, as signoff sets them for a
# command bench
proc vhfmeas::signoff_env {bench names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            error "$bench: $name is not set; this bench runs under signoff"
        }
    }
}

# Figures

# Prints name = value pairs for a bench, each checked first, so a bad value prints
# no figure at all
proc vhfmeas::figures {pairs {format %.4g}} {
    foreach {name value} $pairs {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "vhfmeas: figure $name has no numeric value ('$value')"
        }
    }
    foreach {name value} $pairs {
        puts "$name = [format $format $value]"
    }
}

# Folder of a bench run: the sign-off tool's run folder, or one given on the command line
proc vhfmeas::run_folder {argv} {
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "vhfmeas: no run folder (SIGNOFF_DIR unset and none given)"
    }
    if {![file isdirectory $folder]} {
        error "vhfmeas: run folder $folder does not exist"
    }
    return $folder
}
