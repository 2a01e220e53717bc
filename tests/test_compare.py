import pytest

from metherm import compare

from conftest import ROOT

BEFORE = (ROOT / "tests" / "cases" / "compare_before.lib").read_text()


def test_the_same_library_moves_nothing():
    assert compare.moved(BEFORE, BEFORE) == []


def test_each_moved_entry_is_found_at_its_own_index_values_in_both_orders():
    after = BEFORE.replace('"12, 13"', '"12, 13.5"').replace("value : 11.0;", "value : 10.9;")
    rows = compare.moved(BEFORE, after)
    assert sorted((place, old, new) for _, _, place, old, new in rows) == [("", 11.0, 10.9), ("10/3", 13.0, 13.5)]
    back = compare.moved(after, BEFORE)
    assert sorted((place, old, new) for _, _, place, old, new in back) == [("", 10.9, 11.0), ("10/3", 13.5, 13.0)]
    lines = compare.table(rows)
    assert any("| cell_rise(delay_template_2x2) | 10/3 | 13 | 13.5 | +0.5, +3.85 % |" in line for line in lines)


def test_a_one_axis_table_takes_its_templates_index_and_a_single_number_its_name():
    after = BEFORE.replace('"0.1, 0.2"', '"0.1, 0.25"').replace("capacitance : 0.5;", "capacitance : 0.6;")
    rows = compare.moved(BEFORE, after)
    assert sorted((attribute, place) for _, attribute, place, _, _ in rows) == [("capacitance", ""), ("values", "10")]


def test_a_table_in_one_file_only_a_garbled_number_or_no_liberty_fails():
    for after, complaint in ((BEFORE.replace('"12, 13"', '"12, 13, 14"'), "do not match its index"),
                             (BEFORE.replace("timing_type : combinational;", "timing_type : rising_edge;"),
                              "in one file only"),
                             (BEFORE.replace('"12, 13"', '"12, 1x3"'), "no list of numbers"),
                             (BEFORE.replace('"12, 13"', '"12, nan"'), "no list of numbers"),
                             (BEFORE[:len(BEFORE) // 2], "not Liberty"), ("", "not Liberty|no number")):
        with pytest.raises(compare.CompareError, match=complaint):
            compare.moved(BEFORE, after)


def test_over_keeps_only_the_entries_that_moved_further_than_it(tmp_path, capsys):
    from metherm import cli

    after = BEFORE.replace('"12, 13"', '"12, 13.5"').replace("value : 11.0;", "value : 10.9;")
    (tmp_path / "before.lib").write_text(BEFORE)
    (tmp_path / "after.lib").write_text(after)
    for over, count in (("0.49", 1), ("0.5", 0), ("0.09", 2)):
        assert cli.main(["compare", str(tmp_path / "before.lib"), str(tmp_path / "after.lib"), "--over", over]) == 0
        assert capsys.readouterr().out.startswith(f"{count} entries of {tmp_path / 'after.lib'} differ"), over


def test_common_leaves_out_the_entries_of_a_grown_table_and_needs_one_shared():
    grown = BEFORE.replace('"12, 13"', '"12, 13.5"')
    lonely = grown.replace("timing_type : combinational;", "timing_type : rising_edge;")
    with pytest.raises(compare.CompareError, match="in one file only"):
        compare.moved(BEFORE, lonely)
    rows = compare.moved(BEFORE, lonely, common=True)
    assert all("rising_edge" not in path and "combinational" not in path for path, *_ in rows)
    # a table moved onto a template of its own is matched at the index values that both hold
    template = BEFORE[BEFORE.index("  lu_table_template (delay_template_2x2)"):BEFORE.index("  lu_table_template (passive")]
    retemplated = grown.replace("cell_rise (delay_template_2x2)", "cell_rise (grown_2x2)").replace(
        template, template + template.replace("delay_template_2x2", "grown_2x2"))
    assert retemplated.count("grown_2x2") == 2
    rows = compare.moved(BEFORE, retemplated, common=True)
    assert [(place, old, new) for _, _, place, old, new in rows] == [("10/3", 13.0, 13.5)]
    with pytest.raises(compare.CompareError, match="in one file only"):
        compare.moved(BEFORE, BEFORE.replace("cell (", "cell (other_", 1).replace("library (", "library (x", 1),
                      common=True)


def test_a_when_with_a_bar_is_escaped_in_the_table():
    lines = compare.table([("library(x)/cell(C)/pin(SE)/timing[when=(D&!SI)|(!D&SI)]/rise_constraint(t)", "values", "5/5",
                            1.0, 2.0)])
    assert lines[-1] == ("| cell(C)/pin(SE)/timing[when=(D&!SI)\\|(!D&SI)] | rise_constraint(t) | 5/5 | 1 | 2 | "
                         "+1, +100.00 % |")
    assert lines[-1].replace("\\|", "").count("|") == 7
