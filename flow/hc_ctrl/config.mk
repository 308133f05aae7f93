export DESIGN_NAME     = hc_ctrl
export DESIGN_NICKNAME = hc_ctrl
export PLATFORM        = ihp-sg13g2

HC_CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HC_CTRL_ROOT := $(abspath $(HC_CTRL_FLOW)/../..)

export VERILOG_FILES      = $(HC_CTRL_ROOT)/logic/hc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HC_CTRL_FLOW)/constraint.sdc

# the SDC is sourced again once the tree is built, and ORFS clears SDC_FILE by then
export HC_CTRL_SDC = $(HC_CTRL_FLOW)/constraint.sdc

# corners
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.55
export MAKE_TRACKS       = $(HC_CTRL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL     = $(HC_CTRL_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# post-tree repair runs in POST_CTS_TCL, after the port budgets are taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HC_CTRL_FLOW)/post_cts.tcl

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# The decap cells are left out of the fill, and the fill is placed before detailed routing,
# so that the router's DRC count covers it.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(HC_CTRL_FLOW)/fill.tcl
