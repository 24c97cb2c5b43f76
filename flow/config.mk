# ---------------------------------------------------------------------------------------------------
# config.mk: sequencer through the stock sky130hd flow
# ---------------------------------------------------------------------------------------------------
SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/..)
SEQ_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = retreg_seq
export DESIGN_NICKNAME    = retreg_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/retreg_seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/retreg_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# Corners
# No kit Liberty lies at 1.62 V or at 70 C, so the two corners bracket the operating range from outside.
# The fast Liberty is at 1.95 V, under the range's 1.98 V. The kit's fast Liberties at -40 C give
# dfrtp_1 15% less delay at 1.95 V than at 1.76 V, so the 30 mV left out is worth about 2.5%. The
# worst hold path (a counter bit through two gates, 0.27 ns from clock to D, launched and captured
# on one clock leaf) loses under 10 ps of its 0.29 ns of slack to that.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5.52 5.44 44.62 43.52
export PLACE_DENSITY      = 0.40

# Threads
export NUM_CORES          = 2
