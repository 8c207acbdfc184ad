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
# A line may change 0.33 ns after the clk rise at the earliest: the largest clock insertion to the latches
# at a fast corner (177 ps, timing bench at ff_hot), their hold (-7.9 ps, bench/latch_hold.sp at ff_hot,
# taken as 0) and 150 ps. It must be valid 2.08 ns after the rise, 1.92 ns before the next: the latches
# open 2.0 ns after the rise plus 287 ps of insertion (timing bench at ss_cold), less the 200 ps line
# margin. The 20 fF of wire to the latch is part of the output load.
set_output_delay -max 1.92 -clock clk [all_outputs]
set_output_delay -min -0.33 -clock clk [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
