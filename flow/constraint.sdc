current_design dac_decoder

# clk is high 1.8 to 2.2 ns (45 to 55 %) of its 4.0 ns period. The flow builds at 1.8 ns, where the
# latest line binds, and flow/run.sh times both ends through CLOCK_HIGH_NS.
set clock_high 1.8
if {[info exists ::env(CLOCK_HIGH_NS)]} {
  set clock_high $::env(CLOCK_HIGH_NS)
}
create_clock -name clk -period 4.0 -waveform [list 0 $clock_high] [get_ports clk]

set inputs [get_ports {code[*] rst_n}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
# the far lines of a 500 um row carry 45 to 60 fF; every line takes 60 fF until the row is placed
set_load 0.060 [all_outputs]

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
# res low, taken as 260 ps) and 10 ps of spread.
set_output_delay -max 0.300 -clock clk -clock_fall [all_outputs]
set_output_delay -min -0.370 -clock clk -add_delay [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
