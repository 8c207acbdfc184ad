current_design dac_decoder

# clk is high at least 2.0 ns in every 4.0 ns period
create_clock -name clk -period 4.0 -waveform {0 2.0} [get_ports clk]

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
# The latches close on the clk rise and open on the clk fall, each after the clock insertion of the
# analog tree. A line may change 0.370 ns after the clk rise at the earliest: the largest rising-edge
# insertion at the high-supply crossings (209.6 ps, fs at 85 C, 1.98 V, res high), the latch hold
# taken as 0 (-7.9 ps by bench/latch_hold.sp at ff_hot), 150 ps and 10 ps of insertion spread. It
# must be valid 0.300 ns before the clk fall at the latest: 550 ps before the latch opens, where the
# switching time no longer moves with the line's arrival (bench/line_setup.sp at ss_cold), less the
# smallest falling-edge insertion at the slow low-supply crossings (260.7 ps at ss, 85 C, 1.62 V,
# res low, taken as 260 ps) and 10 ps of spread. The 20 fF of wire to the latch is part of the output load.
set_output_delay -max 0.300 -clock clk -clock_fall [all_outputs]
set_output_delay -min -0.370 -clock clk -add_delay [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
