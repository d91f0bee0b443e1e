# ----------------------------------------------------------------------------
# grid.py : table indices, thresholds and bench constants
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- tables
# Input transition (20% to 80%) in ns and output load in pF.  The slowest
# input is the library's max_transition.
SLEWS_NS  = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.5]
LOADS_PF  = [0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2]

MAX_TRANSITION_NS = SLEWS_NS[-1]

# Constrained and related pin transitions of the setup, hold and pulse-width
# tables.  They start at the delay tables' least transition, because a unit
# inverter drives a latch's GATE faster than 0.1 ns.  The Verilog writer
# reads the entry at 0.1 ns on both axes.
CONSTRAINT_SLEWS_NS = [0.02, 0.1, 0.5, 2.5]

# ---------------------------------------------------------------- thresholds
DELAY_SHARE = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8

# ---------------------------------------------------------------- benches
CAPACITANCE_SLEW_NS = 0.05
CAPACITANCE_LOAD_PF = 0.001
START_NS            = 0.1
SETTLED_SHARE       = 0.01
