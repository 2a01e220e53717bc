import json
import multiprocessing
import time
from pathlib import Path

from . import cells as cellmodel
from . import checks, conditions, constraints, states, stopping, store
from .bench import Bench, MeasurementError

# Shares of the last interval of an axis at which the study searches each row of the other axis.
FRACTIONS = (0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875)
STUDY_PS = 0.25  # each search at the resolution of 0.5 ps is searched again to this


def constraint_groups(tables):
    return checks.groups_of(tables)[1]


def jobs_of(cell, condition, build):
    """(cell, condition, build, group key, table, axis, row) of every row of every constraint and pulse-width table
    of the cell's tables at condition: the last interval of axis at index row of the other axis (None for one axis)."""
    tables = store.read_json(Path(build) / "tables" / cell.name / f"{condition.name}.json")
    found = []
    for group in constraint_groups(tables):
        indices = group["indices"]
        for table in sorted(group["tables"]):
            for axis in range(len(indices)):
                rows = [None] if len(indices) == 1 else range(len(indices[1 - axis]))
                found += [(cell.name, condition.name, str(build), group["key"], table, axis, row) for row in rows]
    return found


def positions(indices, axis, row):
    """The study's points along the last interval of axis, at index row of the other axis."""
    low, high = indices[axis][-2], indices[axis][-1]
    found = []
    for fraction in FRACTIONS:
        point = [0.0] * len(indices)
        point[axis] = low + fraction * (high - low)
        if row is not None:
            point[1 - axis] = indices[1 - axis][row]
        found.append(tuple(point))
    return found


def job_path(job):
    name, condition_name, build, key, table, axis, row = job
    tables = store.read_json(Path(build) / "tables" / name / f"{condition_name}.json")
    number = [group["key"] for group in constraint_groups(tables)].index(key)
    return Path(build) / "study" / "chords" / name / condition_name / f"group{number}_{table}_{axis}_{row}.json"


def _search(job):
    name, condition_name, build, key, table, axis, row = job
    path = job_path(job)
    tables = store.read_json(Path(build) / "tables" / name / f"{condition_name}.json")
    if path.exists() and store.read_json(path).get("tables") == checks.tables_hash(tables):
        return job, store.read_json(path), None
    try:
        cell, = cellmodel.load("cells.toml", [name])
        condition = conditions.parse(condition_name)
        header = store.read_json(Path(build, "kit", "header.json"))
        groups = constraint_groups(tables)
        number, = [number for number, group in enumerate(groups) if group["key"] == key]
        group = groups[number]
        folder = Path(build) / "runs" / "chords" / name / condition_name / f"group{number}_{table}_{axis}_{row}"
        bench = Bench(cell, condition, header, Path(build) / "kit", folder)
        bench.stored = states.stage(cell, condition, header, build)
        bench.start()
        level = 1 if table == "rise_constraint" else 0
        found = []
        try:
            checker = checks.Checker(bench, tables)
            searched = checker.search(group, table)
            for point in positions(group["indices"], axis, row):
                written = checks.interpolate(group["indices"], group["tables"][table], point)
                value = searched(level, *point, written)
                value = constraints.finer(bench, [measure for history in checker.histories(group, level)
                                                  for measure in checker.measures(group, level, point, history)],
                                          value, STUDY_PS)
                found.append({"point": list(point), "written": written, "direct": value})
            spent = (bench.session.transients, round(bench.session.cpu_seconds(), 2))
        finally:
            bench.close()
        result = {"points": found, "transients": spent[0], "ngspice_seconds": spent[1],
                  "tables": checks.tables_hash(tables)}
        path.parent.mkdir(parents=True, exist_ok=True)
        store.write_text(path, json.dumps(result))
        return job, result, None
    except OSError:
        raise
    except (MeasurementError, checks.CheckError, ValueError) as error:
        return job, None, f"{type(error).__name__}: {error}"


def run(names, condition_names, build, workers):
    """Search every row of the last intervals of the cells' constraint and pulse-width tables, as the tables in build
    stand, and store the results in build/study/chords_COND.json; 1 where any search failed. Each row is kept in
    build/study/chords as it is done, and read there by a later run on the same tables."""
    from .cli import study_setup

    build = Path(build)
    cells, chosen = study_setup(names, condition_names, build, workers)
    if cells is None:
        return 1
    jobs = [job for condition in chosen for cell in cells for job in jobs_of(cell, condition, build)]
    jobs.sort(key=lambda job: (job[0] != "SDFHx1_ASAP7_75t_R", job))  # the dearest cell first
    results, failed, started = {condition.name: [] for condition in chosen}, [], time.time()
    with multiprocessing.Pool(max(1, min(len(jobs), workers)), initializer=stopping.worker) as pool:
        for job, found, error in pool.imap_unordered(_search, jobs):
            if error:
                failed.append(f"{job[:2] + job[3:]}: {error}")
                print(f"FAILED {job[:2] + job[3:]}: {error}", flush=True)
                continue
            name, condition_name, _, key, table, axis, row = job
            results[condition_name].append({"cell": name, "group": key, "table": table, "axis": axis, "row": row,
                                            **found})
            if len(results[condition_name]) % 20 == 0:
                print(f"{sum(map(len, results.values()))} of {len(jobs)} rows, {time.time() - started:.0f} s", flush=True)
    for condition_name, found in results.items():
        path = build / "study" / f"chords_{condition_name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        store.write_text(path, json.dumps(sorted(found, key=lambda entry: (entry["cell"], entry["group"], entry["table"],
                                                                          entry["axis"], entry["row"] or 0)), indent=1))
    print(f"{len(jobs) - len(failed)} of {len(jobs)} rows in {time.time() - started:.0f} s; {len(failed)} failed")
    return 1 if failed else 0


def at_share(errors, share):
    """The error at a share of the interval, straight between the study's points and to 0 at both ends."""
    points = [(0.0, 0.0), *zip(FRACTIONS, errors), (1.0, 0.0)]
    for (first, low), (second, high) in zip(points, points[1:]):
        if first <= share <= second:
            return low + (high - low) * (share - first) / (second - first)
    raise ValueError(f"share {share} lies outside the interval")


def lines_of(entry, group):
    """The table's values along the studied row, and its index along the axis."""
    values, indices = group["tables"][entry["table"]], group["indices"]
    if len(indices) == 1:
        return indices[0], values
    if entry["axis"] == 1:
        return indices[1], values[entry["row"]]
    return indices[0], [row[entry["row"]] for row in values]


def report(build, condition_names, cells, header, runs):
    """The study's report: for each table and axis, the errors (written less direct, ps) along the last interval at
    the row of the largest, the rows that checks.constraint_positions chooses, and a summary of how much of each
    row's largest error the rule's share and the middle find."""
    lines = ["# The study of the last intervals", "",
             f"Generated by metherm/chords.py (`bin/metherm chords --report`) from the searches stored in its build. {runs}",
             "", "Each row of the other axis's grid was searched at shares "
             f"{', '.join(f'{share:g}' for share in FRACTIONS)} of the last interval of each axis of every setup, hold "
             f"and pulse-width table, over every side state and history, to 0.5 ps and then again to {STUDY_PS:g} ps. "
             "An error is the table's interpolated value less that search. The rule (checks.stray) was chosen on these "
             "results, so they are not held out from it.", ""]
    for condition_name in condition_names:
        entries = json.loads((Path(build) / "study" / f"chords_{condition_name}.json").read_text())
        tables = {cell.name: store.read_json(Path(build) / "tables" / cell.name / f"{condition_name}.json")
                  for cell in cells if (Path(build) / "tables" / cell.name / f"{condition_name}.json").exists()}
        by_table, captured, middle, hits, shortfalls = {}, [], [], 0, []
        for entry in entries:
            by_table.setdefault((entry["cell"], entry["group"], entry["table"], entry["axis"]), []).append(entry)
        transients = sum(entry["transients"] for entry in entries)
        seconds = sum(entry["ngspice_seconds"] for entry in entries)
        lines += [f"## {condition_name}", "", f"{len(entries)} rows, {transients} transients, {seconds:.0f} ngspice core-s.",
                  "", "| cell | group | table | axis | row of the largest | errors along the last interval | rows chosen "
                  "(share) | their largest |", "|---|---|---|---|---|---|---|---|"]
        for (cell, key, table, axis), found in sorted(by_table.items()):
            group, = [group for group in constraint_groups(tables[cell]) if group["key"] == key]
            largest, along = {}, []
            for entry in found:
                errors = [point["written"] - point["direct"] for point in entry["points"]]
                index, values = lines_of(entry, group)
                share, size = checks.stray(index, values, len(index) - 2)
                peak = max(abs(error) for error in errors)
                largest[entry["row"]] = (peak, errors, share, size)
                along.append((entry["row"], values))
                if peak >= 0.75:
                    captured.append(abs(at_share(errors, share)) / peak)
                    middle.append(abs(at_share(errors, 0.5)) / peak)
            ranked = [row for _, row in checks.ranked_strays(index, sorted(along, key=lambda line: line[0] or 0),
                                                             len(index) - 2)][:checks.STRAY_ROWS]
            top = max(largest, key=lambda row: largest[row][0])
            if len(largest) > 1 and largest[top][0] >= 1.0:
                hits += top in ranked
                shortfalls.append((largest[top][0] - max(largest[row][0] for row in ranked), cell, key, table, axis))
            other = "" if top is None else group["indices"][1 - axis][top]
            lines.append(f"| {cell.split('_')[0]} | {key} | {table} | {'data' if axis == 0 else 'clock'} | "
                         f"{other if top is not None else '-'} | "
                         + " ".join(f"{error:+.2f}" for error in largest[top][1])
                         + " | " + ", ".join(f"{'-' if row is None else group['indices'][1 - axis][row]} "
                                             f"({largest[row][2]:.2f})" for row in ranked)
                         + f" | {max(largest[row][0] for row in ranked):.2f} |")
        captured.sort()
        middle.sort()
        worst = max(shortfalls) if shortfalls else None
        lines += ["", f"Over the {len(captured)} rows whose largest error is 0.75 ps or more, the rule's share finds "
                  f"{100 * captured[len(captured) // 2]:.0f} % of it at the median and {100 * captured[0]:.0f} % at "
                  f"least; the middle of the interval {100 * middle[len(middle) // 2]:.0f} % and {100 * middle[0]:.0f} %. "
                  f"Of the {len(shortfalls)} tables and axes whose largest error is 1 ps or more, the rows chosen hold "
                  f"that row in {hits}"
                  + ("." if worst is None else f", and fall short of it by at most {worst[0]:.2f} ps ({worst[1].split('_')[0]} "
                     f"{worst[2]} {worst[3]}, {'data' if worst[4] == 0 else 'clock'} axis)."), ""]
    return "\n".join(lines) + "\n"
