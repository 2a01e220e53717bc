import pytest

from metherm import cells, conditions


def test_cells_read_with_their_behaviour(in_root):
    flop, high, low = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"])
    assert (flop.clock, flop.active, flop.data, flop.closing_edge) == ("CLK", 1, "D", 1)
    assert flop.output_for(1) == 0 and flop.output_for(0) == 1  # QN is the stored D inverted
    assert (high.active, high.closing_edge, high.output_for(1)) == (1, 0, 1)
    assert (low.active, low.closing_edge, low.output_for(0)) == (0, 1, 0)


def test_unknown_or_garbled_cells_fail(in_root, tmp_path):
    with pytest.raises(cells.CellError, match="does not describe"):
        cells.load("cells.toml", ["NOSUCHx1_ASAP7_75t_R"])
    garbled = tmp_path / "cells.toml"
    garbled.write_text('[[cell]]\nname = "X"\nkind = "flop"\ninputs = ["CLK", "D"]\noutputs = { Q = "IQ" }\n'
                       'ff = { variables = ["IQ", "IQN"], clocked_on = "CLK & D", next_state = "D" }\n')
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
