# trim_ctrl constraints

source /opt/signoff/sdc.tcl

current_design trim_ctrl

# Define the 50 MHz test clock
create_clock -name tclk -period 20.0 [get_ports tclk]
set_clock_uncertainty -setup 0.25 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

# Derate cell and net delays by 5% either way
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Drive the inputs from a small buffer and load each output with 20 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Apply the tester's pin timing
#
# The tester launches inputs on the rising edge of tclk and they reach the pins
# 1 to 4 ns later. It strobes outputs 4 ns before the next rising edge and needs
# no hold beyond the edge. The delays count from the mean clock arrival at the
# registers once the tree is built. rst_n has no synchroniser, so the tester must
# release it on its clock like the other inputs, and recovery and removal are timed.
# en reaches stage_en through gates only and takes the same timing as the gain pins.
set tester [at_mean_arrival tclk]
set tester_inputs [get_ports {rst_n en load code1_in[*] code2_in[*] gain1[*] gain2[*]}]
set_input_delay {*}$tester -max 4.0 $tester_inputs
set_input_delay {*}$tester -min 1.0 $tester_inputs
set_output_delay {*}$tester -max 4.0 [all_outputs]
set_output_delay {*}$tester -min 0.0 [all_outputs]

# Bound the synchronised inputs
#
# test_en and cmp change at any time and each enters a two-flop synchroniser,
# so the path to the first stage keeps one period of setup and no hold check.
# The zero input delay only gives the bound a start point.
set asynchronous_inputs [get_ports {test_en cmp}]
set_input_delay -clock tclk 0.0 $asynchronous_inputs
set_max_delay 20.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
