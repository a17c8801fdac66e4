FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = pll_logic
export PLATFORM = ihp-sg13g2

# synthesis
export VERILOG_FILES = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 8000

# the kit's Liberty at both corners
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The Liberty's fanout limit of 8 holds on clock nets too. At 100 um between buffers the
# pclk root drove 16 leaf buffers, so the tree gets a buffer every 50 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Port delays follow the built tree, so timing is repaired in post_cts.tcl after the
# constraints are read again. SDC_FILE is unset by then, hence a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl
export LOGIC_SDC_FILE = $(SDC_FILE)

# routing
export MAKE_TRACKS = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# decap cells break the kit's Metal1 rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# worst slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corner_slack.tcl

# threads and router seed
export NUM_CORES = 4
export OR_SEED = 1
