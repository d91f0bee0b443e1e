# ----------------------------------------------------------------------------
# unclocked.sdc : port delays with no clock period anywhere
# ----------------------------------------------------------------------------

set_input_delay 1.0 [all_inputs]
set_output_delay 1.0 [all_outputs]
