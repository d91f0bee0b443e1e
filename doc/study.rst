=====================================
shade33 production defects and upsets
=====================================

This document describes the study of production defects in the shade33 latches and the harness that
computes it. The figures follow the first reference document, The Impact of Production Defects on the
Soft-Error Tolerance of Hardened Latches, sections 3 and 4, and the plan, shade33 library architecture,
section 7. It covers the defect set, the production test and the defect coverage DC, then the strike
bench and the figures SEV, PTVF and SEV_eff, each proved on a hand-worked tiny latch. It ends with the
strike charge that the plain latch sets for every latch, the sign-off benches and the plain latch's
study.


1. Defect set
=============

The harness reads a latch netlist, either a CDL schematic or the netlist that ``signoff extract``
writes, and refuses any line it cannot read. The netlist holds one subcircuit of sg13_hv_nmos and
sg13_hv_pmos devices, with capacitors and resistors allowed beside them. The external nets are the
subcircuit's ports, and every other net of the netlist is internal.

The defect set D(c) of a latch c is given in the table below. Every defect has the same probability.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Defect
     - Injected as
     - Name
   * - Source open
     - 10 MOhm in series with the source of each transistor
     - ``open:TYPE:GATE:SOURCE:DRAIN``, by the nets of the device
   * - Internal bridge
     - 1 Ohm between every pair of internal nets
     - ``bridge:NET:NET``, the two nets in alphabetical order
   * - External bridge
     - 1 Ohm between every internal net and every port
     - ``bridge:NET:PORT``

The source of a transistor is the diffusion terminal with fewer series channels of its own type to its
rail, VSS for an NMOS and VDD for a PMOS. Where both terminals are equally far, the s terminal of the
schematic decides. The harness finds that device in the CDL by its type, gate and pair of diffusion
nets, and stops when the CDL gives no single answer. Magic writes some extracted devices with drain and
source swapped, and the rule still opens the terminal on the rail side. Names are built from nets, not
from device names, so a defect keeps its name between the schematic and the extracted netlist. Parallel
devices of the same name are numbered.

A latch with N_FET transistors and n_int internal nets has N_FET + n_int (n_int - 1) / 2 + 5 n_int
defects. A defect is injected into a copy of the netlist. An open moves the source terminal to the new
net ``defect_open`` and adds the resistor ``Rdefect`` from the old source net to it, and a bridge adds
``Rdefect`` between its two nets.


2. Production test
==================

The test is exhaustive over the inputs and the stored state. The cell is supplied from 3.3 V at tt
through 10 Ohm in each rail, GATE and D come from ideal sources with edges of 0.1 ns, and Q drives
10 fF. The clock period is 20 ns, with GATE high for the first half of each period. Each stored value is
held twice, once after a write made while GATE is high and once after a write made as GATE opens, and
the first period takes its value from the operating point. The sequence of five periods is given in the
table below, with the times at which each edge starts.

.. list-table::
   :header-rows: 1
   :widths: 10 16 26 26 22

   * - Period
     - GATE high
     - D while GATE is high
     - D while GATE is low
     - Checked
   * - 1
     - 0 to 10 ns
     - 0, from the operating point
     - 1 from 10.3 ns, 0 from 11.0 ns, 1 from 11.5 ns, 0 from 19.7 ns
     - holds 0 with D at 1
   * - 2
     - 20 to 30 ns
     - 0, then 1 from 22 ns
     - 0 from 30.3 ns, 1 from 31.0 ns, 0 from 31.5 ns, 1 from 39.7 ns
     - writes 1 while open, holds 1 with D at 0
   * - 3
     - 40 to 50 ns
     - 1, then 0 from 42 ns
     - 1 from 50.3 ns, 0 from 51.0 ns, 1 from 51.5 ns
     - writes 0 while open, holds 0 with D at 1
   * - 4
     - 60 to 70 ns
     - 1
     - 0 from 70.3 ns, 1 from 71.0 ns, 0 from 71.5 ns
     - writes 1 as GATE opens, holds 1 with D at 0
   * - 5
     - 80 to 90 ns
     - 0
     - 1 from 90.3 ns, 0 from 91.0 ns, 1 from 91.5 ns
     - writes 0 as GATE opens, holds 0 with D at 1

D turns to the opposite level 0.3 ns after GATE falls. It comes back to the stored level from 1.0 to
1.5 ns after GATE falls and then leaves it again for the rest of the hold. Before a write while open it
returns to the stored level 0.3 ns before GATE rises, and a value written while GATE is high stands for
8 ns before GATE falls. Before a write as GATE opens it stays at the new level, so GATE's rising edge
makes the write. A latch that stays transparent while GATE is low is wrong for about 8 ns of each hold.

The short return of D disturbs every held store. A store that a defect leaves with no restoring drive
sits close to the forward inverter's threshold, and without a disturbance its verdict would hang on the
exact time of D's first edge after GATE falls (shade33 library architecture, section 7.2). The ideal
latch follows D while GATE is high and keeps the last value while GATE is low, with each input taken at
the middle of its edge. Its Q is 0 up to 22.05 ns, 1 up to 42.05 ns, 0 up to 60.05 ns, 1 up to
80.05 ns and 0 to the end at 100 ns.

Q reads as 1 above VDD/2 (1.65 V) and as 0 otherwise. A defect is detected when Q differs from the ideal
latch for longer than a quarter of the clock period, 5 ns, at a stretch. The defect-free cell must pass,
or the run fails. ngspice integrates with Gear at a largest step of 0.05 ns. The tt corner draws no random
value, and each run still sets the fixed seed 1.

A bridge that joins two nets held only by devices that are off can leave ngspice without an operating
point by gmin stepping or by source stepping. ngspice then finds the point by a transient from zero,
prints "Note: Transient op finished successfully" and runs the test. The harness accepts such a run when
the three stepping warnings are its only failure lines and that note is present, and it still fails
the run when the fallback fails, when any other warning appears or when q.txt does not cover the whole
sequence. The same rule holds for the strike bench's write and settle. On the TMR stand-in of section
11, the bridges from each copy's stack_p to the voter's nets vote_n and vote_nc take this path, 6 of its
417 runs.

The defect coverage is DC(c, t) = sum over d in D(c) of P_D(d) (1 - t(c_d)), where t(c_d) is 1 when the
defective cell passes the test and 0 when it fails. With equal weights, DC is the share of detected
defects.


3. Runner and reports
=====================

``python -m shade.study test NETLIST --out DIR`` runs the test of the defect-free cell and of every
defect, each as its own task in its own run folder under DIR/work, with one ngspice thread a run and as
many workers as the machine has cores (``--jobs``). ``--schematic CDL`` gives the CDL for ties of the
source rule, ``--only NAME`` limits the run to the named defects, and ``python -m shade.study list
NETLIST`` prints the defect names. A task's folder holds the injected netlist and the deck, so a task
can run on any machine that has the kit.

The run writes two files into DIR. defects.csv has a row for each defect with its name, whether it was
detected, the longest time that Q was wrong and when that stretch began. summary.toml names the command,
the commit, the corner and the seed, and gives the defect count, the detected count, DC, the defect-free
cell's longest wrong time and the CPU time of the ngspice runs. Any failed run, unread waveform or
defect-free cell that fails the test ends the command with an error and no tables.

``--sensitivity NS`` runs the test a second time with every D edge of the hold phase moved by NS, which
may lie from -0.2 to 0.2 ns so that no D edge meets a GATE edge, and writes that run's table to
defects_shifted.csv. summary.toml then adds the shift, the shifted run's detected count and the names of
the marginal defects, those whose verdict differs between the two runs. Every option of
``python -m shade.study`` that the chosen action does not read stops the command with a message, so that
no option is dropped without a word.

Every command that runs a pool of tasks prints a progress line as each tenth of a stage's tasks ends,
and when the stage's last task ends. The stages are the production test, the strikes of each method or
option set, the settling runs and the storage searches, and the line gives the tasks ended of the
stage's total, the ngspice CPU minutes of the ended tasks and the wall minutes since the stage began.
``critical`` prints a line after each strike of its bisection. The last line of each command is
unchanged.


4. The tiny latch
=================

tests/cases/study/tiny_latch.cdl is a dynamic D latch of 8 transistors, written to be worked out by hand.
Its devices are listed in the table below, all with a gate length of 0.45 um.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Stage
     - Devices
     - Width
     - Function
   * - GATE inverter
     - MN0, MP0
     - 2.96 um and 5.92 um
     - gate_n = !GATE
   * - D inverter
     - MN1, MP1
     - 0.74 um and 1.48 um
     - d_n = !D
   * - Transmission gate
     - MN2 (gate GATE), MP2 (gate gate_n)
     - 0.74 um and 1.48 um
     - store = d_n while GATE is high
   * - Output inverter
     - MN3, MP3
     - 0.74 um and 1.48 um
     - Q = !store

The store holds its value on its own capacitance while GATE is low. Its internal nets are d_n, gate_n
and store, so the defect set holds 8 + 3 + 15 = 26 defects. The GATE inverter is four times wider than
the other stages, so it wins every fight on gate_n, and a net bridged to gate_n follows !GATE.

Each defect was worked out by hand before the harness ran, from the circuit and the test sequence. The
results are in tests/cases/study/tiny_latch.toml, and the reasoning is given in the table below. Times
are those of the test sequence of section 2. A transistor that passes a level through a 10 MOhm open
carries at most 0.33 uA, which moves a node of 5 to 12 fF by less than 0.07 V/ns. A lone NMOS passes a
1 as about 2.2 V, VDD less its threshold with body effect, and a lone PMOS passes a 0 as about 1.2 V.
Both lie on the right side of the output inverter's switching point near 1.6 V.

The table was worked again for the five-period test of section 2 before the harness ran it. The tiny
latch's store floats in hold, so the return of D in the hold phase moves no store that the transmission
gate has let go, and the later periods repeat the writes of the first three. No verdict changed. The
reasoning of eight rows changed where D's return splits a wrong stretch or a later period adds one.

.. list-table::
   :header-rows: 1
   :widths: 28 58 14

   * - Defect
     - Reasoning
     - Detected
   * - open:nmos:GATE:VSS:gate_n
     - gate_n falls slowly while GATE is high, so only MN2 of the transmission gate conducts. It writes
       0 fully and 1 as about 2.2 V, and Q is right. MP0 raises gate_n promptly when GATE falls.
     - no
   * - open:pmos:GATE:VDD:gate_n
     - gate_n rises slowly after GATE falls, so MP2 stays on into the hold phase. With 1 held, D falls
       at 30.3 ns, d_n rises and MP2 charges the store, so Q is 0 against 1 until about 40 ns. D's
       return from 31.0 to 31.5 ns pulls the store down through MP2 alone, a PMOS passing a 0, and
       from 31.5 ns Q is wrong again for over 8 ns.
     - yes
   * - open:nmos:D:VSS:d_n
     - At 22 ns d_n and the store must fall through 10 MOhm and stay near 3 V, so Q is 0 against 1
       from 22 ns to 42 ns.
     - yes
   * - open:pmos:D:VDD:d_n
     - At 42 ns d_n and the store must rise through 10 MOhm and stay below 0.5 V, so Q is 1 against 0
       from 42 ns to 60 ns. The write of 0 as GATE opens at 80 ns fails the same way, and Q is wrong
       from 80 ns to the end.
     - yes
   * - open:nmos:GATE:d_n:store
     - MP2 alone writes 0 as about 1.2 V and 1 fully. Q is right in every phase.
     - no
   * - open:pmos:gate_n:d_n:store
     - MN2 alone writes 1 as about 2.2 V and 0 fully. Q is right in every phase.
     - no
   * - open:nmos:store:VSS:Q
     - Q, with its 10 fF, falls through 10 MOhm after 42 ns and is still above 2.8 V at 60 ns. It
       fails again from 80 ns to the end.
     - yes
   * - open:pmos:store:VDD:Q
     - Q rises through 10 MOhm after 22 ns and stays low until 42 ns.
     - yes
   * - bridge:d_n:gate_n
     - The GATE inverter wins, so the joined net is !GATE. While GATE is high the store is written 0
       and Q is 1 against 0 from 0 to 22 ns.
     - yes
   * - bridge:d_n:store
     - The transmission gate is bypassed and Q follows D in the hold phase. After D's return it is 1
       against 0 from 11.5 ns to 19.7 ns, and in the third period from 51.5 ns to 60 ns.
     - yes
   * - bridge:gate_n:store
     - The store follows !GATE, so Q equals GATE and is 1 against 0 from 0 to 10 ns.
     - yes
   * - bridge:d_n:Q
     - The output inverter sees its own output. With D at 0 the D inverter's PMOS holds the joined net
       near 2.4 V, so Q is 1 against 0 from 0 to 10 ns.
     - yes
   * - bridge:d_n:D
     - d_n follows D, the store is written D instead of !D and Q is !D, 1 against 0 from 0 to 10 ns.
     - yes
   * - bridge:d_n:GATE
     - d_n is 1 whenever GATE is high, so the store is always written 1 and Q is 0 against 1 from 22 ns
       to 30 ns and on through the hold phase.
     - yes
   * - bridge:d_n:VDD
     - The store is always written 1 and Q is 0 against 1 from 22 ns to 42 ns.
     - yes
   * - bridge:d_n:VSS
     - The store is always written 0 and Q is 1 against 0 from 0 to 22 ns.
     - yes
   * - bridge:gate_n:Q
     - The GATE inverter drives Q to !GATE, 1 against 0 from 10 ns to 20 ns.
     - yes
   * - bridge:gate_n:D
     - MP2's gate follows D. With 1 held and D at 0 from 30.3 ns, MP2 conducts, the store rises and Q
       is 0 against 1 until about 40 ns. D's return turns MP2 off, so the store stays high through
       it.
     - yes
   * - bridge:gate_n:GATE
     - MP2's gate follows GATE, so MP2 conducts while GATE is low. With 1 held and D at 0 from 30.3 ns,
       the store rises and Q is 0 against 1 until about 40 ns. D's return acts through MP2 alone, and
       from 31.5 ns Q is wrong again for over 8 ns.
     - yes
   * - bridge:gate_n:VDD
     - MP2 never conducts, and MN2 alone writes 1 as about 2.2 V and 0 fully. Q is right in every
       phase.
     - no
   * - bridge:gate_n:VSS
     - MP2 always conducts, so the latch is transparent while GATE is low. With 1 held and D at 0 from
       30.3 ns, the store rises and Q is 0 against 1 until about 40 ns, and from 31.5 ns after D's
       return it is wrong again for over 8 ns. This is the GATE complement bridge of shade33 design
       review of the plan, finding 3.
     - yes
   * - bridge:store:Q
     - The output inverter's input is tied to its output. With D at 0 the D inverter pulls the joined
       net through the transmission gate to about 2.2 V, so Q is 1 against 0 from 0 to 10 ns.
     - yes
   * - bridge:store:D
     - The store follows D, so Q is !D, 1 against 0 from 0 to 10 ns.
     - yes
   * - bridge:store:GATE
     - The store follows GATE, so Q is !GATE, 1 against 0 from 10 ns to 20 ns.
     - yes
   * - bridge:store:VDD
     - Q stays 0, against 1 from 22 ns to 42 ns.
     - yes
   * - bridge:store:VSS
     - Q stays 1, against 0 from 0 to 22 ns.
     - yes

By hand, 22 of the 26 defects are detected and DC is 84.62%. The four escapes are the opens of MN0,
MN2 and MP2 and the bridge from gate_n to VDD, all of which leave one device of the transmission gate
working.


5. Harness against the hand results
===================================

The harness reproduces every hand verdict of the tiny latch. The table below gives the hand result
beside the harness's, from the run ``python -m shade.study test tests/cases/study/tiny_latch.cdl --out
/tmp/study/tiny --jobs 2`` at commit 352e4e8 at tt. Most longest wrong stretches begin where section 4
places them. Where a defect fails the same way in the fourth period as in the second, for 20 ns in each,
the harness reports the fourth period's stretch, which is longer by under 1 ps. For bridge:d_n:D the
first stretch runs on to 22.05 ns, because the wrong value stays stored through the hold phase.

Three rows differ from the hand reasoning in the length of a stretch but not in the verdict. With MP0's
source open, or gate_n bridged to GATE or to VSS, section 4 expected D's return from 31.0 to 31.5 ns to
bring Q back for a moment. MP2 alone pulls the store down, a PMOS passing a 0, and Q rose only to
1.18 V before D left again, so the stretch from 30.59 ns runs unbroken for about 9.6 ns. The defect-free
latch was wrong for at most 0.21 ns, the output's own delay.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 18 18

   * - Defect
     - By hand
     - By the harness
     - Longest wrong (ns)
     - From (ns)
   * - open:nmos:GATE:VSS:gate_n
     - no
     - no
     - 0.26
     - 42.05
   * - open:pmos:GATE:VDD:gate_n
     - yes
     - yes
     - 9.57
     - 30.59
   * - open:nmos:D:VSS:d_n
     - yes
     - yes
     - 20.00
     - 60.05
   * - open:pmos:D:VDD:d_n
     - yes
     - yes
     - 19.95
     - 80.05
   * - open:nmos:GATE:d_n:store
     - no
     - no
     - 1.03
     - 22.05
   * - open:pmos:gate_n:d_n:store
     - no
     - no
     - 0.28
     - 42.05
   * - open:nmos:store:VSS:Q
     - yes
     - yes
     - 19.95
     - 80.05
   * - open:pmos:store:VDD:Q
     - yes
     - yes
     - 20.00
     - 60.05
   * - bridge:d_n:gate_n
     - yes
     - yes
     - 22.05
     - 0.00
   * - bridge:d_n:store
     - yes
     - yes
     - 8.35
     - 51.70
   * - bridge:gate_n:store
     - yes
     - yes
     - 10.17
     - 0.00
   * - bridge:d_n:Q
     - yes
     - yes
     - 10.35
     - 0.00
   * - bridge:d_n:D
     - yes
     - yes
     - 22.05
     - 0.00
   * - bridge:d_n:GATE
     - yes
     - yes
     - 20.00
     - 60.05
   * - bridge:d_n:VDD
     - yes
     - yes
     - 20.00
     - 60.05
   * - bridge:d_n:VSS
     - yes
     - yes
     - 22.05
     - 0.00
   * - bridge:gate_n:Q
     - yes
     - yes
     - 10.02
     - 60.08
   * - bridge:gate_n:D
     - yes
     - yes
     - 9.62
     - 30.59
   * - bridge:gate_n:GATE
     - yes
     - yes
     - 9.57
     - 30.59
   * - bridge:gate_n:VDD
     - no
     - no
     - 0.26
     - 42.05
   * - bridge:gate_n:VSS
     - yes
     - yes
     - 9.56
     - 30.59
   * - bridge:store:Q
     - yes
     - yes
     - 20.00
     - 60.05
   * - bridge:store:D
     - yes
     - yes
     - 10.43
     - 0.00
   * - bridge:store:GATE
     - yes
     - yes
     - 10.02
     - 60.13
   * - bridge:store:VDD
     - yes
     - yes
     - 20.00
     - 60.05
   * - bridge:store:VSS
     - yes
     - yes
     - 22.05
     - 0.00

Both give 26 defects, 22 detected and DC 84.62%. tests/test_study_tiny.py runs the harness on the tiny
latch in ``make check`` and compares the count, each detection and DC with tests/cases/study/tiny_latch.toml.
The deliberate test bug tests/faults/drop_external_bridges.patch removes the 15 bridges to the ports,
and the fault drop_external_bridges_tiny of signoff/shade33.toml requires that test to fail under it.


6. Plain latch and cost
=======================

The run ``python -m shade.study test build/extracted/shade33_dlat_1.spice --schematic
cells/shade33_dlat_1.cdl --sensitivity 0.2 --out /tmp/study/dlat --jobs 8`` at commit 73c2b00 tested
the extracted plain latch at tt. It found the 47 defects of the plan and detected 33 of them, a DC of
70.21% against the stretch bar of 85%. The 14 escapes are the source opens of the two
transmission-gate devices and of the four keeper devices, the bridges from stack_p to gate_n, to
stack_n, to Q, to D and to VDD, the bridges from stack_n to GATE and to VSS, and the bridge from store to
Q, two nets that carry the same level. Each escape was wrong for at most 1.35 ns. Section 14 gives the
plain latch's committed tables and the reasons for its escapes.

The same run moved every D edge of the hold phase 0.2 ns later and tested again. Again 33 defects were
detected, and no verdict changed, so the plain latch has no marginal defect at +0.2 ns.

The 48 runs of the test took 94.2 CPU s, 1.96 s a run, on 8 workers, and the shifted test 97.4 CPU s.
The tiny latch's 27 runs took 34.4 CPU s on 2 workers. The test of the three-period sequence took
1.39 s a run for the tiny latch and 1.66 s for the plain latch, each alone on this machine at commit
0efeb40. The defect counts of the planned latches follow from their net
counts in shade33 library architecture, sections 1 and 7.1, and are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 20 25

   * - Latch
     - FETs
     - Internal nets
     - Defects
   * - shade33_dlat_1, extracted netlist
     - 12
     - 5
     - 47
   * - TMR latch, a GATE inverter per copy
     - 48
     - 23
     - 416
   * - HiPeR-style stand-in of the plan
     - 20
     - 8
     - 88
   * - HiPeR-style stand-in with two-finger transmission gates
     - 24
     - 8
     - 92


7. Strike bench
===============

A transient fault is a struck net with a polarity. The struck nets are the latch's internal nets, and Q
as well for a hardened latch (``--strike-q``), so a latch with n struck nets has 2n faults. A positive
strike drives current into the net and a negative one draws it out. The current is the double
exponential of the plan, rise 5 ps and fall 20 ps, whose integral is the strike charge. It is written
as the PWL of a voltage source that drives the net through a transconductance of 1 A/V, so that every
breakpoint forces a time step, and its times are written at full double precision. A PWL current
source would not do. ngspice 45 drops all later breakpoints of a current source once a time step ends
just short of one, and on a net bridged to a port that added up to 5.9% to the strike. The PWL values
are scaled so that their trapezoid integral equals the charge exactly.
The strike enters the net through a 0 V sense source, and every strike run integrates the sense current
over the run. A run whose injected charge is more than 2% from the strike charge fails.

Each stored value is set up as the production test's first two periods set it. GATE is high for the
first 10 ns of each 20 ns period, and D is written through it. The first period writes the opposite
value from the operating point, the second writes the stored value 2 ns after GATE rises, and D turns
to the opposite level 0.3 ns after GATE falls at 30 ns and stays there. The strike bench has no return
of D in hold. The cell then holds for 1 us before any strike, which covers the 140 ns time constant of a
10 MOhm open. Both stored values are struck with D at the opposite level.

Every struck run is compared with an unstruck run of the same cell and stored value. Q is read 2 ns
after the strike and at the end of the verdict window, and each reading is judged against the unstruck
run's reading at the same time by its side of VDD/2. A strike upsets the cell when Q ends the window on
the other side. Strikes whose 2 ns and settled verdicts differ are counted apart. A cell whose unstruck
run ends with Q wrong loses its state unstruck. It forms its own class with SEV 1, since it cannot hold
the value it was given.

The bench has two methods, which section 11 compares. The literal method makes one ngspice process a
strike, with the full write, the 1 us settle and a 1 us window after the strike at a largest time step
of 1 ns, and one more process for the unstruck run of each stored value. The fast method makes two
processes a cell and stored value. The first writes and settles and saves the voltage of every net of
the cell. The second starts every run from those voltages (.ic), makes the unstruck run and then each
strike in turn by altering its PWL source, saves only Q and the sense currents, and judges after a
window of 100 ns, or 1 us where the defect is an open. It uses a pulse of 17 breakpoints instead of
200, a largest time step of 50 ns, ngspice's default truncation factor trtol=7 in place of the
characteriser's 1 and reltol=1e-3 in place of 1e-4. The write and settle run at trtol=7 alone. Both
methods otherwise share the characteriser's ngspice options.

A strike of about 100 fC can drive a net more than 1 V past a rail, and ngspice may then stop a
transient with a time step too small, at a point that moves when the pulse, the options or the strike's
start change slightly. With trtol=7 alone this happened on 7 of the plain latch's 3400 strikes at ten
starts and on 40 of the TMR stand-in's 960, and reltol=1e-3 removed both (section 11.2). In the fast
method the control block goes on with the next strike. The stalled strike is made again in a run of its
own from the same settled voltages, with the 200-point pulse and a 1 ns largest step at the fast
method's options, and is judged against the first unstruck run. A log that holds any other failure, a
second stall, or a count of stopped transients that differs from the count of incomplete results fails
the task. strikes.toml gives the number of repeated strikes.

The critical charge of a fault on one stored value is found by bisection over a fixed number of steps
between zero and a stated upper charge, on one settled state. The upper charge must upset and the
search fails otherwise. The plan's strike charge is twice the largest critical charge of the plain
latch's two storage nodes. The charge scale is checked on a node with no restoring driver. A slow ramp
forced onto the node from its settled voltage gives the charge that brings Q to VDD/2, which is the
node's capacitance times its voltage step to the switching point, and the critical charge must lie
within 10% of it.

``python -m shade.study strike NETLIST --charge FC --out DIR`` runs the production test, strikes the
defect-free cell and every escaped defect by the fast method, and writes strikes.csv and strikes.toml.
With ``--only NAME`` it tests and strikes the named defects and the defect-free cell alone.
``python -m shade.study critical NETLIST --net NET --polarity P --stored S`` runs one search,
``python -m shade.study compare NETLIST --charge FC`` runs both methods side by side, and
``python -m shade.study options NETLIST --charge FC`` runs the option sets of section 11.2 side by side.


8. Figures
==========

The figures follow section 3 of the first reference document with equal weights. The vulnerability of
a cell is SEV(c) = sum over f in F(c) of P_F(f) v(c, f), where v(c, f) is 1 when the fault upsets the
cell with either value stored. The post-test vulnerability factor is PTVF(c, t) = sum over d in D(c) of
P_D(d) t(c_d) SEV(c_d), divided by 1 - DC(c, t), and it is 0 where no defect escapes. With equal weights
it is the mean SEV of the escaped defects.

The product quality is the Williams-Brown figure Q(c) = Y^(1 - DC) with the Poisson cell yield
Y = exp(-A D0), where A is the cell's footprint from lef/shade33.lef. The kit states no defect density,
so D0 is 1 per cm2, a pessimistic round figure for cell-internal defects, and the summary states it.
The effective vulnerability is SEV_eff(c, t) = Q(c) SEV(c) + (1 - Q(c)) PTVF(c, t).

strikes.csv has a row for each defect with whether it was detected, and for each escape whether it
lost its state unstruck, its SEV, its count of differing verdicts and its upsetting faults.
strikes.toml names the command, the commit, the corner, the seed, the strike charge and the struck nets,
and gives DC, SEV, the escape count, the count that lost their state, PTVF, the area, the defect
density, Q, SEV_eff, the differing count, the verdict count and the ngspice CPU time.


9. Strikes on the tiny latch by hand
====================================

The tiny latch is not hardened, so its struck nets are its three internal nets d_n, gate_n and store,
and it has six faults. Its strike charge follows the plan's rule with the store as the storage node.
It is twice the larger of the store's two critical charges. Q is the complement of the store, so a
positive strike upsets the store with 1 stored, when the store is at 0 V, and a negative strike upsets
it with 0 stored. The store has no driver in hold, so each critical charge is
about its capacitance of some 6 fF times the 1.6 V that it must move to the output inverter's switching
point, and the strike is about 20 fC. A strike's current peaks at 0.47 Q / 15 ps, about 0.63 mA, 9 ps
after it starts. The results below were worked out by hand before the harness struck the tiny latch,
and they are in tests/cases/study/tiny_latch.toml.

The reasoning for each fault of the defect-free latch is given in the table below. Both stored values are
struck, with D at the opposite level and GATE low, so the transmission gate is off and its gates sit at
the rails.

.. list-table::
   :header-rows: 1
   :widths: 18 68 14

   * - Fault
     - Reasoning
     - Upsets
   * - store, positive
     - With 1 stored the store is at 0 V and floats. Twice its critical charge lifts it well past the
       switching point, and nothing pulls it back, so Q settles at 0.
     - yes
   * - store, negative
     - With 0 stored the store is at VDD, the same holds toward VSS, and Q settles at 1.
     - yes
   * - gate_n, positive
     - gate_n sits at VDD in hold. Pushing it higher turns MP2 further off.
     - no
   * - gate_n, negative
     - MP0, 5.92 um wide with 3.3 V on its gate, holds gate_n against the 0.63 mA peak, so gate_n dips
       by under 1 V for some 20 ps. MP2 then carries a few tens of uA, which moves under 1 fC, far below
       the 10 fC the store needs.
     - no
   * - d_n, positive
     - With 1 stored d_n is at VDD and the store at 0 V, and the junctions of MP1 and MP2 clamp d_n
       about one diode drop above VDD. MP2 then has about 1 V between gate and source, near its
       threshold, for some 20 ps and moves well under 1 fC into the store. With 0 stored the strike
       pushes d_n toward the store's own level.
     - no
   * - d_n, negative
     - The mirror case with MN2, clamped about one diode drop below VSS.
     - no

Each fault counts when either stored value is upset, so the store's two faults count and the defect-free
SEV is 2 of 6, 33.33%. Counted per state it would be 2 of 12.

The four defects that escape the test are worked out the same way. None of them loses its state in the
unstruck run, since every one of them leaves the store on the right side of the switching point and the
store floats in hold as it does in the defect-free latch.

.. list-table::
   :header-rows: 1
   :widths: 30 56 14

   * - Escaped defect
     - Reasoning
     - SEV
   * - open:nmos:GATE:VSS:gate_n
     - In hold MP0 drives gate_n as in the defect-free latch, and the store holds 0 V or about 2.2 V.
       Both store faults upset, and the others do not.
     - 2 of 6
   * - open:nmos:GATE:d_n:store
     - With 1 stored the store's low level is held near 1.2 V, so the positive store strike needs less
       charge than before and still upsets. The d_n negative strike now meets an open in MN2's source and moves the store even less.
     - 2 of 6
   * - open:pmos:gate_n:d_n:store
     - The mirror case, with the store's high level held near 2.2 V with 0 stored.
     - 2 of 6
   * - bridge:gate_n:VDD
     - gate_n is tied to VDD through 1 Ohm, so its strikes move it by millivolts. The store holds 0 V or
       about 2.2 V, and both store faults upset.
     - 2 of 6

With equal weights PTVF is the mean SEV of the escaped defects, 33.33%. The product quality uses the
Williams-Brown formula Q = Y^(1 - DC) with the Poisson cell yield Y = exp(-A D0). The tiny latch has no
layout, so it takes the plain latch's footprint, 6.72 um by 4.62 um or 31.0464 um2. The kit states no
defect density, so D0 is set to a pessimistic 1 per cm2. Q is then exp(-4.78e-8), and SEV_eff =
Q SEV + (1 - Q) PTVF is 33.33% for any Q, because SEV and PTVF are equal. Every upset is already wrong
2 ns after the strike, and no other fault moves Q across VDD/2, so no strike's two verdicts differ.


10. Harness against the hand strikes
====================================

The harness reproduces every hand result of section 9. The store's critical charges come from
``python -m shade.study critical tests/cases/study/tiny_latch.cdl --net store --polarity P --stored S
--high 40 --steps 10 --switching`` at commit f3b6387, given in the table below with the charge that a
slow ramp needs to bring Q to VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Strike
     - Critical charge (fC)
     - Ramp charge (fC)
     - Store where Q switches (V)
   * - positive, 1 stored
     - 10.664 to 10.703
     - 10.760
     - 1.508
   * - negative, 0 stored
     - 11.523 to 11.563
     - 11.639
     - 1.474

The upper ends lie within 0.7% of the ramp charges, inside the plan's 10% for a node with no driver. The
strike charge is twice the larger upper end, 23.125 fC. The table below gives the hand results beside
those of ``python -m shade.study strike tests/cases/study/tiny_latch.cdl --charge 23.125 --area 31.0464``
at commit f3b6387, whose tables are committed in doc/study/tiny_latch.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - By hand
     - By the harness
   * - Struck nets and faults
     - d_n, gate_n, store, 6 faults
     - the same
   * - Upsetting faults of the defect-free cell
     - store positive and negative
     - the same
   * - SEV of the defect-free cell
     - 33.33%
     - 33.3333%
   * - Escapes, and those that lose their state unstruck
     - 4 and 0
     - 4 and 0
   * - Upsetting faults of each escape
     - store positive and negative
     - the same for all four
   * - PTVF
     - 33.33%
     - 33.3333%
   * - Q(c)
     - exp(-4.78e-8)
     - 0.999999952236
   * - SEV_eff
     - 33.33%
     - 33.3333%
   * - Strikes whose two verdicts differ
     - 0
     - 0

The first draft of section 9 named the stored values the wrong way round in three rows of reasoning,
which the harness's settled voltages showed. The rows now say which value is stored, and no result
changed. The unit tests in tests/test_study_strike.py add four cases on the tiny latch that the hand
table does not hold. With the Q pull-up opened (open:pmos:store:VDD:Q) and Q struck negative with 1
stored, Q is wrong 2 ns after the strike and right 1 us later. With the transmission gate's NMOS
opened (open:nmos:GATE:d_n:store), the written history leaves the store's low level well above 0 V, so the
store's critical charge is less than half of that found when only the stored value is written, and a
strike between the two upsets only after the written history. With the store bridged to VSS the cell
loses its stored 0 unstruck, so its SEV is 1. The critical charges of the store lie within 10% of the
ramp charges in both stored values.


11. Cost of a strike verdict
============================

11.1 Methods
------------

The two methods of section 7 ran side by side on the extracted plain latch at tt with Q_strike,
112.4023 fC, from ``python -m shade.study compare build/extracted/shade33_dlat_1.spice --schematic
cells/shade33_dlat_1.cdl --charge 112.4023 --only NAME ... --jobs 8`` at commit 0c5686b, run on 8
workers. Its report is committed as doc/study/shade33_dlat_1/compare.toml. The sample is the
defect-free cell and the 16 defects that escaped the three-period test of the previous harness, 6 opens
and 10 bridges, each struck on its 5 internal nets with both polarities and both stored values. Of its
340 verdicts, 79 are upsets and 8 differ between 2 ns and the settled reading. All 340 verdicts of each
method are equal, at 2 ns, settled and in the lost class, and no strike was repeated. The results are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Method
     - CPU s
     - CPU s a verdict
     - Against literal
   * - Literal: a process a strike, full write, 1 us settle, 1 us window, 200-point pulse
     - 434.6
     - 1.278
     - 1
   * - Fast, with the 200-point pulse
     - 111.8
     - 0.329
     - 3.9 times fewer
   * - Fast, with the 17-point pulse
     - 35.8
     - 0.105
     - 12.1 times fewer

The same comparison at commit f3b6387, with the fast method at trtol=7 alone and the strike from a PWL
current source, gave the same 340 verdicts at 0.142 CPU s a verdict for the fast method, on 4 workers.

The plain latch's critical charges from ``python -m shade.study critical build/extracted/shade33_dlat_1.spice
--high 150 --steps 12`` at commit f3b6387 are 32.30 fC (store, negative, 1 stored), 35.82 fC (store,
positive, 0 stored), 54.93 fC (store_n, positive, 1 stored) and 56.21 fC (store_n, negative, 0 stored).
Section 12 gives the committed values.

11.2 Strike options
-------------------

The fast method and its repeat changed their ngspice options, so both were run beside the sets they
replace on every strike of two samples at ten strike starts. The start moves from 1.0 ns in steps of
12.3 ps, so that each strike meets ngspice's time grid at another phase. No set repeats a stalled strike
here, so every stall is counted. The four sets are given in the table below. Each differs from the one
it replaces only in its options.

.. list-table::
   :header-rows: 1
   :widths: 18 34 16 16 16

   * - Set
     - Options over the characteriser's
     - Pulse
     - Largest step
     - Used
   * - fast_before
     - trtol=7
     - 17 points
     - 50 ns
     - fast method until now
   * - fast
     - trtol=7 reltol=1e-3
     - 17 points
     - 50 ns
     - fast method
   * - repeat_before
     - none
     - 200 points
     - 1 ns
     - repeat until now
   * - repeat
     - trtol=7 reltol=1e-3
     - 200 points
     - 1 ns
     - repeat of a stalled strike

The first sample is the plain latch's 340 strikes of section 11.1 at Q_strike, 3400 at the ten starts,
from ``python -m shade.study options build/extracted/shade33_dlat_1.spice --schematic
cells/shade33_dlat_1.cdl --charge 112.4023 --only NAME ... --storage store --storage store_n --high 200
--steps 12 --offsets 10 --jobs 4``. It adds the critical-charge searches of the four storage faults, 12
bisection steps from 0 to 200 fC, so that strikes within 0.05 fC of each critical charge are compared
too. The second is every strike of the defect-free TMR stand-in tests/cases/study/tmr_standin.cdl, three
copies of the plain latch's schematic with their own GATE and output inverters and a majority voter,
48 FETs and 23 internal nets. Its 23 internal nets and Q are struck in both polarities and both stored
values, 960 strikes at the ten starts, from ``python -m shade.study options tests/cases/study/tmr_standin.cdl
--charge 112.4023 --strike-q --offsets 10 --jobs 3``. Both ran at commit 73c2b00 at the same time, and
their reports are committed as doc/study/shade33_dlat_1/options.toml and
doc/study/tmr_standin/options.toml. Each cell and stored value is written and settled once for all
sets and starts, so the CPU time a verdict counts the strike runs alone and lies below that of section
11.1. The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 17 17

   * - Set
     - Plain latch stalls
     - Plain latch CPU s a verdict
     - Stand-in stalls
     - Stand-in CPU s a verdict
     - Differing verdicts
   * - fast_before
     - 7 of 3400
     - 0.0953
     - 40 of 960
     - 0.3051
     -
   * - fast
     - 0
     - 0.0546
     - 0
     - 0.1615
     - 0
   * - repeat_before
     - 1 of 3400
     - 0.4514
     - 48 of 960
     - 1.3750
     -
   * - repeat
     - 0
     - 0.4323
     - 0
     - 1.1564
     - 0

Each new set is compared with the set it replaces on every strike that both judged, at 2 ns, settled and
in the lost class, and the repeat's verdicts are compared with the fast method's. No verdict differs in
either sample. Every strike that ran to its end measured its injected charge within 2% of Q_strike, at
every start and in every set, since a strike outside it fails the run. The sample holds the bridged
stack nodes that measured up to 5.9% high with the current source. The start where they did, 12 steps
of 12.3 ps after 1.0 ns, lies outside these ten, and tests/test_study_strike.py,
test_strike_on_a_net_bridged_to_a_port_injects_the_charge, strikes there. On the plain latch, the 7 stalls of fast_before were all the positive strike on store_n
with 1 stored and MP1's source open, at 7 of the 10 starts, and the one of repeat_before was a positive
strike on the store with 0 stored and gate_n bridged to stack_p. On the stand-in, fast_before stalled at
every start on the positive strikes on the three stack_p nodes with 0 stored and the negative strike on
the voter's node vote_pc with 1 stored. repeat_before stalled on the positive strikes on the three stores
with 0 stored, at 28 of the 30, and on the negative strikes on vote_p and vote_pc with 1 stored. Both new
sets cost less, the fast method 1.7 times less on the plain latch and 1.9 times less on the stand-in,
and the repeat 1.04 and 1.19 times less.

The storage searches are given in the table below, as the upper end of each bracket in fC. The new
sets move no critical charge by more than the search's step of 0.0488 fC. The fast sets lie 0.10 to
0.29 fC above the repeat sets, which resolve the pulse more finely.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Storage fault
     - fast_before
     - fast
     - repeat_before
     - repeat
   * - store, positive, 0 stored
     - 35.8398
     - 35.8398
     - stalled
     - 35.6445
   * - store, negative, 1 stored
     - 32.2754
     - 32.3242
     - 32.1777
     - 32.1777
   * - store_n, negative, 0 stored
     - 56.2012
     - 56.2500
     - 56.0547
     - 56.0547
   * - store_n, positive, 1 stored
     - 54.9316
     - 54.9805
     - 54.6875
     - 54.6875

The repeat_before search of the store with 0 stored stalled on one of its steps, so it has no bracket.
The committed Q_strike of section 12 came from the fast method at trtol=7 and stands, since the new fast
set moves the largest critical charge by one step, 0.09%. The repeat stays, so a strike that stalls on
the fast set is run again, and one that stalls again fails the run.

The projected cost of the study of each latch of the plan is given in the table below. It strikes every
defect, an upper bound, since only escapes are struck. Each verdict costs the measured 0.142 or 1.463
CPU s times the latch's transient cost against the plain latch, 4.3 for the TMR latch and 1.7 for the
HiPeR-style latch (shade33 library architecture, section 6), and the production test adds 1.66 CPU s
a cell times the same factor. The HiPeR-style latch is taken with 22 FETs and 8 internal nets until it
is drawn. The mismatch repeat is 30 times the study.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 12 12 12 11 11

   * - Latch
     - Defects
     - Struck nets
     - Verdicts
     - Fast CPU h
     - Literal CPU h
     - Fast, 30 samples
     - Literal, 30 samples
   * - shade33_dlat_1
     - 47
     - 5
     - 960
     - 0.06
     - 0.41
     - 1.8
     - 12
   * - TMR latch, 48 FETs, 23 nets
     - 416
     - 24
     - 40032
     - 7.6
     - 70.8
     - 229
     - 2123
   * - HiPeR-style latch
     - 90
     - 9
     - 3276
     - 0.29
     - 2.33
     - 8.7
     - 70


12. Strike strength
===================

The strike charge of every latch of the study comes from the plain latch shade33_dlat_1. Its store is
written through a transmission gate of MN1 (0.74/0.45 um) and MP1 (1.48/0.45 um) and held by a clocked
keeper. The keeper's data devices MN3 and MP3 and its clocked devices MN4 and MP4 have the widths of the
inverters, 0.74 um for the NMOS and 1.48 um for the PMOS, all at the least thick-oxide length of
0.45 um. The forward inverter MN2 and MP2 drives store_n with the same sizes. A stronger keeper would
raise the critical charge of the store, and with it the strike for every latch.

``python -m shade.study strength build/extracted/shade33_dlat_1.spice --storage store --storage store_n
--steps 12 --high 200 --out doc/study/shade33_dlat_1`` at commit 531e297 wrote the committed report
doc/study/shade33_dlat_1/strength.toml. It runs on the netlist of ``signoff extract`` at tt. For each
storage node and stored value, it takes the polarity that pushes the settled node toward the other
rail and finds the critical charge by 12 bisection steps between 0 and 200 fC, a bracket of 0.049 fC.
It then cuts every channel that reaches the node at its far end through 1e15 Ohm, so that the node
keeps its junctions, its gate loads and its wiring but no transistor can restore it. From the driven
cell's settled voltages it finds the critical charge of the undriven node again, and forces a 200 ns
ramp onto it to measure the charge C x dV that brings Q to VDD/2. The report fails when the undriven
critical charge lies more than 10% from that charge. The results are given in the table below, where C
is the ramp charge over the voltage step dV from the settled level to the switching point.

.. list-table::
   :header-rows: 1
   :widths: 16 9 12 14 10 11 14 14

   * - Node, stored value
     - Polarity
     - Critical charge, fC
     - Switching point, V
     - C, fF
     - C x dV, fC
     - Undriven critical charge, fC
     - Critical charge over C x dV
   * - store, 0
     - positive
     - 35.84
     - 1.519
     - 11.38
     - 17.28
     - 16.94
     - 2.07
   * - store, 1
     - negative
     - 32.28
     - 1.477
     - 11.20
     - 20.41
     - 19.97
     - 1.58
   * - store_n, 0
     - negative
     - 56.20
     - 1.475
     - 14.11
     - 25.75
     - 25.44
     - 2.18
   * - store_n, 1
     - positive
     - 54.93
     - 1.508
     - 16.41
     - 24.74
     - 24.46
     - 2.22

The undriven critical charges lie 1.2% to 2.3% below C x dV, so the bench's charge scale holds. On the
driven nodes the restoring transistor supplies charge during the strike, and the critical charge is 1.6
to 2.2 times C x dV. store_n needs more charge than store because one device of the forward inverter
restores it, while the store is restored through two keeper devices in series, and because store_n
also carries the gates of the keeper and of the output inverter. The largest critical charge is
56.20 fC, so Q_strike is 112.40 fC.

The capacitance of store_n can be checked by hand from the extracted netlist and the kit's model
parameters. Its wiring capacitors add to 2.59 fF, of which 1.03 fF couples it to the store. Its four
gate loads, MN3, MP3, MN5 and MP5, have 2.0 um2 of thick oxide at 4.65 fF/um2 for the NMOS (7.43 nm)
and 4.97 fF/um2 for the PMOS (6.95 nm), 9.7 fF in all. The drains of MN2 and MP2 add about 0.9 fF of
junction at zero bias. The sum, 13.2 fF, lies 6% below the 14.1 fF that the ramp gives for stored 0,
and times the step of 1.83 V it gives 24.1 fC against 25.75 fC.


13. Sign-off benches
====================

Two benches of signoff/shade33.toml run the plain latch's study on the netlist that signoff extracts,
with the models, temperature and supply that signoff gives each corner. Both read Q_strike from
doc/study/shade33_dlat_1/strength.toml and fail when it is not twice the largest critical charge
listed there. ``signoff sim signoff/shade33.toml seu_dlat`` runs the first by itself, and the same form
runs the second.

seu_dlat runs at tt, ss and ff. It strikes the defect-free latch by the fast method on each of its five
internal nets with both polarities, in both stored values. storage_upset_pct is the share of upsets
among the four strikes of the upsetting polarity on store and store_n, one for each node and stored
value, with the polarity taken from the settled voltage. The locked row strike_dlat requires 100% at
every corner. The bench also prints sev_pct over the ten faults, the count of strikes whose 2 ns and
settled verdicts differ, the strike count and the count of repeated strikes. The figures of
``signoff sim signoff/shade33.toml seu_dlat`` at commit 73c2b00 are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 10 16 12 14 14

   * - Corner
     - storage_upset_pct
     - sev_pct
     - differing_at_2ns
     - strike_count
     - repeated_strikes
     - ngspice CPU s
   * - tt, 3.3 V, 25 C
     - 100
     - 50
     - 0
     - 20
     - 0
     - 2.1
   * - ss, 3.0 V, 125 C
     - 100
     - 50
     - 0
     - 20
     - 1
     - 3.2
   * - ff, 3.6 V, -40 C
     - 100
     - 50
     - 0
     - 20
     - 0
     - 2.4

At ss the negative strike on the store with 1 stored stopped the fast run with a time step too small,
8.4 ps after the strike began. Its repeat ran to the end and upset the latch, as the same strike does at
tt and ff. The option comparison of section 11.2 ran at tt only.

At every corner the strikes on store and store_n upset the latch in both polarities, as does the
negative strike on gate_n, which opens the transmission gate while D is at the opposite level. The
positive strike on gate_n pushes a high node further up. The stack nodes stack_n and stack_p are held
at their rails in hold by the clocked keeper devices MN4 and MP4, which are on, and neither polarity
upsets through them.

defects_dlat runs at tt. It makes the production test of the 47 defects, strikes the defect-free cell
and every escape, and prints defect_count, the detected count, dc_pct, sev_pct, ptvf_pct, sev_eff_pct,
the escape count, the count that lose their state unstruck, the differing count and the strike count.
It writes defects.csv, strikes.csv and strikes.toml into its run folder, and prints table_differences,
the count of defects whose row differs from the committed doc/study/shade33_dlat_1/strikes.csv. The
locked row defects_dlat requires exactly 47 defects, the project's row table_dlat requires no
difference, and the stretch row dc_dlat is printed. The fault drop_external_bridges plants
tests/faults/drop_external_bridges.patch, which drops the 25 bridges to the ports, and
spec:defects_dlat must then fail.

The committed tables come from ``signoff sim signoff/shade33.toml defects_dlat`` at commit 0c5686b,
copied from its run folder, and a second run at commit c606922 with the tables in place found no
difference. To renew them,
the three files of build/signoff/shade33.sim.defects_dlat/spec/defects_dlat/tt are copied to
doc/study/shade33_dlat_1 after such a run. The three runs of this renewal took 119 to 159 ngspice CPU s
on this machine.


14. The plain latch
===================

The summary of the committed run, doc/study/shade33_dlat_1/strikes.toml, is given in the table below
beside the summary that the three-period test of the previous harness gave, and beside the standard
latch of the first reference document, Tables 2 and 3. The new tables come from ``signoff sim
signoff/shade33.toml defects_dlat`` at commit 0c5686b and the previous ones from the same bench at
commit 531e297.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Latch
     - DC
     - SEV
     - PTVF
     - SEV_eff
   * - shade33_dlat_1, tt, five-period test
     - 70.21%
     - 50.00%
     - 56.43%
     - 50.00%
   * - shade33_dlat_1, tt, three-period test
     - 65.96%
     - 50.00%
     - 61.88%
     - 50.00%
   * - Standard latch of the first reference document
     - 89.4%
     - 80.0%
     - 100.0%
     - not given

The test detects 33 of the 47 defects. The stretch bar of dc_dlat is 85%, so the latch stands 14.79
points short of it. The two defects that moved are the bridges from stack_p to GATE and to VSS. In
hold both tie stack_p low, so the keeper's PMOS MP3 draws a held 1 on the store down to about 1.59 V,
just above the forward inverter's threshold. The three-period test held the store with D still and saw
Q wrong for at most 0.31 ns, so both escaped and then lost their state in the strike bench's 1 us settle,
with SEV 1. D's return in the hold of the second period tips the store over, and Q is now wrong for
8.18 ns from 32.14 ns. Every other row of the strike table is unchanged. The 14 escapes, their longest
wrong time in the test and their SEV are given in the table below, from
doc/study/shade33_dlat_1/defects.csv and strikes.csv.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 34

   * - Escape
     - Longest wrong, ns
     - SEV
     - Why the test misses it
   * - open:nmos:GATE:store:D
     - 1.347
     - 50%
     - MP1 still passes both levels, more slowly
   * - open:pmos:gate_n:store:D
     - 0.394
     - 40%
     - MN1 still passes both levels
   * - open:nmos:gate_n:VSS:stack_n
     - 0.258
     - 60%
     - keeper open, and the store keeps its level without it for the 10 ns of a hold
   * - open:nmos:store_n:stack_n:store
     - 0.255
     - 40%
     - keeper open
   * - open:pmos:GATE:VDD:stack_p
     - 0.267
     - 60%
     - keeper open
   * - open:pmos:store_n:stack_p:store
     - 0.268
     - 50%
     - keeper open
   * - bridge:gate_n:stack_p
     - 0.271
     - 60%
     - gate_n is high in hold and holds stack_p where MP4 does
   * - bridge:stack_n:stack_p
     - 0.265
     - 90%
     - MN4 and MP4 fight through it in hold, which weakens the keeper, but the store keeps its level
   * - bridge:stack_n:GATE
     - 0.235
     - 50%
     - GATE is low in hold and holds stack_n where MN4 does
   * - bridge:stack_n:VSS
     - 0.416
     - 50%
     - it bypasses MN4, and the transmission gate outdrives the keeper
   * - bridge:stack_p:Q
     - 0.265
     - 50%
     - Q carries the store's level, so MP3 passes the store's own level
   * - bridge:stack_p:D
     - 0.269
     - 100%, lost
     - the store decays slowly through MP3, and D's return in hold pulls stack_p high again
   * - bridge:stack_p:VDD
     - 0.324
     - 50%
     - it bypasses MP4
   * - bridge:store:Q
     - 0.317
     - 40%
     - store and Q carry the same level

One escape loses its state unstruck. The bridge from stack_p to D ties stack_p to D's opposite level in
hold, so MP3 draws a held 1 on the store toward 0 as the two bridges above do. D's return to the stored
level lifts stack_p with it for 0.5 ns, which restores the store instead of tipping it, and the 10 ns
hold ends before it falls through the threshold. The 1 us settle before each strike lets it fall, so
this cell counts as SEV 1.

The escapes' SEV lies between 40% and 100%, and the mean over the 14 is the PTVF of 56.43%. Three
escapes have a lower SEV than the defect-free cell's 50%. With MN3 open, a positive strike on store_n
no longer pulls the store down through the keeper. With MP1 open, a negative strike on gate_n turns on
only the open side of the transmission gate, and with the store bridged to Q, the output inverter holds
the store through 1 Ohm, so in both cases that strike no longer writes D. Other escapes, such as MN4 or
MP4 open, let a strike on a stack node reach the store, which the conducting clocked device prevents in
the defect-free cell. The product quality is 0.9999999 at 1 defect per cm2 and 31.05 um2,
so SEV_eff equals SEV to the fourth decimal.

The plain latch differs from the reference's standard latch in technology, supply and strike. The
reference uses a 16 nm predictive model at 0.7 V without parasitics and strikes with 0.1 mA for 5 ps,
while this latch is a thick-oxide 3.3 V cell on its extracted netlist, struck with twice its own
largest critical charge. The reference's text gives no netlist of its standard latch, so the topologies
are not compared. In this latch the clocked keeper devices sit on the rail side and hold the stack nodes
at the rails in hold, which takes four of the ten faults out of the SEV. The keeper's opens and most
stack bridges stay invisible to the test, whose hold lasts 10 ns and whose only disturbance, D, reaches
the store only where a defect lets it through. Both counts are the
reference's, 47 defects from 12 FETs and 5 internal nets.


15. Limits
==========

The production test and the defect study run at tt only, and the strike bench of the defect-free plain
latch runs at tt, ss and ff with the strike charge found at tt. Q drives a fixed 10 fF. A level between the rails counts
by its side of VDD/2, so a defect that holds Q near 1.65 V is judged by a margin of millivolts. The test
disturbs a held store only through D, which the transmission gate keeps out of a defect-free latch, so
defects that change only the keeper, such as its four source opens, escape it. The marginal pass at
+0.2 ns ran on the plain latch only, and CI does not run it.

The bench reads Q only. The stores of a hardened latch, which the plan counts apart as hidden errors,
are not read yet, and the pending row study:hidden_stores stands for them. The charge scale is checked
on undriven nodes made by cutting the drivers of a copy of the netlist, so the cut devices' far
diffusions, which move with the node while a cut device conducts, are left out of its capacitance.
Q_strike holds while the plain latch's layout and keeper stay as they are. A change to either needs a
new strength run, and tests/test_study_bench.py repeats the search that sets it and compares.

The fast method's shortcuts were compared with the literal method on the plain latch at tt only, with
one strike charge. The hardened latches must repeat the comparison on a sample of their own, since a
100 ns window that suffices for the plain latch's bridges may not suffice for theirs. Before stalled
strikes were repeated, strikes of 400 fC stopped ngspice with a time step too small in two of four
searches on the plain latch. With the repeat, the same two searches from 400 fC ran to their end at
commit f3b6387. A stalled strike is repeated once, and a second stall fails the run. The CPU time of a
run depends on the machine's load. Two earlier runs of the comparison, on the code before commit
f3b6387, gave ratios of 13.0 and 10.8 with all 340 verdicts equal.

The option sets of section 11.2 were compared at tt only, on the plain latch's defect-free cell and 16
defective cells and on the defect-free TMR stand-in. Neither new set stalled there, but the seu_dlat
bench at ss repeated one stalled strike of the new fast set (section 13), so the repeat is still needed.
The stand-in is a schematic with no wiring capacitance, not the drawn TMR latch.

The hand results of the tiny latch give every struck cell the same SEV, so they cannot tell PTVF from
SEV. The unit tests check PTVF and SEV_eff by hand with unequal values. The defect density of 1 per cm2
is a stated figure, not a measured one.
