# The duty-cycle generator through the kit's stock OpenROAD flow (ORFS), sg13g2_stdcell, 10 MHz.
# flow/run.sh passes this file as DESIGN_CONFIG and sets WORK_HOME under build/.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = np_dutygen
export DESIGN_NICKNAME = np_dutygen
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/np_dutygen.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# The SDC again after the clock tree, under a name of our own (the flow unsets SDC_FILE by then)
export NP_SDC        = $(FLOW_DIR)/constraint.sdc
# always_ff and logic: the SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both of the kit's Liberty corners (slow 1.08 V 125 C, fast 1.32 V -40 C),
# from the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree with the SDC read again, so port delays see the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment, for a short route
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# About 150 cells: a small core with room for the power ring
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Slack of each corner, written after the final report (extracted parasitics read)
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
