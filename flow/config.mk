# ==============================================================================
# config.mk      OpenROAD flow settings of the readout sequencer
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT ?= /opt/pdk
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = safrix_sequencer
export PLATFORM               = sky130hd
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/safrix_sequencer.sv
export VERILOG_INCLUDE_DIRS   = $(FLOW_DIR)/../rtl
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC          = $(SDC_FILE)

# The built-in reader infers a latch for the block variable in always_comb
export SYNTH_HDL_FRONTEND     = slang
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 50000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The SDC that the flow writes between steps drops the derates, so the hold
# margin also covers them after the clock tree
export HOLD_SLACK_MARGIN      = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60

# ------------------------------------------------------------------------------
# Clock tree and routing
# ------------------------------------------------------------------------------

# Port delays count from the built tree, so repair waits for the SDC to be read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

export OR_SEED                = 42
