Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding
below is a failing case they worked through, with the fix that the plan took and the test or run that now covers it.
Findings whose part is not built yet are marked open, and their rule stands in the part's row of ``signoff/pending``.
A second set of cases (S1 to S5) came later from a reading of the plan alone, with nothing simulated. A third set
(T1 to T5) came from a review of the revised plan, with short runs at tt 0.70 V 25 C. A fourth set (U1 to U6) came
from the runs that made the cold end of the grid start without the DC operating point, and a fifth (V1 to V7) from the
runs that added the scan flop and moved every cell onto stimulus from its own description. W1 to W5 come from the review
of the leakage and constraint-history changes, X1 to X5 from the runs that took leakage from the idle operating point,
Y1 to Y5 from the runs that gave constraints two histories and compared them with decks written apart from the
bench, and Z1 to Z5 from trying the tree with bad input and stopped runs. K1 to K5 come from the review of the plan's
changes for the cold end of the grid: the stored states as a stage of their own, and the budgets. L1 to L4 come from
the review of the plan's change of the just-switched history, which primed from power-up and now primes from the
other stored value's idle solution. N1 to N5 come from the review of the change that places the last-interval checks
by a study of the chord error, and P1 from a fault found in the samples.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - DHLx1 setup at 0.70 V: Q follows D long before CLK falls, so a clock-to-output pushout rule finds no output
       edge and the bracket never holds. Latch hold, ICG disable and removal have no output edge either.
     - high
     - One pass rule per arc kind: flop setup and hold by CLK-QN pushout, latch setup by D-Q pushout from the D edge,
       latch hold by the output staying within 10 % of VDD of its rail and ending there.
     - Every setup and hold table of DFFHQNx1, DHLx1 and DLLx1 is bisected in ``make``; the rule limits are in
       ``tests/test_search.py``; a separation sweep in a deck of its own puts DHLx1 setup (D rising, 40/40 ps)
       between a failing run at minus 2 ps and a passing run at plus 2 ps (``tests/test_second_simulation.py``).
       ICG disable and removal: open, with their cells.
   * - R2
     - Fitting log(energy) fails on the zero and negative energies that flops have.
     - high
     - Energies and constraints stay linear wherever they are stored or fitted.
     - Tables store energies in fJ as measured, negative ones included. The fit is open (regression not built).
   * - R3
     - A DHLx1 description with DLLx1's enable makes every deck fail to measure, which is a crash and not a caught
       fault.
     - high
     - A cell probe checks the declared enable level against the transistors before any deck: two short transients
       hold CLK at each level while D rises and falls, and a cell whose output swing disagrees is refused with the
       swings printed.
     - The fault ``dhlx1_enable_edge`` of ``signoff/metherm-box.toml`` describes DHLx1 as DLLx1 (enable !CLK, clock
       arcs on the other edge) and runs only the probe at tt_0p55v_m40c, which refuses the cell on its Q swing
       (0.00 % with CLK low, where at least 90 % is needed). Only the enable changed is refused earlier, when
       cells.toml is read, since no state lets a rising CLK move Q (``tests/test_cells.py``).
       ``tests/test_startup.py`` runs the probe on the three cells at tt_0p70v_m40c, refuses DHLx1 with DLLx1's
       enable, and holds the rule just inside and just past 90 % and 10 %.
   * - R4
     - CI on two cores from the plan's figures is about 65 minutes.
     - high
     - Bisection from the neighbouring point's value plus and minus 5 ps; each session prints its transient count.
     - ``make`` prints transients and ngspice core-seconds per cell; the CI time on two cores is given with each
       change. The box sample is DHLx1 at tt_0p55v_m40c, run beside the tt_0p70v_25c sessions; the held-out conditions
       and the ss and ff corners are open with the sampler.
   * - R5
     - A crossover supply read from predicted tables can land anywhere, since the regression's error is larger than the
       temperature effect near 0.70 V.
     - high
     - Inversion figures come from direct sweeps.
     - Open: inversion report not built.
   * - R6
     - signoff judges every listed cell at every corner of a configuration, so cells built at other conditions fail.
     - high
     - One configuration per set of conditions.
     - ``signoff/metherm.toml`` holds the four cells at tt_0p70v_25c and ``signoff/metherm-box.toml`` holds DHLx1 at
       tt_0p55v_m40c; both run whole in CI. The release configuration is open.
   * - R7
     - Per-state tables of the larger cells exceed 50 KB.
     - high
     - Index lines equal to the template's are left out, values carry 5 significant digits, and a grown table refers
       to a template of its cell's own (V4). No side states are merged to save size (see S3).
     - ``tests/test_liberty.py`` writes DFFHQNx1 and SDFHx1 with every leakage and power state and one added index
       point per axis, under 50 KB. The per-cell sizes of the CI run are in the README.
   * - R8
     - A session that keeps every plot grows by about 1.2 MB a transient.
     - high
     - Each session saves only the vectors its measures read and destroys its plots after every point.
     - ``tests/test_ngspice.py`` runs 20 points in one session and holds its peak memory within 10 % of the peak after
       2 points. Each cell's peak is printed by ``make``.
   * - R9
     - Yosys mapping and chains need cells that the box libraries do not hold.
     - high
     - They run only on complete libraries.
     - Open: mapping and chains not built.
   * - R10
     - In a toggling flop chain the measured energy also holds the charging of QN and D, so it cannot equal the arc's
       Liberty energy alone.
     - medium
     - Compare with the matching sum of Liberty figures.
     - Chains: open (not built). The energy arithmetic that the chain sum will use is held to a hand calculation: a
       switched 5.76 fF load at 0.70 V takes 2.8224 fJ (C VDD squared) from the supply in the second-simulation deck,
       within 0.5 %, and leaves no internal energy within 0.01 fJ
       (``tests/test_second_simulation.py::test_second_simulation_of_a_switched_load_against_c_vdd_squared``).
   * - R11
     - The DHLx1 fault changes every DHLx1 deck, so its build reruns all training sessions.
     - high
     - Each fault's build remakes only what its check reads.
     - The DHLx1 fault has no build; its command is the probe alone (two transients) on the patched copy. Its time is
       in the signoff log of ``make check``. The two other faults are open with their parts.
   * - S1
     - ICG hold of falling ENA judged by GCLK staying low fails at every safe separation, so hold is written near
       minus the setup.
     - high
     - Split rule: falling ENA or SE hold passes when GCLK gives its full pulse within 10 % of relaxed delay and width;
       rising ENA or SE hold and disable setup when GCLK stays below 10 % of VDD.
     - Not built yet; the rule stands in the ICGx3 row of ``signoff/pending``. The case holds: in a transient of
       ICGx3 at tt 0.70 V 25 C with ENA falling 200 ps after CLK rises, GCLK rose to 0.705 V and gave a 500 ps pulse,
       which the GCLK-stays-low rule would count as a failure.
   * - S2
     - Constraint and energy tables are checked only at grid points, so interpolation between points can be 4 ps off.
     - high
     - The unseen-point check covers constraint and energy tables too, and adds index points on a miss.
     - ``metherm check`` in ``make``: direct runs at the diagonal midpoints and both last intervals of every delay, slew
       and internal-power table, and three points of every setup and hold table searched from the interpolated value
       in every side state. The worst point of each check is in ``reports/own_checks_tt_0p70v_25c.md``. The
       interpolation is tested off the grid in both axes and in the last interval in ``tests/test_checks.py``.
   * - S3
     - Merging side states that agree within 5 % can leave the merged state outside the 2 ps or 5 % bound.
     - medium
     - The writer merges no side states. A merge, when one is needed, must keep every merged state within the final
       bounds.
     - No merge is written; the rule stands in ``signoff/pending``.
   * - S4
     - Index points added per condition break a regression per table entry.
     - medium
     - One index grid per cell and table, the union of what every training condition needs.
     - Not built yet; the rule stands in the regression row of ``signoff/pending``.
   * - S5
     - On QN, RESETN drives the output high, so RESETN-QN is a preset arc and SETN-QN a clear arc, not the reverse.
     - high
     - Write RESETN-QN as preset and SETN-QN as clear, with the ff group matched to its state variable.
     - Not built yet; the rule stands in the DFFASRHQNx1 row of ``signoff/pending``. The case holds: in a transient of
       DFFASRHQNx1 at tt 0.70 V 25 C with CLK and D low, SETN low took QN to 0 V and RESETN low took it to 0.70 V.
   * - T1
     - Bisection from the neighbouring point needs about 9 transients a constraint point, because 41 % of neighbour
       steps in the kit's own tables are over 5 ps and widen the bracket. Six cells at that rate need about 50 minutes
       on two cores before any check.
     - high
     - Regula falsi (Illinois) on the continuous quantity behind each rule (the pushout past its limit, the output's
       excursion past its limit), from the value that the neighbouring entries predict (a plane through three of them)
       and the previous point's slope, with bisection where no quantity can be used; one relaxed run for each slew of
       the edge that the delay runs from.
     - ``tests/test_search.py`` (synthetic rules, a secant step into the failing region, a cliff) and
       ``tests/test_scan.py::test_the_faster_search_agrees_with_bisection_on_a_real_table``. The transients a point of
       every table are printed by ``bin/metherm characterise`` and reported in the own checks' report; the figures are
       in the README. Latch setup and pulse-width tables stay above 4 a point (V3).
   * - T2
     - Unseen points on every constraint table at full coverage cost about 780 core-seconds at one condition, and a
       miss that adds index points has no limit on its rounds.
     - high
     - Three unseen points per constraint table in CI, each searched from the interpolated value plus and minus 5 ps;
       at most two rounds of adding index points and checking again, after which the cell is left out and listed.
     - ``tests/test_checks.py::test_a_table_that_still_misses_after_two_rounds_is_left_out_and_listed``; the transients
       of each check per cell are in ``reports/own_checks_tt_0p70v_25c.md``.
   * - T3
     - Most internal-power tables of these cells lie below 0.5 fJ, so a halved table or one with rise and fall
       swapped still passes 5 % or 0.5 fJ.
     - medium
     - The accuracy bound stays 5 % or 0.5 fJ. The comparison with a second simulation takes three entries of each
       internal-power table, those above 0.4 fJ in magnitude first, and holds them to 5 % with a 0.02 fJ floor.
     - ``tests/test_checks.py::test_second_simulation_bound_catches_a_halved_or_swapped_table``, and on DHLx1 D-Q at
       20 ps and 5.76 fF a halved and a swapped table both fail against the second simulation while the written
       values pass (``tests/test_second_simulation.py``).
   * - T4
     - With RESETN and SETN both low QN sits at 0 V, so releasing SETN while RESETN is held raises QN. That edge had no
       arc, and clear_preset_var2 names a variable that drives no pin.
     - medium
     - A second SETN-QN arc, timing_type preset with when !RESETN; var1 read from QN and var2 from the internal
       complement node in the same run.
     - Open: DFFASRHQNx1 is not built; the rule stands in its row of ``signoff/pending``.
   * - T5
     - A one-fin transmission gate shields a large load instead of adding delay (DHLx1 D-Q rise into 23.04 fF drops
       from 120.6 to 27.4 ps), so a calibrated switch delay cannot be subtracted.
     - high
     - Size the switch so that its on-resistance times the largest load stays under 5 % of the stage delay, add its
       diffusion capacitance to the load that OpenSTA sees, and leave out loads that no size serves.
     - Open: chains are not built; the rule stands in the delay-chain row of ``signoff/pending``.
   * - U1
     - With the supply ramped from 0 V, a PWL input that starts high ends its ramp at 3.2396694e-11 s while the supply
       ends at 3.23967e-11 s (six digits in the deck). The two breakpoints 1e-16 s apart stop DHLx1 at tt_0p55v_m40c
       with "Timestep too small" on every retry.
     - high
     - The ramp time is rounded to 0.001 ps and written with all its digits in the session deck and in every PWL.
     - Every cell starts at tt_0p70v_m40c, tt_0p55v_m40c, ss_0p50v_m40c and ss_0p63v_100c in the probe runs of
       2026-12-20; ``tests/test_startup.py::test_sessions_start_without_the_dc_operating_point``.
   * - U2
     - A transparent latch whose output starts at 0 V after power-up must charge its load before the event. At
       46.08 fF DHLx1 Q was still rising when D fell 60 ps after the supply, and the 90 % crossing of the fall was never
       measured.
     - high
     - Wherever the output swings after power-up, the stimulus waits 25 ps a femtofarad of load (scaled with the
       condition's pace) before the event, as it already did after a flop's priming edge.
     - The D-Q tables of DHLx1 and DLLx1 at tt_0p70v_25c and tt_0p55v_m40c in ``make``.
   * - U3
     - DFFHQNx1 powered up with CLK held high at tt_0p55v_m40c leaves QN near mid-rail, and it resolves about 270 ps
       later, while D is rising. Read as the largest minus the least value, the probe saw a 39 % swing and refused the
       flop.
     - high
     - The probe's swing is the smaller of the output's moves over data's high phase and over its low phase, so a move
       in one direction only is not counted as following data.
     - The probe runs of 2026-12-20 (QN swing 0.00 % at both clock levels at every condition tried).
   * - U4
     - A latch's pulse out of enable stores nothing: the latch is transparent before and after it. A low CLK pulse
       of DHLx1 at tt_0p70v_25c leaves Q at D's level at 0.5, 2 and 10 ps with D at either level, so the search for its
       width passes at the least width tried and stops with no bracket.
     - medium
     - min_pulse_width is written for both pulses of a flop and for the enable pulse of a latch (high for DHLx1, low
       for DLLx1), as the kit's own tables are.
     - ``tests/test_startup.py::test_pulse_width_arcs_are_described_on_the_clock_with_a_data_level``.
   * - U5
     - The DC operating point stands for a cell that has sat in its state for over 100 ns. Stack nodes between
       transistors that are off relax over tens of nanoseconds (DHLx1 n_m5_s sits at 0.027 V at DC and at -0.15 V
       after a clock edge), so DHLx1 D-Q rise at 5 ps and 0.72 fF is 21.89 ps 138 ps after power-up, 22.11 ps after
       2 ns, 22.26 ps after 20 ns and 22.35 ps from the DC operating point. Where the pushout curve is shallow (DLLx1
       setup of a rising D at a 320 ps clock edge gains 0.1 ps of D-Q per ps of separation), this moves a setup entry by
       up to 3.4 ps.
     - medium
     - Every constraint and pulse-width trial starts from a stored state in one of two histories: ramped (every node
       at the end of the priming, a cell that has just switched) and idle (every node at the idle operating point).
       Each table is searched in one and replayed in the other where they differ (W1), and the more demanding value
       is written with the history that set it. DLLx1 setup_rising rise_constraint at 5/320 ps is now 25.43 ps (idle;
       a direct search in the ramped history gives 22.05 ps).
     - ``tests/test_apart.py`` against decks with their own priming and hold; ``tests/test_histories.py``.
   * - U6
     - The pin capacitance skipped states in which the output follows the pin, so the D capacitance of a transparent
       latch (DHLx1 0.5036 fF) was taken from the states that hold, about 10 % below the kit's 0.557 fF.
     - medium
     - Every state is run, with a window that lasts until the output has settled where the output follows the pin.
     - ``tests/test_startup.py::test_transparent_latch_d_capacitance_against_a_charge_over_swing_deck`` against a
       deck written apart from the bench.
   * - V1
     - At ngspice's default abstol of 1 pA, the 200 ns leakage transients of SDFHx1 stopped with "Timestep too small"
       while the supply came up, or crawled for minutes at around 150 ns, where a floating node creeps. Two replays of
       the same commands differed: one crawled at an earlier transient, the other ran through in 2.5 minutes.
     - high
     - Leakage trials took abstol 0.1 nA, as every other trial does. The leakage transients are gone since X2; the
       priming transient of each state runs at the coarse trials' tolerances.
     - Superseded by X2.
   * - V2
     - An input that has not moved since power-up leaves internal nodes where the supply ramp put them. A DFFHQNx1 D
       fall energy was 0.508 fJ with D high since power-up and 0.466 fJ after an earlier toggle of D, which is 8 %,
       beyond the second simulation's 5 %.
     - medium
     - Every passive energy is taken after a fast toggle of its pin away and back, unless that toggle would move the
       output. A pin whose two edges both leave the output gets its whole table from one transient (a sweep of its
       edges at every slew, each window as long as a single trial's). A sweep of DFFHQNx1's D agreed with single
       trials within 0.4 %.
     - ``tests/test_scan.py::test_a_sweep_gives_the_energies_of_single_trials``; the second simulation, which starts
       from the same toggle.
   * - V3
     - A rule that fails at a cliff has no quantity on its failing side. Latch setup fails when the latch stops
       capturing, at a pushout of 5 % or less, and a pulse either stores or not, so regula falsi has only the passing
       side to extrapolate from.
     - medium
     - The passing side's slope and the quantity at which the neighbour's rule failed predict the next point, and a
       one-sided prediction that misses is not used again in that search. The first step from a guess is as large as
       the neighbours' miss.
     - Measured a point over every table (README); the tables above 4 stand in ``signoff/pending``.
   * - V4
     - SDFHx1 with every state and one added index point an axis came to 69 KB: 64 passive groups, 32 leakage states
       and 8 constraint groups, each grown table repeating its index lines and each level indented by two spaces.
     - high
     - A table whose indices differ from its template refers to a template of the cell's own, one-axis values go on one
       line, and each level is indented by a tab. The same cell and grid come to 48.5 KB.
     - ``tests/test_liberty.py::test_the_scan_flop_with_every_state_and_an_added_point_stays_under_50_kb``.
   * - V5
     - The when of D's constraints ("!SE") leaves SI free, and that of SE's ("(D&!SI)|(!D&SI)") allows two states. One
       state's value written for both would be a merge of side states (S3).
     - medium
     - Each point is searched in one side state and its value is then run in each other state; where it fails there,
       that state is searched upward from it, so the most demanding value is written. The state that set the last
       value goes first. The own checks search unseen points in every state and run plus and minus 2 ps in every
       state.
     - ``tests/test_cells.py::test_scan_constraints_take_the_select_from_their_when`` and
       ``tests/test_scan.py::test_the_select_in_the_deck_follows_the_when``.
   * - V6
     - SDFHx1 CLK-QN has four side states for each output edge (SE and the unselected data pin), and signoff holds a
       delay to the slowest state that its when allows.
     - medium
     - Each side state is run at the smallest slew and load and at the largest, and the table is taken in the state
       with the larger sum of the two delays. The delays of every state are kept with the tables.
     - signoff's arcs check of SDFHx1 at tt_0p70v_25c (README).
   * - V7
     - At slow clock edges a latch's D-Q pushout can stay within 1 % of its 10 % limit over several ps of separation,
       and cross it more than once. DHLx1 setup_falling of a falling D at 160/320 ps and tt_0p55v_m40c passes at
       48 ps, fails from 48.5 to 51 ps and passes from 51.6 ps, so the search wrote 47.95 ps, a value with failures
       above it, where bisection had written 51.60 ps.
     - medium
     - Two causes, both fixed. The second crossing was numerical: the trial took trtol 1 and a step limit of a
       fiftieth of the transient (31 ps), and at a step limit of 2 ps the pushout falls steadily through its limit
       (Y2). A search whose passing trials show the quantity moving under 1 % of its limit a ps now walks upward in
       1 ps steps until the quantity is 1 % of its limit clear, up to 4 ps, and searches upward from any failure.
       The entry is now 63.72 ps, set by the idle history (Y3).
     - ``tests/test_scan.py::test_a_written_setup_passes_at_every_separation_above_it`` in both histories;
       ``tests/test_search.py::test_a_quantity_that_crosses_its_limit_twice_is_confirmed_from_either_side``.
   * - W2
     - The seeded operating point becomes necessary at every condition, yet a nodeset on a latch output fixes nothing
       about its storage net, nothing checks which state it reaches, and it was shown only for DHLx1 at two
       conditions.
     - high
     - Nodesets from every node at the end of priming (wrnodev). cells.toml names the storage nets of each cell with
       their level as a function of inputs and variables, and the solution must hold them and the output within 10 %
       of VDD of those rails. A state that holds with no setting fails the cell and condition with ngspice's message.
     - ``tests/test_idle.py``: a seed at the wrong rail, a storage net described at the wrong rail, a missing and a
       garbled node file. The operating points of every cell at tt_0p70v_m40c, ss_0p50v_m40c and ss_0p70v_m40c are in
       ``reports/idle_operating_points.md``, where every state holds its state.
   * - W1
     - An idle replay at every point, and a confirmation at every point whose passing end is within 1 % of its limit,
       add about two transients a point and take CI from 40 to about 51 minutes on the slower machine.
     - high
     - Confirmation is triggered by flatness seen in the search's own trials (the quantity moving under 1 % of its
       limit a ps between passing trials 1 ps or more apart, or across the bracket), not by closeness. Each corner and
       the centre of a table is searched in both histories; every point is replayed only once one of them differs by
       more than the resolution. Idle trials start from one stored solution per state.
     - The transients a point of every table in ``reports/own_checks_tt_0p70v_25c.md`` and the README, and the CI
       time on two cores in the change's closing note.
   * - W3
     - The own checks would still run one history: with DLLx1 setup at 5/320 ps written as 25.43 ps (idle), minus 2 ps
       passes in the ramped history and an unseen point searched in that history is 3.4 ps off.
     - high
     - Plus 2 ps must pass in both histories. Below the value the check runs in the history that set the entry. An
       unseen point is searched in the history of the entry below it and raised in the other, which gives the larger
       of the two.
     - ``tests/test_checks.py::test_margins_in_both_histories_and_below_in_the_one_that_set_the_value``; the own-check
       reports.
   * - W4
     - A failing band narrower than 2 ps (50.2 to 50.9 ps failing, value 51.0 ps) lets minus 2 ps pass on a value that
       is right by the monotone rule.
     - medium
     - Below the value, minus 2 ps must fail, or else the value minus the search's resolution (0.5 ps) must.
     - ``tests/test_checks.py::test_margins_in_both_histories_and_below_in_the_one_that_set_the_value`` (a band of
       0.7 ps is accepted, a value 2.5 ps too high refused).
   * - W5
     - The idle replay tests one separation, so a failing band just above the value in the other history is missed.
     - medium
     - A replay that fails is searched upward, and one that passes within 1 % of the rule's limit is walked upward,
       each with the same confirmation as a search.
     - ``tests/test_search.py`` (a quantity that crosses twice, from either side); ``tests/test_histories.py``.
   * - X1
     - signoff/pending held the arcs check of the box as a ``tool:`` row, saying signoff's decks cannot start at
       tt_0p55v_m40c. They can: signoff takes ngspice options from the configuration, and with itl1=2000 its arcs check
       ran all 30 items on the committed DHLx1 sample. The row had been written without trying the key.
     - high
     - signoff/metherm-box.toml sets ``options = "itl1=2000"`` under ``[spice]``, and the row is gone.
     - ``signoff run signoff/metherm-box.toml`` in CI, whole.
   * - X2
     - Leakage was the supply current at the end of a 200 ns transient. In DHLx1 at tt_0p55v_m40c with CLK high and
       D low that current is still falling long after (26 pW at 100 ns, 17.2 pW at 200 ns, 10.7 pW at 1 us), so the
       Liberty said 18.96 pW where signoff's operating point gives 9.64 pW.
     - high
     - Leakage is taken at the idle operating point of each state, and the 200 ns transient is gone.
     - ``tests/test_idle.py::test_box_leakage_against_a_deck_written_apart_from_the_bench`` (5 %); signoff's leakage
       items of the box.
   * - X3
     - With the kit's parasitic resistors, down to 0.03 ohm, the currents of a DC solution do not close: DHLx1 at
       tt_0p55v_m40c gave 21.19 pA out of the sources at VDD and 17.66 pA back into those at 0 V. Which one is right
       cannot be told from the solution.
     - high
     - The operating point is taken on a copy of the netlist whose resistors are at least 1 ohm, where the two came
       within 0.3 % at reltol 1e-3 (3 % at 1e-4). Leakage is VDD times the current back, which moved by under 0.1 % over floors from 1 ohm to
       10 kohm while the current out took values 8 % apart, and the current out must agree with it within 10 %.
     - ``tests/test_idle.py``: the closure just inside and just past 10 % in both orders, the current back against a
       hand sum, and the resistor floor.
   * - X4
     - Seeded from the priming's voltages alone, Newton through BSIM-CMG jumps between states at -40 C. DFFHQNx1 with
       CLK high, D low and QN high at tt_0p70v_m40c converged with QN at 0 V from every seed tried (all nodes, rail
       nodes only, five storage nodes), while a transient held QN at 0.70 V for 1 ms.
     - high
     - A first operating point ties the output and the storage nets to their rails through 10 kohm, and its ties may
       carry no more than the leakage current. A second one, seeded from the first's solution, ties nothing and stands
       where it converges in the state; otherwise the tied one stands. Ten settings of iteration limit, tolerances
       and seeding are tried.
     - ``tests/test_idle.py::test_a_storage_net_described_at_the_wrong_rail_fails_the_cell`` (the ties fight);
       ``tests/test_idle.py::test_a_seed_at_the_wrong_rail_is_caught_by_the_state_check``.
   * - X5
     - At ss_0p70v_m40c no setting gave an operating point for DHLx1 (CLK & D & Q), DLLx1 (!CLK & D & Q), DFFHQNx1
       (!CLK & D & !QN) and SDFHx1, tied or not: KLU stopped on a singular matrix and gmin and source stepping failed.
       A shunt of 1e13 ohm from every node to ground (rshunt) let the tied point of DHLx1 converge, but the free one
       from its solution did not, and the shunts carried 7.4 pA of the 39 pA drawn.
     - high
     - Operating points take ngspice's Sparse solver, with which the same decks converge. A setting at reltol 1e-2
       was added for SDFHx1 with CLK, D and SI high and QN high at tt_0p70v_m40c, which converged with no other.
     - ``reports/idle_operating_points.md``: every state of the four cells at tt_0p70v_m40c, ss_0p50v_m40c,
       ss_0p70v_m40c, tt_0p55v_m40c and tt_0p70v_25c.
   * - Y1
     - Started with ngspice's uic from a node file, DHLx1 D-Q at tt_0p55v_m40c came out 2.2 ps slower than in the
       transient that the priming continues, because nodes inside the transistor models that the file does not name
       start at 0 V.
     - high
     - The trial's circuit includes the node file as .ic without uic, so ngspice holds every named node at its value
       for the initial operating point and then lets it go. It agreed with the continued transient within 0.002 ps.
     - Every constraint and pulse-width trial starts this way, in CI.
   * - Y2
     - Constraint and pulse-width trials ran at trtol 1 with a step limit of a fiftieth of the transient. DFFHQNx1's
       low pulse at 320 ps slews came out 85.44 ps against 86.22 ps at 4 ps and below, the decks written apart give
       85.98 ps, and DHLx1's pushout at V7 crossed its limit more than once.
     - high
     - A step limit of 4 ps at tt and 0.70 V, scaled by the condition's pace; at 3 ps CI took 48.6 minutes on two
       cores. From 0.25 to 2 ps the relaxed D-Q of V7 moved by 0.03 ps; its setup
       rose by 0.7 ps from 2 to 3 ps and by up to 1.2 ps from 3 to 4 ps, and at 8 ps it moved by 3 ps.
       Between entries the pulse table is concave, so its interpolation at 240.38 ps sits 1.3 ps under the decks
       written apart.
     - ``tests/test_apart.py``.
   * - Y3
     - At V7 the idle history is far more demanding than the ramped one: the table holds 63.72 ps (idle) where a
       direct search in the ramped history gives 51.85 ps, with relaxed D-Q of 93.62 and 92.79 ps. The review's shift
       of 3.6 ps was an estimate and is far off.
     - high
     - The idle value is written. A deck written apart that holds the state before the edges gives 60.98 ps after
       1 us, 62.30 ps after 4 us and 62.79 ps after 16 and 32 us.
     - ``tests/test_apart.py``.
   * - Y4
     - SDFHx1 SI setup_rising fall_constraint with D high depends on how long the flop has held its state: the
       decks written apart give 22.79 ps after a ramped start, 23.44 ps after a 1 us hold, 22.79 ps after 2 us and
       21.26 ps after 16 us (21.24 ps from the bench's operating point). The two histories are the ends of that
       range, not its top.
     - medium
     - None. The written 22.16 ps is within 1.3 ps of the most demanding of these, inside the 2 ps bound. The review's
       own decks found 24.25 ps; their history is not known.
     - ``tests/test_apart.py``.
   * - Y5
     - Where the corners and the centre agree between the histories, a point between them is searched in one
       history only, so a difference that shows only away from the corners is not seen in the table.
     - medium
     - None, to keep W1's budget. The own checks search each unseen point in both histories and hold the margins in
       both.
     - ``tests/test_histories.py::test_a_table_whose_corners_agree_is_not_replayed``.
   * - Z1
     - Ctrl-C on ``make``: the characterisation that the recipe starts in the background ignores SIGINT, while its
       ngspice sessions take it, pause the transient and print measures of the partial waveform. The search took
       them for failed trials and cached the table; after a rerun 40 of 49 entries of DHLx1 setup_falling
       rise_constraint differed from a clean run by up to 0.34 ps. SIGTERM to ``make`` left both characterisations
       running.
     - high
     - An interrupted transient is an error of its session. The command turns SIGINT and SIGTERM into the end of its
       pool, each worker and each session dies with the process that started it, and a part is cached only when it
       has finished, by a rename. A run of DHLx1 at tt_0p55v_m40c stopped by SIGINT after two parts had finished,
       then run again, gave tables equal to those of a clean run on the same grid.
     - ``tests/test_bad_input.py`` (SIGINT and SIGTERM to ``make`` and to ``bin/metherm``; an interrupted trial in
       a constraint search).
   * - Z2
     - A cell left out by its checks kept its Liberty of an earlier run in build/lib, and ``merge`` took it, with
       exit 0. A full disk left a truncated per-cell file.
     - high
     - ``bin/metherm liberty`` removes the cell's file before it decides; ``merge`` reads the cells it names only;
       every file that a later stage reads is written under a temporary name and renamed.
     - ``tests/test_bad_input.py``.
   * - Z3
     - A cache entry of valid JSON with changed numbers reached the Liberty: the own checks never read leakage or pin
       capacitance. A truncated or empty entry ended in a traceback.
     - medium
     - Each entry carries a checksum of its content; an entry that does not match it, or is of another cell or
       condition, is named and simulated again.
     - ``tests/test_bad_input.py``.
   * - Z4
     - cells.toml with ``arcs`` left out or misspelt gave a Liberty with no timing group, and an arc listed twice two
       identical groups, each with exit 0: unknown keys were ignored.
     - high
     - cells.toml is read against a schema, which refuses an unknown key, a cell without arcs or without an arc to its
       output, an arc listed twice and a cell described twice.
     - ``tests/test_bad_input.py``.
   * - Z5
     - A supply of 0 V ended in ZeroDivisionError and one of 5 V in a message about edges, after the kit was
       prepared; conditions.toml was not read by the code.
     - medium
     - A condition is refused before any run where its supply lies outside the grid's supplies in conditions.toml or
       its process is not among the grid's; the Makefile takes the CI sample from the same file.
     - ``tests/test_bad_input.py``.
   * - K1
     - The parts run side by side, so no session runs first: at ss_0p50v_m40c the nine sessions of SDFHx1 start
       together and each solved the operating points of its own states again, a stopped run kept none of them, and
       an entry keyed on the cell's grid was lost whenever a table grew at another condition.
     - high
     - The stored states are a stage of their own: one pool job a state, its priming and idle solution cached in
       build/states under a key of the kit files, the session deck (the condition with it), the cell's description
       without its arcs, the state and the code and decks that solve it. The keys of a cell's states enter the key of
       each of its parts, and every session and check reads the node files and solves no state.
     - ``tests/test_stored_states.py``: a state read from its entry against a fresh solve (0.1 % of VDD in every
       node), an entry missing, empty, truncated, changed or with a garbled node file solved again and named, one of
       another cell, condition, state or key refused, a stage stopped at its fourth state keeping three, a grown grid
       keeping the state keys. SDFHx1 at ss_0p50v_m40c (runs of 2026-12-22 on one machine): its 32 states took 97
       core-s in ``bin/metherm idle`` against 1,379 before, and 85 core-s as the stage of ``make``, after which its
       base session took 207 core-s against 1,672 and its pulse-width sessions 27 and 31 against 272 and 405.
   * - K2
     - The plan failed a state whose free operating point converges into another state, but at ss_0p50v_m40c only the
       tied point held 9 of SDFHx1's 32 states and one each of DFFHQNx1's and DHLx1's, so the plan as written failed
       three cells that the landed code passes.
     - high
     - The tied point (its ties carrying less than the leakage) stands where the free one leaves the state, and the
       cell fails only when the tied one fails too. Both now stand behind the held transient of K3.
     - ``tests/test_idle.py`` (a seed at the wrong rail, where the held transient stays in the other state and the
       operating points follow; a storage net described at the wrong rail); reports/idle_operating_points.md gives the
       setting that stood for every state at five conditions. On the tree before the held transient, the tied point
       held 26 of those 260 states and the free one 234 (reports/earlier_runs.md, Idle points at the cold end).
   * - K3
     - ngspice's optran runs only after plain iteration, gmin and source stepping have failed unless its flags turn
       them off, and its transient applies no nodesets, so two states that differ only in the stored value settle
       alike and one of each pair lands in the other state.
     - high
     - optran is not used. Each state is held in a transient of 1 ms from the priming's node file with the inputs at
       their levels and the step free to grow, on the netlist whose resistors are at least 1 ohm. Its end stands as the
       idle point where the output and storage nets are within 10 % of VDD of their rails and the supply currents,
       averaged over the second half, close within 10 %; otherwise the tied and free operating points follow, seeded
       from the priming. Seeded from the held transient's end instead, the free operating point of DFFHQNx1 CLK & !D &
       QN at tt_0p70v_m40c still jumped to QN low, and the tied one failed its first setting, seeded either way, after
       gmin and source stepping, so the end of the transient is taken and no operating point is run from it.
     - ``tests/test_stored_states.py::test_the_held_transient_holds_dffhqnx1_clk_high_d_low_qn_high_at_tt_0p70v_m40c``
       (the held end stands, in its state, within 0.5 % of the leakage of the operating points);
       ``tests/test_idle.py::test_a_seed_at_the_wrong_rail_is_caught_by_the_state_check`` (a held transient in the
       other state is caught and its node file deleted); reports/idle_operating_points.md: the held transient's end stood in all 260 states of the four cells at five
       conditions (run of 2026-12-22), with leakage within 1.3 % of the operating points of the run before.
   * - K4
     - A seven-point pulse table at 1.3 times a floor of 3 allows 27.3 transients, but its first point has no
       neighbour, fails at a cliff and needs nine or more trials, and the six-cell row of 7,800 constraint transients
       allowed only 1.1 times the floors.
     - medium
     - Open: each table's first search is to be counted apart and the six-cell row restated. The rule stands in the
       ``spec:budget:constraint_point`` row of ``signoff/pending``.
     - Not built yet.
   * - K5
     - Two CI runs of the same code took 41 and 51 minutes, so a 45-minute bound inside that spread decided nothing
       without saying which run counts. DFFHQNx1 at ss_0p50v_m40c took 2,032 core-s against three times its 474 at
       tt_0p70v_25c.
     - medium
     - The slower of two fresh-clone runs on two cores counts. The cold-end row is a target, shown after the change and
       listed in ``signoff/pending`` while it is not met.
     - The four cells at ss_0p50v_m40c through ``make`` with their checks (runs of 2026-12-22, reports/earlier_runs.md): SDFHx1 1,817
       core-s against 1,229 at tt_0p70v_25c (1.48 times; 10,011 on the tree before), DFFHQNx1 278 against 199 (1.40
       times), DHLx1 1.75 times and DLLx1 1.51 times. Two CI runs on two cores in the closing note of the change.
   * - L1
     - A transparent latch has no other stored value: DHLx1's setup of a falling D starts with CLK, D and Q high,
       which the latch cannot hold with Q low, so the settled start names a state with no idle solution and DHLx1,
       ICGx3 and DFFASRHQNx1's recovery and removal would fail at every condition.
     - high
     - The start is the idle solution of the nearest state that the evaluator holds with the other stored value:
       the same inputs where they hold either value; otherwise, for a transparent latch, the enable closed with the
       data inverted, so that it holds what it last passed, and for an asserted clear or preset, the pin released.
       The evaluator's shortest series of events from there stores the state (``Cell.switching``).
     - ``tests/test_switched.py``: DHLx1 with CLK, D and Q high starts from CLK, D and Q low and switches by CLK and
       then D rising, and DLLx1 the same way round (cases worked out in the test); every state of the four cells is reached from
       its other state. The study of the histories (reports/history_study.md, runs of 2026-12-22) searched DHLx1's
       setup and hold at the corners and centre at tt_0p70v_25c and tt_0p55v_m40c from this start.
   * - L2
     - With three histories the floor of a point is 4, 7 and 13 instead of 3, 5 and 9; the six cells' floor rises
       from 7,056 to 9,604 transients and the CI sample by about 8 minutes on two cores, past 45.
     - high
     - The switched start replaces priming from power-up, so H stays 2; power-up would stay as a third history only
       where the study showed it setting a more demanding entry.
     - The study (2,880 searches over 200 table positions of SDFHx1, DFFHQNx1 and DHLx1 at tt_0p70v_25c and
       tt_0p55v_m40c, in every side state): the constraints fall as the dwell after the switching grows, and power-up,
       whose dwell is the priming's spacing, led the switching at 0.2 ns by up to 1.21 ps. At the priming's spacing
       the switching reaches power-up within 0.18 ps everywhere, under the resolution of 0.5 ps, so the switched
       start takes that dwell and H stays 2. The larger of the switched and idle values falls below the largest of
       every start and dwell by at most 0.37 ps. Transients a point in the README.
   * - L3
     - The own checks named two histories, so an entry set by the settled history would never be run 2 ps above its
       value in that history, and unseen points would miss by more than 2 ps where it leads.
     - high
     - Every history in use runs plus 2 ps, and an unseen point takes the largest of them. The unseen points of every
       constraint table include the centre of its last cell in both axes, and one whose error lies within the
       search's resolution of its bound is searched again to 0.1 ps before it passes.
     - ``tests/test_switched.py``: a direct search over three synthetic histories takes the largest in every order;
       an unseen constraint is searched again only between 1.5 and 2 ps of error, and the finer search ends within
       0.1 ps over every measure; ``tests/test_checks.py``: the last cell's centre is among the unseen points. The
       own-check reports of the change (reports/own_checks_*.md): the new point at 240/240 ps missed DHLx1's setup of
       a falling D at tt_0p55v_m40c in the box's first round, and the group gained 240 ps on both axes.
       ``tests/apart_round.py`` (reports/apart_round.md, runs of 2026-12-22) searched the eight off-grid points that
       the round before found past 2 ps with decks written apart, in both histories and every side state: all eight
       now lie within 1.80 ps. On the first samples of the change two still missed: DHLx1's high pulse when D at
       236.88 ps and tt_0p55v_m40c by 2.62 ps (2.06 ps against the bench's own direct run), in the last interval
       of the kit's slews, so pulse-width tables take 240 ps as an index value; and SDFHx1's hold of a falling D at
       140.57/13.02 ps by 2.62 ps pessimistic, from decks that dwelt 1 ns after their switching where the bench's
       history dwells the priming's spacing, so those decks now dwell 60 ps after their last ramp.
   * - L4
     - The settled start was to be cached under the operating-point key, which leaves out the priming, the other
       state's solution and the dwell, so the dwell study would read one node file for every dwell.
     - medium
     - The start is keyed on the other state's entry key, the state, the events, the dwell and the transient
       settings, and the code and decks that solve states; the study sets its dwell on the bench and runs the
       switching in its own session without reading the stage's start.
     - ``tests/test_switched.py``: a changed dwell gives a new key and node file and does not read the old one, other
       events or another solution key give another key, a garbled start is run again and one of another state
       refused, and the switched start of SDFHx1 !CLK & D & !SE & !SI & !QN agrees with a plain deck written out in the test within
       1 mV in every node. At the priming's coarse accuracy it was 1.42 mV off on n_m12_s after a 0.2 ns dwell, and at
       the fine accuracy's step limit of 3.4 ps 1.3 mV off on n_m11_d after the priming's spacing, so the switching
       runs at the fine accuracy with steps of at most 0.5 ps.
   * - N1
     - Quarter and three-quarter points at every row of the other axis cost 24 points a table, about 5,300 to 9,500
       transients for the 40 tables, which takes six-cell CI past 45 minutes on two cores.
     - high
     - CI checks each last interval, and both intervals beside a gained index value, at the two rows of the other axis
       with the largest stray that ``checks.stray`` predicts from the table's own values; ``--every`` takes every
       row.
     - ``tests/test_checks.py``: the rows chosen in either order, every row with ``--every``, both sides of a gained
       value. The own checks' transients and the CI time in the README.
   * - N2
     - The check reads its error against the passing end of its last bracket, so a pessimistic miss of 2.0 to 2.5 ps
       can read under 2 ps at 0.5 ps resolution.
     - high
     - Covered by the search again to 0.1 ps of an error within one resolution of the bound, which the new positions
       and the fixed points go through.
     - ``tests/test_switched.py`` (the near-bound search); ``tests/test_checks.py`` (fixed points);
       reports/own_checks_tt_0p70v_25c.md.
   * - N3
     - A rule taken from one condition and four cells gates the box, the cells to come and every release condition.
     - high
     - The study ran at tt_0p70v_25c and at the box condition, and runs again for each new cell
       (``bin/metherm chords``); the rule is stated over the table's own values, not as fixed positions. The
       regression judge that is to take the same positions is not built.
     - reports/chord_study.md: the two rows past 2 ps (SDFHx1 SE setup at 80 ps data and SE hold at 320 ps clock)
       are ranked first in their tables and axes.
   * - N4
     - The study took one deciding side state and history, so a history gap could read as chord error.
     - medium
     - Each study point is the largest least passing separation over every side state and history, searched as the
       own checks search, and again to 0.25 ps.
     - reports/chord_study.md.
   * - N5
     - A value added where the check missed leaves the fixed case near a grid value, where it passes unseen.
     - medium
     - A miss along a last interval grows only that axis, at the rule's share, and the checks after growth test both
       new sub-intervals. Fixed points grow no table.
     - fixed_points.toml: SDFHx1 SE setup at 69.59/202.91 ps lies inside 160 to 231.1 ps, the sub-interval that the
       growth made, and SE hold at 260/300 ps inside 234.27 to 320 ps.
   * - P1
     - SDFHx1 low pulse at 160 ps, SE low, D and SI high: SI rising 400 ps earlier needs 72.7 ps, 66.98 written.
     - high
     - A moved history: each free input moves just before the trial.
     - ``tests/test_apart.py``, low pulse after SI rises.
