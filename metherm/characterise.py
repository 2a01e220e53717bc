import dataclasses
import hashlib
import itertools
import json
import sys
import time
from pathlib import Path

from . import cells as cellmodel
from . import constraints, delay, kit, passive, probe, pulse, states, store
from .bench import DECKS, ROOT, Bench, MeasurementError, arc_key
from .ngspice import SimulationError

# Files whose text decides a table: a change to any of them reruns the cell. The check decks are not among them.
CHECK_DECKS = {"second_energy.sp"}
METHOD_FILES = ["metherm/characterise.py", "metherm/bench.py", "metherm/probe.py", "metherm/delay.py",
                "metherm/constraints.py", "metherm/pulse.py", "metherm/passive.py", "metherm/states.py", "metherm/cells.py",
                "metherm/logic.py", "metherm/rules.py", "metherm/search.py", "metherm/stimulus.py", "metherm/ngspice.py",
                *sorted(f"decks/{path.name}" for path in DECKS.iterdir() if path.name not in CHECK_DECKS)]


def method_hash():
    digest = hashlib.sha256()
    for name in METHOD_FILES:
        digest.update(name.encode() + b"\0" + (ROOT / name).read_bytes())
    return digest.hexdigest()


def cache_key(bench, cell_entry, grid=None, stored=None):
    digest = hashlib.sha256(bench.deck_text.encode())
    digest.update(json.dumps(grid or {}, sort_keys=True).encode())
    digest.update(json.dumps(sorted((entry["key"], entry.get("switched_key", ""),
                                     sorted(entry.get("moved_keys", {}).items())) for entry in (stored or {}).values()))
                  .encode())
    for path in (kit.path(kit.MODELS[bench.condition.process]), kit.path(kit.OSDI),
                 bench.netlist, bench.dc_netlist):
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    digest.update(json.dumps(cell_entry, sort_keys=True, default=str).encode())
    digest.update(json.dumps(bench.header, sort_keys=True).encode())
    digest.update(method_hash().encode())
    return digest.hexdigest()


def stored_probe(tables):
    """The probe's swings by clock level {0, 1}, from tables as written to JSON."""
    return {0: tables["probe"]["clock_low"], 1: tables["probe"]["clock_high"]}


def stored_states(tables):
    """The side state of each delay table, {(group key, edge): state}, from tables as written to JSON."""
    return {(group["key"], edge): state for group in tables["timing"] for edge, state in group.get("states", {}).items()}


def known_entries(tables):
    """Entries of earlier tables by position, as delay.tables, constraints.tables, pulse.tables and passive.power take
    them."""
    found = {"delay": {}, "constraint": {}, "passive": {}}
    power = {group["key"]: group for group in tables["power"]}
    for group in tables["timing"]:
        if len(group["indices"]) == 1:
            entries = found["constraint"].setdefault(group["key"], {})
            for name, values in group["tables"].items():
                for slew, value, history in zip(group["indices"][0], values, group["histories"][name]):
                    entries[(name.split("_")[0], slew)] = (value, history)
            continue
        rows, columns = group["indices"]
        entries = found["delay" if group["key"] in power else "constraint"].setdefault(group["key"], {})
        for (i, row), (j, column) in itertools.product(enumerate(rows), enumerate(columns)):
            if group["key"] in power:
                for edge in ("rise", "fall"):
                    entries[(edge, row, column)] = (group["tables"][f"cell_{edge}"][i][j],
                                                    group["tables"][f"{edge}_transition"][i][j],
                                                    power[group["key"]]["tables"][f"{edge}_power"][i][j])
            else:
                for edge in ("rise", "fall"):
                    entries[(edge, row, column)] = (group["tables"][f"{edge}_constraint"][i][j],
                                                    group["histories"][f"{edge}_constraint"][i][j])
    for group in tables["power"]:
        if group["template"].startswith("passive"):
            for edge, values in group["tables"].items():
                for slew, value in zip(group["indices"][0], values):
                    found["passive"][(group["key"], edge, slew)] = value
    return found


def grid_path(build, cell_name):
    return Path(build) / "grid" / f"{cell_name}.json"


def load_grid(build, cell_name):
    """{group key: indices} of a cell's grown tables; groups not named keep the kit template's indices."""
    path = grid_path(build, cell_name)
    return store.read_json(path) if path.exists() else {}


BASE = "base"  # probe, leakage, delay arcs, pin capacitance and passive power


def parts_of(cell):
    """The sessions that one cell's characterisation splits into, which can run side by side: the base part, and
    one part for each setup, hold or pulse-width arc (none of which needs the leakage)."""
    return [BASE] + [f"arc{number}" for number, arc in enumerate(cell.arcs) if not is_delay(arc)]


def is_delay(arc):
    return arc.timing_type in (*cellmodel.EDGE_TYPES, "combinational")


def run(cell, condition, header, build, known=None, part=None):
    """Characterise cell at condition on the cell's grid; returns the tables (also written to build/tables).

    known holds tables of the same cell and condition on an earlier grid: their entries, leakage and pin capacitance
    are kept, and only the new grid points are simulated. With part (one of parts_of), only that part is measured,
    in a session of its own, and its partial tables are returned; assemble joins the parts.
    """
    build = Path(build)
    grid = load_grid(build, cell.name)
    folder = build / "runs" / cell.name / condition.name
    bench = Bench(cell, condition, header, build / "kit", folder / part if part else folder)
    bench.stored = states.stage(cell, condition, header, build)
    key = cache_key(bench, dataclasses.asdict(cell), grid, bench.stored)
    cached = build / "cache" / (f"{key}-{part}.json" if part else f"{key}.json")
    tables = read_cache(cached, cell, condition)
    if tables is None:
        entries = known_entries(known) if known else {"delay": {}, "constraint": {}, "passive": {}}
        base = part in (None, BASE)
        arcs = [arc for number, arc in enumerate(cell.arcs)
                if part is None or (base and is_delay(arc)) or part == f"arc{number}"]
        started = time.process_time()
        bench.start()
        leakage = pins = None
        try:
            if known:
                bench.chosen = stored_states(known)
            swings = stored_probe(known) if known else probe.swings(bench)
            probe.refuse(bench, swings)
            if base and known:
                leakage = known["leakage"]
                bench.leakage_power = sum(state["value"] for state in leakage) / len(leakage) * 1e-12
            elif base:
                leakage = passive.leakage(bench)
            timing, power = [], []
            for arc in arcs:
                indices = grid.get(arc_key(arc))
                if is_delay(arc):
                    delays, energies = delay.tables(bench, arc, indices, entries["delay"].get(arc_key(arc)))
                    timing.append(delays)
                    power.append(energies)
                elif arc.timing_type == cellmodel.PULSE:
                    timing.append(pulse.tables(bench, arc, indices, entries["constraint"].get(arc_key(arc))))
                else:
                    timing.append(constraints.tables(bench, arc, indices, entries["constraint"].get(arc_key(arc))))
            if base:
                pins = known["pins"] if known else passive.capacitance(bench)
                power += passive.power(bench, grid, entries["passive"])
            peak, cpu = bench.session.peak_kilobytes(), bench.session.cpu_seconds()
        except SimulationError as error:
            raise MeasurementError(f"{cell.name} at {condition.name}: {error}") from None
        finally:
            bench.close()
        seconds = time.process_time() - started
        earlier = known or {"transients": 0, "retries": 0, "peak_kilobytes": 0, "ngspice_seconds": 0.0, "python_seconds": 0.0}
        # The stored states are counted once: by assemble over the parts, here for a whole cell, in earlier when grown.
        spent = states.cost(bench.stored)
        whole = spent if part is None and not known else {"transients": 0, "ngspice_seconds": 0.0}
        tables = {"cell": cell.name, "condition": {"name": condition.name, "process": condition.process,
                                                   "vdd": condition.vdd, "temp": condition.temp},
                  "transients": earlier["transients"] + bench.session.transients + whole["transients"],
                  "grown_transients": bench.session.transients if known else 0,
                  "retries": earlier["retries"] + bench.retries, "peak_kilobytes": max(peak, earlier["peak_kilobytes"]),
                  "probe": {"clock_low": swings[0], "clock_high": swings[1]}, "side_scans": bench.scans or (known or {}).get("side_scans", {}),
                  "pins": pins, "timing": timing, "power": power, "leakage": leakage,
                  "operating_points": bench.operating_points or (known or {}).get("operating_points", []),
                  "states": spent,
                  "idle": bench.idle_points or (known or {}).get("idle", {})}
        tables["ngspice_seconds"] = round(earlier["ngspice_seconds"] + cpu + whole["ngspice_seconds"], 2)
        tables["python_seconds"] = round(earlier["python_seconds"] + seconds, 2)
        cached.parent.mkdir(parents=True, exist_ok=True)
        store.write_checked(cached, tables)
    if part:
        return tables
    return write_tables(build, tables)


CACHED = ("cell", "condition", "transients", "retries", "peak_kilobytes", "ngspice_seconds", "python_seconds", "probe",
          "timing", "power", "states")  # keys that every cache entry holds


def read_cache(path, cell, condition):
    """The tables of a cache entry, or None where there is none. An entry that is empty, garbled, changed since it was
    written or of another cell or condition is reported with its path and simulated again."""
    if not path.exists():
        return None
    try:
        tables = store.read_checked(path, CACHED)
        if tables["cell"] != cell.name or tables["condition"].get("name") != condition.name:
            raise store.StoreError(f"{path}: the entry is of {tables['cell']} at {tables['condition'].get('name')}")
    except store.StoreError as error:
        print(f"metherm: {error}; not trusted, simulated again", file=sys.stderr, flush=True)
        return None
    return tables


def write_tables(build, tables):
    out = Path(build) / "tables" / tables["cell"] / f"{tables['condition']['name']}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    store.write_text(out, json.dumps(tables, indent=1) + "\n")
    return tables


def assemble(cell, parts, build):
    """The cell's tables from its parts' tables {part: tables}, in the order of its arcs; also written to build/tables.

    Transients, retries and seconds are summed over the parts and the stored states; the probe is the base part's.
    """
    missing = set(parts_of(cell)) - set(parts)
    if missing:
        raise MeasurementError(f"{cell.name}: parts {', '.join(sorted(missing))} were not measured")
    base = parts[BASE]
    order = {arc_key(arc): number for number, arc in enumerate(cell.arcs)}
    timing = sorted((group for tables in parts.values() for group in tables["timing"]), key=lambda group: order[group["key"]])
    tables = {**base, "timing": timing, "parts": {}}
    for name in ("transients", "retries", "ngspice_seconds", "python_seconds"):
        tables[name] = round(sum(part[name] for part in parts.values()), 2) if "seconds" in name else sum(part[name] for part in parts.values())
    tables["transients"] += base["states"]["transients"]
    tables["ngspice_seconds"] = round(tables["ngspice_seconds"] + base["states"]["ngspice_seconds"], 2)
    tables["peak_kilobytes"] = max(part["peak_kilobytes"] for part in parts.values())
    tables["parts"] = {name: {"transients": part["transients"], "ngspice_seconds": part["ngspice_seconds"]}
                       for name, part in parts.items()}
    tables["parts"]["states"] = {name: base["states"][name] for name in ("transients", "ngspice_seconds")}
    return write_tables(build, tables)

