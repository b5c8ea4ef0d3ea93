current_design calibration

set clk_period 5.0
set io_fraction 0.2

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [get_ports start]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# The converter's word enters through a two-flop synchronizer, and rst_n only
# clears the reset synchronizer, so neither has a timed path.
set_false_path -from [get_ports {d[*]}]
set_false_path -from [get_ports rst_n]
