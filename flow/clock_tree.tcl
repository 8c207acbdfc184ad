# one clock buffer level
# The flops take their clock from a single buffer at the centre of their placement, and the tree
# builder is told to leave the clock alone, because it splits more than 15 sinks into two levels.
# buf_12 is used, because its smaller input load on the clk pin brings the latest line at the slow
# corner 23 ps earlier than clkbuf_16.
set flops [get_pins -of_objects [get_nets clk] -filter "direction == input"]
set x 0
set y 0
foreach pin $flops {
  set location [[sta::sta_to_db_inst [$pin instance]] getLocation]
  set x [expr {$x + [lindex $location 0]}]
  set y [expr {$y + [lindex $location 1]}]
}
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set count [llength $flops]
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_12 -net clk -buffer_name clock_root \
  -location [list [expr {$x / $count / $dbu}] [expr {$y / $count / $dbu}]]
set_cts_config -skip_nets clk
