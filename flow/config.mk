export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = sidsm_decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/sinc3_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECIMATOR_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export DECIMATOR_SDC = $(DECIMATOR_ROOT)/flow/constraint.sdc

# area-oriented ABC mapping: timing is loose at 10.24 MHz
export ABC_AREA = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# time and repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# repair after the tree with the port budgets re-read (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECIMATOR_ROOT)/flow/post_cts.tcl

# IHP traps: Liberty fanout 8 binds the tree; tracks on the cells' grid;
# routing layer adjustment 0.3; no decap fill
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = $(DECIMATOR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DECIMATOR_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
