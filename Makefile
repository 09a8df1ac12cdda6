# napvhf build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := vhf_bias vhf_gm_in vhf_gyrator vhf_capbank
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIG   := signoff/napvhf.toml

.PHONY: all main netlists check signoff clean

all: main

# the filter at typical: f0, Q and gain at the codes nearest 45, 100 and 180 MHz
main: netlists
	signoff sim $(CONFIG) selectivity --corner tt --samples 0 --out build/main

netlists: $(NETLISTS)

# xschem exits non-zero on an open pin or a missing symbol but still writes a netlist,
# so a failed run removes its output.
build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(@D) $< || { rm -f $@; exit 1; }

check: netlists
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
