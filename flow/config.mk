# Search logic through the stock OpenROAD flow on IHP SG13G2
here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(here)/../rtl/search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(here)/search.sdc
# ORFS unsets SDC_FILE before the CTS hooks run
export SEARCH_SDC = $(SDC_FILE)

# timing corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 130 130
export CORE_AREA = 17.5 17.5 112.5 112.5
export PLACE_DENSITY = 0.4
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# clock tree
# The cells' Liberty allows a fanout of 8, and the tree's leaves are held to it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl

# route
# Fillers only: the decap cells would go in after detailed routing, which never saw them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
