export DESIGN_NAME = rudil_ctrl
export DESIGN_NICKNAME = rudil_ctrl
export PLATFORM = ihp-sg13g2

# the script copies this folder and rtl/ into its working folder
export DESIGN_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export RUDIL_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree, held to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the tree's buffers are named so that the port buffer of clk_ctl, a sg13g2_buf_1
# on clk_ref100, is not taken for an existing tree, which would leave clk_ref100
# unbuffered (CTS-0105)
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16

# timing repair after the tree, against the re-read SDC
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.2

# figures of the routed design
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
