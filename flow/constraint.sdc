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
# each line's load at the row's estimated wiring: 0.1 fF/um of met2 and a mim load that brings every line
# shorter than 480 um to 50 fF (spice/dac_core.sp), and about 3 fF of latch input
foreach {port length} {therm[4] 43 therm[13] 69 therm[8] 95 bin[1] 121 bin[3] 147 therm[0] 173 therm[11] 199
    therm[2] 225 therm[5] 251 therm[9] 277 therm[7] 303 therm[12] 329 therm[3] 355 therm[14] 381 bin[2] 407
    bin[0] 433 therm[6] 459 therm[1] 485 therm[10] 511} {
  set wire [expr {0.1 * $length}]
  set_load [expr {(($length < 480) ? 50.0 : $wire) * 1e-3 + 0.003}] [get_ports $port]
}

# code and reset are launched on the same rising edge by registers behind their own clock tree
set_input_delay -max 2.0 -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs

# rst_n is asserted asynchronously, so only its release is timed (recovery against the input delay)
set_false_path -hold -from [get_ports rst_n]

# line window at the retiming latches
# The latches close on the clk rise and open on the clk fall, each after the insertion of the analog
# clock tree. A line may change 0.421 ns after the clk rise at the earliest: the largest rising-edge
# insertion at ff_hot and the high-supply crossings (the clock_insertion_rise row, 261 ps), the latch
# hold taken as 0, 150 ps of margin and 10 ps of insertion spread. It must be valid 0.112 ns before the
# clk fall at the latest: the 350 ps line margin before the latch opens, less the smallest
# falling-edge insertion at ss_cold and the low-supply crossings (the clock_insertion_fall row,
# 248 ps), and 10 ps of spread. doc/decoder.rst gives the run behind each figure.
set_output_delay -max 0.112 -clock clk -clock_fall [all_outputs]
set_output_delay -min -0.421 -clock clk -add_delay [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
