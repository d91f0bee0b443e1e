# ----------------------------------------------------------------------------
# expression.sdc : period from an expression and a virtual clock
# ----------------------------------------------------------------------------

set frequency_mhz 250.0
create_clock -name virtual_clock -period [expr {1000.0 / $frequency_mhz}]
