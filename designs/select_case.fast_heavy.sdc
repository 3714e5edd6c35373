set_input_transition 0.05 [all_inputs]
set_load 100 [get_ports {y0 y1 y2}]
set_load 20 [get_ports y3]
set_case_analysis 0 [get_ports hold_low]
set_case_analysis 1 [get_ports hold_high]
# held pins never move
set_input_transition 0 [get_ports {hold_low hold_high}]
