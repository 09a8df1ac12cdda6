# Bench post scripts on made-up run folders: known answers, and inputs that must fail
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc post {name folder} {
    set code [catch {exec tclsh [file join $::root benches $name.tcl] $folder 2>@1} output]
    return [list $code $output]
}

proc printed_figures {output} {
    regexp -all -line {^\w+ = } $output
}

proc bandpass_file {path f0 q gain} {
    set channel [open $path w]
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {5e6 * pow(10.0, $i / 150.0)}]
        # H = gain / (1 + jQ(f/f0 - f0/f))
        set x [expr {$q * ($f / $f0 - $f0 / $f)}]
        set d [expr {1.0 + $x * $x}]
        puts $channel "$f [expr {$gain / $d}] [expr {-$gain * $x / $d}]"
    }
    close $channel
}

test selectivity-1 {known bandpasses give their f0, Q and rejection} -setup {
    set folder [makeDirectory selectivity_known]
    bandpass_file [file join $folder ac_45.txt] 45e6 3.5 4.0
    bandpass_file [file join $folder ac_100.txt] 100e6 4.0 4.0
    bandpass_file [file join $folder ac_180.txt] 180e6 5.0 4.0
} -body {
    lassign [post selectivity $folder] code output
    set checks [list $code]
    foreach {name expected} {q_45 3.5 q_100 4.0 q_180 5.0 f0_100_mhz 100.0 reject_3f0_db 20.598} {
        lappend checks [expr {[regexp -line "^$name = (\\S+)" $output -> value] && abs($value - $expected) < 0.01 * $expected}]
    }
    set checks
} -cleanup {
    removeDirectory selectivity_known
} -result {0 1 1 1 1 1}

test selectivity-2 {a missing sweep fails and prints no figure} -setup {
    set folder [makeDirectory selectivity_missing]
    bandpass_file [file join $folder ac_45.txt] 45e6 3.5 4.0
    bandpass_file [file join $folder ac_100.txt] 100e6 4.0 4.0
} -body {
    lassign [post selectivity $folder] code output
    list $code [printed_figures $output] [string match {*cannot read*ac_180.txt*} $output]
} -cleanup {
    removeDirectory selectivity_missing
} -result {1 0 1}

test noise-1 {an empty noise file fails and prints no figure} -body {
    lassign [post noise [file join $cases noise_empty]] code output
    list $code [printed_figures $output] [string match {*holds no data*} $output]
} -result {1 0 1}

test noise-2 {a NaN in the noise file fails and prints no figure} -body {
    lassign [post noise [file join $cases noise_nan]] code output
    list $code [printed_figures $output] [string match {*nan*} $output]
} -result {1 0 1}

test linearity-1 {a garbled tone record fails and prints no figure} -body {
    lassign [post linearity [file join $cases linearity_garbled]] code output
    list $code [printed_figures $output] [string match {*line 3*} $output]
} -result {1 0 1}

# Two-tone record of the function bench: output gains g1 at f0 and g3 at 3 f0, a
# start-up burst that ends before the window, sampled every 50 ps up to stop
proc function_case {folder f0 g1 g3 stop} {
    set channel [open [file join $folder tone_f0.txt] w]
    puts $channel $f0
    close $channel
    set w [expr {2.0 * acos(-1.0) * $f0}]
    set channel [open [file join $folder tones.txt] w]
    for {set i 0} {$i * 50e-12 <= $stop + 1e-15} {incr i} {
        set t [expr {$i * 50e-12}]
        set in [expr {0.01 * sin($w * $t) + 0.01 * sin(3.0 * $w * $t)}]
        set out [expr {0.01 * $g1 * sin($w * $t + 0.3) + 0.01 * $g3 * sin(3.0 * $w * $t - 1.1)}]
        if {$t < 2.7e-6} {
            set out [expr {$out + 0.2 * exp(-$t / 0.3e-6)}]
        }
        puts $channel "$t $out $t $in"
    }
    close $channel
}

test function-2 {a known record gives its rejection over the window after start-up} -setup {
    set folder [makeDirectory function_known]
    function_case $folder 99.47e6 4.0 0.4 3.02e-6
} -body {
    lassign [post function $folder] code output
    list $code [regexp -line {^rejection_3f0_db = (\S+)} $output -> value] [expr {abs($value - 20.0) < 0.005}]
} -cleanup {
    removeDirectory function_known
} -result {0 1 1}

test function-3 {a record that ends inside the window fails and prints no figure} -setup {
    set folder [makeDirectory function_short]
    function_case $folder 99.47e6 4.0 0.4 2.9e-6
} -body {
    lassign [post function $folder] code output
    list $code [printed_figures $output] [string match {*outside the record*} $output]
} -cleanup {
    removeDirectory function_short
} -result {1 0 1}

test linearity-2 {a known two-tone record gives its IIP3 over the window after start-up} -setup {
    set folder [makeDirectory linearity_known]
    set pi [expr {acos(-1.0)}]
    set channel [open [file join $folder tones.txt] w]
    for {set i 0} {$i <= 13000} {incr i} {
        set t [expr {$i * 100e-12}]
        set in 0.0
        set out 0.0
        # -20 dBm tones at the pins, 14 dB of gain, products 30 dBc at the output
        foreach f {99e6 101e6} {
            set in [expr {$in + 0.04472 * sin(2.0 * $pi * $f * $t)}]
            set out [expr {$out + 0.2236 * sin(2.0 * $pi * $f * $t + 0.4)}]
        }
        foreach f {97e6 103e6} {
            set out [expr {$out + 0.2236 * pow(10.0, -1.5) * cos(2.0 * $pi * $f * $t)}]
        }
        if {$t < 0.25e-6} {
            set out [expr {$out + 0.1 * exp(-$t / 50e-9)}]
        }
        puts $channel "$t $out $t $in"
    }
    close $channel
} -body {
    lassign [post linearity $folder] code output
    list $code [regexp -line {^iip3_dbm = (\S+)} $output -> value] [expr {abs($value + 5.0) < 0.01}]
} -cleanup {
    removeDirectory linearity_known
} -result {0 1 1}

test function-1 {a failed code search (f0 left at -1) fails and prints no figure} -body {
    lassign [post function [file join $cases function_failed_meas]] code output
    list $code [printed_figures $output] [string match {*failed search*} $output]
} -result {1 0 1}

test run-folder-1 {a post with no run folder fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec tclsh [file join $root benches noise.tcl] 2>@1} output]
    array set ::env $saved
    list $code [string match {*no run folder*} $output]
} -result {1 1}

cleanupTests
