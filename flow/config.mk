FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = arostat_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/arostat_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = W 8
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# repair at both stdcell corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# floorplan
# The platform's power ring wants a core of 100 um or more and 20 um of room
# around it, far more than the few hundred cells need.
export DIE_AREA      = 0 0 146 146
export CORE_AREA     = 20 20 126 126
export PLACE_DENSITY = 0.50
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
