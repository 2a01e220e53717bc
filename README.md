# metherm

metherm characterises ASAP7 sequential cells in ngspice and writes Liberty at the supply and junction temperature that a programme asks for. The kit ships its libraries at three corners only, and derating one of them assumes that delay rises with heat. In FinFETs at low supply it falls (temperature inversion), so a derated library can sign off the wrong corner. Every number in a metherm library comes from our own ngspice runs on the kit's post-layout cell netlists with the BSIM-CMG models.

```
make          # set up .venv, characterise the CI sample and write its Liberty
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
| characterise | `bin/metherm characterise` | build/tables/CELL/COND.json, one ngspice session per cell and condition, cached in build/cache by a hash of the deck, the netlist, the models and the measurement code |
| liberty | `bin/metherm liberty` | build/lib/COND/CELL.lib, one whole library per cell |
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

Internal energy is the supply's energy over the window, less the cell's mean leakage over the window and, for a rising output, the charge put on the load times VDD.

Setup and hold are found by bisection on the separation between the 50 % points of the data and clock edges. A table starts from a bracket of -100 to +200 ps, and every later point from its neighbour's value plus and minus 5 ps. A bracket that does not hold is widened by doubling, at most four times. Bisection stops when the bracket is under 0.5 ps, or after ten steps plus one for each widening, and the passing end is written. The reference (relaxed) delay of each point is taken with the data edge 1 ns from the clock edge.

| arc | a separation passes when |
|---|---|
| flop setup and hold | QN settles within 10 % of VDD of the captured value, and CLK-QN is at most 10 % above relaxed |
| latch setup (closing edge) | Q settles to the new value, and D-Q from the D edge is at most 10 % above relaxed |
| latch hold (closing edge) | Q stays within 10 % of VDD of its stored value over the whole window, and ends there |

A trial that fails is never given a default. A missing or non-finite measure, a bracket that does not hold, or an ngspice error stops the cell and condition, prints the deck and the command log, and the run exits non-zero. BSIM-CMG through OSDI now and then collapses ngspice's time step on a slow ramp; such a transient is run again with the other truncation setting and then with a quarter of the step limit, and the count of retries is printed.

## Cells

| cell | class | arcs |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R | flop, rising CLK | CLK-QN rising_edge; D setup_rising, hold_rising |
| DHLx1_ASAP7_75t_R | latch, transparent while CLK is high | D-Q combinational; CLK-Q rising_edge; D setup_falling, hold_falling |
| DLLx1_ASAP7_75t_R | latch, transparent while CLK is low | D-Q combinational; CLK-Q falling_edge; D setup_rising, hold_rising |

Everything else of the specification that is not built yet stands in signoff/pending, which CI prints.

## Results

The figures below come from one run of `make` and `signoff run signoff/metherm.toml` on 2026-12-20 at tt_0p70v_25c (kit TT models, 0.70 V, 25 C), with the three sessions in parallel on an 8-core machine. signoff ended in SIGNOFF PASS.

| cell | transients | retried | ngspice core-s | peak memory | Liberty file |
|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | 1982 | 2 | 783 | 26 MB | 13,713 bytes |
| DHLx1_ASAP7_75t_R | 1921 | 1 | 397 | 24 MB | 15,961 bytes |
| DLLx1_ASAP7_75t_R | 1887 | 1 | 331 | 24 MB | 15,852 bytes |

| figure (signoff report.json) | value |
|---|---|
| worst delay item against signoff's ngspice | 1.26 % (0.79 ps), DLLx1 D-Q fall between grid points |
| worst slew item against signoff's ngspice | 0.79 % (0.15 ps), DLLx1 D-Q fall between grid points |
| median delay and slew error against the kit's TT tables | 3.71 % over 980 entries (bound 25 %, plain netlists) |
| median constraint difference from the kit's TT tables | 16.2 %, not judged by signoff (the kit's Liberty does not state its constraint criterion) |

Setup, hold, capacitance, leakage and energy are compared by signoff only roughly. Our own checks of them are one point each in tests/test_second_simulation.py; the checks over whole tables are not built yet and stand in signoff/pending.

## Repository

| path | holds |
|---|---|
| metherm/, bin/metherm | the characteriser and its command |
| decks/ | the session deck and the trial templates |
| cells.toml, conditions.toml | cell descriptions, condition grid and the CI sample |
| signoff/ | signoff configuration, the locked limits and the pending list |
| samples/tt_0p70v_25c/ | the per-cell Liberty of the CI sample, as built by `make samples` |
| tests/ | pytest; tests/cases for inputs we write, tests/fixtures for files taken from elsewhere, tests/faults for planted bugs |
| doc/design_review.rst | the review findings with the test or run that covers each |
