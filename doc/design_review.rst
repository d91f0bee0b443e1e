=====================
shade33 design review
=====================

This document keeps the findings of the reviews of the plan, with the fix as the project applies it and
the test or run that covers each one. Where the part that a finding concerns is not built yet, the
covering item is the row of signoff/pending that stands for it, given by its key. Keys that begin with
shade33: are sign-off items, and keys that begin with study: or review: are the project's own rows.


1. Design review of the plan
============================

The findings of shade33 design review of the plan, section 2, are listed in the table below. The
reviewers R1, R2 and R3 looked for failures in ordinary operation, at limits and mode changes, and
against the budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 14 24 7 27 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix as applied
     - Covered by
   * - 1
     - SEV of the plain latch capped at 50% (R1, R2, R3)
     - Counted per net, polarity and state, half of the strikes push a node towards its own rail and
       cannot upset. Stand-in latches reached 35% at tt, ss and ff, so a row sev_dlat >= 50 failed.
     - high
     - A fault is a net and a polarity, struck in both stored states, and upsets when either state
       does (shade33 library architecture, section 7.3). The locked row strike_dlat binds the strike
       strength instead, and the SEV of the plain latch is recorded without a bound.
     - shade33:spec:strike_dlat, met at tt, ss and ff by the bench seu_dlat (doc/study.rst, section
       13). tests/test_study_strike.py, test_fault_counts_when_either_state_is_upset, checks the counting, and the tiny latch's strike
       study in tests/test_study_tiny_strikes.py gives 2 of 6 faults where counting per state gives 2
       of 12.
   * - 2
     - Shared GATE complement upsets hardened latches (R1, R2, R3)
     - A 101 fC negative strike on a shared GATE_N, with 0 stored and D at 1, opened the input switches
       for about 100 ps. All three TMR copies flipped at tt and ss, giving SEV 1.7% against a limit
       of 0.
     - high
     - No internal net gates more than one redundant store. Each TMR copy and each HiPeR loop has its
       own GATE inverter, so the TMR latch has about 48 FETs and the HiPeR-style latch about 22.
     - shade33:spec:sev_dlattmr and shade33:spec:sev_dlathiper at tt, ss and ff, with the GATE_N
       strikes named in the bench output.
   * - 3
     - Quarter-cycle detection lets transparent-in-hold defects escape (R2)
     - With D at both values during hold, each half of the hold phase was 5 ns. A GATE_N-to-VSS bridge
       was wrong for 4.71 ns and an n1-to-D bridge for 4.98 ns, just under the 5 ns threshold.
     - high
     - Each stored value is held with D at the opposite level for the whole hold phase, so a latch
       that stays transparent is wrong for about 9 ns.
     - tests/test_study_tiny.py, where the tiny latch's bridge:gate_n:VSS is detected, and the
       detection rule tests of tests/test_study.py at 4.9 ns and 5.1 ns. The harness run of
       doc/study.rst, section 5, found Q wrong for 9.56 ns with this bridge.
   * - 4
     - dc_dlat >= 85 unreachable at 3.3 V (R2, R3)
     - 13 of the 47 defects of a stand-in plain latch escape any test. They include the four keeper
       opens, whose 10 MOhm still carries 0.33 uA against 0.12 pA of leakage, and seven same-level
       bridges. The best DC was 72.3%.
     - high
     - The DC rows are stretch rows that are printed and gate nothing. The deliberate test bug that drops
       the internal-to-external bridges is caught by exact figures, the defect count of the plain
       latch (47, or 22 with the bug) and the hand-checked tiny netlist.
     - Two faults of signoff/shade33.toml plant the same patch. drop_external_bridges_tiny makes
       tests/test_study_tiny.py fail, and drop_external_bridges makes shade33:spec:defects_dlat fail
       with 22 defects. The stretch row dc_dlat is printed, 65.96% against 85%.
   * - 5
     - NWell encloses the ntap by only 0.47 um (R1, R2, R3)
     - The ntap reaches 0.15 um past the top edge. A probe slice whose NWell stopped 0.62 um past the
       edge failed NW.e1 (0.62 um) in the kit's deck, and at 0.77 um it was clean.
     - high
     - The template draws NWell 0.77 um past the top edge, the ntap half plus NW.e1, and 0.62 um past
       both side edges.
     - signoff drc and abutment on every cell. The eight built cells pass both. Latches not built yet stand
       as shade33:drc:shade33_dlattmr_1, shade33:abutment:shade33_dlattmr_1 and the like.
   * - 6
     - pSD area of a one-pitch slice below pSD.k (R1)
     - The ptap pSD band of shade33_fill_1 would be 0.54 x 0.36 um, which is 0.194 um2 against
       0.25 um2.
     - high
     - In a one-pitch slice the template extends the ptap pSD band 0.11 um past both side edges, which
       gives 0.252 um2.
     - signoff drc on shade33_fill_1.
   * - 7
     - No buffer or tie cell for the routed block (R1, R2)
     - With only an inverter and a NAND2, the flow's repair_design, buffer_ports and repair_timing
       stopped with RSZ-0022, no buffers found. The flow's synthesis reads the tie cells in every run.
     - high
     - shade33_buf_1, shade33_tiehi and shade33_tielo are built with the first cells, before the
       routed block.
     - The three cells are built and judged by signoff with the other cells. The routed block is
       pending as shade33:routed.
   * - 8
     - Strike verdict taken before an escaped open has settled (R3)
     - A 10 MOhm open in one TMR copy settles with about 140 ns. A strike 3 ns into hold read as an
       upset 2 ns later and recovered by itself after 92 ns.
     - medium
     - Each strike starts from the settled hold state, written through GATE and held for 1 us. The
       verdict is taken when Q has settled, 1 us after the strike where the defect is an open, the 2 ns
       verdict is recorded, and strikes whose two verdicts differ are counted apart.
     - tests/test_study_strike.py, test_open_on_q_recovers_after_the_early_verdict, a tiny-netlist
       case whose two verdicts differ.
   * - 9
     - ngspice can step over the strike (R3)
     - With a 1 ns maximum step an EXP strike source was skipped, and the node peaked at 0.09 V instead
       of 5.47 V.
     - medium
     - The strike is a PWL source.
     - tests/test_study_strike.py, test_simulated_strike_injects_the_charge, which integrates the
       simulated current through the sense source and requires the charge within 2%, also 1.01 us and
       10.01 us after the start at a 50 ns largest step. Every strike run checks its own charge.
   * - 10
     - CI budget tighter than planned (R3)
     - A TMR transient takes 0.66 s against 0.19 s for the plain latch, so characterisation takes
       about 36 CPU minutes instead of 20, and CI about 46 minutes on 2 cores.
     - medium
     - The budget table of shade33 library architecture, section 6, uses the measured figures. Each
       issue that adds flow or simulation work reports its stage's CPU and wall minutes, and runs
       .ci/run once on two cores before it lands.
     - The closing note of each such issue, and the budget table.


2. Second review of the plan
============================

A second review of the plan, made by reading it without simulation, found the three cases in the table
below. All of them concern latches that are not built yet. Each fix is therefore a rule that the later
bench or characteriser must follow, and the pending rows keep it open until then.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - No.
     - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The strike bench never hits Q of the HiPeR-style latch
     - With about 22 FETs the latch has no output inverter, so Q is the storage node of the second loop.
       A strike that pulls Q from 1 to 0 flips the feedback inverter, the C-element's inputs then
       disagree and it stops driving, and Q stays upset. Since shade33 library architecture, section
       7.3, strikes only internal nets, sev_dlathiper could read 0% on a latch that fails.
     - high
     - The sev_pct of both hardened latches strikes Q in both polarities as well as the internal nets.
       The HiPeR-style C-element takes its inputs from two stores that do not depend on Q, so that it
       restores Q.
     - shade33:spec:sev_dlathiper, shade33:spec:sev_dlattmr and review:strike_q. The strike benches
       seu_dlathiper and seu_dlattmr must list Q among their faults.
   * - S2
     - A redundant store may capture the wrong value unseen
     - Near the closing edge of GATE the three TMR copies can capture different values. The voter hides
       the odd copy at Q, so the setup or hold search passes, and one later strike on a good copy then
       upsets Q.
     - medium
     - Every setup, hold and pulse-width search of a hardened latch requires each redundant store, as
       well as Q, to hold the correct value after GATE closes. The Liberty gives the worst limit found.
     - review:store_capture and shade33:liberty:\*. The characteriser must probe each store by its
       schematic net name in the extracted netlist.
   * - S3
     - The SEV of a defective latch is undefined when its hold state is not the stored value
     - With a keeper C-element input bridged to VDD, the strike run starts from an operating point at
       which leakage rather than the stored value decides Q, so the verdict of the strike means
       nothing.
     - medium
     - Each strike run writes its state through GATE and lets it settle. Every strike is compared with
       an unstruck run of the same defective cell, and defects that lose the state without a strike
       are reported as a separate class, with the SEV given to that class stated in the summary.
     - tests/test_study_strike.py, test_cell_that_loses_its_state_unstruck_counts_every_fault, and
       the strike bench of doc/study.rst, section 7. study:defects_dlattmr and study:defects_dlathiper
       stand for the hardened latches' tables.


3. Review of the study before its harness
=========================================

One reviewer looked for faults in the study of shade33 library architecture, section 7, on stand-in
netlists of the planned latches, before the harness was built. The findings of shade33 design review
of the plan, section 5, are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A strike run that starts at the stored value hides a stuck redundant copy
     - With a 10 MOhm open at one TMR copy's forward NMOS source, that copy stays at 0 and the voter
       hides it. An operating point taken at D = 1 sets the copy to 1, so a 128 fC strike on another
       copy does not upset Q, while the same strike after writing 0 and then 1 through GATE does.
     - high
     - Each strike run and its unstruck twin write the opposite value and then the stored value through
       GATE before they settle.
     - tests/test_study_strike.py, test_strike_between_the_critical_charges_upsets_only_after_the_history,
       on the tiny latch, and study:defects_dlattmr for the TMR latch's study.
   * - T2
     - The planned hand check of Q_strike cannot pass
     - Node capacitance times the switching threshold gives 7 to 11 fC, while bisection gives 37 to
       64 fC, because the restoring transistor supplies charge during the strike.
     - medium
     - The charge scale is checked on a node with no restoring driver, within 10%, and driven nodes
       report the ratio. The plain latch's keeper sizing sets Q_strike and is stated.
     - tests/test_study_strike.py, test_undriven_critical_charge_equals_the_switching_charge, on the
       tiny latch's store, and the strength run of the plain latch, doc/study/shade33_dlat_1/strength.toml,
       which checks both storage nodes with their drivers cut and states Q_strike and the driven ratios
       (doc/study.rst, section 12). tests/test_study_bench.py repeats the search that sets Q_strike.
   * - T3
     - Study cost projected from the reference's defect counts
     - The planned TMR latch has 48 FETs and 23 internal nets, so 416 defects and not 216.
     - medium
     - Costs come from the library's own netlists, and make study and make study-mc carry their own
       budgets.
     - doc/study.rst, section 6, which gives the defect counts from the library's netlists and the
       measured CPU time of one test run. study:make_study stands for the budgets.
   * - T4
     - The PWL strike can vanish at a 1 us offset
     - A 128 fC strike at 1.01 us written with seven significant digits injected 8.6 fC at a 1 ns
       largest step and none at 5 ns.
     - medium
     - PWL times are written at full double precision, and every strike run measures its own charge
       and fails outside 2%.
     - tests/test_study_strike.py, test_simulated_strike_injects_the_charge and
       test_strike_at_seven_digits_fails. The plan's section 7.3 now states that seven digits leave a
       1 ps grid at 1 us and merge this harness's points from 10 us.
   * - T5
     - Literal HiPeR-style forms fail the strike rules
     - A second loop closed through Q latched the wrong value on 12 of 96 Q strikes at tt, and two
       independent keeper loops left a store flipped in 30 of 104 runs.
     - high
     - Two loops that restore each other, each written through its own transmission gate and GATE
       inverter, with one node of each feeding the C-element.
     - shade33:spec:sev_dlathiper at tt, ss and ff, and the HiPeR-style latch's drawn-cell rows.
   * - T6
     - The study's cost is set by the strike pulse
     - A 200-point PWL strike forces about 200 fine steps, so a 20 ns window was no cheaper than 100 ns.
     - medium
     - Fewer PWL breakpoints at the same charge, kept only where the verdicts equal the fine pulse's on
       a stated sample, and the mismatch repeat as batch tasks.
     - doc/study.rst, section 11, which compares the literal and the fast method on 340 strikes of the
       plain latch. study:make_study stands for the mismatch repeat.


4. Review of the register map, the constraint criteria and the hardened latches' work
=====================================================================================

One reviewer read the plan's sections 4 to 6 and the work items drafted from them, and probed them with
ngspice, Yosys, iverilog and OpenSTA on the extracted plain latch. The four findings of shade33 design
review of the plan, section 6, that concern the constraint criteria, their cost and the routed block's
registers are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A glitch limit on a redundant store breaks the sign-off's hold check
     - At tt with D rising h ns after GATE closes, the store peaks at 0.83 V (h = 0) and 0.39 V
       (h = +0.04 ns) while Q moves under 0.25% of VDD. A 10% limit on the store states a hold of
       +0.050 ns, and 30% short of it Q is not disturbed, so the sign-off's arcs item fails.
     - high
     - Setup and pulse width are judged by the pushout of Q's arrival and hold by the glitch on Q,
       each limit 10% (doc/characterisation.rst, section 3.3). No store is judged. The redundant stores
       of the hardened latches are to be judged by their settled value only, which the pending row
       review:store_capture keeps open until those latches are built.
     - tests/test_latch.py, test_hold_just_inside_and_just_past_the_glitch_limit, which judges Q;
       tests/test_accuracy.py, test_published_setup_and_hold_by_a_bench_of_their_own; the sign-off's
       arcs items of shade33_dlat_1 at tt, ss and ff.
   * - R2
     - The search cut was applied to the whole characterisation
     - Searches are 70% of a latch's time, so a 2.1 times faster search makes the whole run 1.58 times
       faster, not 2.1 times.
     - medium
     - Each latch is costed as 0.3 + 0.7/k of its time for a search speed-up k. The searches and the
       whole characterisation of the plain latch are timed apart, side by side with the method before
       (doc/characterisation.rst, section 3.6).
     - The side-by-side runs of doc/characterisation.rst, section 3.6, and the summary line of every
       characterisation, which gives the searches' CPU minutes apart.
   * - R3
     - A register with an asynchronous reset cannot be built from latches
     - Yosys stops on ``always @(posedge clk or negedge rst_n)`` with "dffs with async set or reset
       are not supported", because the flow legalises registers to the map file's cells only.
     - medium
     - block/platform/check_registers.tcl runs in the flow's synthesis before any mapping. It stops
       on every register with an asynchronous set, reset or load, names each register and says that
       the library has no resettable latch.
     - tests/test_platform.py, test_asynchronous_reset_stops_synthesis, which runs the flow's
       synthesis on tests/cases/registers/cleared.v and requires the message naming cleared/count.
   * - R4
     - The latch-pair register has a hold time at its clock pin
     - The master closes one inverter delay after the clock rises. Inputs changed on the rising edge
       gave 100 mismatches in 197 cycles in a gate-level run, and OpenSTA gave -0.03 ns of hold slack
       at ss with an input delay of 0.
     - medium
     - ``make register`` states the register's setup and hold at its clock pin at tt, ss and ff
       (doc/block.rst, section 3). island_ctrl.sdc sets a least input delay above the largest hold,
       and the gate-level testbench changes its inputs on the falling clock edge.
     - tests/test_register.py, which checks the hold at tt against a hand calculation from the
       Liberty tables, and ``make gatesim``, which compares the routed netlist with the RTL over 10,000
       clock cycles in ``make check``.


5. Review of the plain latch's study
====================================

The study of the plain latch was compared defect by defect with an independent implementation of the
plan's section 7 on the same extracted netlist, and the harness was probed for ngspice stalls, by a
random draw of code mutants and on a 48-FET TMR stand-in schematic. The five findings of shade33 design
review of the plan, section 7, that the study harness repair answers are listed in the table below.
Finding P5, the physical fault model, belongs to the full study, for which study:make_study stands.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A test verdict hangs on the time of one D edge
     - With stack_p bridged to GATE or to VSS the held 1 settles at 1.59 V, just above the forward
       inverter's threshold. D leaving 0.3 ns after GATE falls let both bridges escape, and 0.4 ns
       detected them.
     - high
     - The test holds each value after a write while GATE is high and after a write as GATE opens, and
       D comes back to the stored value from 1.0 to 1.5 ns after GATE falls in every hold
       (doc/study.rst, section 2). ``--sensitivity`` moves every hold-phase D edge and names the
       marginal defects.
     - tests/test_study.py, test_extracted_plain_latch_loses_a_held_one_with_stack_p_pulled_low; the
       renewed tables of the plain latch and the +0.2 ns pass of doc/study.rst, section 14.
   * - P2
     - The fast strike method stalls ngspice
     - Positive strikes that drive a store more than 1.1 V above VDD stopped with a least step of
       6.25e-20 s, and on the TMR stand-in the repeat's options stalled as well.
     - high
     - The fast method and its repeat run with trtol=7 and reltol=1e-3, the repeat with the 200-point
       pulse and a 1 ns largest step. A strike that stalls twice still fails the run.
     - ``python -m shade.study options``, whose runs on the plain latch and the stand-in are
       committed and given in doc/study.rst, section 11.2; tests/test_study_options.py;
       tests/test_study_paths.py, test_repeat_that_stalls_again_fails.
   * - P3
     - The injected-charge check fails on valid strikes
     - stack_n and stack_p, tied by 1 Ohm to GATE or D, measured 3.4 to 5.9% above Q_strike at some
       strike starts, with unchanged verdicts.
     - medium
     - The cause was ngspice's PWL current source, which drops its later breakpoints once a time step
       ends just short of one, so the circuit took the extra charge as well. The strike is now a
       voltage PWL through a 1 A/V transconductance, and the 2% limit stays (doc/study.rst, section 7).
     - tests/test_study_strike.py, test_strike_on_a_net_bridged_to_a_port_injects_the_charge, which
       failed with 119.062 fC against 112.402 fC before the change; the options runs of doc/study.rst,
       section 11.2, at ten strike starts.
   * - P4
     - Paths of the harness that no test runs
     - Eight of 24 random mutants of shade/study lived, and ``strike --only`` dropped its option.
     - medium
     - Each path has a test, ``strike --only`` studies the named defects and the defect-free cell, and
       an option that an action does not read stops the command.
     - tests/test_study_paths.py, one test a behaviour, and tests/test_study_options.py.
   * - P6
     - The production test rejects a run whose operating point came from ngspice's transient-op fallback
     - On the TMR stand-in, 1 Ohm bridges from each copy's stack_p to the voter's nets vote_n and
       vote_nc fail gmin and source stepping, and the runner stopped the study on those 6 of 417 runs.
     - medium
     - A run is accepted when the stepping warnings are its only failure lines and ngspice says that the
       transient op finished. A run without its measurements still fails (doc/study.rst, section 2).
     - tests/test_study.py, test_bridge_between_nets_held_by_off_devices_is_tested on
       bridge:stack_p_a:vote_n of tests/cases/study/tmr_standin.cdl, and the log cases beside it.


6. Review of the register map repair
====================================

shade33 design review of the plan, section 10, followed a held-out design on which ABC aborted under
hierarchical synthesis. Its finding on the register map is answered by the repair and listed in the
table below. Findings E3 and E5 belong to the datasheets and E2 and E4 to the mismatch repeat.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A clock inverter left to ABC is shared by every master of a clock net
     - One inverter driving 35 GATE pins closes the masters 0.62 to 1.23 ns after the clock rises at
       tt while the slaves open at the edge, so a path from one register to the next loses hold, and
       the gate-level simulation's fixed specify delays cannot see it.
     - high
     - Each register keeps its own inverter, out of ABC's boxes (UNSET_ABC9_BOX_CELLS), so ABC
       neither merges it nor aborts on it. The hold of every latch, masters and slaves included, is
       taken from OpenSTA on the routed block at both corners, and ``make block-timing`` fails on a
       negative hold slack or on a latch without a hold path (doc/block.rst, sections 2.1 and 3.3).
     - droop_monitor through the flow in CI with hierarchical synthesis, checked by
       ``python -m shade.block.synthesis`` and ``python -m shade.block.hold``, with 9 clean ABC runs
       and a worst hold slack of 0.0950 ns over its 42 latches in the run of ``make check`` at
       commit 84624cc (doc/block.rst, section 7.1); tests/test_synthesis.py, test_copied_abort_fails;
       tests/test_hold.py.


7. Register timing against transistors
======================================

The finding below came from simulating the register with library cells driving its pins.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 7 25 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - One capacitance each for D and GATE
     - OpenSTA accepted register holds up to 53 ps early with buf_1 driving D.
     - high
     - Least capacitance to the midpoint on early paths, and constraint tables from 0.02 ns.
     - Bench register_dlat, row register_sta.
