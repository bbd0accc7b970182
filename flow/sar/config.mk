# ==============================================================================
# config.mk    ORFS configuration of the calibration search
# ==============================================================================

FLOW_SAR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sar
export DESIGN_NICKNAME = sar
export PLATFORM        = ihp-sg13g2

# Two threads, so the flow shares the machine with the simulations.
export NUM_CORES = 2

# ---- sources and constraints
export VERILOG_FILES      = $(abspath $(FLOW_SAR)/../../rtl/sar.sv)
export SDC_FILE           = $(FLOW_SAR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is sourced again after the tree is built, when SDC_FILE is no
# longer set, so it is passed a second time under this name.
export SAR_SDC_FILE = $(FLOW_SAR)/constraint.sdc

# ---- corners, repaired together
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# ---- floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_SAR)/make_tracks.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# ---- clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired once the tree exists, after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SAR)/post_cts.tcl

# ---- routing
export FASTROUTE_TCL = $(FLOW_SAR)/fastroute.tcl
