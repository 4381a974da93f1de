# ======================================================================
# Makefile: build, main run and tests of algmix
# ======================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := algmix_core mixer_load vga lo_buffer bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist main test pytest signoff clean

all: netlist

# ----------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------
# A new HOME has no .xschem, and parallel xschem runs then fail, so the
# folder is made first and undo is kept in memory.

netlist: $(NETLISTS) build/rtl/sequencer.vvp

build/netlist/%.spice: xschem/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/netlist --netlist_filename $*.spice $<
	@test -s $@

build/netlist:
	mkdir -p $@

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------
# Main run and tests
# ----------------------------------------------------------------------

main: netlist
	signoff sim signoff/algmix.toml conversion --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; done

test: netlist pytest signoff

clean:
	rm -rf build
