# Datasheet tables and plots from a whole sign-off run and the model's runs:
# tclsh scripts/datasheet.tcl RUN_ROOT SPECTRUM_FOLDER
package require csv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require vhfmeas

if {[llength $argv] != 2} {
    error "usage: tclsh scripts/datasheet.tcl RUN_ROOT SPECTRUM_FOLDER"
}
lassign [lmap path $argv {file normalize $path}] run spectrum
set spec [file join $run build signoff napvhf spec]
set leaves {vhf_gyrator vhf_gm_in vhf_capbank vhf_bias}
set work [file join $root build datasheet]
set plots [file join $root doc plots]
file mkdir $work $plots
set corners {tt slow fast}

proc read_file {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The run

if {[catch {exec git -C $run rev-parse --short HEAD} commit]} {
    error "datasheet: $run is not a git work tree"
}
if {[exec git -C $run status --porcelain --untracked-files=no] ne ""} {
    error "datasheet: $run has changes that are not committed, so no commit names its run"
}
set run_name "the whole sign-off run of commit $commit"
set spectrum_commit [string trim [read_file [file join $spectrum commit.txt]]]

# Tables of a configuration, every [[spec]] (or other) table as a dict of its keys
proc read_rows {paths {table spec}} {
    set rows {}
    foreach path $paths {
        set inside 0
        foreach line [split [read_file $path] \n] {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                set inside [expr {$line eq "\[\[$table\]\]"}]
                if {$inside} {
                    lappend rows {}
                }
                continue
            }
            if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                regexp {^"(.*)"$} $value -> value
                set row [lindex $rows end]
                dict set row $key $value
                lset rows end $row
            }
        }
    }
    return $rows
}

# values.csv of a run: value(ROW,WHERE)
proc read_values {path arrayName} {
    upvar $arrayName value
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the expected header"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where number
        if {![string is double -strict $number]} {
            error "datasheet: $path: '$line' holds no value"
        }
        set value($row,$where) $number
    }
}

# Figures a bench printed in one run folder
proc figures_of {folder} {
    foreach name {post.log command.log} {
        set path [file join $folder $name]
        if {[file readable $path]} {
            set result {}
            foreach line [split [read_file $path] \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> key number]} {
                    dict set result $key $number
                }
            }
            if {[dict size $result] > 0} {
                return $result
            }
        }
    }
    error "datasheet: no figures in $folder"
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    join $parts ", "
}

proc passes {row number} {
    expr {!(([dict exists $row min] && $number < [dict get $row min]) ||
            ([dict exists $row max] && $number > [dict get $row max]))}
}

proc number {x} {
    format %.4g $x
}

set rows [read_rows [list [file join $run signoff napvhf.limits.toml] [file join $run signoff napvhf.toml]]]
read_values [file join $spec values.csv] value
foreach leaf $leaves {
    lappend leaf_rows {*}[read_rows [list [file join $run signoff $leaf.limits.toml]]]
    read_values [file join $run build signoff $leaf spec values.csv] leaf_value
}
set pending [read_file [file join $run signoff pending]]

# Rows at the three corners, in the order of the configuration
proc corner_table {rows arrayName source} {
    global corners pending
    upvar $arrayName value
    set lines [list "| Row | Limit | Unit | tt | slow | fast | Source | Status |" "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set name [dict get $row name]
        if {[dict exists $row at] || [dict exists $row samples]} {
            continue
        }
        set cells {}
        set missed {}
        set seen 0
        foreach corner $corners {
            if {[info exists value($name,$corner)]} {
                set x $value($name,$corner)
                lappend cells [number $x]
                incr seen
                if {![passes $row $x]} {
                    lappend missed $corner
                }
            } else {
                lappend cells "not held"
            }
        }
        if {$seen == 0} {
            continue
        }
        set status [expr {[llength $missed] ? "missed at [join $missed {, }]" : "met"}]
        if {[dict exists $row stretch] && $status ne "met"} {
            set status "stretch, $status"
        } elseif {$status ne "met" && [string first ":spec:$name " $pending] >= 0} {
            set status "$status, pending"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set origin [expr {[string match model_* $name] ? "model" : $source}]
        if {$name eq "core_cmfb_phase_margin"} {
            # the core's own bench: the core extracted, the bias from its schematic
            set origin "transistors, core extracted"
        }
        lappend lines "| $name | [limit_text $row] | $unit | [join $cells { | }] | $origin | $status |"
    }
    join $lines \n
}

set source "transistors, every leaf extracted"
set tables(rows) [corner_table $rows value $source]
set tables(leaves) [corner_table $leaf_rows leaf_value $source]

# Rows at other points of the ranges: those with conditions of their own in the filter's
# configuration, and every row of the configuration at the crossings of passives against
# transistors, from the same run
set settings {}
foreach corner [read_rows [list [file join $run signoff napvhf.limits.toml] \
        [file join $run signoff napvhf_rc.toml]] corner] {
    set passives typical
    if {[dict exists $corner res]} {
        set passives [dict get $corner res]
        if {[dict get $corner cap] ne $passives} {
            error "datasheet: the corner [dict get $corner name] pairs res and cap of two kinds"
        }
    }
    dict set settings [dict get $corner name] [list [dict get $corner process] \
        [dict get $corner temp] [dict get $corner vdd] $passives]
}
proc conditions {where} {
    global settings
    set words [split $where]
    set corner [lindex $words 0]
    if {![dict exists $settings $corner]} {
        error "datasheet: no settings for the corner $corner"
    }
    lassign [dict get $settings $corner] process temp vdd rc
    foreach word [lrange $words 1 end] {
        if {![regexp {^(temp|vdd)=(\S+)$} $word -> key number]} {
            error "datasheet: cannot read the condition '$word' of '$where'"
        }
        set $key [expr {$number + 0}]
    }
    return "$process, $temp C, $vdd V, $rc R and C"
}
proc other_rows {rows arrayName} {
    global pending
    upvar $arrayName value
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set keys [lsort [array names value "$name,*"]]
        if {[llength $keys] == 0} {
            error "datasheet: no value of $name in the run"
        }
        foreach key $keys {
            set x $value($key)
            set status [expr {[passes $row $x] ? "met" : "missed"}]
            if {$status ne "met" && [string first ":spec:$name " $pending] >= 0} {
                set status "$status, pending"
            }
            set where [string range $key [string length "$name,"] end]
            lappend lines "| $name | [conditions $where] | [limit_text $row] | $unit | [number $x] | $status |"
        }
    }
    return $lines
}
set hot [list "| Row | Conditions | Limit | Unit | Value | Status |" "|---|---|---|---|---|---|"]
set at_rows {}
foreach row $rows {
    if {[dict exists $row at]} {
        lappend at_rows $row
    }
}
lappend hot {*}[other_rows $at_rows value]
set rc_rows [read_rows [list [file join $run signoff napvhf_rc.toml]]]
read_values [file join $run build signoff napvhf_rc spec values.csv] rc_value
lappend hot {*}[other_rows $rc_rows rc_value]

# Mismatch
set mismatch [list "| Row | Limit | Unit | Samples | Lowest | Highest | Status |" "|---|---|---|---|---|---|---|"]
foreach row $rows {
    set name [dict get $row name]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {[dict exists $row samples]} {
        set samples {}
        foreach key [array names value "$name,tt sample *"] {
            lappend samples $value($key)
        }
        if {[llength $samples] != [dict get $row samples]} {
            error "datasheet: $name has [llength $samples] samples, not [dict get $row samples]"
        }
        set low [tcl::mathfunc::min {*}$samples]
        set high [tcl::mathfunc::max {*}$samples]
        set status [expr {[passes $row $low] && [passes $row $high] ? "met" : "missed"}]
        lappend mismatch "| $name | [limit_text $row] | $unit | [llength $samples] | [number $low] | [number $high] | $status |"
    }
}
set tables(hot) [join $hot \n]

# The ends of the range and NF over the operating conditions: the worst point of every
# row that holds them, at the corners and at every other point of both configurations.
# points: {name conditions value row} of every value of both configurations
set points {}
foreach {rowList arrayName} {rows value rc_rows rc_value} {
    foreach row [set $rowList] {
        set name [dict get $row name]
        foreach key [array names $arrayName "$name,*"] {
            lappend points [list $name [string range $key [string length "$name,"] end] \
                [set ${arrayName}($key)] $row]
        }
    }
}
# worst NAMES PICK PATTERN: {value conditions status} of the lowest (min) or highest (max)
# value of the rows NAMES whose conditions match PATTERN; each row must have a value
proc worst {names pick {pattern *}} {
    global points
    set best {}
    foreach name $names {
        if {[lsearch -exact -index 0 $points $name] < 0} {
            error "datasheet: no value of $name in the run"
        }
    }
    foreach point $points {
        lassign $point name where x row
        if {$name ni $names || ![string match $pattern $where]} {
            continue
        }
        if {$best eq "" || ($pick eq "min" ? $x < [lindex $best 0] : $x > [lindex $best 0])} {
            set best [list $x [conditions $where] [expr {[passes $row $x] ? "met" : "missed"}]]
        }
    }
    if {$best eq ""} {
        error "datasheet: no value of [join $names {, }] matches '$pattern'"
    }
    return $best
}
proc worst_text {best unit} {
    lassign $best x where
    return "[number $x] $unit ($where)"
}
# met if each worst point is, else the conditions of each worst point that is not
proc status_of {args} {
    set missed {}
    foreach best $args {
        if {[lindex $best 2] ne "met" && [lindex $best 1] ni $missed} {
            lappend missed [lindex $best 1]
        }
    }
    expr {[llength $missed] ? "missed at [join $missed {; }]" : "met"}
}
set top [worst {tuning_top tuning_top_slow_85c tuning_top_ff_rc_high} min]
set bottom [worst {tuning_bottom tuning_bottom_fast_m20c tuning_bottom_ss_rc_low} max]
set nf_rows {nf nf_supply_temp nf_rc}
set noisiest [worst $nf_rows max]
set typical_hot [worst $nf_rows max {tt*temp=85*}]
set tables(over_range) [join [list \
    "| Range over these conditions | code 0 at least [worst_text $top MHz]; code 255 at most [worst_text $bottom MHz]: [status_of $top $bottom] |" \
    "| NF over these conditions | at most [worst_text $noisiest dB]; typical parts at 85 C at most [worst_text $typical_hot dB]: [status_of $noisiest $typical_hot] |"] \n]
set tables(mismatch) [join $mismatch \n]

# Supply current at every corner
set lines [list "| Corner | Supply current, en high (mA) | Supply current, en low (uA) |" "|---|---|---|"]
foreach corner $corners {
    set on [dict get [figures_of [file join $spec startup $corner]] idd_ma]
    set off [dict get [figures_of [file join $spec enable $corner]] idd_off_ua]
    lappend lines "| $corner | [number $on] | [number $off] |"
}
set tables(current) [join $lines \n]

# The model against the transistors
set lines [list "| Corner | Code | f0, transistors (MHz) | f0, model (MHz) | f0 error (%) | Q, transistors | Q, model | Q over all codes | Largest step (%) | IIP3, transistors (dBm) | IIP3, model (dBm) |" \
    "|---|---|---|---|---|---|---|---|---|---|---|"]
foreach corner $corners {
    set model($corner) [figures_of [file join $spec model $corner]]
    dict with model($corner) {
        set linear_iip3 "not held"
        if {[file isdirectory [file join $spec linearity $corner]]} {
            set linear_iip3 [number [dict get [figures_of [file join $spec linearity $corner]] iip3_dbm]]
        }
        lappend lines "| $corner | $code | [number $f0_transistor_mhz] | [number $f0_model_mhz] | [number $f0_error_pct] | [number $q_transistor] | [number $q_model] | [number $q_lowest] to [number $q_highest] | [number $step_pct] | $linear_iip3 | [number $iip3_dbm] |"
    }
}
set tables(model) [join $lines \n]

# Multi-channel spectrum
set tables(spectrum) [string trim [read_file [file join $spectrum spectrum.md]]]

# Crossings, from their own report: each row's value at the cold and the hot crossing
set crossing {}
foreach line [split [read_file [file join $root doc crossings.md]] \n] {
    if {[regexp {^## (cross_\w+)} $line -> crossing]} {
        continue
    }
    if {$crossing eq "" || ![string match "| *" $line]} {
        continue
    }
    set cells [split $line |]
    foreach item [split [lindex $cells 3] {;}] {
        if {[regexp {^\s*(\w+): (met|missed)(?: on the \w+)?: (\S+) ?(\S*) \(} $item -> row status number unit]} {
            if {![string match *_fast_1v62 $row]} {
                set crossed($row,$crossing) [list $number $status $unit]
                set crossing_rows($row) 1
            }
        }
    }
}
if {[array size crossed] == 0} {
    error "datasheet: doc/crossings.md holds no rows"
}
set lines [list "| Row | Unit | Cold crossing | Hot crossing |" "|---|---|---|---|"]
foreach row $rows {
    set name [dict get $row name]
    if {![info exists crossing_rows($name)]} {
        continue
    }
    set cells {}
    set unit ""
    foreach where {cross_cold cross_hot} {
        if {[info exists crossed($name,$where)]} {
            lassign $crossed($name,$where) number status unit
            lappend cells [expr {$status eq "met" ? [number $number] : "[number $number], missed"}]
        } else {
            lappend cells "not run"
        }
    }
    lappend lines "| $name | $unit | [join $cells { | }] |"
}
set tables(crossings) [join $lines \n]

# Plots

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    write_file $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "datasheet: gnuplot failed: $message"
    }
}
set terminal "set terminal pngcairo size 720,440 font 'sans,10'"

# AC response over codes at typical: model lines, transistor points
set commands {}
lappend commands "plot '[file join $spec model tt curves.txt]' using (\$2/1e6):3 with lines lc rgb '#3060a0' title 'model, codes 0, 32 .. 224, 255'"
foreach target {45 100 180} {
    set data [file join $work ac_$target.txt]
    set channel [open $data w]
    lassign [vhfmeas::read_ac [file join $spec selectivity tt ac_$target.txt]] freqs mags
    foreach f $freqs mag $mags {
        if {$f >= 20e6 && $f <= 600e6} {
            puts $channel "$f [vhfmeas::db $mag]"
        }
    }
    close $channel
    lappend commands "'$data' every 4 using (\$1/1e6):2 with points pt 7 ps 0.4 lc rgb '#c03020' title [expr {$target == 45 ? "'transistors, codes nearest 45, 100, 180 MHz'" : "''"}]"
}
gnuplot "$terminal
set output '[file join $plots response.png]'
set logscale x
set xrange \[20:600\]
set yrange \[-30:20\]
set grid
set xlabel 'frequency (MHz)'
set ylabel 'gain, outputs over input pins (dB)'
set title 'AC response at typical ($run_name and its model)' font ',9'
set key bottom center font ',8'
[join $commands {, }]
"

# f0 and Q against code at three corners
set points [file join $work tuning_points.txt]
set channel [open $points w]
foreach corner $corners {
    set selectivity [figures_of [file join $spec selectivity $corner]]
    set found [regexp -all -inline {find_code: target \S+ Hz, code (\d+), f0 (\S+) Hz} [read_file [file join $spec selectivity $corner run.log]]]
    if {[llength $found] != 9} {
        error "datasheet: selectivity at $corner did not report three codes"
    }
    foreach {- code f0} $found target {45 100 180} {
        puts $channel "$corner $code [expr {$f0 / 1e6}] [dict get $selectivity q_$target]"
    }
    set tuning [figures_of [file join $spec tuning $corner]]
    puts $channel "$corner 0 [dict get $tuning f0_top_mhz] NaN"
    puts $channel "$corner 255 [dict get $tuning f0_bottom_mhz] NaN"
}
close $channel
set colours {tt '#3060a0' slow '#208040' fast '#c03020'}
set f0_plots {}
set q_plots {}
foreach corner $corners {
    set colour [dict get $colours $corner]
    set table [file join $spec model $corner codes_table.txt]
    lappend f0_plots "'$table' using 1:(\$2/1e6) with lines lc rgb $colour title 'model, $corner'" \
        "'< grep ^$corner $points' using 2:3 with points pt 7 ps 0.7 lc rgb $colour title 'transistors, $corner'"
    lappend q_plots "'$table' using 1:3 with lines lc rgb $colour notitle" \
        "'< grep ^$corner $points' using 2:4 with points pt 7 ps 0.7 lc rgb $colour notitle"
}
gnuplot "set terminal pngcairo size 720,560 font 'sans,10'
set output '[file join $plots tuning.png]'
set multiplot layout 2,1 title 'f0 and Q against the code ($run_name)' font ',9'
set grid
set xrange \[0:255\]
set logscale y
set ylabel 'f0 (MHz)'
set key top right font ',8'
plot [join $f0_plots {, }]
unset logscale y
set yrange \[2.5:6\]
set xlabel 'code'
set ylabel 'Q'
plot 3 with lines dt 2 lc rgb 'black' notitle, 5.5 with lines dt 2 lc rgb 'black' notitle, [join $q_plots {, }]
unset multiplot
"

# Two-tone output spectrum at slow over the linearity bench's window, 0.3 to 1.3 us, 1 MHz bins
lassign [vhfmeas::columns [vhfmeas::read_table [file join $spec linearity slow tones.txt] 4]] times output
set data [file join $work twotone.txt]
set channel [open $data w]
for {set mhz 90} {$mhz <= 110} {incr mhz} {
    set amplitude [vhfmeas::tone $times $output [expr {$mhz * 1e6}] 0.3e-6 1.3e-6]
    puts $channel "$mhz [expr {20.0 * log10(max($amplitude, 1e-9))}]"
}
close $channel
set linear_slow [figures_of [file join $spec linearity slow]]
gnuplot "$terminal
set output '[file join $plots twotone.png]'
set grid
set xrange \[89:111\]
set yrange \[-100:0\]
set xlabel 'frequency (MHz)'
set ylabel 'differential output (dBV)'
set title 'Two -20 dBm tones, slow corner, IIP3 [number [dict get $linear_slow iip3_dbm]] dBm ($run_name)' font ',9'
plot '$data' using 1:(-100):(0):(\$2 + 100) with vectors nohead lw 3 lc rgb '#3060a0' notitle
"

# Start-up: supply current after the supply ramp
set commands {}
foreach corner $corners {
    lappend commands "'[file join $spec startup $corner supply.txt]' using (\$1*1e6):(\$2*1e3) with lines lc rgb [dict get $colours $corner] title '$corner'"
}
gnuplot "$terminal
set output '[file join $plots startup.png]'
set grid
set xlabel 'time (us), supply ramp 0 to vdd in 1 us'
set ylabel 'supply current (mA)'
set key bottom right
set title 'Start-up ($run_name)' font ',9'
plot [join $commands {, }]
"

# Multi-channel spectrum from its own run
file copy -force [file join $spectrum spectrum.png] [file join $plots spectrum.png]

# The drawn leaves
foreach leaf $leaves {
    set png [file join $plots layout_$leaf.png]
    file delete $png
    if {[catch {exec tclsh [file join $root scripts plot_layout.tcl] [file join $run build gds $leaf.gds] \
            $png [file join $work layout_$leaf] 2>@1} message]} {
        error "datasheet: the layout plot of $leaf failed: $message"
    }
    if {![file exists $png]} {
        error "datasheet: no layout_$leaf.png was written"
    }
}
file delete [file join $plots layout.png]

# The datasheet from its template
set text [read_file [file join $root doc datasheet.md.in]]
set text [string map [list @RUN@ $run_name @SPECTRUM_RUN@ "a model run of commit $spectrum_commit"] $text]
foreach name [array names tables] {
    set text [string map [list "@TABLE:$name@" $tables($name)] $text]
}
if {[regexp {@[A-Z_:a-z]+@} $text missing]} {
    error "datasheet: the template's $missing has no value"
}
write_file [file join $root doc datasheet.md] \
    "<!-- Generated by scripts/datasheet.tcl from doc/datasheet.md.in; edit the template -->\n$text"
puts "datasheet: doc/datasheet.md and doc/plots from $run_name"
