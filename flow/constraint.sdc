current_design zanscr_counter

# CLOCK
set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# PORTS
# DOUT is budgeted at 1 to 10 ns after CLK rises, and is captured on the falling edge.
set_input_delay -clock clk -max 10.0 [get_ports DOUT]
set_input_delay -clock clk -min 1.0 [get_ports DOUT]
# RST is asynchronous in the counter, but the tester releases it in step with CLK, so
# recovery and removal are timed against clk.
set tester_inputs [get_ports {RST START WINDOW[*]}]
set_input_delay -clock clk -max 10.0 $tester_inputs
set_input_delay -clock clk -min 1.0 $tester_inputs
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
