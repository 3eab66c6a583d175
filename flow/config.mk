export DESIGN_NAME     = nl_testctl
export DESIGN_NICKNAME = nl_testctl
export PLATFORM        = ihp-sg13g2
# two threads: the machine's cores are shared
export NUM_CORES       = 2

export VERILOG_FILES = $(NL_ROOT)/rtl/nl_testctl.sv
export SDC_FILE      = $(NL_ROOT)/flow/constraint.sdc

# the flow repairs and reports both timing corners, not one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# about forty cells: a small core, and the platform's margin for the rings
export CORE_UTILIZATION = 10
export PLACE_DENSITY    = 0.6

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and no decap cells among the fillers
export MAKE_TRACKS   = $(NL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(NL_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
