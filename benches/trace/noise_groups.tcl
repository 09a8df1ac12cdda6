# Output noise at 100 MHz by device group, as shares of the summed power
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require vhfmeas

set folder [vhfmeas::run_folder $argv]
set channel [open [file join $folder contributions.txt] r]
set text [read $channel]
close $channel

# device-level entries only; their parts (.id, .1overf, _thermal ...) are already inside
set devices {}
foreach line [split $text \n] {
    if {[regexp {^onoise\.m\.(\S+)\.msky130_fd_pr__[a-z0-9_]+ = (\S+)$} $line -> name value]
        || [regexp {^onoise_r\.(\S+)\.(?:rbody|rhead) = (\S+)$} $line -> name value]
        || ([regexp {^onoise_([a-z0-9]+) = (\S+)$} $line -> name value] && $name ne "spectrum")} {
        set before [expr {[dict exists $devices $name] ? [dict get $devices $name] : 0.0}]
        dict set devices $name [expr {$before + $value ** 2}]
    }
}
if {[dict size $devices] < 100 || ![regexp -line {^onoise_spectrum = (\S+)$} $text -> spectrum]} {
    error "noise_groups: contributions.txt holds [dict size $devices] devices and no onoise_spectrum"
}

set groups {
    gyrator_tails   {^xdut\.xgyrator\.x[12]\.xm[34]$}
    gm_in_tails     {^xdut\.xinput\.xm3$}
    loads           {^xdut\.(xinput\.xm[5-8]|xgyrator\.x[12]\.xm([5-9]|10))$}
    degeneration    {^xdut\.(xinput\.xr[34]|xgyrator\.x[12]\.xr[14])$}
    pairs           {^xdut\.(xinput|xgyrator\.x[12])\.xm[12]$}
    source          {^rsource[pn]$}
    r_q             {^xdut\.xgyrator\.xr[12]$}
    sense           {^xdut\.xgyrator\.x[12]\.xr[2356]$}
    cmfb            {^xdut\.xgyrator\.x[34]\.}
    gm_in_gate_bias {^xdut\.xinput\.xr[12]$}
    bias            {^xdut\.xbias\.}
    banks           {^xdut\.xbank[ab]\.}
}
set total 0.0
dict for {name power} $devices {
    set total [expr {$total + $power}]
}
set shares {}
set rest 0.0
dict for {name power} $devices {
    set placed 0
    foreach {group pattern} $groups {
        if {[regexp $pattern $name]} {
            set before [expr {[dict exists $shares $group] ? [dict get $shares $group] : 0.0}]
            dict set shares $group [expr {$before + $power}]
            set placed 1
            break
        }
    }
    if {!$placed} {
        set rest [expr {$rest + $power}]
    }
}
set figures {}
foreach {group pattern} $groups {
    set power [expr {[dict exists $shares $group] ? [dict get $shares $group] : 0.0}]
    lappend figures ${group}_pct [expr {100.0 * $power / $total}]
}
lappend figures other_pct [expr {100.0 * $rest / $total}]
# the devices' powers must add up to the whole output noise, or one was missed
if {abs($total / $spectrum ** 2 - 1.0) > 0.01} {
    error "noise_groups: devices sum to [expr {sqrt($total)}] V/sqrt(Hz) against $spectrum"
}
lappend figures onoise_nv [expr {1e9 * $spectrum}]
vhfmeas::figures $figures
