# Datasheet PNG of a SKY130 layout from its GDS, drawn by Magic's PNM plotter

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plot_layout.tcl input.gds output.png work_folder"
    exit 1
}
lassign [lmap path $argv {file normalize $path}] gds png work
set top [file rootname [file tail $gds]]
set pdk_magic [file join $::env(PDK_ROOT) sky130A libs.tech magic]
file mkdir $work

# Plot width in pixels
# The core is taller than wide; with the title and legend this keeps the
# long side near 1200 px.
set plot_width 760

# Plot raster of 2^downsample internal units, 40 nm here; the full 5 nm
# raster takes minutes for no visible gain at this width
set downsample 3

# Layer groups
# name, colour on white, Magic types drawn in it. Contacts and vias go with a
# layer they join, so that they leave no holes; locali and pwell are not
# listed and stay hidden.
set groups {
    nwell    {248 238 200} {nwell}
    diff     {120 196 120} {ndiff pdiff psubdiff nsubdiff ndiffc pdiffc psubdiffcont nsubdiffcont}
    gate     {205 135 120} {nmos pmos nmoslvt pmoslvt}
    poly     {235 120 120} {poly polycont}
    resistor {240 160  40} {ppolyres xpolycontact}
    metal1   {150 175 240} {metal1 viali}
    metal2   {215 150 225} {metal2 via1}
    metal3   {120 205 215} {metal3 via2}
    mimcap   {190 120 230} {mimcap mimcapcontact}
    metal4   {225 205 120} {metal4 via3}
}

# Legend swatches drawn over another group
# Magic blends overlapping layers; the MIM plate lies on its metal3 plate.
set legend_under {mimcap metal3}

# Block captions
# From the header comments of the block generators in layout/
set captions {
    loads       {{PMOS loads} {of gm1 and gm2}}
    pairs_tails {{NMOS input pairs,} {tails, R_deg array}}
    cmfb_res    {{error amplifiers,} {sense resistors,} {MIM caps, R_Q}}
}

# Magic's PNM colour blend
proc blend {under over} {
    lmap top $over bottom $under {
        expr {max(0, $top - 127 + $bottom / 2)}
    }
}

# Colour map and display styles
# The tech file's PNM style takes its colours from the display styles, which
# come out near white under -dnull; this plot section names its own files.
set colormap [open [file join $work plot.cmap] w]
set dstyle [open [file join $work plot.dstyle] w]
puts $dstyle "# PNM plot styles\n\ndisplay_styles 24"
set index 0
set colours [dict create]
foreach {name colour types} $groups {
    puts $colormap $colour
    dict set colours $name $colour
    puts $dstyle "$index 1 $index 0 solid 0 - plot_$name"
    incr index
}
close $colormap
close $dstyle

# Tech copy with that plot section
set channel [open [file join $pdk_magic sky130A.tech]]
set tech [read $channel]
close $channel
set section "plot\n  style pnm\n"
append section "    color [file join $work plot.cmap]\n"
append section "    dstyle [file join $work plot.dstyle]\n"
foreach {name colour types} $groups {
    foreach type $types {
        append section "    draw $type plot_$name\n"
    }
}
append section "end\n"
if {![regsub {\nplot\n.*?\nend\n} $tech "\n$section" tech]} {
    puts stderr "no plot section in sky130A.tech"
    exit 1
}
set channel [open [file join $work sky130A.tech] w]
puts -nonewline $channel $tech
close $channel

# Magic session: read, show, plot
# Only reading and plotting here; no DRC or extraction in this session.
set visible {}
foreach {name colour types} $groups {
    lappend visible {*}$types
}
set visible [join $visible ,]
set pnm [file join $work layout.pnm]
set channel [open [file join $work plot_session.tcl] w]
puts $channel [join [list \
    "tech load [file join $work sky130A.tech]" \
    "gds read $gds" \
    "load $top" \
    "units microns" \
    "foreach use \[cellname list childinst $top\] {" \
    "    select cell \$use" \
    "    puts \"BLOCK \[lindex \[what -list\] 2 0 1\] \[box values\]\"" \
    "}" \
    "select clear" \
    "select top cell" \
    "puts \"SIZE \[box values\]\"" \
    "expand" \
    "see no *" \
    "see $visible" \
    "plot parameters pnmdownsample $downsample" \
    "plot pnm $pnm $plot_width" \
    "quit -noprompt"] \n]
close $channel
file delete -force $pnm
set log [exec magic -dnull -noconsole -rcfile [file join $pdk_magic sky130A.magicrc] \
    [file join $work plot_session.tcl] </dev/null 2>@1]
set channel [open [file join $work magic.log] w]
puts $channel $log
close $channel
if {![file exists $pnm] || ![regexp {SIZE (\S+) (\S+) (\S+) (\S+)} $log -> left bottom right top_edge]} {
    puts stderr "magic wrote no plot; see [file join $work magic.log]"
    exit 1
}
# the project's own blocks only; kit device cells get no bracket
set blocks {}
foreach {line name x1 y1 x2 y2} [regexp -all -inline -line {^BLOCK (\S+) (\S+) (\S+) (\S+) (\S+)$} $log] {
    if {![string match sky130_fd_pr__* $name]} {
        lappend blocks $line $name $x1 $y1 $x2 $y2
    }
}

# Title
set width [format %.2f [expr {$right - $left}]]
set height [format %.2f [expr {$top_edge - $bottom}]]
set title "$top layout, SKY130, $width x $height um"

# Block brackets and captions, right of the plot
lassign [exec magick identify -format {%w %h} $pnm] pixels_x pixels_y
set margin 12
set column 150
set per_um [expr {$pixels_y / ($top_edge - $bottom)}]
set marks {}
foreach {line cell x1 y1 x2 y2} $blocks {
    set upper [expr {round($margin + ($top_edge - $y2) * $per_um) + 2}]
    set lower [expr {round($margin + ($top_edge - $y1) * $per_um) - 2}]
    set x [expr {$margin + $pixels_x + 10}]
    lappend marks -stroke gray30 -strokewidth 1.5 -fill none \
        -draw "polyline [expr {$x - 5}],$upper $x,$upper $x,$lower [expr {$x - 5}],$lower"
    set lines {}
    if {[dict exists $captions $cell]} {
        set lines [dict get $captions $cell]
    }
    set text_y [expr {($upper + $lower) / 2 - 9 * ([llength $lines] + 1)}]
    lappend marks -stroke none -fill black -font DejaVu-Sans-Bold \
        -draw "text [expr {$x + 8}],$text_y '$cell'" -font DejaVu-Sans
    foreach text $lines {
        incr text_y 18
        lappend marks -draw "text [expr {$x + 8}],$text_y '$text'"
    }
}

# Legend, five columns
set canvas_width [expr {$pixels_x + 2 * $margin + $column}]
set columns 5
set column_width [expr {($canvas_width - 20) / $columns}]
set legend {}
set slot 0
foreach {name colour types} $groups {
    if {[dict exists $legend_under $name]} {
        set under [dict get $colours [dict get $legend_under $name]]
        set colour [blend $under $colour]
    }
    set x [expr {14 + ($slot % $columns) * $column_width}]
    set y [expr {6 + ($slot / $columns) * 24}]
    lappend legend -fill "rgb([join $colour ,])" -stroke gray40 \
        -draw "rectangle $x $y [expr {$x + 16}] [expr {$y + 16}]" \
        -stroke none -fill black -draw "text [expr {$x + 24}],[expr {$y - 1}] '$name'"
    incr slot
}
set legend_height [expr {12 + (($slot + $columns - 1) / $columns) * 24}]

# PNG: title, plot, legend
# Only the plot is quantised, so the file stays small and the legend colours
# stay exact; 8-bit, no alpha, as the canvases would otherwise give 16-bit RGBA.
exec magick \
    ( -size ${canvas_width}x40 xc:white -font DejaVu-Sans -pointsize 18 \
        -fill black -gravity center -annotate +0+2 $title ) \
    ( $pnm +dither -colors 128 -bordercolor white -border $margin \
        -background white -gravity east -splice ${column}x0 -gravity northwest \
        -font DejaVu-Sans -pointsize 14 {*}$marks ) \
    ( -size ${canvas_width}x$legend_height xc:white -font DejaVu-Sans \
        -pointsize 14 -gravity northwest {*}$legend ) \
    -append -alpha off -depth 8 -define png:compression-level=9 $png
puts "$png: [exec magick identify -format {%w x %h, %k colours} $png],\
    [file size $png] bytes"
