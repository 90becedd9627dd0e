# Sequencer on ihp-sg13g2

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export SEQUENCER_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)

# Read the RTL and constraints
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)constraint.sdc

# SDC_FILE is unset by the clock tree step, so the script after it reads this name
export SEQUENCER_SDC = $(SDC_FILE)

# Time at the slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Fix the router's seed
export OR_SEED = 7

# Size the core and its tracks
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(SEQUENCER_FLOW)make_tracks.tcl

# Build the clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing once the tree is built, so that port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# Reserve routing space
export FASTROUTE_TCL = $(SEQUENCER_FLOW)fastroute.tcl

# Fill without decap cells, and ahead of detailed routing so that the router's count
# covers the fill
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQUENCER_FLOW)fill.tcl
