import dataclasses
import math
import re
import subprocess

import pytest

from metherm import (cells, characterise, checks, conditions, constraints, delay, kit, passive, probe, pulse, rules, search,
                     states)
from metherm.bench import Bench
from metherm.ngspice import spiceinit
from metherm.stimulus import PS, Edge, Thresholds, pwl

COLD = conditions.parse("tt_0p70v_m40c")
NAMES = ["DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"]


def batch(folder, name, deck):
    """Measures printed by a deck run alone in ngspice batch mode, by name."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout)}


def bench_of(cell, condition, header, kit_folder, folder):
    bench = Bench(cell, condition, header, kit_folder, folder)
    bench.start()
    return bench


# PROBE RULE

def test_probe_rule_at_its_limits_for_a_latch_of_either_level():
    for active in (0, 1):
        assert rules.probe_problems("latch", active, {active: 0.90, 1 - active: 0.0999}) == []
        assert len(rules.probe_problems("latch", active, {active: 0.8999, 1 - active: 0.0})) == 1
        assert len(rules.probe_problems("latch", active, {active: 1.0, 1 - active: 0.10})) == 1
        # the swings of a latch of the other level: both sides wrong
        assert len(rules.probe_problems("latch", active, {active: 0.0, 1 - active: 1.0})) == 2


def test_probe_rule_for_a_flop_holds_at_both_levels():
    assert rules.probe_problems("flop", 1, {0: 0.0999, 1: 0.0}) == []
    assert len(rules.probe_problems("flop", 1, {0: 0.10, 1: 0.0})) == 1
    assert len(rules.probe_problems("flop", 1, {0: 0.0, 1: 0.10})) == 1


def test_probe_rule_refuses_a_missing_or_garbled_swing():
    for swings in ({1: 1.0}, {0: math.nan, 1: 1.0}, {0: -0.2, 1: 1.0}):
        with pytest.raises(ValueError):
            rules.probe_problems("latch", 1, swings)


def test_probe_swing_is_the_smaller_move_in_either_order():
    assert rules.following_swing(0.0, 0.7, 0.0) == 0.7
    assert rules.following_swing(0.0, 0.7, 0.35) == pytest.approx(0.35)
    assert rules.following_swing(0.35, 0.7, 0.0) == pytest.approx(0.35)
    # an output that settles from mid-rail while data moves has followed it by nothing
    assert rules.following_swing(0.21, 0.55, 0.55) == 0.0
    for garbled in ((math.nan, 0.7, 0.0), (0.0, None, 0.0)):
        with pytest.raises(ValueError):
            rules.following_swing(*garbled)


# PROBE ON THE TRANSISTORS, COLD, WITH NO DC OPERATING POINT

def test_probe_agrees_with_the_three_cells_at_minus_40c(in_root, kit_folder, header, tmp_path):
    for cell in cells.load("cells.toml", NAMES):
        bench = bench_of(cell, COLD, header, kit_folder, tmp_path / cell.name)
        try:
            swings = probe.swings(bench)
            assert bench.session.transients == 2
        finally:
            bench.close()
        probe.refuse(bench, swings)
        if cell.kind == "latch":
            assert swings[cell.active] > 0.9 and swings[1 - cell.active] < 0.1, (cell.name, swings)
        else:
            assert max(swings.values()) < 0.1, (cell.name, swings)


def test_probe_refuses_dhlx1_described_with_dllx1s_enable(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    wrong = dataclasses.replace(cell, group={**cell.group, "enable": "!CLK"})
    bench = bench_of(wrong, COLD, header, kit_folder, tmp_path / "wrong")
    try:
        swings = probe.swings(bench)
    finally:
        bench.close()
    with pytest.raises(probe.ProbeError, match=r"Q swing \d+\.\d+ % of VDD with CLK low") as refused:
        probe.refuse(bench, swings)
    assert "where its enable needs at least 90 %" in str(refused.value)
    assert swings[0] < 0.1 and swings[1] > 0.9


def test_sessions_start_without_the_dc_operating_point(in_root, kit_folder, header, tmp_path):
    # Both stopped at their first transient while the DC operating point was taken with full supplies.
    for name, condition in (("DHLx1_ASAP7_75t_R", COLD), ("DFFHQNx1_ASAP7_75t_R", COLD),
                            ("DLLx1_ASAP7_75t_R", conditions.parse("ss_0p63v_100c"))):
        cell, = cells.load("cells.toml", [name])
        bench = bench_of(cell, condition, header, kit_folder, tmp_path / f"{name}_{condition.name}")
        try:
            leakage = passive.leakage(bench)
            assert all(state["value"] > 0 for state in leakage)
            arc = cell.arcs[0]
            for rising in (1, 0):
                arc_delay, transition, _ = delay.output_edge(bench, arc, rising, 20.0, 5.76)
                assert 5 < arc_delay < 200 and 5 < transition < 200, (name, rising, arc_delay, transition)
        finally:
            bench.close()
        deck = bench.deck_text
        assert re.search(r"(?m)^vvdd VDD 0 pwl\(0 0 \S+ " + re.escape(str(condition.vdd)) + r"\)$", deck), deck


def test_input_that_starts_high_ramps_with_the_supply():
    thresholds = Thresholds()
    points = pwl(1, [Edge("D", 200 * PS, False, 8 * PS)], 0.7, thresholds, rise=20 * PS)
    assert points[:2] == [(0.0, 0.0), (20 * PS, 0.7)]
    assert pwl(0, [], 0.7, thresholds, rise=20 * PS) == [(0.0, 0.0)]
    with pytest.raises(ValueError, match="starts before"):
        pwl(0, [Edge("D", 20 * PS, True, 8 * PS)], 0.7, thresholds, rise=20 * PS)


# PULSE WIDTH

def test_runt_pulse_meets_where_its_ramps_cross():
    thresholds = Thresholds()
    # 8 ps slews ramp over 10 ps; the 50 % points 4 ps apart leave a pulse that peaks at 70 % at 102 ps
    high = [Edge("CLK", 100 * PS, True, 8 * PS), Edge("CLK", 104 * PS, False, 8 * PS)]
    points = pwl(0, high, 1.0, thresholds, runt=True)
    assert [(round(time / PS, 6), round(volts, 6)) for time, volts in points] == [(0, 0), (95, 0), (102, 0.7), (109, 0)]
    low = [Edge("CLK", 100 * PS, False, 8 * PS), Edge("CLK", 104 * PS, True, 8 * PS)]
    points = pwl(1, low, 1.0, thresholds, runt=True)
    assert [(round(time / PS, 6), round(volts, 6)) for time, volts in points] == [(0, 1), (95, 1), (102, 0.3), (109, 1)]
    with pytest.raises(ValueError, match="starts before"):
        pwl(0, high, 1.0, thresholds)
    # a pulse exactly as wide as its ramps just touches the rail
    touching = [Edge("CLK", 100 * PS, True, 8 * PS), Edge("CLK", 110 * PS, False, 8 * PS)]
    points = pwl(0, touching, 1.0, thresholds, runt=True)
    assert [(round(time / PS, 6), round(volts, 6)) for time, volts in points] == [(0, 0), (95, 0), (105, 1), (115, 0)]


def test_pulse_width_passes_at_its_value_and_fails_just_under(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R"])
    bench = bench_of(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "pulse")
    arc, = [each for each in cell.arcs_of(cells.PULSE) if each.when == "D"]
    try:
        for level in (1, 0):
            state, = cell.pulse_states(arc, level)
            width = pulse.point(bench, arc, level, 20.0)
            narrower = []
            for history in constraints.histories_of(bench, arc, level):
                expected, final, lowest, highest = pulse.trial(bench, level, width, 20.0, state, history)
                assert rules.held(lowest, highest, final, expected), (level, width, history)
                expected, final, lowest, highest = pulse.trial(bench, level, width - search.RESOLUTION_PS, 20.0, state, history)
                narrower.append(rules.held(lowest, highest, final, expected))
            assert not all(narrower), (level, width)  # the history that set the width fails just under it
            assert 10 < width < 60, (level, width)
    finally:
        bench.close()


def test_pulse_width_against_a_deck_written_separately(in_root, kit_folder, header, tmp_path):
    """DFFHQNx1 high pulse with D high: 2 ps wider than the written width stores the 1 (QN low); 2 ps narrower does not."""
    cell, = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R"])
    bench = bench_of(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "pulse")
    arc, = [each for each in cell.arcs_of(cells.PULSE) if each.when == "D"]
    try:
        width = pulse.point(bench, arc, 1, 10.0)
    finally:
        bench.close()
    # CLK starts low, D low; a first CLK pulse stores the 0 (QN high), D rises, then the pulse under test (10 ps slews,
    # 12.5 ps ramps, width between the 50 % points).
    finals = []
    for trial, widened in enumerate((2.0, -2.0)):
        second = 600 + width + widened
        deck = f"""* DFFHQNx1 pulse width, written apart from the bench
.include "{kit.path(kit.MODELS['tt'])}"
.include "{kit_folder / (cell.name + '.sp')}"
.temp 25
.option klu method=gear reltol=1e-4
vvdd VDD 0 pwl(0 0 50p 0.7)
vvss VSS 0 0
vclk CLK 0 pwl(0 0 150p 0 162.5p 0.7 300p 0.7 312.5p 0 593.75p 0 606.25p 0.7 {second - 6.25}p 0.7 {second + 6.25}p 0)
vd D 0 pwl(0 0 450p 0 462.5p 0.7)
xdut VSS VDD CLK D QN {cell.name}
cload QN 0 0.72f
.control
tran 0.1p 1200p 0 1p
meas tran before find v(qn) at=590p
meas tran final find v(qn) at=1200p
.endc
.end
"""
        values = batch(tmp_path / f"deck{trial}", "pulse.sp", deck)
        assert values["before"] > 0.63, values  # the first pulse left QN high
        finals.append(values["final"])
    assert finals[0] < 0.07 and finals[1] > 0.63, (width, finals)


def test_pulse_width_arcs_are_described_on_the_clock_with_a_data_level(in_root, tmp_path):
    flop, high, low = cells.load("cells.toml", NAMES)
    # the flop's pulse at either level stores D; a latch's pulse out of enable stores nothing
    assert [[len(flop.pulse_states(arc, level)) for level in (1, 0)] for arc in flop.arcs_of(cells.PULSE)] == [[1, 1], [1, 1]]
    assert [[len(high.pulse_states(arc, level)) for level in (1, 0)] for arc in high.arcs_of(cells.PULSE)] == [[1, 0], [1, 0]]
    assert [[len(low.pulse_states(arc, level)) for level in (1, 0)] for arc in low.arcs_of(cells.PULSE)] == [[0, 1], [0, 1]]
    assert [flop.pulse_states(arc, 1)[0]["D"] for arc in flop.arcs_of(cells.PULSE)] == [1, 0]
    entry = ('[[cell]]\nname = "X"\nkind = "latch"\ninputs = ["CLK", "D"]\noutputs = { Q = "IQ" }\n'
             'latch = { variables = ["IQ", "IQN"], enable = "CLK", data_in = "D" }\n')
    output_arc = '{ pin = "Q", related_pin = "D", timing_type = "combinational", timing_sense = "positive_unate" }, '
    garbled = tmp_path / "cells.toml"
    for arc, message in (('{ pin = "D", related_pin = "CLK", timing_type = "min_pulse_width", when = "D" }', "clock"),
                         ('{ pin = "CLK", related_pin = "CLK", timing_type = "min_pulse_width", when = "CLK" }', "cannot set"),
                         ('{ pin = "CLK", related_pin = "CLK", timing_type = "min_pulse_width", when = "D & !D" }', "changes what it stores"),
                         ('{ pin = "CLK", related_pin = "CLK", timing_type = "min_pulse_width", when = "D +" }', "D +")):
        garbled.write_text(entry + f"arcs = [{output_arc}{arc}]\n")
        with pytest.raises(cells.CellError, match=message):
            cells.load(garbled)
    # with no when, every data level is a side state of the enable pulse
    garbled.write_text(entry + f'arcs = [{output_arc}{{ pin = "CLK", related_pin = "CLK", timing_type = "min_pulse_width" }}]\n')
    latch, = cells.load(garbled)
    assert len(latch.pulse_states(latch.arcs[1], 1)) == 2


def test_pulse_table_positions_of_one_axis():
    slews = [[5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]]
    values = [30.0 + 0.2 * slew + (5.0 if slew > 100 else 0.0) for slew in slews[0]]
    found = checks.constraint_positions(slews, values, slews)
    assert found[0] == ((60.0,), (0,)) and [axes for _, axes in found] == [(0,), (0,)] and 160.0 < found[1][0][0] < 320.0
    assert checks.margin_positions(slews) == [(0,), (6,), (3,)]


def test_known_entries_of_a_pulse_table_are_kept_by_edge_and_slew():
    switched, idle, moved = states.HISTORIES
    group = {"key": "CLK/CLK/min_pulse_width/D", "indices": [[5.0, 10.0]],
             "tables": {"rise_constraint": [30.0, 31.0], "fall_constraint": [20.0, 22.0]},
             "histories": {"rise_constraint": [switched, idle], "fall_constraint": [moved, switched]}}
    found = characterise.known_entries({"timing": [group], "power": []})
    assert found["constraint"][group["key"]] == {("rise", 5.0): (30.0, switched), ("rise", 10.0): (31.0, idle),
                                                 ("fall", 5.0): (20.0, moved), ("fall", 10.0): (22.0, switched)}


# PIN CAPACITANCE WHERE THE OUTPUT FOLLOWS THE PIN

def test_transparent_latch_d_capacitance_against_a_charge_over_swing_deck(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = bench_of(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "capacitance")
    try:
        written = passive.capacitance(bench)["D"]["rise_capacitance"]
    finally:
        bench.close()
    # CLK high from power-up: the latch is transparent, and Q follows D up. Charge through D's source over its 20 ps
    # slew (25 ps ramp) and 400 ps after, over the swing.
    deck = f"""* DHLx1 D capacitance while transparent, written apart from the bench
.include "{kit.path(kit.MODELS['tt'])}"
.include "{kit_folder / (cell.name + '.sp')}"
.temp 25
.option klu method=gear reltol=1e-4
vvdd VDD 0 pwl(0 0 50p 0.7)
vvss VSS 0 0
vclk CLK 0 pwl(0 0 50p 0.7)
vd D 0 pwl(0 0 300p 0 325p 0.7)
xdut VSS VDD CLK D Q {cell.name}
cload Q 0 0.72f
.control
tran 0.1p 800p 0 0.5p
meas tran charge integ i(vd) from=300p to=725p
meas tran final find v(q) at=725p
.endc
.end
"""
    values = batch(tmp_path / "deck", "capacitance.sp", deck)
    assert values["final"] > 0.63, values  # Q followed D
    direct = abs(values["charge"]) / 0.7 / 1e-15
    # The states that hold give 0.50 fF at most (run of 2026-12-20), so the transparent state sets the value.
    assert direct > 0.52 and written == pytest.approx(direct, rel=0.02), (written, direct)


# COLD DELAYS AGAINST A DECK OF THEIR OWN

def test_cold_delays_against_a_deck_written_separately(in_root, kit_folder, header, tmp_path):
    """DHLx1 at tt_0p55v_m40c, 20 ps and 5.76 fF: D-Q rise and fall and CLK-Q rise, from a deck written apart from the
    bench, within 5 % or 2 ps. signoff's own decks cannot start at -40 C, so this stands in at one grid point."""
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    condition = conditions.parse("tt_0p55v_m40c")
    bench = bench_of(cell, condition, header, kit_folder, tmp_path / "bench")
    try:
        bench.leakage_power = 0.0
        transparent, opening = cell.arcs_of("combinational")[0], cell.arcs_of("rising_edge")[0]
        ours = {"d_rise": delay.output_edge(bench, transparent, 1, 20.0, 5.76), "d_fall": delay.output_edge(bench, transparent, 0, 20.0, 5.76),
                "clk_rise": delay.output_edge(bench, opening, 1, 20.0, 5.76)}
        swings = probe.swings(bench)
    finally:
        bench.close()
    # Supply and CLK ramp up together over 50 ps, so the latch is transparent with D low. D rises at 500 ps and falls at
    # 1500 ps (50 % points, 25 ps ramps). CLK then falls at 2500 ps with D low, D rises at 3000 ps, and CLK rises at
    # 3500 ps. Thresholds are 50 % for delay and 10 and 90 % for the transition.
    deck = f"""* DHLx1 delays at tt 0.55 V -40 C, written apart from the bench
.include "{kit.path(kit.MODELS['tt'])}"
.include "{kit_folder / (cell.name + '.sp')}"
.temp -40
.option klu method=gear reltol=1e-4
vvdd VDD 0 pwl(0 0 50p 0.55)
vvss VSS 0 0
vclk CLK 0 pwl(0 0 50p 0.55 2487.5p 0.55 2512.5p 0 3487.5p 0 3512.5p 0.55)
vd D 0 pwl(0 0 487.5p 0 512.5p 0.55 1487.5p 0.55 1512.5p 0 2987.5p 0 3012.5p 0.55)
xdut VSS VDD CLK D Q {cell.name}
cload Q 0 5.76f
.control
tran 0.1p 4500p 0 0.5p
meas tran d_rise when v(q)=0.275 rise=1 td=400p
meas tran d_rise_first when v(q)=0.055 rise=1 td=400p
meas tran d_rise_second when v(q)=0.495 rise=1 td=400p
meas tran d_fall when v(q)=0.275 fall=1 td=1400p
meas tran d_fall_first when v(q)=0.495 fall=1 td=1400p
meas tran d_fall_second when v(q)=0.055 fall=1 td=1400p
meas tran clk_rise when v(q)=0.275 rise=1 td=3400p
meas tran clk_rise_first when v(q)=0.055 rise=1 td=3400p
meas tran clk_rise_second when v(q)=0.495 rise=1 td=3400p
meas tran stored find v(q) at=3400p
meas tran open_high max v(q) from=450p to=1450p
meas tran open_low min v(q) from=1450p to=2450p
meas tran closed_high max v(q) from=2600p to=3400p
.endc
.end
"""
    values = batch(tmp_path / "deck", "delays.sp", deck)
    assert values["stored"] < 0.055, values  # CLK closed on D low, so the opening edge raises Q
    # the probe's swings: Q follows D while CLK is high, and holds while it is low
    assert swings[1] == pytest.approx((values["open_high"] - values["open_low"]) / 0.55, abs=0.02), (swings, values)
    assert swings[0] < 0.1 and (values["closed_high"] - values["stored"]) / 0.55 < 0.1, (swings, values)
    for name, event in (("d_rise", 500e-12), ("d_fall", 1500e-12), ("clk_rise", 3500e-12)):
        deck_delay = (values[name] - event) / PS
        transition = (values[f"{name}_second"] - values[f"{name}_first"]) / PS
        for direct, written in ((deck_delay, ours[name][0]), (transition, ours[name][1])):
            assert abs(written - direct) <= max(0.05 * direct, 2.0), (name, ours[name], deck_delay, transition)
