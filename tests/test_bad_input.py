"""Bad input and interrupted runs: each is refused with the file, cell or path named, and none writes a library or a
cache entry. One test a case; the cases of a whole run start make or bin/metherm on a copy of the project."""
import dataclasses
import errno
import json
import os
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

import pytest

from metherm import cells, characterise, checks, cli, conditions, liberty, store
from metherm.bench import ROOT, Bench, MeasurementError
from metherm.ngspice import Session, SimulationError

CELL = "DHLx1_ASAP7_75t_R"
CONDITION = "tt_0p70v_25c"


def edited_cells(tmp_path, old, new, count=1):
    """cells.toml with old replaced by new in DHLx1's entry."""
    text = (ROOT / "cells.toml").read_text()
    start = text.index(f'name = "{CELL}"')
    changed = text[:start] + text[start:].replace(old, new, count)
    assert changed != text
    path = tmp_path / "cells.toml"
    path.write_text(changed)
    return path


# SCHEMA OF CELLS.TOML

def test_a_cell_without_arcs_is_refused(tmp_path):
    entry = (ROOT / "cells.toml").read_text()
    start = entry.index(f'name = "{CELL}"')
    arcs = entry.index("arcs = [", start)
    end = entry.index("]\n\n", arcs) + 2
    path = tmp_path / "cells.toml"
    path.write_text(entry[:arcs] + entry[end:])
    with pytest.raises(cells.CellError, match=f"{path}: cell {CELL} has no timing arcs.*'arcs'"):
        cells.load(path, [CELL])


def test_a_misspelt_key_is_refused(tmp_path):
    path = edited_cells(tmp_path, "arcs = [", "arc = [")
    with pytest.raises(cells.CellError, match=f"{path}: cell {CELL}: key 'arc' is not one that metherm reads"):
        cells.load(path, [CELL])
    path = edited_cells(tmp_path, 'timing_type = "hold_falling"', 'timing_typ = "hold_falling"')
    with pytest.raises(cells.CellError, match=f"cell {CELL}: arc .*key 'timing_typ' is not one"):
        cells.load(path, [CELL])
    path = tmp_path / "top.toml"
    path.write_text((ROOT / "cells.toml").read_text() + '\n[cells]\nname = "X"\n')
    with pytest.raises(cells.CellError, match="key 'cells' is not one"):
        cells.load(path)


def test_an_arc_listed_twice_is_refused(tmp_path):
    arc = '  { pin = "D", related_pin = "CLK", timing_type = "hold_falling" },\n'
    path = edited_cells(tmp_path, arc, arc + arc)
    with pytest.raises(cells.CellError, match=f"cell {CELL}: the hold_falling arc from CLK to D is listed twice"):
        cells.load(path, [CELL])
    # the pulse-width arcs, which differ only in their when, are two groups and stand
    assert len(cells.load(ROOT / "cells.toml", [CELL])[0].arcs_of("min_pulse_width")) == 2


def test_a_cell_described_twice_is_refused(tmp_path):
    text = (ROOT / "cells.toml").read_text()
    start = text.index("[[cell]]", text.index(f'name = "{CELL}"') - 40)
    end = text.index("[[cell]]", start + 1)
    path = tmp_path / "cells.toml"
    path.write_text(text + "\n" + text[start:end])
    with pytest.raises(cells.CellError, match=f"cell {CELL} is described twice"):
        cells.load(path, ["DFFHQNx1_ASAP7_75t_R"])


def test_characterise_refuses_a_bad_description_before_any_run(tmp_path, monkeypatch, capsys):
    edited_cells(tmp_path, "arcs = [", "arc = [")
    monkeypatch.chdir(tmp_path)
    build = tmp_path / "build"
    assert cli.main(["--build", str(build), "characterise", "--cells", CELL, "--conditions", CONDITION]) == 2
    assert "key 'arc'" in capsys.readouterr().err
    assert not build.exists()


# CONDITIONS

def test_supplies_at_the_ends_of_the_grid(in_root, tmp_path, capsys):
    assert conditions.parse("tt_0p50v_25c").vdd == 0.50 and conditions.parse("tt_0p80v_m40c").vdd == 0.80
    for name in ("tt_0p49v_25c", "tt_0p81v_25c", "tt_0p00v_25c", "tt_5p00v_25c"):
        with pytest.raises(conditions.ConditionError, match="lies outside 0.50 to 0.80 V"):
            conditions.parse(name)
        build = tmp_path / name
        assert cli.main(["--build", str(build), "characterise", "--cells", CELL, "--conditions", name]) == 2
        assert "lies outside" in capsys.readouterr().err and not build.exists()
    # temperatures outside the fitted range are marked, not refused; below absolute zero they are
    assert conditions.parse("ff_0p77v_m45c").extrapolated
    with pytest.raises(conditions.ConditionError, match="absolute zero"):
        conditions.parse("tt_0p70v_m300c")


def test_the_grid_and_the_ci_sample_come_from_conditions_toml(tmp_path):
    table = conditions.read()
    assert [condition.name for condition in table["ci"]] == ["tt_0p70v_25c"]
    assert [condition.name for condition in table["box"]] == ["tt_0p55v_m40c"]
    assert [condition.name for condition in table["kit"]] == ["tt_0p70v_25c", "ss_0p63v_100c", "ff_0p77v_0c"]
    assert len(conditions.grid()) == 3 * 7 * 6
    done = subprocess.run(["python3", "-m", "metherm.conditions", "ci"], cwd=ROOT, capture_output=True, text=True)
    assert done.stdout.split() == ["tt_0p70v_25c"]
    # a narrower grid moves the range; garbled files fail
    narrow = tmp_path / "narrow.toml"
    narrow.write_text((ROOT / "conditions.toml").read_text().replace("0.50, 0.55, ", "").replace(
        'box = ["tt_0p55v_m40c"]', 'box = ["tt_0p60v_m40c"]'))
    assert conditions.parse("tt_0p60v_25c", narrow).vdd == 0.60
    with pytest.raises(conditions.ConditionError, match="outside 0.60 to 0.80 V"):
        conditions.parse("tt_0p55v_25c", narrow)
    for old, new, message in (("0.50, 0.55", "0.55, 0.50", "rise"), ('processes = ["tt", "ss", "ff"]',
                              'processes = ["tt", "nokit"]', "processes"), ("[ci]", "[sample]", "missing"),
                              ("kit_corners", "kit_corner", "kit_corner"), ('"tt_0p70v_25c"]  # every', '"tt_0p90v_25c"]  #', "outside")):
        garbled = tmp_path / "garbled.toml"
        garbled.write_text((ROOT / "conditions.toml").read_text().replace(old, new))
        with pytest.raises(conditions.ConditionError, match=message):
            conditions.read(garbled)
    with pytest.raises(conditions.ConditionError):
        conditions.read(tmp_path / "nothing.toml")


# INTERRUPTED TRANSIENTS

def interrupt_after(session, seconds):
    threading.Timer(seconds, os.kill, (session.process.pid, signal.SIGINT)).start()


def test_an_interrupted_transient_is_an_error_of_the_session(tmp_path):
    deck = "* rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.end\n"
    with Session(tmp_path / "run", deck) as session:
        interrupt_after(session, 1.0)
        # ngspice pauses the transient and prints a value for the measure from the partial waveform
        with pytest.raises(SimulationError, match="interrupted|pause requested"):
            session.send(["tran 1p 100u", "meas tran top max v(b)"])


def test_an_interrupted_trial_in_a_constraint_search_caches_nothing(in_root, kit_folder, header, tmp_path, monkeypatch):
    """The third constraint trial of DHLx1's hold_falling part runs 1000 times longer than its own and is interrupted
    after 1 s: the part must raise, and no cache entry may be written."""
    cell, = cells.load("cells.toml", [CELL])
    part = f"arc{[arc.timing_type for arc in cell.arcs].index('hold_falling')}"
    build = tmp_path / "build"
    build.mkdir()
    (build / "kit").symlink_to(kit_folder)
    sent, real = [], Session.send

    def send(session, commands):
        if any(command.startswith("meas tran c_cross") for command in commands):
            sent.append(commands)
            if len(sent) == 3:
                commands = [" ".join([*command.split()[:2], f"{float(command.split()[2]) * 1000:.6g}", *command.split()[3:]])
                            if command.startswith("tran ") else command for command in commands]
                interrupt_after(session, 1.0)
        return real(session, commands)

    monkeypatch.setattr(Session, "send", send)
    with pytest.raises(MeasurementError, match="interrupted|pause requested"):
        characterise.run(cell, conditions.parse(CONDITION), header, build, part=part)
    assert len(sent) == 3
    assert not list(build.glob("cache/*"))


# THE CACHE

class Simulated(Exception):
    pass


def test_a_cache_entry_changed_truncated_emptied_or_replaced_is_simulated_again(in_root, kit_folder, header, tmp_path,
                                                                                 monkeypatch, capsys):
    cell, = cells.load("cells.toml", [CELL])
    condition = conditions.parse(CONDITION)
    build = tmp_path / "build"
    build.mkdir()
    (build / "kit").symlink_to(kit_folder)
    # This entry stands for a cell with no stored states.
    monkeypatch.setattr(characterise.states, "stage", lambda *arguments: {})
    bench = Bench(cell, condition, header, build / "kit", tmp_path / "unused")
    key = characterise.cache_key(bench, dataclasses.asdict(cell), {}, {})
    entry = build / "cache" / f"{key}-{characterise.BASE}.json"
    entry.parent.mkdir()
    tables = {"cell": cell.name, "condition": {"name": condition.name}, "transients": 7, "retries": 0,
              "peak_kilobytes": 1, "ngspice_seconds": 1.0, "python_seconds": 1.0, "probe": {}, "timing": [],
              "power": [], "leakage": [{"when": "", "value": 123.45}], "pins": {"D": {"rise_capacitance": 0.5}},
              "states": {"states": 0, "transients": 0, "operating_points": 0, "ngspice_seconds": 0.0}}

    def start(self):
        raise Simulated()

    monkeypatch.setattr(Bench, "start", start)
    store.write_checked(entry, tables)
    assert characterise.run(cell, condition, header, build, part=characterise.BASE) == tables
    text = entry.read_text()
    for name, garbled in (("changed", text.replace("123.45", "12.345")), ("truncated", text[:len(text) // 2]),
                          ("emptied", ""), ("replaced by {}", "{}"),
                          ("of another cell", json.dumps({"sha256": store.checksum({**tables, "cell": "DLLx1_ASAP7_75t_R"}),
                                                          "content": {**tables, "cell": "DLLx1_ASAP7_75t_R"}}))):
        entry.write_text(garbled)
        with pytest.raises(Simulated):
            characterise.run(cell, condition, header, build, part=characterise.BASE)
        assert str(entry) in capsys.readouterr().err, name


def test_a_checked_entry_needs_its_keys(tmp_path):
    path = tmp_path / "entry.json"
    store.write_checked(path, {"a": 1})
    assert store.read_checked(path, ["a"]) == {"a": 1}
    with pytest.raises(store.StoreError, match="has no b"):
        store.read_checked(path, ["a", "b"])
    path.write_text(json.dumps({"sha256": store.checksum([1]), "content": [1]}))
    with pytest.raises(store.StoreError, match="not a table"):
        store.read_checked(path)
    with pytest.raises(store.StoreError, match="no such file"):
        store.read_checked(tmp_path / "nothing.json")


# LIBERTY AND MERGE

def passed_tables(build, cell, verdict):
    """Tables and a check result of the given verdict for cell at CONDITION."""
    tables = {"cell": cell, "condition": {"name": CONDITION}}
    source = build / "tables" / cell / f"{CONDITION}.json"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(json.dumps(tables))
    result = checks.result_path(build, CONDITION, cell)
    result.parent.mkdir(parents=True, exist_ok=True)
    result.write_text(json.dumps({"tables": checks.tables_hash(tables), "verdict": verdict}))


def test_a_cell_left_out_has_no_file_of_an_earlier_run_in_the_merge(in_root, tmp_path, capsys):
    build = tmp_path / "build"
    (build / "kit").mkdir(parents=True)
    (build / "kit" / "header.json").write_text("{}")
    folder = build / "lib" / CONDITION
    folder.mkdir(parents=True)
    # DFFHQNx1's committed sample stands for a cell that passed; DHLx1's for the file of an earlier run
    shutil.copy(ROOT / "samples" / CONDITION / "DFFHQNx1_ASAP7_75t_R.lib", folder)
    shutil.copy(ROOT / "samples" / CONDITION / f"{CELL}.lib", folder)
    (folder / f"metherm_{CONDITION}.lib").write_text("library (stale) {}\n")
    passed_tables(build, CELL, "left_out")
    assert cli.main(["--build", str(build), "liberty", "--cells", CELL, "--conditions", CONDITION]) == 1
    assert "left out" in capsys.readouterr().out
    assert not (folder / f"{CELL}.lib").exists()
    assert cli.main(["--build", str(build), "merge", "--cells", "DFFHQNx1_ASAP7_75t_R", CELL, "--conditions", CONDITION]) == 0
    assert f"no Liberty of {CELL}" in capsys.readouterr().out
    merged = (folder / f"metherm_{CONDITION}.lib").read_text()
    assert "cell (DFFHQNx1_ASAP7_75t_R)" in merged and f"cell ({CELL})" not in merged
    # with no cell left to merge, the merged file of an earlier run goes too
    assert cli.main(["--build", str(build), "merge", "--cells", CELL, "--conditions", CONDITION]) == 1
    assert not (folder / f"metherm_{CONDITION}.lib").exists()


def test_a_full_disk_leaves_no_truncated_liberty(in_root, tmp_path, monkeypatch, capsys):
    build = tmp_path / "build"
    (build / "kit").mkdir(parents=True)
    (build / "kit" / "header.json").write_text("{}")
    passed_tables(build, CELL, "pass")
    text = (ROOT / "samples" / CONDITION / f"{CELL}.lib").read_text()
    assert len(text) > 8192
    monkeypatch.setattr(liberty, "write_cell", lambda *arguments: text)

    class Full:
        """A file on a disk that fills after 8 KB."""

        def __init__(self, path, mode):
            self.path, self.file = path, open(path, mode)

        def write(self, data):
            self.file.write(data[:8192])
            self.file.flush()
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(self.path))

        def __getattr__(self, name):
            return getattr(self.file, name)

        def __enter__(self):
            return self

        def __exit__(self, *error):
            self.file.close()

    monkeypatch.setattr(store, "open", Full, raising=False)
    assert cli.main(["--build", str(build), "liberty", "--cells", CELL, "--conditions", CONDITION]) == 1
    lines = capsys.readouterr().err.strip().split("\n")
    assert len(lines) == 1 and "No space left on device" in lines[0] and str(build / "lib" / CONDITION) in lines[0]
    assert not list((build / "lib" / CONDITION).iterdir())


def test_an_unwritable_build_folder_ends_in_one_line(in_root, tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    if os.geteuid() == 0:
        locked = subprocess.run(["chattr", "+i", str(build)], capture_output=True, text=True)
        assert locked.returncode == 0, f"chattr +i cannot make {build} unwritable for root: {locked.stderr}"
    else:
        build.chmod(0o555)
    try:
        assert cli.main(["--build", str(build), "kit", "--cells", CELL]) == 1
    finally:
        if os.geteuid() == 0:
            subprocess.run(["chattr", "-i", str(build)], check=True)
        else:
            build.chmod(0o755)
    lines = capsys.readouterr().err.strip().split("\n")
    assert len(lines) == 1 and str(build / "kit") in lines[0] and "Traceback" not in lines[0]


# STOPPING A RUN

def project_copy(tmp_path):
    """The parts of the project that make characterise needs, with the project's .venv."""
    copy = tmp_path / "project"
    copy.mkdir(parents=True)
    for name in ("Makefile", "cells.toml", "conditions.toml", "requirements.txt"):
        shutil.copy2(ROOT / name, copy / name)
    for name in ("bin", "metherm", "decks"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / ".venv").symlink_to(ROOT / ".venv")
    return copy


def processes_under(folder):
    """Pids of live processes whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            state = (entry / "stat").read_text().rsplit(")", 1)[1].split()[0]
            if Path(os.readlink(entry / "cwd")).is_relative_to(folder) and state != "Z":
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def tran_started(runs, cells_):
    """True once a session of each cell has sent a transient."""
    return all(any("tran " in path.read_text() for path in (runs / cell).rglob("commands.ctl"))
               for cell in cells_ if (runs / cell).exists()) and all((runs / cell).exists() for cell in cells_)


def stop_run(tmp_path, command, cells_, stop):
    copy = project_copy(tmp_path)
    log = open(tmp_path / "run.log", "w")
    process = subprocess.Popen(command, cwd=copy, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    runs = copy / "build" / "runs"
    for _ in range(1800):
        if tran_started(runs, cells_) or process.poll() is not None:
            break
        time.sleep(0.1)
    assert process.poll() is None and tran_started(runs, cells_), (tmp_path / "run.log").read_text()
    stop(process)
    process.wait(timeout=120)
    for _ in range(100):
        left = processes_under(copy)
        if not left:
            break
        time.sleep(0.2)
    log.close()
    left = processes_under(copy)
    for pid in left:
        os.kill(pid, signal.SIGKILL)
    assert not left, f"processes still running: {left}\n" + (tmp_path / "run.log").read_text()
    assert not list((copy / "build").glob("cache/*")), "a stopped run cached a part"
    return (tmp_path / "run.log").read_text()


MAKE = ["make", "--no-print-directory", "-o", ".venv/done", "characterise", "CELLS=DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R",
        "BOX_CELLS=DHLx1_ASAP7_75t_R"]


def test_sigterm_to_make_stops_every_session(tmp_path):
    # DLLx1 at tt_0p70v_25c runs in the background of the recipe and DHLx1 at the box condition in front
    stop_run(tmp_path, MAKE, [CELL, "DLLx1_ASAP7_75t_R"], lambda process: process.terminate())


def test_ctrl_c_to_make_stops_every_session(tmp_path):
    stop_run(tmp_path, MAKE, [CELL, "DLLx1_ASAP7_75t_R"], lambda process: os.killpg(process.pid, signal.SIGINT))


def test_sigterm_or_ctrl_c_to_metherm_stops_every_session(tmp_path):
    command = ["bin/metherm", "characterise", "--cells", CELL, "--conditions", CONDITION]
    log = stop_run(tmp_path / "term", command, [CELL], lambda process: process.terminate())
    assert "stopped by SIGTERM" in log
    log = stop_run(tmp_path / "int", command, [CELL], lambda process: os.killpg(process.pid, signal.SIGINT))
    assert "stopped by SIGINT" in log
