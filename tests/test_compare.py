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
