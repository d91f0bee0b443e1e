==========================
shade33 routed block
==========================

The routed block island_ctrl shows that the shade33 row cells place, route and pass the kit's checks
in a real block. Yosys synthesises it and OpenROAD places and routes it through
OpenROAD-flow-scripts, on a platform of the project's own. ``make block`` builds it into build/block,
and ``signoff run signoff/shade33.toml`` judges its final database and merged GDS in the routed check.


1. Function
===========

island_ctrl decodes the switch enables of a 3.3 V island, monitors a level against a limit and holds
the monitor's results in a status register for a controller. The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - mode[2:0]
     - input
     - Selects the one switch enable that is asserted.
   * - enable
     - input
     - Allows the switch enables.
   * - fault_n
     - input
     - Low on a fault. A fault clears every switch enable and asserts alarm.
   * - wake
     - input
     - Wake request, passed to awake while the switches are allowed.
   * - level[3:0], limit[3:0]
     - input
     - Monitored level and its limit.
   * - strobe
     - input
     - Enable of the status register, high to follow the monitor and low to hold it.
   * - switch_en[7:0]
     - output
     - One-hot decode of mode while enable is high and fault_n is high, otherwise all low.
   * - over
     - output
     - High while level is greater than limit.
   * - alarm
     - output
     - High on a fault, on over, or on wake while enable is low.
   * - parity
     - output
     - Exclusive OR of mode, level and limit.
   * - awake
     - output
     - wake while the switches are allowed.
   * - revision[3:0]
     - output
     - Constant 4'b1010 from tie cells.
   * - status[1:0]
     - output
     - alarm in bit 1 and over in bit 0, as the status register holds them.

The status register is two shade33_dlat_1 latches, status_alarm and status_over, with strobe on their
GATE pins. While strobe is high they are transparent and status follows alarm and over. When strobe
falls they keep the values that they held, so a controller that lowers strobe reads a steady status
however the monitored level moves. They are the block's only state.

Synthesis maps the logic to inverters and NAND2 gates on its own. It uses a tie cell only for a
constant and leaves buffers to the flow, so the RTL instantiates every row cell by name. The ties
drive the revision code, a buffer carries the wake request, one inverter and one NAND2 gate the
switches, and the latches form the status register. Latches are always instantiated by name, because
synthesis infers none of the hardened ones. The flow would otherwise replace the named
ties with its own copies and remove the named buffer, so block/island_ctrl/keep.tcl sets dont_touch
on the named gates after synthesis. The latches are not held, because clock tree synthesis moves
their GATE pins onto its own buffered net and a held instance refuses that. They keep their names
through the flow all the same. Fill cells are placed by the flow from the platform's FILL_CELLS.

``python -m shade.block`` runs first in ``make block``. It reads the row cells from the LEF, which are
the macros of CLASS CORE, and fails unless the RTL instantiates each one that is not a spacer and the
platform lists each spacer in FILL_CELLS. A cell that lands in the LEF therefore stops the block until
the RTL uses it.


2. Platform
===========

The platform lies in block/platform and holds config.mk, make_tracks.tcl and pdn.tcl. ``make block``
copies it to build/platform together with the kit's technology LEF, the flow's KLayout layer files for
IHP (sg13g2.lyt, sg13g2.lyp and sg13g2.map) and the flow's IHP wire resistance and capacitance file
setRC.tcl. None of the copies is committed. The layer map is written into the copied sg13g2.lyt by its
absolute path, because the flow looks for map files only in its own platform folder.

The settings of the platform are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Setting
   * - Site and cells
     - shade33_site of lef/shade33.lef, with the LEF and GDS built from source in build/.
   * - Liberty
     - The ss file for synthesis and the slow corner, the ff file for the fast corner.
   * - Ties, buffer, fill
     - shade33_tiehi, shade33_tielo, shade33_buf_1, and shade33_fill_1 and shade33_fill_2.
   * - Taps
     - None, because every slice carries its own ties under both rails.
   * - Vertical tracks
     - Metal2 and Metal4 at x = 0.24 + k x 0.48 um, on every pin's Via1 landing.
   * - Horizontal tracks
     - Metal3 and Metal5 at y = 0.21 + k x 0.42 um, eleven to a row.
   * - Routing layers
     - Metal2 to Metal5.
   * - Power grid
     - Metal1 rails 0.44 um wide on the rows, TopMetal1 straps 2.20 um wide on a 24.96 um pitch,
       joined by stacked vias. The straps are the block's supply pins.
   * - Supply
     - VDD 3.3 V for the flow's static IR drop analysis.

The floorplan of island_ctrl puts both core corners on a whole slice pitch in x, so every pin landing
meets a Metal2 track. In y the core starts on a whole row, which is also a multiple of 0.42 um.
The die is 71.52 x 69.30 um and the core 51.36 x 50.82 um, which is eleven rows. The placer's seed is
fixed with OR_SEED = 1.

The flow joins supply pins with global_connect, which skips instances that are held with dont_touch.
keep.tcl joins the supplies of every cell, the latches among them, before it holds the named gates.
Without that step the routed check's LVS found the held cells' supply pins on nets of their own.


3. Timing
=========

Two clocks of one period time the block. The virtual clock island_clock times the data ports, and the
clock strobe_clock on the port strobe times the status latches. Their settings are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 14 36

   * - Clock
     - Source
     - Period
     - High
     - Times
   * - island_clock
     - virtual
     - 4.0 ns
     - 0 to 2.0 ns
     - Every input but strobe, and every output.
   * - strobe_clock
     - port strobe
     - 4.0 ns
     - 2.0 to 4.0 ns
     - The GATE pins of the status latches.

The period is stated at the slow corner. strobe is high in the second half of the period, so the
latches open half a period after the inputs are launched and close before the next inputs arrive.
Inputs arrive and outputs are required at 20% of the period, inputs are driven by shade33_buf_1 and
outputs carry 10 fF. The flow builds a clock tree of shade33_buf_1 on strobe and times strobe_clock
as propagated after that step.

Data that reaches a latch after its GATE rises borrows time, up to the closing edge less the setup
time. OpenSTA then gives such a path a slack of zero and adds the borrowed time to the paths that
start at the latch's Q. The setup slack of strobe_clock is therefore zero whenever a latch borrows,
and the margin shows on the island_clock paths from the latches to status.

The flow times the slow corner with the ss Liberty and the fast corner with the ff Liberty, on
parasitics that OpenRCX extracts from the routed layout with the flow's IHP rules.


4. Results
==========

The results below come from the flow's reports of one run of the flow on 2 cores (taskset -c 0,1,
NUM_CORES = 2) with the configuration committed with this document, on the LEF and Liberty files that
hold shade33_dlat_1. ``make check`` runs the same flow in CI. The figures of the layout are given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cells other than fill
     - 141 (62 NAND2, 42 inverters, 31 buffers, 2 latches, 2 tiehi, 2 tielo)
   * - Buffers
     - 11 on inputs, 14 on outputs, 3 in the clock tree of strobe, 2 from timing repair, and wake_buffer
   * - Fill cells
     - 291 (255 shade33_fill_2, 36 shade33_fill_1)
   * - Cell area
     - 1399 um2
   * - Utilisation of the core
     - 53.6%
   * - Routed wire length
     - 1487 um, with 540 vias and no violation left by the detailed router
   * - Worst static IR drop, VDD and VSS
     - 0.21 mV and 0.29 mV
   * - Flow wall time, 2 cores
     - 72 s, with 79 s of CPU time

The worst slack at each corner comes from block/island_ctrl/corners.tcl, which prints setup and hold
slack of each path group at both corners into the flow's final report log, because the flow's own
report gives setup at the slow corner and hold at the fast corner only. The slacks are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - island_clock
     - strobe_clock
   * - Setup, slow corner
     - 0.075 ns
     - 0.000 ns
   * - Hold, slow corner
     - 2.226 ns
     - 1.074 ns
   * - Setup, fast corner
     - 0.693 ns
     - 0.600 ns
   * - Hold, fast corner
     - 1.904 ns
     - 0.917 ns

At the slow corner strobe reaches status_alarm 0.501 ns after its edge, through the clock tree. alarm
reaches the latch 80 ps after it opens, so the latch borrows 80 ps of the 1.867 ns that it
may borrow, and strobe_clock shows a slack of zero. The borrowed time runs on from Q through an output
buffer to status[1], which meets its required time with 0.075 ns to spare. That path is the worst setup
path of the block.

The flow's antenna check found no violation. In ``signoff run signoff/shade33.toml``, run on a layout
of this configuration that ``make block`` built on 4 cores, the routed check passed the block's DRC
with the kit's KLayout deck, its LVS with Magic and netgen on 488 devices, and the use of every built
row cell, shade33_dlat_1 among them. Sign-off does not check the block's timing, antennas or density.


5. Worst path in ngspice
========================

The slack figures come from OpenSTA on the Liberty tables, which sign-off's arcs check compares with
ngspice cell by cell but not along a routed path. ``python -m shade.critical_path`` therefore simulates
a routed path of the slow corner again. corners.tcl writes the worst setup path of each path group at
the slow corner into the flow's reports folder as worst_paths_slow.rpt, and after them the worst path
from an input port to an output port. The module chains only gates whose output follows an input, so
it takes the path of least slack that runs from an input port to an output port and prints each worse
path that it passes over. In this run it passed over the path from limit[0] into status_alarm and the
path from status_alarm to status[1], because one ends and the other starts at a latch.

The module chains the path's cells from their extracted netlists at the ss corner, ties each side
input to the level that lets the path through, and loads each output with the reported net
capacitance less the Liberty capacitance of the next input in the chain, whose own gate is simulated.
Wire resistance is left out. The first input is a straight ramp with the reported slew. The unit test
tests/test_critical_path.py runs it on the block that ``make block`` has just built, and fails when a
stage's delay differs from the report by more than 10% or the whole path by more than 5%.

The table below gives the comparison on the path from mode[1] falling to parity falling through 14
cells, whose slack is 0.242 ns, as printed by the module.

.. list-table::
   :header-rows: 1
   :widths: 16 20 10 18 18 18

   * - Stage
     - Cell
     - Output
     - Report (ns)
     - ngspice (ns)
     - Difference
   * - input10
     - shade33_buf_1
     - fall
     - 0.2217
     - 0.2181
     - -1.6%
   * - _098_
     - shade33_inv_1
     - rise
     - 0.1518
     - 0.1541
     - +1.5%
   * - _099_
     - shade33_nand2_1
     - fall
     - 0.1817
     - 0.1872
     - +3.0%
   * - _153_
     - shade33_nand2_1
     - rise
     - 0.1839
     - 0.1948
     - +5.9%
   * - _155_
     - shade33_inv_1
     - fall
     - 0.0902
     - 0.0900
     - -0.2%
   * - _156_
     - shade33_nand2_1
     - rise
     - 0.1034
     - 0.1042
     - +0.8%
   * - _157_
     - shade33_nand2_1
     - fall
     - 0.2400
     - 0.2401
     - +0.0%
   * - _158_
     - shade33_inv_1
     - rise
     - 0.1941
     - 0.1990
     - +2.5%
   * - _185_
     - shade33_nand2_1
     - fall
     - 0.1247
     - 0.1228
     - -1.5%
   * - _186_
     - shade33_nand2_1
     - rise
     - 0.1218
     - 0.1254
     - +3.0%
   * - _187_
     - shade33_nand2_1
     - fall
     - 0.1107
     - 0.1098
     - -0.8%
   * - _188_
     - shade33_nand2_1
     - rise
     - 0.1119
     - 0.1160
     - +3.7%
   * - _189_
     - shade33_inv_1
     - fall
     - 0.0777
     - 0.0770
     - -0.9%
   * - output15
     - shade33_buf_1
     - fall
     - 0.1971
     - 0.2036
     - +3.3%
   * - Path
     -
     -
     - 2.1107
     - 2.1422
     - +1.5%

The reported delay of a stage includes the wire delay of its input net, at most 1.1 ps on this path.
The ngspice chain is 1.5% slower over the whole path, so the path's setup slack of 0.242 ns at the slow
corner would be 0.211 ns by this simulation. The latch paths are not simulated again.
