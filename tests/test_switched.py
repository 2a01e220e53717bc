"""The switched and moved starts: the nearest state with the other stored value, the switching from its idle
solution, the inputs that an arc leaves free and their moves, and the keys."""
import itertools
import os
import subprocess

import pytest

from metherm import cells, checks, conditions, constraints, logic, rules, search, states, store
from metherm.bench import Bench, MeasurementError
from metherm.ngspice import spiceinit

WARM = conditions.parse("tt_0p70v_25c")


# THE OTHER STATE, CASES WORKED OUT HERE

def test_a_flop_keeps_its_inputs_and_switches_by_a_clock_pulse(in_root):
    cell, = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R"])
    # QN low stores a 1; with D high a rising CLK stores it again after the 0 is held
    assert cell.switching({"CLK": 0, "D": 1, "out": 0}) == ({"CLK": 0, "D": 1, "out": 1}, [("CLK", 1), ("CLK", 0)])
    # with D low the 1 must come in through D, which goes back after the capture
    assert cell.switching({"CLK": 0, "D": 0, "out": 0}) == (
        {"CLK": 0, "D": 0, "out": 1}, [("D", 1), ("CLK", 1), ("CLK", 0), ("D", 0)])
    assert cell.switching({"CLK": 1, "D": 0, "out": 1}) == ({"CLK": 1, "D": 0, "out": 0}, [("CLK", 0), ("CLK", 1)])


def test_a_transparent_latch_closes_its_enable_with_the_data_inverted(in_root):
    high, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    low, = cells.load("cells.toml", ["DLLx1_ASAP7_75t_R"])
    # DHLx1 open (CLK high) passing a 1: it last held a 0 with D low and CLK low, opened and then took the 1
    assert high.other({"CLK": 1, "D": 1, "out": 1}) == {"CLK": 0, "D": 0, "out": 0}
    assert high.switching({"CLK": 1, "D": 1, "out": 1})[1] == [("CLK", 1), ("D", 1)]
    assert high.other({"CLK": 1, "D": 0, "out": 0}) == {"CLK": 0, "D": 1, "out": 1}
    # closed, it holds either value with the same inputs
    assert high.other({"CLK": 0, "D": 1, "out": 0}) == {"CLK": 0, "D": 1, "out": 1}
    # DLLx1 is open with CLK low
    assert low.other({"CLK": 0, "D": 0, "out": 0}) == {"CLK": 1, "D": 1, "out": 1}
    assert low.switching({"CLK": 0, "D": 0, "out": 0})[1] == [("CLK", 0), ("D", 0)]


def test_every_state_of_every_cell_is_reached_from_its_other_state(in_root):
    for cell in cells.load("cells.toml"):
        for state in cell.states():
            other, events = cell.switching(state)
            assert other in cell.states() and other["out"] != state["out"] or other[cell.clock] != state[cell.clock]
            assert states.trace(cell, other, events)[-1] == cell.held(state), (cell.name, state)


def test_a_path_refuses_a_garbled_target_or_start_and_names_one_out_of_reach():
    machine = logic.Machine(["C", "D"], {"Q": "IQ"}, latch={"variables": ["IQ", "IQN"], "enable": "C", "data_in": "D"})
    start = machine.power_up({"C": 0, "D": 0})
    with pytest.raises(logic.LogicError, match="every input"):
        machine.path({**start, "IQ": 0, "IQN": 1}, {"C": 0})
    with pytest.raises(logic.LogicError, match="start needs"):
        machine.path(start, {"C": 0, "D": 0})
    held = {**start, "IQ": 0, "IQN": 1}
    assert machine.path(held, {"C": 0, "D": 0}, 0) == []
    # four events either way; C comes first among the inputs, so it opens first
    assert machine.path(held, {"C": 0, "D": 0}, 1) == [("C", 1), ("D", 1), ("C", 0), ("D", 0)]
    with pytest.raises(logic.LogicError, match="no input sequence"):
        machine.path(held, {"C": 1, "D": 0}, 1)  # an open latch passes D


# THE FREE INPUTS, CASES WORKED OUT HERE

def scan_arc(cell, pin, timing_type, when):
    arc, = [arc for arc in cell.arcs if (arc.pin, arc.timing_type, arc.when) == (pin, timing_type, when)]
    return arc


def test_the_unselected_input_is_free_and_the_selected_ones_are_not(in_root):
    cell, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    # D's setup with SE low: SI selects nothing in either side state
    arc = scan_arc(cell, "D", "setup_rising", "!SE")
    for state, _ in cell.constraint_states(arc, "setup", 1):
        assert cell.free_pins(arc, state) == ["SI"], state
    # SI's hold with SE high: D is free
    arc = scan_arc(cell, "SI", "hold_rising", "SE")
    assert [cell.free_pins(arc, state) for state, _ in cell.constraint_states(arc, "hold", 0)] == [["D"], ["D"]]
    # SE's when needs D and SI apart, so neither may move
    arc = scan_arc(cell, "SE", "setup_rising", "(D&!SI)|(!D&SI)")
    assert [cell.free_pins(arc, state) for state, _ in cell.constraint_states(arc, "setup", 1)] == [[], []]


def test_a_pulse_frees_what_leaves_the_stored_value_alone(in_root):
    cell, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    arc = scan_arc(cell, "CLK", "min_pulse_width", "(SE&SI)|(!SE&D)")
    # SE low, D and SI high: SI is not selected, and SE selects a 1 either way; D is selected
    assert cell.free_pins(arc, {"CLK": 1, "D": 1, "SE": 0, "SI": 1, "out": 1}) == ["SE", "SI"]
    # SE low, D high and SI low: SE high would select SI's 0
    assert cell.free_pins(arc, {"CLK": 1, "D": 1, "SE": 0, "SI": 0, "out": 1}) == ["SI"]
    assert cell.free_pins(arc, {"CLK": 0, "D": 0, "SE": 1, "SI": 1, "out": 1}) == ["D"]
    assert cell.moving({"CLK": 1, "D": 1, "SE": 0, "SI": 1, "out": 1}, "SI") == (
        {"CLK": 1, "D": 1, "SE": 0, "SI": 0, "out": 1}, [("SI", 1)])
    assert len(cell.moves()) == 32


def test_cells_with_one_data_input_have_nothing_to_move(in_root):
    for cell in cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"]):
        assert cell.moves() == [], cell.name


def test_a_move_that_would_change_the_stored_value_or_of_no_input_is_refused(in_root):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    for pin in ("D", "CLK", "SI"):  # an open latch follows D; the clock is never free; DHLx1 has no SI
        with pytest.raises(cells.CellError, match="cannot move"):
            cell.moving({"CLK": 1, "D": 1, "out": 1}, pin)


def test_only_arcs_with_a_free_input_take_the_moved_history(in_root, kit_folder, header, tmp_path):
    scan, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    flop, = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R"])
    bench = Bench(scan, WARM, header, kit_folder, tmp_path / "scan")  # no session
    arc = scan_arc(scan, "D", "hold_rising", "!SE")
    assert constraints.histories_of(bench, arc, 0) == ["switched", "idle", "moved"]
    assert constraints.variants(bench, arc, 0, "moved") == [(0, "SI"), (1, "SI")]
    assert constraints.variants(bench, arc, 0, "idle") == [(0, None), (1, None)]
    pulse_arc = scan_arc(scan, "CLK", "min_pulse_width", "(SE&SI)|(!SE&D)")
    assert len(constraints.variants(bench, pulse_arc, 0, "moved")) == 6
    assert constraints.histories_of(bench, scan_arc(scan, "SE", "setup_rising", "(D&!SI)|(!D&SI)"), 1) == ["switched", "idle"]
    bench = Bench(flop, WARM, header, kit_folder, tmp_path / "flop")
    for arc in flop.arcs_of("setup_rising", "hold_rising", cells.PULSE):
        assert constraints.histories_of(bench, arc, 1) == ["switched", "idle"], arc
    with pytest.raises(ValueError, match="takes a moved pin"):
        states.history_start(bench, {"CLK": 0, "D": 1, "out": 1}, "moved")
    with pytest.raises(ValueError, match="takes no moved pin"):
        states.history_start(bench, {"CLK": 0, "D": 1, "out": 1}, "idle", "D")


# THE KEY

def test_a_changed_dwell_or_priming_gives_a_new_start_and_does_not_read_the_old(in_root, build, header, monkeypatch):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    state = {"CLK": 0, "D": 1, "out": 1}
    index = cell.states().index(state)
    first = states.lead_one(cell, WARM, header, build, index)
    assert first["transients"] == 1 and first["dwell_ns"] == states.DWELL_NS
    assert states.lead_one(cell, WARM, header, build, index) == first  # read, not run
    monkeypatch.setattr(states, "DWELL_NS", states.DWELL_NS + 0.5)
    longer = states.lead_one(cell, WARM, header, build, index)
    assert longer["key"] != first["key"] and longer["dwell_ns"] == first["dwell_ns"] + 0.5
    assert longer["nodes"] != first["nodes"]
    monkeypatch.undo()
    other = cell.other(state)
    other_entry = states.one(cell, WARM, header, build, cell.states().index(other))
    bench = Bench(cell, WARM, header, build / "kit", build / "unused")
    events = [list(event) for event in cell.switching(state)[1]]
    assert states.lead_key(bench, state, other_entry, events) == first["key"]
    assert states.lead_key(bench, state, other_entry, [["D", 0], ["CLK", 1], ["CLK", 0], ["D", 1]]) != first["key"]
    assert states.lead_key(bench, state, {**other_entry, "key": "0" * 64}, events) != first["key"]
    files = sorted((build / "states" / cell.name / WARM.name).glob("*.switched.*.json"))
    assert len(files) == 2


def test_a_moved_start_has_a_key_of_its_own_and_reaches_its_state(in_root, build, header):
    cell, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    state = {"CLK": 1, "D": 1, "SE": 0, "SI": 1, "out": 1}
    index = cell.states().index(state)
    moved = {pin: states.lead_one(cell, WARM, header, build, index, pin) for pin in ("SI", "SE")}
    switched = states.lead_one(cell, WARM, header, build, index)
    assert moved["SI"]["origin"] == "CLK & D & !SE & !SI & QN" and moved["SI"]["events"] == [["SI", 1]]
    assert moved["SE"]["origin"] == "CLK & D & SE & SI & QN" and moved["SE"]["events"] == [["SE", 0]]
    assert len({moved["SI"]["key"], moved["SE"]["key"], switched["key"]}) == 3
    assert all(entry["transients"] == 1 for entry in (*moved.values(), switched))
    assert states.lead_one(cell, WARM, header, build, index, "SI") == moved["SI"]  # read, not run
    folder = build / "states" / cell.name / WARM.name
    assert sorted(path.name.split(".")[1] for path in folder.glob("CLK_D_nSE_SI_QN.*.*.json")) == [
        "moved_SE", "moved_SI", "switched"]
    with pytest.raises(cells.CellError, match="cannot move"):
        states.lead_one(cell, WARM, header, build, index, "CLK")


def test_a_garbled_switched_start_is_run_again_and_a_foreign_one_refused(in_root, build, header, capsys):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    index = 0
    entry = states.lead_one(cell, WARM, header, build, index)
    path, = (build / "states" / cell.name / WARM.name).glob("*.switched.*.json")
    path.write_text(path.read_text()[:100])
    again = states.lead_one(cell, WARM, header, build, index)
    assert str(path) in capsys.readouterr().err and again["key"] == entry["key"]
    store.write_checked(path, {**entry, "when": "CLK & D & Q"})
    with pytest.raises(MeasurementError, match="refused"):
        states.lead_one(cell, WARM, header, build, index)


# AGAINST A PLAIN DECK WRITTEN OUT HERE

PLAIN_DECK = """* SDFHx1 switched into !CLK & D & !SE & !SI & !QN from the idle solution of QN high, written out in the test
.include "{models}"
.include "{netlist}"
.include "other.nodes"
.temp 25
.option noinit klu method=gear reltol=1e-4 abstol=1e-12
vvdd VDD 0 0.7
vvss VSS 0 0
* CLK rises at 20 ps and falls at 248 ps (50 % points, 12.5 ps ramps): 60 ps apart, plus 168 ps for QN to settle
* into 0.72 fF after the rising edge. The falling edge leaves QN alone, so the switching ends 60 ps after it, at
* 308 ps, and the node file is written 1.68 ps later (a hundredth of the 168 ps window).
vclk CLK 0 pwl(0 0 13.75p 0 26.25p 0.7 241.75p 0.7 254.25p 0)
vd D 0 0.7
vse SE 0 0
vsi SI 0 0
xdut {ports} SDFHx1_ASAP7_75t_R
cload QN 0 0.72f
.control
tran 0.05p 309.68p 0 0.5p
wrnodev hand.nodes
quit
.endc
.end
"""


def test_the_switched_start_agrees_with_a_plain_deck_written_out_here(in_root, build, header):
    assert states.DWELL_NS == 0.0  # the priming's own spacing; the deck below is worked for it
    cell, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    state = {"CLK": 0, "D": 1, "SE": 0, "SI": 0, "out": 0}
    other, events = cell.switching(state)
    assert other == {**state, "out": 1} and events == [("CLK", 1), ("CLK", 0)]
    entry = states.lead_one(cell, WARM, header, build, cell.states().index(state))
    other_entry = states.one(cell, WARM, header, build, cell.states().index(other))
    folder = build / "hand"
    folder.mkdir()
    spiceinit(folder)
    (folder / "other.nodes").write_text(other_entry["solution"])
    bench = Bench(cell, WARM, header, build / "kit", folder)
    from metherm import kit
    (folder / "hand.sp").write_text(PLAIN_DECK.format(models=kit.path(kit.MODELS["tt"]), netlist=bench.netlist,
                                                     ports=" ".join(bench.ports)))
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(folder)), timeout=None)
    assert done.returncode == 0, done.stdout[-2000:]
    hand = states.read_nodes(folder / "hand.nodes")
    ours = states.parse_nodes(entry["nodes"], "entry")
    assert set(hand) == set(ours) and len(ours) > 50
    worst = max(abs(hand[node] - ours[node]) for node in ours)
    assert worst <= 1e-3, worst


# THE LARGEST OF THE HISTORIES

def threshold(boundary, where):
    def measure(separation):
        quantity = 0.02 * (boundary - separation)
        return quantity <= 0, quantity

    measure.where, measure.flat = where, rules.PUSHOUT_FLAT
    return measure


def test_a_direct_search_takes_the_largest_history_in_every_order(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = Bench(cell, WARM, header, kit_folder, tmp_path / "run")  # no session: the pass tests are synthetic
    for boundaries in itertools.permutations((12.3, 15.1, 13.7)):
        value = constraints.direct(bench, [[threshold(boundary, str(boundary))] for boundary in boundaries], None,
                                   search.FIRST_BRACKET_PS)
        assert 15.1 <= value <= 15.1 + search.RESOLUTION_PS, boundaries


# SEARCHED AGAIN NEAR THE BOUND

def test_an_unseen_constraint_is_searched_again_only_within_one_resolution_of_its_bound():
    for error, again in ((1.5, False), (1.51, True), (2.0, True), (2.01, False), (-1.51, True), (-1.49, False)):
        assert checks.near_bound(20.0 + error, 20.0) == again, error
    with pytest.raises(ValueError):
        checks.near_bound(20.0, float("nan"))


def test_the_finer_search_ends_within_a_tenth_of_a_ps_over_every_measure(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = Bench(cell, WARM, header, kit_folder, tmp_path / "run")
    for boundaries in ((17.63, 16.0), (16.0, 17.63)):
        value = constraints.finer(bench, [threshold(boundary, "t") for boundary in boundaries], 18.0, checks.FINE_PS)
        assert 17.63 <= value <= 17.63 + checks.FINE_PS, boundaries

    def garbled(separation):
        return None, 0.1

    garbled.where, garbled.flat = "garbled", rules.PUSHOUT_FLAT
    with pytest.raises(MeasurementError, match="searched again"):
        constraints.finer(bench, [garbled], 18.0, checks.FINE_PS)
    # passing one resolution below as well: never searched below the search's own failing end
    with pytest.raises(MeasurementError, match="still passing"):
        constraints.finer(bench, [threshold(17.0, "t")], 18.0, checks.FINE_PS)


# HOW OFTEN EACH HISTORY SET THE VALUE

def test_the_tally_counts_each_history_by_timing_type_and_refuses_a_garbled_one():
    from metherm import histories

    tables = [{"cell": "X", "timing": [
        {"key": "a", "timing_type": "setup_rising", "histories": {"rise_constraint": [["switched", "idle"], ["idle", "idle"]]}},
        {"key": "b", "timing_type": "min_pulse_width", "histories": {"fall_constraint": ["switched", "switched"]}},
        {"key": "c", "timing_type": "combinational"}]}]
    assert histories.tally(tables) == ["| timing type | idle | switched |", "|---|---|---|",
                                       "| min_pulse_width | 0 | 2 |", "| setup_rising | 3 | 1 |"]
    tables[0]["timing"][0]["histories"]["rise_constraint"][0][0] = 3.5
    with pytest.raises(ValueError, match="no name"):
        histories.tally(tables)


# THE STUDY'S TABLE

def study_results(values):
    """Synthetic results of the study at two positions of DHLx1's setup table: values[position] maps each start's
    name to its value in side state 0."""
    from metherm import histories

    found = []
    for position, by_start in values.items():
        for history, dwell in histories.STARTS:
            found.append({"cell": "DHLx1_ASAP7_75t_R", "condition": "tt_0p70v_25c", "arc": 2, "rising": 0,
                          "position": list(position), "side": 0, "history": history, "dwell_ns": dwell,
                          "value": by_start.get(histories.start_name(history, dwell), 10.0), "transients": 5,
                          "ngspice_seconds": 1.0, "state": "CLK & D & Q"})
    return found


def test_the_study_names_the_largest_lead_and_shortfall_in_either_order(in_root, header):
    from metherm import histories

    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    assert cell.arcs[2].timing_type == "setup_falling"
    for first, second in (((0, 0), (6, 6)), ((6, 6), (0, 0))):
        results = study_results({first: {"ramped": 11.0, "switched 0 ns": 10.2},
                                 second: {"ramped": 10.0, "switched 10 ns": 12.0, "idle": 10.4}})
        text = histories.table(results, [cell], header, "Synthetic.")
        assert "Power-up leads every other start by more than the resolution (0.5 ps) at 1 of 2 positions; its " \
               f"largest lead is +0.80 ps (DHLx1 D setup_falling fall at position {first} at tt_0p70v_25c)" in text
        assert f"its largest shortfall is 2.00 ps (DHLx1 D setup_falling fall at position {second}" in text
        assert "the two histories written, falls below the largest start by more than the resolution at 2 of 2 " \
               "positions; its largest shortfall is 1.60 ps" in text
    missing = [entry for entry in results if entry["history"] != "idle"]
    with pytest.raises(ValueError, match="not all of"):
        histories.table(missing, [cell], header, "Synthetic.")


# THE PULSE-WIDTH GRID

def test_pulse_widths_take_the_middle_of_the_last_interval_once():
    from metherm import pulse

    header = {"templates": {"mpw_constraint_template_7x7": {"indices": [[5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]]}}}
    assert pulse.default_slews(header) == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 240.0, 320.0]
    header["templates"]["mpw_constraint_template_7x7"]["indices"] = [[5.0, 160.0, 240.0, 320.0]]
    assert pulse.default_slews(header) == [5.0, 160.0, 240.0, 280.0, 320.0]
    header["templates"]["mpw_constraint_template_7x7"]["indices"] = [[5.0, 7.0, 9.0]]
    assert pulse.default_slews(header) == [5.0, 7.0, 8.0, 9.0]
