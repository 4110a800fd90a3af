# twiga_ctrl through the stock ORFS flow on ihp-sg13g2, run by flow/run.sh
export DESIGN_NAME = twiga_ctrl
export DESIGN_NICKNAME = twiga_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TWIGA_ROOT)/rtl/twiga_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TWIGA_ROOT)/flow/constraint.sdc

# repair at both corners; the flow otherwise repairs only the typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree: the library's fanout limit of 8 binds the leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, so every layer gets the cells' pitches and global
# routing a layer adjustment of 0.3.
export MAKE_TRACKS = $(TWIGA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TWIGA_ROOT)/flow/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
