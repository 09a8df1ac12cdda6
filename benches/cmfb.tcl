# Common-mode loop gain of both gyrator nodes at codes 0 and 255, by a Tian probe
# placed in a copy of the netlist between each error amplifier's output and the
# load gates that it drives
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "cmfb: $name is not set; this bench runs under signoff"
    }
}
set folder $env(SIGNOFF_DIR)

# Netlist lines with continuations joined
proc read_lines {path} {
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

set lines [read_lines $env(SIGNOFF_NETLIST)]
set start [lsearch -regexp $lines {(?i)^\.subckt\s+vhf_gyrator\s}]
if {$start < 0} {
    error "cmfb: no vhf_gyrator in $env(SIGNOFF_NETLIST)"
}
set stop [lsearch -start $start -regexp $lines {(?i)^\.ends}]

# Each loop: the error amplifier's output net, and the transconductor whose loads it drives
set loops {}
for {set i $start} {$i < $stop} {incr i} {
    set words [lindex $lines $i]
    if {[string tolower [lindex $words end]] eq "vhf_cmfb"} {
        lassign $words instance vdd vss sense vcm vpc
        dict set loops $sense vpc $vpc
    }
}
for {set i $start} {$i < $stop} {incr i} {
    set words [lindex $lines $i]
    if {[string tolower [lindex $words end]] ne "vhf_gm"} continue
    set sense [lindex $words 10]
    if {![dict exists $loops $sense]} continue
    set vpc [dict get $loops $sense vpc]
    if {[lindex $words 9] ne $vpc} {
        error "cmfb: [lindex $words 0] takes [lindex $words 9], not its error amplifier's $vpc"
    }
    switch -- [lindex $words 5] {
        ap - an {set node a}
        bp - bn {set node b}
        default {error "cmfb: [lindex $words 0] drives [lindex $words 5], not a gyrator node"}
    }
    lset words 9 ${vpc}_probe
    lset lines $i $words
    set break($node) $vpc
}
if {![info exists break(a)] || ![info exists break(b)]} {
    error "cmfb: found loops for nodes [lsort [array names break]], expected a and b"
}

# probes inside the gyrator: series source from driver to loads, current into the driver side
set probes {}
foreach node {a b} {
    lappend probes "vtian_$node $break($node)_probe $break($node) dc 0 ac 0"
    lappend probes "itian_$node 0 $break($node) dc 0 ac 0"
}
set lines [linsert $lines $stop {*}$probes]
set channel [open [file join $folder cells_probe.spice] w]
puts $channel [join $lines \n]
close $channel

# deck
set deck [list "* napvhf common-mode loop gain" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include [file join $folder cells_probe.spice]" \
    ".include [file join $root spice napvhf.spice]" \
    ".include [file join $root benches surround.spice]" \
    ".include [file join $root benches code_dc.spice]" \
    "vsupply vdd 0 {vdd}" "ven den 0 {vdd}" "vsource sourcep 0 0" \
    ".control" "set num_threads=1"]
foreach code {0 255} {
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend deck "alter vb$bit dc = [expr {($code >> $bit) & 1 ? $env(SIGNOFF_VDD) : 0}]"
    }
    lappend deck "op" \
        "let cm_a = (v(xdut.ap) + v(xdut.an)) / 2" \
        "let cm_b = (v(outp) + v(outn)) / 2" \
        "echo \"\$&cm_a \$&cm_b\" > cm_$code.txt" \
        "destroy \$curplot"
    foreach node {a b} {
        set source v.xdut.xgyrator.vtian_$node
        set injection i.xdut.xgyrator.itian_$node
        set x xdut.xgyrator.$break($node)
        lappend deck "alter $source acmag = 1" "alter $injection acmag = 0" \
            "ac dec 20 1e3 2e10" \
            "wrdata voltage_${node}_$code.txt v($x) v(${x}_probe)" \
            "destroy \$curplot" \
            "alter $source acmag = 0" "alter $injection acmag = 1" \
            "ac dec 20 1e3 2e10" \
            "wrdata current_${node}_$code.txt -i($source)" \
            "destroy \$curplot" \
            "alter $injection acmag = 0"
    }
}
lappend deck ".endc" ".end"
set channel [open [file join $folder loop.sp] w]
puts $channel [join $deck \n]
close $channel

cd $folder
if {[catch {exec ngspice -b [file join $folder loop.sp] > [file join $folder loop.log] 2>@1} message]} {
    error "cmfb: ngspice failed ($message); see [file join $folder loop.log]"
}
set channel [open [file join $folder loop.log] r]
set log [read $channel]
close $channel
foreach line [split $log \n] {
    if {[regexp -nocase {^\s*error} $line]} {
        error "cmfb: ngspice reported '$line'; see [file join $folder loop.log]"
    }
}

# margins, the worse of the two codes for each loop
set figures {}
set worst {}
foreach node {a b} {
    set results {}
    foreach code {0 255} {
        set voltages [vhfmeas::read_table [file join $folder voltage_${node}_$code.txt] 6]
        set currents [vhfmeas::read_table [file join $folder current_${node}_$code.txt] 3]
        if {[llength $voltages] != [llength $currents]} {
            error "cmfb: the two sweeps of loop $node at code $code differ in length"
        }
        set freqs {}
        set re {}
        set im {}
        foreach row $voltages current $currents {
            lassign $row f xr xi f2 yr yi
            lassign $current f3 ir ii
            set loop [vhfmeas::tian [list $xr $xi] [list $yr $yi] [list $ir $ii]]
            lappend freqs $f
            lappend re [lindex $loop 0]
            lappend im [lindex $loop 1]
        }
        set result [vhfmeas::margins $freqs $re $im]
        lappend results $result
        lassign [lindex [vhfmeas::read_table [file join $folder cm_$code.txt] 2] 0] cm(a) cm(b)
        lappend figures dc_gain_${node}_${code}_db [expr {20.0 * log10(hypot([lindex $re 0], [lindex $im 0]))}] \
            crossover_${node}_${code}_mhz [expr {[dict get $result fc] / 1e6}] \
            cm_${node}_${code}_v $cm($node)
    }
    set margin [vhfmeas::worst_margins $results]
    if {[dict get $margin bound]} {
        puts "note: loop $node never reaches -180 degrees below 20 GHz at one code; its gain margin there is the bound at 20 GHz"
    }
    lappend worst phase_margin_${node}_deg [dict get $margin pm] gain_margin_${node}_db [dict get $margin gm]
}
vhfmeas::figures [concat $figures $worst]
