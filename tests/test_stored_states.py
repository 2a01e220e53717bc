import dataclasses
import json

import pytest

from metherm import cells, characterise, conditions, states, store
from metherm.bench import Bench, MeasurementError

from test_startup import bench_of

CELL = "DHLx1_ASAP7_75t_R"
WARM = conditions.parse("tt_0p70v_25c")


def entry_files(build, cell, condition):
    """The entries of the states' idle solutions, without their switched and moved starts."""
    return sorted(path for path in (build / "states" / cell.name / condition.name).glob("*.json")
                  if ".switched." not in path.name and ".moved_" not in path.name)


def counting(monkeypatch, stop_at=None):
    """The states that states.solve is called for, by when; with stop_at, the call of that number is stopped as Ctrl-C
    would stop it."""
    solved, real = [], states.solve

    def solve(bench, state, seeds=None):
        solved.append(bench.when(state, None))
        if len(solved) == stop_at:
            raise KeyboardInterrupt()
        return real(bench, state, seeds)

    monkeypatch.setattr(states, "solve", solve)
    return solved


# THE STAGE

def test_a_state_read_from_its_entry_gives_the_operating_point_of_a_fresh_solve(in_root, build, header, tmp_path):
    cell, = cells.load("cells.toml", [CELL])
    entries = states.stage(cell, WARM, header, build)
    assert len(entries) == len(cell.states()) == len(entry_files(build, cell, WARM))
    state = {"CLK": 0, "D": 1, "out": 1}
    reader = Bench(cell, WARM, header, build / "kit", tmp_path / "reader")
    reader.stored = entries
    reader.start()
    fresh = bench_of(cell, WARM, header, build / "kit", tmp_path / "fresh")
    try:
        stored_leakage = states.idle(reader, state)
        assert reader.session.transients == 0 and reader.idle_runs == 0
        fresh_leakage = states.idle(fresh, state)
    finally:
        reader.close()
        fresh.close()
    read, solved = reader.idle_points["!CLK & D & Q"], fresh.idle_points["!CLK & D & Q"]
    assert set(read) == set(solved) and len(read) > 50
    assert all(abs(read[node] - solved[node]) <= 0.001 * WARM.vdd for node in read)
    assert stored_leakage == pytest.approx(fresh_leakage, rel=0.001)


def test_a_bench_that_reads_the_stage_never_solves_a_state(in_root, build, header, tmp_path):
    cell, = cells.load("cells.toml", [CELL])
    entries = states.stage(cell, WARM, header, build)
    bench = Bench(cell, WARM, header, build / "kit", tmp_path / "reader")
    bench.stored = {when: entry for when, entry in entries.items() if when != "CLK & D & Q"}
    bench.start()
    try:
        for state in cell.states()[:2]:
            states.history_start(bench, state, "ramped")
            states.history_start(bench, state, "idle")
        assert bench.session.transients == 0 and bench.idle_runs == 0
        with pytest.raises(MeasurementError, match="CLK & D & Q was not solved by the stage"):
            states.primed(bench, {"CLK": 1, "D": 1, "out": 1})
    finally:
        bench.close()


def test_a_missing_empty_or_garbled_entry_is_solved_again_and_named(in_root, build, header, monkeypatch, capsys):
    cell, = cells.load("cells.toml", [CELL])
    states.stage(cell, WARM, header, build)
    path = entry_files(build, cell, WARM)[0]
    text = path.read_text()
    content = json.loads(text)["content"]
    bad_nodes = {**content, "solution": content["solution"].replace(".ic v(q) =", ".ic v(q) = x", 1)}
    for name, garbled in (("missing", None), ("empty", ""), ("truncated", text[:len(text) // 2]),
                          ("changed", text.replace('"held"', '"free, 1"', 1)),
                          ("garbled node file", json.dumps({"sha256": store.checksum(bad_nodes), "content": bad_nodes}))):
        if garbled is None:
            path.unlink()
        else:
            path.write_text(garbled)
        capsys.readouterr()
        solved = counting(monkeypatch)
        states.stage(cell, WARM, header, build)
        assert len(solved) == 1, name
        if garbled is not None:
            assert str(path) in capsys.readouterr().err, name
        assert states.read_entry(path, *reader_of(cell, build, header, content["when"])) is not None, name
        monkeypatch.undo()


def reader_of(cell, build, header, when):
    """(bench, state, key) that read_entry takes for the state named when."""
    bench = Bench(cell, WARM, header, build / "kit", build / "unused")
    state, = [state for state in cell.states() if bench.when(state, None) == when]
    return bench, state, states.state_key(bench, state)


def test_an_entry_of_another_cell_condition_or_state_is_refused(in_root, build, header):
    cell, = cells.load("cells.toml", [CELL])
    entries = states.stage(cell, WARM, header, build)
    first, second = cell.states()[:2]
    bench, _, key = reader_of(cell, build, header, Bench(cell, WARM, header, build / "kit", build / "x").when(second, None))
    path = states.entry_path(build, bench, second, key)
    own = entries[bench.when(second, None)]
    for name, content in (("another state", entries[bench.when(first, None)]),
                          ("another cell", {**own, "cell": "DLLx1_ASAP7_75t_R"}),
                          ("another condition", {**own, "condition": "tt_0p55v_m40c"}),
                          ("another key", {**own, "key": "0" * 64})):
        store.write_checked(path, content)
        with pytest.raises(MeasurementError, match="refused"):
            states.stage(cell, WARM, header, build)


def test_a_stage_stopped_after_some_states_keeps_them_and_solves_only_the_rest(in_root, build, header, monkeypatch):
    cell, = cells.load("cells.toml", [CELL])
    counting(monkeypatch, stop_at=4)
    with pytest.raises(KeyboardInterrupt):
        states.stage(cell, WARM, header, build)
    assert len(entry_files(build, cell, WARM)) == 3
    monkeypatch.undo()
    solved = counting(monkeypatch)
    states.stage(cell, WARM, header, build)
    assert len(solved) == len(cell.states()) - 3 == 3


def test_a_grown_grid_or_another_arc_keeps_the_state_keys_and_a_changed_storage_net_does_not(in_root, build, header):
    cell, = cells.load("cells.toml", [CELL])
    bench = Bench(cell, WARM, header, build / "kit", build / "unused")
    state = cell.states()[0]
    key = states.state_key(bench, state)
    entries = {"a": {"key": key}}
    assert characterise.cache_key(bench, dataclasses.asdict(cell), {"x": [[1.0]]}, entries) != \
        characterise.cache_key(bench, dataclasses.asdict(cell), {"x": [[1.0, 2.0]]}, entries)
    assert characterise.cache_key(bench, dataclasses.asdict(cell), {}, entries) != \
        characterise.cache_key(bench, dataclasses.asdict(cell), {}, {"a": {"key": "0" * 64}})
    fewer = dataclasses.replace(cell, arcs=cell.arcs[:1])
    assert states.state_key(Bench(fewer, WARM, header, build / "kit", build / "unused"), state) == key
    swapped = dataclasses.replace(cell, storage={"N_M6_d": "IQN", "N_M7_g": "IQ"})
    assert states.state_key(Bench(swapped, WARM, header, build / "kit", build / "unused"), state) != key
    assert states.state_key(bench, cell.states()[1]) != key


# THE HELD TRANSIENT

def test_the_held_transient_holds_dffhqnx1_clk_high_d_low_qn_high_at_tt_0p70v_m40c(in_root, kit_folder, header, tmp_path):
    """The state in which Newton jumped to the other state from every seed: the held transient's end stands, and its
    leakage agrees with the tied and free operating points run on the same priming."""
    cell, = cells.load("cells.toml", ["DFFHQNx1_ASAP7_75t_R"])
    bench = bench_of(cell, conditions.parse("tt_0p70v_m40c"), header, kit_folder, tmp_path / "bench")
    state = {"CLK": 1, "D": 0, "out": 1}
    expected = {"QN": 1, **cell.storage_levels(state)}
    try:
        entry = states.solve(bench, state)
        failures = []
        found = states.ladder(bench, state, states.primed(bench, state), expected, failures)
    finally:
        bench.close()
    assert entry["setting"] == "held" and entry["operating_points"] == 0
    assert all(abs(share - expected[net]) < 0.01 for net, share in entry["shares"].items())
    assert found is not None, failures
    assert entry["leakage_pW"] == pytest.approx(found[3][0], rel=0.005)


# THE REPORT

def test_an_earlier_report_gives_each_cells_core_s_and_a_garbled_one_fails(tmp_path):
    from metherm import cli

    report = tmp_path / "before.md"
    report.write_text("# Idle operating points\n\nWritten by `bin/metherm idle`. Run of 2026-12-21: ... measurement code "
                      "hash 834efdd41d54.\n\n### DHLx1_ASAP7_75t_R at tt_0p70v_25c\n\n6 transients, 12 operating "
                      "points, 1.0 ngspice core-s\n\n### SDFHx1_ASAP7_75t_R at ss_0p50v_m40c\n\n32 states, 67 "
                      "transients, 0 operating points, 84.3 ngspice core-s (before: 2508.3 ngspice core-s)\n")
    found, code = cli.earlier_seconds(report)
    assert code == "834efdd41d54"
    assert found == {("DHLx1_ASAP7_75t_R", "tt_0p70v_25c"): 1.0, ("SDFHx1_ASAP7_75t_R", "ss_0p50v_m40c"): 84.3}
    for text in ("", "### DHLx1_ASAP7_75t_R at tt_0p70v_25c\n\n6 transients, 1.0 ngspice core-s\n",
                 "measurement code hash 834efdd41d54.\n### DHLx1_ASAP7_75t_R at tt_0p70v_25c\n\nnothing\n"):
        report.write_text(text)
        with pytest.raises(store.StoreError):
            cli.earlier_seconds(report)
    report.write_text("measurement code hash 834efdd41d54.\n### DHLx1_ASAP7_75t_R at tt_0p70v_25c\n\n1.x ngspice core-s\n")
    with pytest.raises(store.StoreError, match="cannot read"):
        cli.earlier_seconds(report)


# COST

def test_the_stored_states_are_counted_once_in_the_cells_totals(in_root, tmp_path):
    cell, = cells.load("cells.toml", [CELL])
    spent = {"states": 6, "transients": 12, "operating_points": 3, "ngspice_seconds": 0.5}
    parts = {}
    for number, part in enumerate(characterise.parts_of(cell)):
        parts[part] = {"cell": cell.name, "condition": {"name": WARM.name}, "transients": 100 + number, "retries": number,
                       "peak_kilobytes": 10 * (number + 1), "ngspice_seconds": 10.0 + number, "python_seconds": 1.0,
                       "timing": [], "power": [], "states": spent}
    tables = characterise.assemble(cell, parts, tmp_path)
    count = len(parts)
    assert tables["transients"] == sum(100 + number for number in range(count)) + 12
    assert tables["ngspice_seconds"] == pytest.approx(sum(10.0 + number for number in range(count)) + 0.5)
    assert tables["parts"]["states"] == {"transients": 12, "ngspice_seconds": 0.5}
    assert tables["peak_kilobytes"] == 10 * count
