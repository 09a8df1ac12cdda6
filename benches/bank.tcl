# Top of the filter's range with vhf_capbank extracted, and each bank line alone
# at codes 0 and 255: its capacitance against the schematic's and its Q at f0
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require vhfmeas

set root [file dirname [file dirname [file normalize [info script]]]]
vhfmeas::signoff_env bank {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
# the wire load that the schematic carried on each line before the bank was drawn
set estimate_ff 180.0

proc write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The schematic bank under its own name, beside the extraction
set schematic [file join $folder bank_schematic.spice]
set lines [vhfmeas::xschem_subckt [file join $root build netlists vhf_capbank.spice] vhf_capbank]
write_deck $schematic [lmap line $lines {
    regsub {^\.subckt vhf_capbank } $line {.subckt vhf_capbank_schematic } line
    set line
}]

# Filter at codes 0 and 255, with the operating point of node B's lines and V_K
set deck [list "* napvhf at codes 0 and 255, vhf_capbank extracted" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root spice napvhf.spice]" \
    ".include [file join $root benches surround.spice]" \
    ".include [file join $root benches code_dc.spice]" \
    ".include [file join $root benches nodeset.spice]" \
    "vsupply vdd 0 {vdd}" "ven den 0 {vdd}" "vsource sourcep 0 dc 0 ac 0.5" \
    ".control" "set num_threads=1" "option reltol=1e-4" \
    {*}[vhfmeas::code_lines 0 $vdd] "op" \
    "let line_level = (v(outp) + v(outn)) / 2" "let vk_level = v(xdut.vk)" \
    {echo "$&line_level $&vk_level" > op.txt} "destroy \$curplot" "save outp outn"]
foreach code {0 255} {
    lappend deck {*}[vhfmeas::code_lines $code $vdd] "ac dec 50 1e7 1.5e9" \
        "wrdata ac_$code.txt v(outp) - v(outn)" "destroy \$curplot"
}
lappend deck ".endc" ".end"
write_deck [file join $folder filter.sp] $deck
vhfmeas::run_ngspice [file join $folder filter.sp] [file join $folder filter.log]

set f0 [dict create]
foreach code {0 255} {
    dict set f0 $code [dict get [vhfmeas::bandpass {*}[vhfmeas::read_ac [file join $folder ac_$code.txt]]] f0]
}
lassign [lindex [vhfmeas::read_table [file join $folder op.txt] 2] 0] line_level vk_level

# Bank alone: the extraction and the schematic, lines held at node B's level
# through their own sources, each line driven in turn at the filter's f0
set deck [list "* vhf_capbank lines alone, extraction and schematic" \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".include $schematic" \
    "vsupply vdd 0 {vdd}" "vkeep vk 0 dc $vk_level" "vhold hold 0 dc 0" "vseat seatb 0 {vdd}"]
foreach bit {7 6 5 4 3 2 1 0} {
    lappend deck "vb$bit b$bit 0 dc 0"
}
foreach {view cell} {drawn vhf_capbank schematic vhf_capbank_schematic} {
    lappend deck "x$view ${view}_p ${view}_n b7 b6 b5 b4 b3 b2 b1 b0 vk 0 hold seatb vdd $cell"
    foreach side {p n} {
        lappend deck "v${view}_$side ${view}_$side 0 dc $line_level ac 0"
    }
}
lappend deck ".control" "set num_threads=1"
foreach code {0 255} {
    set f [dict get $f0 $code]
    lappend deck {*}[vhfmeas::code_lines $code $vdd]
    foreach view {drawn schematic} {
        foreach side {p n} {
            set source v${view}_$side
            lappend deck "alter $source acmag = 1" "ac lin 1 $f $f" \
                "let y = -i($source)" "let re = real(y)" "let im = imag(y)" \
                "echo \"\$&re \$&im\" > y_${view}_${side}_$code.txt" "destroy \$curplot" \
                "alter $source acmag = 0"
        }
    }
}
lappend deck ".endc" ".end"
write_deck [file join $folder alone.sp] $deck
vhfmeas::run_ngspice [file join $folder alone.sp] [file join $folder alone.log]

set pi [expr {acos(-1.0)}]
set figures [list f0_top_mhz [expr {[dict get $f0 0] / 1e6}] f0_255_mhz [expr {[dict get $f0 255] / 1e6}]]
foreach code {0 255} {
    set w [expr {2.0 * $pi * [dict get $f0 $code]}]
    foreach view {drawn schematic} {
        foreach side {p n} {
            lassign [lindex [vhfmeas::read_table [file join $folder y_${view}_${side}_$code.txt] 2] 0] re im
            if {$re <= 0 || $im <= 0} {
                error "bank: line $side ($view) at code $code is not a lossy capacitor (Y = $re + j$im S)"
            }
            set c($view,$side) [expr {$im / $w * 1e15}]
            set q($view,$side) [expr {$im / $re}]
        }
    }
    foreach side {p n} {
        lappend figures line_${side}_${code}_ff $c(drawn,$side) \
            added_${side}_${code}_ff [expr {$c(drawn,$side) - $c(schematic,$side)}] \
            q_${side}_$code $q(drawn,$side)
    }
    lappend figures schematic_${code}_ff $c(schematic,p) q_schematic_$code $q(schematic,p)
}
lappend figures estimate_ff $estimate_ff
vhfmeas::figures $figures
