# Model parameters from the transistors at this corner, then the model over every code
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas
package require vhfmodel

set root [file dirname [file dirname [file normalize [info script]]]]
vhfmeas::signoff_env model {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set pi [expr {acos(-1.0)}]

# The filter with both gyrator nodes brought out as ports, so that the decks can
# inject into node A and hold it. Nothing else in the netlist changes.
proc write_with_nodes {source target old new} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {[regsub -all -line $old $text $new text] != 1} {
        error "model: expected one match of '$old' in $source"
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}
write_with_nodes [file join $root spice napvhf.spice] [file join $folder napvhf_nodes.spice] \
    {^\.subckt napvhf (.*)$} {.subckt napvhf \1 ap an}
write_with_nodes [file join $root benches surround.spice] [file join $folder surround_nodes.spice] \
    {^(xdut .*) napvhf$} {\1 ap an napvhf}

proc deck_head {title} {
    global env folder root
    list "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $folder napvhf_nodes.spice]" \
        ".include [file join $folder surround_nodes.spice]" \
        ".include [file join $root benches code_dc.spice]" \
        ".csparam vdd = {vdd}" \
        "vsupply vdd 0 {vdd}" "ven den 0 {vdd}"
}

proc write_deck {name lines} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel [join $lines \n]
    close $channel
    vhfmeas::run_ngspice [file join $folder $name] [file join $folder [file rootname $name].log]
}

# Admittances: the code nearest 100 MHz, then code 0 and each bit alone
set basis {0 1 2 4 8 16 32 64 128}
set sweep "ac lin 5 20e6 180e6"
set nodes "v(ap) - v(an) v(outp) - v(outn)"
set deck [concat [deck_head "napvhf node admittances for the model"] [list \
    "vsource sourcep 0 dc 0 ac 0.5" \
    "iinja an ap dc 0 ac 0" \
    "iinjb outn outp dc 0 ac 0" \
    ".control" "set num_threads=1" "save ap an outp outn inp inn" "let target = 100e6" ".endc" \
    ".include [file join $root benches find_code.ctl]" \
    ".control" \
    "echo \"\$&code\" > code.txt" \
    "op" \
    "let cm = (v(outp) + v(outn)) / 2" \
    "echo \"\$&cm\" > vcm.txt" \
    "destroy \$curplot" \
    "ac dec 200 30e6 300e6" \
    "wrdata response.txt v(outp) - v(outn)" \
    "destroy \$curplot" \
    $sweep \
    "wrdata input.txt $nodes v(inp) - v(inn)" \
    "destroy \$curplot" \
    "alter vsource acmag = 0"]]
foreach code [concat centre $basis] {
    if {$code ne "centre"} {
        lappend deck {*}[vhfmeas::code_lines $code $vdd]
    }
    lappend deck "alter iinja acmag = 1" $sweep "wrdata inject_a_$code.txt $nodes" "destroy \$curplot" \
        "alter iinja acmag = 0" "alter iinjb acmag = 1" $sweep "wrdata inject_b_$code.txt $nodes" \
        "destroy \$curplot" "alter iinjb acmag = 0"
}
lappend deck "alter ven dc = 0" "op" "let cm = (v(outp) + v(outn)) / 2" "echo \"\$&cm\" > vcm_off.txt" \
    ".endc" ".end"
write_deck admittance.sp $deck

proc read_value {name} {
    global folder
    set value [lindex [vhfmeas::read_table [file join $folder $name] 1] 0 0]
    if {![string is double -strict $value]} {
        error "model: $name holds no number"
    }
    return $value
}
set centre [expr {int([read_value code.txt])}]

# Complex columns of a wrdata table: for each row, frequency and one {re im} a vector
proc read_complex {name count} {
    global folder
    set rows {}
    foreach row [vhfmeas::read_table [file join $folder $name] [expr {3 * $count}]] {
        set values [list [lindex $row 0]]
        for {set i 0} {$i < $count} {incr i} {
            lappend values [lrange $row [expr {3 * $i + 1}] [expr {3 * $i + 2}]]
        }
        lappend rows $values
    }
    return $rows
}

# Admittance matrices over the sweep, by frequency, for each code the deck injected at
foreach code [concat centre $basis] {
    set admittances($code) {}
    foreach a [read_complex inject_a_$code.txt 2] b [read_complex inject_b_$code.txt 2] {
        lappend admittances($code) [lindex $a 0] [vhfmeas::admittance [lrange $a 1 2] [lrange $b 1 2]]
    }
}

# Capacitance (mean of the sweep) and conductance a + b f^2 of one node
proc node {code key} {
    global pi admittances
    set freqs {}
    set conductances {}
    set capacitance 0.0
    foreach {f y} $admittances($code) {
        lassign [dict get $y $key] re im
        lappend freqs $f
        lappend conductances $re
        set capacitance [expr {$capacitance + $im / (2.0 * $pi * $f)}]
    }
    lassign [vhfmeas::quadratic_fit $freqs $conductances] g g_f2
    list [expr {$capacitance / [llength $freqs]}] $g $g_f2
}

# Transconductors at 100 MHz at the centre code, excess phase as a delay
foreach {f y} $admittances(centre) {
    if {abs($f - 100e6) < 1.0} {
        set centre_y $y
    }
}
if {![info exists centre_y]} {
    error "model: the admittance sweep holds no point at 100 MHz"
}
set w [expr {2.0 * $pi * 100e6}]
lassign [dict get $centre_y yab] re im
set g1 [expr {-$re}]
set tau1 [expr {$im / ($g1 * $w)}]
lassign [dict get $centre_y yba] re im
set g2 $re
set tau2 [expr {-$im / ($g2 * $w)}]
foreach row [read_complex input.txt 3] {
    if {abs([lindex $row 0] - 100e6) < 1.0} {
        lassign [lrange $row 1 3] va vb vin
    }
}
set current_b [vhfmeas::cadd [vhfmeas::cmul [dict get $centre_y yba] $va] [vhfmeas::cmul [dict get $centre_y ybb] $vb]]
set g3 [lindex [vhfmeas::cdiv $current_b $vin] 0]

# Nodes at code 0 and each bit's share
set params [dict create corner $env(SIGNOFF_CORNER) vcm [read_value vcm.txt] vcm_off [read_value vcm_off.txt] \
    g1 $g1 tau1 $tau1 g2 $g2 tau2 $tau2 g3 $g3]
foreach side {a b} {
    lassign [node 0 y$side$side] c g g_f2
    dict set params c$side $c
    dict set params g$side $g
    dict set params g${side}_f2 $g_f2
    for {set bit 0} {$bit < 8} {incr bit} {
        lassign [node [expr {1 << $bit}] y$side$side] c_on g_on g_f2_on
        dict set params c${side}_bit$bit [expr {$c_on - $c}]
        dict set params g${side}_bit$bit [expr {$g_on - $g}]
        dict set params g${side}_f2_bit$bit [expr {$g_f2_on - $g_f2}]
    }
}

# Cubic terms: both nodes held at zero differential by sources, each gyrator cell
# swept at DC, and the input cell by two tones at 20 and 24 MHz. The tones start at
# zero, and the input coupling (5 pF into 38 kohm, 0.19 us) settles for about 1 us; a
# window from 50 ns put the products 1.9 dB apart on their two sides at slow, and one
# from 1.05 us puts them within 0.1 dB.
set deck [concat [deck_head "napvhf cubic terms for the model"] [list \
    "vsource sourcep tone 0 sin(0 0.1 20e6)" \
    "vsecond tone 0 0 sin(0 0.1 24e6)" \
    "vholda ap an 0" \
    "vholdb outp outn 0" \
    ".control" "set num_threads=1"] [vhfmeas::code_lines $centre $vdd] [list \
    "dc vholdb -0.4 0.4 0.05" \
    "wrdata sweep_b.txt i(vholda) i(vholdb)" \
    "destroy \$curplot" \
    "dc vholda -0.4 0.4 0.05" \
    "wrdata sweep_a.txt i(vholda) i(vholdb)" \
    "destroy \$curplot" \
    "tran 0.5n 1.3u 0 0.5n" \
    "wrdata tones.txt v(inp) - v(inn) i(vholdb)" \
    ".endc" ".end"]]
write_deck cubic.sp $deck

# A cell's current into its node is what the holding source takes; a node's own
# loss draws the opposite.
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder sweep_b.txt] 4]] vb into_a vb_again into_b
dict set params k1 [lindex [vhfmeas::odd_fit $vb $into_a 0.4] 1]
dict set params gb3 [expr {-[lindex [vhfmeas::odd_fit $vb $into_b 0.4] 1]}]
lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder sweep_a.txt] 4]] va into_a va_again into_b
dict set params k2 [expr {-[lindex [vhfmeas::odd_fit $va $into_b 0.4] 1]}]
dict set params ga3 [expr {-[lindex [vhfmeas::odd_fit $va $into_a 0.4] 1]}]

lassign [vhfmeas::columns [vhfmeas::read_table [file join $folder tones.txt] 4]] times vin times_again into_b
set start 1.05e-6
set stop 1.3e-6
set v1 [vhfmeas::phasor $times $vin 20e6 $start $stop]
set v2 [vhfmeas::phasor $times $vin 24e6 $start $stop]
dict set params k3 [vhfmeas::cubic_two_tone $v1 $v2 \
    [vhfmeas::phasor $times $into_b 16e6 $start $stop] [vhfmeas::phasor $times $into_b 28e6 $start $stop]]

set params_file [file join $folder napvhf.params]
vhfmodel::write_params $params $params_file

# Transistors at the centre code
lassign [vhfmeas::read_ac [file join $folder response.txt]] freqs mags
set transistor [vhfmeas::bandpass $freqs $mags]

# The model over every code, from its own impulse responses
set runs [file join $folder model]
set codes {}
for {set code 0} {$code < 256} {incr code} {
    lappend codes $code
}
set model [vhfmodel::response $params_file $codes $runs]
set channel [open [file join $folder codes_table.txt] w]
puts $channel "# code f0_hz q peak_db, napvhf_model at $env(SIGNOFF_CORNER)"
set f0s {}
set qs {}
foreach code $codes {
    set band [dict get $model $code]
    lappend f0s [dict get $band f0]
    lappend qs [dict get $band q]
    puts $channel [format "%d %.6e %.5f %.4f" $code [dict get $band f0] [dict get $band q] [dict get $band peak_db]]
}
close $channel

# Responses of a few codes for the datasheet
set shown {0 32 64 96 128 160 192 224 255}
set grid [vhfmodel::log_grid 20e6 600e6 300]
set channel [open [file join $folder curves.txt] w]
puts $channel "# code f_hz gain_db, napvhf_model at $env(SIGNOFF_CORNER)"
dict for {code mags} [vhfmodel::curves $params_file $shown $grid $runs] {
    foreach f $grid mag $mags {
        puts $channel [format "%d %.6e %.4f" $code $f [vhfmeas::db $mag]]
    }
    puts $channel ""
}
close $channel

# two -20 dBm tones at 99 and 101 MHz, as on the transistors
set iip3 [vhfmodel::two_tone $params_file $centre 99000000 101000000 [expr {sqrt(2.0 * 100.0 * 1e-5)}] $runs]

set centre_band [dict get $model $centre]
vhfmeas::figures [list \
    code $centre \
    f0_transistor_mhz [expr {[dict get $transistor f0] / 1e6}] \
    q_transistor [dict get $transistor q] \
    f0_model_mhz [expr {[dict get $centre_band f0] / 1e6}] \
    q_model [dict get $centre_band q] \
    f0_error_pct [expr {100.0 * abs([dict get $centre_band f0] / [dict get $transistor f0] - 1.0)}] \
    q_error_pct [expr {100.0 * abs([dict get $centre_band q] / [dict get $transistor q] - 1.0)}] \
    q_lowest [tcl::mathfunc::min {*}$qs] \
    q_highest [tcl::mathfunc::max {*}$qs] \
    step_pct [vhfmeas::largest_step $f0s] \
    f0_top_mhz [expr {[lindex $f0s 0] / 1e6}] \
    f0_bottom_mhz [expr {[lindex $f0s end] / 1e6}] \
    iip3_dbm $iip3]
