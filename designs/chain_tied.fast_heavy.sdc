set_input_transition 0.05 [all_inputs]
set_load 500 [get_ports {y0 y1 y2}]
