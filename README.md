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
| `signoff` | the project's sign-off, installed on the machine; `signoff run signoff/metherm.toml` judges the four cells at tt_0p70v_25c and `signoff run signoff/metherm-box.toml` DHLx1 at tt_0p55v_m40c with the planted fault (its decks take ngspice's DC iteration limit from the `[spice] options` of that file), and only a last line of SIGNOFF PASS is signed off |
| OpenSTA (`sta`), Yosys | read by signoff; later the chains and the mapping test |
| Python 3.11 | metherm itself, with the packages of requirements.txt in .venv |

The kit is found through `$PDK_ROOT/asap7` (netlist, models, bsimcmg.osdi) and `$FLOW_HOME/platforms/asap7` (LEF and the Liberty header).

## Running

Before the first `make`:

- `PDK_ROOT` must name the folder that holds asap7, and `FLOW_HOME` the flow folder that holds platforms/asap7;
- `python3` must be 3.11 or later;
- the first `make` creates .venv and installs requirements.txt from the Python package index, so pip must reach it (or a mirror that pip is set up for).

The CI sample is read from conditions.toml: every cell at the `[ci] conditions`, and the box cells (BOX_CELLS in the Makefile) at the `[ci] box` conditions. One cell at one condition of your own, without the box:

```
make CELLS=DHLx1_ASAP7_75t_R CONDITIONS=tt_0p60v_m40c BOX_CELLS=
```

The variables are CELLS and CONDITIONS (the run), and BOX_CELLS and BOX_CONDITIONS (the box). `make samples` and `make report` copy the CI conditions only. Every `bin/metherm` command except `kit` and `pending` needs `--conditions`. `--cells` may be left out for every cell of cells.toml, and `--build` (default build) moves every output.

A condition is refused before any run where its process is not among the `[grid] processes` of conditions.toml or its supply lies outside the `[grid] supplies` (0.50 to 0.80 V). A temperature outside -40 to 125 C is accepted and marked as a model extrapolation. `python3 -m metherm.conditions ci|box|kit|grid` prints the CI sample, the box, the kit's corners or every condition of the grid, and the Makefile takes its defaults from it.

How long: `make` on a fresh clone of c1eb99a took 31 min 35 s on two cores (`taskset -c 2,3 make`, run of 2026-12-21, with the CI below on two other cores of the machine), the first `make` creating .venv included. The fresh-clone CI (`CI=true HOME= taskset -c 0,1 bash .ci/run`: `make check`, the tests beside the build, then signoff) of cb7dc9d took 23 min 57 s and 24 min 18 s in two runs side by side on cores 0,1 and 2,3 of an 8-core machine (runs of 2026-12-22), its tests 11 min 56 s of the slower; that of c1eb99a took 41 min 12 s on a slower machine. The CI sample's characterisation and checks take 13577 transients and 1837 ngspice core-s on the faster machine (see The CI sample with the stored states as a stage).

### The cache, and what is trusted

build/cache holds one file for each part of a cell at a condition (the base session, or one setup, hold or pulse-width arc): its tables, with the transients and core-seconds it took. The name is a hash of the session deck, the netlist, the models, the measurement code (metherm/characterise.py, bench.py, probe.py, delay.py, constraints.py, pulse.py, passive.py, states.py, cells.py, logic.py, rules.py, search.py, stimulus.py, ngspice.py and the decks), the cell's description and its grid, and the keys of the cell's stored states (see Leakage), so a change to any of them runs the part again. Each file holds a checksum of its content. A file that is empty, truncated, garbled, changed since it was written, of another cell or condition, or replaced by `{}` is named on stderr and simulated again; it is never trusted. `make clean` removes build/ and with it the cache; `rm -rf build/cache` removes the cache of the parts alone, and `rm -rf build/states` that of the stored states.

A part is cached only when it has finished. Ctrl-C or SIGTERM to `make` or to `bin/metherm` stops every ngspice session that the run started: the command ends its pool of workers, each session dies with its worker, and a command that a make recipe started in the background dies with the recipe's shell. A transient that ngspice reports interrupted is an error of its session, never a failed trial, so a rerun after a stopped run gives what a clean run gives.

Every file that a later stage reads (tables, check results, grids, Liberty, the merged library, the kit's files) is written under a temporary name and renamed, so a full disk leaves the earlier file or none, never half of one. `bin/metherm liberty` removes a cell's file of an earlier run before it decides, so a cell that its checks leave out is absent from the merge, and `bin/metherm merge` merges only the cells that it names (default every cell of cells.toml), saying which have no file. A file-system error (a read-only build folder, a full disk) ends the command in one line that names the path, with a non-zero exit.

cells.toml is read against its schema: a key that metherm does not read, a cell without timing arcs or without an arc to its output, an arc listed twice (the same pin, related pin, timing_type and when) and a cell described twice are refused with the file, the cell and the key named, before any run.

## Flow

Each stage reads the files of the stage before it.

| stage | command | writes |
|---|---|---|
| kit | `bin/metherm kit` | build/kit: each cell cut from the kit netlist with its PM_ subcircuits, MOS lines renamed to N and W= dropped for OSDI; cells.json with ports and LEF area; header.json from the kit's SEQ RVT TT Liberty header |
| probe | `bin/metherm probe` | nothing; prints each cell's output swing with the clock held at each level, and fails for a cell whose description disagrees (characterise runs the same probe first) |
| idle | `bin/metherm idle` | build/states (the stage that characterise runs first, see Leakage); prints each state's idle point as a Markdown table: the setting that stood (the held transient, or the tied or free operating point and its try), the output and storage nets, the supply currents and the leakage, and with `--before REPORT` the core-s of an earlier report beside each cell's |
| characterise | `bin/metherm characterise` | build/states first, then build/tables/CELL/COND.json, joined from the parts of each cell and condition: a base session (probe, leakage, delay arcs, pin capacitance, passive power) and one session for each setup, hold or pulse-width arc, run side by side and each cached in build/cache with a checksum (see Running) |
| check | `bin/metherm check` | build/checks/COND/CELL.json with the verdict of the own checks (below), build/checks/COND/report.md, and build/grid/CELL.json for a table that had to grow |
| liberty | `bin/metherm liberty` | build/lib/COND/CELL.lib, one whole library per cell that passed its checks on the tables now built, with values to 5 significant digits, a tab a level, and a template group of the cell's own for each grown index grid, so that SDFHx1 with every state and one added point an axis stays under 50 KB (design review V4) |
| merge | `bin/metherm merge` | build/lib/COND/metherm_COND.lib from the per-cell files of the cells named, which signoff reads |

Cells are described in cells.toml as the kit spells them: inputs, the output with its function, the ff or latch group in Liberty's syntax, the arcs with their when conditions, and the internal nets that hold the state, each with its level as a function of inputs and variables (see Leakage). The groups, functions and when conditions are written to Liberty as given (with sdf_cond beside each when), and the stimulus of every deck follows from the same entries (see Measurement). A cell of a known class needs an entry and no new code. Conditions are named like tt_0p70v_25c (tt_0p55v_m40c for minus 40 C). A temperature outside -40 to 125 C is written with a comment that the tables are a model extrapolation.

Units, thresholds, slew derate, default_max_transition and the table templates are read from the kit header with liberty-parser and written back unchanged; a test parses the written header and compares it field by field. No table or cell value is read from a shipped Liberty file.

## Measurement

All points of one cell and condition run in one ngspice session in pipe mode. The session loads decks/cell.sp (the cell, its supplies, one PWL source per input and a load capacitor) once, and each trial is a control block rendered from a template in decks/, which alters the sources and the load, runs one transient, and prints its measures. Inputs are straight ramps whose 10 to 90 % time is the index slew, so no normalized_driver_waveform is written. The session saves only the vectors its measures read and destroys each plot after its point.

No transient depends on an unseeded DC operating point with full supplies, which does not converge at -40 C (DHLx1 and DFFHQNx1) nor for DLLx1 at ss_0p63v_100c. Every transient of the session's own circuit starts with all sources at 0 V. The supply, and every input that starts high, ramps to VDD in 20 ps, and the first edge comes 40 ps later (both scaled with the condition's pace, the square of 0.70 V over VDD, times 1.6 at ss and 0.8 at ff). The priming sequence then stores the state. Where the output swings after power-up, the event waits 25 ps a femtofarad of load for it. The state reached this way is that of a cell that has just switched. A cell that has sat for microseconds differs in stack nodes between transistors that are off. DHLx1 D-Q rise at 5 ps and 0.72 fF is 21.89 ps at the event, and 22.26 ps after 20 ns of idling, against 22.35 ps from the DC operating point. Delay, slew, energy and capacitance trials take the ramped start. Constraint and pulse-width trials take both histories (see below).

Every trial is written as a sequence of input events, and metherm/logic.py, an evaluator of Liberty's Boolean syntax (function, next_state, clear, preset, clear_preset_var1 and 2, enable, data_in and statetable), steps the cell's state through it. From the cell's description it gives:

- the states that the cell can hold with its inputs still, for leakage, pin capacitance and passive power (8 for DFFHQNx1, 6 for each latch, 32 for SDFHx1);
- the priming sequence of each state, the shortest series of input changes from power-up (found breadth first), as fast edges 60 ps apart, with the settling time of the output after any that moves it;
- the side states of each arc: those in which the related edge moves the output as the arc says, or the constrained pin's edge changes what the cell stores, under the arc's when; an arc with none, such as D's setup with when "SE", is refused when cells.toml is read;
- the output level that each trial must end with.

Where a delay arc has more than one side state (SDFHx1 CLK-QN has four for each edge: SE and the unselected data input), each is run at the smallest and at the largest slew and load, and the table is taken in the slowest (the delays of every state are kept with the tables). Where a constraint's when leaves a pin free (SI in D's setup when "!SE") or allows two states (SE's when "(D&!SI)|(!D&SI)"), each point is searched in one state and its value run in each other, and a state where it fails is searched upward from there, so the most demanding value is written. The state that set the last value goes first at the next point.

Before any trial, the cell probe holds the clock low in one transient and high in another while data rises and falls. The swing is the smaller of the output's moves over data's high phase and over its low phase, as a share of VDD. The data input is the first whose toggle changes what the cell stores (D of SDFHx1 with SE and SI low). A latch must follow data by at least 90 % at its enable level and by less than 10 % at the other, and a flop by less than 10 % at both. A cell that disagrees is refused with both swings printed, and nothing of it is characterised.

| template | trial | figures |
|---|---|---|
| delay.ctl | a clock or data edge at each slew and load index | cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power |
| probe.ctl | data rising and falling with the clock held at one level | the output's swing |
| constraint.ctl | a data edge at a separation from the closing clock edge | setup and hold |
| pulse.ctl | one clock pulse of a given width, with data at the level that the pulse must store | min_pulse_width |
| sweep.ctl | one input's edges away from a state and back, at each slew in turn, where both leave the output alone | passive rise_power and fall_power per state, one transient a table pair |
| energy.ctl | one input edge that leaves the output alone, where the other edge does not (a flop's capturing clock edge), and in the own checks | passive rise_power or fall_power per state |
| capacitance.ctl | an input edge at 20 ps in every state, over 40 ps, or until the output has settled where it follows the pin (a transparent latch's D, a flop's CLK) | rise_capacitance, fall_capacitance (largest over states) |
| prime.ctl, held.ctl, idle.sp, idle.ctl | each state primed by a transient and held for 1 ms with the inputs at its levels, and where that leaves the state two operating points (see Leakage) | leakage_power per state, cell_leakage_power (mean) |
| start.sp | the circuit of a constraint or pulse-width trial, every node held at a stored state for its initial operating point | the switched and idle histories, the switching itself, and the power-up start of the study of the histories |

Internal energy is the supply's energy over the window, less the cell's mean leakage over the window and, for a rising output, the load's energy. A passive edge is taken after a fast toggle of its pin away from the state and back, unless that toggle would move the output, because a pin that has not moved since power-up leaves internal nodes where the supply ramp put them (design review V2). A sweep of DFFHQNx1's D agreed with single trials within 0.4 %, and tests/test_scan.py holds a sweep of SDFHx1's SE to single trials within 2 % or 0.002 fJ. The load's charge is its current integrated over the same time points as the supply's, not C times V(final). At a 46 fF load the internal energy is about 0.57 fJ of 23 fJ drawn, and the supply integral at the trial's step limit (a fiftieth of the window, 34 ps there) is 0.15 % short, so C times V(final) left 0.035 fJ of integration error in the difference. The two integrals share that error, so their difference does not carry it.

Setup and hold are searched on the separation between the 50 % points of the data and clock edges. Each rule has a continuous quantity as well as its verdict: the pushout past its 10 % limit, or the output's move toward the other rail past its 10 % limit. The search (metherm/search.py) is regula falsi (Illinois) on that quantity inside a pass and fail bracket, and ends on a bracket of 0.5 ps or less, whose passing end is written. A point starts from the value that its neighbours predict (a plane through three entries already found, or a line along the row), with the previous point's slope, and the table is taken row by row, each row the other way round. Where a rule fails at a cliff, with no quantity on the failing side (a latch that stops capturing, a pulse that stores nothing), the passing side's slope and the quantity at which the neighbour failed are extrapolated, and a one-sided prediction that misses is not used again in that search. The first point of a table starts from -100 to +200 ps, widened by doubling at most four times. The relaxed delay is taken with the data edge 1 ns from the clock edge, once for each slew of the edge that the delay runs from (the clock for a flop, the data for a latch's D-Q), since the other slew moves it by hundredths of a ps. A search that has not closed after 30 trials fails.

A constraint depends on how long the cell has held its state, so every constraint and pulse-width trial starts from a stored state in one of two histories:

| history | every node of the circuit at the start | stands for |
|---|---|---|
| switched | at the end of a switching into the state from the idle solution of the nearest state that the cell holds with the other stored value, after the priming's own spacing (60 ps at tt and 0.70 V after the last edge, with the output's settling where that edge moved it) | a cell that has just switched after sitting in the other value, as in a clocked design |
| idle | at the state's idle point (the end of its held transient, see Leakage), the one that leakage is taken at | a cell that has sat in the state, as behind a gated clock, and signoff's own decks |

The nearest state with the other stored value keeps the inputs where they hold either value (a flop, a closed latch). A transparent latch has no other value with the same inputs, so its enable closes with the data inverted, and it holds what it last passed (DHLx1 with CLK, D and Q high starts from CLK, D and Q low); an asserted clear or preset is released. The evaluator gives the shortest series of input changes from there that stores the state (design review L1). The switching is one transient a state in the stage of stored states, from the other state's idle solution, at the bench's fine accuracy with steps of at most 0.5 ps (scaled with the pace), and its node file is cached in build/states under the other state's key, the state, the events, the dwell and the transient settings (L4). Nodes between transistors are still moving at its end: against a plain deck written out in tests/test_switched.py, a node of SDFHx1 came out 1.42 mV off at the priming's coarse accuracy after a 0.2 ns dwell and 1.3 mV off at the fine accuracy's step limit of 3.4 ps after the priming's spacing, and within 1 mV at 0.5 ps.

The histories before this change were this idle one and a ramped one, the end of the priming from power-up. Nodes that the priming does not drive start near 0 V there, a state no running design presents, and decks written apart from the bench found SDFHx1's setup of a rising SE 2 to 3 ps above what was written (design review L2). The study of the histories (reports/history_study.md, `bin/metherm histories`) searched the corners and centre of every setup and hold table of SDFHx1, DFFHQNx1 and DHLx1, in each side state, at tt_0p70v_25c and tt_0p55v_m40c, from power-up, from the switching with dwells of 0 (the priming's spacing), 0.2, 0.5, 1, 2, 5 and 10 ns (scaled with the pace), and idle: 2,880 searches (runs of 2026-12-22). The constraints fall as the dwell grows (SDFHx1's hold of a falling D at 320/320 ps and tt_0p55v_m40c: 23.92 ps at 0, 22.64 at 0.2 ns, 16.34 at 10 ns, 5.71 idle), so power-up, whose dwell is the priming's spacing, led the switching at 0.2 ns by up to 1.21 ps. At the same spacing the switching reaches power-up everywhere within 0.18 ps, under the search's resolution of 0.5 ps, so power-up sets no more demanding entry and the histories stay two. The larger of the switched and idle values falls below the largest of every start by at most 0.37 ps (DHLx1 setup of a falling D at 320/320 ps, tt_0p70v_25c, where a 10 ns dwell gave 27.02 ps against 26.65 idle). The study's switchings ran at the fine accuracy's own step limit, before the limit of 0.5 ps that the written tables take.

The trial's circuit is sourced in the session with the node file as .ic lines and without uic, so ngspice holds every node at its value for the initial operating point and then lets it go. The first edge follows 20 ps later (scaled with the pace). Started with uic, DHLx1's D-Q at tt_0p55v_m40c came out 2.2 ps slower than in the transient that the priming continues, because nodes inside the transistor models that the file does not name start at 0 V; held, it agreed within 0.002 ps (design review Y1). Each side state and history has relaxed runs of its own.

Each point of a table is searched in the history that set the value before it (the switched one at the first point), in the order above, and each corner and the centre in the other history as well. Once the two differ at one of them by more than the resolution (0.5 ps), every point is also run in the other history, those searched before included, and a failure there is searched upward. The larger value is written, and the history that set it is kept with the entry (`histories` in build/tables; `bin/metherm tally` counts them by timing type). The idle history can be far more demanding: DHLx1 setup of a falling D at 160/320 ps and tt_0p55v_m40c is 63.72 ps idle against about 52 ps ramped (design review Y3).

A written value must pass at every separation above it. Where a rule is flat, its quantity moving by less than 1 % of its limit a ps, it can cross the limit more than once. So where the search's own passing trials (1 ps or more apart, or else the bracket's two ends) show it flat, the search walks upward in 1 ps steps until the quantity is 1 % of its limit clear, or for 4 ps, and searches upward again from any failure. A replay that passes within 1 % of the limit is walked the same way. Constraint and pulse-width trials take a step limit of 4 ps (scaled with the pace), because a flat rule magnifies every error of the delay: at DHLx1's point above, 1 % of the relaxed D-Q moves the answer by 5.5 ps, and at a fiftieth of the transient the pushout crossed its limit three times between 48 and 52 ps (design review V7, Y2).

| arc | a separation passes when |
|---|---|
| flop setup and hold | QN settles within 10 % of VDD of the captured value, and CLK-QN is at most 10 % above relaxed |
| latch setup (closing edge) | Q settles to the new value, and D-Q from the D edge is at most 10 % above relaxed |
| latch hold (closing edge) | Q stays within 10 % of VDD of its stored value over the whole window, and ends there |
| min_pulse_width (clock pulse) | the output holds the value that the pulse stores, within 10 % of VDD, over the second half of the settling time after the pulse, and ends there |

min_pulse_width is written on CLK, on the slews of the kit's mpw_constraint_template and the middle of its last interval (240 ps), where the width bends: between the kit's 160 and 320 ps, DHLx1's high pulse when D at 236.88 ps and tt_0p55v_m40c was 2.06 ps above the table in the bench's own idle history and 2.62 ps in decks written apart, and every pulse-width table of the four cells at tt_0p70v_25c lay 1.5 to 1.97 ps below its direct value at 240 ps (runs of 2026-12-22). It is written for every pulse level that changes what the cell stores in some state that its when allows: both pulses of a flop (rise_constraint for a high pulse, fall_constraint for a low one) and the enable pulse of a latch. A pulse out of a latch's enable stores nothing, so no width of it fails (design review U4). The whens name the value that the pulse stores (D and !D, and for SDFHx1 "(SE&SI)|(!SE&D)" and its complement). The cell first holds the other value, and the pulse must store it. The width runs between the pulse's 50 % points. A pulse narrower than its own ramps is a runt, whose two ramps meet where they cross, so at a 320 ps slew the flop's 92 ps high pulse peaks at 62 % of VDD. The search is that of setup and hold, on the output's excursion, from 0.5 to 200 ps for the first slew, and a width below 0.5 ps is never tried.

A trial that fails is never given a default. A missing or non-finite measure, a bracket that does not hold, or an ngspice error stops the cell and condition, prints the deck and the command log, and the run exits non-zero. BSIM-CMG through OSDI now and then collapses ngspice's time step on a slow ramp, and at -40 C also while the supply comes up. Such a transient is run again with the other truncation setting, then with a quarter of the step limit, then with the supply ramp twice and half as long (the inputs that start high with it), and the count of retries is printed.

## Leakage

Leakage is taken at the idle point of each state, the DC state that a cell reaches after sitting in it. A short transient is no substitute at -40 C: in DHLx1 at tt_0p55v_m40c with CLK high and D low the supply current is still falling after 1 us, and the 200 ns window of an earlier run wrote 18.96 pW where the operating point gives 9.89 pW.

- The priming transient stores the state, as for any trial, and ngspice's wrnodev writes every node voltage at its end.
- A held transient starts from those voltages (held for its initial operating point, then released) with the inputs at the state's levels, and runs for 1 ms with its step free to grow to 100 us. Its end stands where the output and every storage net of cells.toml lie within 10 % of VDD of the rails that the evaluator gives for the state, and the supply currents close (below). The currents are averaged over the second half of the hold, since at one time point the supply's current scatters by about 0.7 pA in 13 pA at ss_0p50v_m40c.
- Where the held transient leaves the state or its currents do not close, two operating points follow, seeded from the priming. A first one ties the output and the storage nets to their rails through 10 kohm each, and its ties may carry no more than the leakage current, since a state that the cell does not hold makes them fight its drivers with microamperes. A second one, seeded with the first one's solution and taken with the options that the first converged with, ties nothing, and stands where it holds the state. Otherwise the tied one stands, and `bin/metherm idle` says which.
- Leakage is VDD times the current back into the sources at 0 V (VSS and the inputs held low). The current out of those at VDD must agree with it within 10 %.

The states are a stage of their own, ahead of the sessions that read them: `bin/metherm characterise` solves every state of each cell and condition in a pool job of its own and stores its priming, its idle solution, the leakage and how it was reached in build/states/CELL/COND, one checked entry a state. The entry's key covers the kit files, the session deck (with the condition), the header, the cell's description without its arcs, the state, and metherm/states.py, bench.py, stimulus.py, ngspice.py, logic.py, cells.py and the decks that solve it, and the keys of a cell's states enter the key of each of its parts. Every part and every session of the own checks reads the node files and solves no state, a stopped run keeps each state it finished, and a grid grown at another condition leaves them alone. An entry that is empty, truncated, changed or holds a garbled node file is named on stderr and solved again, and one of another cell, condition, state or key is refused. The solution of every state is also kept with the tables (`idle`).

Both the held transient and the operating points are taken on build/kit/CELL.dc.sp, a copy of the netlist whose parasitic resistors are raised to at least 1 ohm. The kit's go down to 0.03 ohm, and with them the currents do not close: DHLx1 at tt_0p55v_m40c gave 21.19 pA out of the sources at VDD against 17.66 pA back at an operating point, and at the end of a held transient at tt_0p70v_25c the current out was 10 % high while the current back agreed with the operating point. With 1 ohm they came within 0.3 % at reltol 1e-3 (3 % at 1e-4), and the drop across such a resistor is under a microvolt.

Newton through BSIM-CMG at -40 C is fragile, which is why the held transient comes first. For DFFHQNx1 with CLK high, D low and QN high at tt_0p70v_m40c, the free operating point seeded from the end of a held transient converged with QN at 0 V, while the transient itself holds QN at 0.70 V (design review X4, K3). At the cold end the operating points spent most of their time in settings that fail: on the tree before the held transient, SDFHx1's 32 states took 1,379 core-s at ss_0p50v_m40c (see Idle points at the cold end). Operating points take ngspice's Sparse solver, because with KLU, which the transients take, a state of every cell at ss_0p70v_m40c stopped on a singular matrix, tied or not. Each point is tried with ngspice's DC iteration limit (itl1) at 2000, then with looser node and current tolerances (vntol 1e-5 and abstol 1e-9, then vntol 1e-4), then at reltol 1e-2, then with 20000 iterations and 100 gmin and source steps, and each setting with every node seeded and with the nodes that resistors join to a source left out. The closure of the supply currents holds the looser tolerances to account. A state that holds with neither the held transient nor any of the ten settings fails the cell and condition with ngspice's message.

## Own checks

signoff runs its own ngspice against our delay and slew tables, but compares constraints, capacitance, leakage and energy only roughly. `bin/metherm check` holds the rest to the specification's bounds with direct runs, after characterisation and before any Liberty is written. Each cell and condition gets a bench session of its own, and the worst point decides.

| check | points | bound |
|---|---|---|
| unseen points of delay, slew and internal-power tables | diagonal midpoints, and the last interval of each axis at the first interval of the other (8 per 7x7 table); every interval midpoint of a 7x1 passive table, a pin's two edges swept in one transient where both leave the output alone; with `--every`, every interval in both axes | delay and slew 5 % or 2 ps, energy 5 % or 0.5 fJ |
| unseen points of setup and hold tables | the diagonal midpoint at 60/60 ps, the last interval of each axis at 7.5 ps in the other, and the centre of the last cell in both axes at 240/240 ps (with `--every`, every interval in both axes), each searched from the interpolated value in every side state, in the history of the entry below it, and raised in the other history, the most demanding taken; a point whose error lies within the search's resolution of the bound (over 1.5 ps) is searched again to 0.1 ps before it passes, since a 0.5 ps search can pass an error of 2.4 ps as 2.0 | 2 ps |
| unseen points of pulse-width tables | the middle of the middle interval (60 ps) and of the last (280 ps, since 240 ps is an entry), as setup and hold, searched again to 0.1 ps near the bound; with `--every`, every interval | 2 ps |
| constraints at the grid | four corners and the centre of every setup and hold table, both ends and the centre of every pulse-width table, in every side state | the written value passes 2 ps above in every state and both histories; in the history that set it, it fails 2 ps below in at least one state or, where a failing band narrower than 2 ps lets that pass, one resolution (0.5 ps) below |
| internal energy against a second simulation | three entries, those above 0.4 fJ in magnitude first, of each arc's internal-power table and of the passive table of each pin and edge that holds the pin's largest energy | 5 % with a 0.02 fJ floor at entries above 0.4 fJ, else 5 % or 0.5 fJ |

An unseen point is compared with the table's bilinear interpolation on its own index values, as OpenSTA reads it. The second simulation (decks/second_energy.sp) runs alone in batch mode, from the same ramped start as the bench, with a step limit a tenth of the bench's or 2 ps, whichever is larger. It integrates the supply charge over a window 2 ns longer than the bench's (scaled with the condition's pace), takes the state's own quiescent current at the end of that window in place of the cell's mean leakage, and takes C times VDD times V(final) off a rising output. It also requires the output to make the edge that the table names. The 0.02 fJ floor is there because most flop energies lie below 0.5 fJ, where 5 % or 0.5 fJ would pass a halved table or one with rise and fall swapped. A table whose entries all lie below 0.4 fJ is still held to 0.5 fJ, so a halved one passes. 86 of the 162 internal-power tables of the four cells at tt_0p70v_25c are of that kind (run of 2026-12-21), and tests/test_checks.py keeps the case as a listed miss (xfail). The second simulation covers every arc's table, but of the passive tables only the one of each pin and edge that holds the pin's largest energy (before SDFHx1 it covered every passive table; its 128 passive tables would add about 400 batch runs to CI). The unseen points cover every passive table, each pin's two edges swept in one transient.

A table that misses at an unseen point gains the point's slew and load as index values on the grid of its arc (build/grid/CELL.json, shared by every condition of the cell). The kit's points stay, only the new entries are simulated, and the checks run again. After two such rounds a cell that still misses, or that misses the plus-and-minus 2 ps runs or the second simulation, is left out. `bin/metherm liberty` then writes no file for it, and `bin/metherm check` fails until signoff/pending lists it as `metherm:liberty:CELL/CONDITION/present` with its measured error. An accuracy check never stands on that list as a row of its own. `bin/metherm pending`, which prints the list at the end of `make check`, fails when a row names one (signoff's arcs or reference, unseen points, held-out conditions, whole paths, kit median). The one exception is a row of signoff's own arcs or reference check whose reason starts with `tool:`, where signoff itself cannot run the check and an own check stands in and fails CI when missed.

signoff's arcs decks start from the DC operating point with the full supply. At tt_0p55v_m40c that needs more than ngspice's default of 100 Newton iterations, so signoff/metherm-box.toml sets `options = "itl1=2000"` under `[spice]`, and its arcs check runs every item there. Before, the arcs item stood in signoff/pending as a `tool:` row, and that row did not hold: the key had not been tried.

## Cells

| cell | class | arcs |
|---|---|---|
| DFFHQNx1_ASAP7_75t_R | flop, rising CLK | CLK-QN rising_edge; D setup_rising, hold_rising; CLK min_pulse_width high and low, when D and !D |
| DHLx1_ASAP7_75t_R | latch, transparent while CLK is high | D-Q combinational; CLK-Q rising_edge; D setup_falling, hold_falling; CLK min_pulse_width high, when D and !D |
| DLLx1_ASAP7_75t_R | latch, transparent while CLK is low | D-Q combinational; CLK-Q falling_edge; D setup_rising, hold_rising; CLK min_pulse_width low, when D and !D |
| SDFHx1_ASAP7_75t_R | scan flop, rising CLK, next_state "(SE&SI)\|(!SE&D)" | CLK-QN rising_edge (slowest of four side states); D setup_rising, hold_rising when "!SE"; SI setup_rising, hold_rising when "SE"; SE setup_rising, hold_rising, both edges, when "(D&!SI)\|(!D&SI)"; CLK min_pulse_width high and low, when "(SE&SI)\|(!SE&D)" and its complement; 32 leakage states and a passive group for each pin and state |

Everything else of the specification that is not built yet stands in signoff/pending, which CI prints.

## Results

The figures below come from the runs of 2026-12-21 of the change that gave constraints two histories (`make samples report` on its code with up to eight sessions side by side on an 8-core machine, then signoff on the libraries written). The CI sample is the four cells at tt_0p70v_25c (kit TT models, 0.70 V, 25 C) and DHLx1 at tt_0p55v_m40c.

### The CI sample, cell by cell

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

### Transients a constraint point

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

### Accuracy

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

### Leakage from the idle operating point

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

### Beyond the CI sample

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

### Idle points at the cold end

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

### The CI sample with the stored states as a stage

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

### The CI sample with the switched history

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

### Against the samples of the run before

Against the committed samples of 3f1af7b, 274 constraint and pulse-width entries at index values that both hold moved by more than 1 ps, 235 of them up. The idle history set 164 of them and the ramped one 110. Delay, slew, energy, leakage and capacitance entries did not move, since their trials did not change.

| cell, condition | entries moved by more than 1 ps | largest move |
|---|---|---|
| DFFHQNx1, tt_0p70v_25c | 44 | hold_rising fall_constraint at 320/320 ps, 40.26 to 42.28 ps (ramped) |
| DHLx1, tt_0p70v_25c | 33 | min_pulse_width when D at 320 ps, 71.66 to 73.82 ps (idle) |
| DLLx1, tt_0p70v_25c | 38 | setup_rising rise_constraint at 10/320 ps, 22.50 to 24.98 ps (idle) |
| SDFHx1, tt_0p70v_25c | 85 | SE setup_rising rise_constraint at 320/20 ps, 72.19 to 74.49 ps (ramped) |
| DHLx1, tt_0p55v_m40c | 74 | setup_falling fall_constraint at 160/320 ps, 47.95 to 63.72 ps (idle) |

At tt_0p55v_m40c the idle history raised the latch's setup of a falling D by 4 to 15 ps at slow clock edges. A latch that has sat with CLK high has its stack nodes near the rails (n_m10_d at 0.023 V after a 16 us hold in the decks written apart, against 0.210 V just after the priming), and its D-Q is slower: by 0.9 % in the relaxed run (93.62 against 92.87 ps in those decks) and by 2.9 % near the limit (104.25 against 101.31 ps at a 56 ps separation). The pushout curve there gains only 0.2 ps of D-Q a ps of separation, so the difference becomes 12 ps of setup.

## Repository

| path | holds |
|---|---|
| metherm/, bin/metherm | the characteriser and its command |
| decks/ | the session deck and the trial templates |
| cells.toml, conditions.toml | cell descriptions; the condition grid, the kit's corners and the CI sample, which the code reads |
| signoff/ | signoff configuration, the locked limits and the pending list |
| samples/tt_0p70v_25c/, samples/tt_0p55v_m40c/ | the per-cell Liberty of the CI sample, as built by `make samples` |
| reports/ | short reports of named runs, as written by `make report`, `bin/metherm histories`, `bin/metherm compare` and tests/apart_round.py |
| tests/ | pytest; tests/cases for inputs we write, tests/fixtures for files taken from elsewhere, tests/faults for planted bugs (each run by signoff as a [[fault]] of a configuration); tests/apart_round.py, run on request, searches off-grid constraint points with the decks written apart from the bench |
| doc/design_review.rst | the review findings with the test or run that covers each |

Each kind of measurement is a module of its own whose functions take a bench, so a new rule or kind of figure adds a module or a function there, not lines in one class:

| module | measures or holds |
|---|---|
| metherm/bench.py | one cell at one condition in one ngspice session: the session deck, the PWL sources, the priming sequence from power-up, one trial rendered from a template, failures |
| metherm/probe.py | the cell probe's output swings, and the refusal of a description that disagrees with them |
| metherm/delay.py | delay, slew and arc energy tables, and the side state that each is taken in |
| metherm/constraints.py | setup and hold: the trial, the pass test of each rule, the search over side states and histories, the tables |
| metherm/pulse.py | min_pulse_width, on the same search |
| metherm/passive.py | pin capacitance, leakage and passive internal energy |
| metherm/states.py | stored states: the stage and its entries, the priming transient, the held transient and the operating points behind it, the switching from the other stored value, and the start of a trial in each history |
| metherm/histories.py | the study of the histories (`bin/metherm histories`), and the count of the history that set each entry (`bin/metherm tally`) |
| metherm/characterise.py | the run of one cell and condition: its parts, the cache, the assembly of the tables |
| metherm/checks.py | the own checks |
| metherm/compare.py | every number of one Liberty file that differs from another's, for `bin/metherm compare BEFORE AFTER` when samples are rebuilt |
