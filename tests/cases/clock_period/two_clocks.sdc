# ----------------------------------------------------------------------------
# two_clocks.sdc : slow clock first, fast clock second
# ----------------------------------------------------------------------------

create_clock -name slow_clock -period 8.0 [get_ports slow]
create_clock -name fast_clock -period 3.0 -waveform {0 1.5} [get_ports fast]
