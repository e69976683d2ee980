# BIST controller on sg13g2_stdcell

BIST_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = weyrbl_bist
export DESIGN_NICKNAME = weyrbl_bist
export PLATFORM = ihp-sg13g2

export VERILOG_FILES ?= $(abspath $(BIST_FLOW_DIR)/../rtl/weyrbl_bist.sv)
export SDC_FILE = $(BIST_FLOW_DIR)/constraint.sdc

# Corners repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Tracks on the cell grid, 0.48 um across and 0.42 um up
export MAKE_TRACKS = $(BIST_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BIST_FLOW_DIR)/fastroute.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on the clock nets too, so leaf clusters
# stay at 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill
# Decap cells are left out, and fill goes in before detailed routing, so the
# router's violation count covers it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BIST_FLOW_DIR)/place_fill.tcl
