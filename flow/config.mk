# dincap_ctrl on the stock flow
export DESIGN_NAME = dincap_ctrl
export DESIGN_NICKNAME = dincap_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DINCAP_ROOT)/rtl/dincap_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DINCAP_ROOT)/flow/dincap_ctrl.sdc

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Both Liberty corners, so that setup is repaired slow and hold fast
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid, and fill cells without decaps
export MAKE_TRACKS = $(DINCAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DINCAP_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack of each corner, for flow/figures.py
export POST_FINAL_REPORT_TCL = $(DINCAP_ROOT)/flow/corner_slack.tcl
