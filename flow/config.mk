export DESIGN_NAME = megrim_seq
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/megrim_seq.sv)
export SDC_FILE      = $(FLOW_DIR)constraint.sdc

# both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the core is sized for the power ring, which needs about 100 um, and not for the 19 flip-flops
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# clock tree
# the Liberty fanout limit of 8 binds the leaves of the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS   = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# decap cells break rule M1.b, so fill with filler cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
