# Control logic in the stock flow

export DESIGN_NAME     = arubang_ctrl
export DESIGN_NICKNAME = arubang_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# Sources
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/arubang_ctrl.sdc
export ARUBANG_SDC        = $(FLOW_DIR)/arubang_ctrl.sdc

# Synthesise for the faster clock, div_clk at 275 MHz
export ABC_CLOCK_PERIOD_IN_PS = 3636

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on clock nets too, so the leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# Repair after the tree is done in POST_CTS_TCL, which reads the SDC again with the
# clocks propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# Repair every failing endpoint, but cap both repairs by iteration count and skip the
# last gasp, so that a design with many failing paths still finishes in CI time. At 5%
# of the endpoints the DCO code outputs were left unrepaired behind the failing filter.
export TNS_END_PERCENT = 100
export SKIP_LAST_GASP  = 1
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_grt.tcl

# Port buffers
# Only the inputs are buffered. A buffer at a DCO code port added about 0.15 ns at slow to
# a path that the clock tree already takes most of, and the repair sizes the last gate
# for the line's load instead.
export BUFFER_PORTS_ARGS = -inputs

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
