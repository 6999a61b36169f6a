# -----------------------------------------------------------------------------
# config.mk : stock-flow settings of the frame sequencer
# -----------------------------------------------------------------------------

FLOW_DIR                        := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR                     := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# design
export DESIGN_NAME              = toktally_sequencer
export PLATFORM                 = ihp-sg13g2
export VERILOG_FILES            = $(PROJECT_DIR)/rtl/toktally_sequencer.sv
export SYNTH_HDL_FRONTEND       = slang
export SDC_FILE                 = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS                  = slow fast
export SLOW_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN        = 0.1

# floorplan and placement
export CORE_UTILIZATION         = 35
export PLACE_DENSITY            = 0.60

# The platform's tracks miss the cell grid. These follow it, and the routing
# settings go through ROUTING_LAYER_ADJUSTMENT instead of FASTROUTE_TCL.
export MAKE_TRACKS              = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree
# The Liberty fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 100

# Port delays are taken from the mean clock arrival, so the SDC is read again
# once the tree is built and timing is repaired there.
export SKIP_CTS_REPAIR_TIMING   = 1
export POST_CTS_TCL             = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC            = $(SDC_FILE)

# fill
# Decap cells are left out of the fill.
export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2
