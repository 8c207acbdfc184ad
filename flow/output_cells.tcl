# output cells
# The testbenches simulate each output cell at transistor level as buf_6, so the port buffers
# are set back to buf_6 after global placement and kept from later resizing. buf_6 drives the 60 fF
# line in 0.2 ns less than buf_2 at the slow corner, and buf_8 gains only 14 ps more. The inverters
# in front of them on the reset-to-one bits are set to inv_2, which the resizer does not choose by
# itself and which takes about 50 ps from the latest line at the slow corner.
foreach port [get_ports -filter "direction == output"] {
  foreach pin [get_pins -of_objects [get_nets [get_name $port]] -filter "direction == output"] {
    set cell [get_cells -of_objects $pin]
    replace_cell $cell sky130_fd_sc_hd__buf_6
    set_dont_touch $cell
    set input [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
    foreach driver [get_pins -of_objects $input -filter "direction == output"] {
      set inverter [get_cells -of_objects $driver]
      if {[string match "sky130_fd_sc_hd__inv_*" [get_property $inverter ref_name]]} {
        replace_cell $inverter sky130_fd_sc_hd__inv_2
        set_dont_touch $inverter
      }
    }
  }
}
