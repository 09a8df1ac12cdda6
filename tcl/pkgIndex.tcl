package ifneeded vhfmeas 1.0 [list source [file join $dir vhfmeas.tcl]]
package ifneeded vhfmodel 1.0 [list source [file join $dir vhfmodel.tcl]]
