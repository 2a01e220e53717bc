"""The study of the histories: which start of a constraint trial sets the most demanding value.

Each setup and hold table of the cells named is searched at its four corners and centre, in each side state on its
own, from each start: priming from power-up (ramped), the switching from the other stored value's idle solution
after dwells of DWELLS_NS (switched, scaled by the condition's pace) and the idle operating point (idle). One pool
job a search, each in its own session and run folder; the stored states are read from the stage, which the command
solves first. The results go to build/study/COND.json and the table to the report named.
"""
import json
import multiprocessing
import time
from pathlib import Path

from . import cells as cellmodel
from . import conditions, constraints, search, states, stopping, store
from .bench import Bench

# 0 is the priming's own spacing after its last edge (60 ps at tt and 0.70 V, and the output's settling where that
# edge moved it), as from power-up; the others are the time from the last edge.
DWELLS_NS = (0.0, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0)
STARTS = (("ramped", None), *(("switched", dwell) for dwell in DWELLS_NS), ("idle", None))
TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


def positions(rows, columns):
    """The corners and centre of a table, in that order."""
    return list(dict.fromkeys([(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1),
                               ((rows - 1) // 2, (columns - 1) // 2)]))


def start_name(history, dwell):
    return history if dwell is None else f"{history} {dwell:g} ns"


def jobs_of(cell, condition, build, starts=STARTS):
    """(cell, condition, build, arc number, rising, position, side state, history, dwell) of every search."""
    header = store.read_json(Path(build, "kit", "header.json"))
    data_slews, clock_slews = header["templates"]["constraint_template_7x7"]["indices"]
    found = []
    for number, arc in enumerate(cell.arcs):
        if arc.timing_type not in TYPES:
            continue
        kind, _ = cellmodel.CONSTRAINT_TYPES[arc.timing_type]
        for rising in (1, 0):
            for position in positions(len(data_slews), len(clock_slews)):
                for side in range(len(cell.constraint_states(arc, kind, rising))):
                    found += [(cell.name, condition.name, str(build), number, rising, position, side, history, dwell)
                              for history, dwell in starts]
    return found


def _search(job):
    name, condition_name, build, number, rising, (i, j), side, history, dwell = job
    try:
        cell, = cellmodel.load("cells.toml", [name])
        condition = conditions.parse(condition_name)
        header = store.read_json(Path(build, "kit", "header.json"))
        arc = cell.arcs[number]
        data_slews, clock_slews = header["templates"]["constraint_template_7x7"]["indices"]
        folder = (Path(build) / "runs" / "study" / name / condition_name /
                  f"{number}_{'rise' if rising else 'fall'}_{i}{j}_{side}_{start_name(history, dwell).replace(' ', '')}")
        bench = Bench(cell, condition, header, Path(build) / "kit", folder)
        bench.stored = states.stage(cell, condition, header, build)
        bench.dwell_ns = dwell
        bench.start()
        try:
            measure = constraints.measure(bench, arc, rising, data_slews[i], clock_slews[j], side, history)
            value = constraints.direct(bench, [[measure]], None, search.FIRST_BRACKET_PS)
            spent = (bench.session.transients, round(bench.session.cpu_seconds(), 2))
        finally:
            bench.close()
        return job, {"value": value, "transients": spent[0], "ngspice_seconds": spent[1],
                     "state": bench.when(cell.constraint_states(arc, constraints.cellmodel.CONSTRAINT_TYPES[
                         arc.timing_type][0], rising)[side][0], None)}, None
    except OSError:
        raise
    except Exception as error:  # every failure is reported and fails the study
        return job, None, f"{type(error).__name__}: {error}"


def run(names, condition_names, build, workers, report, only=None):
    """Run the study (only the starts named in only, where given) and write its report from every result stored in
    build/study, this run's replacing those of the same search; 1 where any search failed."""
    from .cli import study_setup

    build = Path(build)
    cells, chosen = study_setup(names, condition_names, build, workers)
    if cells is None:
        return 1
    starts = [start for start in STARTS if only is None or start_name(*start) in only]
    if only is not None and len(starts) != len(set(only)):
        print(f"metherm: the starts are {[start_name(*start) for start in STARTS]}, not all of {only}")
        return 1
    jobs = [job for condition in chosen for cell in cells for job in jobs_of(cell, condition, build, starts)]
    # The cold conditions and the long dwells first, so that the pool ends together.
    jobs.sort(key=lambda job: (conditions.parse(job[1]).temp, -(job[8] or 0)))
    results, failed, started = [], [], time.time()
    with multiprocessing.Pool(max(1, min(len(jobs), workers)), initializer=stopping.worker) as pool:
        for job, found, error in pool.imap_unordered(_search, jobs):
            if error:
                failed.append(f"{job}: {error}")
                print(f"FAILED {job}: {error}", flush=True)
                continue
            results.append({"cell": job[0], "condition": job[1], "arc": job[3], "rising": job[4],
                            "position": list(job[5]), "side": job[6], "history": job[7], "dwell_ns": job[8], **found})
            if len(results) % 50 == 0:
                print(f"{len(results)} of {len(jobs)} searches, {time.time() - started:.0f} s", flush=True)
    def key(entry):
        return (entry["cell"], entry["arc"], entry["rising"], tuple(entry["position"]), entry["side"], entry["history"],
                entry["dwell_ns"])

    every = []
    for condition in chosen:
        path = build / "study" / f"{condition.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        mine = {key(entry): entry for entry in results if entry["condition"] == condition.name}
        earlier = [entry for entry in json.loads(path.read_text()) if key(entry) not in mine] if path.exists() else []
        store.write_text(path, json.dumps(earlier + list(mine.values()), indent=1))
        every += earlier + list(mine.values())
    if failed:
        print(f"{len(failed)} of {len(jobs)} searches failed; no report is written")
        return 1
    header = store.read_json(build / "kit" / "header.json")
    runs = (f"Its last run (`--conditions {' '.join(condition_names)}`"
            f"{'' if only is None else ' --starts ' + ' '.join(repr(name) for name in only)}) took "
            f"{time.time() - started:.0f} s with {workers} workers.")
    store.write_text(Path(report), table(every, cells, header, runs))
    print(report)
    return 0


def table(results, cells, header, runs):
    """The study's report: per table position, the value of each start (the larger over side states), the most
    demanding start, the margin by which power-up leads every other start and the shortfall of the product's start
    (switched at DWELL_NS) from the largest; and a summary over every position."""
    data_slews, clock_slews = header["templates"]["constraint_template_7x7"]["indices"]
    names = [start_name(*start) for start in STARTS]
    ours = start_name("switched", states.DWELL_NS)
    by_point = {}
    for entry in results:
        key = (entry["condition"], entry["cell"], entry["arc"], entry["rising"], tuple(entry["position"]))
        by_point.setdefault(key, {}).setdefault(start_name(entry["history"], entry["dwell_ns"]), []).append(
            entry["value"])
    arcs = {cell.name: cell.arcs for cell in cells}
    lines = ["# The study of the histories", "",
             f"Generated by metherm/histories.py, the table of `bin/metherm histories`, from every search stored in its build: "
             f"{len(results)} searches, {sum(entry['transients'] for entry in results)} transients, "
             f"{sum(entry['ngspice_seconds'] for entry in results):.0f} ngspice core-s. {runs}", "",
             "Each value is the least passing separation (ps, search resolution 0.5 ps) of the more demanding side "
             "state, searched from the first bracket. ramped primes from power-up; switched N ns starts at the idle "
             "solution of the nearest state with the other stored value, switches into the state and dwells N ns "
             "after its last edge (scaled by the condition's pace; 0 ns is the priming's own spacing, as from "
             "power-up); idle starts at the idle operating point. lead is the start with the largest value (on a tie "
             f"{ours}, then the column order); ramped lead is the margin by which power-up leads every other start "
             f"(negative where it does not), and {ours} short the amount by which that start, the one written, falls "
             "below the largest.", ""]
    leads, margins, shorts, covered = {}, [], [], []
    for condition in sorted({key[0] for key in by_point}):
        lines += [f"## {condition}", "",
                  "| cell | pin | type | edge | data/clock ps | " + " | ".join(names)
                  + f" | lead | ramped lead | {ours} short |", "|---" * (len(names) + 8) + "|"]
        for key in sorted(k for k in by_point if k[0] == condition):
            _, cell, number, rising, (i, j) = key
            arc = arcs[cell][number]
            values = {name: max(found) for name, found in by_point[key].items()}
            if set(values) != set(names):
                raise ValueError(f"{key}: the starts {sorted(values)} are not all of {names}")
            lead = max([ours] + names, key=lambda name: values[name])
            covered.append((max(values.values()) - max(values[name] for name in (ours, "idle")), key))
            margin = values["ramped"] - max(value for name, value in values.items() if name != "ramped")
            short = max(values.values()) - values[ours]
            leads[lead] = leads.get(lead, 0) + 1
            margins.append((margin, key))
            shorts.append((short, key))
            lines.append(f"| {cell.split('_')[0]} | {arc.pin} | {arc.timing_type}{' when ' + arc.when if arc.when else ''} "
                         f"| {'rise' if rising else 'fall'} | {data_slews[i]:g}/{clock_slews[j]:g} | "
                         + " | ".join(f"{values[name]:.2f}" for name in names)
                         + f" | {lead} | {margin:+.2f} | {short:.2f} |")
        lines.append("")
    resolution = search.RESOLUTION_PS
    lines += ["## Summary", "",
              "| start | positions where it set the largest value |", "|---|---|",
              *(f"| {name} | {leads.get(name, 0)} |" for name in names), "",
              f"Power-up leads every other start by more than the resolution ({resolution:g} ps) at "
              f"{sum(margin > resolution for margin, _ in margins)} of {len(margins)} positions; its largest lead is "
              f"{max(margins)[0]:+.2f} ps ({describe(max(margins)[1], arcs)}).",
              f"{ours} falls below the largest start by more than the resolution at "
              f"{sum(short > resolution for short, _ in shorts)} of {len(shorts)} positions; its largest shortfall is "
              f"{max(shorts)[0]:.2f} ps ({describe(max(shorts)[1], arcs)}).",
              f"The larger of {ours} and idle, the two histories written, falls below the largest start by more than "
              f"the resolution at {sum(gap > resolution for gap, _ in covered)} of {len(covered)} positions; its "
              f"largest shortfall is {max(covered)[0]:.2f} ps ({describe(max(covered)[1], arcs)}).", ""]
    return "\n".join(lines)


def describe(key, arcs):
    condition, cell, number, rising, position = key
    arc = arcs[cell][number]
    return (f"{cell.split('_')[0]} {arc.pin} {arc.timing_type} {'rise' if rising else 'fall'} at position {position} "
            f"at {condition}")


def tally(tables):
    """Markdown rows: for each timing type of the constraint and pulse-width groups in tables (each a cell's tables
    as written to JSON), how many entries each history set."""
    counts = {}
    for cell in tables:
        for group in cell["timing"]:
            for set_by in group.get("histories", {}).values():
                rows = set_by if set_by and isinstance(set_by[0], list) else [set_by]
                for history in (history for row in rows for history in row):
                    if not isinstance(history, str):
                        raise ValueError(f"{cell['cell']} {group['key']}: history {history!r} is no name")
                    kind = counts.setdefault(group["timing_type"], {})
                    kind[history] = kind.get(history, 0) + 1
    names = sorted({history for kind in counts.values() for history in kind})
    lines = ["| timing type | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for kind in sorted(counts):
        lines.append(f"| {kind} | " + " | ".join(str(counts[kind].get(name, 0)) for name in names) + " |")
    return lines
