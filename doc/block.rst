==========================
shade33 routed blocks
==========================

The routed block island_ctrl shows that the shade33 row cells place, route and pass the kit's checks
in a real block. Yosys synthesises it and OpenROAD places and routes it through
OpenROAD-flow-scripts, on a platform of the project's own. ``make block`` builds it into
build/block/island_ctrl, and ``signoff run signoff/shade33.toml`` judges its final database and merged
GDS in the routed check. A second block, droop_monitor, keeps its arithmetic in a module of its own and
goes through the flow's hierarchical synthesis (section 7). ``make block`` builds it into
build/block/droop_monitor.


1. Function
===========

island_ctrl decodes the switch enables of a 3.3 V island, monitors a level against a limit, holds the
monitor's results in a status register for a controller and sequences the island's start-up. The ports
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - clock
     - input
     - Clock of the sequencer and the alarm counter, which change on its rising edge.
   * - reset
     - input
     - Synchronous reset, high to clear the sequencer and the alarm counter on the next rising edge.
   * - mode[2:0]
     - input
     - Selects the one switch enable that is asserted.
   * - enable
     - input
     - Allows the switch enables and starts the sequencer.
   * - fault_n
     - input
     - Low on a fault. A fault clears every switch enable, asserts alarm and trips the sequencer.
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
   * - ready
     - output
     - High while the sequencer is on.
   * - tripped
     - output
     - High while the sequencer is tripped.
   * - alarm_count[2:0]
     - output
     - Rising edges of clock with alarm high since reset, held at seven.

The sequencer has four states. From off it starts charging when enable is high and fault_n is high.
After sixteen clock cycles of charging it is on and asserts ready. A fault while charging or on trips
it, and it stays tripped until enable falls. Enable falling at any time returns it to off. The alarm
counter counts the cycles with alarm asserted and stops at seven. Both are written as plain RTL with
``always @(posedge clock)`` and a synchronous reset, and synthesis builds their registers from latch
pairs (section 2.1).

The status register is two shade33_dlat_1 latches, status_alarm and status_over, with strobe on their
GATE pins. While strobe is high they are transparent and status follows alarm and over. When strobe
falls they keep the values that they held, so a controller that lowers strobe reads a steady status
however the monitored level moves.

Synthesis maps the logic to inverters and NAND2 gates on its own. It uses a tie cell only for a
constant and leaves buffers to the flow, so the RTL instantiates every row cell by name. The ties
drive the revision code, a buffer carries the wake request, one inverter and one NAND2 gate the
switches, and the latches form the status register. Latches are always instantiated by name, because
synthesis infers none of the hardened ones. The flow would otherwise replace the named
ties with its own copies and remove the named buffer, so block/island_ctrl/keep.tcl sets dont_touch
on the named gates after synthesis. The latches are not held, because clock tree synthesis moves
their GATE pins onto its own buffered net and a held instance refuses that. They keep their names
through the flow all the same. Fill cells are placed by the flow from the platform's FILL_CELLS.

``python -m shade.block.coverage`` runs first in ``make block``. It reads the row cells from the LEF, which are
the macros of CLASS CORE, and fails unless the RTL instantiates each one that is not a spacer and the
platform lists each spacer in FILL_CELLS. A cell that lands in the LEF therefore stops the block until
the RTL uses it.


2. Platform
===========

The platform lies in block/platform and holds config.mk, make_tracks.tcl, pdn.tcl, the register map
cells_register.v, the register check check_registers.tcl, the period reader clock_period.tcl and the
timing script timing.tcl, which the flow runs after its final report for every block.
``make block`` copies it to build/platform together with the kit's technology LEF, the flow's KLayout
layer files for IHP (sg13g2.lyt, sg13g2.lyp and sg13g2.map) and the flow's IHP wire resistance and
capacitance file setRC.tcl. None of the copies is committed. The layer map is written into the copied
sg13g2.lyt by its absolute path, because the flow looks for map files only in its own platform folder.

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
   * - Registers
     - Latch pairs from cells_register.v, the flow's DFF_MAP_FILE (section 2.1).
   * - Synthesis period
     - ABC_CLOCK_PERIOD_IN_PS from the least clock period of the design's SDC (section 2.2).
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
The die is 90.24 x 87.78 um and the core 70.08 x 69.30 um, which is fifteen rows of 146 sites. The
placer's seed is fixed with OR_SEED = 1.

The flow joins supply pins with global_connect, which skips instances that are held with dont_touch.
keep.tcl joins the supplies of every cell, the latches among them, before it holds the named gates.
Without that step the routed check's LVS found the held cells' supply pins on nets of their own.


2.1 Registers
-------------

The library has no flip-flop, so the flow's dfflibmap would find nothing to map a register to. The
platform names cells_register.v as the flow's DFF_MAP_FILE instead. Its one module, ``$_DFF_P_``,
builds a positive-edge register from a master shade33_dlat_1, opened through its own shade33_inv_1
while the clock is low, and a slave shade33_dlat_1, opened while the clock is high. The flow reads the
module names of that file unescaped and passes them to Yosys's dfflegalize, which turns every other
register into this one. An enable or a synchronous reset becomes logic in front of the master, and a
falling-edge register gets an inverter on its clock. The instances are named after the register, for
example ``alarm_count[0]$_SDFFE_PP0P_.master``, so timing reports name the register they belong to.

A latch pair has no set or reset pin and takes no initial value at power-up. check_registers.tcl is
the flow's SYNTH_CANONICALIZE_TCL and runs on the elaborated design before any mapping. It converts the
processes on a copy of the design and stops synthesis on every register with an asynchronous set,
reset or load, and on every register with an initial value, with a message that names each register
by module and signal. A register with an asynchronous reset stops with, for example, the message
below, until the library has a resettable latch.

.. code-block:: text

   shade33 platform: register cleared/count has an asynchronous set or reset, which the library
   cannot build until it has a resettable latch; write the reset as a synchronous one

Each register costs two latches and an inverter, 68.75 um2 against 31.05 um2 for one shade33_dlat_1,
which is 2.21 times its area.

Each register keeps its own clock inverter, and the inverter is kept out of ABC's boxes. In the flow's
hierarchical synthesis (SWAP_ARITH_OPERATORS and OPENROAD_HIERARCHICAL) the design is mapped by abc9,
which makes a box of every library cell instance it finds. With the register inverters among them,
beside the boxes of the swapped adders, ABC failed the assertion Gia_ObjIsAnd(pObj) in its own
equivalence check (&verify) and returned 134, and Yosys went on with a mapping that no check had
proved. The platform therefore sets UNSET_ABC9_BOX_CELLS to ``=shade33_inv_1``, so that the inverters
stay library cells outside the boxes and ABC sees them as inputs and outputs of its network. The
leading equals sign is needed because Yosys holds a library cell as a whitebox module, which a plain
name does not select. droop_monitor showed the abort with 23 boxes and maps with 2, the swapped
adders, once the inverters are out (section 7).

The other way out would leave the clock inverter to ABC as a plain inverter. Yosys's opt_merge then
keeps one inverter for every master on a clock net, and that inverter, loaded by every GATE pin, closes
the masters late while the slaves open at the clock edge, so a path from one register to the next
loses hold (design review, row E1). That way was not taken. The block's hold is checked over every
latch on the routed block in any case (section 3.3).


2.2 Synthesis period
--------------------

ABC maps the logic towards a delay target that the flow takes from ABC_CLOCK_PERIOD_IN_PS. The
platform sets it from clock_period.tcl, which runs the design's SDC in a Tcl interpreter of its own
where create_clock records its -period and every other command does nothing. A period given as a
literal, in a variable as the flow's own designs write it, or as an expression therefore reads alike,
and the least period of all the clocks is taken, in picoseconds. An SDC with no create_clock, a
create_clock without -period, a period that is not a positive number, or an SDC that Tcl cannot read
stops the flow at once with an error that names the SDC, so ABC never maps with an empty period.


2.3 Synthesis log
-----------------

Yosys goes on when ABC fails and uses the netlist that ABC last wrote, so a failed mapping shows only
as a warning in the synthesis log. The platform clears YOSYS_FLAGS, so that the log holds ABC's own
output, and ``make block-timing`` runs ``python -m shade.block.synthesis`` on each block's log
(1_2_yosys.log). It splits the log into ABC runs, each starting at Yosys's line that runs ABC, and
fails on a run that reports a return code or an assertion, a run that does not reach its end mark
(YOSYS_ABC_DONE of the abc pass, or the elapsed time that abc9 prints last), and a run whose
equivalence check (&verify) does not end in "Networks are equivalent". A log with no ABC run fails as
well. It prints the count of runs, of proved equivalence checks and the largest box count of a run.
tests/test_synthesis.py runs it on excerpts of both blocks' logs, among them the abort that
droop_monitor gave with the inverters in the boxes.


3. Timing
=========

Two clocks of one period time the block. The clock island_clock on the port clock times the registers
and the data ports, and the clock strobe_clock on the port strobe times the status latches. Their
settings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 14 36

   * - Clock
     - Source
     - Period
     - High
     - Times
   * - island_clock
     - port clock
     - 5.0 ns
     - 0 to 2.5 ns
     - The registers, every input but strobe, and every output.
   * - strobe_clock
     - port strobe
     - 5.0 ns
     - 2.5 to 5.0 ns
     - The GATE pins of the status latches.

The period is stated at the slow corner. strobe is high in the second half of the period, so the
latches open half a period after the inputs are launched and close before the next inputs arrive.
Inputs arrive and outputs are required at 20% of the period, inputs are driven by shade33_buf_1 and
outputs carry 10 fF. The flow builds a clock tree of shade33_buf_1 on clock and on strobe and times
both clocks as propagated after that step.


3.1 Register setup and hold
---------------------------

The master latch closes when its GATE falls, one inverter delay after the clock rises, so the register
has a setup and a hold at its clock pin. ``make register`` times the register of cells_register.v alone
with OpenSTA on each corner's Liberty file, with 0.1 ns edges on clock and D and the clock propagated
through the inverter. The hold is the negative of the hold slack at the master's D for data launched
on the clock edge. For the setup the data arrives late in the master's open phase, and the setup is the
closing edge less the time that the master may still borrow. OpenSTA loads the inverter with the least
capacitance of the master's GATE for the setup, whose capture clock is early, and with the greatest for
the hold (doc/characterisation.rst, section 2.4). The results are given in the table below, in ns at
the clock pin, where a positive setup is before the rising edge and a positive hold after it.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Setup, D rising
     - Setup, D falling
     - Hold, D rising
     - Hold, D falling
   * - tt
     - -0.0077
     - 0.0325
     - 0.0288
     - -0.0141
   * - ss
     - -0.0145
     - 0.0455
     - 0.0398
     - -0.0228
   * - ff
     - -0.0021
     - 0.0276
     - 0.0227
     - -0.0106

The largest hold is 0.040 ns at ss. island_ctrl.sdc sets a least input delay of 0.10 ns on every data
input, which covers it, and so does droop_monitor.sdc. The clock tree adds its insertion delay to the
hold that the inputs see at the port (section 4.3), and the flow's repair_timing inserts hold buffers
for that part. The routed block's hold is checked apart from these figures (section 3.3).

The figures are OpenSTA's, on the latch's tables, which judge its setup by a 10% pushout of Q's arrival
and its hold by a 10% glitch on Q with ideal edges at its pins (doc/characterisation.rst, section 3.3).
On transistors the register is judged by the value that it ends on, in the bench of section 3.4, which
the register met at each of these figures.


3.2 Margin with borrow
----------------------

Data that reaches a latch after its GATE opens borrows time, up to the closing edge less the setup
time. OpenSTA then gives such a path a slack of zero and adds the borrowed time to the paths that
start at the latch's Q. The master latch of every register is open while the clock is low, so a
register path that takes more than half a period borrows, and the flow's worst slack reads zero while
any latch borrows.

The margin of the block is therefore taken with the borrow that is still allowed. timing.tcl writes
the worst setup path of every endpoint at each corner, with OpenSTA's time borrowing information, and
``python -m shade.block.margin`` gives each endpoint's margin. At an output port the margin is the slack.
At a latch it is the slack plus the maximum borrow less the borrow taken, which is how much later the
data may arrive before the latch's closing edge. The
borrow already taken is part of the slack of the paths that start at the latch, so the least margin
over all endpoints bounds the extra delay that any path may take. ``make block-timing`` prints it
at both corners and fails when it is negative.

timing.tcl also finds the least period at the slow corner. It reads the SDC again with each trial
period, so the port delays and the strobe waveform scale as they are written, and a period meets setup
when no endpoint has a negative slack, which a latch shows only once it would borrow more than it may.
The bracket runs from a quarter to twice the stated period and is halved twelve times.



3.3 Hold of every latch
-----------------------

The register's hold at its clock pin assumes an inverter that drives one GATE pin. The routed block's
hold is taken from OpenSTA on the routed database instead, with the clock propagated through the tree
and through each register's inverter. timing.tcl writes the worst hold path of every endpoint at the
slow and the fast corner (hold_paths_slow.rpt and hold_paths_fast.rpt) and lists every latch of the
block, found by OpenSTA as a level-sensitive register, in latches.rpt. The masters and slaves of the
registers are among them, so the path from a master's Q to its slave's D is checked as well.

``python -m shade.block.hold``, run by ``make block-timing`` on each block, fails when a path has a
negative slack, when a latch of the list is the endpoint of no hold path in a corner's report, when a
report holds a setup path or two paths to one endpoint, and when the list or a report cannot be read.
It prints each corner's endpoint count, the latches found and the worst hold slack.


3.4 Register and latch on transistors
-------------------------------------

``python -m shade.block.register_bench`` checks OpenSTA's setup and hold on the committed Liberty
against the extracted cells in ngspice. Sign-off runs it at each corner as the bench register_dlat, and
its row register_sta allows no case in which OpenSTA accepts a value that the transistors fail. The
circuits are given in the table below. Every source edge has a transition of 0.1 ns, and Q carries
10 fF.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Circuit
     - Drives
   * - register_buffered
     - The register of cells_register.v, with a shade33_buf_1 from each source to C and to D, as the
       blocks' SDC drives their inputs and as the clock tree is built.
   * - register_clock_buffered
     - The register, with a shade33_buf_1 to C and the D source at the pin.
   * - register
     - The register, with both sources at its pins, as ``make register`` times it.
   * - latch_buffered
     - shade33_dlat_1 alone, with the GATE source at its pin and a shade33_buf_1 to D.
   * - latch
     - shade33_dlat_1 alone, with both sources at its pins, the condition of its own tables.

Each circuit has four cases, the setup and the hold for D rising and falling, timed between the
midpoints of the sources. The register's clock edge is C rising, after a clock pulse that stores the old
D. The latch's is GATE falling, with GATE open from the start. A setup passes when Q ends within 1% of
VDD of the new D, and a hold when it ends on the old value. OpenSTA times the same netlist with a
propagated clock and 0.1 ns input transitions. Each case is bisected on transistors over 10 steps
from 0.256 ns below to 0.256 ns above OpenSTA's value, so the first step is the verdict at OpenSTA's
value, and the need is the least passing value within 0.5 ps. Each step runs each case in its own
ngspice process.

The bench stops when the lower end of a bracket passes or its upper end fails, when Q has not held the
old value before D moves, when a source strays from its drive, and when OpenSTA cannot time a case.
tests/test_register_bench.py checks the search and the verdicts on stand-ins, compares OpenSTA's values
for the latch alone with its table entries and for the register alone with ``make register``, and
repeats two verdicts of the latch in a deck written apart from the bench. The deliberate test bug
tests/faults/drop_data_capacitance_range.patch removes D's capacitance range from a copy of the
committed Liberty, and the same test file requires the bench to find on that copy the register's hold
with buf_1 drivers at tt that OpenSTA accepts and the transistors fail.

In the run of ``make check`` that .ci/run made at commit 84624cc, no case failed at any corner, and the
bench took 2.8 to 3.4 ngspice CPU minutes a corner. The least spare of each circuit and check,
OpenSTA's value less the transistors' need, is given in the table below in ps.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Circuit
     - Setup, tt
     - Setup, ss
     - Setup, ff
     - Hold, tt
     - Hold, ss
     - Hold, ff
   * - register_buffered
     - 40.0
     - 57.5
     - 33.0
     - 60.0
     - 90.5
     - 42.5
   * - register_clock_buffered
     - 7.5
     - 12.0
     - 7.5
     - 2.0
     - 0.5
     - 3.0
   * - register
     - 2.5
     - 5.0
     - 3.0
     - 2.5
     - 0.0
     - 3.5
   * - latch_buffered
     - 42.0
     - 54.5
     - 37.0
     - 49.0
     - 75.0
     - 38.5
   * - latch
     - 10.5
     - 12.5
     - 10.5
     - 0.0
     - 0.5
     - 0.0

A spare of 0.0 ps means that the transistors fail within one step, 0.5 ps, below OpenSTA's value. The
latch's hold is set by a 10% glitch on Q, which lies within 1 ps of the capture boundary, so every
hold that OpenSTA takes from the tables with the clock at the latch's pin keeps only the error of the
delay tables as its spare. Where a buf_1 drives D, OpenSTA times the buffer into D's least
capacitance, and its holds lie 38 to 91 ps above the transistors' need. The hold tables are measured
with an ideal D source, which the buffer does not match.

4. Results
==========

The results below come from the flow's reports in the run of ``make check`` that .ci/run made at commit
84624cc on a clean clone of this configuration on 2 cores (taskset -c 0,1, NUM_CORES = 2), on the LEF
and Liberty files that hold shade33_dlat_1. The figures of the layout are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Registers
     - 11 (4 of the sequencer's state, which Yosys encodes one-hot, 4 of its charge timer and 3 of
       the alarm counter), built as 22 latches and 11 clock inverters
   * - Cells other than fill
     - 330 (136 NAND2, 96 inverters, 70 buffers, 24 latches, 2 tiehi, 2 tielo)
   * - Buffers
     - 12 on inputs, 19 on outputs, 6 in the clock trees of clock and strobe, 24 for hold, 8 from
       placement repair, and wake_buffer
   * - Fill cells
     - 299
   * - Cell area
     - 3695 um2, of which 756 um2 is the registers' latches and clock inverters
   * - Utilisation of the core
     - 76.1%
   * - Routed wire length
     - 3701 um, with 1327 vias and no violation left by the detailed router
   * - Worst static IR drop, VDD and VSS
     - 0.83 mV and 0.65 mV
   * - Flow wall time, 2 cores
     - 52 s, with 58 s of CPU time, in a second run of the flow alone on the same clone and cores,
       whose routed database had the same checksum

The flow's antenna check found no violation. In ``signoff run signoff/shade33.toml`` of the same
run, the routed check passed the block's DRC with the kit's KLayout deck, its LVS with Magic and
netgen on 1272 devices, and the use of every built row cell. Sign-off does not check the block's
timing, antennas or density.


4.1 Slack
---------

The worst slack at each corner comes from timing.tcl, which prints setup and hold slack of each path
group at both corners into the flow's final report log, because the flow's own report gives setup at
the slow corner and hold at the fast corner only. The slacks are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - island_clock
     - strobe_clock
   * - Setup, slow corner
     - 0.000 ns
     - 0.123 ns
   * - Hold, slow corner
     - 0.032 ns
     - 0.516 ns
   * - Setup, fast corner
     - 0.712 ns
     - 0.866 ns
   * - Hold, fast corner
     - 0.104 ns
     - 0.271 ns

The setup slack of island_clock at the slow corner is zero because three masters borrow, those of
charge_time[0], charge_time[1] and charge_time[2], by 0.409 ns, 0.390 ns and 0.032 ns.


4.2 Margin and least period
---------------------------

The margin with borrow of ``make block-timing`` is given beside the flow's worst slack in the table
below, over the 43 endpoints of each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Worst slack
     - Least margin with borrow
     - Endpoint
   * - slow
     - 0.0000 ns
     - 0.4071 ns
     - status[1]
   * - fast
     - 0.7115 ns
     - 0.9950 ns
     - status[1]

The least margin lies on the path from status_alarm, which opens 0.494 ns after strobe rises through
its clock tree, through its Q and an output buffer to status[1]. The least margin of a latch endpoint
is 2.129 ns, at the master of charge_time[0], which borrows 0.409 ns of the 2.538 ns that it may. The
least period at the slow corner is 4.0356 ns, bracketed from 4.0335 ns, against the stated 5.0 ns.

The hold check of section 3.3 found each of the 24 latches of island_ctrl among the 43 hold endpoints
at both corners. The worst hold slack is 0.0320 ns at the slow corner and 0.1041 ns at the fast
corner, both at the master of alarm_count[1].


4.3 Clock tree
--------------

Clock tree synthesis builds two levels of shade33_buf_1 on clock, the only clock buffer until wider
slices exist, and one level on strobe. The insertion delay and skew at the slow corner are given in
the table below, from report_clock_latency and report_clock_skew in timing.tcl. The masters' GATE
pins lie one register inverter further from the root than the slaves' GATE pins.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Sinks at the slow corner
     - Least insertion
     - Greatest insertion
     - Skew
   * - Slaves, clock rising
     - 0.9739 ns
     - 1.2631 ns
     - 0.2893 ns
   * - Masters, clock rising
     - 1.1359 ns
     - 1.4903 ns
     - 0.3543 ns
   * - Status latches, strobe rising
     - 0.4564 ns
     - 0.4935 ns
     - 0.0371 ns

The least insertion is OpenSTA's early latency, which loads every pin with its least capacitance, and
the greatest its late latency, so the skew holds that difference as well as the tree's. The setup skew
that OpenSTA gives for island_clock, between a master's opening edge and a slave's closing edge, is
0.3027 ns. The insertion delay is also the part of the inputs' hold at the port that
the flow's hold buffers cover (section 3.1).


5. Gate-level simulation
========================

``make gatesim`` runs ``python -m shade.block.gatesim``, which simulates the routed netlist that the flow
writes without its fill cells (6_final.v) against the RTL in Icarus Verilog, with the library's
Verilog models and their specify delays (``-gspecify``). Every module that the RTL declares is
renamed, together with its instances in the RTL, so that both models sit side by side in one
testbench beside the submodules of a hierarchical netlist, and the cells that the RTL names take the
same models. A port that bears the name of one of the testbench's own signals stops the run.

The testbench runs a fixed count of 10,000 cycles of the SDC's 5.0 ns period from a fixed seed of 1.
The inputs change together on the falling clock edge, half a period from the registers' capture
window. reset is high in the first two cycles and then in 2% of cycles, enable in 95% and fault_n in
98%, so that the sequencer reaches every state, and the other inputs are drawn evenly. strobe rises
with the inputs in a random half of the cycles and falls on the rising clock edge, as strobe_clock
does, so the status latches close on settled data. Every output of both models is compared 0.05 ns
before each clock edge, from the third cycle on, and any difference fails the run.

In the run of section 4 the testbench compared 19,996 samples and found no mismatch. The reference's
outputs changed in 310 samples on ready, 307 on tripped, 1391 on alarm_count and 2649 on status, and
never on revision. A second run of the testbench on that clone took 1.5 s of wall time on one core,
compilation included.

The testbench is checked in tests/test_gatesim.py on a hand-drawn netlist of a toggling register,
tests/cases/gatesim/toggle_netlist.v. The deliberate test bug reset_ignored.patch beside it, applied to
a copy, feeds reset where its complement belongs, and the run must fail with mismatches. A missing
netlist, a missing simulator and a netlist without the top module must also fail.


6. Worst path in ngspice
========================

The slack figures come from OpenSTA on the Liberty tables, which sign-off's arcs check compares with
ngspice cell by cell but not along a routed path. ``python -m shade.block.critical_path`` therefore simulates
a routed path of the slow corner again. timing.tcl writes the worst setup path of each path group at
the slow corner into the flow's reports folder as worst_paths_slow.rpt, and after them the worst path
from an input port to an output port. The module chains only gates whose output follows an input, so
it takes the path of least slack that runs from an input port to an output port and prints each worse
path that it passes over. In the run of section 4 it passed over the path from fault_n to the master
of charge_time[0] and the path from enable into status_alarm, because both end at a latch.

The module chains the path's cells from their extracted netlists at the ss corner, ties each side
input to the level that lets the path through, and loads each output with the reported net
capacitance less the Liberty capacitance of the next input in the chain, whose own gate is simulated.
Wire resistance is left out. The first input is a straight ramp with the reported slew. The unit test
tests/test_critical_path.py runs it on the block that ``make block`` has just built, and fails when a
stage's delay differs from the report by more than 10% or the whole path by more than 5%.

The table below gives the comparison on the path from level[3] rising to parity rising through 15
cells, whose slack is 0.5869 ns, as the module printed it on the block of section 4.

.. list-table::
   :header-rows: 1
   :widths: 16 20 10 18 18 18

   * - Stage
     - Cell
     - Output
     - Report (ns)
     - ngspice (ns)
     - Difference
   * - input4
     - shade33_buf_1
     - rise
     - 0.2190
     - 0.2159
     - -1.4%
   * - place42
     - shade33_buf_1
     - rise
     - 0.3205
     - 0.3250
     - +1.4%
   * - _417_
     - shade33_inv_1
     - fall
     - 0.1641
     - 0.1685
     - +2.7%
   * - _250_
     - shade33_nand2_1
     - rise
     - 0.1286
     - 0.1305
     - +1.4%
   * - _251_
     - shade33_nand2_1
     - fall
     - 0.1757
     - 0.1735
     - -1.3%
   * - _255_
     - shade33_inv_1
     - rise
     - 0.1167
     - 0.1149
     - -1.6%
   * - _256_
     - shade33_nand2_1
     - fall
     - 0.1091
     - 0.1082
     - -0.8%
   * - _257_
     - shade33_nand2_1
     - rise
     - 0.2094
     - 0.2195
     - +4.8%
   * - _258_
     - shade33_inv_1
     - fall
     - 0.1416
     - 0.1424
     - +0.6%
   * - _269_
     - shade33_nand2_1
     - rise
     - 0.1078
     - 0.1059
     - -1.7%
   * - _272_
     - shade33_nand2_1
     - fall
     - 0.1287
     - 0.1180
     - -8.3%
   * - _279_
     - shade33_nand2_1
     - rise
     - 0.1060
     - 0.1069
     - +0.9%
   * - _284_
     - shade33_nand2_1
     - fall
     - 0.1109
     - 0.1076
     - -3.0%
   * - _285_
     - shade33_inv_1
     - rise
     - 0.0947
     - 0.0961
     - +1.5%
   * - output19
     - shade33_buf_1
     - rise
     - 0.2103
     - 0.2195
     - +4.4%
   * - Path
     -
     -
     - 2.3431
     - 2.3524
     - +0.4%

The reported delay of a stage includes the wire delay of its input net. The ngspice chain is 0.4%
slower over the whole path, so the path's setup slack of 0.587 ns at the slow corner would be 0.578 ns
by this simulation. The latch paths are not simulated again.


7. Hierarchical block droop_monitor
===================================

droop_monitor compares a sampled supply level with a reference and keeps its subtractor and comparator
in a module of their own, droop_datapath. It goes through the flow with the flow's hierarchical
options, so that every build shows that the register map suits that mode of synthesis. Its ports are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clock
     - input
     - Clock of every register, which changes on its rising edge.
   * - reset
     - input
     - Synchronous reset, high to clear low_count on the next rising edge.
   * - sample[15:0], reference[15:0]
     - input
     - Sampled level and its reference.
   * - allowance[15:0]
     - input
     - Largest droop, as a signed number, that does not assert low.
   * - droop[15:0]
     - output
     - reference less sample, registered.
   * - low
     - output
     - High in the cycle after the droop, read as a signed number, exceeds allowance.
   * - low_count[3:0]
     - output
     - Rising edges of clock with the droop over its allowance since reset, held at fifteen.

The settings of block/droop_monitor/config.mk that differ from island_ctrl are given in the table
below. The RTL names no library cell, so the coverage check of section 1 does not apply to it.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Setting
     - Value
   * - Synthesis
     - SWAP_ARITH_OPERATORS = 1 and OPENROAD_HIERARCHICAL = 1. Yosys flattens the RTL and swaps the
       subtractor and the comparator for the flow's own adder modules, which ABC maps as boxes and
       the routed netlist keeps as modules.
   * - Floorplan
     - Die 144.96 x 143.22 um, core 124.80 x 124.74 um from (10.08, 9.24) um, on a whole slice pitch
       in x and a whole row in y.
   * - Clock
     - droop_clock on the port clock, 10.0 ns at the slow corner, with the same port delays, least
       input delay, driving cell and load as island_clock.

The synthesis options of the flow were also tried one at a time on droop_monitor with the platform's
settings. Flat synthesis, SYNTH_HIERARCHICAL = 1 alone, OPENROAD_HIERARCHICAL = 1 alone, and
SYNTH_HIERARCHICAL = 1 with both options above gave 2, 4, 2 and 10 ABC runs, all clean, and 21
register inverters each. With UNSET_ABC9_BOX_CELLS set empty on the flow's command line, the run that
maps droop_monitor's top module held 23 boxes and aborted with return code 134.

The gate-level simulation of section 5 runs on droop_monitor with reset high in 2% of cycles and the
other inputs drawn evenly, over 10,000 cycles of the SDC's period from seed 1. The testbench changes
the inputs half a period before the capture edge, while the SDC gives them 80% of the period. On a
block routed with an 8.0 ns period it found 786 mismatches with an 8.0 ns testbench period, the ten
that it prints all on low_count, and none with 10.0 ns, so the SDC states 10.0 ns.


7.1 Results
-----------

The results below come from the run of ``make check`` that .ci/run made at commit 84624cc on a clean
clone on 2 cores (taskset -c 0,1, NUM_CORES = 2). They are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Registers
     - 21 (16 of droop, 1 of low and 4 of low_count), built as 42 latches and 21 clock inverters, one
       inverter to each register in the routed netlist
   * - Cells other than fill
     - 1042, of which 5 clock buffers and 217 buffers from timing repair
   * - Cell area and utilisation of the core
     - 11332 um2, 73%
   * - Routed wire length
     - 13460 um, with 4528 vias and no violation left by the detailed router or the antenna check
   * - Worst static IR drop, VDD and VSS
     - 0.41 mV and 0.41 mV
   * - ABC runs in the synthesis log
     - 9, each clean, with 9 of 9 equivalence checks proved and at most 2 boxes in a run
   * - Least margin with borrow, slow and fast corner
     - 1.7286 ns at the master of low_count[0], and 5.0598 ns at the same master
   * - Least period at the slow corner
     - 7.8406 ns against the stated 10.0 ns
   * - Worst hold slack, slow and fast corner
     - 0.0950 ns and 0.1416 ns, both at the master of droop[13], with each of the 42 latches among the
       63 hold endpoints
   * - Clock tree at the slow corner
     - Insertion delay 1.1802 to 1.4838 ns at the slaves and 1.3412 to 1.7300 ns at the masters for
       clock rising, five shade33_buf_1
   * - Gate-level simulation
     - 19,996 samples compared and no mismatch. The reference's outputs changed in 9998 samples on
       droop, 5025 on low and 2438 on low_count.
   * - Flow time, 2 cores
     - 43 s by the flow's own count of its steps, against 22 s for island_ctrl

Sign-off judges island_ctrl alone, so the kit's DRC and LVS of the routed check were not run on
droop_monitor. The flow's own detailed routing and antenna checks are the only layout checks it has.
