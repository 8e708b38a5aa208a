# Search logic constraints

set period 10.0

# Reference clock
create_clock -name clk -period $period [get_ports clk]

# Drivers and loads
# The inputs come through the macro's kit buffers, and each output drives a kit buf_2 beside the
# block, which drives the route to its analog block.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $data_inputs
set_load 0.005 [all_outputs]

# Quasi-static inputs
# A forced code reaches code through the output mux alone, so code_in and code_frc get an input
# delay and the path to the pins is timed.
set_input_delay -clock clk 2.0 [get_ports {code_frc code_in[*]}]

# Synchronised inputs
# rst_n and trim_en are asynchronous to clk and each enters a synchroniser, so their paths into
# the first flop are not timed.
set_input_delay -clock clk 0.0 [get_ports {rst_n trim_en}]
set_false_path -from [get_ports {rst_n trim_en}]

# Comparator
# cmp answers the strobe, which leaves on a falling edge of the gated clock, and is sampled on
# the next rising edge. Its delay counts from the clock at the strobe flop, so the gated tree's
# latency is on both sides: 1.5 ns for the strobe's clock-to-output and buffers, then 1.5 ns
# for the comparator's decision (its own row's limit).
set_input_delay -clock clk -clock_fall -reference_pin [get_pins strobe*/CLK*] -max 3.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -reference_pin [get_pins strobe*/CLK*] -min 0.5 [get_ports cmp]

# Analog controls
# Every control must reach its analog block before the next rising edge, when the next pump
# pulse starts, through a kit buf_2 and its route (1 ns at ss_cold).
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
