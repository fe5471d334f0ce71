# Bazring logic (bazring_logic, rtl/*.sv) through the stock OpenROAD flow
# (ORFS, platform ihp-sg13g2, sg13g2_stdcell). Run by flow/run.sh (bench
# `flow`), which calls, from build/flow/ (ORFS writes under WORK_HOME = .):
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> NUM_CORES=2 finish
# The clock and its origin are in flow/constraint.sdc.

BAZRING_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = bazring_logic
export DESIGN_NICKNAME = bazring_logic
export PLATFORM        = ihp-sg13g2

# SystemVerilog read through read_slang (built into Yosys)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(BAZRING_ROOT)/rtl/*.sv))
export SDC_FILE      = $(BAZRING_ROOT)/flow/constraint.sdc

# Time and repair at both Liberty corners of the platform: slow (1.08 V,
# 125 C) for setup, fast (1.32 V, -40 C) for hold, in one session.
export CORNERS = slow fast

# Small block: about 40 % of the core in cells
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# sg13g2 Liberty's fanout limit of 8 binds the clock tree too: leaves of 8
# registers at most, and a root buffer distance (`signoff help closing`)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# some hold margin, so the fast corner's hold stays positive after routing
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# filler only: no decap cells (`signoff help closing`, ihp-sg13g2)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal fill (density_fill with the platform's FILL_CONFIG, fill.json) on
# Metal1 to TopMetal2 after routing; flow/run.sh adds the kit's filler
export USE_FILL = 1
