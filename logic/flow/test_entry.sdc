# test_entry constraints, read by the flow and by its slack report (timing.tcl)
current_design test_entry

# serial clock
create_clock -name sclk -period 100 [get_ports sclk]
set_clock_uncertainty -setup 0.5 [get_clocks sclk]
set_clock_uncertainty -hold 0.1 [get_clocks sclk]

# tester drive and shifter load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The tester changes cs_n and sdi on the falling edge of sclk, and we sample on the rising edge.
# That leaves each about half a period of setup and of hold (recovery and removal at the clears).
set serial_inputs [get_ports {cs_n sdi}]
set_input_delay -clock sclk -clock_fall -max 10 $serial_inputs
set_input_delay -clock sclk -clock_fall -min 0 $serial_inputs

# rst_n is asynchronous to sclk and is released while sclk is idle. We bound its spread to the
# registers instead of timing it against the clock, and it gets no removal check.
set_input_delay 0 [get_ports rst_n]
set_max_delay 10 -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# The level shifters take the outputs untimed. We still hold them to settle within 80 ns.
set_output_delay -clock sclk -max 20 [all_outputs]
set_output_delay -clock sclk -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
