export DESIGN_NAME = chivel_logic
export DESIGN_NICKNAME = chivel_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE = $(DESIGN_DIR)/chivel_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# Pins on the side edges sat beside the rails' via stacks under the power ring, and one
# spacing fault there held the detailed router for a dozen iterations.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTE
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
