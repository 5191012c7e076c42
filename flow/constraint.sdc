# ==============================================================================
# constraint.sdc         timing constraints of sar_ctrl
# ==============================================================================

current_design sar_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# The flow reads the period for synthesis from the clk_period line.

set clk_period 385.0
set half_period [expr {$clk_period / 2}]
set decision    20.0

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------
# The comparator decides while clk is low, so dec arrives half a period plus
# the decision time after the rising edge. The outputs set the arrays and the
# comparator clock gate, which must settle before clk falls.

set_input_delay  [expr {$half_period + $decision}] -clock clk [get_ports dec]
set_output_delay $half_period                     -clock clk [all_outputs]

set_input_transition 0.5 [get_ports {dec rst_n}]
set_load             0.02 [all_outputs]

# rst_n is released asynchronously to clk, so its recovery is not timed.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
