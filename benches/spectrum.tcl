# Multi-channel spectrum on the model: tclsh benches/spectrum.tcl MODEL_RUN_FOLDER OUT_FOLDER
# MODEL_RUN_FOLDER is a run of the model bench, whose parameter file is used.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require vhfmeas
package require vhfmodel
package require math::fourier

if {[llength $argv] != 2} {
    error "usage: tclsh benches/spectrum.tcl MODEL_RUN_FOLDER OUT_FOLDER"
}
lassign [lmap path $argv {file normalize $path}] model_run folder
file mkdir $folder
set params_file [file join $model_run napvhf.params]
set params [vhfmodel::read_params $params_file]

# Channels: 6 MHz VHF channels 2 to 13, each one tone at its picture carrier 1.25 MHz above
# its lower edge. The wanted channel 7 (174 to 180 MHz) has its tone at its centre instead,
# so that the third-order products that fall on the picture-carrier raster stay apart from it.
set wanted_dbm -30
set channel_dbm -20
set fm_dbm -10
set lower_edges {2 54 3 60 4 66 5 76 6 82 7 174 8 180 9 186 10 192 11 198 12 204 13 210}
set tones {}
dict for {number edge} $lower_edges {
    if {$number == 7} {
        lappend tones "channel 7, wanted" 177.0e6 $wanted_dbm
    } else {
        lappend tones "channel $number" [expr {($edge + 1.25) * 1e6}] $channel_dbm
    }
}
lappend tones "FM carrier" 98.0e6 $fm_dbm

# The code whose model f0 lies nearest the wanted tone, from the model bench's own table
set best {}
set channel [open [file join $model_run codes_table.txt] r]
set lines [split [string trim [read $channel]] \n]
close $channel
foreach line $lines {
    if {[string index $line 0] eq "#"} {
        continue
    }
    lassign $line code f0
    if {$best eq "" || abs($f0 - 177e6) < abs([lindex $best 1] - 177e6)} {
        set best [list $code $f0]
    }
}
lassign $best code code_f0

# Tone file: peak differential amplitude at the pins for each power into 100 ohm, and
# phases spread so the crests do not line up
set channel [open [file join $folder tone_list.txt] w]
set index 0
foreach {name f dbm} $tones {
    set amplitude($f) [expr {sqrt(2.0 * 100.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
    puts $channel "$f $amplitude($f) [expr {fmod(2.39996 * $index, 6.283185307)}]"
    incr index
}
close $channel

# 0.5 us to settle, then a 4 us window: every tone and product lies on its 250 kHz grid
set start 0.5e-6
set stop 4.5e-6
set rows [vhfmodel::run $folder $params_file tones [list +codes=$code \
    +tones_file=[file join $folder tone_list.txt] +duration=[expr {$stop + 1e-9}]]]
lassign [vhfmeas::columns $rows] times vin outp outn
set vout [lmap p $outp n $outn {expr {$p - $n}}]

# Each channel's rejection: its gain below the wanted tone's, both from this run
set wanted_f 177.0e6
set wanted_gain [expr {[vhfmeas::tone $times $vout $wanted_f $start $stop] / [vhfmeas::tone $times $vin $wanted_f $start $stop]}]
set table [list "| Tone | Frequency (MHz) | Input (dBm) | Output (dBV) | Rejection (dB) |" "|---|---|---|---|---|"]
foreach {name f dbm} $tones {
    set out [vhfmeas::tone $times $vout $f $start $stop]
    set gain [expr {$out / [vhfmeas::tone $times $vin $f $start $stop]}]
    set rejection [expr {$f == $wanted_f ? "" : [format %.1f [expr {20.0 * log10($wanted_gain / $gain)}]]}]
    lappend table [format "| %s | %.2f | %d | %.1f | %s |" $name [expr {$f / 1e6}] $dbm [vhfmeas::db $out] $rejection]
    set output_dbv($f) [vhfmeas::db $out]
}

# Third-order products of any two or three tones that fall in the wanted channel
set frequencies [lmap {name f dbm} $tones {set f}]
set products {}
foreach a $frequencies {
    foreach b $frequencies {
        if {$a != $b} {
            lappend products [expr {2.0 * $a - $b}]
        }
        foreach c $frequencies {
            if {$a < $b && $b < $c} {
                lappend products [expr {$a + $b - $c}] [expr {$a - $b + $c}] [expr {-$a + $b + $c}]
            }
        }
    }
}
set inside {}
foreach f [lsort -real -unique $products] {
    if {$f >= 174e6 && $f <= 180e6 && abs($f - $wanted_f) > 1.0} {
        lappend inside $f
    }
}
set strongest {}
foreach f $inside {
    set level [vhfmeas::db [vhfmeas::tone $times $vout $f $start $stop]]
    if {$strongest eq "" || $level > [lindex $strongest 1]} {
        set strongest [list $f $level]
    }
}
if {$strongest eq ""} {
    error "spectrum: no third-order product falls in the wanted channel"
}
lassign $strongest product_f product_dbv

# Output spectrum for the plot: the last 2^13 samples, Hann window
set count 8192
if {[llength $vout] < $count} {
    error "spectrum: the record holds [llength $vout] samples, fewer than $count"
}
set samples [lrange $vout end-[expr {$count - 1}] end]
set h [expr {[lindex $times end] - [lindex $times end-1]}]
set windowed {}
set index 0
foreach v $samples {
    lappend windowed [expr {$v * 0.5 * (1.0 - cos(2.0 * acos(-1.0) * $index / $count))}]
    incr index
}
set channel [open [file join $folder spectrum.txt] w]
puts $channel "# f_mhz output_dbv, Hann window over [format %.3f [expr {$count * $h * 1e6}]] us"
set index 0
foreach bin [math::fourier::dft $windowed] {
    set f [expr {$index / ($count * $h)}]
    if {$f >= 20e6 && $f <= 300e6} {
        lassign $bin re im
        # a tone of amplitude a gives a/4 of the count in its bin under a Hann window
        set level [expr {4.0 * hypot($re, $im) / $count}]
        puts $channel [format "%.4f %.2f" [expr {$f / 1e6}] [expr {20.0 * log10(max($level, 1e-9))}]]
    }
    incr index
}
close $channel

exec gnuplot << "set terminal pngcairo size 720,440 font 'sans,10'
set output '[file join $folder spectrum.png]'
set grid
set xrange \[40:230\]
set yrange \[-140:0\]
set xlabel 'frequency (MHz)'
set ylabel 'differential output (dBV)'
set title 'Model at typical, code $code (f0 [format %.1f [expr {$code_f0 / 1e6}]] MHz): VHF channels at $channel_dbm dBm, FM at $fm_dbm dBm, wanted at $wanted_dbm dBm' font ',9'
plot '[file join $folder spectrum.txt]' using 1:2 with lines lc rgb '#3060a0' notitle
"

set channel [open [file join $folder spectrum.md] w]
puts $channel [join $table \n]
puts $channel ""
puts $channel [format "The model runs at code %d (f0 %.2f MHz). The strongest third-order product inside the wanted channel lies at %.2f MHz, %.1f dB below the wanted tone at the output." \
    $code [expr {$code_f0 / 1e6}] [expr {$product_f / 1e6}] [expr {$output_dbv($wanted_f) - $product_dbv}]]
close $channel
set channel [open [file join $folder commit.txt] w]
puts $channel [exec git -C $root rev-parse --short HEAD]
close $channel
puts [join $table \n]
