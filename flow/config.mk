# paths count from this file's folder
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = controller
export DESIGN_NICKNAME = controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/controller.sv $(PROJECT_DIR)/rtl/clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair and report at both corners, not at the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the power ring wants a core of 100 um or more
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too. The free clock drives only the
# prescaler, the synchronisers and the two clock gates, so no delay buffers are put on it
# to match the gated trees' latency: they toggled on every edge and cost a quarter of the
# idle power. The hold repair pads the few paths that cross instead.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -no_insertion_delay \
  -root_buf sg13g2_buf_2 -buf_list {sg13g2_buf_2 sg13g2_buf_4}

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES = 2
