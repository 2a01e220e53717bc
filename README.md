# metherm

metherm characterises ASAP7 sequential cells in ngspice and writes Liberty at the supply and junction temperature that a programme asks for. The kit ships its libraries at three corners only, and derating one of them assumes that delay rises with heat. In FinFETs at low supply it falls (temperature inversion), so a derated library can sign off the wrong corner. Every number in a metherm library comes from our own ngspice runs on the kit's post-layout cell netlists with the BSIM-CMG models.

```
make          # set up .venv, characterise the CI sample, run the own checks and write its Liberty
make check    # the tests, the same build, and signoff on what was built
```

Both commands set everything up on a fresh machine that has the tools below. `.ci/run` installs what else it needs and runs `make check`.

## Tools

| tool | use |
|---|---|
| ngspice with OSDI | every simulation; one thread a session (`set num_threads=1`) |
| `signoff` | the project's sign-off, installed on the machine; `signoff run signoff/metherm.toml` judges the merged library, and only a last line of SIGNOFF PASS is signed off |
| OpenSTA (`sta`), Yosys | read by signoff; later the chains and the mapping test |
| Python 3.11 | metherm itself, with the packages of requirements.txt in .venv |

The kit is found through `$PDK_ROOT/asap7` (netlist, models, bsimcmg.osdi) and `$FLOW_HOME/platforms/asap7` (LEF and the Liberty header).

## Flow

Each stage reads the files of the stage before it.

| stage | command | writes |
|---|---|---|
| kit | `bin/metherm kit` | build/kit: each cell cut from the kit netlist with its PM_ subcircuits, MOS lines renamed to N and W= dropped for OSDI; cells.json with ports and LEF area; header.json from the kit's SEQ RVT TT Liberty header |
| characterise | `bin/metherm characterise` | build/tables/CELL/COND.json, one ngspice session per cell and condition, cached in build/cache by a hash of the deck, the netlist, the models, the measurement code and the cell's grid |
| check | `bin/metherm check` | build/checks/COND/CELL.json with the verdict of the own checks (below), build/checks/COND/report.md, and build/grid/CELL.json for a table that had to grow |
| liberty | `bin/metherm liberty` | build/lib/COND/CELL.lib, one whole library per cell that passed its checks on the tables now built |
| merge | `bin/metherm merge` | build/lib/COND/metherm_COND.lib, which signoff reads |

Cells are described in cells.toml as the kit spells them: inputs, the output with its function, the ff or latch group, and the arcs. The ff and latch groups and the functions are written to Liberty as given, and the stimulus of every deck follows from the same entries. Conditions are named like tt_0p70v_25c (tt_0p55v_m40c for minus 40 C). A temperature outside -40 to 125 C is written with a comment that the tables are a model extrapolation.

Units, thresholds, slew derate, default_max_transition and the table templates are read from the kit header with liberty-parser and written back unchanged; a test parses the written header and compares it field by field. No table or cell value is read from a shipped Liberty file.

## Measurement

All points of one cell and condition run in one ngspice session in pipe mode. The session loads decks/cell.sp (the cell, its supplies, one PWL source per input and a load capacitor) once, and each trial is a control block rendered from a template in decks/, which alters the sources and the load, runs one transient, and prints its measures. Inputs are straight ramps whose 10 to 90 % time is the index slew, so no normalized_driver_waveform is written. The session saves only the vectors its measures read and destroys each plot after its point.

| template | trial | figures |
|---|---|---|
| delay.ctl | a clock or data edge at each slew and load index | cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power |
| constraint.ctl | a data edge at a separation from the closing clock edge | setup and hold by bisection |
| energy.ctl | an input edge that leaves the output alone | passive rise_power and fall_power per state |
| capacitance.ctl | an input edge at 20 ps in each state that leaves the output alone | rise_capacitance, fall_capacitance (largest over states) |
| leakage.ctl | each state, held 200 ns | leakage_power per state, cell_leakage_power (mean) |

Internal energy is the supply's energy over the window, less the cell's mean leakage over the window and, for a rising output, the load's energy. The load's charge is its current integrated over the same time points as the supply's, not C times V(final). At a 46 fF load the internal energy is about 0.57 fJ of 23 fJ drawn, and the supply integral at the trial's step limit (a fiftieth of the window, 34 ps there) is 0.15 % short, so C times V(final) left 0.035 fJ of integration error in the difference. The two integrals share that error, so their difference does not carry it.

Setup and hold are found by bisection on the separation between the 50 % points of the data and clock edges. A table starts from a bracket of -100 to +200 ps, and every later point from its neighbour's value plus and minus 5 ps. A bracket that does not hold is widened by doubling, at most four times. Bisection stops when the bracket is under 0.5 ps, or after ten steps plus one for each widening, and the passing end is written. The reference (relaxed) delay of each point is taken with the data edge 1 ns from the clock edge.

| arc | a separation passes when |
|---|---|
| flop setup and hold | QN settles within 10 % of VDD of the captured value, and CLK-QN is at most 10 % above relaxed |
| latch setup (closing edge) | Q settles to the new value, and D-Q from the D edge is at most 10 % above relaxed |
| latch hold (closing edge) | Q stays within 10 % of VDD of its stored value over the whole window, and ends there |

A trial that fails is never given a default. A missing or non-finite measure, a bracket that does not hold, or an ngspice error stops the cell and condition, prints the deck and the command log, and the run exits non-zero. BSIM-CMG through OSDI now and then collapses ngspice's time step on a slow ramp; such a transient is run again with the other truncation setting and then with a quarter of the step limit, and the count of retries is printed.

## Own checks

signoff runs its own ngspice against our delay and slew tables, but compares constraints, capacitance, leakage and energy only roughly. `bin/metherm check` holds the rest to the specification's bounds with direct runs, after characterisation and before any Liberty is written. Each cell and condition gets a bench session of its own, and the worst point decides.

| check | points | bound |
|---|---|---|
| unseen points of delay, slew and internal-power tables | diagonal midpoints, and the last interval of each axis at the first interval of the other (8 per 7x7 table); every interval midpoint of a 7x1 passive table; with `--every`, every interval in both axes | delay and slew 5 % or 2 ps, energy 5 % or 0.5 fJ |
| unseen points of setup and hold tables | the diagonal midpoint at 60/60 ps, and the last interval of each axis at 7.5 ps in the other (with `--every`, every interval in both axes), each searched from the interpolated value plus and minus 5 ps | 2 ps |
| constraints at the grid | four corners and the centre of every setup and hold table | the written value passes 2 ps above and fails 2 ps below |
| internal energy against a second simulation | three entries of each internal-power table, those above 0.4 fJ in magnitude first | 5 % with a 0.02 fJ floor at entries above 0.4 fJ, else 5 % or 0.5 fJ |

An unseen point is compared with the table's bilinear interpolation on its own index values, as OpenSTA reads it. The second simulation (decks/second_energy.sp) runs alone in batch mode from a DC operating point, with a step limit a tenth of the bench's or 2 ps, whichever is larger. It integrates the supply charge over a window 2 ns longer than the bench's (scaled with the condition's pace), takes the state's own quiescent current at the end of that window in place of the cell's mean leakage, and takes C times VDD times V(final) off a rising output. It also requires the output to make the edge that the table names. The 0.02 fJ floor is there because most flop energies lie below 0.5 fJ, where 5 % or 0.5 fJ would pass a halved table or one with rise and fall swapped. A table whose entries all lie below 0.4 fJ is still held to 0.5 fJ, so a halved one passes. 16 of the 40 internal-power tables of the three cells at tt_0p70v_25c are of that kind, and tests/test_checks.py keeps the case as a listed miss (xfail).

A table that misses at an unseen point gains the point's slew and load as index values on the grid of its arc (build/grid/CELL.json, shared by every condition of the cell). The kit's points stay, only the new entries are simulated, and the checks run again. After two such rounds a cell that still misses, or that misses the plus-and-minus 2 ps runs or the second simulation, is left out. `bin/metherm liberty` then writes no file for it, and `bin/metherm check` fails until signoff/pending lists it as `metherm:liberty:CELL/CONDITION/present` with its measured error. An accuracy check never stands on that list as a row of its own. `bin/metherm pending`, which prints the list at the end of `make check`, fails when a row names one (signoff's arcs or reference, unseen points, held-out conditions, whole paths, kit median).

## Cells

| cell | class | arcs |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R | flop, rising CLK | CLK-QN rising_edge; D setup_rising, hold_rising |
| DHLx1_ASAP7_75t_R | latch, transparent while CLK is high | D-Q combinational; CLK-Q rising_edge; D setup_falling, hold_falling |
| DLLx1_ASAP7_75t_R | latch, transparent while CLK is low | D-Q combinational; CLK-Q falling_edge; D setup_rising, hold_rising |

Everything else of the specification that is not built yet stands in signoff/pending, which CI prints.

## Results

The figures below come from one run of `make` and `make signoff` on 2026-12-20 at tt_0p70v_25c (kit TT models, 0.70 V, 25 C), with the three sessions in parallel on an 8-core machine. signoff ended in SIGNOFF PASS.

| cell | transients | of which constraint trials | retried | ngspice core-s | peak memory | Liberty file |
|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 1982 | 1764 (9.0 a point) | 2 | 758 | 27 MB | 13,712 bytes |
| DHLx1_ASAP7_75t_R | 1921 | 1655 (8.4 a point) | 1 | 390 | 24 MB | 15,959 bytes |
| DLLx1_ASAP7_75t_R | 1887 | 1621 (8.3 a point) | 1 | 318 | 25 MB | 15,853 bytes |

| figure (signoff report.json) | value |
|---|---|
| worst delay item against signoff's ngspice | 1.25 % (0.78 ps), DLLx1 D-Q fall between grid points |
| worst slew item against signoff's ngspice | 0.81 % (0.15 ps), DLLx1 D-Q fall between grid points |
| median delay and slew error against the kit's TT tables | 3.71 % (bound 25 %, plain netlists) |
| median constraint difference from the kit's TT tables | 16.2 %, not judged by signoff (the kit's Liberty does not state its constraint criterion) |

The own checks of the same run are in reports/own_checks_tt_0p70v_25c.md (`make report` copies build/checks/tt_0p70v_25c/report.md there). No table missed, so no index point was added.

| own check | worst point | cost for the three cells |
|---|---|---|
| unseen delay and slew | 0.93 ps (1.01 %, bound 4.6 ps), DFFHQNx1 CLK-QN cell_rise at 240 ps and 1.08 fF | 536 transients for the unseen points of all kinds |
| unseen setup and hold | 0.94 ps (bound 2 ps), DHLx1 setup_falling rise_constraint at 240/7.5 ps and DFFHQNx1 setup_rising fall_constraint at 7.5/240 ps | (in the 536) |
| unseen internal energy | 0.0035 fJ (0.68 %, bound 0.5 fJ), DHLx1 D-Q rise_power at 240 ps and 1.08 fF | (in the 536) |
| constraints at plus and minus 2 ps | all 60 points pass above and fail below | 160 transients |
| internal energy against the second simulation | 1.32 % (0.0068 fJ, bound 0.026 fJ), DFFHQNx1 D fall_power when !CLK & !QN at 5 ps | 120 batch runs |

The checks took 315 ngspice core-seconds (DFFHQNx1 173, DHLx1 76, DLLx1 66).

The entries moved by the change to the load's energy were rise_power alone, by at most 0.037 fJ (DHLx1, 0.8998 to 0.9371 fJ). Delays, slews and constraints are the same to the last written digit as in the run before.

## Repository

| path | holds |
|---|---|
| metherm/, bin/metherm | the characteriser and its command |
| decks/ | the session deck and the trial templates |
| cells.toml, conditions.toml | cell descriptions, condition grid and the CI sample |
| signoff/ | signoff configuration, the locked limits and the pending list |
| samples/tt_0p70v_25c/ | the per-cell Liberty of the CI sample, as built by `make samples` |
| reports/ | short reports of named runs, as written by `make report` |
| tests/ | pytest; tests/cases for inputs we write, tests/fixtures for files taken from elsewhere, tests/faults for planted bugs |
| doc/design_review.rst | the review findings with the test or run that covers each |
