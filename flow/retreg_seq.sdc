# ---------------------------------------------------------------------------------------------------
# retreg_seq.sdc: sequencer timing constraints
# ---------------------------------------------------------------------------------------------------
current_design retreg_seq

# Clock
create_clock -name clk -period 1000.0 [get_ports CLK]

# On-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PD clears every register at once. Its release is sampled by sync_q alone (every other register
# holds D = Q = 0 in OFF) and reaches ss_q one clock later, so recovery and removal are not timed.
# The bound keeps the reset net short.
set_false_path -hold -from [get_ports PD]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports PD]

# HANDOFF is sampled by sync_q and then ho_q, with no clock relation.
set_false_path -hold -from [get_ports HANDOFF]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports HANDOFF]

# The outputs enable analog blocks that have no clock, and stay unconstrained.
