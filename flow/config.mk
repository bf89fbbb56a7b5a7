# ------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of calib_fsm
# ------------------------------------------------------------------------

export DESIGN_NAME   = calib_fsm
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = rtl/calib_fsm.sv
export SDC_FILE      = flow/calib_fsm.sdc

# ------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------
# The flow repairs at both corners. The margin covers the 5% derate that
# the final timing applies and the flow does not.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree as well.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------
# The stock tracks are off the cell grid (0.48 um across, 0.42 um up),
# so they are made again on it.

export MAKE_TRACKS   = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# Decap cells are left out of the fill after routing. They are clean only
# when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
