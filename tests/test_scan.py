import pytest

from metherm import cells, conditions, constraints, delay, passive, rules, search, states
from metherm.bench import Bench, arc_key

CONDITION = conditions.parse("tt_0p70v_25c")


def scan_flop(in_root):
    return cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])[0]


def arc_of(cell, pin, timing_type, when):
    found, = [arc for arc in cell.arcs if (arc.pin, arc.timing_type, arc.when) == (pin, timing_type, when)]
    return found


def sources_of(bench, measure, separation, monkeypatch):
    """The PWL text of each source in the deck of one constraint trial, which is not run."""
    seen = {}

    def trial(template, tag, levels, edges, load, watch, stop, start=None, **fields):
        seen.update(bench.sources(levels, edges, rise=0.0 if start else None))
        seen["events"] = min(edge.at for edge in edges[-2:]) - 50e-12  # the constrained and the clock edge
        raise RuntimeError("stimulus taken")

    bench.trial = trial
    monkeypatch.setattr(states, "history_start", lambda bench, state, history, pin=None: "start.sp")  # no priming is run
    with pytest.raises(RuntimeError, match="stimulus taken"):
        measure(separation)
    return seen


def levels_of(text, vdd, after=0.0):
    """Every level (0 or 1) that a PWL text visits from time after on."""
    words = text.split()
    points = [(float(time), round(float(volts) / vdd)) for time, volts in zip(words[::2], words[1::2])]
    held = [level for time, level in points if time <= after][-1:]
    return set(held) | {level for time, level in points if time > after}


# SCAN WHEN CONDITIONS IN THE DECK

@pytest.mark.parametrize("pin, when, select", [("D", "!SE", 0), ("SI", "SE", 1)])
def test_the_select_in_the_deck_follows_the_when(in_root, kit_folder, header, tmp_path, monkeypatch, pin, when, select):
    cell = scan_flop(in_root)
    bench = Bench(cell, CONDITION, header, kit_folder, tmp_path / "run")
    bench.relaxed = {}
    for timing_type in ("setup_rising", "hold_rising"):
        arc = arc_of(cell, pin, timing_type, when)
        for rising in (1, 0):
            for number in range(constraints.sides(bench, arc, rising)):
                state, _ = cell.constraint_states(arc, cells.CONSTRAINT_TYPES[timing_type][0], rising)[number]
                key = (arc_key(arc), bench.when(state, None), states.HISTORIES[0], None, rising, 20.0)
                bench.relaxed[key] = 20.0  # no relaxed run is made
                measure = constraints.measure(bench, arc, rising, 20.0, 20.0, number)
                sources = sources_of(bench, measure, 10.0, monkeypatch)
                # from before the constrained and the clock edge to the end, SE holds the level of the when
                assert levels_of(sources["SE"], bench.vdd, sources["events"]) == {select}, sources["SE"]
                assert levels_of(sources[pin], bench.vdd, sources["events"]) == {0, 1}  # the constrained pin moves


def test_a_swapped_select_fails_in_the_bench(in_root, tmp_path):
    text = (in_root / "cells.toml").read_text()
    swapped = tmp_path / "cells.toml"
    swapped.write_text(text.replace('{ pin = "SI", related_pin = "CLK", timing_type = "hold_rising", when = "SE" }',
                                    '{ pin = "SI", related_pin = "CLK", timing_type = "hold_rising", when = "!SE" }'))
    with pytest.raises(cells.CellError, match="SI's edge changes nothing"):
        cells.load(swapped, ["SDFHx1_ASAP7_75t_R"])


# ENERGY SWEEP AGAINST SINGLE TRIALS

def test_a_sweep_gives_the_energies_of_single_trials(in_root, kit_folder, header, tmp_path):
    """SE's edges with CLK low, D high and SI low: each entry of one sweep against a trial of its own."""
    cell = scan_flop(in_root)
    bench = Bench(cell, CONDITION, header, kit_folder, tmp_path / "run")
    bench.start()
    try:
        bench.leakage_power = 250e-12
        state = {"CLK": 0, "D": 1, "SE": 0, "SI": 0, "out": 0}
        swept = passive.sweep(bench, "SE", state, [10.0, 160.0])
        single = {("rise_power", slew): passive.energy(bench, "SE", state, slew) for slew in (10.0, 160.0)}
        single.update({("fall_power", slew): passive.energy(bench, "SE", {**state, "SE": 1}, slew) for slew in (10.0, 160.0)})
    finally:
        bench.close()
    assert sorted(swept) == sorted(single)
    for key, value in single.items():
        assert swept[key] == pytest.approx(value, rel=0.02, abs=0.002), (key, swept, single)
    # the rise and the fall differ, so a sweep that swapped its windows would fail above
    assert abs(single[("rise_power", 10.0)] - single[("fall_power", 10.0)]) > 0.01


# REGULA FALSI AGAINST BISECTION ON A REAL TABLE

def test_the_faster_search_agrees_with_bisection_on_a_real_table(in_root, kit_folder, header, tmp_path):
    """DFFHQNx1 setup of a rising D on three data and three clock slews: every entry within 0.5 ps of bisection in the
    history that set it."""
    cell, = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R"])
    arc = arc_of(cell, "D", "setup_rising", "")
    indices = [[5.0, 40.0, 320.0], [5.0, 40.0, 320.0]]
    bench = Bench(cell, CONDITION, header, kit_folder, tmp_path / "run")
    bench.start()
    trial, first = bench.trial, []

    def counted(template, tag, *arguments, start=None, **fields):
        first.append(bool(start) and start.endswith(f"_{states.HISTORIES[0]}.sp"))
        return trial(template, tag, *arguments, start=start, **fields)

    bench.trial = counted
    try:
        group = constraints.tables(bench, arc, indices)
        searched = sum(first)
        table = group["tables"]["rise_constraint"]
        for i, data_slew in enumerate(indices[0]):
            for j, clock_slew in enumerate(indices[1]):
                passes = constraints.judge(bench, arc, 1, data_slew, clock_slew, history=group["histories"]["rise_constraint"][i][j])
                bisected = search.bisect(passes, *search.FIRST_BRACKET_PS)
                assert abs(table[i][j] - bisected) <= search.RESOLUTION_PS, (data_slew, clock_slew, table[i][j], bisected)
    finally:
        bench.close()
    # Where the histories differ at the corners every point is run in both (with the ramped history before the
    # switched one they did here, and with the switched one they agree within the resolution); the first history's
    # trials of the two tables alone stay under the 9 a point of bisection in one history.
    spent = group["search"]["rise_constraint"]
    assert spent["points"] == 9
    assert searched / (2 * spent["points"]) < 9, (searched, spent["replayed"])


# A RULE THAT IS NOT MONOTONIC NEAR ITS LIMIT

def test_a_written_setup_passes_at_every_separation_above_it(in_root, kit_folder, header, tmp_path):
    """DHLx1 setup_falling fall_constraint at 160/320 ps and tt_0p55v_m40c, where the D-Q pushout moves 0.18 ps a ps:
    the written value passes up to 4 ps above it in both histories."""
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    arc, = cell.arcs_of("setup_falling")
    written = float(sample_entry(in_root / "samples/tt_0p55v_m40c/DHLx1_ASAP7_75t_R.lib", "setup_falling",
                                 "fall_constraint", 160.0, 320.0))
    bench = Bench(cell, conditions.parse("tt_0p55v_m40c"), header, kit_folder, tmp_path / "run")
    bench.start()
    try:
        failing = []
        for history in constraints.histories_of(bench, arc, 0):
            passes = constraints.judge(bench, arc, 0, 160.0, 320.0, history=history)
            failing += [(history, step) for step in (0.5, 1.0, 2.0, 3.0, 4.0) if not passes(written + step)]
    finally:
        bench.close()
    assert not failing, (written, failing)


def sample_entry(path, timing_type, table, data_slew, clock_slew):
    """The entry of a committed sample's table at two index values, read with liberty-parser (tests/test_apart.py),
    so that a table whose grid grew is read at the same slews."""
    from test_apart import sample_table

    indices, rows = sample_table(path, "D", timing_type, "", table)
    return rows[indices["constrained_pin_transition"].index(data_slew)][indices["related_pin_transition"].index(clock_slew)]


# PICKING THE WORST SIDE STATE

def threshold_measure(boundary, where):
    def measure(separation):
        return separation >= boundary, (boundary - separation) * 0.02

    measure.where, measure.flat = where, rules.PUSHOUT_FLAT
    return measure


def test_the_most_demanding_side_state_is_written_in_either_order(in_root, kit_folder, header, tmp_path):
    cell = scan_flop(in_root)
    bench = Bench(cell, CONDITION, header, kit_folder, tmp_path / "run")  # no session: no trial is run
    for boundaries in ((12.3, 15.1), (15.1, 12.3)):
        measures = [threshold_measure(boundary, f"state {number}") for number, boundary in enumerate(boundaries)]
        value, _, leader = constraints.demanding(bench, measures, 13.0, None, search.FIRST_BRACKET_PS)
        assert 15.1 <= value <= 15.1 + search.RESOLUTION_PS and leader == boundaries.index(15.1)
        assert 15.1 <= constraints.direct(bench, [measures], 13.0, search.FIRST_BRACKET_PS) <= 15.1 + search.RESOLUTION_PS
        # the same states in a second history, one of them more demanding there
        other = [threshold_measure(boundary + 2.0 * number, f"state {number} idle") for number, boundary in enumerate(boundaries)]
        expected = max(boundaries[0], boundaries[1] + 2.0)
        assert expected <= constraints.direct(bench, [measures, other], 13.0, search.FIRST_BRACKET_PS) <= expected + search.RESOLUTION_PS


def test_the_slowest_side_state_is_chosen_in_either_order(in_root, kit_folder, header, tmp_path, monkeypatch):
    cell = scan_flop(in_root)
    arc, = cell.arcs_of("rising_edge")
    states = cell.edge_states(arc, 1)
    for slowest in (0, len(states) - 1):
        bench = Bench(cell, CONDITION, header, kit_folder, tmp_path / f"run{slowest}")
        delays = {str(state): 30.0 + number for number, state in enumerate(states)}
        delays[str(states[slowest])] = 50.0
        monkeypatch.setattr(delay, "output_edge", lambda bench, arc, rising, slew, load, state=None: (delays[str(state)], 1.0, 1.0))
        assert delay.edge_state(bench, arc, 1) == states[slowest]
        assert len(bench.scans["QN/CLK/rising_edge//rise"]) == len(states)
