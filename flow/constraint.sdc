source /opt/signoff/sdc.tcl

set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets, from the mean clock arrival once the tree is built
set asynchronous [get_ports {rst_n bias_ok}]
set inputs [get_ports {comp start mode recal votes*}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.3 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.3 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n clears its release synchroniser and bias_ok enters a two-flop synchroniser, so
# neither needs a hold check; the max delay bounds their wiring
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
