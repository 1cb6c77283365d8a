# Row sequencer on sky130hd through the stock flow

export DESIGN_NAME = row_sequencer
export PLATFORM    = sky130hd

export SEQUENCER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW_DIR)/../rtl/row_sequencer.sv)
export SDC_FILE      = $(SEQUENCER_FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the tree is built, so the hook after it
# reads the constraints under this name instead.
export SEQUENCER_SDC = $(SDC_FILE)

# Synthesis
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Corners
# Slow takes the slower of the two 1.60 V libraries (hot) and fast the faster
# of the two 1.95 V ones (cold), the nearest the kit has to the column's
# 1.62 V and 1.98 V corners.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing repair after the tree
# The port delays count from the mean clock arrival, which exists only once
# the tree is built, so the stock repair is replaced by one in the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW_DIR)/post_cts.tcl

# Tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(SEQUENCER_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_FLOW_DIR)/padding.tcl

# Run
export NUM_CORES = 2
export OR_SEED   = 1
