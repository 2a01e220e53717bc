import pytest

from metherm import cells, conditions


def test_cells_read_with_their_behaviour(in_root):
    flop, high, low, scan = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R",
                                                      "SDFHx1_ASAP7_75t_R"])
    assert (flop.clock, flop.active, flop.closing_edge) == ("CLK", 1, 1)
    assert (high.active, high.closing_edge) == (1, 0) and (low.active, low.closing_edge) == (0, 1)
    assert (scan.clock, scan.active, scan.closing_edge) == ("CLK", 1, 1)
    assert flop.taken({"CLK": 0, "D": 1}) == 0 and high.taken({"CLK": 0, "D": 1}) == 1
    assert scan.taken({"D": 1, "SE": 0, "SI": 0}) == 1 and scan.taken({"D": 1, "SE": 1, "SI": 0}) == 0
    assert [len(cell.states()) for cell in (flop, high, low, scan)] == [8, 6, 6, 32]


def arc(cell, pin, timing_type, when=""):
    found, = [each for each in cell.arcs if (each.pin, each.timing_type, each.when) == (pin, timing_type, when)]
    return found


def test_scan_constraints_take_the_select_from_their_when(in_root):
    scan, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    for pin, select in (("D", 0), ("SI", 1)):
        for timing_type in ("setup_rising", "hold_rising"):
            for rising in (1, 0):
                found = scan.constraint_states(arc(scan, pin, timing_type, "!SE" if select == 0 else "SE"),
                                               timing_type.split("_")[0], rising)
                assert len(found) == 2 and all(state["SE"] == select for state, _ in found)
    # SE's own edge must change the captured value: its when holds D and SI apart, in both side states
    for rising in (1, 0):
        found = scan.constraint_states(arc(scan, "SE", "setup_rising", "(D&!SI)|(!D&SI)"), "setup", rising)
        assert sorted((state["D"], state["SI"]) for state, _ in found) == [(0, 1), (1, 0)]
        for state, expected in found:
            assert state["SE"] == 1 - rising
            assert expected == 1 - scan.taken({**state, "SE": rising})  # QN is the complement of what is stored


def test_a_swapped_select_is_refused(in_root, tmp_path):
    text = (in_root / "cells.toml").read_text()
    swapped = tmp_path / "cells.toml"
    swapped.write_text(text.replace('{ pin = "D", related_pin = "CLK", timing_type = "setup_rising", when = "!SE" }',
                                    '{ pin = "D", related_pin = "CLK", timing_type = "setup_rising", when = "SE" }'))
    assert swapped.read_text() != text
    with pytest.raises(cells.CellError, match="changes nothing"):
        cells.load(swapped, ["SDFHx1_ASAP7_75t_R"])


def test_delay_side_states_and_pulses_follow_the_evaluator(in_root):
    flop, high, scan = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"])
    clock_arc = arc(scan, "QN", "rising_edge")
    # QN rises where the flop stores 0: SE low with D low, or SE high with SI low
    rising = scan.edge_states(clock_arc, 1)
    assert len(rising) == 4 and all(scan.taken(state) == 0 and state["out"] == 0 for state in rising)
    assert [state["D"] for state in flop.edge_states(arc(flop, "QN", "rising_edge"), 1)] == [0]
    # a latch's pulse out of enable stores nothing; the flop has both pulses
    pulse = arc(high, "CLK", "min_pulse_width", "D")
    assert high.pulse_states(pulse, 0) == [] and len(high.pulse_states(pulse, 1)) == 1
    pulse = arc(flop, "CLK", "min_pulse_width", "!D")
    assert [state["CLK"] for level in (1, 0) for state in flop.pulse_states(pulse, level)] == [0, 1]
    assert scan.probe_pins() == ("D", {"SE": 0, "SI": 0})


def test_unknown_or_garbled_cells_fail(in_root, tmp_path):
    with pytest.raises(cells.CellError, match="does not describe"):
        cells.load("cells.toml", ["NOSUCHx1_ASAP7_75t_R"])
    garbled = tmp_path / "cells.toml"
    garbled.write_text('[[cell]]\nname = "X"\nkind = "flop"\ninputs = ["CLK", "D"]\noutputs = { Q = "IQ" }\n'
                       'ff = { variables = ["IQ", "IQN"], clocked_on = "CLK & D", next_state = "D" }\n'
                       'arcs = [{ pin = "Q", related_pin = "CLK", timing_type = "rising_edge", timing_sense = "non_unate" }]\n')
    with pytest.raises(cells.CellError, match="must be a pin"):
        cells.load(garbled)[0].clock
    garbled.write_text("[[cell]\n")
    with pytest.raises(cells.CellError):
        cells.load(garbled)


def test_condition_names():
    assert conditions.parse("tt_0p55v_m40c") == conditions.Condition("tt", 0.55, -40.0)
    assert conditions.parse("tt_0p70v_25c").name == "tt_0p70v_25c"
    assert not conditions.parse("ss_0p63v_125c").extrapolated
    assert conditions.parse("ss_0p63v_150c").extrapolated and conditions.parse("ff_0p77v_m45c").extrapolated
    for wrong in ("tt_0p7v_25c", "xx_0p70v_25c", "tt_0p70v_-40c", "tt_00p70v_25c"):
        with pytest.raises(conditions.ConditionError):
            conditions.parse(wrong)


def test_a_description_at_odds_with_its_own_arcs_is_refused(in_root, tmp_path):
    # DHLx1 given DLLx1's enable but keeping its rising_edge CLK-Q arc: no state lets a rising CLK move Q, so the cell
    # is refused before any transient (the planted fault of the box describes it as DLLx1 throughout instead, which
    # only the probe can refuse)
    text = (in_root / "cells.toml").read_text()
    start = text.index('name = "DHLx1_ASAP7_75t_R"')
    odd = tmp_path / "cells.toml"
    odd.write_text(text[:start] + text[start:].replace('enable = "CLK"', 'enable = "!CLK"', 1))
    with pytest.raises(cells.CellError, match="no state lets CLK move Q"):
        cells.load(odd, ["DHLx1_ASAP7_75t_R"])
