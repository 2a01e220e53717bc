import dataclasses
import math
import re

import pytest

from metherm import cells, conditions, delay, kit, states
from metherm.bench import MeasurementError

from test_startup import batch, bench_of

BOX = conditions.parse("tt_0p55v_m40c")


# RULES

def test_leakage_is_vdd_times_the_current_back_into_the_sources_at_0_v():
    levels = {"vvdd": 1, "vvss": 0, "vclk": 1, "vd": 0}
    # 20 pA out of VDD and 0.2 pA out of CLK; 19.4 pA back into VSS and 0.8 pA into D: 20.2 pA at 0.55 V is 11.11 pW
    currents = {"vvdd": -20e-12, "vclk": -0.2e-12, "vvss": 19.4e-12, "vd": 0.8e-12}
    value, delivered, returned = states.idle_leakage(currents, levels, 0.55)
    assert value == pytest.approx(11.11) and delivered == pytest.approx(20.2e-12) and returned == pytest.approx(20.2e-12)


def test_leakage_closure_just_inside_and_just_past_its_limit_in_both_orders():
    levels = {"vvdd": 1, "vvss": 0}
    for out in (10.99e-12, 9.01e-12):
        states.idle_leakage({"vvdd": -out, "vvss": 10e-12}, levels, 0.7)
    for out in (11.01e-12, 8.99e-12):
        with pytest.raises(ValueError, match="more than 10 % apart"):
            states.idle_leakage({"vvdd": -out, "vvss": 10e-12}, levels, 0.7)


def test_leakage_refuses_a_missing_garbled_or_reversed_current():
    levels = {"vvdd": 1, "vvss": 0}
    for currents in ({"vvdd": -1e-11}, {"vvdd": -1e-11, "vvss": math.nan}, {"vvdd": -1e-11, "vvss": "1e-11"}):
        with pytest.raises(ValueError, match="do not give every source"):
            states.idle_leakage(currents, levels, 0.7)
    with pytest.raises(ValueError, match="no leakage flows"):
        states.idle_leakage({"vvdd": 1e-11, "vvss": -1e-11}, levels, 0.7)


def test_state_check_at_its_limits_for_either_rail():
    expected = {"Q": 0, "N_M7_g": 1}
    assert states.state_problems({"Q": 0.10, "N_M7_g": 0.90}, expected) == []
    assert len(states.state_problems({"Q": 0.1001, "N_M7_g": 0.90}, expected)) == 1
    assert len(states.state_problems({"Q": 0.10, "N_M7_g": 0.8999}, expected)) == 1
    assert len(states.state_problems({"Q": 1.0, "N_M7_g": 0.0}, expected)) == 2
    with pytest.raises(ValueError, match="not those of the state"):
        states.state_problems({"Q": 0.0}, expected)


def test_a_holder_that_carries_more_than_the_leakage_fights_the_cell():
    currents = {"vvdd": -2e-11, "vvss": 2e-11, "rhold1": 1.9e-11, "rhold2": -1.9e-11}
    assert states.holder_problems(currents, 2e-11) == []
    currents["rhold2"] = -2.1e-11
    assert len(states.holder_problems(currents, 2e-11)) == 1
    currents["rhold1"], currents["rhold2"] = 2.1e-11, -1.9e-11
    assert len(states.holder_problems(currents, 2e-11)) == 1


def test_node_file_missing_garbled_or_empty_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        states.read_nodes(tmp_path / "none.ic")
    for name, text, complaint in (("garbled", ".ic v(xdut.n_m7_g) = 0.0x1\n", "cannot read"),
                                  ("cut", ".ic v(xdut.n_m7_g\n", "cannot read"), ("empty", "", "no node")):
        path = tmp_path / f"{name}.ic"
        path.write_text("* Intermediate Transient Solution\n" + (".ic v(q) = 0.7\n" + text if text else ""))
        with pytest.raises(ValueError, match=complaint):
            states.read_nodes(path)
    good = tmp_path / "good.ic"
    good.write_text("* Recorded at simulation time: 4e-10\n.ic v(q) = 0.7\n.ic v(xdut.n_m7_g) = -1.5e-06\n")
    assert states.read_nodes(good) == {"q": 0.7, "xdut.n_m7_g": -1.5e-06}


def test_resistors_below_the_floor_are_raised_for_the_operating_point():
    assert kit.for_dc("r1 2 1 0.0308642 $w=8.1e-08 $layer=N_src_drn") == "r1 2 1 1 $w=8.1e-08 $layer=N_src_drn"
    assert kit.for_dc("r7 4 6 1.76614 $w=2.6e-08") == "r7 4 6 1.76614 $w=2.6e-08"
    assert kit.for_dc("cc_1 N_12_1 N_4_16 0.0075663f") == "cc_1 N_12_1 N_4_16 0.0075663f"
    with pytest.raises(kit.KitError, match="no plain value"):
        kit.for_dc("r9 4 6 2k")


def test_nodes_that_resistors_join_to_a_source_are_found(kit_folder):
    text = (kit_folder / "DFFHQNx1_ASAP7_75t_R.sp").read_text()
    tied = kit.tied_nodes(text, "DFFHQNx1_ASAP7_75t_R", "xdut", ["VDD", "VSS", "CLK", "D"])
    assert {"xdut.n_m0_g", "xdut.n_clk_3", "xdut.n_m2_g", "xdut.x_pm_dffhqnx1_asap7_75t_r%clk.25"} <= tied
    assert not {"xdut.n_m6_d", "xdut.n_m6_g", "xdut.n_m11_g", "qn", "clk"} & tied
    with pytest.raises(kit.KitError, match="not in the kit netlist"):
        kit.tied_nodes(text, "nokit_cell", "xdut", ["VDD"])


# STORAGE NETS

def test_storage_levels_follow_the_state_by_hand():
    flop, = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R"])
    # CLK low: the master follows D; CLK high: it holds what the slave shows
    assert flop.storage_levels({"CLK": 0, "D": 1, "out": 0}) == {"N_M6_d": 1, "N_M6_g": 0, "N_M9_g": 0, "N_M11_g": 1}
    assert flop.storage_levels({"CLK": 1, "D": 0, "out": 1}) == {"N_M6_d": 0, "N_M6_g": 1, "N_M9_g": 1, "N_M11_g": 0}
    latch, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    assert latch.storage_levels({"CLK": 0, "D": 1, "out": 0}) == {"N_M6_d": 0, "N_M7_g": 1}


def test_a_storage_net_that_names_a_stranger_is_refused(tmp_path):
    text = open("cells.toml").read().replace('storage = { N_M6_d = "IQ", N_M7_g = "IQN" }',
                                             'storage = { N_M6_d = "IQ", N_M7_g = "QX" }', 1)
    path = tmp_path / "cells.toml"
    path.write_text(text)
    with pytest.raises(cells.CellError, match="storage net N_M7_g names QX"):
        cells.load(path, ["DHLx1_ASAP7_75t_R"])


# ON THE TRANSISTORS

def test_box_leakage_against_a_deck_written_apart_from_the_bench(in_root, kit_folder, header, tmp_path):
    """DHLx1 transparent with D low at tt 0.55 V -40 C, the state that the 200 ns transient wrote twice too high."""
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    state = {"CLK": 1, "D": 0, "out": 0}
    bench = bench_of(cell, BOX, header, kit_folder, tmp_path / "bench")
    try:
        value = states.idle(bench, state)
        assert bench.session.transients == 2  # the priming and the held transient
    finally:
        bench.close()
    assert bench.operating_points[-1]["setting"] == "held"
    # Apart from the bench: no priming and no seeds (the transparent state is the only DC solution), resistors of the
    # kit netlist raised to 100 ohm here, the current read at VSS and D alone.
    netlist = tmp_path / "apart.sp"
    netlist.write_text(re.sub(r"(?im)^(r\S*\s+\S+\s+\S+\s+)(\S+)",
                              lambda match: match[1] + str(max(float(match[2]), 100.0)),
                              (kit_folder / f"{cell.name}.sp").read_text()))
    found = batch(tmp_path / "apart", "apart.sp", f"""* DHLx1 transparent, D low, at DC
.include "{kit.path(kit.MODELS['tt'])}"
.include "{netlist}"
.temp -40
.option klu itl1=2000
vsupply VDD 0 0.55
vground VSS 0 0
vclock CLK 0 0.55
vdata D 0 0
xcell VSS VDD CLK D Q DHLx1_ASAP7_75t_R
.control
op
let back = i(vground) + i(vdata)
let out = v(q)
print back out
quit
.endc
.end
""")
    assert found["out"] < 0.01
    assert value == pytest.approx(0.55 * found["back"] / 1e-12, rel=0.05)
    assert 5 < value < 15  # the 200 ns transient wrote 18.96 pW


def test_a_seed_at_the_wrong_rail_is_caught_by_the_state_check(in_root, kit_folder, header, tmp_path):
    """DHLx1 holding Q low with CLK low, seeded from the priming of the same inputs with Q high: the held transient and
    the free operating point stay in the other state, the state check says so, the held transient's end is deleted,
    and the leakage written is that of the right state."""
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = bench_of(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "bench")
    state = {"CLK": 0, "D": 0, "out": 0}
    try:
        other = states.idle(bench, {"CLK": 0, "D": 0, "out": 1})
        right = states.idle(bench, state)
        wrong = bench.run_folder / "nCLK_nD_Q.prime"
        assert states.read_nodes(wrong)["xdut.n_m7_g"] < 0.07
        _, _, volts, _ = states.operating_point(bench, "wrong", state, wrong, states.IDLE_TRIES[0][0], False)
        problems = states.state_problems({net: value / bench.vdd for net, value in zip(["Q", "N_M6_d", "N_M7_g"], volts)},
                                         {"Q": 0, **cell.storage_levels(state)})
        assert len(problems) == 3 and "N_M7_g at 0.0 % of VDD where it must be at 1" in problems[2]
        seeded = states.idle(bench, state, seeds=wrong)
    finally:
        bench.close()
    assert bench.operating_points[-1]["setting"] != "held" and bench.operating_points[-2]["setting"] == "held"
    assert not (bench.run_folder / "held_nCLK_nD_nQ.nodes").exists()
    assert seeded == pytest.approx(right, rel=0.01) and abs(other - right) > 0.05 * right


def test_a_storage_net_described_at_the_wrong_rail_fails_the_cell(in_root, kit_folder, header, tmp_path, monkeypatch):
    # The first setting, seeded both ways: the later ones fail the same way, through minutes of gmin stepping.
    monkeypatch.setattr(states, "IDLE_TRIES", states.IDLE_TRIES[:2])
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    swapped = dataclasses.replace(cell, storage={"N_M6_d": "IQN", "N_M7_g": "IQ"})
    bench = bench_of(swapped, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "bench")
    try:
        with pytest.raises(MeasurementError, match=r"does not hold its state .* with the first: it holds another state"):
            states.idle(bench, {"CLK": 0, "D": 0, "out": 0})
    finally:
        bench.close()


def test_a_missing_or_garbled_seed_file_fails_the_cell(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = bench_of(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "bench")
    garbled = tmp_path / "garbled.prime"
    garbled.write_text(".ic v(q) = 0.7\n.ic v(xdut.n_m7_g) = zero\n")
    try:
        for seeds in (tmp_path / "missing.prime", garbled):
            with pytest.raises(MeasurementError, match="node file"):
                states.idle(bench, {"CLK": 1, "D": 0, "out": 0}, seeds=seeds)
    finally:
        bench.close()


def test_an_operating_point_leaves_the_session_as_it_was(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = bench_of(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "bench")
    bench.leakage_power = 0.0
    arc = cell.arcs_of("combinational")[0]
    try:
        before = delay.output_edge(bench, arc, 1, 20.0, 2.88)
        states.idle(bench, {"CLK": 1, "D": 1, "out": 1})
        after = delay.output_edge(bench, arc, 1, 20.0, 2.88)
    finally:
        bench.close()
    assert after == before
    assert bench.idle_points["CLK & D & Q"]["q"] > 0.63
