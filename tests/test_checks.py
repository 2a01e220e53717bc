import dataclasses
import json
import math
import types

import pytest

from metherm import cells, characterise, checks, cli, conditions, constraints, delay, pending, search, states
from metherm.bench import ROOT, Bench, arc_key

CASES = ROOT / "tests" / "cases"

# A 3x3 table whose entries, corners included, all differ.
INDICES = [[10.0, 20.0, 40.0], [1.0, 2.0, 4.0]]
VALUES = [[1.0, 2.0, 7.0],
          [3.0, 5.0, 11.0],
          [13.0, 17.0, 29.0]]


# INTERPOLATION

def test_interpolation_on_the_grid_gives_the_entries():
    for i, row in enumerate(INDICES[0]):
        for j, column in enumerate(INDICES[1]):
            assert checks.interpolate(INDICES, VALUES, (row, column)) == pytest.approx(VALUES[i][j])


def test_interpolation_off_the_grid_in_both_axes():
    # (15, 1.5): a quarter of each of 1, 2, 3 and 5
    assert checks.interpolate(INDICES, VALUES, (15.0, 1.5)) == pytest.approx((1 + 2 + 3 + 5) / 4)
    # (12.5, 1.25): weights 0.75 * 0.75, 0.25 * 0.75, 0.75 * 0.25, 0.25 * 0.25 on 1, 3, 2, 5
    assert checks.interpolate(INDICES, VALUES, (12.5, 1.25)) == pytest.approx(1.8125)


def test_interpolation_in_the_last_interval_of_each_axis():
    # (30, 3): halfway in both last intervals, between 5, 11, 17 and 29
    assert checks.interpolate(INDICES, VALUES, (30.0, 3.0)) == pytest.approx((5 + 11 + 17 + 29) / 4)
    # last interval of the rows only, off the grid in the columns: (35, 1.5)
    assert checks.interpolate(INDICES, VALUES, (35.0, 1.5)) == pytest.approx(12.25)
    # last interval of the columns only: (15, 3.5)
    assert checks.interpolate(INDICES, VALUES, (15.0, 3.5)) == pytest.approx(7.625)


def test_interpolation_of_one_axis():
    assert checks.interpolate([INDICES[0]], [1.0, 3.0, 13.0], (30.0,)) == pytest.approx(8.0)
    assert checks.interpolate([INDICES[0]], [1.0, 3.0, 13.0], (12.5,)) == pytest.approx(1.5)


def test_interpolation_refuses_a_garbled_table():
    with pytest.raises(ValueError, match="rising"):
        checks.interpolate([[10.0, 10.0, 40.0], INDICES[1]], VALUES, (15.0, 1.5))
    with pytest.raises(ValueError, match="do not fit"):
        checks.interpolate(INDICES, VALUES[:2], (15.0, 1.5))
    with pytest.raises(ValueError, match="not finite"):
        checks.interpolate(INDICES, [[1.0, 2.0, 7.0], [3.0, math.nan, 11.0], [13.0, 17.0, 29.0]], (15.0, 1.5))
    with pytest.raises(ValueError, match="no table position"):
        checks.interpolate(INDICES, VALUES, (math.nan, 1.5))


# POSITIONS

def test_unseen_positions_are_the_diagonal_both_last_intervals_and_the_last_cell():
    points = checks.unseen_positions(INDICES)
    assert points == [(15.0, 1.5), (30.0, 3.0), (30.0, 1.5), (15.0, 3.0)]
    assert len(checks.unseen_positions(INDICES, every=True)) == 4
    assert checks.unseen_positions([INDICES[0]]) == [(15.0,), (30.0,)]
    kit = [[5, 10, 20, 40, 80, 160, 320], [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]]
    assert len(checks.unseen_positions(kit)) == 8 and len(checks.unseen_positions(kit, every=True)) == 36
    assert checks.margin_positions(kit) == [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]


# THE LAST INTERVALS

def exponential(index, rate):
    return [10.0 + 40.0 * math.exp(-rate * x) for x in index]


def test_the_stray_of_an_exponential_lies_where_its_slope_meets_the_chords():
    index = [40.0, 80.0, 160.0, 320.0]
    for rate in (0.02, 0.005, -0.004):
        share, size = checks.stray(index, exponential(index, rate), 2)
        # the curve's slope equals the chord's at 160 + 160 share
        values = exponential(index, rate)
        chord = (values[3] - values[2]) / 160.0
        slope = -rate * 40.0 * math.exp(-rate * (160.0 + 160.0 * share))
        assert slope == pytest.approx(chord, rel=1e-4), rate
        at = 160.0 + 160.0 * share
        assert size == pytest.approx(abs(values[2] + chord * 160.0 * share - exponential([at], rate)[0]), rel=1e-4)
    assert checks.stray(index, exponential(index, 0.04), 2)[0] < 0.35  # bent early: near the start
    assert checks.stray(index, exponential(index, -0.004), 2)[0] > 0.5  # bent late: past the middle


def test_a_straight_line_has_no_stray_and_a_turn_strays_at_the_middle():
    index = [40.0, 80.0, 160.0, 320.0]
    assert checks.stray(index, [1.0, 3.0, 7.0, 15.0], 2) == (0.5, 0.0)
    # up by 4 over 80 ps and down by 8 over 160 ps: the parabola through them bends by 0.1 ps a ps over 120 ps
    share, size = checks.stray(index, [0.0, 0.0, 4.0, -4.0], 2)
    assert share == 0.5 and size == pytest.approx(0.1 / 120.0 * 160.0 ** 2 / 8)
    assert checks.stray(index, [0.0, 1.0, 2.0, 3.0], 0) == (0.5, 0.0)  # no entry before the first interval
    with pytest.raises(ValueError):
        checks.stray(index, [0.0, 1.0, math.nan, 3.0], 2)
    with pytest.raises(ValueError):
        checks.stray(index, [0.0, 1.0, 2.0], 2)
    with pytest.raises(ValueError):
        checks.stray(index, [0.0, 1.0, 2.0, 3.0], 3)


KIT = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def bent_table(bent_rows, rate=0.02):
    """Rows of clock slews: straight but for bent_rows, which bend early in the last interval; every entry differs."""
    return [[exponential([x], rate)[0] + row if row in bent_rows else 50.0 - 0.1 * x + row for x in KIT]
            for row in range(len(KIT))]


def test_the_last_intervals_are_checked_at_the_rows_that_stray_most_in_either_order():
    for bent in ({2, 5}, {5, 2}, {0, 6}):
        values = bent_table(bent)
        found = checks.constraint_positions([KIT, KIT], values, [KIT, KIT])
        clock = [(point, axes) for point, axes in found if axes == (1,)]
        assert {point[0] for point, _ in clock} == {KIT[row] for row in bent}, bent
        assert all(160.0 < point[1] < 225.0 for point, _ in clock)  # before the middle of the last interval
        assert ((60.0, 60.0), (0, 1)) in found and ((240.0, 240.0), (0, 1)) in found
        assert len([axes for _, axes in found if axes == (0,)]) == checks.STRAY_ROWS
    every = checks.constraint_positions([KIT, KIT], bent_table({2}), [KIT, KIT], every=True)
    assert len([axes for _, axes in every if axes == (1,)]) == len(KIT)


def test_a_grown_value_is_checked_on_both_of_its_sides():
    grown = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 231.1, 320.0]
    values = [[100.0 - 0.2 * x + 3 * row for x in grown] for row in range(len(KIT))]
    found = checks.constraint_positions([KIT, grown], values, [KIT, KIT])
    clock = sorted(point[1] for point, axes in found if axes == (1,))
    assert len(clock) == 2 * checks.STRAY_ROWS and all(160 < at < 231.1 for at in clock[:2])
    assert all(231.1 < at < 320 for at in clock[2:])
    slews = sorted(KIT + [240.0])
    pulse = [point for point, _ in checks.constraint_positions([slews], exponential(slews, 0.01), [KIT])]
    assert len(pulse) == 3 and pulse[0] == (60.0,) and 160 < pulse[1][0] < 240 < pulse[2][0] < 320, pulse


def test_second_positions_take_entries_above_0p4_fj_first():
    values = [[0.1, 0.45, 0.2], [0.5, 0.3, 0.6], [0.05, 0.7, 0.0]]
    assert checks.second_positions(values) == [(0, 1), (1, 2), (2, 1)]
    small = [[0.1, -0.45, 0.2], [0.05, 0.3, 0.01]]
    assert checks.second_positions(small) == [(0, 1), (1, 1), (0, 2)]


# BOUNDS

def finding(kind, written, direct):
    return checks.Finding("unseen", "Q/D/combinational/", "cell_rise", (15.0, 1.5), kind, written, direct)


def test_delay_bound_is_5_percent_or_2_ps():
    assert finding("delay", 104.99, 100.0).passed and not finding("delay", 105.01, 100.0).passed
    assert finding("delay", 95.01, 100.0).passed and not finding("delay", 94.99, 100.0).passed
    assert finding("delay", 11.99, 10.0).passed and not finding("delay", 12.01, 10.0).passed


def test_constraint_bound_is_2_ps():
    assert finding("constraint", 1.99, 0.0).passed and not finding("constraint", 2.01, 0.0).passed
    assert finding("constraint", 98.01, 100.0).passed and not finding("constraint", 97.99, 100.0).passed


def test_energy_bound_is_5_percent_or_0p5_fj():
    assert finding("energy", 1.49, 1.0).passed and not finding("energy", 1.51, 1.0).passed
    assert finding("energy", 20.998, 20.0).passed and not finding("energy", 21.002, 20.0).passed


def test_second_simulation_bound_catches_a_halved_or_swapped_table():
    rise, fall = 0.509, 0.721  # DHLx1 D-Q at 20 ps and 5.76 fF, in fJ
    assert finding("second", rise * 1.049, rise).passed and not finding("second", rise * 1.051, rise).passed
    assert not finding("second", rise / 2, rise).passed
    assert not finding("second", fall, rise).passed and not finding("second", rise, fall).passed
    assert finding("second", 0.4195, 0.4).passed and not finding("second", 0.4205, 0.4).passed  # 0.02 fJ floor
    assert finding("second", 0.3, 0.1).passed  # below 0.4 fJ the accuracy bound of 0.5 fJ holds


def test_worst_is_picked_in_either_order():
    small, large = finding("delay", 101.0, 100.0), finding("delay", 104.0, 100.0)
    assert checks.worst([small, large]) is large and checks.worst([large, small]) is large
    near, far = finding("constraint", 1.0, 0.0), finding("constraint", -1.5, 0.0)
    assert checks.worst([near, far]) is far and checks.worst([far, near]) is far
    assert checks.worst([]) is None


def test_missing_or_garbled_values_fail():
    with pytest.raises(ValueError):
        finding("delay", 100.0, math.nan).passed
    with pytest.raises(ValueError):
        finding("delay", math.inf, 100.0).passed
    with pytest.raises(ValueError):
        finding("power", 1.0, 1.0).passed
    with pytest.raises(ValueError, match="undecided"):
        checks.Margin("D/CLK/setup_rising/", "rise_constraint", (5, 5), 10.0, True, None).passed


def test_margin_passes_above_and_fails_below():
    assert checks.Margin("k", "rise_constraint", (5, 5), 10.0, True, False).passed
    assert checks.Margin("k", "rise_constraint", (5, 5), 10.0, True, True, False).passed  # a band under 2 ps wide
    assert not checks.Margin("k", "rise_constraint", (5, 5), 10.0, True, True, True).passed
    assert not checks.Margin("k", "rise_constraint", (5, 5), 10.0, False, False).passed
    with pytest.raises(ValueError, match="undecided"):
        checks.Margin("k", "rise_constraint", (5, 5), 10.0, True, True).passed  # passing 2 ps below, near not run


# ENERGY ARITHMETIC

def test_internal_energy_takes_off_leakage_and_the_load():
    vdd, load = 0.7, 5.76e-15
    # All charge went to the load: C V from the supply, so nothing is left for the cell.
    values = {"charge": -load * vdd, "quiescent": 0.0, "start": 0.0, "final": vdd}
    assert checks.internal_energy(values, vdd, load, 2e-9, "rise") == pytest.approx(0.0, abs=1e-9)
    # 1 fJ more from the supply and 100 nA of leakage over 2 ns (0.14 fJ)
    values = {"charge": -load * vdd - 1e-15 / vdd - 1e-7 * 2e-9, "quiescent": -1e-7, "start": 0.0, "final": vdd}
    assert checks.internal_energy(values, vdd, load, 2e-9, "rise") == pytest.approx(1.0)
    values = {"charge": -2e-15, "quiescent": 0.0, "start": vdd, "final": 0.0}
    assert checks.internal_energy(values, vdd, load, 2e-9, "fall") == pytest.approx(1.4)


def test_internal_energy_refuses_the_wrong_output_edge():
    values = {"charge": -2e-15, "quiescent": 0.0, "start": 0.0, "final": 0.7}
    with pytest.raises(checks.CheckError, match="not fall"):
        checks.internal_energy(values, 0.7, 1e-15, 2e-9, "fall")
    with pytest.raises(checks.CheckError, match="not stay0"):
        checks.internal_energy(values, 0.7, 1e-15, 2e-9, "stay0")
    with pytest.raises(ValueError):
        checks.internal_energy(values, 0.7, 1e-15, 2e-9, "up")


# GROWING A TABLE

def test_a_miss_grows_both_axes_of_its_group():
    grid = {"k": [list(INDICES[0]), list(INDICES[1])]}
    grown = checks.grow(grid, [checks.Finding("unseen", "k", "cell_rise", (15.0, 1.5), "delay", 120.0, 100.0)])
    assert grown == {"k"} and grid["k"] == [[10.0, 15.0, 20.0, 40.0], [1.0, 1.5, 2.0, 4.0]]


def test_a_last_interval_miss_grows_only_its_own_axis():
    grid = {"k": [list(INDICES[0]), list(INDICES[1])]}
    miss = checks.Finding("unseen", "k", "rise_constraint", (20.0, 3.1), "constraint", 12.5, 10.0, (1,))
    assert checks.grow(grid, [miss]) == {"k"} and grid["k"] == [list(INDICES[0]), [1.0, 2.0, 3.1, 4.0]]


class StubSession:
    transients = 0

    def cpu_seconds(self):
        return 0.0


class MissingBench:
    """A bench whose direct runs are always 20 % above the table, so every unseen point misses."""

    def __init__(self, cell, condition, header, kit_folder, run_folder):
        self.cell, self.run_folder, self.session = cell, run_folder, StubSession()

    def start(self):
        pass

    def close(self):
        pass


def missing_edge(bench, arc, rising, slew, load):
    bench.session.transients += 1
    return 1.2 * (10 + slew + load), 1.2 * (5 + slew), 1.2 * 3.0


def flat_tables(cell, indices):
    """One delay arc of DHLx1 whose tables are planes in slew and load, with every entry distinct."""
    delay = [[10 + slew + load for load in indices[1]] for slew in indices[0]]
    transition = [[5 + slew for _ in indices[1]] for slew in indices[0]]
    energy = [[3.0 for _ in indices[1]] for _ in indices[0]]
    arc = cell.arcs_of("combinational")[0]
    key = arc_key(arc)
    return {"cell": cell.name, "condition": {"name": "tt_0p70v_25c"}, "leakage": [{"when": "", "value": 100.0}],
            "pins": {}, "transients": 0, "grown_transients": 0, "retries": 0, "peak_kilobytes": 0,
            "ngspice_seconds": 0.0, "python_seconds": 0.0,
            "timing": [{"key": key, "pin": "Q", "related_pin": "D", "timing_type": "combinational",
                        "timing_sense": "positive_unate", "when": "", "template": "delay_template_7x7",
                        "indices": indices, "tables": {"cell_rise": delay, "rise_transition": transition,
                                                       "cell_fall": delay, "fall_transition": transition}}],
            "power": [{"key": key, "pin": "Q", "related_pin": "D", "when": "", "template": "power_template_7x7",
                       "indices": indices, "tables": {"rise_power": energy, "fall_power": energy}}]}


def test_growing_from_stored_tables_keeps_their_probe(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    cell = dataclasses.replace(cell, arcs=cell.arcs_of("combinational"))
    condition = conditions.parse("tt_0p70v_25c")
    build = tmp_path / "build"
    build.mkdir()
    (build / "kit").symlink_to(kit_folder)
    known = flat_tables(cell, [list(index) for index in header["templates"]["delay_template_7x7"]["indices"]])
    known.update(probe={"clock_low": 0.0001, "clock_high": 0.9999},
                 pins={pin: {"rise_capacitance": 0.5, "fall_capacitance": 0.5} for pin in cell.inputs})
    tables = characterise.run(cell, condition, header, build, known=json.loads(json.dumps(known)))
    assert tables["probe"] == known["probe"] and tables["pins"] == known["pins"]
    # only the passive tables, which the stored tables lack, were simulated: one sweep for a group with both edges,
    # one trial an entry otherwise
    passive = sum(1 if len(group["tables"]) == 2 else len(group["indices"][0]) for group in tables["power"][1:])
    assert tables["grown_transients"] == passive > 0


def test_a_table_that_still_misses_after_two_rounds_is_left_out_and_listed(in_root, tmp_path, monkeypatch, capsys):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    condition = conditions.parse("tt_0p70v_25c")
    build = tmp_path / "build"
    source = build / "tables" / cell.name / f"{condition.name}.json"
    source.parent.mkdir(parents=True)
    source.write_text(json.dumps(flat_tables(cell, [list(INDICES[0]), list(INDICES[1])])))
    grown_grids = []

    def regrow(cell_, condition_, header, build_, known):
        grid = characterise.load_grid(build_, cell_.name)
        indices = grid[arc_key(cell_.arcs_of("combinational")[0])]
        grown_grids.append(indices)
        tables = flat_tables(cell_, indices)
        source.write_text(json.dumps(tables))
        return tables

    monkeypatch.setattr(checks, "Bench", MissingBench)
    monkeypatch.setattr(checks.states, "stage", lambda *arguments: {})
    monkeypatch.setattr(delay, "output_edge", missing_edge)
    monkeypatch.setattr(checks.characterise, "run", regrow)
    monkeypatch.setattr(checks.Checker, "second", lambda self, folder: [])
    monkeypatch.setattr(checks.Checker, "margins", lambda self: [])
    result = checks.check_cell(cell, condition, {}, build)
    assert result["verdict"] == "left_out" and result["rounds"] == checks.MOST_ROUNDS
    assert len(grown_grids) == 2 and len(grown_grids[1][0]) > len(grown_grids[0][0]) > len(INDICES[0])
    assert result["misses"] and "cell_rise" in result["misses"][0]
    assert not checks.passed(build, condition.name, cell.name)

    # The Liberty stage writes no file for the cell.
    (build / "kit").mkdir()
    (build / "kit" / "header.json").write_text("{}")
    assert cli.main(["--build", str(build), "liberty", "--cells", cell.name, "--conditions", condition.name]) == 1
    assert "left out" in capsys.readouterr().out
    assert not (build / "lib" / condition.name / f"{cell.name}.lib").exists()


def test_liberty_refuses_tables_whose_check_is_stale_or_missing(in_root, tmp_path):
    build = tmp_path / "build"
    with pytest.raises(checks.CheckError, match="no check result"):
        checks.passed(build, "tt_0p70v_25c", "DHLx1_ASAP7_75t_R")
    tables = build / "tables" / "DHLx1_ASAP7_75t_R" / "tt_0p70v_25c.json"
    tables.parent.mkdir(parents=True)
    tables.write_text('{"cell": "DHLx1_ASAP7_75t_R"}')
    result = checks.result_path(build, "tt_0p70v_25c", "DHLx1_ASAP7_75t_R")
    result.parent.mkdir(parents=True)
    result.write_text(json.dumps({"tables": "other", "verdict": "pass"}))
    with pytest.raises(checks.CheckError, match="other tables"):
        checks.passed(build, "tt_0p70v_25c", "DHLx1_ASAP7_75t_R")
    result.write_text(json.dumps({"tables": checks.tables_hash({"cell": "DHLx1_ASAP7_75t_R"}), "verdict": "maybe"}))
    with pytest.raises(checks.CheckError, match="neither"):
        checks.passed(build, "tt_0p70v_25c", "DHLx1_ASAP7_75t_R")


# PENDING LIST

def test_pending_list_with_an_accuracy_miss_fails():
    rows = pending.read(CASES / "pending_accuracy_miss")
    assert pending.accuracy_rows(rows) == ["spec:check:unseen_points", "metherm:arcs:DHLx1_ASAP7_75t_R/cell_rise",
                                           "spec:part:held_out_judge"]
    assert cli.main(["pending", str(CASES / "pending_accuracy_miss")]) == 1


def test_pending_list_may_name_a_cell_left_out():
    rows = pending.read(CASES / "pending_left_out")
    assert pending.accuracy_rows(rows) == []
    assert pending.left_out(rows) == {pending.left_out_key("DHLx1_ASAP7_75t_R", "tt_0p70v_25c")}
    assert cli.main(["pending", str(CASES / "pending_left_out")]) == 0


def test_only_a_tool_row_of_signoffs_accuracy_checks_may_stand():
    rows = pending.read(CASES / "pending_tool_rows")
    assert pending.accuracy_rows(rows) == ["metherm:arcs:DHLx1_ASAP7_75t_R/cell_rise", "spec:check:unseen_points"]


def test_project_pending_list_holds_no_accuracy_check(in_root):
    assert pending.accuracy_rows(pending.read("signoff/pending")) == []


def test_garbled_or_missing_pending_list_fails(tmp_path):
    garbled = tmp_path / "pending"
    garbled.write_text("spec:cell:SDFHx1_ASAP7_75t_R\n")
    with pytest.raises(pending.PendingError, match="not a key"):
        pending.read(garbled)
    garbled.write_text("just words here\n")
    with pytest.raises(pending.PendingError, match="not a key"):
        pending.read(garbled)
    garbled.write_text("spec:a:b  one\nspec:a:b  two\n")
    with pytest.raises(pending.PendingError, match="twice"):
        pending.read(garbled)
    with pytest.raises(pending.PendingError):
        pending.read(tmp_path / "nothing")
    assert cli.main(["pending", str(tmp_path / "nothing")]) == 1


def test_summary_gives_the_worst_of_each_kind_and_counts_misses():
    findings = [finding("delay", 101.0, 100.0), finding("delay", 106.0, 100.0), finding("constraint", 1.0, 0.0),
                checks.Finding("second", "Q/D", "rise_power", (20.0, 5.76), "second", 0.5, 0.51)]
    margins = [checks.Margin("k", "rise_constraint", (5, 5), 10.0, True, False),
               checks.Margin("k", "fall_constraint", (5, 5), 12.0, True, True, True)]
    found = checks.summary(findings, margins)
    assert found["unseen_delay"]["misses"] == 1 and "106" in found["unseen_delay"]["worst"]
    assert found["unseen_constraint"] == {**found["unseen_constraint"], "points": 1, "misses": 0}
    assert found["second"]["misses"] == 0 and found["margin"]["misses"] == 1
    assert "fall_constraint" in found["margin"]["worst"] and "unseen_energy" not in found
    text = checks.report([{"cell": "DHLx1_ASAP7_75t_R", "verdict": "left_out", "rounds": 2, "summary": found,
                           "transients": {"unseen": 8, "margin": 3, "second": 1, "fixed": 2, "grown": 14}, "ngspice_seconds": 5.0,
                           "misses": [findings[1].text()],
                           "characterisation": {"transients": 900, "ngspice_seconds": 80.0, "search": [
                               {"group": "D/CLK/setup_falling/", "table": "rise_constraint", "points": 49,
                                "replayed": ["switched", "idle"], "transients": 160},
                               {"group": "D/CLK/setup_falling/", "table": "fall_constraint", "points": 0, "replayed": [],
                                "transients": 0}]}}],
                         "tt_0p70v_25c", "a test run")
    assert "a test run" in text and "| DHLx1_ASAP7_75t_R | left_out | 2 | 8 | 3 | 1 | 2 | 14 | 5.0 |" in text
    assert "| DHLx1_ASAP7_75t_R | D/CLK/setup_falling/ | rise_constraint | 49 | switched, idle | 160 | 3.27 |" in text
    assert "fall_constraint | 0" not in text  # a table taken from an earlier grid was not searched


@pytest.mark.xfail(strict=True, reason="listed miss: below 0.4 fJ the second simulation holds a table to 0.5 fJ, so a "
                                       "halved table there passes (86 of the 162 internal-power tables at tt_0p70v_25c)")
def test_halved_table_below_0p4_fj_is_caught():
    assert not finding("second", 0.15, 0.3).passed


def test_a_grown_grid_simulates_only_its_new_entries(in_root, kit_folder, header, tmp_path, monkeypatch):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = Bench(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "run")
    delay_arc, setup_arc = cell.arcs_of("combinational")[0], cell.arcs_of("setup_falling")[0]
    measured = []
    monkeypatch.setattr(delay, "output_edge", lambda bench, arc, rising, slew, load: measured.append((rising, slew, load))
                        or (slew + load, slew, 1.0))
    monkeypatch.setattr(constraints, "measure", lambda bench, arc, rising, data, clock, number, history, pin: (
        history == states.HISTORIES[0] and measured.append((rising, data, clock))) or (data - clock))
    monkeypatch.setattr(constraints, "demanding", lambda bench, measures, guess, previous, first, spread=0.0: (
        measures[0], search.Found(measures[0], measures[0] - 0.5, 1, None), 0))
    monkeypatch.setattr(constraints, "raised", lambda bench, measures, value, found, first: (value, None))
    bench.session = types.SimpleNamespace(transients=0)  # no ngspice: every measurement is replaced above
    tables = {"timing": [], "power": []}
    timing, power = delay.tables(bench, delay_arc, [[5.0, 20.0], [0.72, 2.88]])
    tables["timing"] += [timing, constraints.tables(bench, setup_arc, [[5.0, 20.0], [5.0, 20.0]])]
    tables["power"].append(power)
    assert len(measured) == 8 + 8
    known = characterise.known_entries(tables)
    measured.clear()
    timing, _ = delay.tables(bench, delay_arc, [[5.0, 10.0, 20.0], [0.72, 2.88]], known["delay"][arc_key(delay_arc)])
    grown = constraints.tables(bench, setup_arc, [[5.0, 20.0], [5.0, 10.0, 20.0]],
                               known["constraint"][arc_key(setup_arc)])
    assert sorted(measured) == sorted([(rising, 10.0, load) for rising in (1, 0) for load in (0.72, 2.88)]
                                      + [(rising, data, 10.0) for rising in (1, 0) for data in (5.0, 20.0)])
    assert [value for row in timing["tables"]["cell_rise"] for value in row] == pytest.approx([5.72, 7.88, 10.72, 12.88,
                                                                                               20.72, 22.88])
    assert grown["tables"]["fall_constraint"] == [[0.0, -5.0, -15.0], [15.0, 10.0, 0.0]]
    assert grown["histories"]["fall_constraint"] == [[states.HISTORIES[0]] * 3] * 2


def test_a_cell_left_out_must_be_listed_and_a_passing_one_must_not():
    listed = pending.left_out(pending.read(CASES / "pending_left_out"))
    missed = {"cell": "DHLx1_ASAP7_75t_R", "condition": "tt_0p70v_25c", "verdict": "left_out", "misses": ["2.6 ps off"]}
    assert pending.listing_problems(missed, listed, "pending") == []
    assert "list it" in pending.listing_problems({**missed, "cell": "DLLx1_ASAP7_75t_R"}, listed, "pending")[0]
    assert "remove" in pending.listing_problems({**missed, "verdict": "pass"}, listed, "pending")[0]
    assert pending.listing_problems({**missed, "cell": "DLLx1_ASAP7_75t_R", "verdict": "pass"}, listed, "pending") == []


def margin_checker(bench, history):
    tables = {"timing": [{"key": "D/CLK/setup_rising/!SE", "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                          "when": "!SE", "indices": [[5.0, 10.0], [5.0, 10.0]],
                          "tables": {"rise_constraint": [[20.0, 20.0], [20.0, 20.0]]},
                          "histories": {"rise_constraint": [[history] * 2] * 2}}], "power": [],
              "leakage": [{"when": "", "value": 100.0}]}
    bench.session = types.SimpleNamespace(transients=0)  # no ngspice: the pass tests are replaced
    return checks.Checker(bench, tables)


def test_margins_need_every_state_above_and_one_state_below(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    bench = Bench(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "run")
    checker = margin_checker(bench, states.HISTORIES[0])
    # the written 20 ps: passes 2 ps above in every state, and must fail 2 ps below in at least one
    cases = (((19.0, 19.5), True), ((17.5, 19.0), True), ((19.0, 17.5), True), ((17.5, 17.9), False),
             ((19.0, 22.5), False), ((22.5, 19.0), False))
    for boundaries, passed in cases:
        checker.judges = lambda group, level, point, history, boundaries=boundaries: [
            (lambda separation, boundary=boundary: separation >= boundary) for boundary in boundaries]
        found = checker.margins()
        assert {margin.passed for margin in found} == {passed}, boundaries


def band(low, high, boundary):
    """A pass test that passes from boundary up, except in the failing band [low, high]."""
    return lambda separation: separation >= boundary and not low <= separation <= high


def test_margins_in_every_history_and_below_in_the_one_that_set_the_value(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    bench = Bench(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "run")
    switched, idle, moved = states.HISTORIES
    low = band(0, 0, 15.0)
    cases = (
        # a right 20 ps with a failing band of 0.7 ps below it: 2 ps below passes, one resolution below fails
        (idle, {idle: band(19.2, 19.9, 10.0), switched: low, moved: low}, True),
        # a value 2.5 ps too high, the pass test's own boundary at 17.5 ps
        (idle, {idle: band(0, 0, 17.5), switched: low, moved: low}, False),
        (moved, {moved: band(0, 0, 17.5), switched: low, idle: low}, False),
        # right in the history that set it, failing 2 ps above in another
        (switched, {switched: band(0, 0, 19.8), idle: band(0, 0, 22.5), moved: low}, False),
        (idle, {idle: band(0, 0, 19.8), switched: band(0, 0, 22.5), moved: low}, False),
        (switched, {switched: band(0, 0, 19.8), idle: low, moved: band(0, 0, 22.5)}, False),
        (moved, {moved: band(0, 0, 19.8), idle: low, switched: band(0, 0, 22.5)}, False),
        # right in the history that set it, and far lower in the others, which are not looked at below
        (switched, {switched: band(0, 0, 19.8), idle: band(0, 0, 5.0), moved: band(0, 0, 5.0)}, True),
        (idle, {idle: band(0, 0, 19.8), switched: band(0, 0, 5.0), moved: band(0, 0, 5.0)}, True),
        (moved, {moved: band(0, 0, 19.8), switched: band(0, 0, 5.0), idle: band(0, 0, 5.0)}, True),
    )
    for setting, tests, passed in cases:
        checker = margin_checker(bench, setting)
        checker.judges = lambda group, level, point, history, tests=tests: [tests[history]]
        found = checker.margins()
        assert {margin.passed for margin in found} == {passed}, (setting, passed)


def test_the_second_simulation_takes_each_pins_largest_passive_table_in_either_order():
    small = {"pin": "D", "tables": {"rise_power": [0.1, 0.2], "fall_power": [0.9, 0.1]}}
    large = {"pin": "D", "tables": {"rise_power": [0.5, -0.7], "fall_power": [0.3, 0.2]}}
    other = {"pin": "CLK", "tables": {"fall_power": [0.05, 0.06]}}
    for order in ([small, large, other], [other, large, small]):
        chosen = {(group["pin"], table): group for group, table in checks.largest_passive(order)}
        assert chosen == {("D", "rise_power"): large, ("D", "fall_power"): small, ("CLK", "fall_power"): other}


def test_summary_names_a_margin_that_fails_only_one_resolution_below():
    margins = [checks.Margin("k", "rise_constraint", (5, 5), 10.0, True, False),
               checks.Margin("k", "fall_constraint", (5, 5), 12.0, True, True, False, states.HISTORIES[1])]
    found = checks.summary([], margins)["margin"]
    assert found["misses"] == 0 and "1 pass at -2 ps and fail at -0.5 ps" in found["worst"] and "(idle)" in found["worst"]
    found = checks.summary([], margins[:1])["margin"]
    assert found["worst"] == "every point passes at +2 ps in every history and fails at -2 ps"


# FIXED POINTS

FIXED = """[[point]]
cell = "SDFHx1_ASAP7_75t_R"
condition = "tt_0p70v_25c"
pin = "SE"
related_pin = "CLK"
timing_type = "setup_rising"
when = "(D&!SI)|(!D&SI)"
table = "rise_constraint"
at = [69.59, 202.91]
"""


def test_fixed_points_are_read_for_their_cell_and_condition_and_a_garbled_file_is_refused(tmp_path):
    path = tmp_path / "fixed.toml"
    path.write_text(FIXED)
    point, = checks.fixed_points(path, "SDFHx1_ASAP7_75t_R", "tt_0p70v_25c")
    assert point["at"] == (69.59, 202.91) and point["pin"] == "SE"
    assert checks.fixed_points(path, "SDFHx1_ASAP7_75t_R", "tt_0p55v_m40c") == []
    assert checks.fixed_points(ROOT / "fixed_points.toml", "DHLx1_ASAP7_75t_R", "tt_0p70v_25c") == []
    for text, match in ((FIXED.replace("at = ", "where = "), "exactly the keys"),
                        (FIXED.replace('table = "rise_constraint"\n', ""), "exactly the keys"),
                        (FIXED.replace("[69.59, 202.91]", "[69.59, 202.91, 5.0]"), "one or two slews"),
                        (FIXED.replace("[69.59, 202.91]", '["69.59"]'), "one or two slews"),
                        (FIXED.replace('"rise_constraint"', '"cell_rise"'), "rise_constraint or fall_constraint"),
                        (FIXED.replace('pin = "SE"', "pin = 3"), "must be a str"),
                        (FIXED[:40], "Expected|Invalid|Unterminated|line")):
        path.write_text(text)
        with pytest.raises(checks.CheckError, match=match):
            checks.fixed_points(path, "SDFHx1_ASAP7_75t_R", "tt_0p70v_25c")
    with pytest.raises(checks.CheckError):
        checks.fixed_points(tmp_path / "missing.toml", "SDFHx1_ASAP7_75t_R", "tt_0p70v_25c")


def test_a_fixed_point_is_judged_against_its_search_and_one_naming_no_table_fails(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    bench = Bench(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "run")
    checker = margin_checker(bench, states.HISTORIES[0])  # D setup of 20 ps everywhere, with no ngspice
    point = {"cell": cell.name, "condition": "tt_0p70v_25c", "pin": "D", "related_pin": "CLK",
             "timing_type": "setup_rising", "when": "!SE", "table": "rise_constraint", "at": (7.5, 7.5)}
    for direct, passed in ((18.1, True), (17.9, False), (21.9, True), (22.1, False)):
        checker.search = lambda group, table, direct=direct: lambda level, *point_and_start: direct
        checker.finer = lambda group, level, at, value: value
        finding, = checker.fixed([point])
        assert (finding.check, finding.written, finding.passed) == ("fixed", 20.0, passed), direct
    for wrong in ({"table": "fall_constraint"}, {"when": "SE"}, {"at": (7.5,)}):
        with pytest.raises(checks.CheckError, match="fixed point"):
            checker.fixed([{**point, **wrong}])


def test_a_bend_too_sharp_for_the_exponential_takes_the_parabola_and_never_overflows():
    # a grown value 3.89 ps past 240 ps: 10 ps up over the short interval, 1 ps over the long one after it
    index = [160.0, 240.0, 243.89, 320.0]
    share, size = checks.stray(index, [100.0, 120.0, 130.0, 131.0], 2)
    bend = 1.0 / 76.11 - 10.0 / 3.89
    assert share == 0.5 and size == pytest.approx(abs(bend) / ((3.89 + 76.11) / 2) * 76.11 ** 2 / 8)
    share, size = checks.stray(index, [100.0, 120.0, 130.0, 131.0], 1)  # the short interval beside it
    assert 0.0 < share < 1.0 and size > 0.0
