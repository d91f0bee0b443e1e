==========================
shade33 routed block
==========================

The routed block island_ctrl shows that the shade33 row cells place, route and pass the kit's checks
in a real block. Yosys synthesises it and OpenROAD places and routes it through
OpenROAD-flow-scripts, on a platform of the project's own. ``make block`` builds it into build/block,
and ``signoff run signoff/shade33.toml`` judges its final database and merged GDS in the routed check.


1. Function
===========

island_ctrl decodes the switch enables of a 3.3 V island and monitors a level against a limit. It
holds no register yet, and the plain latch joins it when that cell is built. The ports are listed in
the table below.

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

Synthesis maps the logic to inverters and NAND2 gates on its own. It uses a tie cell only for a
constant and leaves buffers to the flow, so the RTL instantiates every row cell by name. The ties drive
the revision code, a buffer carries the wake request, and one inverter and one NAND2 gate the
switches. The flow would otherwise replace the named ties with its own copies and remove the named
buffer, so block/island_ctrl/keep.tcl sets dont_touch on the named cells after synthesis. Fill cells
are placed by the flow from the platform's FILL_CELLS.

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
keep.tcl joins the supplies of the named cells before it holds them. Without that step the routed
check's LVS found the held cells' supply pins on nets of their own.


3. Timing
=========

The block has no register, so a virtual clock island_clock times its ports. The period is 4.0 ns,
stated at the slow corner. Inputs arrive and outputs are required at 20% of the period, inputs are
driven by shade33_buf_1 and outputs carry 10 fF. The flow times the slow corner with the ss Liberty
and the fast corner with the ff Liberty, on parasitics that OpenRCX extracts from the routed layout with
the flow's IHP rules.


4. Results
==========

The results below come from the flow's reports of one run of the flow on 2 cores (taskset -c 0,1,
NUM_CORES = 2) with the configuration committed with this document. ``make check`` runs the same flow
in CI. The worst slack at each corner comes from block/island_ctrl/corners.tcl, which prints setup and
hold slack at both corners into the flow's final report log, because the flow's own report gives
setup at the slow corner and hold at the fast corner only.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cells other than fill
     - 137 (62 NAND2, 42 inverters, 29 buffers, 2 tiehi, 2 tielo)
   * - Fill cells
     - 307 (277 shade33_fill_2, 30 shade33_fill_1)
   * - Cell area
     - 1315 um2
   * - Utilisation of the core
     - 50.4%
   * - Routed wire length
     - 1338 um, with 548 vias and no violation left by the detailed router
   * - Setup slack, slow corner
     - 0.246 ns
   * - Hold slack, slow corner
     - 2.235 ns
   * - Setup slack, fast corner
     - 1.397 ns
   * - Hold slack, fast corner
     - 1.909 ns
   * - Worst static IR drop, VDD and VSS
     - 0.14 mV and 0.16 mV
   * - Flow wall time, 2 cores
     - 67 s, with 75 s of CPU time

The routed check of signoff passes the block's DRC with the kit's KLayout deck and its LVS with Magic
and netgen, and finds every built row cell in the block as it is now drawn. Sign-off does not check
the block's timing, antennas or density. The flow's antenna check found no violation.


5. Worst path in ngspice
========================

The slack figures come from OpenSTA on the Liberty tables, which sign-off's arcs check compares with
ngspice cell by cell but not along a routed path. ``python -m shade.critical_path`` therefore simulates
the worst setup path of the slow corner again. corners.tcl writes the path in full into the flow's
reports folder as worst_path_slow.rpt. The module chains the path's cells from their extracted
netlists at the ss corner, ties each side input to the level that lets the path through, and loads each
output with the reported net capacitance less the Liberty capacitance of the next input in the chain,
whose own gate is simulated. Wire resistance is left out. The first input is a straight ramp with the
reported slew. The unit test tests/test_critical_path.py runs it on the block that ``make block`` has
just built, and fails when a stage's delay differs from the report by more than 10% or the whole path
by more than 5%.

The table below gives the comparison on the path of section 4, from mode[1] falling to parity falling
through 14 cells, as printed by the module.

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
     - 0.2280
     - 0.2244
     - -1.6%
   * - _098_
     - shade33_inv_1
     - rise
     - 0.1615
     - 0.1646
     - +1.9%
   * - _099_
     - shade33_nand2_1
     - fall
     - 0.1806
     - 0.1840
     - +1.9%
   * - _153_
     - shade33_nand2_1
     - rise
     - 0.1666
     - 0.1742
     - +4.5%
   * - _155_
     - shade33_inv_1
     - fall
     - 0.0890
     - 0.0872
     - -2.0%
   * - _156_
     - shade33_nand2_1
     - rise
     - 0.1042
     - 0.1054
     - +1.2%
   * - _157_
     - shade33_nand2_1
     - fall
     - 0.2166
     - 0.2164
     - -0.1%
   * - _158_
     - shade33_inv_1
     - rise
     - 0.1950
     - 0.2019
     - +3.5%
   * - _185_
     - shade33_nand2_1
     - fall
     - 0.1364
     - 0.1362
     - -0.1%
   * - _186_
     - shade33_nand2_1
     - rise
     - 0.1274
     - 0.1307
     - +2.6%
   * - _187_
     - shade33_nand2_1
     - fall
     - 0.1117
     - 0.1103
     - -1.3%
   * - _188_
     - shade33_nand2_1
     - rise
     - 0.1123
     - 0.1161
     - +3.4%
   * - _189_
     - shade33_inv_1
     - fall
     - 0.0779
     - 0.0770
     - -1.1%
   * - output15
     - shade33_buf_1
     - fall
     - 0.2000
     - 0.2062
     - +3.1%
   * - Path
     -
     -
     - 2.1072
     - 2.1346
     - +1.3%

The reported delay of a stage includes the wire delay of its input net, at most 1 ps on this path. The
ngspice chain is 1.3% slower over the whole path, so the setup slack of 0.246 ns at the slow corner
would be 0.219 ns by this simulation.
