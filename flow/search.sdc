# Search logic at 100 MHz
current_design search
source /opt/signoff/sdc.tcl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Port delays count from the clock's mean arrival at the registers once the tree is built
# (clock_tree_built set), and from the ideal edge before it.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside [expr {0.2 * $clk_period}] [all_inputs -no_clocks]
set_output_delay {*}$outside [expr {0.2 * $clk_period}] [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
