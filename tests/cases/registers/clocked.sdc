# ----------------------------------------------------------------------------
# clocked.sdc : one clock for the register cases
# ----------------------------------------------------------------------------

create_clock -name clock -period 6.0 [get_ports clock]
set_input_delay 1.0 -clock clock [all_inputs -no_clocks]
set_output_delay 1.0 -clock clock [all_outputs]
