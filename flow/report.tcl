# timing of the routed decoder at one Liberty corner, as name = value lines
set results $::env(RESULTS)
read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# worst_slack_cmd gives seconds
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# clock-to-output at each output cell's input, per line as latest rise and fall, then earliest
# The testbenches simulate the output cells at transistor level (bench/decoder_front.sp), so the
# decoder's own delay is taken from the clk pin to their inputs, clock tree and registers included.
set late 0
set early 1e9
foreach port [get_ports -filter "direction == output"] {
  foreach pin [get_pins -of_objects [get_nets [get_name $port]] -filter "direction == output"] {
    set cell [get_cells -of_objects $pin]
    set input [get_pins -of_objects $cell -filter "direction == input"]
    puts "output_cell [get_name $port] [get_property $cell ref_name]"
    set arrivals {}
    foreach bound {max min} {
      foreach edge {rise fall} {
        lappend arrivals [format %.4f [get_property $input arrival_${bound}_$edge]]
      }
    }
    puts "line [get_name $port] [join $arrivals]"
    foreach edge {rise fall} {
      set late [expr {max($late, [get_property $input arrival_max_$edge])}]
      set early [expr {min($early, [get_property $input arrival_min_$edge])}]
    }
  }
}
puts "clock_to_output_late_ns = [format %.4f $late]"
puts "clock_to_output_early_ns = [format %.4f $early]"
