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

# ---------------------------------------------------------------- worst paths

# Worst setup path of each path group at the slow corner, then the worst
# from an input port to an output port. A path that starts or ends at a
# latch cannot be chained in ngspice, so python -m shade.critical_path
# simulates the worst port to port path again and names the worse ones.
set fields {capacitance slew input_pin}
set paths  $::env(REPORTS_DIR)/worst_paths_slow.rpt

report_checks -path_delay max -scenes slow -format full -fields $fields -digits 4 > $paths
report_checks -path_delay max -scenes slow -from [all_inputs -no_clocks] -to [all_outputs] \
  -format full -fields $fields -digits 4 >> $paths
