# tansy_logic on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = tansy_logic
export PLATFORM = ihp-sg13g2

# sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/tansy_logic.sv $(PROJECT_DIR)/rtl/dec4to15.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tansy_logic.sdc

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and pins
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# The lines leave unbuffered: the line drivers sit outside the block, beside the latches.
export BUFFER_PORTS_ARGS = -inputs

# clock tree
# The Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# A tree is built behind the input register's gate only. The four line gates drive their 7 or
# 8 registers directly, and the gates and the synchroniser take the clock port's net as it is:
# any buffer there would add to the lines' clock path, which has no setup to spare at slow.
# Dummy loads are left out: their open outputs have no parasitics to annotate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -dont_use_dummy_load -clk_nets code_clk

# routing on the cells' own grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The stock list's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the tree's names
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
