FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
NELIF_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME = tune_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(NELIF_ROOT)/rtl/tune_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.1 ns, so that it stays positive under the 5% derate
# of the timing after the flow.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# The Liberty fanout limit of 8 holds for the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100                  # within the 50 to 200 that served on this platform

# ROUTING
# Tracks on the cells' own grid, which the platform's tracks miss.
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl
