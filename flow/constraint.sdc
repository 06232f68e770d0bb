# Santrip sequencer constraints

source /opt/signoff/sdc.tcl

set clk_period 20.0

# Budgets (ns)
# Setup uncertainty covers the CLK source jitter and the margin kept for the
# 1.0 V end of the supply range, which no Liberty corner covers.
set setup_uncertainty 0.5
set hold_uncertainty 0.1
set input_max 5.0
set input_min 0.5
set output_max 5.0
set output_min 0.0
set output_load 0.010

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks clk]
set_clock_uncertainty -hold $hold_uncertainty [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X -input_transition_rise 0.1 \
  -input_transition_fall 0.1 [all_inputs]
set_load $output_load [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets from the mean clock arrival at the registers
# Before the tree is built this is the clock itself.
set data_inputs [get_ports {rst_n en we mode addr[*] din[*]}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $input_max $data_inputs
set_input_delay {*}$outside -min $input_min $data_inputs
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min $output_min [all_outputs]
