# ==============================================================================
# constraint.sdc      Timing constraints of the readout sequencer
# ==============================================================================

set period 50.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------

# The ports connect to logic on the same die. Every output drives one level
# shifter or 1.8 V buffer of the slice through a short route (20 fF).
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------------------

# A fifth of the period on each side, counted from the mean clock arrival at
# the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay  {*}$outside -min 0.10 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]
