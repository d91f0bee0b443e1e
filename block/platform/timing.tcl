# ----------------------------------------------------------------------------
# timing.tcl : slack, borrow, hold, clock tree and least period
# ----------------------------------------------------------------------------

# The flow's own report gives setup at the slow corner and hold at the fast
# one only, so both checks are printed at every corner here.
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts "$::env(DESIGN_NAME) $check slack at corner $corner"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3
  }
}

# ---------------------------------------------------------------- every endpoint

# A latch that borrows shows a slack of zero, so the worst setup path of
# every endpoint is written with its time borrowing information, from which
# python -m shade.block.margin finds the margin that is left.
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -group_path_count 100000 -endpoint_path_count 1 \
    -format full -digits 4 > $::env(REPORTS_DIR)/setup_paths_$corner.rpt
}

# ---------------------------------------------------------------- hold

# Every latch of the block is listed, so that python -m shade.block.hold
# can find each one among the hold endpoints of both corners, the masters
# and slaves of the registers included.
foreach corner $::env(CORNERS) {
  report_checks -path_delay min -scenes $corner -group_path_count 100000 -endpoint_path_count 1 \
    -format full -digits 4 > $::env(REPORTS_DIR)/hold_paths_$corner.rpt
}

set latches [open $::env(REPORTS_DIR)/latches.rpt w]
foreach latch [all_registers -level_sensitive -cells] {
  puts $latches "latch [get_full_name $latch]"
}
close $latches

# ---------------------------------------------------------------- clock tree

set tree $::env(REPORTS_DIR)/clock_tree_slow.rpt
report_clock_latency -scenes slow -digits 4 > $tree
report_clock_skew -setup -scenes slow -digits 4 >> $tree

# ---------------------------------------------------------------- worst paths

# Worst setup path of each path group at the slow corner, then the worst
# from an input port to an output port. A path that starts or ends at a
# latch cannot be chained in ngspice, so python -m shade.block.critical_path
# simulates the worst port to port path again and names the worse ones.
set fields {capacitance slew input_pin}
set paths  $::env(REPORTS_DIR)/worst_paths_slow.rpt

report_checks -path_delay max -scenes slow -format full -fields $fields -digits 4 > $paths
report_checks -path_delay max -scenes slow -from [all_inputs -no_clocks] -to [all_outputs] \
  -format full -fields $fields -digits 4 >> $paths

# ---------------------------------------------------------------- least period

# The SDC is read again with each trial period, so the port delays and the
# strobe waveform scale with it as they are written. A period meets setup
# when no endpoint at the slow corner has a negative slack, which a latch
# shows only once it would borrow more than it may. The bracket is halved a
# fixed number of times and must start with its low end failing and its high
# end passing.
proc meets_setup { period } {
  set ::clock_period $period
  read_sdc $::env(BLOCK_SDC)
  set_propagated_clock [all_clocks]
  return [expr { [worst_slack -max -scene slow] >= 0 }]
}

# Every clock of the SDC scales with clock_period, so they share one period
set periods [lsort -unique -real [lmap clock [all_clocks] { get_property $clock period }]]
if { [llength $periods] != 1 } {
  error "$::env(DESIGN_NAME): the clocks have the periods $periods, not one period"
}
set stated [lindex $periods 0]
set low    [expr { $stated / 4.0 }]
set high   [expr { $stated * 2.0 }]
set steps  12

set search $::env(REPORTS_DIR)/least_period_slow.rpt
set report [open $search w]
if { [meets_setup $low] || ![meets_setup $high] } {
  puts $report "least period not bracketed between $low and $high ns"
} else {
  for { set step 0 } { $step < $steps } { incr step } {
    set middle [expr { ($low + $high) / 2.0 }]
    if { [meets_setup $middle] } {
      set high $middle
    } else {
      set low $middle
    }
  }
  puts $report [format "least period %.4f ns, bracket %.4f to %.4f ns after %d steps, stated %.4f ns" \
    $high $low $high $steps $stated]
}
close $report

unset ::clock_period
read_sdc $::env(BLOCK_SDC)
set_propagated_clock [all_clocks]
