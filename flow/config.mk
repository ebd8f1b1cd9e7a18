FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = vernier_encoder
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/vernier_encoder.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Yosys's own reader stops on the ones-count function, so slang reads the encoder.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, so leaves stay at 8 sinks and the root is buffered.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The platform's decap cells are left out of the fill, which comes after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
