# ----------------------------------------------------------------------------
# island_ctrl.sdc : timing constraints of island_ctrl
# ----------------------------------------------------------------------------

current_design island_ctrl

# The block has no register yet, so a virtual clock times its ports. The
# period is stated at the slow corner, 3.00 V and 125 C.
set clock_period 4.0
set io_share     0.2

create_clock -name island_clock -period $clock_period

set_input_delay  [expr {$clock_period * $io_share}] -clock island_clock [all_inputs]
set_output_delay [expr {$clock_period * $io_share}] -clock island_clock [all_outputs]

set_driving_cell -lib_cell shade33_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
