# The block has no clock of its own. A virtual clock holds every input to
# output path, so that the worst one is reported with its slack.
create_clock -name virtual -period 2.0
set_input_delay  0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.0966 [all_inputs]
set_load 0.005 [all_outputs]
