set_input_transition 0.4 [all_inputs]
set_load 100 [get_ports {y0 y1}]
set_load 1 [get_ports y2]
set_load 500 [get_ports y3]
set_case_analysis 0 [get_ports hold_a1]
set_case_analysis 0 [get_ports hold_b]
set_case_analysis 0 [get_ports hold_c]
# held pins never move
set_input_transition 0 [get_ports {hold_a1 hold_b hold_c}]
