# ORFS setup of the self-test sequencer on the kit's ihp-sg13g2 platform

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = phelio_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/phelio_seq.sv
export SDC_FILE = $(FLOW_DIR)/phelio_seq.sdc

# the CTS hook reads the SDC again, and SDC_FILE is unset by then
export PHELIO_SDC = $(SDC_FILE)

# slow and fast standard cells
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# The platform's tracks are off the cells' 0.48 by 0.42 um grid, which slows routing.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree and timing repair
# Liberty's fanout limit of 8 applies to the clock nets too, so leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The stock metrics hold only the worst slack over both corners.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
