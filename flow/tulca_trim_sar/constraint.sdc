current_design tulca_trim_sar

# TESTER CLOCK
# The tester clocks the search once a line (about 6.8 us), so a 20 ns tester clock leaves a wide margin.
create_clock -name tester_clock -period 20 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks tester_clock]

# TESTER PINS
# The reset is released by the tester on its own clock, so rst_n is timed like
# the other inputs (recovery and removal at the registers).
set inputs [get_ports {rst_n start above}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs
set_input_delay -clock tester_clock -max 4 $inputs
set_input_delay -clock tester_clock -min 1 $inputs
set_output_delay -clock tester_clock -max 4 $outputs
set_output_delay -clock tester_clock -min 0 $outputs
