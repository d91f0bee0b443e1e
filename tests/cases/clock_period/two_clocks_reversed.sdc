# ----------------------------------------------------------------------------
# two_clocks_reversed.sdc : fast clock first, slow clock second
# ----------------------------------------------------------------------------

create_clock -name fast_clock -period 3.0 -waveform {0 1.5} [get_ports fast]
create_clock -name slow_clock -period 8.0 [get_ports slow]
