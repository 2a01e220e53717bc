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


def described(cell, header):
    """Tables of every group that the bench writes for cell, from its description: every arc on indices with one added
    point an axis (pulse widths on the template's), every state's leakage, and a passive group for each pin and state
    in which its edge leaves the output, every entry distinct with five significant digits."""
    count = itertools.count(1)
    templates = header["templates"]

    def grid(indices, scale):
        # values as long as measured ones: delays and constraints such as -12.345 ps, energies such as 0.012345 fJ
        if len(indices) == 1:
            return [-scale * (1.1 + next(count) / 9973) for _ in indices[0]]
        return [[-scale * (1.1 + next(count) / 9973) for _ in indices[1]] for _ in indices[0]]

    delay = [grown(index) for index in templates["delay_template_7x7"]["indices"]]
    constraint = [grown(index) for index in templates["constraint_template_7x7"]["indices"]]
    passive = [grown(templates["passive_power_template_7x1"]["indices"][0])]
    pulse = templates["mpw_constraint_template_7x7"]["indices"]
    timing, power = [], []
    for arc in cell.arcs:
        common = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type, "when": arc.when}
        if arc.timing_type in ("rising_edge", "falling_edge", "combinational"):
            timing.append({**common, "timing_sense": arc.timing_sense, "template": "delay_template_7x7", "indices": delay,
                           "tables": {name: grid(delay, 10) for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}})
            power.append({"pin": arc.pin, "related_pin": arc.related_pin, "when": arc.when, "template": "power_template_7x7",
                          "indices": delay, "tables": {name: grid(delay, 0.1) for name in ("rise_power", "fall_power")}})
        elif arc.timing_type == cells.PULSE:
            timing.append({**common, "template": "mpw_constraint_template_7x7", "indices": pulse,
                           "tables": {name: grid(pulse, 10) for name in ("rise_constraint", "fall_constraint")}})
        else:
            timing.append({**common, "template": "constraint_template_7x7", "indices": constraint,
                           "tables": {name: grid(constraint, 10) for name in ("rise_constraint", "fall_constraint")}})
    whens = set()
    for pin in cell.inputs:
        for state in cell.states():
            if cell.after(state, (pin, 1 - state[pin])) != state["out"]:
                continue
            words = [("" if state[other] else "!") + other for other in cell.inputs if other != pin]
            whens.add((pin, " & ".join(words + [("" if state["out"] else "!") + cell.output])))
    for pin, when in sorted(whens):
        power.append({"pin": pin, "related_pin": None, "when": when, "template": "passive_power_template_7x1",
                      "indices": passive, "tables": {name: grid(passive, 0.01) for name in ("rise_power", "fall_power")}})
    leakage = [{"when": " & ".join(("" if state[pin] else "!") + pin for pin in cell.inputs)
                + (" & " if state["out"] else " & !") + cell.output, "value": 200.0 + number}
               for number, state in enumerate(cell.states())]
    return {"cell": cell.name, "condition": {"name": CONDITION.name}, "leakage": leakage, "timing": timing, "power": power,
            "pins": {pin: {"rise_capacitance": 0.51234, "fall_capacitance": 0.52345} for pin in cell.inputs}}


def test_the_scan_flop_with_every_state_and_an_added_point_stays_under_50_kb(in_root, header):
    scan, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    tables = described(scan, header)
    text = liberty.library(header, CONDITION, [(scan, tables)], {scan.name: 0.3645})
    assert len(text.encode()) < 50 * 1024, len(text.encode())
    cell = parse_liberty(text).get_groups("cell")[0]
    assert len(cell.get_groups("leakage_power")) == 32
    timing = [group for pin in cell.get_groups("pin") for group in pin.get_groups("timing")]
    assert len(timing) == len(scan.arcs)
    conditions_ = sorted((str(group["timing_type"]), str(group["when"]).strip('"'), str(group["sdf_cond"]).strip('"'))
                         for group in timing if group["when"] is not None)
    assert all(when == sdf for _, when, sdf in conditions_) and len(conditions_) == len(scan.arcs) - 1
    passive = [group for pin in cell.get_groups("pin") for group in pin.get_groups("internal_power")
               if group["related_pin"] is None]
    assert len(passive) == len([group for group in tables["power"] if group["related_pin"] is None]) > 48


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
    # a grown table refers to a template of the cell's own, which carries the added point
    body = grown_text[grown_text.index("cell ("):]
    assert "index_1" not in body and "rise_constraint (DFFHQNx1_" in body
    library = parse_liberty(grown_text)
    derived = [group for group in library.get_groups("lu_table_template") if str(group.args[0]).startswith("DFFHQNx1_")]
    assert derived and all(len(group["index_1"]) for group in derived)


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
