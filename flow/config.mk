# Stock ORFS flow of galia_ctrl on ihp-sg13g2 (run by flow/run.tcl)
export DESIGN_NAME     = galia_ctrl
export DESIGN_NICKNAME = galia_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(FLOW_DIR)../rtl/galia_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock power grid (a TopMetal ring 4.5 um outside the core, stripes every
# 75.6 um) needs a core of about 100 um, 20 um inside the die, even for seven
# cells.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Repair and time both Liberty corners, not the typical one alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too (there is no clock
# here, only a virtual one, so these only keep the stock settings honest)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment for FastRoute
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Buffers on the outputs alone: the inputs come from standard cells of the
# digital core, so input buffers would only add seven cells that leak in
# power-down and that every transistor run of the receiver simulates. The
# outputs keep theirs, because PD_B and DOUT_EN are one function and would
# otherwise leave the flow as one net on two ports.
export BUFFER_PORTS_ARGS = -outputs

# Fill cells alone: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1
