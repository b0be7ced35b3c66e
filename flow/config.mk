# dulcet_cal on sg13g2_stdcell

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = dulcet_cal
export DESIGN_NICKNAME = dulcet_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/dulcet_cal.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Repair both Liberty corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Repair timing after the tree against the SDC read again with propagated clocks.
# SDC_FILE is unset by the CTS step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export DULCET_SDC    = $(FLOW_DIR)/constraint.sdc
export POST_CTS_TCL  = $(FLOW_DIR)/post_cts.tcl

# Decap cells are left out of the fill, and the fillers go in before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl

export NUM_CORES ?= 2
