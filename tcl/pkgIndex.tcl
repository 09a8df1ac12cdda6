package ifneeded vhfmeas 1.0 [list source [file join $dir vhfmeas.tcl]]
