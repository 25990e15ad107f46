PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = control
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT)/rtl/control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/control.sdc

# the flow unsets SDC_FILE before CTS, so the post-CTS step finds the SDC under this name
export CONTROL_SDC = $(PROJECT)/flow/control.sdc

# timing repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT)/flow/tracks.tcl

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl

# routing
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# filler cells only, without the platform's decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst setup and hold slack of each corner
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl
