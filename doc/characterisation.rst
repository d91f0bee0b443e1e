===========================
shade33 characterisation
===========================

The Liberty files of shade33 come from the project's own characteriser, the package
``shade.characterise``. It simulates each cell with ngspice on the netlist that ``signoff extract``
writes into build/extracted, with the kit's device models loaded through the kit's .spiceinit. The
Verilog models are written from the typical Liberty by ``shade.verilog``. ``make lib`` and
``make verilog`` build both into build/, and ``make views-update`` copies them to lib/ and verilog/,
where they are committed.


1. Corners
==========

The corners are those of the locked specification, signoff/shade33.limits.toml, and follow the kit's
own 3.3 V I/O library. They are listed in the table below. The cells hold only sg13_hv_nmos and
sg13_hv_pmos devices, so each corner loads the kit's thick-oxide MOS section of cornerMOShv.lib and
nothing else.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 14 50

   * - Corner
     - Models
     - VDD (V)
     - Temperature (C)
     - Liberty file
   * - tt
     - mos_tt
     - 3.30
     - 25
     - lib/shade33_tt_3p30V_25C.lib
   * - ss
     - mos_ss
     - 3.00
     - 125
     - lib/shade33_ss_3p00V_125C.lib
   * - ff
     - mos_ff
     - 3.60
     - -40
     - lib/shade33_ff_3p60V_m40C.lib


2. Benches
==========

2.1 Driver and thresholds
-------------------------

Each input is driven by an ideal source with a straight ramp, whose full swing takes the input
transition divided by 0.6. Delays are measured between the 50% points of input and output, and
transitions between the 20% and 80% points, as in the kit's core Liberty. The output carries a
grounded capacitor as its load, and the supplies are ideal.

2.2 Delay and transition tables
-------------------------------

Every timing arc has 7 x 7 tables over the input transition and the output load given below. A 3.3 V
thick-oxide gate of the library's unit size drives 200 fF with an output transition of 1.2 to 2.0 ns at
tt, so the loads run from 1 fF to 200 fF. The input transitions run from 20 ps, close to the fastest
edge of the library (14 ps from the inverter into 1 fF), to 2.5 ns, the library's max_transition.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Points
   * - Input transition (ns)
     - 0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.5
   * - Output load (pF)
     - 0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2

One ngspice process runs all 49 points of one arc and one side state. Each point is one transient in
the process's .control loop, in which the input rises and then falls, so that both output edges come
from one run and the models load once. Each edge is given the input ramp, 1 ns and 60 kOhm times the
load to settle, and the run fails unless the output has come within 1% of the supply of its final rail
by the end of that time.

Where several states of the other inputs let an input through to the output, every such side state is
simulated, and each table entry is the slowest of them. The published arcs therefore carry no when
condition. The NAND2 has one side state for each input.

2.3 Energy
----------

The internal energy of an output edge is the energy that VDD delivers from the start of the input ramp
to the end of the edge's window. The supply's static draw over that time is subtracted. For a rising
output, the load's share C times VDD squared is subtracted too. The input source's energy is not
counted. The energy of a falling output can be negative at fast inputs, because the PMOS gate and the
input's coupling to VDD return charge to the supply. The sum of the rise and fall energy is the
switching energy of a full cycle, which is what the sign-off compares.

2.4 Pin capacitance
-------------------

The capacitance of an input is the charge that its source delivers over an edge of 50 ps transition,
divided by VDD, with 1 fF on every output. It is measured in every state of the other inputs, and
rise_capacitance and fall_capacitance are the greatest over those states. The capacitance attribute is
their mean.

The same runs give each edge a least capacitance, the charge that the source has delivered when the
pin crosses its midpoint divided by half the swing, which is the lumped load that a driver reaches the
midpoint with. rise_capacitance_range and fall_capacitance_range hold the least over all states and
the greatest above. OpenSTA loads a pin with the least on the early paths of an analysis, the data of a
hold check and the capture clock of a setup check, and with the greatest on the late paths. A pin
whose charge mostly flows after its midpoint, or whose load changes with the state, therefore moves a
driver's early arrival ahead of its late one, as it does on transistors.

2.5 Leakage
-----------

Leakage is the power that every source delivers at the operating point of each input state, with all
states solved in one run as separate copies of the cell. Each state is a leakage_power group with its
when condition, and cell_leakage_power is their mean. The tie cells have one state, and their leakage
is below 1e-5 pW at every corner. It is written as computed, which may be a negative number of that
size.


3. Latch benches
================

shade33_dlat_1 is transparent while GATE is high, and Q then follows D. Its Liberty describes it with a
latch group whose data_in is D and whose enable is GATE, and Q has the function IQ. Every latch run
starts at the operating point with GATE high, where the cell has a single solution with Q equal to D.
A value that a bench relies on as held is therefore always one that GATE closed on, and no node is set
by an initial condition. Edges that only prepare a state have a transition of 0.1 ns and are followed
by 1 ns without change. The GATE to Q and constraint runs fail when the simulated D or GATE strays from
its planned drive by more than 0.1% of VDD, and the capacitance runs when the measured pin does. This
guards the change of the drives between the points of one process.

3.1 Timing arcs
---------------

The D to Q arc is the bench of section 2.2 with GATE held high. It is published as a positive_unate
combinational arc with its internal_power.

The GATE to Q arc runs one transient per grid point, all 49 in one ngspice process. GATE closes on D
low, D rises, and GATE opens with the point's transition, so that Q rises. GATE then closes, D falls,
and GATE opens again, so that Q falls. Each opening edge is given the window of section 2.2, and the run
fails unless Q is within 1% of VDD of the value written when GATE opens. The arc is published as a
non_unate rising_edge arc, with its internal_power taken as in section 2.3 from the start of the
opening edge. A rising GATE returns charge to VDD through the PMOS gates that it drives, and the GATE
source is not counted, so the energy of a rising Q can be negative, as it is at tt for GATE
transitions up to 0.1 ns.

3.2 Constraint benches
----------------------

The setup, hold and pulse-width tables run over the transitions given below. They start at the
smallest transition of the delay tables, because the register's inverter drives its master's GATE in
0.05 to 0.09 ns from a clock edge of 0.1 ns, and OpenSTA would otherwise extrapolate below 0.1 ns. The
Verilog writer reads their entries at 0.1 ns on both axes.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Index
     - Points (ns)
   * - Constrained pin transition
     - 0.02, 0.1, 0.5, 2.5
   * - Related pin transition
     - 0.02, 0.1, 0.5, 2.5

Each constraint bench starts with GATE high and D at the old value, so that Q holds the old value, and
moves D to the new value as the table below describes for a constraint value v. Q carries 10 fF. The
rise_constraint tables are those of D rising and the fall_constraint tables those of D falling. The
pulse-width bench is run for both directions of D, and its table takes the greater of the two values.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Timing type
     - Pin
     - Bench at value v
   * - setup_falling
     - D
     - The midpoint of D comes v before the midpoint of the falling GATE edge.
   * - hold_falling
     - D
     - The midpoint of D comes v after the midpoint of the falling GATE edge.
   * - min_pulse_width
     - GATE
     - GATE closes, D moves 1 ns later, and 1 ns after that GATE opens for v between the midpoints of
       its rising and falling edges, both at the index transition.

A GATE pulse narrower than its full ramp rises along the ramp for v, holds the level it has reached until
one full ramp after its start, and falls along the ramp for v. Its midpoints therefore stay v apart
while its peak falls in proportion to v. The sign-off's arcs check drives the same narrow pulse, as the
decks that it writes into build/signoff show, so both judge one waveform. Below half a ramp the pulse no
longer reaches the midpoint, and v is then the parameter of this shape rather than a width at 50%.

Setup and pulse width are also run once without a closing edge, which gives the reference arrival of
section 3.3. For setup, D moves while GATE stays high, which is the D to Q arc at the index transition
and 10 fF. For the pulse width, GATE opens on the new D and stays open, which is the GATE to Q arc. The
reference of a setup entry depends on the transition and direction of D only, so the four entries of
one row share one reference run.

3.3 Criteria
------------

Every criterion is judged on Q. The table below gives what a run must show to pass. Q is settled when it
stays within 1% of VDD of a rail for the whole last 0.5 ns of the run, which ends 1.5 ns after the last
input edge has ended. The characterisation stops when Q is not on the old value at the first edge of a
bench.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Timing type
     - A passing run
   * - setup_falling
     - Q settles on the new value, and its last crossing of VDD/2 comes at most 10% later after the
       midpoint of D than in the reference run.
   * - hold_falling
     - Q settles on the old value and never strays from it by more than 10% of VDD.
   * - min_pulse_width
     - Q settles on the new value, and its last crossing of VDD/2 comes at most 10% later after the
       midpoint of the opening GATE edge than in the reference run.

The 10% pushout is the customary criterion of library characterisation for the constraints of a
sequential cell. A timing path whose D reaches the latch at its setup then sees a D to Q delay at most
10% above the one that the Liberty tables give. A verdict on Q's final value alone puts the setup at the
capture boundary instead, where D to Q was 378 ps against 227 ps in the table (shade33 library
architecture, section 4).

The 10% glitch limit is the band within which the sign-off's logic check counts an output as settled at
a rail, so a downstream gate reads the held Q as unchanged. The glitch on Q grows steeply near the
capture boundary, so at 0.1 ns on both axes the limit moves each hold by less than 1 ps from that
boundary. A slow D edge disturbs Q for longer, and at a D transition of 2.5 ns it moves the hold by up
to 138 ps (section 3.6). The window that D must keep still around the closing edge, setup plus hold,
grows from one bisection step to at least the pushout of the setup.

The internal store of the latch is not judged. Its glitch is not seen at Q, and a hold set by a glitch
limit on the store would leave Q undisturbed 30% short of the stated value, which the sign-off's arcs
check requires to fail. The plan judges the redundant stores of a hardened latch only by the value they
settle on (shade33 library architecture, section 4).

Every stated value must fail 30% short of it, at the value less 0.3 times its magnitude but at least
10 ps less. For the pulse width the shorter run must fail for at least one direction of D. Where the
table entry lies near zero the 10 ps floor applies.

3.4 Search
----------

Each entry of a constraint table is found by bisection on 12 steps between the bounds given in the table
below, where r_D and r_G are the full ramps of D and GATE, the transition divided by 0.6.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Timing type
     - Lower bound, must fail
     - Upper bound, must pass
   * - setup_falling, hold_falling
     - -(r_D + r_G) / 2 - 1 ns, so that one ramp ends 1 ns before the other begins
     - (r_D + r_G) / 2 + 1 ns, the same in the other order
   * - min_pulse_width
     - r_G / 8, a pulse whose level stops at one eighth of VDD
     - r_G + 1 ns, a full pulse with a top 1 ns long

After 12 steps the interval is 1/4096 of the bounds, 0.50 ps at 0.02 ns and 0.57 ps at 0.1 ns on both
axes and 2.5 ps at
2.5 ns. The stated value is the upper end of the last interval, which is the least value seen to pass,
rounded up to the six digits that the Liberty prints.

The first 10 steps run on a cheap deck and the last 2 on the full deck, whose settings are given in the
table below. Both use the kit's models and the bench of section 3.2. The full deck's options are those of
every other bench of the characteriser.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Setting
     - Full deck
     - Cheap deck
   * - Integration
     - Gear
     - trapezoidal
   * - reltol, trtol
     - 1e-4, 1
     - 5e-4, 3
   * - Largest time step
     - 50 ps
     - 200 ps
   * - Run after the last input edge
     - 1.5 ns
     - 1 ns
   * - Q settled over the last
     - 0.5 ns
     - 0.3 ns

The time step of both decks is set by their error control. The largest step only bounds it over the
quiet part of a run. Each deck has its own reference runs, made in its first process, and the pushout
of a run is taken against the reference of its own deck.

The cheap deck leaves each entry in an interval 4 cells of the final grid wide. The full deck then
halves it twice. An end of the final interval that only the cheap deck has judged is run on the full
deck in one more process, together with the runs 30% short of every stated value. Where the full deck
rejects such an end, the interval moves by its width after the cheap steps, past the end that failed,
and the last two steps and the check run again for that entry. An interval that has moved 4 times and
is still rejected stops the characterisation, and so does an upper bound that fails or a lower bound
that passes on the full deck. A bound that no step moved is such an end, so the bounds need no run of
their own. All intervals are kept as whole numbers of cells of the final grid, so a search on the full
deck alone meets exactly the same values. ``python -m shade.characterise --full-deck`` runs every step
on the full deck, for a comparison.

All entries of the five tables of a corner share one search, so each step is one ngspice process of
72 runs. A stated value that the full deck has run is not run again. Its rounding to six digits adds at
most 1e-5 of the value, and the search relies on a verdict that changes once, as every bisection does.

3.5 Pin capacitance and leakage
-------------------------------

The capacitance bench of section 2.4 writes the state through GATE before the measured edges. D is
measured with GATE high and with GATE low on either stored value, and GATE with D at either level on
either stored value. While GATE is high, D drives the storage node, the forward inverter and the
keeper's gate capacitance between the storage nodes, and while GATE is low it drives the closed
transmission gate only. With GATE high most of D's charge flows through the transmission gate after
D's midpoint. GATE's own charge depends on D, which sets whether the pass transistors' channels form.

The figures of the latch are given in the table below, in fF, from the Liberty files that ``make lib``
wrote at commit 84624cc. The least of D is taken with GATE low, and the
least of GATE on its falling edge with D high.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - D, greatest over the whole edge, rise and fall
     - 15.0, 15.2
     - 14.6, 14.8
     - 15.8, 15.7
   * - D, least to the midpoint, rise and fall
     - 1.72, 1.75
     - 1.78, 1.83
     - 1.67, 1.70
   * - GATE, greatest over the whole edge, rise and fall
     - 8.64, 8.57
     - 8.28, 8.21
     - 9.07, 8.99
   * - GATE, least to the midpoint, rise and fall
     - 7.22, 6.39
     - 6.86, 6.12
     - 7.63, 6.75

A D that moves after GATE has closed, as in a hold check, sees 1.7 to 1.8 fF, so OpenSTA times its
driver into that load on the hold check's early path. tests/test_pin_capacitance.py measures D's
rising and GATE's falling least in decks written apart from the characteriser, at tt with ngspice's own
integral, and requires them within 2% of the Liberty. It also drives GATE from the extracted inverter
with a 0.1 ns edge and requires the inverter into a capacitor of GATE's least fall capacitance to reach
the midpoint within 5% of the same time, and into its greatest to be more than 5% later.

Leakage is given for the six reachable states, each with a when condition over D, GATE and Q as in the
kit's latches. All states are copies of the cell in one DC sweep. The sweep first lowers GATE with D at
the stored value and then moves D to its own level, so every opaque copy ends on the state that it
stored through GATE, followed point by point. The run fails unless Q of every copy is within 1% of VDD
of its state. An operating point alone lets the solver choose between the two stored values and the
loop's unstable balance. An operating point of the pre-layout netlist at tt with D and GATE low
converged on that balance and drew 0.69 mW.

3.6 Results and cost
--------------------

The figures below come from one run of ``python -m shade.characterise --netlists build/extracted
--jobs 4 shade33_dlat_1`` at commit d26bfa5 on the extracted netlist. ``make lib`` gives the same
entries at 0.1 ns. Delays are at an input transition of 0.1 ns and a load of 10 fF, and constraints at
0.1 ns on both axes.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - D to Q, rise and fall (ns)
     - 0.2268, 0.2273
     - 0.3382, 0.3355
     - 0.1664, 0.1699
   * - GATE to Q, rise and fall (ns)
     - 0.2787, 0.2462
     - 0.4095, 0.3621
     - 0.2079, 0.1836
   * - Setup, D rising and falling (ns)
     - 0.0621, 0.1105
     - 0.0763, 0.1424
     - 0.0581, 0.0934
   * - Hold, D rising and falling (ns)
     - -0.0484, -0.0991
     - -0.0627, -0.1287
     - -0.0393, -0.0820
   * - Setup plus hold, D rising and falling (ps)
     - 13.7, 11.4
     - 13.7, 13.7
     - 18.8, 11.4
   * - Minimum GATE pulse width (ns)
     - 0.1274
     - 0.1652
     - 0.1109
   * - Capacitance of D and GATE (fF)
     - 15.1, 8.6
     - 14.7, 8.2
     - 15.7, 9.0
   * - cell_leakage_power (pW)
     - 1.88
     - 237
     - 7.32

The capture verdict that the characteriser used before gave setups of 0.0490 and 0.1003 ns at tt, and
each hold was minus the last failing setup of the other direction, so setup plus hold was one bisection
step, 0.57 ps. At 0.1 ns on both axes the glitch limit moved each hold by at most 0.6 ps, the setups grew
by 10 to 18 ps and the pulse widths by 8 to 12 ps. Slower edges moved more. At a D transition of 2.5 ns
the holds of D falling grew by 23 to 138 ps. At a GATE transition of 2.5 ns the setups grew by up to
1.64 ns, to 1.66 ns at tt for D rising at a transition of 0.5 ns. A GATE that closes over 4.2 ns slows Q
while it is still partly open, so the pushout limit needs D ahead of most of the closing edge.

The cost of the searches was measured side by side in one session on this machine, with the method
before this one at commit 235155f. Each figure is the CPU time of ngspice, read per process, for the
latch at three corners, as given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Workers
     - Searches (CPU min)
     - Whole latch (CPU min)
   * - Capture verdict, every step on the full deck
     - 4
     - 6.55
     - 9.00
   * - Pushout and glitch, cheap deck first
     - 4
     - 3.24
     - 5.76
   * - Pushout and glitch, every step on the full deck (--full-deck)
     - 4
     - 5.43
     - 7.98
   * - Capture verdict, every step on the full deck
     - 2
     - 7.61
     - 9.99
   * - Pushout and glitch, cheap deck first
     - 2
     - 3.09
     - 5.81

The searches took 0.49 and 0.41 of their CPU time before, at 4 and 2 workers, and the whole latch 0.64
and 0.58. The method before took 11% more CPU on 2 workers than on 4, so both pairs are given. The
searches on the full deck alone gave the same stated value on every entry of the five tables at tt, ss
and ff. In the run at 2 workers the cheap steps took 52% of the searches' CPU time, the full steps 30%
and the check 18%, by the table of processes that each search writes into its search.txt. These runs
had tables of three transitions a side.

The tables of four transitions a side have 72 runs a search step against 42. Run again on the code of
commit 84624cc with 4 workers, the latch took 3.55 CPU minutes in its searches and 5.30 in all at
three corners. The whole library, eight cells at three corners, took 5.69 CPU minutes in ``make lib``
on 8 workers, 3.51 of them in the searches, against 3.66 and 1.71 with three transitions a side in a
run just before on this machine.

While it runs, the characteriser prints a progress line as the last task of each cell at each corner
ends. The line gives the tasks ended of the total, the ngspice CPU minutes of the ended tasks and the
wall minutes since the start. A latch's constraint search is one task of many ngspice runs, so the
tasks of ``make lib`` number 57 against the 102 runs of its last line, which is unchanged.

shade33 library architecture, section 6, gives the transients of the hardened latches as 4.3 and 1.7
times as costly as the plain latch's. Scaled by these, with 5.3 CPU minutes for the plain latch, the TMR
latch would take about 23 CPU minutes at three corners and the HiPeR-style latch about 9, against about
41 and 16 with the method before at 9.0 to 10.0 CPU minutes.

4. Limits
=========

The limits of the library follow two rules.

max_transition is 2.5 ns on every pin, the largest input transition of the tables, so no delay is read
beyond the tables.

max_capacitance of an output is the largest load at which no transition table of that output exceeds
max_transition. For each load point the worst transition over all arcs, both edges and all input
transitions is taken. Between load points it is interpolated linearly. Where even the last load point
stays below max_transition, max_capacitance is that load, 200 fF.

The resulting values from ``make lib`` are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Output
     - tt (fF)
     - ss (fF)
     - ff (fF)
   * - shade33_inv_1 Y
     - 200
     - 196.3
     - 200
   * - shade33_nand2_1 Y
     - 200
     - 164.3
     - 200
   * - shade33_buf_1 X
     - 200
     - 200
     - 200


5. Verilog models
=================

verilog/shade33.v holds one module for each cell of the typical Liberty, with ports in the order of
the cell's CDL and without the supplies, like the kit's own models. Each output is driven by a buf
primitive from its Liberty function. The specify block has one path for each timing arc, with the
cell_rise and cell_fall entries of the typical Liberty at an input transition of 0.1 ns and a load of
10 fF. Filler cells have empty modules.

The latch's module stores its state in a user primitive, shade33_latch, written into the file once
when some cell of the Liberty has a latch group. The primitive is transparent while GATE is high, and a
change of its notifier sets the state to x. The specify block holds the D to Q path, the GATE to Q
path of the rising_edge arc, one $setuphold against the falling GATE for each direction of D and a
$width check on the high GATE pulse. Every value is the typical Liberty's table entry at 0.1 ns on both
axes, with all the digits that the Liberty prints, because that entry lies at a corner of its table
and a rounded value could fall outside the table's range. The model uses no delayed signals, so a
simulator that runs timing checks may treat the negative hold values as zero. Icarus Verilog, which
the unit tests use, reads the checks but does not run them.


6. Results
==========

6.1 Delays at the typical corner
--------------------------------

The delays below are entries of lib/shade33_tt_3p30V_25C.lib at 10 fF, made by ``make lib`` on the
extracted netlists. The sharp input is the first index point, 20 ps. The nearest thick-oxide library
in an open kit gives its inverter a fall delay of 0.102 ns at 10 fF with a sharp input, and an input
capacitance of 4.37 fF.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Arc
     - Rise, 20 ps (ns)
     - Fall, 20 ps (ns)
     - Rise, 0.1 ns (ns)
     - Fall, 0.1 ns (ns)
     - Input (fF)
   * - shade33_inv_1 A to Y
     - 0.0791
     - 0.0649
     - 0.1050
     - 0.0850
     - 4.37
   * - shade33_nand2_1 A to Y
     - 0.0835
     - 0.0998
     - 0.1085
     - 0.1162
     - 4.50
   * - shade33_nand2_1 B to Y
     - 0.0901
     - 0.1061
     - 0.1160
     - 0.1145
     - 4.32
   * - shade33_buf_1 A to X
     - 0.1227
     - 0.1212
     - 0.1404
     - 0.1472
     - 4.49

6.2 Checks
----------

``signoff run signoff/shade33.toml`` re-simulates the tables at one grid point of each arc, the pin
capacitance, the leakage of each state and the switching energy, and judges the function of the
Liberty and the Verilog in its logic and liberty checks. The Liberty and Verilog files are rebuilt in
every CI run and compared with the committed ones by its rebuilt check.

Two figures are not simulated again by the sign-off and have their own tests. tests/test_views.py
checks that every specify delay of verilog/shade33.v equals the table entry it came from, and it runs a
second simulation of each output at its max_capacitance at every corner. At the two outputs whose
max_capacitance is interpolated, the ss inverter and NAND2, the slower edge takes 2.498 ns and
2.483 ns against the 2.5 ns max_transition, and at every other output it stays below 2.5 ns.

tests/test_accuracy.py compares the bench's simulator settings with a run at reltol 1e-5 and ten
times the steps, on the NAND2's A to Y arc at tt, at the four corners of the table and at 0.1 ns and
10 fF. Delays and transitions must agree within 1%, and agreed within 0.6% when the settings were
chosen.

tests/test_latch.py characterises the latch at tt on a pre-layout netlist that the project wrote from
the CDL (tests/cases/latch), at 0.1 ns and 10 fF, and repeats its figures in hand-set decks written
apart from the characteriser. The setup and hold of D rising must leave Q on the expected value at their
stated values and not 30% short of them, and the pulse width must write both values at its stated value
and miss one of them 30% short. This catches a value off by a factor of 2 or taken against the wrong
edge. The GATE to Q delays must agree with a measurement in such a deck within 1%, and the leakage of
the two transparent states with the operating point of section 2.5 within 1%. Both agreed within 0.02%
when the benches were written. Its search tests drive the search with a cheap and a full deck that
disagree by up to 2.5 interval widths in either direction, and require the value of a search on the full
deck alone.

tests/test_accuracy.py repeats the published constraints in a bench of its own on the extracted latch
at tt. It reads the setup and hold at 0.1 ns from lib/shade33_tt_3p30V_25C.lib for each direction of D
and measures with ngspice's own meas statements. D to Q with GATE held open must agree with the Liberty's
D to Q within 2%, D to Q at the published setup must lie within the 10% pushout of it, and Q at the
published hold must stay within 10% of VDD of the held value and settle there.

tests/test_accuracy.py also searches the setup and hold of D falling at 0.1 ns on the extracted latch
at tt again, with every step on a deck of a largest step of 2 ps instead of 50 ps and the finer
tolerances above. The values must agree within 2 ps.
