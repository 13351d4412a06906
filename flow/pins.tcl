# Pin sides

# Face the latch row with the lines, and the pads with the inputs
set_io_pin_constraint -pin_names [get_ports out_vec*] -region top:*
set_io_pin_constraint -pin_names [get_ports in_vec*] -region bottom:*
