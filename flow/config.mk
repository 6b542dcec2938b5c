# Controller flow configuration
# The stock ORFS flow on ihp-sg13g2; this file's folder locates the sources.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = phase_ctrl
export PLATFORM    = ihp-sg13g2

# Sources; plain read_verilog cannot read the packed table, slang can
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(PROJECT_DIR)/rtl/phase_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# Slow and fast corners, repaired together
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and less global-routing capacity
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack at each corner, after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
