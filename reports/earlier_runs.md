# Earlier runs

These are the figures of the runs of 2026-12-21 and 2026-12-22, made on the code before the moved history, and of the runs of 2026-12-23 on 793343d, before the last-interval checks took the rows of largest stray (The CI sample with the moved history). Each section names its run, and the last one notes how the method of the runs of 2026-12-21 and 2026-12-22 differed from the current one.

The figures below come from the runs of 2026-12-21 of the change that gave constraints two histories (`make samples report` on its code with up to eight sessions side by side on an 8-core machine, then signoff on the libraries written). The CI sample is the four cells at tt_0p70v_25c (kit TT models, 0.70 V, 25 C) and DHLx1 at tt_0p55v_m40c.

## The CI sample, cell by cell

| cell | condition | transients (retried) | ngspice core-s | checks: transients, core-s | Liberty file |
|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 1331 (0) | 338 | 280, 136 | 12,744 bytes |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | 1417 (0) | 195 | 236, 73 | 15,146 bytes |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | 1216 (0) | 188 | 231, 73 | 14,571 bytes |
| SDFHx1_ASAP7_75t_R | tt_0p70v_25c | 5391 (9) | 1966 | 1472, 888 | 40,144 bytes |
| DHLx1_ASAP7_75t_R | tt_0p55v_m40c | 1580 (0) | 247 | 501, 92 | 15,162 bytes |
| total | | 10935 | 2934 | 2720, 1262 | |

The box's checks missed at the unseen point of hold_falling at 7.5/240 ps in their first round, so D/CLK/hold_falling/ gained 7.5 ps on its data axis and 240 ps on its clock axis. The 119 transients of the added entries are counted in both of its columns, and DHLx1 at tt_0p70v_25c, characterised after the box's checks, takes the grown grid too.

The run before (3f1af7b) took 8062 transients and 3671 core-s to characterise, and 1755 transients and 757 core-s to check. Trials that start from a stored state skip the power-up and the priming, so a constraint trial of SDFHx1 costs about 0.3 core-s against its old 0.4 to 0.6 even at the finer step, and nearly all the old retries, taken while the supply came up, are gone. The transients include one priming transient for each stored state, and the operating points are not transients. The core-seconds vary with the load on the machine, and the transient counts do not. The CI time on two cores is in the closing note of each change.

## Transients a constraint point

Relaxed runs, the run of each value in the other side states, the second history at the corners and, in a replayed table, at every point, and the walks above flat passing ends are all included.

| table kind | one history (runs of 2026-12-21 before this change) | two histories |
|---|---|---|
| flop setup and hold (DFFHQNx1) | 3.39 to 3.55 | 4.73 to 4.92 |
| latch hold (DHLx1, DLLx1) | 3.02 to 3.49 | 3.47 to 4.33 |
| latch setup (DHLx1, DLLx1) | 3.53 to 4.43 | 3.94 to 6.37 |
| DHLx1 at tt_0p55v_m40c, setup and hold | 3.37 to 5.10 | 4.57 to 7.47 |
| pulse width (7 points a table) | 6.00 to 8.00 | 7.57 to 10.86 |
| SDFHx1 setup and hold, two side states | 4.27 to 7.16 | 6.96 to 10.57 |
| SDFHx1 pulse width, four side states | 9.43 to 11.86 | 13.00 to 18.57 |

31 of the 42 tables differed between the histories at a corner by more than 0.5 ps, so every point of them was run in both; 13 of SDFHx1's 16 were among them. The budget of 4 a point is not met, and signoff/pending says so.

## Accuracy

At tt_0p70v_25c signoff ended in SIGNOFF PASS: liberty 16 of 16 (OpenSTA and Yosys read the merged library with SDFHx1's when conditions), logic 4 of 4, reference 1 of 1 and arcs 123 of 123 items, 41 of them SDFHx1's. At tt_0p55v_m40c it ended in SIGNOFF PASS too: liberty 7 of 7, logic, rebuilt, arcs 30 of 30 items, and the planted fault (caught in 24 s).

| figure | tt_0p70v_25c | tt_0p55v_m40c |
|---|---|---|
| worst delay item against signoff's ngspice | 2.21 % (0.66 ps), DHLx1 D-Q rise; SDFHx1 0.84 % (0.72 ps), CLK-QN rise between grid points, against the slowest side state | 1.54 % (1.17 ps), D-Q rise |
| worst slew item against signoff's ngspice | 0.74 % (0.14 ps), DLLx1 D-Q fall between grid points; SDFHx1 0.63 % (2.6 ps), CLK-QN rise at 160 ps and 46.08 fF | 0.81 % (0.36 ps), D-Q rise |
| leakage items against signoff's operating point (three states a cell) | within 0.7 %, for example DHLx1 !CLK & !D & !Q 133.9 against 134.6 pW and SDFHx1 CLK & D & !SE & !SI & QN 175.5 against 175.5 pW | CLK & !D & !Q 9.89 against 9.777 pW (1.2 %), !CLK & !D & Q 11.55 against 11.54 pW |
| median delay and slew error against the kit's tables | 3.74 % over 1176 entries (bound 25 %, plain netlists), SDFHx1 furthest at 4.34 % | the kit ships no table there |
| median constraint difference from the kit's tables | 16.0 %, not judged by signoff (the kit's Liberty does not state its constraint criterion) | |
| unseen delay and slew, worst | 0.96 ps (1.01 %, bound 4.76 ps), SDFHx1 CLK-QN cell_fall at 240 ps and 1.08 fF | 1.00 ps (0.94 %, bound 5.33 ps), D-Q cell_rise at 240 ps and 1.08 fF |
| unseen setup, hold and pulse width, worst (the larger of the two histories) | 1.5 ps (bound 2 ps), DFFHQNx1 min_pulse_width when D, low pulse, and DLLx1 min_pulse_width when D, both at 240 ps | 2.0 ps (bound 2 ps), min_pulse_width when D at 240 ps, in the second round |
| unseen internal energy, worst | 0.0041 fJ (0.43 %), SDFHx1 SE passive fall_power at 240 ps | 0.0013 fJ (0.39 %), CLK passive fall_power at 60 ps |
| constraints at plus and minus 2 ps | all 156 points (72 of SDFHx1, in every side state) pass 2 ps above in both histories and fail 2 ps below in the history that set them | all 26 points |
| internal energy against the second simulation, worst | 1.34 % (0.0064 fJ, bound 0.024 fJ), DFFHQNx1 D passive fall_power at 5 ps | 0.72 % (0.0029 fJ, bound 0.020 fJ), D-Q fall_power at 5 ps and 1.44 fF |
| the cases of the review against decks written apart (tests/test_apart.py) | SDFHx1 SI setup at 40/5, 80/10 and 70.92/7.40 ps: 22.16, 29.08 and 28.07 ps against 22.79, 29.83 and 28.77 ps; DLLx1 setup at 5/320 ps: 25.43 against 25.74 ps; DFFHQNx1 low pulse at 160, 320 and 240.38 ps: 63.52, 85.92 and 74.77 ps against 63.64, 85.98 and 76.06 ps | DHLx1 setup of a falling D at 160/320 ps: 63.72 against 62.79 ps |

## Leakage from the idle operating point

Against the samples of the run before, which took leakage from a 200 ns transient, 14 of the 58 leakage states of the CI sample moved by more than 10 %:

| condition | cell | state | before, pW | now, pW | change |
|---|---|---|---|---|---|
| tt_0p55v_m40c | DHLx1 | !CLK & !D & Q | 17.333 | 11.552 | -33.4 % |
| tt_0p55v_m40c | DHLx1 | !CLK & D & !Q | 14.631 | 10.652 | -27.2 % |
| tt_0p55v_m40c | DHLx1 | !CLK & D & Q | 14.585 | 11.21 | -23.1 % |
| tt_0p55v_m40c | DHLx1 | CLK & !D & !Q | 18.962 | 9.8899 | -47.8 % |
| tt_0p70v_25c | SDFHx1 | !CLK & !D & !SE & !SI & !QN | 252.42 | 222.16 | -12.0 % |
| tt_0p70v_25c | SDFHx1 | !CLK & !D & !SE & SI & !QN | 266.84 | 233.6 | -12.5 % |
| tt_0p70v_25c | SDFHx1 | !CLK & !D & SE & !SI & !QN | 250.98 | 223.29 | -11.0 % |
| tt_0p70v_25c | SDFHx1 | CLK & !D & !SE & !SI & QN | 146.71 | 163.07 | +11.2 % |
| tt_0p70v_25c | SDFHx1 | CLK & !D & SE & !SI & QN | 147.23 | 164.22 | +11.5 % |
| tt_0p70v_25c | SDFHx1 | CLK & D & !SE & !SI & QN | 136.7 | 175.52 | +28.4 % |
| tt_0p70v_25c | SDFHx1 | CLK & D & !SE & !SI & !QN | 193.84 | 165.72 | -14.5 % |
| tt_0p70v_25c | SDFHx1 | CLK & D & !SE & SI & QN | 144.33 | 176.12 | +22.0 % |
| tt_0p70v_25c | SDFHx1 | CLK & D & !SE & SI & !QN | 191.93 | 166.63 | -13.2 % |
| tt_0p70v_25c | SDFHx1 | CLK & D & SE & SI & QN | 160.14 | 177.29 | +10.7 % |

cell_leakage_power of DHLx1 at tt_0p55v_m40c went from 14.591 to 10.899 pW. At tt_0p70v_25c the other cells moved by at most 6.5 % in a state. Some SDFHx1 states rose, so a state's current 200 ns after its last edge can lie below the settled one as well as above it. signoff's operating point, taken apart from ours, gives 175.5 pW for the state that rose most.

The own checks are in reports/own_checks_tt_0p70v_25c.md and reports/own_checks_tt_0p55v_m40c.md (`make report`), with the transients of every searched table. No table missed, so no index point was added.

The cell probe (`bin/metherm probe`, two transients a cell and condition) passed all four cells at tt_0p70v_25c, tt_0p55v_m40c, tt_0p70v_m40c, ss_0p63v_100c and ss_0p50v_m40c: Q swings of 100.00 % with the enable level and 0.00 % with the other for both latches, and at most 0.01 % for DFFHQNx1 and 1.51 % for SDFHx1 (ss_0p50v_m40c, CLK high) at either level.

## Beyond the CI sample

With the stored states as a stage, the four cells were characterised and checked at ss_0p50v_m40c, the cold, slow, low-supply end of the grid, through `make CELLS=... CONDITIONS=ss_0p50v_m40c BOX_CELLS= checks` on four cores, in the build that had just run `make samples report` on the same code (runs of 2026-12-22 of c466d27; a grid grown at one condition is every condition's). All passed their own checks. The budget for one cell there is three times its core-s at tt_0p70v_25c, checks included, and the tt figures are those of the same build.

| cell | transients (retried) | ngspice core-s | checks: transients (of them grown), core-s | rounds | worst unseen constraint | core-s against tt_0p70v_25c |
|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 1672 (6) | 178 | 690 (227), 100 | 1 | 1.5 ps (bound 2 ps), min_pulse_width when D, high pulse, at 60 ps | 278 against 199, 1.40 times |
| DHLx1_ASAP7_75t_R | 1938 (24) | 141 | 701 (308), 72 | 1 | 2.0 ps, min_pulse_width when D at 240 ps | 213 against 122, 1.75 times |
| DLLx1_ASAP7_75t_R | 1515 (8) | 110 | 421 (28), 65 | 1 | 1.72 ps, setup_rising rise_constraint at 60/60 ps | 175 against 116, 1.51 times |
| SDFHx1_ASAP7_75t_R | 6215 (6) | 1028 | 3695 (174), 789 | 2 | 1.69 ps, SE setup_rising rise_constraint at 7.5/240 ps | 1817 against 1229, 1.48 times |

The transients and core-s of a cell include those of the entries that its checks added, and its stored states: 67 transients and 85 core-s for SDFHx1's 32 states, 16 and 10 for DFFHQNx1's 8, every state held by its held transient. The same command on 18292a1, the tree before the stage, on the same machine, took 4,799 core-s to characterise SDFHx1 there (6,257 transients, 3,778 core-s before its checks grew two tables, 1,672 of them in the base session) and 5,211 to check it (3,815 transients), 10,011 in all against 1,172 at tt_0p70v_25c, 8.5 times; its checks too passed after two rounds. DFFHQNx1 took 576 and 470 core-s (runs of 2026-12-21), 5.7 times. Every constraint session and every session of the checks solved the operating points of its own states again. SDFHx1's sessions there, after against before: setup and hold 88 to 149 core-s against 175 to 297, pulse width 27 and 31 against 272 and 405, and the base session 207 against 1,672.

With the switched history, DHLx1 and SDFHx1 were characterised and checked at ss_0p50v_m40c through `make CELLS=... CONDITIONS=ss_0p50v_m40c BOX_CELLS= checks` in a build folder of their own (all eight cores, shared with the rebuild of the samples, runs of 2026-12-22). Both passed their own checks. The tt figures are those of the CI sample with the switched history above.

| cell | transients (retried) | ngspice core-s | checks: transients (of them grown), core-s | rounds | worst unseen constraint | core-s against tt_0p70v_25c |
|---|---|---|---|---|---|---|
| DHLx1_ASAP7_75t_R | 1527 (24) | 135 | 1375 (833), 127 | 2 | 1.21 ps (bound 2 ps), hold_falling rise_constraint at 7.5/280 ps | 262 against 150, 1.75 times |
| SDFHx1_ASAP7_75t_R | 6084 (4) | 1183 | 3852 (738), 840 | 1 | 1.9 ps, SI setup_rising fall_constraint at 240/240 ps | 2023 against 1369, 1.48 times |

The stored states there: SDFHx1's 32 took 67 transients and 117 core-s, and their switchings 32 transients and 26 core-s; DHLx1's 6 took 12 and 1.5, and 6 and 2.0. DHLx1's hold group gained 240 ps on both axes, and its setup group 240 ps and then 60 and 280 ps; SDFHx1's D setup group gained 240 ps on both axes, its SE setup group 7.5 ps on the data axis and 240 ps on the clock axis, and its pulse width when !((SE&SI)|(!SE&D)) 60 ps.

Runs of 2026-12-21 on the tree before the split of the bench, beside the run of the CI sample, at tt_0p55v_m40c:

| cell | condition | transients (retried) | ngspice core-s | checks: transients (of them grown), core-s | rounds | worst unseen constraint |
|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | tt_0p55v_m40c | 1539 (0) | 530 | 649 (177), 446 | 1 | 2.0 ps (bound 2 ps), min_pulse_width when !D, high pulse, at 240 ps |
| DLLx1_ASAP7_75t_R | tt_0p55v_m40c | 1412 (0) | 206 | 256 (0), 72 | 0 | 2.0 ps, min_pulse_width when D at 240 ps |

The checks print the worst point of each round that passes, not the size of a miss that grew a table. Every margin point passed, 2 ps above in both histories and 2 ps below in the history that set it.

## Idle points at the cold end

`bin/metherm idle` solved every state of the four cells at tt_0p70v_m40c, ss_0p50v_m40c and ss_0p70v_m40c, where the unseeded operating point fails, and at the two conditions of the CI sample (run of 2026-12-22 of c466d27 on four cores, 2 min 24 s; reports/idle_operating_points.md holds every state). The same command on 18292a1, the tree before the stage, ran on the same four cores of the same machine, and its core-s are the column before. The held transient's end stood in all 260 states, so no operating point was run. Before, the free operating point stood at its first setting in 165 states and at a later one in 69, and only the tied one held 26 (9 of them SDFHx1's at ss_0p50v_m40c). All 20 cells and conditions took 432 core-s, against 3,605 before.

| condition | cell | transients | core-s before | core-s | states | held | leakage, pW | largest gap |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | DFFHQNx1 | 16 | 1.2 | 1.0 | 8 | 8 | 146.3 to 190.1 | 0.5 % |
| tt_0p70v_25c | DHLx1 | 12 | 0.6 | 0.4 | 6 | 6 | 122.6 to 148.4 | 0.5 % |
| tt_0p70v_25c | DLLx1 | 12 | 0.5 | 0.4 | 6 | 6 | 122.6 to 148.4 | 0.5 % |
| tt_0p70v_25c | SDFHx1 | 68 | 7.9 | 7.5 | 32 | 32 | 163.2 to 239.4 | 1.2 % |
| tt_0p55v_m40c | DFFHQNx1 | 16 | 33.5 | 14.3 | 8 | 8 | 8.288 to 17.52 | 5.1 % |
| tt_0p55v_m40c | DHLx1 | 12 | 0.7 | 1.7 | 6 | 6 | 9.887 to 11.55 | 3.1 % |
| tt_0p55v_m40c | DLLx1 | 12 | 0.6 | 1.6 | 6 | 6 | 9.885 to 11.55 | 3.7 % |
| tt_0p55v_m40c | SDFHx1 | 73 | 744.6 | 92.4 | 32 | 32 | 9.12 to 21.92 | 9.7 % |
| tt_0p70v_m40c | DFFHQNx1 | 16 | 31.5 | 9.1 | 8 | 8 | 21.01 to 45.21 | 2.1 % |
| tt_0p70v_m40c | DHLx1 | 12 | 0.5 | 1.1 | 6 | 6 | 24.88 to 29.32 | 1.3 % |
| tt_0p70v_m40c | DLLx1 | 12 | 0.7 | 1.2 | 6 | 6 | 24.88 to 29.32 | 1.8 % |
| tt_0p70v_m40c | SDFHx1 | 69 | 643.9 | 70.2 | 32 | 32 | 22.55 to 55.72 | 3.3 % |
| ss_0p50v_m40c | DFFHQNx1 | 16 | 192.4 | 15.3 | 8 | 8 | 4.39 to 9.053 | 6.9 % |
| ss_0p50v_m40c | DHLx1 | 12 | 9.3 | 1.4 | 6 | 6 | 5.237 to 6.108 | 4.5 % |
| ss_0p50v_m40c | DLLx1 | 12 | 1.2 | 1.8 | 6 | 6 | 5.236 to 6.109 | 2.2 % |
| ss_0p50v_m40c | SDFHx1 | 67 | 1379.1 | 96.8 | 32 | 32 | 4.999 to 11.5 | 6.7 % |
| ss_0p70v_m40c | DFFHQNx1 | 16 | 35.7 | 11.3 | 8 | 8 | 16.06 to 33.86 | 1.4 % |
| ss_0p70v_m40c | DHLx1 | 12 | 0.6 | 1.4 | 6 | 6 | 18.65 to 22.24 | 2.8 % |
| ss_0p70v_m40c | DLLx1 | 12 | 0.6 | 1.8 | 6 | 6 | 18.65 to 22.25 | 2.5 % |
| ss_0p70v_m40c | SDFHx1 | 69 | 519.8 | 101.1 | 32 | 32 | 17.52 to 41.58 | 3.1 % |

The largest gap is that between the current out of the sources at VDD and the current back (bound 10 %). It reaches 9.7 % in SDFHx1 at tt_0p55v_m40c (CLK & !D & SE & !SI & !QN, 15.79 pA out against 17.48 pA back), where the operating points of the run before reached 8.8 % at most, so a state of a condition not yet run may fall back to the operating points. Against the operating points of the run before, the leakage of the 260 states moved by 0.05 % at the median and by more than 0.5 % in 12, the most 1.3 % (SDFHx1 at ss_0p50v_m40c, CLK & D & !SE & SI & !QN, 5.564 to 5.638 pW, where the free point before had stood only at the seventh setting). The latches at 25 C and at 0.70 V take a core-second or two more than before, because the 1 ms transient costs more there than an operating point that converges at once.

## The CI sample with the stored states as a stage

`make samples report` on c466d27 (four cores of the 8-core machine, 10 min 13 s, run of 2026-12-22) rebuilt the samples with these figures. The stored states are counted in each cell's transients and core-s (SDFHx1's 32 took 68 transients and 6.7 core-s), and no session primes or solves a state of its own any more. Characterised back to back on the same four cores without their checks (runs of 2026-12-22), the four cells at tt_0p70v_25c took 1,240 core-s on c466d27 against 1,335 on 18292a1, the tree before the stage: SDFHx1 881 against 981, and the others within 7 % either way.

| cell | condition | transients (retried) | ngspice core-s | checks: transients, core-s | Liberty file |
|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 1331 (0) | 153 | 273, 46 | 12,750 bytes |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | 1425 (0) | 96 | 227, 26 | 15,139 bytes |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | 1215 (0) | 90 | 227, 26 | 14,572 bytes |
| SDFHx1_ASAP7_75t_R | tt_0p70v_25c | 5377 (0) | 909 | 1444, 320 | 40,140 bytes |
| DHLx1_ASAP7_75t_R | tt_0p55v_m40c | 1567 (0) | 118 | 491, 53 | 15,160 bytes |
| total | | 10915 | 1367 | 2662, 470 | |

Against the samples of 94539a7, 573 entries moved, none of them a delay, slew or capacitance. `bin/metherm compare` on each sample file against the one of 94539a7 lists them all with both values:

- 50 leakage values (leakage_power of a state, or cell_leakage_power), by at most 0.44 % (DHLx1 at tt_0p55v_m40c, CLK & D & Q, 11.369 to 11.419 pW), because the idle point is now the end of the held transient and no longer an operating point;
- 515 constraint and pulse-width entries, 267 of them up, by 0.11 ps on average and at most 0.488 ps, below the search's resolution of 0.5 ps, because trials in the idle history start from that point;
- 8 internal-power entries, by at most 0.00001 fJ, because the mean leakage over the window is taken off.

## The CI sample with the switched history

`make samples report` with the switched and idle histories, from an empty build folder but for the kit (all eight cores of the 8-core machine, shared with a run at ss_0p50v_m40c, 9 min 20 s, run of 2026-12-22), rebuilt the samples with these figures. The stored states now include one switching transient a state (SDFHx1's 32 took 32 transients and 19.0 core-s). The box's checks missed at the new unseen point of DHLx1's setup of a falling D at 240/240 ps in their first round, so D/CLK/setup_falling/ gained 240 ps on both axes, at both conditions, and passed in the second; its 227 transients are counted in the box's checks. Every pulse-width table now has eight slews (240 ps added).

| cell | condition | transients (retried) | ngspice core-s | checks: transients, core-s | Liberty file |
|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 1312 (0) | 161 | 283, 60 | 12,875 bytes |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | 1484 (0) | 117 | 238, 33 | 15,253 bytes |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | 1307 (0) | 96 | 241, 34 | 14,714 bytes |
| SDFHx1_ASAP7_75t_R | tt_0p70v_25c | 5062 (0) | 982 | 1595, 387 | 40,260 bytes |
| DHLx1_ASAP7_75t_R | tt_0p55v_m40c | 1478 (0) | 124 | 639, 72 | 15,268 bytes |
| total | | 10643 | 1481 | 2996, 586 | |

Transients a constraint point, relaxed runs, replays and walks included, against the runs of 2026-12-21 with the ramped and idle histories:

| table kind | ramped and idle | switched and idle |
|---|---|---|
| flop setup and hold (DFFHQNx1) | 4.73 to 4.92 | 3.84 to 4.88 |
| latch hold (DHLx1, DLLx1) | 3.47 to 4.33 | 4.10 to 4.45 |
| latch setup (DHLx1, DLLx1) | 3.94 to 6.37 | 4.75 to 6.08 |
| DHLx1 at tt_0p55v_m40c, setup and hold | 4.57 to 7.47 | 4.53 to 7.53 |
| pulse width (7 points a table before, 8 after) | 7.57 to 10.86 | 7.25 to 10.00 |
| SDFHx1 setup and hold, two side states | 6.96 to 10.57 | 5.35 to 8.55 |
| SDFHx1 pulse width, four side states | 13.00 to 18.57 | 11.88 to 16.62 |

How often each history set the written entry (`bin/metherm tally`), on the tables of c466d27 (ramped and idle, the method of 9750b02) and of this run (switched and idle):

| timing type, tt_0p70v_25c | ramped | idle, before | switched | idle |
|---|---|---|---|---|
| setup_rising (DFFHQNx1, DLLx1, SDFHx1) | 155 | 335 | 384 | 106 |
| hold_rising (DFFHQNx1, DLLx1, SDFHx1) | 490 | 0 | 490 | 0 |
| setup_falling (DHLx1) | 0 | 98 | 0 | 128 |
| hold_falling (DHLx1) | 128 | 0 | 98 | 0 |
| min_pulse_width | 54 | 30 | 62 | 34 |

At tt_0p55v_m40c (DHLx1) the idle history set all 98 setup_falling entries before and all 128 of the grown table after, the just-switched one every hold_falling entry (128 before, 98 after), and of the pulse widths 10 ramped and 4 idle before, 10 switched and 6 idle after.

Against the committed samples of 9750b02, 173 entries at index values that both files hold moved by more than 0.5 ps, 170 of them up, all of setup and hold tables; no pulse width moved by as much. reports/moved_by_the_switched_history.md (`bin/metherm compare --over 0.5 --common`) lists each with both values:

| cell, condition | table | moved by more than 0.5 ps | largest move |
|---|---|---|---|
| SDFHx1, tt_0p70v_25c | D setup_rising fall_constraint | 49 | 320/20 ps, 50.94 to 54.39 ps |
| SDFHx1, tt_0p70v_25c | SI setup_rising fall_constraint | 49 | 160/20 ps, 38.26 to 40.59 ps |
| SDFHx1, tt_0p70v_25c | SE setup_rising rise_constraint | 42 | 10/5 ps, 28.96 to 31.72 ps |
| SDFHx1, tt_0p70v_25c | D setup_rising rise_constraint | 1 | 20/320 ps, 1.28 to 1.93 ps |
| DLLx1, tt_0p70v_25c | hold_rising fall_constraint | 23 | 320/5 ps, -37.57 to -36.35 ps |
| DLLx1, tt_0p70v_25c | hold_rising rise_constraint | 2 | 10/160 ps, 2.34 to 1.76 ps |
| DFFHQNx1, tt_0p70v_25c | setup_rising fall_constraint | 6 | 5/320 ps, -47.53 to -46.83 ps |
| DHLx1, tt_0p55v_m40c | hold_falling fall_constraint | 1 | 80/10 ps, -39.49 to -40.05 ps |
| DHLx1, tt_0p70v_25c | none | 0 | |

The round of decks written apart from the bench that found SDFHx1's tables 2 to 3 ps optimistic was run again on these samples (tests/apart_round.py, reports/apart_round.md, run of 2026-12-22): at all eight off-grid points it named, in both histories and every side state, the written value now lies within 1.80 ps of the decks' value (worst DHLx1's setup of a falling D at 256.41/282.72 ps and tt_0p55v_m40c, 67.72 written against 65.92 ps, in the grown table). Those decks hold the other stored value for 16 us from their own DC operating point (from power-up at -40 C), switch, and dwell 60 ps after their last ramp; with a dwell of 1 ns they found SDFHx1's hold of a falling D at 140.57/13.02 ps at -12.07 ps, 2.62 ps under the table, because holds fall as the dwell grows. On the first samples of this change, with seven slews in a pulse-width table, DHLx1's high pulse when D at 236.88 ps and tt_0p55v_m40c was 2.62 ps above the table; 240 ps is now an index value.

The largest move down was 0.59 ps. SDFHx1's setup of a falling D at 80/10 ps went from 28.88 to 32.07 ps, and the decks written apart give 31.88 ps there; its setup of a rising SE at 10/5 ps went from 28.96 to 31.72 ps, against 31.53 ps (tests/test_apart.py, both histories, run of 2026-12-22).

## Against the samples of the run before

Against the committed samples of 3f1af7b, 274 constraint and pulse-width entries at index values that both hold moved by more than 1 ps, 235 of them up. The idle history set 164 of them and the ramped one 110. Delay, slew, energy, leakage and capacitance entries did not move, since their trials did not change.

| cell, condition | entries moved by more than 1 ps | largest move |
|---|---|---|
| DFFHQNx1, tt_0p70v_25c | 44 | hold_rising fall_constraint at 320/320 ps, 40.26 to 42.28 ps (ramped) |
| DHLx1, tt_0p70v_25c | 33 | min_pulse_width when D at 320 ps, 71.66 to 73.82 ps (idle) |
| DLLx1, tt_0p70v_25c | 38 | setup_rising rise_constraint at 10/320 ps, 22.50 to 24.98 ps (idle) |
| SDFHx1, tt_0p70v_25c | 85 | SE setup_rising rise_constraint at 320/20 ps, 72.19 to 74.49 ps (ramped) |
| DHLx1, tt_0p55v_m40c | 74 | setup_falling fall_constraint at 160/320 ps, 47.95 to 63.72 ps (idle) |

At tt_0p55v_m40c the idle history raised the latch's setup of a falling D by 4 to 15 ps at slow clock edges. A latch that has sat with CLK high has its stack nodes near the rails (n_m10_d at 0.023 V after a 16 us hold in the decks written apart, against 0.210 V just after the priming), and its D-Q is slower: by 0.9 % in the relaxed run (93.62 against 92.87 ps in those decks) and by 2.9 % near the limit (104.25 against 101.31 ps at a 56 ps separation). The pushout curve there gains only 0.2 ps of D-Q a ps of separation, so the difference becomes 12 ps of setup.

## The CI sample with the moved history

The figures of the README on 793343d, the change that added the moved history, before the last-interval checks took the rows of largest stray.

The figures below come from `make samples report` on an empty build folder on all eight cores of an 8-core machine (8 min 15 s, run of 2026-12-23), then signoff on the libraries written. The CI sample is the four cells at tt_0p70v_25c (kit TT models, 0.70 V, 25 C) and DHLx1 at tt_0p55v_m40c. The stored states are counted in each cell's figures (SDFHx1's 32 states took 68 transients, and their 32 switchings and 32 moves 64 transients and 26 core-s together). Core-seconds vary with the load on the machine, and transient counts do not.

| cell | condition | transients (retried) | ngspice core-s | checks: transients, core-s | Liberty file |
|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 1312 (0) | 140 | 283, 47 | 12,875 bytes |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | 1484 (0) | 94 | 238, 25 | 15,253 bytes |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | 1307 (0) | 85 | 241, 25 | 14,714 bytes |
| SDFHx1_ASAP7_75t_R | tt_0p70v_25c | 6014 (0) | 900 | 2015, 385 | 40,261 bytes |
| DHLx1_ASAP7_75t_R | tt_0p55v_m40c | 1705 (0) | 112 | 639, 56 | 15,268 bytes |
| total | | 11822 | 1331 | 3416, 538 | |

The box's checks missed at the unseen point of DHLx1's setup of a falling D at 240/240 ps in their first round, so that group gained 240 ps on both axes at both conditions; its 227 transients are counted in the box's checks and characterisation.

Transients a constraint point, relaxed runs, replays and walks included, against the floor of each kind (doc/method.md, Histories):

| table kind | floor | a point |
|---|---|---|
| flop setup and hold (DFFHQNx1) | 3 | 3.84 to 4.88 |
| latch setup and hold (DHLx1, DLLx1) | 3 | 4.10 to 6.08 |
| pulse width (8 points a table) | 3 | 7.25 to 9.00 |
| SDFHx1 SE setup and hold | 5 | 5.94 to 8.55 |
| SDFHx1 D and SI setup and hold | 7 | 5.82 to 9.94 |
| SDFHx1 pulse width | 15 | 14.75 to 26.12 |

The moved history set 98 of SDFHx1's 490 setup_rising entries and 9 of its pulse widths. Against the committed samples of 6642d32, only SDFHx1 changed, in 106 entries: its low pulse when "(SE&SI)|(!SE&D)" rose at every slew, by up to 6.19 ps (80, 160, 240 and 320 ps: 50.57, 66.98, 79.50 and 90.08 ps before, 54.56, 73.17, 85.47 and 94.62 ps now), one entry of the other low pulse by 0.49 ps, and 97 D and SI setup entries by less than 0.54 ps either way. Decks written apart from the bench (tests/test_apart.py) put that low pulse at 160 ps, with SI risen 400 ps before CLK falls, at 72.80 ps, against 73.17 ps written (66.98 ps on the samples before).

At tt_0p70v_25c signoff ended in SIGNOFF PASS (liberty 16 of 16, logic 4 of 4, reference 1 of 1, arcs 123 of 123 items), and at tt_0p55v_m40c too (liberty 7 of 7, logic, rebuilt, arcs 30 of 30 items, and the planted fault). The own checks passed every cell (reports/own_checks_tt_0p70v_25c.md and reports/own_checks_tt_0p55v_m40c.md). The worst unseen constraint was 1.5 ps (bound 2 ps, SDFHx1 SE hold_rising rise at 240/240 ps) at tt_0p70v_25c and 1.75 ps at tt_0p55v_m40c, and every written constraint at the corners and centre passed 2 ps above in every history and failed 2 ps below in the one that set it.

### Beyond the CI sample, with the moved history

The four cells were characterised and checked at ss_0p50v_m40c, the cold, slow, low-supply end of the grid, in a build folder of their own with `bin/metherm characterise` and `check` on five workers (run of 2026-12-23, 45 min 30 s of wall time with other work on the machine). DLLx1 is left out there: after two rounds of growth its setup of a rising D at 120/120 ps is written 71.6 ps against 67.34 ps direct (+4.26 ps, bound 2 ps). The others passed.

| cell | transients (retried) | ngspice core-s | checks: transients (of them grown), core-s | rounds | verdict |
|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 1470 (6) | 144 | 537 (27), 83 | 1 | pass |
| DHLx1_ASAP7_75t_R | 2360 (24) | 149 | 1375 (833), 107 | 2 | pass |
| DLLx1_ASAP7_75t_R | 1940 (8) | 114 | 1040 (479), 94 | 2 | left out |
| SDFHx1_ASAP7_75t_R | 8257 (5) | 1144 | 4556 (835), 848 | 1 | pass |

SDFHx1 there took 1,992 core-s with its checks, 1.56 times its 1,285 at tt_0p70v_25c, inside the budget of three times.


## Run times

`make` on a fresh clone of c1eb99a took 31 min 35 s on two cores (`taskset -c 2,3 make`, run of 2026-12-21, with the CI below on two other cores of the machine), the first `make` creating .venv included. The fresh-clone CI (`CI=true HOME= taskset -c 0,1 bash .ci/run`: `make check`, the tests beside the build, then signoff) of cb7dc9d took 23 min 57 s and 24 min 18 s in two runs side by side on cores 0,1 and 2,3 of an 8-core machine (runs of 2026-12-22), its tests 11 min 56 s of the slower; that of c1eb99a took 41 min 12 s on a slower machine. The CI sample's characterisation and checks take 13577 transients and 1837 ngspice core-s on the faster machine (see The CI sample with the stored states as a stage).

## The method of these runs

None of these runs had the moved history. The runs of 2026-12-21, and those of 2026-12-22 before the switched history, took constraints in the idle history and a ramped one, the end of the priming from power-up. The runs of 2026-12-22 named after the switched history took the switched and idle histories. Why power-up is no longer a history, and the study of the histories behind it, are in doc/method.md (Histories).

With two histories, the table search ran as follows. Each point of a table was searched in the history that set the value before it (the ramped or switched one at the first point), and each corner and the centre in the other history as well. Once the two differed at one of them by more than the resolution (0.5 ps), every point was also run in the other history, those searched before included, and a failure there was searched upward. The larger value was written. The own checks searched each unseen constraint point in the history of the entry below it and raised it in the other history, and a written value had to pass 2 ps above in every side state and both histories.

Before SDFHx1, the second simulation of the own checks covered every passive table. Before signoff/metherm-box.toml set `options = "itl1=2000"` under `[spice]`, the arcs item stood in signoff/pending as a `tool:` row, and that row did not hold, because the key had not been tried.
