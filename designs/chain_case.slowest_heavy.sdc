set_input_transition 1.2 [all_inputs]
set_load 500 [get_ports {y0 y1 y2}]
set_case_analysis 0 [get_ports hold_low]
set_case_analysis 1 [get_ports hold_high]
# held pins never move
set_input_transition 0 [get_ports {hold_low hold_high}]
