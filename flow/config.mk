# Sequencer flow on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
# The platform's SLOW_LIB_FILES and FAST_LIB_FILES serve as they stand.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Size the floorplan
# The power ring needs a core of at least 100 um with 20 um of die around it.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Build the clock trees
# Liberty's fanout limit of 8 binds the clock pins too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fix the router's seed
export OR_SEED = 1

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
