# shade33

## 1. Library

shade33 is a thick-oxide 3.3 V standard-cell library for the IHP SG13G2 kit. Every transistor is an
sg13_hv_nmos or an sg13_hv_pmos. Every layout is drawn by a klayout.db generator that reads the kit's
table of rule values and places no PCell. The library serves 3.3 V control islands, and it exists for
the study of production defects in hardened latches.

The first release holds five cells. They are an inverter, a two-input NAND, a plain D latch as the
unhardened reference, a TMR latch and a HiPeR-style latch. The buffer, tie, fill and tap cells that the
routed block needs are built alongside them.

## 2. Operation

The commands run from the repository root. They are listed in the table below.

| Command             | Result                                                                                  |
|---------------------|-----------------------------------------------------------------------------------------|
| `make`              | Makes the venv .venv, then builds every view from source into build/: the GDS, the LEF, the extracted netlists, the Liberty files of the three corners and the Verilog models. |
| `make check`        | Runs `make` and `make block`, then the unit tests, `make block-timing`, `make gatesim` and `make register`, then `signoff run signoff/shade33.toml` whole, and fails when any of them fails. |
| `make lib`          | Extracts the cells with `signoff extract` and characterises them with ngspice into build/lib. |
| `make verilog`      | Writes build/verilog/shade33.v from the typical Liberty.                                 |
| `make views-update` | Copies the built LEF, Liberty and Verilog to lef/, lib/ and verilog/, the committed views. |
| `make block`        | Builds the routed blocks island_ctrl and droop_monitor through OpenROAD-flow-scripts on the project's platform into build/block/NAME, with 6_final.odb, 6_final.gds and 6_final.v. `make block-island_ctrl` builds one. |
| `make block-timing` | For each block last built, checks every ABC run of its synthesis log, prints the setup margin at the slow and fast corners with the time that its latches may still borrow, its least period at the slow corner, the hold slack of every latch at both corners and its clock tree, and fails on an ABC failure, a negative margin or a negative hold slack. |
| `make gatesim`      | Simulates each last built block's routed netlist against its RTL in Icarus Verilog with the library's Verilog models over 10,000 clock cycles of random inputs, and fails on any mismatch. |
| `make register`     | Gives the setup and hold of the latch-pair register at its clock pin at tt, ss and ff, timed by OpenSTA on the built Liberty files. |
| `python -m shade.block.register_bench --corner CORNER --jobs N` | Bisects the setup and hold of the register and the latch on the extracted cells, with buf_1 drivers or ideal edges at their pins, against OpenSTA on the committed Liberty, and writes the table into build/register_bench. Sign-off runs it at every corner as the bench register_dlat. |
| `make study-tiny`   | Runs the production test of every defect of the hand-worked tiny latch and compares it with the hand results. The strike results of the tiny latch are compared by the unit tests. |
| `python -m shade.characterise --full-deck CELL` | Characterises the cell with every step of the latch constraint searches on the full deck, for a comparison with the usual searches that begin on a cheap deck. |
| `python -m shade.study test NETLIST` | Runs the production test of every defect of a latch netlist and writes its defect table and summary into build/study. |
| `python -m shade.study test NETLIST --sensitivity 0.2` | Runs the test again with every D edge of the hold phase 0.2 ns later and names the defects whose verdict changes. |
| `python -m shade.study strike NETLIST --charge FC` | Runs the production test, then strikes the defect-free cell and every escaped defect, and writes SEV, PTVF and SEV_eff with their table into build/study. |
| `python -m shade.study critical NETLIST --net NET --polarity P --stored S` | Finds the critical charge of one fault by bisection. |
| `python -m shade.study compare NETLIST --charge FC` | Runs the literal and the fast strike methods side by side and reports their CPU time a verdict and every verdict that differs. |
| `python -m shade.study options NETLIST --charge FC --offsets 10` | Runs the strike option sets, before and now, on every strike at several strike starts and on the storage searches, and reports each set's stalls, differing verdicts and CPU time a verdict. |
| `python -m shade.study strength NETLIST --storage NET --storage NET` | Finds the critical charge of each storage node in both stored values, driven and with its drivers cut, and writes Q_strike with the charge-scale check into strength.toml. |
| `signoff sim signoff/shade33.toml seu_dlat` | Runs the plain latch's strike bench at tt, ss and ff on the extracted netlist. The bench defects_dlat runs the same way at tt and leaves the tables that doc/study/shade33_dlat_1 holds in its run folder. |

The venv is made with the machine's python3 and is rebuilt only when pyproject.toml changes. `make test`
runs the unit tests alone. Some of them read build/extracted, lib/ and verilog/, so they follow `make`.
`make lef-update` copies the LEF alone. `make clean` removes build/. The characteriser runs as many
ngspice processes as the machine has cores, each with one thread; `make lib JOBS=2` sets fewer. It prints a
progress line as each cell and corner finishes, and the study commands print one as each tenth of a stage's
tasks finishes. CI runs
.ci/run, which installs every package it uses and then runs `make check`.

doc/characterisation.rst describes the benches, the tables and the limits of the Liberty files.
doc/block.rst describes the routed blocks, their platform and their results. doc/study.rst describes the
defect set, the production test, the strike bench and the figures DC, SEV, PTVF and SEV_eff of the
latches, and the hand-worked tiny latch that checks them.

## 3. Sign-off

The installed `signoff` command is the project's sign-off. The project needs it, but it is not part of
this repository. signoff/shade33.toml configures it for a cell library on the ihp-sg13g2 kit, and each
run writes its reports to build/signoff/shade33.

The verdict is the last line of the run, as given in the table below.

| Last line    | Exit code | Meaning                                            |
|--------------|-----------|----------------------------------------------------|
| SIGNOFF PASS | 0         | Every check passed. Only this run is signed off.   |
| SIGNOFF OPEN | 0         | Every failure of the run is listed in signoff/pending. |
| SIGNOFF FAIL | 1         | The run failed, and `make check` fails with it.    |

signoff/pending is the one list of unmet figures. It also lists every cell, bench row and fault of the
plan that is not built yet, so it is empty only when all of them are built. `make check` prints it
before sign-off starts.

## 4. Repository

The folders of the repository are listed in the table below.

| Folder               | Holds                                                                            |
|----------------------|----------------------------------------------------------------------------------|
| shade/               | The Python package: rules, template, generators, LEF, Verilog and the Liberty reader, with the packages characterise (the characteriser and its Liberty writer), block (the routed blocks' checks and timing) and study. |
| slice/               | The slice template, template.toml.                                               |
| cells/               | The CDL schematics, one a cell.                                                  |
| lef/, lib/, verilog/ | The committed views: the LEF, the Liberty file of each corner and the Verilog models. |
| block/               | RTL, constraints and flow configuration of each routed block, and the platform.  |
| signoff/             | shade33.toml, the copy of the locked limits, and pending.                        |
| doc/                 | slice.rst, characterisation.rst, block.rst, study.rst, design_review.rst, and later the datasheets. |
| tests/               | Unit tests, with their own inputs in cases/, files from elsewhere in fixtures/ and deliberate test bugs in faults/. |
| build/               | Every generated view and report. It is never committed.                          |

## 5. Machine

The project uses the tools installed on the machine, which are listed in the table below. CI installs
none of them but Tcl. It installs only Debian's make, patch, rsync, git, time and tcl, where they are missing.

| Tool                   | Used for                                                     |
|------------------------|--------------------------------------------------------------|
| ngspice                | Characterisation and the study benches, with the kit's models. |
| Icarus Verilog         | Unit tests that compile and simulate the Verilog models, and the routed block's gate-level simulation. |
| OpenSTA (sta)          | The register's setup and hold at its clock pin, and the register bench's comparison. |
| Tcl (tclsh)            | The platform's reading of the clock period from a design's SDC. |
| KLayout                | Layout checks in sign-off. The generators use its Python module from PyPI. |
| Magic                  | Extraction of the cell layouts.                              |
| netgen                 | Comparison of layout against the CDL schematics.             |
| Yosys                  | Synthesis of the routed block.                               |
| OpenROAD               | Placement and routing of the routed block.                   |
| OpenROAD-flow-scripts  | The flow that drives Yosys and OpenROAD for the routed block. |

PDK_ROOT must name the folder that holds the ihp-sg13g2 kit, and FLOW_HOME the flow folder of
OpenROAD-flow-scripts (by default /opt/orfs/flow). The generators read the rule table
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json where it lies.
Python 3.11 with klayout, numpy and pytest from PyPI runs in the venv that `make` creates.
