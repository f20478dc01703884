# freq_counter constraints, sky130hd

current_design freq_counter

# clocks
# clk_osc runs at up to about 30 MHz in test mode. We time it at 50 MHz, so the
# half-cycle path from the falling-edge synchroniser keeps 10 ns.
create_clock -name clk_ref -period 100.0 [get_ports clk_ref]
create_clock -name clk_osc -period 20.0 [get_ports clk_osc]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The domains meet only through two-flop synchronisers (gate into both clk_osc
# counters, activity back into clk_ref), and count is loaded from the clk_osc
# counters only after activity has been seen to fall, so no path between them
# is timed. rst_n is released outside test mode, while clk_osc is static.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_osc]

# tester ports, in the clk_ref domain
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set tester_inputs [get_ports {rst_n start}]
set_input_delay -clock clk_ref -max 30.0 $tester_inputs
set_input_delay -clock clk_ref -min 0.0 $tester_inputs
set_output_delay -clock clk_ref -max 30.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
