create_clock -name tclk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks tclk]
set_input_transition 1.0 [all_inputs]

# tester strobe on tdo and done
set_output_delay -clock tclk -max 20 [get_ports {tdo done}]
set_output_delay -clock tclk -min 0 [get_ports {tdo done}]
set_load 0.02 [all_outputs]

# pgt is asynchronous and enters through the two-flop synchroniser
set_false_path -from [get_ports pgt]

# The tester releases rst_n at any phase of the clock, so the reset is not timed. On the first
# edge after release only count[0] and the synchroniser's first stage can change, and a
# recovery miss at worst delays the count by one edge, as a release one clock later would.
set_false_path -from [get_ports rst_n]
