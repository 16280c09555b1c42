# OpenROAD-flow-scripts design for the conversion logic on ihp-sg13g2
AKEPYR_FLOW := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = akepyr_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(AKEPYR_FLOW)../rtl/akepyr_ctrl.sv
export SDC_FILE      = $(AKEPYR_FLOW)akepyr_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# repair both corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks are off the cells' grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS   = $(AKEPYR_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(AKEPYR_FLOW)fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
