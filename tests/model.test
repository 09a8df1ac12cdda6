# Real-number model against its analytic answers, and parameter files it must refuse
package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmodel

set cases [file join [file dirname [file normalize [info script]]] cases model]
set build [makeDirectory model_build]
vhfmodel::compile $build

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc case_file {name} {
    file join $::cases $name
}

# The code whose analytic f0 lies nearest target
proc nearest_code {params target} {
    set best 0
    for {set code 1} {$code < 256} {incr code} {
        if {abs([dict get [vhfmodel::analytic $params $code] f0] - $target)
                < abs([dict get [vhfmodel::analytic $params $best] f0] - $target)} {
            set best $code
        }
    }
    return $best
}

# linear.params with the given cubic terms, written into the build folder
proc cubic_file {name pairs} {
    set params [vhfmodel::read_params [case_file linear.params]]
    dict for {key value} $pairs {
        dict set params $key $value
    }
    vhfmodel::write_params $params [file join $::build $name.params]
}

proc conj {z} {
    list [lindex $z 0] [expr {-[lindex $z 1]}]
}

proc scale {z x} {
    list [expr {$x * [lindex $z 0]}] [expr {$x * [lindex $z 1]}]
}

proc cube {first second} {
    vhfmeas::cmul [vhfmeas::cmul $first $first] [conj $second]
}

proc magnitude {z} {
    expr {hypot([lindex $z 0], [lindex $z 1])}
}

# Power of a tone of peak amplitude a into 100 ohm, in dBm
proc dbm_of_amplitude {a} {
    expr {10.0 * log10($a * $a / 2.0 / 100.0 / 1e-3)}
}

# Third-order IIP3 (dBm) of the model without delays, for tones of amplitude a at f1 < f2.
# With YA = Ga + jwCa, YB = Gb + jwCb and D = YA YB + g1 g2, the linear node voltages per
# volt of input are Vb = g3 YA / D and Va = g1 g3 / D. The cubes put currents at
# 2 f1 - f2 of IA = 3/4 (k1 Vb1^2 Vb2* - ga3 Va1^2 Va2*) into node A and
# IB = 3/4 (k3 a^3 - k2 Va1^2 Va2* - gb3 Vb1^2 Vb2*) into node B, where they give Vb = (YA IB - g2 IA) / D; likewise at 2 f2 - f1. IIP3 is
# P + IMR3 / 2 with the smaller side's ratio, as the bench takes it.
# At f0 with the tones close, D = j w0 (Ca Gb + Cb Ga) and this reduces to an input
# transconductor of cubic term k3 + j G^3 (k2 r^3 + k1 r g2 / g1), with G = g3 Ca /
# (Ca Gb + Cb Ga) the gain and r = g1 / (w0 Ca): k1 and k2 add or cancel by sign, and
# k3 adds in quadrature. Off f0 the gain turns, so k3 and k1 add or cancel by sign too.
proc cubic_iip3 {params code f1 f2 a} {
    set elements [vhfmodel::nodes $params $code]
    dict with params {}
    dict with elements {}
    set pi [expr {acos(-1.0)}]
    foreach f [list $f1 $f2 [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] name {1 2 low high} {
        set ya($name) [list $Ga [expr {2 * $pi * $f * $Ca}]]
        set yb($name) [list $Gb [expr {2 * $pi * $f * $Cb}]]
        set d($name) [vhfmeas::cadd [vhfmeas::cmul $ya($name) $yb($name)] [list [expr {$g1 * $g2}] 0.0]]
        set vb($name) [scale [vhfmeas::cdiv $ya($name) $d($name)] [expr {$g3 * $a}]]
        set va($name) [scale [vhfmeas::cdiv {1.0 0.0} $d($name)] [expr {$g1 * $g3 * $a}]]
    }
    set imr {}
    foreach side {low high} first {1 2} second {2 1} {
        set into_a [vhfmeas::cadd [scale [cube $vb($first) $vb($second)] [expr {0.75 * $k1}]] \
            [scale [cube $va($first) $va($second)] [expr {-0.75 * $ga3}]]]
        set into_b [vhfmeas::cadd [list [expr {0.75 * $k3 * $a ** 3}] 0.0] \
            [scale [cube $va($first) $va($second)] [expr {-0.75 * $k2}]]]
        set into_b [vhfmeas::cadd $into_b [scale [cube $vb($first) $vb($second)] [expr {-0.75 * $gb3}]]]
        set output [vhfmeas::cdiv [vhfmeas::cadd [vhfmeas::cmul $ya($side) $into_b] \
            [scale $into_a [expr {-$g2}]]] $d($side)]
        lappend imr [expr {20.0 * log10([magnitude $vb($first)] / [magnitude $output])}]
    }
    expr {[dbm_of_amplitude $a] + [tcl::mathfunc::min {*}$imr] / 2.0}
}

# Small-signal response

# Model figures within 0.3 % (f0), 2 % (Q) and 0.2 dB (gain) of the analytic biquad
proc against_analytic {path target} {
    set params [vhfmodel::read_params $path]
    set code [nearest_code $params $target]
    set model [dict get [vhfmodel::response $path $code $::build] $code]
    set linear [vhfmodel::analytic $params $code]
    list [near [dict get $model f0] [dict get $linear f0] [expr {0.003 * [dict get $linear f0]}]] \
        [near [dict get $model q] [dict get $linear q] [expr {0.02 * [dict get $linear q]}]] \
        [near [dict get $model peak_db] [dict get $linear peak_db] 0.2]
}

test response-1 {f0, Q and gain near 100 MHz against the analytic biquad} -body {
    against_analytic [case_file known.params] 100e6
} -result {1 1 1}

test response-2 {f0, Q and gain near 180 MHz, the test of the 50 ps RK4 step} -body {
    against_analytic [case_file known.params] 180e6
} -result {1 1 1}

test response-3 {codes come back in one run, each with its own f0} -body {
    set result [vhfmodel::response [case_file known.params] {255 0} $build]
    list [lsort -integer [dict keys $result]] \
        [expr {[dict get $result 0 f0] > 4.0 * [dict get $result 255 f0]}]
} -result {{0 255} 1}

test response-4 {a repeated code fails} -body {
    vhfmodel::response [case_file known.params] {3 3} $build
} -returnCodes error -match glob -result {*repeat*}

test response-5 {a response that has not decayed by 80 dB within the cap fails} -setup {
    set saved $vhfmodel::cap
    set vhfmodel::cap 20e-9
} -body {
    vhfmodel::response [case_file known.params] 100 $build
} -cleanup {
    set vhfmodel::cap $saved
} -returnCodes error -match glob -result {*code 100 did not decay by 80 dB*}

# Two tones

# The remainder against sqrt(4/3 |g3/k3|) is the filter's selectivity between tones and
# products (+0.04 dB here) and the tones' own compression (-0.03 dB at this amplitude).
test iip3-1 {input cubic alone: IIP3 amplitude sqrt(4/3 |g3/k3|)} -body {
    set path [cubic_file k3 {k3 -0.02}]
    set expected [dbm_of_amplitude [expr {sqrt(4.0 / 3.0 * 2.3e-3 / 0.02)}]]
    set measured [vhfmodel::two_tone $path 0 99500000 100500000 0.02 $build]
    near $measured $expected 0.1
} -result 1

test iip3-2 {gyrator cubics of one sign add} -body {
    set path [cubic_file k1_k2_add {k1 -1e-3 k2 -1e-3}]
    set expected [cubic_iip3 [vhfmodel::read_params $path] 0 99.5e6 100.5e6 0.005]
    set measured [vhfmodel::two_tone $path 0 99500000 100500000 0.005 $build]
    near $measured $expected 0.1
} -result 1

test iip3-3 {gyrator cubics of opposite sign partly cancel} -body {
    set path [cubic_file k1_k2_oppose {k1 -1e-3 k2 0.5e-3}]
    set expected [cubic_iip3 [vhfmodel::read_params $path] 0 99.5e6 100.5e6 0.005]
    set measured [vhfmodel::two_tone $path 0 99500000 100500000 0.005 $build]
    near $measured $expected 0.1
} -result 1

test iip3-4 {at the upper band edge the input and gyrator cubics add by sign} -body {
    set path [cubic_file k3_k1_add {k3 -5e-3 k1 -1e-4}]
    set expected [cubic_iip3 [vhfmodel::read_params $path] 0 110e6 111e6 0.005]
    set measured [vhfmodel::two_tone $path 0 110000000 111000000 0.005 $build]
    near $measured $expected 0.1
} -result 1

test iip3-5 {at the upper band edge the input and gyrator cubics cancel by sign} -body {
    set path [cubic_file k3_k1_cancel {k3 5e-3 k1 -1e-4}]
    set params [vhfmodel::read_params $path]
    set expected [cubic_iip3 $params 0 110e6 111e6 0.005]
    set added [cubic_iip3 [dict replace $params k3 -5e-3] 0 110e6 111e6 0.005]
    set measured [vhfmodel::two_tone $path 0 110000000 111000000 0.005 $build]
    list [near $measured $expected 0.1] [expr {$expected - $added > 2.0}]
} -result {1 1}

test iip3-8 {node losses' cubics against the analytic answer, either sign} -body {
    set result {}
    foreach values {{gb3 1e-3} {ga3 -1e-3} {gb3 1e-3 k2 -1e-3}} name {gb3 ga3 gb3_k2} {
        set path [cubic_file $name $values]
        set expected [cubic_iip3 [vhfmodel::read_params $path] 0 99.5e6 100.5e6 0.005]
        lappend result [near [vhfmodel::two_tone $path 0 99500000 100500000 0.005 $build] $expected 0.1]
    }
    set result
} -result {1 1 1}

test iip3-6 {a tone off a whole number of Hz fails} -body {
    vhfmodel::two_tone [case_file known.params] 0 99.5e6 100250000.5 0.01 $build
} -returnCodes error -match glob -result {*not a whole number of Hz*}

test iip3-7 {tones an octave apart fail} -body {
    vhfmodel::two_tone [case_file known.params] 0 50000000 100000000 0.01 $build
} -returnCodes error -match glob -result {*no in-band third-order products*}

# Enable

test enable-1 {with en low both outputs sit at vcm_off exactly while tones are applied} -body {
    set params [vhfmodel::read_params [case_file known.params]]
    set rows [vhfmodel::run $build [case_file known.params] twotone \
        {+codes=40 +f1=99e6 +f2=101e6 +amplitude=0.1 +duration=200e-9 +enable=0}]
    set off [dict get $params vcm_off]
    set level 0.0
    set moved 0
    foreach row $rows {
        lassign $row t vin outp outn
        set level [expr {max($level, abs($vin))}]
        incr moved [expr {$outp != $off || $outn != $off}]
    }
    list [expr {[llength $rows] >= 500}] [expr {$level > 0.1}] $moved
} -result {1 1 0}

# Parameter files the model must refuse, both by the reader and by the model itself

foreach {name file pattern} {
    missing absent.params {*cannot read the parameter file*absent.params*}
    lacks lacks_name.params {*lacks k2*}
    repeated repeated.params {*line 69: g1 is repeated*}
    unknown unknown.params {*line 69: unknown name g4*}
    garbled garbled.params {*g3 value '1.2e-3x' is not a real number*}
    nan nan.params {*k3 value 'nan' is not a real number*}
    infinite infinite.params {*ca value '1e999' is not finite*}
} {
    test params-$name-1 "read_params refuses $file" -body {
        vhfmodel::read_params [case_file $file]
    } -returnCodes error -match glob -result $pattern

    test params-$name-2 "the model stops on $file" -body {
        vhfmodel::response [case_file $file] {100} $build
    } -returnCodes error -match glob -result *FATAL$pattern
}

test params-write-1 {written parameters read back unchanged} -body {
    set params [vhfmodel::read_params [case_file known.params]]
    set path [vhfmodel::write_params $params [file join $build copy.params]]
    expr {[vhfmodel::read_params $path] eq $params}
} -result 1

test params-write-2 {a name outside the parameter list is not written} -body {
    set params [vhfmodel::read_params [case_file known.params]]
    dict set params gc3 1e-4
    vhfmodel::write_params $params [file join $build extra.params]
} -returnCodes error -match glob -result {*gc3 is not a model parameter*}

# Runs

test compile-1 {compiling without iverilog on the path fails} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty_path]
    set folder [makeDirectory model_unbuilt]
} -body {
    vhfmodel::compile $folder
} -cleanup {
    set env(PATH) $saved
    removeDirectory empty_path
    removeDirectory model_unbuilt
} -returnCodes error -match glob -result {*iverilog failed*}

removeDirectory model_build
cleanupTests
