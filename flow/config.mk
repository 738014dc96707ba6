export DESIGN_NAME = cal_sar
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/cal_sar.sv
export SDC_FILE           = $(DESIGN_DIR)/cal_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too, so leaves take at most 8 sinks and
# the root is buffered every 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export CAL_SAR_SDC            = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# The decap cells draw Metal1 between the rails, so only plain fill is placed.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl

export NUM_CORES = 2
