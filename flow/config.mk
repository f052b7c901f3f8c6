# apptj decimator in the stock flow

export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/decimator.sv
export SDC_FILE = $(FLOW_DIR)decimator.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# time and repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree against the SDC read again with propagated clocks,
# because the flow drops SDC_FILE before that step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export DECIMATOR_SDC = $(SDC_FILE)

# Tracks on the cells' own grid route in a third of the time
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells break M1.b in the kit's deck
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
