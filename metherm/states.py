import hashlib
import json
import math
import re
import sys
from pathlib import Path

from . import kit, rules, store
from .bench import ACCURACY, FAST_PS, ROOT, Bench, MeasurementError
from .ngspice import SimulationError, measures
from .stimulus import PS

# The held transient: from the priming's node file, with the inputs at the state's levels and ngspice's step free to
# grow, so that its end is the DC point of the state. It must be long, because DHLx1 at tt 0.55 V -40 C still leaks
# 10.7 pW after 1 us against 9.64 pW at DC. At ss 0.50 V -40 C it took 0.2 to 8.5 core-s a state of DFFHQNx1 and
# SDFHx1, where the operating points below took up to 119 with the settings that failed first.
HOLD_S = 1e-3
# Operating points, where the held transient's end does not hold the state: ngspice's options on each try. Operating
# points take the Sparse solver (decks/idle.sp), because with KLU, which the transients take, a state of every cell at
# ss 0.70 V -40 C stopped on a singular matrix whatever the seeds and limits. At -40 C the default limit of 100
# iterations is not enough even from seeds (DHLx1 at tt 0.55 V), and Newton through BSIM-CMG can stall short of the
# default node tolerance of 1 uV. Whether it converges also turns on which nodes are seeded, so each setting is tried
# with every node seeded and with the nodes that a source fixes left out. SDFHx1 with CLK, D and SI high and QN high at
# tt 0.70 V -40 C converged only at reltol 1e-2. The closure of the supply currents (CLOSURE) holds the looser
# tolerances to account.
IDLE_TRIES = tuple((options, bare) for options in ("reltol=1e-3 itl1=2000", "reltol=1e-3 itl1=2000 vntol=1e-5 abstol=1e-9",
                                                   "reltol=1e-3 itl1=2000 vntol=1e-4 abstol=1e-9",
                                                   "reltol=1e-2 itl1=2000",
                                                   "reltol=1e-3 itl1=20000 gminsteps=100 srcsteps=100 vntol=1e-4 abstol=1e-9")
                   for bare in (False, True))  # (options, whether the seeds leave out the nodes that sources fix)
HOLDER = 10e3  # ohm from each storage net to its rail in the first operating point of a held state
# Leakage is VDD times the current back into the sources at 0 V. The current out of those at VDD must agree with it
# within this share. It is the noisier of the two: for DLLx1 at ss 0.50 V -40 C it took three values from 11.91 to
# 12.82 pA as the resistor floor went from 1 ohm to 10 kohm, while the current back moved by under 0.1 %.
CLOSURE = 0.10
# Constraint and pulse-width trials start from a stored state instead of from power-up: every node at the end of a
# switching into the state from the idle solution of the nearest state with the other stored value (switched, a cell
# that has just switched after sitting in the other value), at the idle operating point (idle, one that has sat in
# the state behind a gated clock), or at the end of a move of one input that the arc leaves free into its level, from
# the idle solution of the state with that input at the other level (moved, a scan flop whose SI has just followed
# the scan chain). ngspice holds the nodes at those voltages for its initial operating point and then lets them go.
# With uic instead, DHLx1's D-Q at tt 0.55 V -40 C came out 2.2 ps slower than the transient that the priming
# continues, because the nodes inside the transistor models start at 0 V; held, it agreed within 0.002 ps.
# The end of the priming from power-up (ramped) was the first history; nodes that the priming does not drive start
# near 0 V there, a state no running design presents, and decks written apart from the bench found SDFHx1's setup of
# a rising SE 2 to 3 ps above the tables searched from it (the study of the histories, reports/history_study.md).
# The moved history exists only where a side state has a free input (constraints.histories_of).
HISTORIES = ("switched", "idle", "moved")  # a table is searched in the first and replayed in the others
START_PS = 20.0  # from the stored state to the first edge of a trial
# From the last edge of a switching to the start of a trial, at tt and 0.70 V: 0 is the priming's own spacing. The
# study of the histories found the constraints falling as the dwell grows (SDFHx1's hold of a falling D at 320/320 ps
# and tt 0.55 V -40 C: 23.92 ps at 0, 22.64 ps at 0.2 ns, 16.34 ps at 10 ns), and power-up leading the switched
# start at 0.2 ns by up to 1.21 ps only because its dwell was shorter.
DWELL_NS = 0.0
# Step limit of the switching at tt and 0.70 V, scaled by the pace. Its end is the start of every trial in the switched
# history, and nodes between transistors are still moving there: n_m11_d of SDFHx1 60 ps after a falling CLK ended at
# 0.44049 V with steps of 0.5 ps and at 0.44131 V with 2 ps, and the fine accuracy's limit of a fiftieth of the window
# (3.4 ps) left it 1.3 mV off a plain deck written out in tests/test_switched.py.
SWITCH_STEP_PS = 0.5


# Files whose text decides a stored state's solution; the rest of the method does not enter its key.
STATE_FILES = ["metherm/states.py", "metherm/bench.py", "metherm/stimulus.py", "metherm/ngspice.py", "metherm/logic.py",
               "metherm/cells.py", "decks/cell.sp", "decks/_stimulus.ctl", "decks/prime.ctl", "decks/start.sp",
               "decks/held.ctl", "decks/idle.sp", "decks/idle.ctl"]
DESCRIPTION = ("name", "kind", "inputs", "output", "function", "variables", "group", "storage", "ports")  # of the cell
ENTRY = ("cell", "condition", "when", "key", "setting", "kind", "attempt", "shares", "leakage_pW", "delivered_pA",
         "returned_pA", "prime", "solution", "transients", "operating_points", "ngspice_seconds")
LEAD_ENTRY = ("cell", "condition", "when", "key", "history", "pin", "origin", "events", "dwell_ns", "nodes",
              "transients", "ngspice_seconds")


def state_name(bench, state):
    return "_".join(word.strip().replace("!", "n") for word in bench.when(state, None).split("&"))


# STORED STATES

def state_key(bench, state):
    """SHA-256 of what decides the solution of state: the kit files, the session deck (condition included), the header,
    the cell's description without its arcs, the state and the solving code and decks."""
    digest = hashlib.sha256()
    for path in (kit.path(kit.MODELS[bench.condition.process]), kit.path(kit.OSDI), bench.netlist, bench.dc_netlist):
        digest.update(hashlib.sha256(Path(path).read_bytes()).digest())
    description = {field: getattr(bench.cell, field) for field in DESCRIPTION}
    digest.update(json.dumps([bench.deck_text, bench.header, description, bench.when(state, None)], sort_keys=True,
                             default=str).encode())
    for name in STATE_FILES:
        digest.update(name.encode() + b"\0" + (ROOT / name).read_bytes())
    return digest.hexdigest()


def entry_path(build, bench, state, key):
    return Path(build) / "states" / bench.cell.name / bench.condition.name / f"{state_name(bench, state)}.{key[:16]}.json"


def read_entry(path, bench, state, key, fields=ENTRY, nodes=("prime", "solution"), again="the state is solved again"):
    """The stored entry of state at path with fields, whose node texts nodes must parse, or None where there is none
    or it is empty or garbled (named on stderr, and then again). An entry of another cell, condition, state or key
    is refused."""
    if not path.exists():
        return None
    try:
        entry = store.read_checked(path, fields)
        for name in nodes:
            parse_nodes(entry[name], f"{path} ({name})")
    except (store.StoreError, ValueError) as error:
        print(f"metherm: {error}; not trusted, {again}", file=sys.stderr, flush=True)
        return None
    found = (entry["cell"], entry["condition"], entry["when"], entry["key"])
    if found != (bench.cell.name, bench.condition.name, bench.when(state, None), key):
        raise MeasurementError(f"{path}: the entry is of {found[0]} at {found[1]} in {found[2]} (key {found[3][:16]}), "
                               f"not of {bench.when(state, None)}; refused, remove it and {again}")
    return entry


def one(cell, condition, header, build, index):
    """Entry of the cell's state number index at condition: read from build/states, or solved in a session of its own
    and stored there."""
    build = Path(build)
    state = cell.states()[index]
    folder = build / "runs" / cell.name / condition.name / "states"
    bench = Bench(cell, condition, header, build / "kit", folder)
    bench.run_folder = folder / state_name(bench, state)
    key = state_key(bench, state)
    path = entry_path(build, bench, state, key)
    entry = read_entry(path, bench, state, key)
    if entry is not None:
        return entry
    bench.start()
    try:
        entry = solve(bench, state)
    except SimulationError as error:
        raise MeasurementError(f"{cell.name} at {condition.name}: {error}") from None
    finally:
        bench.close()
    entry.update(cell=cell.name, condition=condition.name, key=key)
    path.parent.mkdir(parents=True, exist_ok=True)
    store.write_checked(path, entry)
    return entry


def lead_in(cell, state, pin=None):
    """(origin state, events [(pin, level)]) of the start of state in the switched history (pin None) or in the
    moved history of pin."""
    if pin is None:
        return cell.switching(state)
    return cell.moving(state, pin)


def lead_key(bench, state, origin_entry, events, pin=None):
    """SHA-256 of what decides the switched (pin None) or moved start of state: the key of the origin's entry (the
    kit, condition, the solving code and decks), the state, the history, the events, the dwell and the transient
    settings."""
    digest = hashlib.sha256()
    digest.update(json.dumps([origin_entry["key"], bench.when(state, None), events, DWELL_NS, START_PS, FAST_PS,
                              SWITCH_STEP_PS, ACCURACY["coarse"], ACCURACY["fine"], *([] if pin is None else [pin])])
                  .encode())
    for name in STATE_FILES:
        digest.update(name.encode() + b"\0" + (ROOT / name).read_bytes())
    return digest.hexdigest()


def lead_name(pin):
    return "switched" if pin is None else f"moved_{pin}"


def lead_one(cell, condition, header, build, index, pin=None):
    """Entry of the switched start (pin None) or the moved start of pin of the cell's state number index at
    condition: read from build/states, or run in a session of its own from the origin's stored entry and stored
    there."""
    build = Path(build)
    state = cell.states()[index]
    origin, events = lead_in(cell, state, pin)
    origin_entry = one(cell, condition, header, build, cell.states().index(origin))
    folder = build / "runs" / cell.name / condition.name / "states"
    bench = Bench(cell, condition, header, build / "kit", folder)
    bench.run_folder = folder / f"{state_name(bench, state)}_{lead_name(pin)}"
    key = lead_key(bench, state, origin_entry, [list(event) for event in events], pin)
    path = build / "states" / cell.name / condition.name / f"{state_name(bench, state)}.{lead_name(pin)}.{key[:16]}.json"
    entry = read_entry(path, bench, state, key, LEAD_ENTRY, ("nodes",), "its start is run again")
    if entry is not None:
        return entry
    bench.stored = {origin_entry["when"]: origin_entry}
    bench.start()
    try:
        nodes = bench.run_folder / f"{state_name(bench, state)}.{lead_name(pin)}"
        lead(bench, state, origin, events, nodes)
        entry = {"cell": cell.name, "condition": condition.name, "when": bench.when(state, None), "key": key,
                 "history": "switched" if pin is None else "moved", "pin": pin, "origin": origin_entry["when"],
                 "events": [list(event) for event in events], "dwell_ns": DWELL_NS, "nodes": nodes.read_text(),
                 "transients": bench.session.transients, "ngspice_seconds": round(bench.session.cpu_seconds(), 2)}
    except SimulationError as error:
        raise MeasurementError(f"{cell.name} at {condition.name}: {error}") from None
    finally:
        bench.close()
    path.parent.mkdir(parents=True, exist_ok=True)
    store.write_checked(path, entry)
    return entry


def leads(cell):
    """(state number, pin) of every start that the stage runs after the idle solutions: the switched start of each
    state (pin None), and the moved start of each free input that an arc needs (cells.Cell.moves)."""
    found = [(index, None) for index in range(len(cell.states()))]
    return found + [(cell.states().index(state), pin) for state, pin in cell.moves()]


def stage(cell, condition, header, build):
    """{when: entry} of every state of the cell at condition, each with its switched start (switched, switched_key)
    and its moved starts by pin (moved, moved_keys), solving and running those not stored yet one after another."""
    entries = {entry["when"]: entry for entry in (one(cell, condition, header, build, index)
                                                  for index in range(len(cell.states())))}
    for index, pin in leads(cell):
        found = lead_one(cell, condition, header, build, index, pin)
        entries[found["when"]] = joined(entries[found["when"]], found)
    return entries


def joined(entry, found):
    """entry of a state with the start found (a lead_one entry) added to it, and its cost."""
    if found["pin"] is None:
        added = {"switched": found["nodes"], "switched_key": found["key"]}
    else:
        added = {"moved": {**entry.get("moved", {}), found["pin"]: found["nodes"]},
                 "moved_keys": {**entry.get("moved_keys", {}), found["pin"]: found["key"]}}
    return {**entry, **added, "lead_transients": entry.get("lead_transients", 0) + found["transients"],
            "lead_seconds": round(entry.get("lead_seconds", 0.0) + found["ngspice_seconds"], 2)}


def cost(entries):
    """Transients, operating points and ngspice core-s that the entries and their switched and moved starts took when
    they were solved and run."""
    values = entries.values()
    return {"states": len(entries),
            "transients": sum(entry["transients"] + entry.get("lead_transients", 0) for entry in values),
            "operating_points": sum(entry["operating_points"] for entry in values),
            "ngspice_seconds": round(sum(entry["ngspice_seconds"] + entry.get("lead_seconds", 0.0)
                                         for entry in values), 2)}


def stored(bench, state):
    """The stored entry of state where the bench reads the stage, else None."""
    if bench.stored is None:
        return None
    when = bench.when(state, None)
    if when not in bench.stored:
        bench.fail(f"{when} was not solved by the stage of stored states")
    return bench.stored[when]


# ONE STATE

def primed(bench, state):
    """Node file of every node at the end of the priming transient that stores state, run once per state."""
    when = bench.when(state, None)
    if when not in bench.primes:
        path = bench.run_folder / f"{state_name(bench, state)}.prime"
        entry = stored(bench, state)
        if entry:
            store.write_text(path, entry["prime"])
        else:
            levels, edges, ready = bench.reach(state)
            bench.trial("prime.ctl", "p", levels, edges, bench.smallest_load, ready - bench.settle(), ready,
                        accuracy="coarse", nodes=path.name)
        bench.primes[when] = path
    return bench.primes[when]


def dwell(bench):
    """Time (s) from the last edge of a switching or move to its end, scaled by the condition's pace."""
    return (DWELL_NS if bench.dwell_ns is None else bench.dwell_ns) * 1e-9 * bench.pace


def led(bench, state, pin=None):
    """Node file of every node at the end of the dwell after the cell was switched into state from the idle solution
    of the nearest state that it holds with the other stored value (pin None, cells.Cell.switching), or after pin
    moved into its level from the idle solution of the state with it at the other (cells.Cell.moving); run once."""
    when = bench.when(state, None)
    if (when, pin) not in bench.leads:
        path = bench.run_folder / f"{state_name(bench, state)}.{lead_name(pin)}"
        entry = stored(bench, state)
        if entry and bench.dwell_ns is None:
            text = entry.get("switched") if pin is None else entry.get("moved", {}).get(pin)
            if text is None:
                bench.fail(f"{when} has no {lead_name(pin).replace('_', ' of ')} start in the stage of stored states")
            store.write_text(path, text)
        else:
            lead(bench, state, *lead_in(bench.cell, state, pin), path)
        bench.leads[(when, pin)] = path
    return bench.leads[(when, pin)]


def lead(bench, state, origin, events, path):
    """Run the events into state from the idle solution of origin, with the inputs at origin's levels, writing every
    node at the end of the dwell to path; fails where the output or a storage net is not within 10 % of VDD of the
    rail that state needs there."""
    cell = bench.cell
    load = bench.smallest_load
    start = history_start(bench, origin, "idle")
    outputs = [cell.machine.output(each) for each in trace(cell, origin, events)]
    edges, ready = bench.spaced(events, outputs, START_PS * PS * bench.pace, load)
    # A dwell of 0 is the priming's own spacing after its last edge, as from power-up: 60 ps at tt and 0.70 V, and
    # the output's settling where that edge moved it. Any other runs from the end of the last edge's ramp.
    last = edges[-1].at + FAST_PS * PS
    stop = ready if dwell(bench) == 0 else last + dwell(bench)
    if stop - last < bench.settle(load) and dwell(bench):
        bench.fail(f"a dwell of {dwell(bench) / 1e-9:.3g} ns is shorter than the output takes to settle")
    path.unlink(missing_ok=True)
    bench.trial("prime.ctl", "s", {pin: origin[pin] for pin in cell.inputs}, edges, load, stop - bench.settle(load),
                stop, accuracy="fine", limit=SWITCH_STEP_PS * PS * bench.pace, start=start, nodes=path.name)
    try:
        nodes = read_nodes(path)
    except ValueError as error:
        bench.fail(f"the start of {bench.when(state, None)} by {events}: {error}")
    expected = {cell.output: state["out"], **cell.storage_levels(state)}
    shares = {net: nodes.get(net.lower() if net == cell.output else f"xdut.{net.lower()}", math.nan) / bench.vdd
              for net in expected}
    problems = state_problems(shares, expected)
    if problems:
        bench.fail(f"the start from {bench.when(origin, None)} by {events} leaves {bench.when(state, None)}: "
                   f"{'; '.join(problems)} (node file {path})")


def trace(cell, state, events):
    """The evaluator's states from the held state {pin: level, 'out': level} through events."""
    found = [cell.held(state)]
    for pin, level in events:
        found.append(cell.machine.step(found[-1], pin, level))
    return found


def history_start(bench, state, history, pin=None):
    """Name of the deck, in the run folder, of a circuit that starts in state with every node held for its initial
    operating point at the end of the dwell after a switching into it (switched) or after pin moved into its level
    (moved), at its idle operating point (idle) or at the end of the priming from power-up (ramped, the start before
    the switched one, kept for the study of the histories)."""
    when = bench.when(state, None)
    if (history == "moved") != (pin is not None):
        raise ValueError(f"the {history} history takes {'a' if history == 'moved' else 'no'} moved pin, not {pin!r}")
    if (when, history, pin) not in bench.starts:
        if history == "ramped":
            nodes = primed(bench, state)
        elif history in ("switched", "moved"):
            nodes = led(bench, state, pin)
        elif history == "idle":
            if when not in bench.solutions:
                idle(bench, state)
            nodes = bench.solutions[when]
        else:
            raise ValueError(f"no history {history!r}")
        deck = bench.run_folder / f"{state_name(bench, state)}_{history}{'' if pin is None else '_' + pin}.sp"
        render_start(bench, state, history, deck, nodes.name, bench.netlist, ACCURACY["fine"][0])
        bench.starts[(when, history, pin)] = deck.name
    return bench.starts[(when, history, pin)]


def render_start(bench, state, history, deck, nodes, netlist, truncation):
    deck.write_text(bench.templates.get_template("start.sp").render(
        cell=bench.cell.name, condition=bench.condition.name, history=history, state=bench.when(state, None),
        models=kit.path(kit.MODELS[bench.condition.process]), netlist=netlist, nodes=nodes,
        temp=bench.condition.temp, trtol=truncation, abstol=ACCURACY["fine"][1], vdd=bench.vdd,
        inputs={pin: f"{state[pin] * bench.vdd:.6g}" for pin in bench.cell.inputs}, ports=bench.ports,
        output=bench.cell.output))


def idle(bench, state, seeds=None):
    """Leakage (pW) of state at its idle operating point, which is kept in bench.idle_points. The stored entry serves
    where the bench reads the stage; otherwise, or with seeds (a node file in place of the priming), it is solved."""
    when = bench.when(state, None)
    entry = stored(bench, state) if seeds is None else None
    if entry is None:
        entry = solve(bench, state, seeds)
    path = bench.run_folder / f"idle_{state_name(bench, state)}.op"
    store.write_text(path, entry["solution"])
    bench.solutions[when] = path
    bench.idle_points[when] = parse_nodes(entry["solution"], path)
    bench.operating_points.append({name: entry[name] for name in ("when", "setting", "kind", "attempt", "delivered_pA",
                                                                  "returned_pA", "shares")})
    return entry["leakage_pW"]


def solve(bench, state, seeds=None):
    """Entry of state without its cell, condition and key: the priming's and the solution's node text, the leakage and
    how it was reached, and the transients, operating points and ngspice core-s spent.

    A held transient (HOLD_S) starts from the priming's node file (or seeds) with the inputs at the state's levels,
    and its end stands where the output and the storage nets are within 10 % of VDD of the evaluator's rails and the
    supply currents close. Otherwise a first operating point, seeded from the same file, ties the output and the
    storage nets to those rails through HOLDER ohm each, and its holders may carry no more than the leakage itself,
    because a state that the cell does not hold makes them fight its drivers with microamperes. A second operating
    point, seeded with the first's solution and taken with the options that the first converged with, ties nothing,
    and it stands where it holds the state. Where it does not, the tied one stands: Newton's steps through BSIM-CMG at
    -40 C jumped to the other state from every seed tried (DFFHQNx1 with CLK high, D low and QN high at tt 0.70 V),
    while a transient held QN at 0.70 V for 1 ms.
    """
    when = bench.when(state, None)
    transients, runs, seconds = bench.session.transients, bench.idle_runs, bench.session.cpu_seconds()
    prime = primed(bench, state)
    seeds = prime if seeds is None else Path(seeds)
    try:
        read_nodes(seeds)
    except ValueError as error:
        bench.fail(f"the operating point of {when}: {error}")
    expected = {bench.cell.output: state["out"], **bench.cell.storage_levels(state)}
    failures = []
    found = hold(bench, state, seeds, expected, failures) or ladder(bench, state, seeds, expected, failures)
    if found is None:
        bench.fail(f"the operating point of {when} does not hold its state with the held transient or any of "
                   f"{len(IDLE_TRIES)} settings; held: {failures[0]}; with the first: {failures[1]}; with the last "
                   f"({IDLE_TRIES[-1][0]}): {failures[-1]}; seeds {seeds}")
    kind, attempt, shares, (value, delivered, returned), solution = found
    return {"when": when, "setting": "held" if kind == "held" else f"{kind}, {attempt}", "kind": kind,
            "attempt": attempt, "shares": shares, "leakage_pW": value, "delivered_pA": delivered / 1e-12,
            "returned_pA": returned / 1e-12, "prime": prime.read_text(), "solution": solution.read_text(),
            "transients": bench.session.transients - transients, "operating_points": bench.idle_runs - runs,
            "ngspice_seconds": round(bench.session.cpu_seconds() - seconds, 2)}


def hold(bench, state, seeds, expected, failures):
    """(kind, attempt, shares, leakage, node file) at the end of the held transient, or None with the reason added to
    failures. An end outside the state is deleted, never kept."""
    name = f"held_{state_name(bench, state)}"
    deck = bench.run_folder / f"{name}.sp"
    # The operating points' netlist: through the kit's resistors of a few milliohm, the supply current came out 10 %
    # high at the end (DHLx1 at tt 0.70 V 25 C), while the current back to the sources agreed.
    render_start(bench, state, "held", deck, str(seeds.resolve()), bench.dc_netlist, ACCURACY["coarse"][0])
    levels = {"vvdd": 1, "vvss": 0, **{f"v{pin.lower()}": state[pin] for pin in bench.cell.inputs}}
    nets = [bench.cell.output, *bench.cell.storage]
    currents = {source: f"i({source})" for source in levels}
    voltages = {f"net{number}": f"v({net.lower() if net == bench.cell.output else 'xdut.' + net.lower()})"
                for number, net in enumerate(nets)}
    solution = bench.run_folder / f"{name}.nodes"
    solution.unlink(missing_ok=True)
    # Currents are averaged over the second half of the hold, where nothing moves any more. At one time point the
    # supply's current scatters in steps of ngspice's rounding, by about 0.7 pA in 13 pA for SDFHx1 at ss 0.50 V
    # -40 C, which took the closure past its bound; the current back into the sources at 0 V scatters by under 0.1 pA.
    text = bench.templates.get_template("held.ctl").render(
        deck=deck.name, step=f"{HOLD_S / 1e4:.4g}", stop=f"{HOLD_S:.4g}", max_step=f"{HOLD_S / 10:.4g}",
        settled=f"{HOLD_S / 2:.4g}", currents=currents, nets=voltages, tag="h", solution=solution.name)
    try:
        output = bench.session.send([line for line in text.split("\n") if line.strip()])
        found = measures(output, [f"h_{key}" for key in (*currents, *voltages)])
        leakage = idle_leakage({source: found[f"h_{source}"] for source in levels}, levels, bench.vdd)
    except (SimulationError, ValueError) as error:
        failures.append(f"{error}; deck {deck}")
        solution.unlink(missing_ok=True)
        return None
    shares = {net: found[f"h_net{number}"] / bench.vdd for number, net in enumerate(nets)}
    problems = state_problems(shares, expected)
    if problems:
        failures.append(f"it leaves the state ({'; '.join(problems)}); deck {deck}")
        solution.unlink(missing_ok=True)
        return None
    return "held", 0, shares, leakage, solution


def ladder(bench, state, seeds, expected, failures):
    """(kind, attempt, shares, leakage, node file) of the tied and then the free operating point, or None with each
    setting's failure added to failures."""
    when = bench.when(state, None)
    name = "idle_" + state_name(bench, state)
    found = {}
    for kind, start, tied in (("tied", seeds, expected), ("free", None, None)):
        # The free point is tried with the options that the tied one converged with, seeded both ways.
        tries = list(enumerate(IDLE_TRIES, 1)) if kind == "tied" else \
            [(number, setting) for number, setting in enumerate(IDLE_TRIES, 1) if setting[0] == found["tied"][5]]
        for attempt, (options, bare) in tries:
            try:
                currents, levels, volts, solution = operating_point(bench, f"{name}_{kind}", state,
                                                                    start or found["tied"][4], options, bare, tied)
            except ValueError as error:
                bench.fail(f"the {kind} operating point of {when}: {error}")
            except SimulationError as error:
                failures.append(str(error))
                continue
            try:
                leakage = idle_leakage({key: value for key, value in currents.items() if key in levels}, levels, bench.vdd)
            except ValueError as error:
                failures.append(f"{error}; deck {bench.run_folder / name}_{kind}.sp")
                continue
            shares = {net: value / bench.vdd for net, value in zip(expected, volts)}
            problems = state_problems(shares, expected) + holder_problems(currents, leakage[2])
            if problems:
                failures.append(f"it holds another state ({'; '.join(problems)}); deck {bench.run_folder / name}_{kind}.sp")
                continue
            found[kind] = (kind, attempt, shares, leakage, solution, options)
            break
        if "tied" not in found:
            return None
    return found.get("free", found["tied"])[:5]


def operating_point(bench, name, state, seeds, options, bare, held=None):
    """(currents, levels, volts, solution file) of one operating point of state with the inputs held, seeded from
    the node file seeds (with bare, not the nodes that resistors join to a source); held maps nets to the rails
    that they are tied to through HOLDER ohm, or is None.

    currents holds each source's and holder's current in ngspice's sign (into the source, or from the net into
    the rail), levels the sources' rails (0 or 1), and volts the output and each storage net in the cell's order.
    A missing or garbled node file raises ValueError, and ngspice's failure SimulationError.
    """
    nodes = read_nodes(seeds)
    tied = {"vdd", "vss", *(pin.lower() for pin in bench.cell.inputs), *bench.tied} if bare else set()
    (bench.run_folder / f"{name}.nodeset").write_text(
        "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in nodes.items() if node not in tied))
    levels = {"vvdd": 1, "vvss": 0, **{f"v{pin.lower()}": state[pin] for pin in bench.cell.inputs}}
    holders = [(f"xdut.{net.lower()}" if net != bench.cell.output else net.lower(), level)
               for net, level in (held or {}).items()]
    vectors = {source: f"i({source})" for source in levels}
    vectors.update({f"rhold{number}": f"@rhold{number}[i]" for number in range(1, len(holders) + 1)})
    nets = [bench.cell.output, *bench.cell.storage]
    vectors.update({f"net{number}": f"v({net.lower() if net == bench.cell.output else 'xdut.' + net.lower()})"
                    for number, net in enumerate(nets)})
    deck = bench.run_folder / f"{name}.sp"
    deck.write_text(bench.templates.get_template("idle.sp").render(
        cell=bench.cell.name, condition=bench.condition.name, state=bench.when(state, None),
        models=kit.path(kit.MODELS[bench.condition.process]), netlist=bench.dc_netlist, seeds=f"{name}.nodeset",
        temp=bench.condition.temp, options=options, vdd=bench.vdd, ports=bench.ports, holder=HOLDER,
        holders=[(net, "VDD" if level else "VSS") for net, level in holders],
        inputs={pin: f"{state[pin] * bench.vdd:.6g}" for pin in bench.cell.inputs}))
    solution = bench.run_folder / f"{name}.op"
    solution.unlink(missing_ok=True)
    text = bench.templates.get_template("idle.ctl").render(deck=deck.name, vectors=vectors, tag="o", solution=solution.name)
    bench.idle_runs += 1
    output = bench.session.send([line for line in text.split("\n") if line.strip()])
    found = measures(output, [f"o_{key}" for key in vectors])
    return ({source: found[f"o_{source}"] for source in vectors if not source.startswith("net")}, levels,
            [found[f"o_net{number}"] for number in range(len(nets))], solution)


def read_nodes(path):
    """{node: volts} from a node file that ngspice's wrnodev wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"node file {path} is missing")
    return parse_nodes(path.read_text(), path)


def parse_nodes(text, where):
    """{node: volts} from the text of a node file; where names it in errors."""
    nodes = {}
    for line in text.split("\n"):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
        try:
            nodes[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise ValueError(f"node file {where}: cannot read {line.strip()!r}") from None
        if not math.isfinite(nodes[match[1]]):
            raise ValueError(f"node file {where}: {line.strip()!r} is no voltage")
    if not nodes:
        raise ValueError(f"node file {where} holds no node")
    return nodes


def idle_leakage(currents, levels, vdd):
    """(leakage in pW, current out of the sources at VDD, current back into those at 0 V, both in A) at an operating
    point, from each source's current (ngspice's sign: negative while it delivers) and level {source: 0 or 1}.

    The leakage is VDD times the current back, and the current out must agree with it within CLOSURE.
    """
    if set(currents) != set(levels) or not all(isinstance(value, float) and math.isfinite(value) for value in currents.values()):
        raise ValueError(f"the currents {currents} do not give every source {sorted(levels)} a number")
    delivered = -sum(current for source, current in currents.items() if levels[source])
    returned = sum(current for source, current in currents.items() if not levels[source])
    if delivered <= 0 or returned <= 0:
        raise ValueError(f"{delivered:.4g} A leave the sources at VDD and {returned:.4g} A return, so no leakage flows")
    if abs(delivered - returned) > CLOSURE * returned:
        raise ValueError(f"{delivered:.4g} A leave the sources at VDD but {returned:.4g} A return, which is more than "
                         f"{100 * CLOSURE:.0f} % apart")
    return vdd * returned / 1e-12, delivered, returned


def holder_problems(currents, leakage):
    """Holders (rhold...) that carry more than the leakage current (A): they fight the cell's drivers."""
    return [f"{name} carries {abs(current):.3g} A, more than the {leakage:.3g} A of leakage"
            for name, current in currents.items() if name.startswith("rhold") and abs(current) > leakage]


def state_problems(shares, expected):
    """Nets that are not within 10 % of VDD of the rail that the state needs; shares and expected by net."""
    if set(shares) != set(expected):
        raise ValueError(f"the nets measured {sorted(shares)} are not those of the state {sorted(expected)}")
    return [f"{net} at {100 * shares[net]:.1f} % of VDD where it must be at {expected[net]}"
            for net in expected if not rules.settled(shares[net], expected[net])]

