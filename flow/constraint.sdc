# ---------------------------------------------------------------------------
# constraint.sdc : sequencer timing at the 8 MHz conversion clock
# ---------------------------------------------------------------------------

current_design sequencer

# -- clock -------------------------------------------------------------------
set period     125.0
set port_share 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -- derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -- ports -------------------------------------------------------------------
# Every port gets a fifth of the period against the rising edge, just after
# which the comparator latch sets decision.
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.010 [all_outputs]

set_input_delay  [expr {$period * $port_share}] -clock clk $inputs
set_output_delay [expr {$period * $port_share}] -clock clk [all_outputs]
