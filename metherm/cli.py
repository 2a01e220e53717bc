import argparse
import datetime
import multiprocessing
import os
import sys
import time
from pathlib import Path

from . import cells as cellmodel
from . import conditions, kit, stopping, store


def _characterise(job):
    from . import characterise

    name, condition_name, build, part = job
    try:
        cell, = cellmodel.load("cells.toml", [name])
        header = store.read_json(Path(build, "kit", "header.json"))
        started = time.time()
        tables = characterise.run(cell, conditions.parse(condition_name), header, build, part=part)
        return name, condition_name, part, None, tables, time.time() - started
    except OSError:  # a file-system error stops the whole run
        raise
    except Exception as error:  # every failure is reported and fails the run
        return name, condition_name, part, f"{type(error).__name__}: {error}", None, 0.0


def _state(job):
    from . import states

    name, condition_name, build, index = job
    try:
        cell, = cellmodel.load("cells.toml", [name])
        header = store.read_json(Path(build, "kit", "header.json"))
        return name, condition_name, index, states.one(cell, conditions.parse(condition_name), header, build, index), None
    except OSError:  # a file-system error stops the whole run
        raise
    except Exception as error:  # every failure is reported and fails the run
        return name, condition_name, index, None, f"{type(error).__name__}: {error}"


def _lead(job):
    from . import states

    name, condition_name, build, index, pin = job
    try:
        cell, = cellmodel.load("cells.toml", [name])
        header = store.read_json(Path(build, "kit", "header.json"))
        return job, states.lead_one(cell, conditions.parse(condition_name), header, build, index, pin), None
    except OSError:  # a file-system error stops the whole run
        raise
    except Exception as error:  # every failure is reported and fails the run
        return job, None, f"{type(error).__name__}: {error}"


def solve_states(jobs, workers):
    """({(cell, condition): [entry of each state in the evaluator's order]}, {(cell, condition): first failure}) for
    (cell, condition, build) jobs, one pool job a state: stored entries are read, the others solved side by side.
    The switched and moved starts follow in a second round, since each starts from another state's solution; they are
    joined to the entries with their transients and core-s (states.joined)."""
    from . import states

    cells = {name: cellmodel.load("cells.toml", [name])[0] for name, _, _ in jobs}
    state_jobs = [(name, condition, build, index) for name, condition, build in jobs
                  for index in range(len(cells[name].states()))]
    found, failed = {}, {}
    with multiprocessing.Pool(max(1, min(len(state_jobs), workers)), initializer=stopping.worker) as pool:
        for name, condition, index, entry, error in pool.imap_unordered(_state, state_jobs):
            if error:
                failed.setdefault((name, condition), error)
                print(f"FAILED state {index} of {name} at {condition}: {error}", flush=True)
                continue
            found.setdefault((name, condition), {})[index] = entry
        lead_jobs = [(name, condition, build, index, pin) for name, condition, build in jobs
                     if (name, condition) not in failed for index, pin in states.leads(cells[name])]
        for (name, condition, _, index, pin), entry, error in pool.imap_unordered(_lead, lead_jobs):
            if error:
                failed.setdefault((name, condition), error)
                print(f"FAILED {states.lead_name(pin).replace('_', ' ')} start of state {index} of {name} at "
                      f"{condition}: {error}", flush=True)
                continue
            found[(name, condition)][index] = states.joined(found[(name, condition)][index], entry)
    return {cell: [entries[index] for index in sorted(entries)] for cell, entries in found.items()
            if cell not in failed}, failed


def study_setup(names, condition_names, build, workers):
    """(cells, conditions) of a study, with the kit prepared and every stored state solved; (None, None) after
    printing each cell whose states failed."""
    build = Path(build)
    kit.prepare(build / "kit", names)
    cells = cellmodel.load("cells.toml", names)
    chosen = [conditions.parse(name) for name in condition_names]
    _, unsolved = solve_states([(cell.name, condition.name, str(build)) for condition in chosen for cell in cells],
                               workers)
    for (name, condition), error in unsolved.items():
        print(f"FAILED stored states of {name} at {condition}: {error}", flush=True)
    return (None, None) if unsolved else (cells, chosen)


def state_cost(entries):
    return (f"{len(entries)} states, {sum(entry['transients'] for entry in entries)} transients, "
            f"{sum(entry['operating_points'] for entry in entries)} operating points, "
            f"{sum(entry['ngspice_seconds'] for entry in entries):.1f} ngspice core-s")


def lead_cost(entries):
    return (f"{sum(entry.get('lead_transients', 0) for entry in entries)} transients, "
            f"{sum(entry.get('lead_seconds', 0.0) for entry in entries):.1f} ngspice core-s")


def weight(name):
    """A cell's share of the work: its states times its arcs, so that the longest sessions start first."""
    cell, = cellmodel.load("cells.toml", [name])
    return len(cell.states()) * len(cell.arcs)


def search_lines(tables):
    """Transients a point of each constraint and pulse-width table searched in this run, relaxed runs included."""
    lines = []
    for group in tables["timing"]:
        for table, spent in group.get("search", {}).items():
            if spent["points"]:
                lines.append(f"{group['key']} {table}: {spent['transients'] / spent['points']:.2f} transients a point "
                             f"({spent['transients']} over {spent['points']} points)")
    return lines


def cell_jobs(arguments):
    """(jobs, workers): a (cell, condition, build) job for each cell at each condition, with the kit prepared."""
    build = Path(arguments.build)
    names = arguments.cells or [cell.name for cell in cellmodel.load("cells.toml")]
    cellmodel.load("cells.toml", names)
    chosen = [conditions.parse(name) for name in arguments.conditions]
    kit.prepare(build / "kit", names)
    jobs = [(name, condition.name, str(build)) for condition in chosen for name in names]
    return jobs, max(1, min(len(jobs), arguments.jobs or len(os.sched_getaffinity(0))))


def characterise_command(arguments):
    from . import characterise

    jobs, _ = cell_jobs(arguments)
    workers = arguments.jobs or len(os.sched_getaffinity(0))
    solved, unsolved = solve_states(jobs, workers)
    for (name, condition), entries in solved.items():
        print(f"{name} at {condition} stored states: {state_cost(entries)}; switched and moved starts: {lead_cost(entries)}",
              flush=True)
    failed = [f"{name} at {condition}: stored states: {error}" for (name, condition), error in unsolved.items()]
    # Each cell splits into parts that run side by side; the base parts, with every energy, go first, and within each
    # kind the cells with the most work.
    parts = [(name, condition, build, part) for name, condition, build in jobs if (name, condition) in solved
             for part in characterise.parts_of(cellmodel.load("cells.toml", [name])[0])]
    parts.sort(key=lambda job: (job[3] != characterise.BASE, -weight(job[0])))
    found = {}
    with multiprocessing.Pool(max(1, min(len(parts), workers)), initializer=stopping.worker) as pool:
        for name, condition, part, error, tables, seconds in pool.imap_unordered(_characterise, parts):
            if error:
                failed.append(f"{name} at {condition}: {error}")
                print(f"FAILED {name} at {condition} ({part}): {error}", flush=True)
                continue
            found.setdefault((name, condition), {})[part] = tables
            print(f"{name} at {condition} {part}: {tables['transients']} transients, {tables['ngspice_seconds']} ngspice "
                  f"core-s, {seconds:.0f} s", flush=True)
    for name, condition, build in jobs:
        if any(entry.startswith(f"{name} at {condition}:") for entry in failed):
            continue
        cell, = cellmodel.load("cells.toml", [name])
        tables = characterise.assemble(cell, found[(name, condition)], build)
        print(f"{name} at {condition}: {tables['transients']} transients, {tables['retries']} retried, "
              f"{tables['ngspice_seconds']} ngspice core-s, peak {tables['peak_kilobytes'] // 1024} MB", flush=True)
        for line in search_lines(tables):
            print(f"  {line}", flush=True)
    if failed:
        print(f"{len(failed) - len(unsolved)} of {len(parts)} parts and {len(unsolved)} stages of stored states failed; the "
              f"Liberty of their cells is not written", file=sys.stderr)
        return 1
    return 0


def _probe(job):
    from . import probe
    from .bench import Bench

    name, condition_name, build = job
    try:
        cell, = cellmodel.load("cells.toml", [name])
        header = store.read_json(Path(build, "kit", "header.json"))
        condition = conditions.parse(condition_name)
        bench = Bench(cell, condition, header, Path(build, "kit"), Path(build, "probe", name, condition_name))
        bench.start()
        try:
            swings = probe.swings(bench)
            transients = bench.session.transients
        finally:
            bench.close()
        probe.refuse(bench, swings)
        return (f"{name} at {condition_name}: {cell.output} swing {100 * swings[1]:.2f} % of VDD with {cell.clock} high "
                f"and {100 * swings[0]:.2f} % with {cell.clock} low, as its description says ({transients} transients)"), 0
    except probe.ProbeError as error:
        return f"REFUSED {error}", 1
    except Exception as error:  # every failure is reported and fails the run
        return f"FAILED probe of {name} at {condition_name}: {type(error).__name__}: {error}", 2


def probe_command(arguments):
    jobs, workers = cell_jobs(arguments)
    status = 0
    with multiprocessing.Pool(workers, initializer=stopping.worker) as pool:
        for text, code in pool.imap_unordered(_probe, jobs):
            print(text, flush=True)
            status = max(status, code)
    return min(status, 1)


def idle_rows(entries):
    """Markdown rows of each state's idle operating point: the setting that stood (the held transient, or the tied or
    free operating point and its try), the output and storage nets in percent of VDD, the currents out of and back
    into the sources, and the leakage."""
    rows = []
    for entry in entries:
        nets = ", ".join(f"{net} {100 * share:.1f}" for net, share in entry["shares"].items())
        rows.append(f"| {entry['when']} | {entry['setting']} | {nets} | {entry['delivered_pA']:.4g} | "
                    f"{entry['returned_pA']:.4g} | {entry['leakage_pW']:.4g} |")
    return rows


def earlier_seconds(path):
    """({(cell, condition): ngspice core-s}, measurement code hash) from an earlier report of this command."""
    found, heading, code = {}, None, None
    for line in Path(path).read_text().split("\n"):
        if "measurement code hash " in line and code is None:
            code = line.split("measurement code hash ")[1].split(".")[0]
        elif line.startswith("### "):
            heading = tuple(line[4:].split(" at "))
        elif heading and "ngspice core-s" in line:
            try:
                found[heading] = float(line.split(", ")[-1].split()[0])
            except ValueError:
                raise store.StoreError(f"{path}: cannot read {line!r}") from None
            heading = None
    if not found or not code:
        raise store.StoreError(f"{path}: no measurement code hash, or no ngspice core-s of any cell")
    return found, code


def idle_command(arguments):
    from . import characterise

    jobs, _ = cell_jobs(arguments)
    workers = arguments.jobs or len(os.sched_getaffinity(0))
    before, code = earlier_seconds(arguments.before) if arguments.before else ({}, None)
    print(f"# Idle operating points\n\nWritten by `bin/metherm idle`. Run of {datetime.date.today().isoformat()}: "
          f"`bin/metherm idle --conditions {' '.join(arguments.conditions)}` with {workers} workers, measurement code "
          f"hash {characterise.method_hash()[:12]}.", flush=True)
    if before:
        print(f"The core-s before are those of an earlier report of this command, measurement code hash {code}.",
              flush=True)
    print(flush=True)
    solved, failed = solve_states(jobs, workers)
    for name, condition, _ in jobs:
        if (name, condition) in failed:
            print(f"FAILED idle operating points of {name} at {condition}: {failed[(name, condition)]}\n", flush=True)
            continue
        entries = solved[(name, condition)]
        earlier = f" (before: {before[(name, condition)]:.1f} ngspice core-s)" if (name, condition) in before else ""
        print(f"### {name} at {condition}\n\n{state_cost(entries)}{earlier}\n\n| state | setting | output and storage "
              f"nets, % of VDD | out of VDD, pA | back to 0 V, pA | leakage, pW |\n|---|---|---|---|---|---|", flush=True)
        print("\n".join(idle_rows(entries)) + "\n", flush=True)
    return 1 if failed else 0


def _check(job):
    from . import checks

    name, condition_names, build, every = job
    try:
        cell, = cellmodel.load("cells.toml", [name])
        header = store.read_json(Path(build, "kit", "header.json"))
        return name, None, [checks.check_cell(cell, conditions.parse(condition), header, build, every)
                            for condition in condition_names]
    except OSError:  # a file-system error stops the whole run
        raise
    except Exception as error:  # every failure is reported and fails the run
        return name, f"{type(error).__name__}: {error}", None


def check_command(arguments):
    from . import checks, pending

    build = Path(arguments.build)
    names = arguments.cells or [cell.name for cell in cellmodel.load("cells.toml")]
    chosen = [conditions.parse(name).name for name in arguments.conditions]
    # The conditions of one cell run in one job, because a table that misses grows the cell's one grid.
    jobs = sorted(((name, chosen, str(build), arguments.every) for name in names), key=lambda job: -weight(job[0]))
    workers = max(1, min(len(jobs), arguments.jobs or len(os.sched_getaffinity(0))))
    listed = pending.left_out(pending.read(arguments.pending))
    status, results = 0, []
    with multiprocessing.Pool(workers, initializer=stopping.worker) as pool:
        for name, error, found in pool.imap_unordered(_check, jobs):
            if error:
                print(f"FAILED checks of {name}: {error}", flush=True)
                status = 1
                continue
            for result in found:
                results.append(result)
                spent = result["transients"]
                print(f"{name} at {result['condition']}: {result['verdict']} after {result['rounds']} rounds; "
                      f"transients unseen {spent['unseen']}, margin {spent['margin']}, second {spent['second']}, "
                      f"grown {spent['grown']}; {result['ngspice_seconds']} ngspice core-s", flush=True)
                for check, figures in result["summary"].items():
                    print(f"  {check}: {figures['misses']} of {figures['points']} miss; worst {figures['worst']}")
                for problem in pending.listing_problems(result, listed, arguments.pending):
                    print(f"  {problem}", flush=True)
                    status = 1
    for condition in chosen:
        report = build / "checks" / condition / "report.md"
        report.parent.mkdir(parents=True, exist_ok=True)
        run = (f"run of {datetime.date.today().isoformat()} with {workers} workers, code hash {checks.checks_hash()[:12]} "
               f"of the measurement and check code")
        store.write_text(report, checks.report([result for result in results if result["condition"] == condition], condition, run))
        print(f"{report}")
    return status


def pending_command(arguments):
    from . import pending

    try:
        rows = pending.read(arguments.file)
    except pending.PendingError as error:
        print(f"metherm: {error}", file=sys.stderr)
        return 1
    print(Path(arguments.file).read_text(), end="")
    flagged = pending.accuracy_rows(rows)
    for key in flagged:
        print(f"{arguments.file}: {key} is an accuracy check, which may never stand on the pending list", file=sys.stderr)
    return 1 if flagged else 0


def liberty_command(arguments):
    from . import checks, liberty

    build = Path(arguments.build)
    header = store.read_json(build / "kit" / "header.json")
    written = 0
    for condition_name in arguments.conditions:
        condition = conditions.parse(condition_name)
        for cell in cellmodel.load("cells.toml", arguments.cells or None):
            # A file of an earlier run goes first, so that a cell left out now is absent from the merge.
            out = build / "lib" / condition.name / f"{cell.name}.lib"
            out.unlink(missing_ok=True)
            if not (build / "tables" / cell.name / f"{condition.name}.json").exists():
                print(f"no tables for {cell.name} at {condition.name}: run metherm characterise first", file=sys.stderr)
                return 1
            try:
                if not checks.passed(build, condition.name, cell.name):
                    print(f"{cell.name} at {condition.name} missed its checks and is left out")
                    continue
            except checks.CheckError as error:
                print(f"metherm: {error}", file=sys.stderr)
                return 1
            out.parent.mkdir(parents=True, exist_ok=True)
            store.write_text(out, liberty.write_cell(build, header, condition, cell))
            print(f"{out}: {out.stat().st_size} bytes")
            written += 1
    return 0 if written else 1


def merge_command(arguments):
    """Merge the per-cell files of the named cells (default every cell of cells.toml); a cell without one, left out by
    its checks, is named and not merged."""
    from . import liberty

    build = Path(arguments.build)
    names = [cell.name for cell in cellmodel.load("cells.toml", arguments.cells or None)]
    for condition_name in arguments.conditions:
        condition = conditions.parse(condition_name)
        folder = build / "lib" / condition.name
        out = folder / f"metherm_{condition.name}.lib"
        out.unlink(missing_ok=True)
        parts = [folder / f"{name}.lib" for name in sorted(names)]
        absent = [path.stem for path in parts if not path.exists()]
        parts = [path for path in parts if path.exists()]
        if absent:
            print(f"{folder}: no Liberty of {', '.join(absent)}, which is not merged")
        if not parts:
            print(f"{folder}: no per-cell Liberty to merge", file=sys.stderr)
            return 1
        store.write_text(out, liberty.merge([path.read_text() for path in parts], f"metherm_{condition.name}"))
        print(f"{out}: {len(parts)} cells, {out.stat().st_size} bytes")
    return 0


def compare_command(arguments):
    from . import compare

    try:
        rows = compare.moved(Path(arguments.before).read_text(), Path(arguments.after).read_text(),
                             (arguments.before, arguments.after), arguments.common)
    except compare.CompareError as error:
        print(f"metherm: {error}", file=sys.stderr)
        return 2
    if arguments.over is not None:
        rows = [row for row in rows if abs(row[4] - row[3]) > arguments.over]
    over = "" if arguments.over is None else f" by more than {arguments.over:g}"
    shared = " at the positions that both hold" if arguments.common else ""
    print(f"{len(rows)} entries of {arguments.after} differ from {arguments.before}{over}{shared}\n")
    print("\n".join(compare.table(rows)))
    return 0


def kit_command(arguments):
    names = arguments.cells or [cell.name for cell in cellmodel.load("cells.toml")]
    kit.check_kit(arguments.kit)
    kit.prepare(Path(arguments.build) / "kit", names)
    print(f"{arguments.build}/kit: {len(names)} cells and header.json")
    return 0


def tally_command(arguments):
    from . import histories

    build = Path(arguments.build)
    for condition in arguments.conditions:
        found = []
        for cell in cellmodel.load("cells.toml", arguments.cells or None):
            path = build / "tables" / cell.name / f"{condition}.json"
            if not path.exists():
                print(f"metherm: no tables at {path}", file=sys.stderr)
                return 1
            found.append(store.read_json(path))
        print(f"### {condition}\n")
        print("\n".join(histories.tally(found)) + "\n")
    return 0


def histories_command(arguments):
    from . import histories

    names = arguments.cells or ["SDFHx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R"]
    workers = arguments.jobs or len(os.sched_getaffinity(0))
    return histories.run(names, arguments.conditions, arguments.build, workers, arguments.report, arguments.starts)


def chords_command(arguments):
    from . import chords

    names = arguments.cells or [cell.name for cell in cellmodel.load("cells.toml")]
    status = chords.run(names, arguments.conditions, arguments.build, arguments.jobs or len(os.sched_getaffinity(0)))
    if status == 0 and arguments.report:
        cells = cellmodel.load("cells.toml")
        header = store.read_json(Path(arguments.build) / "kit" / "header.json")
        runs = ("Each run of the command searches the rows that build/study/chords does not hold yet for the tables now "
                "built, and stores each as it is done; the report covers the tables of the build it was made in.")
        conditions_reported = arguments.report_conditions or arguments.conditions
        store.write_text(Path(arguments.report), chords.report(arguments.build, conditions_reported, cells, header, runs))
        print(arguments.report)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="metherm", description="Liberty for ASAP7 sequential cells at any supply and temperature")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    pending_parser = commands.add_parser("pending", help="print the pending list; fail if it holds an accuracy check")
    pending_parser.set_defaults(function=pending_command)
    pending_parser.add_argument("file", nargs="?", default="signoff/pending")
    compare_parser = commands.add_parser("compare", help="list every number of a Liberty file that differs from another")
    compare_parser.set_defaults(function=compare_command)
    compare_parser.add_argument("before")
    compare_parser.add_argument("after")
    compare_parser.add_argument("--common", action="store_true", help="only the entries that both files hold")
    compare_parser.add_argument("--over", type=float, help="only entries that moved by more than this, in the library's units")
    for name, function in (("kit", kit_command), ("probe", probe_command), ("idle", idle_command),
                           ("characterise", characterise_command), ("histories", histories_command), ("tally", tally_command),
                           ("chords", chords_command),
                           ("check", check_command),
                           ("liberty", liberty_command), ("merge", merge_command)):
        command = commands.add_parser(name)
        command.set_defaults(function=function)
        command.add_argument("--cells", nargs="*")
        if name != "kit":
            command.add_argument("--conditions", nargs="+", required=True)
        else:
            command.add_argument("--kit", default="asap7")
        if name in ("probe", "idle", "characterise", "check", "histories", "chords"):
            command.add_argument("--jobs", type=int, default=0)
        if name == "idle":
            command.add_argument("--before", help="an earlier report of this command, whose core-s are shown beside")
        if name == "histories":
            command.add_argument("--report", default="reports/history_study.md")
            command.add_argument("--starts", nargs="+", help="only these starts, as the report names them")
        if name == "chords":
            command.add_argument("--report", help="write the study's report here")
            command.add_argument("--report-conditions", nargs="+", help="the conditions that the report covers")
        if name == "check":
            command.add_argument("--every", action="store_true", help="every interval in both axes (release run)")
            command.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except stopping.Interrupted as interrupted:
        # The pools have ended on the way here, and each ngspice session with its worker.
        print(f"metherm: stopped by {interrupted}; every session it started has ended, and nothing unfinished is cached",
              file=sys.stderr, flush=True)
        stopping.pass_on(interrupted)
        return 128 + interrupted.signal_number
    except (cellmodel.CellError, conditions.ConditionError, kit.KitError, store.StoreError) as error:
        print(f"metherm: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"metherm: {error.filename}: {error.strerror}" if error.filename else f"metherm: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
