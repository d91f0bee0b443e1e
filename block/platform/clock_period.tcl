# ----------------------------------------------------------------------------
# clock_period.tcl : least clock period of an SDC in picoseconds
# ----------------------------------------------------------------------------

# The SDC runs in an interpreter of its own, so every way of stating a period
# that Tcl allows (a literal, a variable, an expression) gives the same
# result. Commands other than create_clock do nothing there.
proc fail { message } {
  puts stderr "clock_period: $message"
  exit 1
}

if { [llength $argv] != 1 } {
  fail "usage: tclsh clock_period.tcl SDC"
}
set sdc [lindex $argv 0]
if { ![file isfile $sdc] } {
  fail "no SDC file $sdc"
}

# ---------------------------------------------------------------- evaluate

set sandbox [interp create]
set periods {}

proc record_clock { sdc args } {
  global periods
  set index [lsearch -exact $args -period]
  if { $index < 0 || $index + 1 >= [llength $args] } {
    fail "$sdc: create_clock without -period"
  }
  set period [lindex $args [expr {$index + 1}]]
  if { ![string is double -strict $period] || $period <= 0 } {
    fail "$sdc: create_clock -period $period is not a positive number"
  }
  lappend periods $period
  return ""
}

$sandbox alias create_clock record_clock $sdc
$sandbox eval { proc unknown { args } { return "" } }

if { [catch { $sandbox eval [list source $sdc] } message] } {
  fail "$sdc: $message"
}

# ---------------------------------------------------------------- result

if { [llength $periods] == 0 } {
  fail "$sdc: no create_clock sets a period"
}
set least [expr {round([lindex [lsort -real $periods] 0] * 1000)}]
if { $least < 1 } {
  fail "$sdc: the least period rounds to $least ps"
}
puts $least
