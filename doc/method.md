# Method

We measure a cell at a condition in ngspice sessions of its own, on the kit's post-layout netlist with the BSIM-CMG models. Every state that the cell can hold is solved first to its idle point and stored. Each trial is then one transient driven by straight input ramps, and its events follow from the cell's description. Delay, slew, energy and capacitance start from a ramped power-up. Setup, hold and pulse width start from a stored state in each history that a running cell can present, and the most demanding value is written. Our own checks then run unseen points and margins directly, before any Liberty is written.

## Stages

Each stage reads the files of the stage before it, in the order of the Flow table of the README.

- `bin/metherm kit` cuts each cell from the kit netlist with its PM_ subcircuits, renames the MOS lines to N and drops W= for OSDI. It writes cells.json with the ports and LEF area, and header.json from the kit's SEQ RVT TT Liberty header.
- `bin/metherm probe` writes nothing. It prints each cell's output swing with the clock held at each level and fails for a cell whose description disagrees, and characterise runs the same probe first.
- `bin/metherm idle` solves the stage of stored states (see Leakage) and prints each state's idle point as a Markdown table: the setting that stood (the held transient, or the tied or free operating point and its try), the output and storage nets, the supply currents and the leakage. With `--before REPORT` it puts the core-s of an earlier report beside each cell's.
- `bin/metherm characterise` solves the stored states first, then joins build/tables/CELL/COND.json from the parts of each cell and condition. These are a base session (probe, leakage, delay arcs, pin capacitance, passive power) and one session for each setup, hold or pulse-width arc, run side by side and each cached in build/cache with a checksum.
- `bin/metherm check` writes build/checks/COND/CELL.json with the verdict of the own checks, build/checks/COND/report.md, and build/grid/CELL.json for a table that had to grow.
- `bin/metherm liberty` writes build/lib/COND/CELL.lib, one whole library per cell that passed its checks on the tables now built. Values have 5 significant digits, each level is indented by a tab, and each grown index grid has a template group of the cell's own, so that SDFHx1 with every state and one added point an axis stays under 50 KB (design review V4).
- `bin/metherm merge` writes build/lib/COND/metherm_COND.lib, which signoff reads, from the per-cell files of the cells named.

Cells are described in cells.toml as the kit spells them: inputs, the output with its function, the ff or latch group in Liberty's syntax, the arcs with their when conditions, and the internal nets that hold the state, each with its level as a function of inputs and variables (see Leakage). The groups, functions and when conditions are written to Liberty as given (with sdf_cond beside each when), and the stimulus of every deck follows from the same entries (see Measurement). A cell of a known class needs an entry and no new code. Conditions are named like tt_0p70v_25c (tt_0p55v_m40c for minus 40 C). A temperature outside -40 to 125 C is written with a comment that the tables are a model extrapolation.

Units, thresholds, slew derate, default_max_transition and the table templates are read from the kit header with liberty-parser and written back unchanged; a test parses the written header and compares it field by field. No table or cell value is read from a shipped Liberty file.

## The cache, and what is trusted

build/cache holds one file for each part of a cell at a condition (the base session, or one setup, hold or pulse-width arc): its tables, with the transients and core-seconds it took. The name is a hash of the session deck, the netlist, the models, the measurement code (metherm/characterise.py, bench.py, probe.py, delay.py, constraints.py, pulse.py, passive.py, states.py, cells.py, logic.py, rules.py, search.py, stimulus.py, ngspice.py and the decks), the cell's description and its grid, and the keys of the cell's stored states and of their switched and moved starts (see Leakage and Histories), so a change to any of them runs the part again. Each file holds a checksum of its content. A file that is empty, truncated, garbled, changed since it was written, of another cell or condition, or replaced by `{}` is named on stderr and simulated again; it is never trusted. `make clean` removes build/ and with it the cache; `rm -rf build/cache` removes the cache of the parts alone, and `rm -rf build/states` that of the stored states.

A part is cached only when it has finished. Ctrl-C or SIGTERM to `make` or to `bin/metherm` stops every ngspice session that the run started: the command ends its pool of workers, each session dies with its worker, and a command that a make recipe started in the background dies with the recipe's shell. A transient that ngspice reports interrupted is an error of its session, never a failed trial, so a rerun after a stopped run gives what a clean run gives.

Every file that a later stage reads (tables, check results, grids, Liberty, the merged library, the kit's files) is written under a temporary name and renamed, so a full disk leaves the earlier file or none, never half of one. `bin/metherm liberty` removes a cell's file of an earlier run before it decides, so a cell that its checks leave out is absent from the merge, and `bin/metherm merge` merges only the cells that it names (default every cell of cells.toml), saying which have no file. A file-system error (a read-only build folder, a full disk) ends the command in one line that names the path, with a non-zero exit.

cells.toml is read against its schema: a key that metherm does not read, a cell without timing arcs or without an arc to its output, an arc listed twice (the same pin, related pin, timing_type and when) and a cell described twice are refused with the file, the cell and the key named, before any run.

## Measurement

### Sessions and starts

All points of one cell and condition run in one ngspice session in pipe mode. The session loads decks/cell.sp (the cell, its supplies, one PWL source per input and a load capacitor) once, and each trial is a control block rendered from a template in decks/, which alters the sources and the load, runs one transient, and prints its measures. Inputs are straight ramps whose 10 to 90 % time is the index slew, so no normalized_driver_waveform is written. The session saves only the vectors its measures read and destroys each plot after its point.

No transient depends on an unseeded DC operating point with full supplies, which does not converge at -40 C (DHLx1 and DFFHQNx1) nor for DLLx1 at ss_0p63v_100c. Every transient of the session's own circuit starts with all sources at 0 V. The supply, and every input that starts high, ramps to VDD in 20 ps, and the first edge comes 40 ps later (both scaled with the condition's pace, the square of 0.70 V over VDD, times 1.6 at ss and 0.8 at ff). The priming sequence then stores the state. Where the output swings after power-up, the event waits 25 ps a femtofarad of load for it. The state reached this way is that of a cell that has just switched. A cell that has sat for microseconds differs in stack nodes between transistors that are off. DHLx1 D-Q rise at 5 ps and 0.72 fF is 21.89 ps at the event, and 22.26 ps after 20 ns of idling, against 22.35 ps from the DC operating point. Delay, slew, energy and capacitance trials take the ramped start. Constraint and pulse-width trials start from a stored state instead (see Histories).

### Stimulus from the cell's description

Every trial is written as a sequence of input events, and metherm/logic.py, an evaluator of Liberty's Boolean syntax (function, next_state, clear, preset, clear_preset_var1 and 2, enable, data_in and statetable), steps the cell's state through it. From the cell's description it gives:

- the states that the cell can hold with its inputs still, for leakage, pin capacitance and passive power (8 for DFFHQNx1, 6 for each latch, 32 for SDFHx1);
- the priming sequence of each state, the shortest series of input changes from power-up (found breadth first), as fast edges 60 ps apart, with the settling time of the output after any that moves it;
- the side states of each arc: those in which the related edge moves the output as the arc says, or the constrained pin's edge changes what the cell stores, under the arc's when; an arc with none, such as D's setup with when "SE", is refused when cells.toml is read;
- the output level that each trial must end with.

### Side states

Where a delay arc has more than one side state (SDFHx1 CLK-QN has four for each edge: SE and the unselected data input), each is run at the smallest and at the largest slew and load, and the table is taken in the slowest (the delays of every state are kept with the tables). Where a constraint's when leaves a pin free (SI in D's setup when "!SE") or allows two states (SE's when "(D&!SI)|(!D&SI)"), each point is searched in one state and its value run in each other, and a state where it fails is searched upward from there, so the most demanding value is written. The state that set the last value goes first at the next point.

### Cell probe

Before any trial, the cell probe holds the clock low in one transient and high in another while data rises and falls. The swing is the smaller of the output's moves over data's high phase and over its low phase, as a share of VDD. The data input is the first whose toggle changes what the cell stores (D of SDFHx1 with SE and SI low). A latch must follow data by at least 90 % at its enable level and by less than 10 % at the other, and a flop by less than 10 % at both. A cell that disagrees is refused with both swings printed, and nothing of it is characterised.

### Templates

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
| start.sp | the circuit of a constraint or pulse-width trial, every node held at a stored state for its initial operating point | the switched, idle and moved histories, the switching and the move themselves, and the power-up start of the study of the histories |

### Energies

Internal energy is the supply's energy over the window, less the cell's mean leakage over the window and, for a rising output, the load's energy. A passive edge is taken after a fast toggle of its pin away from the state and back, unless that toggle would move the output, because a pin that has not moved since power-up leaves internal nodes where the supply ramp put them (design review V2). A sweep of DFFHQNx1's D agreed with single trials within 0.4 %, and tests/test_scan.py holds a sweep of SDFHx1's SE to single trials within 2 % or 0.002 fJ. The load's charge is its current integrated over the same time points as the supply's, not C times V(final). At a 46 fF load the internal energy is about 0.57 fJ of 23 fJ drawn, and the supply integral at the trial's step limit (a fiftieth of the window, 34 ps there) is 0.15 % short, so C times V(final) left 0.035 fJ of integration error in the difference. The two integrals share that error, so their difference does not carry it.

### Constraint search

Setup and hold are searched on the separation between the 50 % points of the data and clock edges. Every setup, hold and pulse-width trial loads the output with the smallest load index of the kit's delay template (0.72 fF). Each rule has a continuous quantity as well as its verdict: the pushout past its 10 % limit, or the output's move toward the other rail past its 10 % limit. The search (metherm/search.py) is regula falsi (Illinois) on that quantity inside a pass and fail bracket, and ends on a bracket of 0.5 ps or less, whose passing end is written. A point starts from the value that its neighbours predict (a plane through three entries already found, or a line along the row), with the previous point's slope, and the table is taken row by row, each row the other way round. Where a rule fails at a cliff, with no quantity on the failing side (a latch that stops capturing, a pulse that stores nothing), the passing side's slope and the quantity at which the neighbour failed are extrapolated, and a one-sided prediction that misses is not used again in that search. The first point of a table starts from -100 to +200 ps, widened by doubling at most four times. The relaxed delay is taken with the data edge 1 ns from the clock edge, once for each slew of the edge that the delay runs from (the clock for a flop, the data for a latch's D-Q), since the other slew moves it by hundredths of a ps. A search that has not closed after 30 trials fails.

A written value must pass at every separation above it. Where a rule is flat, its quantity moving by less than 1 % of its limit a ps, it can cross the limit more than once. So where the search's own passing trials (1 ps or more apart, or else the bracket's two ends) show it flat, the search walks upward in 1 ps steps until the quantity is 1 % of its limit clear, or for 4 ps, and searches upward again from any failure. A replay that passes within 1 % of the limit is walked the same way. Constraint and pulse-width trials take a step limit of 4 ps (scaled with the pace), because a flat rule magnifies every error of the delay: at DHLx1's setup of a falling D at 160/320 ps and tt_0p55v_m40c, 1 % of the relaxed D-Q moves the answer by 5.5 ps, and at a fiftieth of the transient the pushout crossed its limit three times between 48 and 52 ps (design review V7, Y2).

### Histories

A constraint depends on how long the cell has held its state and on what moved just before the trial, so every constraint and pulse-width trial starts from a stored state in one of three histories:

| history | every node of the circuit at the start | stands for |
|---|---|---|
| switched | at the end of a switching into the state from the idle solution of the nearest state that the cell holds with the other stored value, after the priming's own spacing (60 ps at tt and 0.70 V after the last edge, with the output's settling where that edge moved it) | a cell that has just switched after sitting in the other value, as in a clocked design |
| idle | at the state's idle point (the end of its held transient, see Leakage), the one that leakage is taken at | a cell that has sat in the state, as behind a gated clock, and signoff's own decks |
| moved | at the end of a move of one free input into its level, from the idle solution of the state with that input at its other level, after the priming's own spacing | a scan flop whose SI has just followed the previous flop of the chain, changing shortly after each rising clock edge, in the high phase just before this flop's low phase |

The nearest state with the other stored value keeps the inputs where they hold either value (a flop, a closed latch). A transparent latch has no other value with the same inputs, so its enable closes with the data inverted, and it holds what it last passed (DHLx1 with CLK, D and Q high starts from CLK, D and Q low); an asserted clear or preset is released. The evaluator gives the shortest series of input changes from there that stores the state (design review L1). The switching is one transient a state in the stage of stored states, from the other state's idle solution, at the bench's fine accuracy with steps of at most 0.5 ps (scaled with the pace), and its node file is cached in build/states under the other state's key, the state, the events, the dwell and the transient settings (L4). Nodes between transistors are still moving at its end: against a plain deck written out in tests/test_switched.py, a node of SDFHx1 came out 1.42 mV off at the priming's coarse accuracy after a 0.2 ns dwell and 1.3 mV off at the fine accuracy's step limit of 3.4 ps after the priming's spacing, and within 1 mV at 0.5 ps.

An input is free in a side state where the arc's when holds at either of its levels and the cell does not select it (SI of SDFHx1 when SE is low, `Cell.free_pins` in metherm/cells.py). For each side state and each free input, the moved history starts from the idle solution of the state with that input at its other level. The input moves into its level with a fast edge (10 ps), and the cell dwells the priming's own spacing (60 ps at tt and 0.70 V, scaled with the condition's pace) before the trial starts. The value falls as the dwell after the move grows, so the priming's spacing is the most demanding one: SDFHx1's low pulse at 160 ps with SE low and D and SI high, after SI rose, needs 73.36 ps at that spacing, 72.58 ps after 0.4 ns, 69.86 ps after 2 ns and 67.91 ps after 10 ns, against 66.74 ps switched and 65.96 ps idle (the bench's pulse search in each side state with its dwell set, run of 2026-12-23). The coupling comes from the scan mux: with SE low and D high its pull-up has no path to VDD, SI's rising edge couples the node between its SE and SI PMOS pair above the supply, and the clocked PMOS shares that charge onto the master's input when CLK falls. The move is one transient a state and input in the stage of stored states (32 for SDFHx1), and its node file is cached in build/states under the origin state's entry key, the state, the input, the events, the dwell and the transient settings.

An arc with no free input in any side state has the switched and idle histories only. These are every arc of DFFHQNx1, DHLx1 and DLLx1, and SDFHx1's SE setup and hold, whose when fixes D and SI. SDFHx1's D and SI setup and hold and its pulse widths take all three. In the moved history a point has one trial for each free input of each side state, so SDFHx1's pulse width when "(SE&SI)|(!SE&D)" has six over its four side states, since SE is free too where D and SI are equal.

Power-up is not a history. The end of the priming from power-up leaves the nodes that the priming does not drive near 0 V, a state no running design presents, and decks written apart from the bench found SDFHx1's setup of a rising SE 2 to 3 ps above the values searched from that start (design review L2). The study of the histories (reports/history_study.md, `bin/metherm histories`) searched the corners and centre of every setup and hold table of SDFHx1, DFFHQNx1 and DHLx1, in each side state, at tt_0p70v_25c and tt_0p55v_m40c, from power-up, from the switching with dwells of 0 (the priming's spacing), 0.2, 0.5, 1, 2, 5 and 10 ns (scaled with the pace), and idle: 2,880 searches (runs of 2026-12-22). The constraints fall as the dwell grows (SDFHx1's hold of a falling D at 320/320 ps and tt_0p55v_m40c: 23.92 ps at 0, 22.64 at 0.2 ns, 16.34 at 10 ns, 5.71 idle), so power-up, whose dwell is the priming's spacing, led the switching at 0.2 ns by up to 1.21 ps. At the same spacing the switching reaches power-up everywhere within 0.18 ps, under the search's resolution of 0.5 ps, so power-up sets no more demanding entry, and the switched history dwells the priming's spacing. The larger of the switched and idle values falls below the largest of every start by at most 0.37 ps (DHLx1 setup of a falling D at 320/320 ps, tt_0p70v_25c, where a 10 ns dwell gave 27.02 ps against 26.65 idle). The study's switchings ran at the fine accuracy's own step limit, before the limit of 0.5 ps that the written tables take.

The trial's circuit is sourced in the session with the node file as .ic lines and without uic, so ngspice holds every node at its value for the initial operating point and then lets it go. In every history the first edge follows 20 ps later (scaled with the pace). Started with uic, DHLx1's D-Q at tt_0p55v_m40c came out 2.2 ps slower than in the transient that the priming continues, because nodes inside the transistor models that the file does not name start at 0 V; held, it agreed within 0.002 ps (design review Y1). Each side state and history, and in the moved history each free input, has relaxed runs of its own.

Each point of a table is searched in the history that set the value before it (the switched one at the first point), in the row order of the constraint search, and run (raised) in every history that is run at every point. Each corner and the centre is searched in every other history of the arc as well. Where one of them differs there from the largest value so far by more than the resolution (0.5 ps), it and the history that set that value are run at every point from then on, the points searched before included, and a failure there is searched upward. The largest value is written, and the history that set it is kept with the entry (`histories` in build/tables; `bin/metherm tally` counts them by timing type). The idle history can be far more demanding: DHLx1 setup of a falling D at 160/320 ps and tt_0p55v_m40c is 63.72 ps idle against about 52 ps ramped (design review Y3).

The floor of a point whose when allows S side states, taken in H histories, is S x H + 1 transients (a pass and a fail 0.5 ps apart in the side state and history that set it, and one pass in each other), plus its share of the relaxed runs. In the moved history S counts one trial for each free input of each side state. SDFHx1's D and SI setup and hold have a floor of 7 (2 side states in the switched and idle histories, 2 moved trials, and 1), its SE setup and hold stay at 5, and its pulse-width tables have 15 (4 + 4 + 6 + 1). The flops and latches, in one side state, stay at 3. The budget of a constraint point, 1.3 times its floor on average over a table, stands in signoff/pending while it is not met.

### Pass rules

| arc | a separation passes when |
|---|---|
| flop setup and hold | QN settles within 10 % of VDD of the captured value, and CLK-QN is at most 10 % above relaxed |
| latch setup (closing edge) | Q settles to the new value, and D-Q from the D edge is at most 10 % above relaxed |
| latch hold (closing edge) | Q stays within 10 % of VDD of its stored value over the whole window, and ends there |
| min_pulse_width (clock pulse) | the output holds the value that the pulse stores, within 10 % of VDD, over the second half of the settling time after the pulse, and ends there |

### Pulse width

min_pulse_width is written on CLK, on the slews of the kit's mpw_constraint_template and the middle of its last interval (240 ps), where the width bends: between the kit's 160 and 320 ps, DHLx1's high pulse when D at 236.88 ps and tt_0p55v_m40c was 2.06 ps above the table in the bench's own idle history and 2.62 ps in decks written apart, and every pulse-width table of the four cells at tt_0p70v_25c lay 1.5 to 1.97 ps below its direct value at 240 ps (runs of 2026-12-22). It is written for every pulse level that changes what the cell stores in some state that its when allows: both pulses of a flop (rise_constraint for a high pulse, fall_constraint for a low one) and the enable pulse of a latch. A pulse out of a latch's enable stores nothing, so no width of it fails (design review U4). The whens name the value that the pulse stores (D and !D, and for SDFHx1 "(SE&SI)|(!SE&D)" and its complement). The cell first holds the other value, and the pulse must store it. The width runs between the pulse's 50 % points. A pulse narrower than its own ramps is a runt, whose two ramps meet where they cross, so at a 320 ps slew the flop's 92 ps high pulse peaks at 62 % of VDD. The search is that of setup and hold, on the output's excursion, from 0.5 to 200 ps for the first slew, and a width below 0.5 ps is never tried.

### Failures and retries

A trial that fails is never given a default. A missing or non-finite measure, a bracket that does not hold, or an ngspice error stops the cell and condition, prints the deck and the command log, and the run exits non-zero. BSIM-CMG through OSDI now and then collapses ngspice's time step on a slow ramp, and at -40 C also while the supply comes up. Such a transient is run again with the other truncation setting, then with a quarter of the step limit, then with the supply ramp twice and half as long (the inputs that start high with it), and the count of retries is printed.

## Leakage

Leakage is taken at the idle point of each state, the DC state that a cell reaches after sitting in it. A short transient is no substitute at -40 C: in DHLx1 at tt_0p55v_m40c with CLK high and D low the supply current is still falling after 1 us, and the 200 ns window of an earlier run wrote 18.96 pW where the operating point gives 9.89 pW.

- The priming transient stores the state, as for any trial, and ngspice's wrnodev writes every node voltage at its end.
- A held transient starts from those voltages (held for its initial operating point, then released) with the inputs at the state's levels, and runs for 1 ms with its step free to grow to 100 us. Its end stands where the output and every storage net of cells.toml lie within 10 % of VDD of the rails that the evaluator gives for the state, and the supply currents close (below). The currents are averaged over the second half of the hold, since at one time point the supply's current scatters by about 0.7 pA in 13 pA at ss_0p50v_m40c.
- Where the held transient leaves the state or its currents do not close, two operating points follow, seeded from the priming. A first one ties the output and the storage nets to their rails through 10 kohm each, and its ties may carry no more than the leakage current, since a state that the cell does not hold makes them fight its drivers with microamperes. A second one, seeded with the first one's solution and taken with the options that the first converged with, ties nothing, and stands where it holds the state. Otherwise the tied one stands, and `bin/metherm idle` says which.
- Leakage is VDD times the current back into the sources at 0 V (VSS and the inputs held low). The current out of those at VDD must agree with it within 10 %.

The states are a stage of their own, ahead of the sessions that read them: `bin/metherm characterise` solves every state of each cell and condition in a pool job of its own and stores its priming, its idle solution, the leakage and how it was reached in build/states/CELL/COND, one checked entry a state. The entry's key covers the kit files, the session deck (with the condition), the header, the cell's description without its arcs, the state, and metherm/states.py, bench.py, stimulus.py, ngspice.py, logic.py, cells.py and the decks that solve it, and the keys of a cell's states enter the key of each of its parts. Every part and every session of the own checks reads the node files and solves no state, a stopped run keeps each state it finished, and a grid grown at another condition leaves them alone. An entry that is empty, truncated, changed or holds a garbled node file is named on stderr and solved again, and one of another cell, condition, state or key is refused. The solution of every state is also kept with the tables (`idle`). The switched and moved starts (see Histories) follow in a second round of the pool, since each starts from another state's idle solution.

Both the held transient and the operating points are taken on build/kit/CELL.dc.sp, a copy of the netlist whose parasitic resistors are raised to at least 1 ohm. The kit's go down to 0.03 ohm, and with them the currents do not close: DHLx1 at tt_0p55v_m40c gave 21.19 pA out of the sources at VDD against 17.66 pA back at an operating point, and at the end of a held transient at tt_0p70v_25c the current out was 10 % high while the current back agreed with the operating point. With 1 ohm they came within 0.3 % at reltol 1e-3 (3 % at 1e-4), and the drop across such a resistor is under a microvolt.

Newton through BSIM-CMG at -40 C is fragile, which is why the held transient comes first. For DFFHQNx1 with CLK high, D low and QN high at tt_0p70v_m40c, the free operating point seeded from the end of a held transient converged with QN at 0 V, while the transient itself holds QN at 0.70 V (design review X4, K3). At the cold end the operating points spent most of their time in settings that fail: on the tree before the held transient, SDFHx1's 32 states took 1,379 core-s at ss_0p50v_m40c (reports/earlier_runs.md, Idle points at the cold end). Operating points take ngspice's Sparse solver, because with KLU, which the transients take, a state of every cell at ss_0p70v_m40c stopped on a singular matrix, tied or not. Each point is tried with ngspice's DC iteration limit (itl1) at 2000, then with looser node and current tolerances (vntol 1e-5 and abstol 1e-9, then vntol 1e-4), then at reltol 1e-2, then with 20000 iterations and 100 gmin and source steps, and each setting with every node seeded and with the nodes that resistors join to a source left out. The closure of the supply currents holds the looser tolerances to account. A state that holds with neither the held transient nor any of the ten settings fails the cell and condition with ngspice's message.

## Own checks

signoff runs its own ngspice against our delay and slew tables, but compares constraints, capacitance, leakage and energy only roughly. `bin/metherm check` holds the rest to the specification's bounds with direct runs, after characterisation and before any Liberty is written. Each cell and condition gets a bench session of its own, and the worst point decides.

| check | points | bound |
|---|---|---|
| unseen points of delay, slew and internal-power tables | diagonal midpoints, and the last interval of each axis at the first interval of the other (8 per 7x7 table); every interval midpoint of a 7x1 passive table, a pin's two edges swept in one transient where both leave the output alone; with `--every`, every interval in both axes | delay and slew 5 % or 2 ps, energy 5 % or 0.5 fJ |
| unseen points of setup and hold tables | the diagonal midpoint at 60/60 ps and the centre of the last cell in both axes at 240/240 ps; along the last interval of each axis, and along both intervals beside each index value that the table gained, the point of largest stray at the two grid rows of the other axis where it is largest (below; with `--every`, at every row, and every interval's centre in both axes). Each is searched from the interpolated value in every side state and every history of the arc, first in the history of the entry below it and raised in the others, the largest over every side state and history taken; a point whose error lies within the search's resolution of the bound (over 1.5 ps) is searched again to 0.1 ps over all of them before it passes, since a 0.5 ps search can pass an error of 2.4 ps as 2.0 | 2 ps |
| unseen points of pulse-width tables | the middle of the middle interval (60 ps), and the point of largest stray along the last interval (240 to 320 ps) and along both intervals beside each slew that the table gained, as setup and hold | 2 ps |
| fixed points | the points of fixed_points.toml for the cell and condition, each where a table was once found past its bound, searched as an unseen point; they grow no table | 2 ps |
| constraints at the grid | four corners and the centre of every setup and hold table, both ends and the centre of every pulse-width table, in every side state | the written value passes 2 ps above in every side state and every history of the arc; in the history that set it, it fails 2 ps below in at least one state or, where a failing band narrower than 2 ps lets that pass, one resolution (0.5 ps) below |
| internal energy against a second simulation | three entries, those above 0.4 fJ in magnitude first, of each arc's internal-power table and of the passive table of each pin and edge that holds the pin's largest energy | 5 % with a 0.02 fJ floor at entries above 0.4 fJ, else 5 % or 0.5 fJ |

An unseen point is compared with the table's bilinear interpolation on its own index values, as OpenSTA reads it. The second simulation (decks/second_energy.sp) runs alone in batch mode, from the same ramped start as the bench, with a step limit a tenth of the bench's or 2 ps, whichever is larger. It integrates the supply charge over a window 2 ns longer than the bench's (scaled with the condition's pace), takes the state's own quiescent current at the end of that window in place of the cell's mean leakage, and takes C times VDD times V(final) off a rising output. It also requires the output to make the edge that the table names. The 0.02 fJ floor is there because most flop energies lie below 0.5 fJ, where 5 % or 0.5 fJ would pass a halved table or one with rise and fall swapped. A table whose entries all lie below 0.4 fJ is still held to 0.5 fJ, so a halved one passes. 86 of the 162 internal-power tables of the four cells at tt_0p70v_25c are of that kind (run of 2026-12-21), and tests/test_checks.py keeps the case as a listed miss (xfail). The second simulation covers every arc's table, but of the passive tables only the one of each pin and edge that holds the pin's largest energy, because SDFHx1's 128 passive tables would add about 400 batch runs to CI. The unseen points cover every passive table, each pin's two edges swept in one transient.

The chord across a wide last interval (160 to 320 ps) strays from the curve where the curve bends, which is not always at the middle and not at every row of the other axis. `checks.stray` takes the three entries of a row at the interval's ends and the one before it, fits the exponential through them (a + b e^(-kx)), or the parabola where the two differences have opposite signs, and gives the share of the interval where that curve's slope meets the chord's, with the size of the stray there. The rows of the other axis are ranked by that size, and the two largest are checked at that share. The study of the last intervals (reports/chord_study.md, `bin/metherm chords`, runs of 2026-12-23 on the tables of 793343d) searched every grid row of every constraint and pulse-width table at tt_0p70v_25c and DHLx1's at tt_0p55v_m40c at seven shares of the last interval of each axis (414 rows, 58,051 transients, 7,439 ngspice core-s). Two rows missed the bound along their last interval: SDFHx1's setup of a rising SE at a data slew of 80 ps by 2.84 ps a quarter of the way into the clock interval, and its hold of a rising SE at a clock slew of 320 ps by 2.50 ps five eighths of the way into the data interval. The ranking put each of them first in its table and axis. The exponential's share finds a row's largest error nearly as well as the middle does (99 % of it at the median, 71 % at least, against 100 % and 67 %), so the rule earns its place by the ranking of the rows, which a fixed position cannot give. The rule was chosen on the study's own results, so they are not held out from it.

A table that misses at an unseen point gains the point's slew and load as index values on the grid of its arc (build/grid/CELL.json, shared by every condition of the cell), and a miss along a last interval gains its value on that axis alone, at the share where the rule puts the largest stray. The kit's points stay, only the new entries are simulated, and the checks run again. After two such rounds a cell that still misses, or that misses the plus-and-minus 2 ps runs or the second simulation, is left out. `bin/metherm liberty` then writes no file for it, and `bin/metherm check` fails until signoff/pending lists it as `metherm:liberty:CELL/CONDITION/present` with its measured error. An accuracy check never stands on that list as a row of its own. `bin/metherm pending`, which prints the list at the end of `make check`, fails when a row names one (signoff's arcs or reference, unseen points, held-out conditions, whole paths, kit median). The one exception is a row of signoff's own arcs or reference check whose reason starts with `tool:`, where signoff itself cannot run the check and an own check stands in and fails CI when missed.

signoff's arcs decks start from the DC operating point with the full supply. At tt_0p55v_m40c that needs more than ngspice's default of 100 Newton iterations, so signoff/metherm-box.toml sets `options = "itl1=2000"` under `[spice]`, and its arcs check runs every item there.

## Modules

Each kind of measurement is a module of its own whose functions take a bench, so a new rule or kind of figure adds a module or a function there, not lines in one class:

| module | measures or holds |
|---|---|
| metherm/bench.py | one cell at one condition in one ngspice session: the session deck, the PWL sources, the priming sequence from power-up, one trial rendered from a template, failures |
| metherm/probe.py | the cell probe's output swings, and the refusal of a description that disagrees with them |
| metherm/delay.py | delay, slew and arc energy tables, and the side state that each is taken in |
| metherm/constraints.py | setup and hold: the trial, the pass test of each rule, the search over side states and histories, the tables |
| metherm/pulse.py | min_pulse_width, on the same search |
| metherm/passive.py | pin capacitance, leakage and passive internal energy |
| metherm/states.py | stored states: the stage and its entries, the priming transient, the held transient and the operating points behind it, the switching from the other stored value, the move of a free input, and the start of a trial in each history |
| metherm/chords.py | the study of the last intervals (`bin/metherm chords`): every grid row of every constraint table searched at seven shares of the last interval of each axis, and its report |
| metherm/histories.py | the study of the histories (`bin/metherm histories`), and the count of the history that set each entry (`bin/metherm tally`) |
| metherm/characterise.py | the run of one cell and condition: its parts, the cache, the assembly of the tables |
| metherm/checks.py | the own checks |
| metherm/compare.py | every number of one Liberty file that differs from another's, for `bin/metherm compare BEFORE AFTER` when samples are rebuilt |
