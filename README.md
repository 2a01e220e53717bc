# metherm

metherm characterises ASAP7 sequential cells in ngspice and writes Liberty at the supply and junction temperature that a programme asks for. The kit ships its libraries at three corners only, and derating one of them assumes that delay rises with heat. In FinFETs at low supply it falls (temperature inversion), so a derated library can sign off the wrong corner. Every number in a metherm library comes from our own ngspice runs on the kit's post-layout cell netlists with the BSIM-CMG models.

```
make          # set up .venv, characterise the CI sample, run the own checks and write its Liberty
make check    # the tests, the same build, and signoff on both configurations
```

Both commands set everything up on a fresh machine that has the tools below. `.ci/run` installs what else it needs and runs `make check`.

## Tools

| tool | use |
|---|---|
| ngspice with OSDI | every simulation; one thread a session (`set num_threads=1`) |
| `signoff` | the project's sign-off, installed on the machine; `signoff run signoff/metherm.toml` judges the three cells at tt_0p70v_25c and `signoff run signoff/metherm-box.toml` DHLx1 at tt_0p55v_m40c with the planted fault, and only a last line of SIGNOFF PASS is signed off |
| OpenSTA (`sta`), Yosys | read by signoff; later the chains and the mapping test |
| Python 3.11 | metherm itself, with the packages of requirements.txt in .venv |

The kit is found through `$PDK_ROOT/asap7` (netlist, models, bsimcmg.osdi) and `$FLOW_HOME/platforms/asap7` (LEF and the Liberty header).

## Flow

Each stage reads the files of the stage before it.

| stage | command | writes |
|---|---|---|
| kit | `bin/metherm kit` | build/kit: each cell cut from the kit netlist with its PM_ subcircuits, MOS lines renamed to N and W= dropped for OSDI; cells.json with ports and LEF area; header.json from the kit's SEQ RVT TT Liberty header |
| probe | `bin/metherm probe` | nothing; prints each cell's output swing with the clock held at each level, and fails for a cell whose description disagrees (characterise runs the same probe first) |
| characterise | `bin/metherm characterise` | build/tables/CELL/COND.json, one ngspice session per cell and condition, cached in build/cache by a hash of the deck, the netlist, the models, the measurement code and the cell's grid |
| check | `bin/metherm check` | build/checks/COND/CELL.json with the verdict of the own checks (below), build/checks/COND/report.md, and build/grid/CELL.json for a table that had to grow |
| liberty | `bin/metherm liberty` | build/lib/COND/CELL.lib, one whole library per cell that passed its checks on the tables now built |
| merge | `bin/metherm merge` | build/lib/COND/metherm_COND.lib, which signoff reads |

Cells are described in cells.toml as the kit spells them: inputs, the output with its function, the ff or latch group, and the arcs. The ff and latch groups and the functions are written to Liberty as given, and the stimulus of every deck follows from the same entries. Conditions are named like tt_0p70v_25c (tt_0p55v_m40c for minus 40 C). A temperature outside -40 to 125 C is written with a comment that the tables are a model extrapolation.

Units, thresholds, slew derate, default_max_transition and the table templates are read from the kit header with liberty-parser and written back unchanged; a test parses the written header and compares it field by field. No table or cell value is read from a shipped Liberty file.

## Measurement

All points of one cell and condition run in one ngspice session in pipe mode. The session loads decks/cell.sp (the cell, its supplies, one PWL source per input and a load capacitor) once, and each trial is a control block rendered from a template in decks/, which alters the sources and the load, runs one transient, and prints its measures. Inputs are straight ramps whose 10 to 90 % time is the index slew, so no normalized_driver_waveform is written. The session saves only the vectors its measures read and destroys each plot after its point.

No transient depends on the DC operating point with full supplies, which does not converge at -40 C (DHLx1 and DFFHQNx1) nor for DLLx1 at ss_0p63v_100c. Every transient starts with all sources at 0 V. The supply, and every input that starts high, ramps to VDD in 20 ps, and the first edge comes 40 ps later (both scaled with the condition's pace, the square of 0.70 V over VDD, times 1.6 at ss and 0.8 at ff). The priming sequence then stores the state: a clock pulse for a flop, and for a latch a close of the enable that has been open since power-up. Where the output swings after power-up, the event waits 25 ps a femtofarad of load for it. The state reached this way is that of a cell that has just switched. A cell that has sat for 100 ns, which is what the DC operating point gives, differs in stack nodes between transistors that are off. DHLx1 D-Q rise at 5 ps and 0.72 fF is 21.89 ps at the event, and 22.26 ps after 20 ns of idling, against 22.35 ps from the DC operating point. Waiting that long before every event would cost about ten times as much, so the characteriser does not.

Before any trial, the cell probe holds the clock low in one transient and high in another while data rises and falls. The swing is the smaller of the output's moves over data's high phase and over its low phase, as a share of VDD. A latch must follow data by at least 90 % at its enable level and by less than 10 % at the other, and a flop by less than 10 % at both. A cell that disagrees is refused with both swings printed, and nothing of it is characterised.

| template | trial | figures |
|---|---|---|
| delay.ctl | a clock or data edge at each slew and load index | cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power |
| probe.ctl | data rising and falling with the clock held at one level | the output's swing |
| constraint.ctl | a data edge at a separation from the closing clock edge | setup and hold by bisection |
| pulse.ctl | one clock pulse of a given width, with data at the level that the pulse must store | min_pulse_width by bisection |
| energy.ctl | an input edge that leaves the output alone | passive rise_power and fall_power per state |
| capacitance.ctl | an input edge at 20 ps in every state, over 40 ps, or until the output has settled where it follows the pin (a transparent latch's D, a flop's CLK) | rise_capacitance, fall_capacitance (largest over states) |
| leakage.ctl | each state, held 200 ns | leakage_power per state, cell_leakage_power (mean) |

Internal energy is the supply's energy over the window, less the cell's mean leakage over the window and, for a rising output, the load's energy. The load's charge is its current integrated over the same time points as the supply's, not C times V(final). At a 46 fF load the internal energy is about 0.57 fJ of 23 fJ drawn, and the supply integral at the trial's step limit (a fiftieth of the window, 34 ps there) is 0.15 % short, so C times V(final) left 0.035 fJ of integration error in the difference. The two integrals share that error, so their difference does not carry it.

Setup and hold are found by bisection on the separation between the 50 % points of the data and clock edges. A table starts from a bracket of -100 to +200 ps, and every later point from its neighbour's value plus and minus 5 ps. A bracket that does not hold is widened by doubling, at most four times. Bisection stops when the bracket is under 0.5 ps, or after ten steps plus one for each widening, and the passing end is written. The reference (relaxed) delay of each point is taken with the data edge 1 ns from the clock edge.

| arc | a separation passes when |
|---|---|
| flop setup and hold | QN settles within 10 % of VDD of the captured value, and CLK-QN is at most 10 % above relaxed |
| latch setup (closing edge) | Q settles to the new value, and D-Q from the D edge is at most 10 % above relaxed |
| latch hold (closing edge) | Q stays within 10 % of VDD of its stored value over the whole window, and ends there |
| min_pulse_width (clock pulse) | the output holds the value that the pulse stores, within 10 % of VDD, over the second half of the settling time after the pulse, and ends there |

min_pulse_width is written on CLK for both pulses of the flop (rise_constraint for a high pulse, fall_constraint for a low one) and for the enable pulse of each latch, in the kit's mpw_constraint_template with when D and when !D. A pulse out of a latch's enable stores nothing, so no width of it fails (design review U4). The cell first holds the other data value, data then moves, and the pulse must store it. For the flop's low pulse, an active edge that stores the old value again comes first. The width runs between the pulse's 50 % points. A pulse narrower than its own ramps is a runt, whose two ramps meet where they cross, so at a 320 ps slew the flop's 92 ps high pulse peaks at 62 % of VDD. The search starts from 0.5 to 200 ps and each later slew from its neighbour's value plus and minus 5 ps, as for setup and hold, and a width below 0.5 ps is never tried.

A trial that fails is never given a default. A missing or non-finite measure, a bracket that does not hold, or an ngspice error stops the cell and condition, prints the deck and the command log, and the run exits non-zero. BSIM-CMG through OSDI now and then collapses ngspice's time step on a slow ramp, and at -40 C also while the supply comes up. Such a transient is run again with the other truncation setting, then with a quarter of the step limit, then with the supply ramp twice and half as long (the inputs that start high with it), and the count of retries is printed.

## Own checks

signoff runs its own ngspice against our delay and slew tables, but compares constraints, capacitance, leakage and energy only roughly. `bin/metherm check` holds the rest to the specification's bounds with direct runs, after characterisation and before any Liberty is written. Each cell and condition gets a bench session of its own, and the worst point decides.

| check | points | bound |
|---|---|---|
| unseen points of delay, slew and internal-power tables | diagonal midpoints, and the last interval of each axis at the first interval of the other (8 per 7x7 table); every interval midpoint of a 7x1 passive table; with `--every`, every interval in both axes | delay and slew 5 % or 2 ps, energy 5 % or 0.5 fJ |
| unseen points of setup and hold tables | the diagonal midpoint at 60/60 ps, and the last interval of each axis at 7.5 ps in the other (with `--every`, every interval in both axes), each searched from the interpolated value plus and minus 5 ps | 2 ps |
| unseen points of pulse-width tables | the middle of the middle interval (60 ps) and of the last (240 ps); with `--every`, every interval | 2 ps |
| constraints at the grid | four corners and the centre of every setup and hold table, both ends and the centre of every pulse-width table | the written value passes 2 ps above and fails 2 ps below |
| internal energy against a second simulation | three entries of each internal-power table, those above 0.4 fJ in magnitude first | 5 % with a 0.02 fJ floor at entries above 0.4 fJ, else 5 % or 0.5 fJ |

An unseen point is compared with the table's bilinear interpolation on its own index values, as OpenSTA reads it. The second simulation (decks/second_energy.sp) runs alone in batch mode, from the same ramped start as the bench, with a step limit a tenth of the bench's or 2 ps, whichever is larger. It integrates the supply charge over a window 2 ns longer than the bench's (scaled with the condition's pace), takes the state's own quiescent current at the end of that window in place of the cell's mean leakage, and takes C times VDD times V(final) off a rising output. It also requires the output to make the edge that the table names. The 0.02 fJ floor is there because most flop energies lie below 0.5 fJ, where 5 % or 0.5 fJ would pass a halved table or one with rise and fall swapped. A table whose entries all lie below 0.4 fJ is still held to 0.5 fJ, so a halved one passes. 16 of the 40 internal-power tables of the three cells at tt_0p70v_25c are of that kind, and tests/test_checks.py keeps the case as a listed miss (xfail).

A table that misses at an unseen point gains the point's slew and load as index values on the grid of its arc (build/grid/CELL.json, shared by every condition of the cell). The kit's points stay, only the new entries are simulated, and the checks run again. After two such rounds a cell that still misses, or that misses the plus-and-minus 2 ps runs or the second simulation, is left out. `bin/metherm liberty` then writes no file for it, and `bin/metherm check` fails until signoff/pending lists it as `metherm:liberty:CELL/CONDITION/present` with its measured error. An accuracy check never stands on that list as a row of its own. `bin/metherm pending`, which prints the list at the end of `make check`, fails when a row names one (signoff's arcs or reference, unseen points, held-out conditions, whole paths, kit median). The one exception is a row of signoff's own arcs or reference check whose reason starts with `tool:`, where signoff itself cannot run the check and an own check stands in and fails CI when missed.

signoff's arcs check cannot run at tt_0p55v_m40c. Its decks start from the DC operating point with the full supply, which does not converge for DHLx1 at -40 C, the failure that made our own sessions ramp the supply. The arcs item of signoff/metherm-box.toml therefore stands in signoff/pending as a `tool:` row, so that configuration ends in SIGNOFF OPEN, not PASS. The own checks at tt_0p55v_m40c stand in for it, together with a deck written apart from the bench for D-Q rise and fall and CLK-Q rise of DHLx1 at 20 ps and 5.76 fF (tests/test_startup.py, 5 % or 2 ps). In a copy of signoff's first arcs deck for DHLx1 there, a shunt of 1e13 ohm from every node to ground (ngspice's rshunt) let the operating point converge, and 1e14 ohm did not. Such a shunt draws 0.055 pA a node at 0.55 V, where the cell leaks about 26 pA in all, and it moves the stack nodes whose state shifts the latch's delays (design review U5), so it was not configured.

## Cells

| cell | class | arcs |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R | flop, rising CLK | CLK-QN rising_edge; D setup_rising, hold_rising; CLK min_pulse_width high and low, when D and !D |
| DHLx1_ASAP7_75t_R | latch, transparent while CLK is high | D-Q combinational; CLK-Q rising_edge; D setup_falling, hold_falling; CLK min_pulse_width high, when D and !D |
| DLLx1_ASAP7_75t_R | latch, transparent while CLK is low | D-Q combinational; CLK-Q falling_edge; D setup_rising, hold_rising; CLK min_pulse_width low, when D and !D |

Everything else of the specification that is not built yet stands in signoff/pending, which CI prints.

## Results

The figures below come from the runs of 2026-12-20 of the code in this commit, with up to eight sessions side by side on an 8-core machine, followed by `make signoff`. The CI sample is the three cells at tt_0p70v_25c (kit TT models, 0.70 V, 25 C) and DHLx1 at tt_0p55v_m40c.

| cell | condition | transients | constraint trials (a point) | pulse trials (a point) | retried | ngspice core-s | peak memory | Liberty file |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 2229 | 1764 (9.0) | 243 (8.7) | 1 | 564 | 30 MB | 14,750 bytes |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | 2050 | 1656 (8.4) | 122 (8.7) | 2 | 191 | 27 MB | 16,617 bytes |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | 2017 | 1623 (8.3) | 122 (8.7) | 3 | 228 | 26 MB | 16,537 bytes |
| DHLx1_ASAP7_75t_R | tt_0p55v_m40c | 2275 | 1867 (9.5) | 136 (9.7) | 83 | 242 | 29 MB | 16,658 bytes |

The own checks took 252, 198, 198 and 214 transients for the unseen points, 85, 62, 62 and 63 for the plus-and-minus 2 ps runs, and 48, 36, 36 and 36 second simulations, with 162, 49, 56 and 78 ngspice core-seconds, in the order of the table. Together the CI sample costs about 1,226 core-seconds of characterisation and 345 of checks, about 13 minutes on two cores before the tests and signoff.

At tt_0p70v_25c signoff ended in SIGNOFF PASS (86 of 86 arcs items). At tt_0p55v_m40c it ended in SIGNOFF OPEN: the liberty, logic, rebuilt and fault checks passed, the planted fault was caught in 10 s, and its arcs check could not run (see Own checks).

| figure | tt_0p70v_25c | tt_0p55v_m40c |
|---|---|---|
| worst delay item against signoff's ngspice | 2.22 % (0.66 ps), DHLx1 D-Q rise | not run by signoff |
| worst slew item against signoff's ngspice | 0.74 % (0.14 ps), DLLx1 D-Q fall between grid points | not run by signoff |
| median delay and slew error against the kit's tables | 3.59 % (bound 25 %, plain netlists) | the kit ships no table there |
| median constraint difference from the kit's tables | 15.8 %, not judged by signoff (the kit's Liberty does not state its constraint criterion) | |
| unseen delay and slew, worst | 0.93 ps (1.01 %, bound 4.6 ps), DFFHQNx1 CLK-QN cell_fall at 240 ps and 1.08 fF | 1.00 ps (0.94 %, bound 5.3 ps), D-Q cell_rise at 240 ps and 1.08 fF |
| unseen setup, hold and pulse width, worst | 1.25 ps (bound 2 ps), min_pulse_width at 240 ps of each cell | 1.88 ps (bound 2 ps), hold_falling rise_constraint at 7.5/240 ps |
| unseen internal energy, worst | 0.0033 fJ (0.63 %), DLLx1 D-Q rise_power at 240 ps and 1.08 fF | 0.0013 fJ (0.62 %), CLK passive rise_power at 60 ps |
| constraints at plus and minus 2 ps | all 84 points pass above and fail below | all 26 points |
| internal energy against the second simulation, worst | 1.35 % (0.0068 fJ, bound 0.025 fJ), DFFHQNx1 D fall_power when !CLK & !QN at 5 ps | 0.72 % (0.0029 fJ, bound 0.020 fJ), D-Q fall_power at 5 ps and 1.44 fF |

The own checks are in reports/own_checks_tt_0p70v_25c.md and reports/own_checks_tt_0p55v_m40c.md (`make report`). No table missed, so no index point was added. `taskset -c 0,1 bash .ci/run` on a fresh clone took 1131 s.

Four cell and condition runs beyond the CI sample, each in a build folder of its own (a grid grown at one condition is every condition's), all passed their own checks:

| cell | condition | transients (of them grown) | retried | ngspice core-s | checks (transients, core-s) | worst unseen constraint |
|---|---|---|---|---|---|---|
| DHLx1_ASAP7_75t_R | tt_0p70v_m40c | 2067 | 7 | 209 | 296, 56 | 1.25 ps, min_pulse_width at 240 ps |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | 2062 | 0 | 228 | 296, 74 | 1.56 ps, min_pulse_width at 240 ps |
| DLLx1_ASAP7_75t_R | ss_0p50v_m40c | 3587 | 760 | 561 | 351, 113 | 1.88 ps, hold_rising fall_constraint at 240/7.5 ps |
| DFFHQNx1_ASAP7_75t_R | ss_0p50v_m40c | 3511 (437) | 691 | 1044 | 702, 491 | 1.88 ps, setup_rising rise_constraint at 30/60 ps |

At ss_0p50v_m40c both cells missed at unseen points of setup_rising and min_pulse_width tables in their first round of checks. The added index values (7.5 and 240 ps in setup_rising, 60 and 240 ps in min_pulse_width) were then simulated and the second round passed. For DLLx1 the miss sizes of that first round were not kept, because the round stopped on a fault of the growth path (the probe's swings did not survive the tables' JSON), which is now fixed and tested. At that corner about a fifth of the transients were run again, for a step that collapsed while the supply came up (all 760 of DLLx1's, and 70 of 71 in DFFHQNx1's growth session, the only DFFHQNx1 log kept).

| pin capacitance, fF (rise, fall) | DFFHQNx1 | DHLx1 | DLLx1 | DHLx1 at tt_0p55v_m40c |
|---|---|---|---|---|
| CLK | 0.4690, 0.4699 | 0.4680, 0.4680 | 0.4700, 0.4701 | 0.4406, 0.4398 |
| D | 0.5416, 0.5419 | 0.5343, 0.5342 | 0.5406, 0.5402 | 0.4768, 0.4764 |

The latches' D capacitance rose from 0.5036 (DHLx1) and 0.5071 fF (DLLx1), once the transparent states were run. signoff's charge over swing gives at most 0.5511 and 0.5572 fF and the kit 0.557 and 0.564 fF. signoff's decks start from the DC operating point, and the same transparent state of DHLx1 run from the DC operating point with the earlier code gave 0.552 fF, so the gap of about 3 % is the state of the stack nodes (design review U5). How the kit's figures were taken is not stated in its Liberty.

The cell probe (`bin/metherm probe`, two transients a cell and condition) gave Q swings of 100.00 % with the enable level and 0.00 % with the other for both latches, and at most 0.01 % at either level for DFFHQNx1 (QN), at each of tt_0p70v_25c, tt_0p55v_m40c, tt_0p70v_m40c, ss_0p63v_100c and ss_0p50v_m40c. With DHLx1 given DLLx1's enable, it refuses DHLx1 at tt_0p55v_m40c with 0.00 % of VDD with CLK low, where the enable needs at least 90 %.

Against the run before, which started every transient from the DC operating point, the largest changes at tt_0p70v_25c are 0.76 ps in a delay (DLLx1 D-Q cell_rise at 80 ps and 0.72 fF, 36.69 to 35.93 ps), 0.22 ps in a slew, 0.012 fJ in an internal energy, 14 pW (9 %) in a leakage state, and 3.40 ps in a constraint. Five entries of DLLx1 setup_rising rise_constraint, at clock slews of 160 and 320 ps, moved by more than the 2 ps that the constraint checks hold (25.43 to 22.03 ps at 5/320 ps), and every other constraint entry moved by at most 1.84 ps. The cause is the state history of design review U5, and the five entries stand in signoff/pending. The pin capacitances changed as described above, and min_pulse_width is new.

## Repository

| path | holds |
|---|---|
| metherm/, bin/metherm | the characteriser and its command |
| decks/ | the session deck and the trial templates |
| cells.toml, conditions.toml | cell descriptions, condition grid and the CI sample |
| signoff/ | signoff configuration, the locked limits and the pending list |
| samples/tt_0p70v_25c/, samples/tt_0p55v_m40c/ | the per-cell Liberty of the CI sample, as built by `make samples` |
| reports/ | short reports of named runs, as written by `make report` |
| tests/ | pytest; tests/cases for inputs we write, tests/fixtures for files taken from elsewhere, tests/faults for planted bugs (each run by signoff as a [[fault]] of a configuration) |
| doc/design_review.rst | the review findings with the test or run that covers each |
