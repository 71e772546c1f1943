# sampler_ctrl constraints

current_design sampler_ctrl

# Define the three capture taps of the 60 MHz line
#
# Tap k rises (k + 1) T / 32 after the ref edge that entered the line. The DLL holds
# every tap within 100 ps of its place, so two taps can be 200 ps off their spacing,
# which the uncertainty covers along with jitter.
set period [expr {1000.0 / 60.0}]
set tap_step [expr {$period / 32.0}]
foreach tap {7 15 23} {
  set rise [expr {($tap + 1) * $tap_step}]
  create_clock -name tap$tap -period $period -waveform [list $rise [expr {$rise + $period / 2.0}]] [get_ports tap$tap]
}
set_clock_uncertainty 0.25 [all_clocks]

# Time the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cell and net delays by 5% either way
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Drive the inputs from a small buffer and load each output with 20 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Time each slicer output against the tap that captures it
#
# Slicer k settles 0.3 to 1 ns after tap k rises and holds until tap k rises again.
# The slicers take their taps ahead of this block's tree, so the delays count from
# the capturing tap's edge at the port, one period before the edge that captures.
for {set k 0} {$k < 32} {incr k} {
  if {$k < 16} {
    # Slicers 0 to 15 decide k + 9 taps after the tap-23 edge of the period before
    set capture tap23
    set decision [expr {($k + 9) * $tap_step}]
  } else {
    # Slicers 16 to 31 decide k - 7 taps after the tap-7 edge that precedes the capture
    set capture tap7
    set decision [expr {($k - 7) * $tap_step}]
  }
  set_input_delay -clock $capture -max [expr {$decision + 1.0}] [get_ports "q\[$k\]"]
  set_input_delay -clock $capture -min [expr {$decision + 0.3}] [get_ports "q\[$k\]"]
}

# Bound the reset release
#
# rst_n rises at any point of the period, with no relation to the taps, so its path
# to the registers keeps a bound of a quarter period (the spacing of the capture
# taps) and no hold check. The zero input delay only gives the bound a start point.
set_input_delay -clock tap15 0.0 [get_ports rst_n]
set_max_delay [expr {$period / 4.0}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Time word at the reader, which takes it on the falling edge of word_clk with 2 ns
# of setup and wiring before that edge and 0.5 ns of hold after it. The delays count
# from tap 15's arrival at the word_clk pin, because word_clk is tap 15 passed through.
set word_clk_pin [get_ports word_clk]
set_output_delay -clock tap15 -clock_fall -reference_pin $word_clk_pin -max 2.0 [get_ports {word[*]}]
set_output_delay -clock tap15 -clock_fall -reference_pin $word_clk_pin -min -0.5 [get_ports {word[*]}]

# Bound word_clk's delay through the block to an eighth of a period, so that it keeps
# its place about half a period after ref. The zero output delay only gives the bound
# an end point.
set_output_delay -clock tap15 -max 0.0 $word_clk_pin
set_max_delay 2.0 -from [get_ports tap15] -to $word_clk_pin
