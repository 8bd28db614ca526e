# OpenROAD flow configuration of dac_cal on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = dac_cal
export PLATFORM = ihp-sg13g2

# design
export VERILOG_FILES = $(PROJECT_DIR)/rtl/scrambler.sv $(PROJECT_DIR)/rtl/dac_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/dac_cal.sdc

# The 50 ns clock leaves the logic plenty of time, so synthesis maps for area. That gave
# fewer cells and a third fewer violations in the router's first pass than mapping for speed.
export ABC_AREA = 1

# corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# An empty site on each side of every cell keeps neighbouring Metal1 pins apart. Pin
# access then took seconds instead of minutes, and detailed routing about a third less.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Liberty limits every pin to a fanout of 8, clock buffers included, so the tree's
# leaves get at most 8 sinks and its root a buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break the kit's Metal1 spacing rule (M1.b), so the rows are filled with
# plain filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
