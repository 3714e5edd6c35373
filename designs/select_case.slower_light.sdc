set_input_transition 0.8 [all_inputs]
set_load 1 [get_ports {y0 y1 y2 y3}]
set_case_analysis 0 [get_ports hold_low]
set_case_analysis 1 [get_ports hold_high]
# held pins never move
set_input_transition 0 [get_ports {hold_low hold_high}]
