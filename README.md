# metherm

metherm characterises ASAP7 sequential cells in ngspice and writes Liberty at the supply and junction temperature that a programme asks for. The kit ships its libraries at three corners only, and derating one of them assumes that delay rises with heat. In FinFETs at low supply it falls (temperature inversion), so a derated library can sign off the wrong corner. Every number in a metherm library comes from our own ngspice runs on the kit's post-layout cell netlists with the BSIM-CMG models.

The method is set out in doc/method.md, and the figures of earlier runs are kept in reports/earlier_runs.md.

```
make          # set up .venv, characterise the CI sample, run the own checks and write its Liberty
make check    # the tests, the same build, and signoff on both configurations
```

Both commands set everything up on a fresh machine that has the tools below. `.ci/run` installs what else it needs and runs `make check`.

## Tools

| tool | use |
|---|---|
| ngspice with OSDI | every simulation; one thread a session (`set num_threads=1`) |
| `signoff` | the project's sign-off, installed on the machine; `signoff run signoff/metherm.toml` judges the four cells at tt_0p70v_25c and `signoff run signoff/metherm-box.toml` DHLx1 at tt_0p55v_m40c with the planted fault (its decks take ngspice's DC iteration limit from the `[spice] options` of that file), and only a last line of SIGNOFF PASS is signed off |
| OpenSTA (`sta`), Yosys | read by signoff; later the chains and the mapping test |
| Python 3.11 | metherm itself, with the packages of requirements.txt in .venv |

The kit is found through `$PDK_ROOT/asap7` (netlist, models, bsimcmg.osdi) and `$FLOW_HOME/platforms/asap7` (LEF and the Liberty header).

## Running

Before the first `make`:

- `PDK_ROOT` must name the folder that holds asap7, and `FLOW_HOME` the flow folder that holds platforms/asap7.
- `python3` must be 3.11 or later.
- The first `make` creates .venv and installs requirements.txt from the Python package index, so pip must reach it (or a mirror that pip is set up for).

The CI sample is read from conditions.toml: every cell at the `[ci] conditions`, and the box cells (BOX_CELLS in the Makefile) at the `[ci] box` conditions. One cell at one condition of your own, without the box:

```
make CELLS=DHLx1_ASAP7_75t_R CONDITIONS=tt_0p60v_m40c BOX_CELLS=
```

The variables are CELLS and CONDITIONS (the run), and BOX_CELLS and BOX_CONDITIONS (the box). `make samples` and `make report` copy the CI conditions only. Every `bin/metherm` command except `kit` and `pending` needs `--conditions`. `--cells` may be left out for every cell of cells.toml, and `--build` (default build) moves every output.

A condition is refused before any run where its process is not among the `[grid] processes` of conditions.toml or its supply lies outside the `[grid] supplies` (0.50 to 0.80 V). A temperature outside -40 to 125 C is accepted and marked as a model extrapolation. `python3 -m metherm.conditions ci|box|kit|grid` prints the CI sample, the box, the kit's corners or every condition of the grid, and the Makefile takes its defaults from it.

### How long

The fresh-clone CI (`CI=true HOME= taskset -c 0,1 bash .ci/run`) runs `make check`, the tests beside the build, and then signoff. On 99a7b4b it took 39 min 22 s and 39 min 40 s in two runs side by side on cores 0,1 and 2,3 of an 8-core machine (runs of 2026-12-23), its tests 20 min 2 s of the slower; the same tree but for two docstrings took 32 min 47 s and 32 min 55 s an hour before. The times of earlier runs are in reports/earlier_runs.md.

## Flow

Each stage reads the files of the stage before it. Its details are in doc/method.md (Stages).

| stage | command | writes |
|---|---|---|
| kit | `bin/metherm kit` | build/kit: each cell cut from the kit netlist, cells.json with ports and LEF area, header.json from the kit's Liberty header |
| probe | `bin/metherm probe` | nothing, but prints each cell's output swing with the clock held at each level, and fails for a cell whose description disagrees |
| idle | `bin/metherm idle` | build/states, and prints each state's idle point as a Markdown table |
| characterise | `bin/metherm characterise` | build/states first, then build/tables/CELL/COND.json from the cached parts of each cell and condition |
| check | `bin/metherm check` | build/checks/COND/CELL.json and build/checks/COND/report.md with the verdicts of the own checks, and build/grid/CELL.json for a table that had to grow |
| liberty | `bin/metherm liberty` | build/lib/COND/CELL.lib, one whole library per cell that passed its checks |
| merge | `bin/metherm merge` | build/lib/COND/metherm_COND.lib from the per-cell files of the cells named, which signoff reads |

## Cells

| cell | class | arcs |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R | flop, rising CLK | CLK-QN rising_edge; D setup_rising, hold_rising; CLK min_pulse_width high and low, when D and !D |
| DHLx1_ASAP7_75t_R | latch, transparent while CLK is high | D-Q combinational; CLK-Q rising_edge; D setup_falling, hold_falling; CLK min_pulse_width high, when D and !D |
| DLLx1_ASAP7_75t_R | latch, transparent while CLK is low | D-Q combinational; CLK-Q falling_edge; D setup_rising, hold_rising; CLK min_pulse_width low, when D and !D |
| SDFHx1_ASAP7_75t_R | scan flop, rising CLK, next_state "(SE&SI)\|(!SE&D)" | CLK-QN rising_edge (slowest of four side states); D setup_rising, hold_rising when "!SE"; SI setup_rising, hold_rising when "SE"; SE setup_rising, hold_rising, both edges, when "(D&!SI)\|(!D&SI)"; CLK min_pulse_width high and low, when "(SE&SI)\|(!SE&D)" and its complement; 32 leakage states and a passive group for each pin and state |

Everything else of the specification that is not built yet stands in signoff/pending, which CI prints.

## Results

The figures below come from `make samples report` on an empty build folder on four cores of an 8-core machine (`taskset -c 0-3`, 20 min 52 s with the cold run below on the other four, run of 2026-12-23), then signoff on the libraries written. The CI sample is the four cells at tt_0p70v_25c (kit TT models, 0.70 V, 25 C) and DHLx1 at tt_0p55v_m40c. The stored states are counted in each cell's figures. Core-seconds vary with the load on the machine, and transient counts do not.

| cell | condition | transients (retried) | ngspice core-s | checks: transients, core-s | rounds | Liberty file |
|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | tt_0p70v_25c | 1312 (0) | 138 | 342, 53 | 0 | 12,875 bytes |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | 1484 (0) | 92 | 318, 30 | 0 | 15,253 bytes |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | 1307 (0) | 83 | 276, 27 | 0 | 14,714 bytes |
| SDFHx1_ASAP7_75t_R | tt_0p70v_25c | 6341 (0) | 949 | 4788, 943 | 1 | 40,876 bytes |
| DHLx1_ASAP7_75t_R | tt_0p55v_m40c | 1705 (0) | 107 | 814, 65 | 1 | 15,268 bytes |
| total | | 12149 | 1368 | 6538, 1118 | | |

A table that grew counts the transients of its new entries in both columns. In their first round the checks missed at two points of largest stray, and each group gained the value on that axis alone: SDFHx1's setup of a rising SE at 80/231.1 ps, 9.63 ps written against 7.59 ps (clock axis, 231.1 ps), and its hold of a rising SE at 234.27/320 ps, -4.13 against -6.39 ps (data axis, 234.27 ps). Both were the rows that the study of the last intervals found past 2 ps (reports/chord_study.md). The box's first round missed DHLx1's setup of a falling D at 240/240 ps (+3.50 ps) and at 240/320 ps (+4.21 ps), and that group gained 240 ps on both axes at both conditions. Against the samples of 793343d no entry at an index value that both hold moved; SDFHx1 gained those two index values, and DHLx1 came out byte for byte the same.

The fixed points of fixed_points.toml, searched directly over every side state and history at every run: SDFHx1's setup of a rising SE at 69.59/202.91 ps is written 8.61 ps against 7.81 ps (9.72 ps written on the samples of 793343d, a 2.06 ps miss), and its hold of a rising SE at 260/300 ps -8.95 against -10.08 ps.

Transients a constraint point on the first search of each table, relaxed runs, replays and walks included, against the floor of each kind (doc/method.md, Histories):

| table kind | floor | a point |
|---|---|---|
| flop setup and hold (DFFHQNx1) | 3 | 3.84 to 4.88 |
| latch setup and hold (DHLx1, DLLx1) | 3 | 4.10 to 6.08 |
| pulse width (8 points a table) | 3 | 7.25 to 9.00 |
| SDFHx1 SE setup and hold | 5 | 5.94 to 8.55 |
| SDFHx1 D and SI setup and hold | 7 | 5.82 to 9.94 |
| SDFHx1 pulse width | 15 | 14.75 to 26.12 |

The moved history set 98 of SDFHx1's 490 setup_rising entries and 9 of its pulse widths. Decks written apart from the bench (tests/test_apart.py) put SDFHx1's low pulse at 160 ps, with SE low, D high and SI risen 400 ps before CLK falls, at 72.80 ps, against 73.17 ps written.

At tt_0p70v_25c signoff ended in SIGNOFF PASS (liberty 16 of 16, logic 4 of 4, reference 1 of 1, arcs 123 of 123 items), and at tt_0p55v_m40c too (liberty 7 of 7, logic, rebuilt, arcs 30 of 30 items, and the planted fault). The own checks passed every cell (reports/own_checks_tt_0p70v_25c.md and reports/own_checks_tt_0p55v_m40c.md). The worst unseen constraint was 1.24 ps (bound 2 ps, SDFHx1 SE setup_rising fall at 240/275.55 ps) at tt_0p70v_25c and 1.93 ps (DHLx1 setup_falling fall at 200/320 ps) at tt_0p55v_m40c, and every written constraint at the corners and centre passed 2 ps above in every history and failed 2 ps below in the one that set it.

### Beyond the CI sample

The four cells were characterised and checked at ss_0p50v_m40c, the cold, slow, low-supply end of the grid, in a build folder of their own with `bin/metherm characterise` and `check` on four cores (run of 2026-12-23, beside the build above). SDFHx1 and DFFHQNx1 passed. DHLx1 and DLLx1 are left out there after two rounds of growth: DHLx1's setup of a falling D at 200/280 ps is written 128.3 ps against 130.4 ps direct (-2.08 ps), and DLLx1's setup of a rising D at 210.75/200 ps 91.1 against 89.08 ps (+2.02 ps). On 793343d, before the last intervals were checked at the rows of largest stray, DHLx1 passed there and DLLx1 was left out by 4.26 ps (reports/earlier_runs.md).

| cell | transients (retried) | ngspice core-s | checks: transients (of them grown), core-s | rounds | verdict |
|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 1470 (6) | 160 | 689 (27), 94 | 1 | pass |
| DHLx1_ASAP7_75t_R | 2659 (24) | 182 | 2479 (1132), 132 | 2 | left out |
| DLLx1_ASAP7_75t_R | 2038 (8) | 125 | 1715 (577), 105 | 2 | left out |
| SDFHx1_ASAP7_75t_R | 8780 (7) | 1362 | 9867 (1358), 1422 | 2 | pass |

SDFHx1 there took 2,784 core-s with its checks, 1.47 times its 1,892 at tt_0p70v_25c, inside the budget of three times.

## Repository

| path | holds |
|---|---|
| metherm/, bin/metherm | the characteriser and its command |
| decks/ | the session deck and the trial templates |
| cells.toml, conditions.toml, fixed_points.toml | cell descriptions; the condition grid, the kit's corners and the CI sample; the fixed points of the own checks |
| signoff/ | signoff configuration, the locked limits and the pending list |
| samples/tt_0p70v_25c/, samples/tt_0p55v_m40c/ | the per-cell Liberty of the CI sample, as built by `make samples` |
| reports/ | short reports of named runs, as written by `make report`, `bin/metherm histories`, `bin/metherm chords`, `bin/metherm compare` and tests/apart_round.py, and the figures of earlier runs (reports/earlier_runs.md) |
| tests/ | pytest; tests/cases for inputs we write, tests/fixtures for files taken from elsewhere, tests/faults for planted bugs (each run by signoff as a [[fault]] of a configuration); tests/apart_round.py, run on request, searches off-grid constraint points with the decks written apart from the bench |
| doc/method.md | the method: stages, cache, measurement, histories, leakage and own checks |
| doc/design_review.rst | the review findings with the test or run that covers each |
