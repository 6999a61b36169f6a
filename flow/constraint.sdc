# -----------------------------------------------------------------------------
# constraint.sdc : timing constraints of the frame sequencer
# -----------------------------------------------------------------------------

# clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets
# Inputs and outputs count from the mean clock arrival at the registers, so
# the budgets stay put once the tree is built (::clock_tree_built is 1).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs  [all_inputs -no_clocks]
set_input_delay  {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
