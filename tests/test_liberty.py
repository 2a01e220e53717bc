import itertools

import pytest
from liberty.parser import parse_liberty

from metherm import cells, conditions, liberty

CONDITION = conditions.parse("tt_0p70v_25c")


def grown(index):
    """The template's index with one added point in its last interval."""
    return sorted(index + [(index[-2] + index[-1]) / 2])


def synthetic(cell, header, add_points=True):
    """Tables of every kind the writer takes, each entry distinct, for every state of a flop with two inputs."""
    delay = header["templates"]["delay_template_7x7"]["indices"]
    constraint = header["templates"]["constraint_template_7x7"]["indices"]
    passive = header["templates"]["passive_power_template_7x1"]["indices"]
    pulse = header["templates"]["mpw_constraint_template_7x7"]["indices"]
    delay, constraint = ([grown(index) for index in each] if add_points else each for each in (delay, constraint))
    count = itertools.count(1)

    def grid(rows, columns):
        return [[next(count) * 1.2345678 for _ in columns] for _ in rows]

    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    states = [dict(zip(("CLK", "D", "QN"), levels)) for levels in itertools.product((0, 1), repeat=3)]
    when = [" & ".join(("" if state[pin] else "!") + pin for pin in state) for state in states]
    return {
        "cell": cell.name, "condition": {"name": CONDITION.name},
        "pins": {"CLK": {"rise_capacitance": 0.47, "fall_capacitance": 0.49}, "D": {"rise_capacitance": 0.56, "fall_capacitance": 0.55}},
        "leakage": [{"when": text, "value": 200.0 + number} for number, text in enumerate(when)],
        "timing": [
            {"pin": "QN", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate", "when": "",
             "template": "delay_template_7x7", "indices": delay, "tables": {name: grid(*delay) for name in names}},
            *({"pin": "D", "related_pin": "CLK", "timing_type": kind, "when": "", "template": "constraint_template_7x7",
               "indices": constraint, "tables": {name: grid(*constraint) for name in ("rise_constraint", "fall_constraint")}}
              for kind in ("setup_rising", "hold_rising")),
            *({"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": when,
               "template": "mpw_constraint_template_7x7", "indices": pulse,
               "tables": {name: grid([0], *pulse)[0] for name in ("rise_constraint", "fall_constraint")}}
              for when in ("D", "!D")),
        ],
        "power": [
            {"pin": "QN", "related_pin": "CLK", "when": "", "template": "power_template_7x7", "indices": delay,
             "tables": {name: grid(*delay) for name in ("rise_power", "fall_power")}},
            *({"pin": pin, "related_pin": None, "when": text, "template": "passive_power_template_7x1",
               "indices": [grown(passive[0]) if add_points else passive[0]],
               "tables": {name: grid([0], passive[0] + [0] * add_points)[0] for name in ("rise_power", "fall_power")}}
              for pin in ("CLK", "D") for text in when),
        ],
    }


@pytest.fixture()
def flop(in_root):
    return cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R"])[0]


def test_every_state_and_an_added_point_stay_under_50_kb(flop, header):
    text = liberty.library(header, CONDITION, [(flop, synthetic(flop, header))], {flop.name: 0.2916})
    assert len(text.encode()) < 50 * 1024, len(text.encode())
    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    assert len(cell.get_groups("leakage_power")) == 8
    timing = [group for pin in cell.get_groups("pin") for group in pin.get_groups("timing")]
    assert {str(group["timing_type"]) for group in timing} == {"rising_edge", "setup_rising", "hold_rising", "min_pulse_width"}
    assert all("related_pin" in [each.name for each in group.attributes] for group in timing)
    pulses = [group for group in timing if str(group["timing_type"]) == "min_pulse_width"]
    assert sorted(str(group["when"]).strip('"') for group in pulses) == ["!D", "D"]
    for group in pulses:
        assert {table.group_name for table in group.groups} == {"rise_constraint", "fall_constraint"}
        assert all(table.args[0] == "mpw_constraint_template_7x7" for table in group.groups)


def test_template_index_lines_are_left_out(flop, header):
    text = liberty.library(header, CONDITION, [(flop, synthetic(flop, header, add_points=False))], {flop.name: 0.2916})
    body = text[text.index("cell ("):]
    assert "index_1" not in body and "index_2" not in body
    grown_text = liberty.library(header, CONDITION, [(flop, synthetic(flop, header))], {flop.name: 0.2916})
    assert "index_1" in grown_text[grown_text.index("cell ("):]


def test_capacitance_is_the_larger_edge_in_either_order(flop, header):
    for rise, fall in ((0.47, 0.49), (0.49, 0.47)):
        tables = synthetic(flop, header)
        tables["pins"]["CLK"] = {"rise_capacitance": rise, "fall_capacitance": fall}
        text = liberty.library(header, CONDITION, [(flop, tables)], {flop.name: 0.2916})
        clock = [pin for pin in parse_liberty(text).get_groups("cell")[0].get_groups("pin") if pin.args[0] == "CLK"][0]
        assert float(clock["capacitance"]) == 0.49


def test_table_of_the_wrong_shape_fails(flop, header):
    tables = synthetic(flop, header)
    tables["timing"][0]["tables"]["cell_rise"] = tables["timing"][0]["tables"]["cell_rise"][:-1]
    with pytest.raises(liberty.LibertyError, match="do not fit"):
        liberty.library(header, CONDITION, [(flop, tables)], {flop.name: 0.2916})


def test_missing_capacitance_fails(flop, header):
    tables = synthetic(flop, header)
    del tables["pins"]["D"]
    with pytest.raises(liberty.LibertyError, match="no measured capacitance"):
        liberty.library(header, CONDITION, [(flop, tables)], {flop.name: 0.2916})


def test_merge_joins_cells_and_refuses_other_headers(flop, header):
    one = liberty.library(header, CONDITION, [(flop, synthetic(flop, header))], {flop.name: 0.2916})
    merged = liberty.merge([one, one], "metherm_tt_0p70v_25c")
    assert len(parse_liberty(merged).get_groups("cell")) == 2
    other = liberty.library(header, conditions.parse("tt_0p55v_m40c"), [(flop, {**synthetic(flop, header), "condition": {"name": "tt_0p55v_m40c"}})],
                            {flop.name: 0.2916})
    with pytest.raises(liberty.LibertyError, match="different headers"):
        liberty.merge([one, other], "mixed")
    with pytest.raises(liberty.LibertyError):
        liberty.merge(["library (x) {\n}\n"], "x")


def test_extrapolated_condition_is_marked(flop, header):
    hot = conditions.parse("tt_0p70v_150c")
    tables = {**synthetic(flop, header), "condition": {"name": hot.name}}
    assert "model extrapolation" in liberty.library(header, hot, [(flop, tables)], {flop.name: 0.2916})
    assert "extrapolation" not in liberty.library(header, CONDITION, [(flop, synthetic(flop, header))], {flop.name: 0.2916})
