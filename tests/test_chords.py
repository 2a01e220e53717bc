import json

import pytest

from metherm import cells, chords, conditions


def test_the_study_searches_each_share_of_the_last_interval_at_a_grid_row():
    indices = [[5.0, 40.0, 320.0], [10.0, 160.0, 320.0]]
    found = chords.positions(indices, 1, 2)
    assert [point[1] for point in found] == [160.0 + 160.0 * share for share in chords.FRACTIONS]
    assert {point[0] for point in found} == {320.0}
    assert chords.positions([[160.0, 240.0, 320.0]], 0, None)[0] == (250.0,)


def test_an_error_between_the_studys_points_is_straight_and_falls_to_zero_at_both_ends():
    errors = [1.0, 2.0, 3.0, 4.0, 3.0, 2.0, 1.0]
    assert chords.at_share(errors, 0.5) == 4.0
    assert chords.at_share(errors, 0.0625) == pytest.approx(0.5)
    assert chords.at_share(errors, 0.9375) == pytest.approx(0.5)
    assert chords.at_share(errors, 0.4375) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        chords.at_share(errors, 1.5)


def table_entry(values, indices):
    return {"key": "SE/CLK/setup_rising/(D&!SI)|(!D&SI)", "pin": "SE", "related_pin": "CLK",
            "timing_type": "setup_rising", "when": "(D&!SI)|(!D&SI)", "template": "constraint_template_7x7",
            "indices": indices, "tables": {"rise_constraint": values}, "histories": {}}


def test_the_report_names_the_row_of_the_largest_error_and_the_rows_the_rule_chooses(tmp_path, in_root, header):
    index = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    # row 4 bends early in the last interval and row 1 a little; the others are straight
    values = [[50.0 - 0.1 * x + row for x in index] for row in range(7)]
    values[4] = [60.0, 59.0, 57.0, 52.0, 40.0, 20.0, 10.0]
    values[1] = [50.0, 49.0, 48.0, 46.0, 42.0, 34.0, 20.0]
    build = tmp_path / "build"
    (build / "tables" / "SDFHx1_ASAP7_75t_R").mkdir(parents=True)
    (build / "tables" / "SDFHx1_ASAP7_75t_R" / "tt_0p70v_25c.json").write_text(json.dumps(
        {"timing": [table_entry(values, [index, index])], "power": []}))
    entries = []
    for row in range(7):
        errors = [0.2] * 7 if row != 4 else [1.5, 2.8, 2.6, 2.2, 1.6, 1.1, 0.6]
        entries.append({"cell": "SDFHx1_ASAP7_75t_R", "group": "SE/CLK/setup_rising/(D&!SI)|(!D&SI)",
                        "table": "rise_constraint", "axis": 1, "row": row, "transients": 10, "ngspice_seconds": 1.0,
                        "points": [{"point": [index[row], 0.0], "written": 10.0 + error, "direct": 10.0}
                                   for error in errors]})
    (build / "study").mkdir()
    (build / "study" / "chords_tt_0p70v_25c.json").write_text(json.dumps(entries))
    scan = cells.load("cells.toml", ["SDFHx1_ASAP7_75t_R"])
    text = chords.report(build, ["tt_0p70v_25c"], scan, header, "Synthetic.")
    line, = [line for line in text.splitlines() if "| clock |" in line]
    assert "| 80.0 | +1.50 +2.80 +2.60 +2.20 +1.60 +1.10 +0.60 | 80.0 (" in line and line.endswith("| 2.80 |")
    assert "7 rows, 70 transients, 7 ngspice core-s" in text
    assert "the rows chosen hold that row in 1" in text
    with pytest.raises(FileNotFoundError):
        chords.report(build, ["tt_0p55v_m40c"], scan, header, "Synthetic.")


def test_every_row_of_every_constraint_table_is_a_job(in_root, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    index = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    setup = {**table_entry([[0.0] * 7] * 7, [index, index]), "key": "D/CLK/setup_falling/",
             "tables": {"rise_constraint": [[0.0] * 7] * 7, "fall_constraint": [[0.0] * 7] * 7}}
    width = {**table_entry([0.0] * 8, [index + [400.0]]), "key": "CLK/CLK/min_pulse_width/D"}
    folder = tmp_path / "tables" / cell.name
    folder.mkdir(parents=True)
    (folder / "tt_0p70v_25c.json").write_text(json.dumps({"timing": [setup, width], "power": []}))
    jobs = chords.jobs_of(cell, conditions.parse("tt_0p70v_25c"), tmp_path)
    assert len(jobs) == 2 * 2 * 7 + 1
    assert (cell.name, "tt_0p70v_25c", str(tmp_path), "CLK/CLK/min_pulse_width/D", "rise_constraint", 0, None) in jobs
