current_design dac_decoder

create_clock -name clk -period 4.0 [get_ports clk]

set inputs [get_ports {code[*] rst_n}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.025 [all_outputs]

# code and reset are launched on the same rising edge by registers behind their own clock tree
set_input_delay -max 2.0 -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs

# rst_n is asserted asynchronously, so only its release is timed (recovery against the input delay)
set_false_path -hold -from [get_ports rst_n]

# line window at the retiming latches
# A line must not change before 450 ps after the clk rising edge (latch hold plus its clock insertion),
# so the minimum output delay is negative. It must arrive by 1.5 ns after the edge, 2.5 ns before the next.
set_output_delay -max 2.5 -clock clk [all_outputs]
set_output_delay -min -0.45 -clock clk [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
