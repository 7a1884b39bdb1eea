# qsum constraints
set clk_period 156.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Q changes up to 2.10 ns after the rising CLK edge over the corners (q_delay bench), here rounded
# up; its earliest change is not bounded (larger inputs decide sooner than the bench's 10 mV), so the
# minimum is 0. Q is registered on the falling edge.
set_input_delay -clock clk -max 2.5 [get_ports {q[*]}]
set_input_delay -clock clk -min 0 [get_ports {q[*]}]

# tester pins change and sample 10 ns from the rising edge
set_input_delay -clock clk 10 [get_ports {rst_n start shift}]
set_output_delay -clock clk 10 [get_ports {sdo busy ready}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.1 [all_outputs]

# 5% on every delay, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
