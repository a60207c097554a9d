design_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(design_dir)/../calibration.sv)
export SDC_FILE = $(design_dir)/calibration.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid route in a third of the time
export MAKE_TRACKS = $(design_dir)/tracks.tcl
export FASTROUTE_TCL = $(design_dir)/fastroute.tcl

# filler cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

