# Lap controller on the stock flow

export DESIGN_NAME = lapctl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/lapctl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/lapctl.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(PROJECT_DIR)/flow/tracks.tcl

# Clock tree: the Liberty fanout limit of 8 binds the tree, and the root needs a buffer distance
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Root on a strong buffer, which the stock step leaves to the tree's choice: the clock's insertion
# delay counts against the 1 ns from clk0 to the outputs
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
    -distance_between_buffers $(CTS_BUF_DISTANCE) -root_buf sg13g2_buf_8

# Outputs straight from their last gate, sized freely, to keep them within 1 ns of the clock
export DONT_BUFFER_PORTS = 1
export MATCH_CELL_FOOTPRINT = 0

# Repair after the tree with the propagated clocks of the SDC, in place of the stock step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export LAPCTL_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Routing
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Fill without decap cells, which detailed routing then finds clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
