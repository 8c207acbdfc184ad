# output cells
# The testbenches simulate each output cell at transistor level as buf_2, so the port buffers
# are set back to buf_2 after global placement and kept from later resizing.
foreach port [get_ports -filter "direction == output"] {
  foreach pin [get_pins -of_objects [get_nets [get_name $port]] -filter "direction == output"] {
    set cell [get_cells -of_objects $pin]
    replace_cell $cell sky130_fd_sc_hd__buf_2
    set_dont_touch $cell
  }
}
