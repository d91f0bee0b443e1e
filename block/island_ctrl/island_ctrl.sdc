# ----------------------------------------------------------------------------
# island_ctrl.sdc : timing constraints of island_ctrl
# ----------------------------------------------------------------------------

current_design island_ctrl

# island_clock on the port clock times the registers and the data ports.
# strobe clocks the status latches and is high in the second half of each
# period, so they open half a period after the inputs are launched and close
# before the next inputs arrive. The period is stated at the slow corner,
# 3.00 V and 125 C. The period search of timing.tcl sets clock_period
# before it reads this file again.
if { ![info exists clock_period] } {
  set clock_period 5.0
}
set io_share 0.2

# A register's master latch closes one inverter delay after the clock
# rises, so an input must hold past that edge. The least input delay covers
# the register's largest hold at its clock pin with ideal edges there, which
# doc/block.rst section 3.1 gives at each corner. The clock tree's insertion
# delay and the input buffer's early arrival at D add to it, and the flow's
# hold repair covers them.
set register_hold 0.10

create_clock -name island_clock -period $clock_period [get_ports clock]
create_clock -name strobe_clock -period $clock_period \
    -waveform [list [expr {$clock_period / 2}] $clock_period] [get_ports strobe]

# ---------------------------------------------------------------- ports

set data_inputs [all_inputs -no_clocks]

set_input_delay -max [expr {$clock_period * $io_share}] -clock island_clock $data_inputs
set_input_delay -min $register_hold -clock island_clock $data_inputs
set_output_delay [expr {$clock_period * $io_share}] -clock island_clock [all_outputs]

set_driving_cell -lib_cell shade33_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
