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

2.5 Leakage
-----------

Leakage is the power that every source delivers at the operating point of each input state, with all
states solved in one run as separate copies of the cell. Each state is a leakage_power group with its
when condition, and cell_leakage_power is their mean. The tie cells have one state, and their leakage
is below 1e-5 pW at every corner. It is written as computed, which may be a negative number of that
size.


3. Limits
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


4. Verilog models
=================

verilog/shade33.v holds one module for each cell of the typical Liberty, with ports in the order of
the cell's CDL and without the supplies, like the kit's own models. Each output is driven by a buf
primitive from its Liberty function. The specify block has one path for each timing arc, with the
cell_rise and cell_fall entries of the typical Liberty at an input transition of 0.1 ns and a load of
10 fF. Filler cells have empty modules.


5. Results
==========

5.1 Delays at the typical corner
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

5.2 Checks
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
