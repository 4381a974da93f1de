# ======================================================================
# config.mk: ORFS settings for the wake-up sequencer
# ======================================================================

FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
# ss at -40 C is slower than ss at 100 C for these cells at 1.60 V, and
# ff at -40 C is the faster of the two ff views at 1.95 V.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------
# The core is wide enough for one met4 and one met5 stripe of the
# platform grid (27 um pitch).

export DIE_AREA          = 0 0 50 50
export CORE_AREA         = 5 5 45 45
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.10
