# Self-test controller on ihp-sg13g2

export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = bist
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Repair at both corners
# The margins leave room for the change from estimated to extracted parasitics.
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree, once the port delays follow it
# The flow unsets SDC_FILE before POST_CTS_TCL runs, so the script gets the path as BIST_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BIST_SDC = $(SDC_FILE)

# Fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
