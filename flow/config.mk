# Sequencer flow settings

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc

# Time both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock power ring needs a core of 100 um or more and 20 um of die around it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Clock tree
# Liberty limits every net to a fanout of 8, and that binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
