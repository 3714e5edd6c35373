set_input_transition 0.4 [all_inputs]
set_load 2 [all_outputs]
