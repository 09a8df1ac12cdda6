# Real-number model of napvhf: its parameter file, its analytic biquad and its runs in Icarus
package require Tcl 8.6
package require vhfmeas
package provide vhfmodel 1.0

namespace eval vhfmodel {
    namespace export *
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step 50e-12
    variable decimate 8
    variable cap 4e-6
    variable pi [expr {acos(-1.0)}]

    variable names {vcm vcm_off g1 tau1 k1 g2 tau2 k2 g3 k3 ga gb ga_f2 gb_f2 ga3 gb3 ca cb}
    foreach bank {ca_bit cb_bit ga_bit gb_bit ga_f2_bit gb_f2_bit} {
        for {set n 0} {$n < 8} {incr n} {
            lappend names $bank$n
        }
    }
    unset bank n
}

# Parameter file

# Reads a parameter file into a dict of every name and corner. The checks are those of
# the SystemVerilog reader, so a file refused here also stops the model.
proc vhfmodel::read_params {path} {
    variable names
    if {![file isfile $path] || ![file readable $path]} {
        error "vhfmodel: cannot read the parameter file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 2} {
            error "vhfmodel: $path line $number: expected a name and a value, found '$line'"
        }
        lassign $tokens name value
        if {$name ne "corner" && $name ni $names} {
            error "vhfmodel: $path line $number: unknown name $name"
        }
        if {[dict exists $params $name]} {
            error "vhfmodel: $path line $number: $name is repeated"
        }
        if {$name eq "corner"} {
            dict set params corner $value
            continue
        }
        if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
            error "vhfmodel: $path line $number: $name value '$value' is not a real number"
        }
        set x [expr {double($value)}]
        if {abs($x) == Inf} {
            error "vhfmodel: $path line $number: $name value '$value' is not finite"
        }
        dict set params $name $x
    }

    set missing {}
    foreach name [list {*}$names corner] {
        if {![dict exists $params $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "vhfmodel: $path lacks $missing"
    }
    return $params
}

# Writes a parameter file from a dict holding corner and every parameter name, and
# reads it back so that a file the model would refuse is never left behind
proc vhfmodel::write_params {params path} {
    variable names
    foreach name [dict keys $params] {
        if {$name ne "corner" && $name ni $names} {
            error "vhfmodel: $name is not a model parameter"
        }
    }
    foreach name [list corner {*}$names] {
        if {![dict exists $params $name]} {
            error "vhfmodel: the parameters lack $name"
        }
    }
    set channel [open $path w]
    puts $channel "corner [dict get $params corner]"
    foreach name $names {
        set value [dict get $params $name]
        if {![string is double -strict $value]} {
            close $channel
            error "vhfmodel: $name value '$value' is not a number"
        }
        puts $channel "$name [format %.17g $value]"
    }
    close $channel
    read_params $path
    return $path
}

# Analytic figures

# Node capacitances and conductances of a code, as the model takes them
proc vhfmodel::nodes {params code} {
    variable pi
    if {![string is integer -strict $code] || $code < 0 || $code > 255} {
        error "vhfmodel: code '$code' is not 0 to 255"
    }
    foreach node {a b} {
        set c($node) [dict get $params c$node]
        set g($node) [dict get $params g$node]
        set f2($node) [dict get $params g${node}_f2]
        for {set n 0} {$n < 8} {incr n} {
            if {$code >> $n & 1} {
                set c($node) [expr {$c($node) + [dict get $params c${node}_bit$n]}]
                set g($node) [expr {$g($node) + [dict get $params g${node}_bit$n]}]
                set f2($node) [expr {$f2($node) + [dict get $params g${node}_f2_bit$n]}]
            }
        }
    }
    set fc [expr {sqrt([dict get $params g1] * [dict get $params g2] / ($c(a) * $c(b))) / (2.0 * $pi)}]
    return [dict create Ca $c(a) Cb $c(b) fc $fc \
        Ga [expr {$g(a) + $f2(a) * $fc * $fc}] Gb [expr {$g(b) + $f2(b) * $fc * $fc}]]
}

# f0, Q and the gain at f0 (dB) of the small-signal transfer vb/vin. The model's delayed
# terms are already first order in tau, so with them the linear model is exactly the biquad
#   H(s) = (g3 Ca s + g3 Ga' + g2' c) / (Ca Cb s^2 + (Ca Gb' + Cb Ga') s + Ga' Gb' + g1' g2')
# with Ga' = Ga - g1 g2 tau1 / Cb, Gb' = Gb - g1 g2 tau2 / Ca, g1' = g1 (1 + tau1 Gb / Cb),
# g2' = g2 (1 + tau2 Ga / Ca) and c = g1 tau1 g3 / Cb. f0 and Q are those of the denominator.
proc vhfmodel::analytic {params code} {
    variable pi
    set elements [nodes $params $code]
    dict with params {}
    dict with elements {}
    set Ga_tau [expr {$Ga - $g1 * $g2 * $tau1 / $Cb}]
    set Gb_tau [expr {$Gb - $g1 * $g2 * $tau2 / $Ca}]
    set g1_tau [expr {$g1 * (1.0 + $tau1 * $Gb / $Cb)}]
    set g2_tau [expr {$g2 * (1.0 + $tau2 * $Ga / $Ca)}]
    set feed [expr {$g1 * $tau1 * $g3 / $Cb}]

    set w0 [expr {sqrt(($Ga_tau * $Gb_tau + $g1_tau * $g2_tau) / ($Ca * $Cb))}]
    set damping [expr {$Ca * $Gb_tau + $Cb * $Ga_tau}]
    # at w0 the denominator is j w0 (Ca Gb' + Cb Ga')
    set numerator [expr {hypot($g3 * $Ga_tau + $g2_tau * $feed, $g3 * $Ca * $w0)}]
    return [dict create f0 [expr {$w0 / (2.0 * $pi)}] q [expr {$w0 * $Ca * $Cb / $damping}] \
        peak_db [expr {20.0 * log10($numerator / ($w0 * $damping))}]]
}

# Runs

# Compiles the model and its testbench into folder and returns the program
proc vhfmodel::compile {folder} {
    variable root
    file mkdir $folder
    set program [file join $folder napvhf_model_tb.vvp]
    file delete $program
    set sources [list [file join $root model napvhf_model.sv] [file join $root model napvhf_model_tb.sv]]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "vhfmodel: iverilog failed: $message"
    }
    if {![file isfile $program]} {
        error "vhfmodel: iverilog wrote no $program"
    }
    return $program
}

# The compiled program in folder, compiled again when missing or older than a source
proc vhfmodel::program {folder} {
    variable root
    set program [file join $folder napvhf_model_tb.vvp]
    if {![file isfile $program]} {
        return [compile $folder]
    }
    foreach source [glob [file join $root model *.sv]] {
        if {[file mtime $source] > [file mtime $program]} {
            return [compile $folder]
        }
    }
    return $program
}

# Runs the testbench in one mode and returns the rows of its record, mode.txt in folder.
# vvp does not turn every runtime error into an exit code, so its log is searched too.
proc vhfmodel::run {folder path mode plusargs} {
    variable decimate
    set program [program $folder]
    set record [file join $folder $mode.txt]
    set log [file join $folder $mode.log]
    file delete $record
    set failed [catch {
        exec vvp -n $program +params=[file normalize $path] +mode=$mode +out=$record \
            +decimate=$decimate {*}$plusargs >& $log
    } message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {FATAL|ERROR|\merror:} $line]} {
            error "vhfmodel: vvp $mode run failed: [string trim $line]; see $log"
        }
    }
    if {$failed} {
        error "vhfmodel: vvp $mode run failed ($message); see $log"
    }
    return [vhfmeas::read_table $record 4]
}

# Magnitude of sum x[n] exp(-j w n) at w = 2 pi f h, by Goertzel's recursion
proc vhfmodel::dft_magnitude {values f h} {
    variable pi
    set w [expr {2.0 * $pi * $f * $h}]
    set coefficient [expr {2.0 * cos($w)}]
    set s1 0.0
    set s2 0.0
    foreach x $values {
        set s0 [expr {$x + $coefficient * $s1 - $s2}]
        set s2 $s1
        set s1 $s0
    }
    return [expr {sqrt(max(0.0, $s1 * $s1 + $s2 * $s2 - $coefficient * $s1 * $s2))}]
}

proc vhfmodel::log_grid {low high points} {
    set grid {}
    for {set i 0} {$i < $points} {incr i} {
        lappend grid [expr {$low * pow($high / $low, double($i) / ($points - 1))}]
    }
    return $grid
}

# |Vout/Vin| over a frequency grid from one code's impulse record
proc vhfmodel::gain {vin vout h freqs} {
    set mags {}
    foreach f $freqs {
        set x [dft_magnitude $vin $f $h]
        if {$x <= 0.0} {
            error "vhfmodel: the input pulse has no content at $f Hz"
        }
        lappend mags [expr {[dft_magnitude $vout $f $h] / $x}]
    }
    return $mags
}

# Impulse records of the codes from one run, as a dict by code of {vin vout}: the
# pulse up to its last non-zero sample and the output, both at the record's step
proc vhfmodel::impulses {path codes folder} {
    variable step
    variable decimate
    variable cap
    if {[llength $codes] == 0} {
        error "vhfmodel: no codes"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "vhfmodel: code '$code' is not 0 to 255"
        }
    }
    set codes [lmap code $codes {scan $code %d}]
    if {[llength [lsort -unique -integer $codes]] != [llength $codes]} {
        error "vhfmodel: the codes '$codes' repeat"
    }
    file mkdir $folder
    set code_file [file join $folder codes.txt]
    set channel [open $code_file w]
    puts $channel [join $codes \n]
    close $channel
    set rows [run $folder $path impulse [list +codes_file=[file normalize $code_file] +cap=$cap]]

    foreach row $rows {
        lassign $row code t x y
        lappend vin($code) $x
        lappend vout($code) $y
        set last($code) $t
    }
    set h [expr {$decimate * $step}]
    set records [dict create]
    foreach code $codes {
        if {![info exists vout($code)] || [llength $vout($code)] < 16} {
            error "vhfmodel: the impulse record of code $code is missing or short"
        }
        if {$last($code) >= $cap - $h} {
            error "vhfmodel: the response of code $code did not decay by 80 dB within $cap s"
        }
        # trailing zeros of the pulse add nothing to its transform
        set end [llength $vin($code)]
        while {$end > 0 && [lindex $vin($code) $end-1] == 0.0} {
            incr end -1
        }
        dict set records $code [list [lrange $vin($code) 0 $end-1] $vout($code)]
    }
    return $records
}

# f0, Q and peak gain of each code from one impulse run, as a dict by code of
# vhfmeas::bandpass figures. A coarse grid finds the peak and a fine one measures it.
proc vhfmodel::response {path codes folder} {
    variable step
    variable decimate
    set h [expr {$decimate * $step}]
    set coarse [log_grid 10e6 1e9 49]
    set result [dict create]
    dict for {code record} [impulses $path $codes $folder] {
        lassign $record pulse vout
        set mags [gain $pulse $vout $h $coarse]
        set top [lsearch -exact -real $mags [tcl::mathfunc::max {*}$mags]]
        if {$top == 0 || $top == [llength $coarse] - 1} {
            error "vhfmodel: the peak of code $code lies outside 10 MHz to 1 GHz"
        }
        set centre [lindex $coarse $top]
        set fine [log_grid [expr {$centre / 2.0}] [expr {$centre * 2.0}] 141]
        dict set result $code [vhfmeas::bandpass $fine [gain $pulse $vout $h $fine]]
    }
    return $result
}

# |Vout/Vin| of each code over a frequency grid, as a dict by code
proc vhfmodel::curves {path codes freqs folder} {
    variable step
    variable decimate
    set h [expr {$decimate * $step}]
    set result [dict create]
    dict for {code record} [impulses $path $codes $folder] {
        dict set result $code [gain {*}$record $h $freqs]
    }
    return $result
}

# In-band IIP3 (dBm into 100 ohm differential at the pins) of two tones of amplitude
# (peak differential volts) each at f1 and f2 Hz, measured as the transistor bench does.
# The window is whole periods of both tones after the response has settled.
proc vhfmodel::two_tone {path code f1 f2 amplitude folder} {
    variable pi
    foreach value [list $f1 $f2] {
        if {![string is double -strict $value] || $value <= 0 || $value != round($value)} {
            error "vhfmodel: tone frequency '$value' is not a whole number of Hz"
        }
    }
    lassign [lsort -real [list $f1 $f2]] low high
    set low [expr {wide($low)}]
    set high [expr {wide($high)}]
    if {$low == $high || $high >= 2 * $low} {
        error "vhfmodel: tones at $low and $high Hz have no in-band third-order products"
    }

    # window of at least 1 us, a whole number of periods of gcd(f1, f2)
    set a $low
    set b $high
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    set window [expr {ceil(1e-6 * $a) / $a}]

    # settle for 30 envelope time constants Q / (pi f0), and at least 1 us
    set linear [analytic [read_params $path] $code]
    set settle [expr {max(1e-6, 30.0 * [dict get $linear q] / ($pi * [dict get $linear f0]))}]
    set stop [expr {$settle + $window}]

    set rows [run $folder $path twotone [list +codes=$code +f1=$low +f2=$high \
        +amplitude=$amplitude +duration=[expr {$stop + 1e-9}]]]
    lassign [vhfmeas::columns $rows] times vin outp outn
    if {[lindex $times end] < $stop} {
        error "vhfmodel: the two-tone record ends at [lindex $times end] s, before $stop s"
    }
    set vout {}
    foreach p $outp n $outn {
        lappend vout [expr {$p - $n}]
    }

    set in_low [vhfmeas::tone $times $vin $low $settle $stop]
    set in_high [vhfmeas::tone $times $vin $high $settle $stop]
    set pin_dbm [expr {10.0 * log10(($in_low ** 2 + $in_high ** 2) / 2.0 / (2.0 * 100.0) / 1e-3)}]
    return [vhfmeas::iip3 $pin_dbm \
        [vhfmeas::tone $times $vout $low $settle $stop] \
        [vhfmeas::tone $times $vout $high $settle $stop] \
        [vhfmeas::tone $times $vout [expr {2 * $low - $high}] $settle $stop] \
        [vhfmeas::tone $times $vout [expr {2 * $high - $low}] $settle $stop]]
}
