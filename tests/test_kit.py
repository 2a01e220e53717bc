import re

import pytest

from metherm import conditions, kit, liberty
from metherm.liberty import Writer, header_lines


def test_cut_holds_the_cell_and_its_parasitic_subcircuits():
    text = kit.path(kit.NETLIST).read_text()
    cut = kit.cut(text, "DHLx1_ASAP7_75t_R")
    names = re.findall(r"(?m)^\.subckt (\S+)", cut)
    assert names[-1] == "DHLx1_ASAP7_75t_R"
    called = {line.split()[-1] for line in cut.split("\n") if line.startswith("x")}
    assert called and called <= set(names)
    assert all(name.startswith("PM_DHLx1_ASAP7_75t_R%") for name in names[:-1])
    devices = [line for line in cut.split("\n") if re.match(r"N?M\d", line)]
    assert len(devices) == 16
    assert all(line.startswith("NM") and " W=" not in line and "nfin=" in line for line in devices)
    assert kit.ports(text, "DHLx1_ASAP7_75t_R") == ["VSS", "VDD", "CLK", "D", "Q"]


def test_unknown_cell_is_refused():
    text = kit.path(kit.NETLIST).read_text()
    with pytest.raises(kit.KitError, match="NOSUCHx1_ASAP7_75t_R is not in the kit netlist"):
        kit.cut(text, "NOSUCHx1_ASAP7_75t_R")


def test_missing_kit_file_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="is missing"):
        kit.path(kit.NETLIST)


def test_wrong_kit_name_is_refused():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.check_kit("nokit")
    kit.check_kit("asap7")


def test_area_comes_from_the_lef():
    lef = kit.path(kit.LEF).read_text()
    assert kit.area(lef, "DHLx1_ASAP7_75t_R") == pytest.approx(0.81 * 0.27)
    with pytest.raises(kit.KitError):
        kit.area(lef, "NOSUCHx1_ASAP7_75t_R")


def test_header_garbled_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (x) {\n  time_unit : \n  cell (a) {}\n}\n")
    with pytest.raises(kit.KitError):
        kit.read_header(broken)
    headless = tmp_path / "headless.lib"
    headless.write_text("library (x) {\n  time_unit : \"1ps\";\n}\n")
    with pytest.raises(kit.KitError, match="no cell group"):
        kit.read_header(headless)


def test_written_header_equals_the_kit_header(header, tmp_path):
    writer = Writer()
    header_lines(writer, header, conditions.parse("tt_0p70v_25c"), "metherm_tt_0p70v_25c")
    writer.line("cell (none) {}")
    writer.close()
    written = tmp_path / "written.lib"
    written.write_text(writer.text())
    again = kit.read_header(written)
    for field in ("units", "thresholds", "slew_derate_from_library", "default_max_transition", "templates"):
        assert again[field] == header[field], field
    assert set(header["thresholds"]) == set(kit.THRESHOLDS)
    assert header["templates"]["delay_template_7x7"]["indices"][1][-1] == 46.08


def test_header_units_other_than_the_tables_are_refused(header):
    changed = {**header, "units": {**header["units"], "time_unit": "1ns"}}
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        liberty.check_units(changed)


def test_kit_files_are_replaced_whole_and_only_when_they_change(tmp_path):
    target = tmp_path / "cells.json"
    kit.replace(target, "one\n")
    stamp = target.stat().st_mtime_ns
    kit.replace(target, "one\n")
    assert target.stat().st_mtime_ns == stamp
    kit.replace(target, "two\n")
    assert target.read_text() == "two\n" and [path.name for path in tmp_path.iterdir()] == ["cells.json"]
