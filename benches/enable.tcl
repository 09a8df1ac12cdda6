# Off current, start-up to a settled output after every rise of en, and the lowest off
# plate and node common mode, at the bench's code
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]

# en rises and the falls that end each stretch, as in the deck
set rises {1.001e-6 3.503e-6 6.006e-6 8.512e-6 11.032e-6 13.602e-6 18.001e-6}
set falls {3.5e-6 6e-6 8.5e-6 11e-6 13.5e-6 16e-6 20.5e-6}
set cases {rise pulse_1ns pulse_4ns pulse_10ns pulse_30ns pulse_100ns restart}

proc read_line {path} {
    set channel [open $path r]
    set line [string trim [read $channel]]
    close $channel
    return $line
}

lassign [read_line [file join $folder code.txt]] code tone
if {![string is double -strict $tone] || $tone < 20e6 || $tone > 500e6} {
    error "enable: tone frequency '$tone' Hz is not a filter frequency"
}

# The output has settled once the plates are let go (the last rise of both banks'
# release in the stretch) and the tone at f0 stays within 1 dB of its level over the last 0.4 us.
proc startups {times cm_a cm_b vcm release output f0 vdd} {
    global rises falls
    set result {}
    foreach rise $rises fall $falls {
        set released [vhfmeas::last_rise $times $release [expr {$vdd / 2.0}] $rise $fall]
        set periods 4
        set span [expr {$periods / $f0}]
        set count [expr {int(floor(($fall - $rise) / $span))}]
        set end [expr {$rise + $count * $span}]
        set settled [vhfmeas::tone_settling $times $output $f0 $rise $end $periods 1.0]
        if {$end - ($rise + $settled) < 0.4e-6} {
            error "enable: the tone after the rise at $rise s settles only [expr {$settled * 1e6}] us later, too near the next fall"
        }
        # the plates must be let go within 2 us of every rise, pulse or not
        set index [lsearch -real -sorted -increasing -bisect $times [expr {$rise + 2e-6}]]
        if {[lindex $release $index] < $vdd / 2.0} {
            error "enable: the plates are still held 2 us after the rise at $rise s"
        }
        set startup $settled
        if {$released ne ""} {
            set startup [expr {max($startup, $released - $rise)}]
        }
        # nodes from the release of the lines, which a pulse on en also runs again
        set from $rise
        if {$released ne ""} {
            foreach values [list $cm_a $cm_b] {
                set up [vhfmeas::last_rise $times $values 0.3 $rise $released]
                if {$up ne ""} {
                    set from [expr {max($from, $up)}]
                }
            }
        }
        lassign [vhfmeas::window $times [list $cm_a $cm_b $vcm] $from $fall] cut a b reference
        set low [vhfmeas::node_low_after_reach $cut [list $a $b] $reference $from 0.05]
        lappend result [list $startup $low]
    }
    return $result
}

lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder supply.txt] 2]] times current
set off [expr {max([vhfmeas::mean $times $current 0.5e-6 1e-6], [vhfmeas::mean $times $current 17.5e-6 18e-6])}]

lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder nodes.txt] 10]] \
    times cm_a unused cm_b unused vcm unused release unused output
set vdd [tcl::mathfunc::max {*}$release]
set stretches [startups $times $cm_a $cm_b $vcm $release $output $tone $vdd]

lassign [vhfmeas::read_plate_lines $folder] plate_times lines
set plate_low [vhfmeas::off_plates_low $code $plate_times $lines [lindex $rises 0]]

set figures {}
set startup 0.0
set node_low {}
foreach name $cases stretch $stretches {
    lassign $stretch time low
    lappend figures startup_${name}_us [expr {$time * 1e6}]
    set startup [expr {max($startup, $time)}]
    set node_low [expr {$node_low eq "" ? $low : min($node_low, $low)}]
}

vhfmeas::figures [concat $figures [list \
    idd_off_ua [expr {$off * 1e6}] \
    en_startup_us [expr {$startup * 1e6}] \
    plate_low_v $plate_low \
    node_low_v $node_low]]
