# ======================================================================
# Makefile: build, main run and tests of algmix
# ======================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := algmix_core mixer_load vga lo_buffer bias
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlist layout layout-plot main test pytest signoff plots crossings flow gatelevel clean

all: netlist

# ----------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------
# A new HOME has no .xschem, and parallel xschem runs then fail, so the
# folder is made first and undo is kept in memory.

netlist: $(NETLISTS) build/lvs/algmix_core.spice layout build/rtl/sequencer.vvp

build/netlist/%.spice: xschem/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/netlist --netlist_filename $*.spice $<
	@test -s $@

build/netlist:
	mkdir -p $@

# The schematic that LVS reads: a real .subckt with PININFO and without
# the simulation-only junction parameters. The simulation netlist above
# stays as it is.
build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set lvs_netlist 1; set top_subckt 1' \
	    -o build/lvs --netlist_filename $*.spice $<
	@test -s $@

# ----------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------
# Magic in batch runs the script, which draws every device with the
# kit's generators and writes the GDS. It takes about a second, so it is
# always remade (a planted fault patches the script in place).

layout:
	@mkdir -p build/layout
	@rm -f build/layout/algmix_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/algmix_core.tcl \
	    < /dev/null > build/layout/algmix_core.log 2>&1 \
	    || { cat build/layout/algmix_core.log; exit 1; }
	@test -s build/layout/algmix_core.gds \
	    || { cat build/layout/algmix_core.log; exit 1; }
	@grep '^algmix_core:' build/layout/algmix_core.log

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ----------------------------------------------------------------------
# Main run and tests
# ----------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The whole circuit at the typical corner, one bench after the other, and
# the rows they print gathered into one table.
MAIN_BENCHES := conversion compression noise match wake

main: deps netlist
	@mkdir -p build/main
	@for bench in $(MAIN_BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim signoff/algmix.toml $$bench --corner tt > build/main/$$bench.log 2>&1 \
	        || { cat build/main/$$bench.log; exit 1; }; \
	    grep '^row ' build/main/$$bench.log; done
	@echo
	@head -n 2 build/signoff/algmix.sim.conversion/spec/table.md
	@for bench in $(MAIN_BENCHES); do tail -n +3 build/signoff/algmix.sim.$$bench/spec/table.md; done

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; done

test: netlist pytest signoff

# ----------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------
# Each block's shortest bench at the crossings of the operating range.
# The rows are judged there too, and the table lands in build/crossings.

CROSS_BENCHES := match noise conversion vga_compression cm_loop lo_loop lo_start
CROSS_CORNERS := ss_cold_hv,ff_hot_lv,ss_low_rc,ff_high_rc
JOBS          ?= 4

crossings: netlist
	signoff sim crossings/algmix.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	    --samples 0 --out build/crossings -j $(JOBS)
	@cat build/crossings/spec/table.md

# ----------------------------------------------------------------------
# Sequencer flow and gate-level wake, outside CI
# ----------------------------------------------------------------------
# The wake deck is derived at build time, so it follows benches/wake.sp.
# The RTL include gives way to the routed netlist in kit cells, and the
# other relative includes are made to count from build/gatelevel.

FLOW_NETLIST := build/flow/results/sky130hd/sequencer/base/6_final.v

flow:
	$(PYTHON) -m flow.run

gatelevel: netlist flow
	@mkdir -p build/gatelevel
	$(PYTHON) -m flow.netlist_to_spice $(FLOW_NETLIST) build/gatelevel/sequencer.spice
	sed -e 's#^\.include \.\./spice/sequencer_rtl\.spice$$#.include sequencer.spice#' \
	    -e '/^\.include sequencer\.spice$$/!s#^\.include \([^/$$]\)#.include ../../benches/\1#' \
	    benches/wake.sp > build/gatelevel/wake.sp
	@grep -q '^\.include sequencer\.spice$$' build/gatelevel/wake.sp \
	    || { echo "gatelevel: benches/wake.sp does not include ../spice/sequencer_rtl.spice"; exit 1; }
	signoff sim gatelevel/algmix.toml wake_gates --corner ss_cold --out build/gatelevel/run

# datasheet curves from the runs that main leaves
plots: main
	$(PYTHON) doc/plots.py

# picture of the drawn core, doc/algmix_core_layout.png (not run by CI);
# it needs the klayout module, which $(PYTHON_EXE) has on this machine
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout-plot: layout
	$(KLAYOUT_PYTHON) doc/layout_plot.py

clean:
	rm -rf build
