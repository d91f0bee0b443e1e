# ----------------------------------------------------------------------------
# keep.tcl : hold the cells that the RTL names
# ----------------------------------------------------------------------------

# Without the hold the flow's tie repair replaces the named ties with copies
# of its own and timing repair removes the named buffer. global_connect
# skips held instances, so their supply pins are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# The status latches are not held, because clock tree synthesis moves their
# GATE pins onto its own buffered net, which a held instance refuses.
set_dont_touch [get_cells {revision_* wake_buffer fault_invert switch_block}]
