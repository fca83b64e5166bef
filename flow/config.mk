# tm_seq for the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tm_seq
export DESIGN_NICKNAME = tm_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/tm_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time both ends of the kit's Liberty in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Widen the margin so that the supply ring's via stacks clear the pins on the die edge
export CORE_MARGIN = 20

# Keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill with filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
