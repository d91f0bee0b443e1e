# ----------------------------------------------------------------------------
# island_ctrl.sdc : timing constraints of island_ctrl
# ----------------------------------------------------------------------------

current_design island_ctrl

# The virtual clock island_clock times the data ports. strobe clocks the
# status latches and is high in the second half of each period, so they
# open half a period after the inputs are launched and close before the
# next inputs arrive. The period is stated at the slow corner, 3.00 V and
# 125 C.
set clock_period 4.0
set io_share     0.2

create_clock -name island_clock -period $clock_period
create_clock -name strobe_clock -period $clock_period \
    -waveform [list [expr {$clock_period / 2}] $clock_period] [get_ports strobe]

# ---------------------------------------------------------------- ports

set data_inputs [all_inputs -no_clocks]

set_input_delay  [expr {$clock_period * $io_share}] -clock island_clock $data_inputs
set_output_delay [expr {$clock_period * $io_share}] -clock island_clock [all_outputs]

set_driving_cell -lib_cell shade33_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
