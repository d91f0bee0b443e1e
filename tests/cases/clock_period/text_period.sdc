# ----------------------------------------------------------------------------
# text_period.sdc : a period that is not a number
# ----------------------------------------------------------------------------

create_clock -name core_clock -period fast [get_ports clk]
