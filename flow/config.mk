# ldo_ctrl on the stock flow, ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = ldo_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/ldo_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the hook reads this one
export CTRL_SDC_FILE = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.1 ns so that the reads one corner at a time, after the flow, stay
# clear of zero.
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# routing
# FASTROUTE_TCL is emptied so that the flow applies the 0.3 layer adjustment below instead
# of the platform's 0.05.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# clock tree
# The Liberty's fanout limit of 8 binds the clock tree too, so leaf clusters stay at 8 sinks
# and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets move to the built tree's mean arrival in the hook, which repairs timing itself.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Decap cells stay out of the fill after detailed routing. They are clean only when placed
# before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
