# ----------------------------------------------------------------------------
# corners.tcl : worst slack of island_ctrl at each corner
# ----------------------------------------------------------------------------

# The flow's own report gives setup at the slow corner and hold at the fast
# one only, so both checks are printed at every corner here.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts "island_ctrl $check slack at corner $corner"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3
  }
}

# Worst setup path at the slow corner, which python -m shade.critical_path
# simulates again in ngspice
report_checks -path_delay max -scenes slow -format full -fields {capacitance slew input_pin} -digits 4 \
  > $::env(REPORTS_DIR)/worst_path_slow.rpt
