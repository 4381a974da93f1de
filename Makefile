# ======================================================================
# Makefile: build, main run and tests of algmix
# ======================================================================

PDK_ROOT ?= /opt/pdk
# Magic's kit start-up file reads the kit's place from the environment
export PDK_ROOT
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS    := algmix_core mixer_load vga lo_buffer bias algmix_iq_core lo_quad iq_load
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps netlist layout layout-plot main test pytest signoff plots crossings rc current-table swing twotone iq-skew flow gatelevel clean

all: netlist

# ----------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------
# A new HOME has no .xschem, and parallel xschem runs then fail, so the
# folder is made first and undo is kept in memory.

netlist: $(NETLISTS) build/lvs/algmix_core.spice build/sim/bias.spice build/sim/mixer_load.spice \
         layout build/rtl/sequencer.vvp build/model/algmix.osdi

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

# A leaf as a plain .subckt for benches that place it beside the drawn
# core (signoff/algmix_core.toml lists the core alone)
build/sim/%.spice: build/netlist/%.spice
	@mkdir -p build/sim
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { rm -f $@; exit 1; }

# ----------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------
# Magic in batch runs the script, which draws every device with the
# kit's generators and writes the GDS. It takes about a second, so it is
# always remade (a planted fault patches the script in place). The
# script reads its device sizes from the schematic that LVS reads.

layout: build/lvs/algmix_core.spice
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
# Behavioural model
# ----------------------------------------------------------------------

build/model/algmix.osdi: model/algmix.va
	@mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------
# Main run and tests
# ----------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The whole circuit at the typical corner, its benches side by side, and
# the rows they print gathered into one table.
MAIN_BENCHES := conversion compression noise match wake
MAIN_JOBS    ?= 5

main: deps netlist
	@mkdir -p build/main
	@start=$$(date +%s); \
	    signoff sim signoff/algmix.toml $(MAIN_BENCHES) --corner tt --samples 0 -j $(MAIN_JOBS) \
	        --out build/signoff/algmix.main > build/main/sim.log 2>&1 || { cat build/main/sim.log; exit 1; }; \
	    grep '^row ' build/main/sim.log; \
	    echo "main: $$(( $$(date +%s) - start )) s with -j $(MAIN_JOBS)"
	@echo
	@cat build/signoff/algmix.main/spec/table.md

pytest: deps
	$(PYTHON) -m pytest -q --durations=5 tests

# Every configuration runs, and a failed one fails the target at the end.
signoff: netlist
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; start=$$(date +%s); \
	    signoff run $$config || status=1; \
	    echo "== $$config: $$(( $$(date +%s) - start )) s"; done; exit $$status

test: netlist pytest signoff

# ----------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------
# Each block's shortest bench at the crossings of the operating range.
# The rows are judged there too, and the tables land in build/crossings
# and build/crossings_iq.

CROSS_BENCHES    := match noise conversion vga_compression cm_loop lo_loop lo_start
CROSS_IQ_BENCHES := iq_conversion
CROSS_CORNERS    := ss_cold_hv,ff_hot_lv,ss_low_rc,ff_high_rc
JOBS             ?= 4

# Both macros run, and a failed row in either fails the target at the end.
crossings: netlist
	@status=0; \
	    signoff sim crossings/algmix.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	        --samples 0 --out build/crossings -j $(JOBS) || status=1; \
	    signoff sim crossings/algmix_iq.toml $(CROSS_IQ_BENCHES) --corner $(CROSS_CORNERS) \
	        --samples 0 --out build/crossings_iq -j $(JOBS) || status=1; \
	    cat build/crossings/spec/table.md build/crossings_iq/spec/table.md; exit $$status

# ----------------------------------------------------------------------
# Core with wire resistance, outside CI
# ----------------------------------------------------------------------
# The noise, conversion and match benches with the core extracted with
# the resistance of its wires too, and the resistance of each of the
# core's nets from its source to its devices, read from the same
# extraction. Sign-off extracts capacitance only.

RC_BENCHES := noise conversion match
RC_CORNERS := tt,ss_hot

rc: netlist deps
	signoff sim rc/algmix.toml $(RC_BENCHES) --corner $(RC_CORNERS) \
	    --samples 0 --out build/rc -j $(JOBS)
	@cat build/rc/spec/table.md
	@echo
	$(PYTHON) -m measure.wire_resistance build/rc/spec/noise/ss_hot/cells.spice

# ----------------------------------------------------------------------
# Core current table, outside CI
# ----------------------------------------------------------------------
# Each DC element of the drawn core as the layout script reads it back,
# loaded with the held currents of core_currents at ff_hot, against the
# technology LEF's limits derated for 105 C.

current-table: netlist deps
	signoff sim signoff/algmix.toml core_currents --corner ff_hot --samples 0 \
	    --out build/currents -j 1
	$(PYTHON) -m measure.current_table build/layout/algmix_core.log \
	    build/currents/spec/core_currents/ff_hot/run.log

# ----------------------------------------------------------------------
# Output swing, outside CI
# ----------------------------------------------------------------------
# Output 1 dB compression in the high range at maximum gain, with the
# least saturation margin of the VGA's trim and bleeder pMOS.

swing: netlist
	signoff sim signoff/algmix.toml out_compression --corner tt,ss_hot --samples 0 \
	    --out build/swing -j 2
	@for corner in tt ss_hot; do echo "== $$corner"; \
	    grep -h -E '^(pin_[0-9]+|vout_[0-9]+|gain_db_1|margin_[a-z0-9]+_min) ' \
	        build/swing/spec/out_compression/$$corner/run.log; \
	    cat build/swing/spec/out_compression/$$corner/post.log; done

# ----------------------------------------------------------------------
# Two-tone intercept on transistors, outside CI
# ----------------------------------------------------------------------
# Two tone levels in one deck at tt and ss_cold, beside the model's
# IIP3 row. Each corner prints its IIP3 at both levels and the slope of
# the third-order products.

twotone: netlist
	signoff sim signoff/algmix.toml twotone --corner tt,ss_cold --samples 0 --out build/twotone
	@for corner in tt ss_cold; do echo "== $$corner"; cat build/twotone/spec/twotone/$$corner/post.log; done

# ----------------------------------------------------------------------
# Quadrature error, outside CI
# ----------------------------------------------------------------------
# algmix_iq at tt with the platform's Q LO 2 degrees late, which widens
# p0 and p180; the gain imbalance and image rejection are recorded, and
# a row missed under the skew fails the target.

iq-skew: netlist
	@status=0; \
	    signoff sim signoff/algmix_iq.toml iq_conversion --corner tt --samples 0 --at lo_skew_deg=2 \
	        --out build/iq_skew || status=1; \
	    cat build/iq_skew/spec/table.md; exit $$status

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

# ----------------------------------------------------------------------
# Datasheet curves, outside CI
# ----------------------------------------------------------------------
# Gain against vctl in both ranges at tt and ss_hot, compression at
# ff_cold, the LO and S11 at every corner, and the pulses of algmix_iq
# at tt, ss_cold and ff_hot, beside what main leaves.

plots: main
	signoff sim signoff/algmix.toml gain_curve --corner tt,ss_hot --at range_high=0,1 \
	    --samples 0 -j 4 --out build/signoff/algmix.curves
	signoff sim signoff/algmix.toml lo_start match --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	    --samples 0 -j $(JOBS) --out build/signoff/algmix.drive
	signoff sim signoff/algmix.toml compression --corner ff_cold --samples 0 \
	    --out build/signoff/algmix.compression
	@# signoff sim judges iq_idd at every corner given, where the row holds
	@# at tt only, so a miss there is reported after the plots are drawn
	@status=0; \
	    signoff sim signoff/algmix_iq.toml iq_conversion --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	        --out build/signoff/algmix_iq.pulses || status=1; \
	    $(PYTHON) doc/plots.py && exit $$status

# picture of the drawn core, doc/algmix_core_layout.png (not run by CI);
# it needs the klayout module, which $(PYTHON_EXE) has on this machine
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout-plot: layout
	$(KLAYOUT_PYTHON) doc/layout_plot.py

clean:
	rm -rf build
