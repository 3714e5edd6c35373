set_input_transition 0.1 [all_inputs]
set_load 2 [all_outputs]
