# napvhf build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := vhf_bias vhf_gm_in vhf_gyrator vhf_capbank
NETLISTS := $(CELLS:%=build/netlists/%.spice)
# every layout/vhf_*.tcl draws the leaf of its name; the others are its blocks and helpers
DRAWN    := $(patsubst layout/%.tcl,%,$(wildcard layout/vhf_*.tcl))
LAYOUT   := $(DRAWN:%=build/gds/%.gds)
LEF      := $(DRAWN:%=build/lef/%.lef)
EXTRACTED := $(DRAWN:%=build/extracted/%.merged.spice)
CONFIG   := signoff/napvhf.toml
# the leaves as both filter configurations list them
CELLS_TOML := signoff/napvhf.cells.toml
LEAVES   := $(DRAWN:%=signoff/%.toml)
# the filter at the crossings of passives against transistors
CROSSED  := signoff/napvhf_rc.toml

.PHONY: all main netlists layout extracted check signoff crossings trace spectrum datasheet plot-tools clean

all: main

# the filter at typical: f0, Q and gain at the codes nearest 45, 100 and 180 MHz
main: netlists layout extracted
	signoff sim $(CONFIG) selectivity --corner tt --samples 0 --out build/main

netlists: $(NETLISTS)

# xschem exits non-zero on an open pin or a missing symbol but still writes a netlist,
# so a failed run removes its output.
build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(@D) $< || { rm -f $@; exit 1; }

# Magic reports a script error without failing, so a missing GDS or LEF is the test.
layout: $(LAYOUT) $(LEF)

build/gds/%.gds: layout/%.tcl $(filter-out layout/vhf_%.tcl,$(wildcard layout/*.tcl))
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1
	@test -s $@ || { echo "layout: no $@ was written; see build/gds/$*.log"; exit 1; }

# signoff's extraction of each leaf, its parallel fingers merged so that ngspice parses
# a quarter of the devices; every configuration simulates this netlist
extracted: $(EXTRACTED)

build/extracted/%.merged.spice: build/gds/%.gds build/netlists/%.spice scripts/merge_extracted.tcl tcl/vhfmeas.tcl
	@mkdir -p $(@D)
	rm -f $@ build/extracted/$*.spice
	{ echo 'include = "signoff/napvhf.limits.toml"'; sed '/^extracted = /d' $(CELLS_TOML); } > build/extracted/extract.toml
	signoff extract build/extracted/extract.toml $*
	tclsh scripts/merge_extracted.tcl build/extracted/$*.spice $@

build/lef/%.lef: build/gds/%.gds scripts/lef.tcl
	@mkdir -p $(@D)
	rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) scripts/lef.tcl </dev/null >build/lef/$*.log 2>&1
	@test -s $@ || { echo "layout: no $@ was written; see build/lef/$*.log"; exit 1; }

check: netlists
	tclsh tests/all.tcl

signoff: netlists layout extracted
	status=0; \
	for config in $(LEAVES) $(CONFIG) $(CROSSED); do signoff run $$config || status=1; done; \
	exit $$status

# shortest benches at the two crossings of the specification's ranges, into doc/crossings.md
crossings: netlists layout extracted
	tclsh benches/crossings.tcl

# output noise by device group and each cell's third-order current, into build/trace/trace.md
trace: netlists
	tclsh benches/trace/trace.tcl

# the model at typical with VHF channels and an FM carrier, into build/spectrum
spectrum: netlists layout extracted plot-tools
	rm -rf build/spectrum
	signoff sim $(CONFIG) model --corner tt --out build/spectrum/run
	tclsh benches/spectrum.tcl build/spectrum/run/spec/model/tt build/spectrum

build/spectrum/spectrum.md:
	$(MAKE) spectrum

# doc/datasheet.md and doc/plots from a whole sign-off run in the clone RUN (CI's own run
# on a fresh clone, or this tree after `make signoff`) and the spectrum
RUN ?= .
datasheet: plot-tools build/spectrum/spectrum.md
	tclsh scripts/datasheet.tcl $(RUN) build/spectrum

plot-tools:
	@command -v gnuplot >/dev/null || { apt-get update -q && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	@command -v magick >/dev/null || { apt-get update -q && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -q imagemagick; }

clean:
	rm -rf build
