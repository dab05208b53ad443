# dcoc through the stock flow on ihp-sg13g2
export DESIGN_NAME = dcoc
export DESIGN_NICKNAME = dcoc
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GAZALF_ROOT)/rtl/dcoc.sv
export SDC_FILE = $(GAZALF_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow 1.08 V 125 C and fast 1.32 V -40 C, both repaired
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.7

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(GAZALF_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GAZALF_ROOT)/flow/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal density fill, as the platform's example design
export USE_FILL = 1
