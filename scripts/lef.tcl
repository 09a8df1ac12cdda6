# LEF abstract of one drawn leaf from its GDS: pins on their metal, the rest obstruction
set cell $env(CELL)
set root [file dirname [file dirname [file normalize [info script]]]]
gds read [file join $root build gds $cell.gds]
load $cell
select top cell
lef write [file join $root build lef $cell.lef] -hide
quit -noprompt
