import math
import re
from pathlib import Path

from . import kit, rules
from .bench import ACCURACY
from .ngspice import SimulationError, measures

# Operating point of a held state: ngspice's options on each try. Operating points take the Sparse solver (decks/idle.sp),
# because with KLU, which the transients take, a state of every cell at ss 0.70 V -40 C stopped on a singular matrix
# whatever the seeds and limits. At -40 C the default limit of 100 iterations is not enough even from seeds (DHLx1 at
# tt 0.55 V), and Newton through BSIM-CMG can stall short of the default node tolerance of 1 uV. Whether it converges
# also turns on which nodes are seeded, so each setting is tried with every node seeded and with the nodes that a source
# fixes left out. SDFHx1 with CLK, D and SI high and QN high at tt 0.70 V -40 C converged only at reltol 1e-2. The
# closure of the supply currents (CLOSURE) holds the looser tolerances to account.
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
# Constraint and pulse-width trials start from a stored state instead of from power-up: every node at the end of the
# priming transient (ramped, a cell that has just switched) or at the idle operating point (idle, one that has sat in
# the state behind a gated clock). ngspice holds the nodes at those voltages for its initial operating point and then
# lets them go. With uic instead, DHLx1's D-Q at tt 0.55 V -40 C came out 2.2 ps slower than the transient that the
# priming continues, because the nodes inside the transistor models start at 0 V; held, it agreed within 0.002 ps.
HISTORIES = ("ramped", "idle")  # a table is searched in the first and replayed in the second
START_PS = 20.0  # from the stored state to the first edge of a trial


def state_name(bench, state):
    return "_".join(word.strip().replace("!", "n") for word in bench.when(state, None).split("&"))


def primed(bench, state):
    """Node file of every node at the end of the priming transient that stores state, run once per state."""
    when = bench.when(state, None)
    if when not in bench.primes:
        levels, edges, ready = bench.reach(state)
        path = bench.run_folder / f"{state_name(bench, state)}.prime"
        bench.trial("prime.ctl", "p", levels, edges, bench.smallest_load, ready - bench.settle(), ready,
                    accuracy="coarse", nodes=path.name)
        bench.primes[when] = path
    return bench.primes[when]


def history_start(bench, state, history):
    """Name of the deck, in the run folder, of a circuit that starts in state with every node held for its initial
    operating point at the end of the priming (ramped) or at the idle operating point (idle)."""
    when = bench.when(state, None)
    if (when, history) not in bench.starts:
        if history == "ramped":
            nodes = primed(bench, state)
        elif history == "idle":
            if when not in bench.solutions:
                idle(bench, state)
            nodes = bench.solutions[when]
        else:
            raise ValueError(f"no history {history!r}")
        deck = bench.run_folder / f"{state_name(bench, state)}_{history}.sp"
        deck.write_text(bench.templates.get_template("start.sp").render(
            cell=bench.cell.name, condition=bench.condition.name, history=history, state=when,
            models=kit.path(kit.MODELS[bench.condition.process]), netlist=bench.netlist, nodes=nodes.name,
            temp=bench.condition.temp, trtol=ACCURACY["fine"][0], abstol=ACCURACY["fine"][1], vdd=bench.vdd,
            inputs={pin: f"{state[pin] * bench.vdd:.6g}" for pin in bench.cell.inputs}, ports=bench.ports,
            output=bench.cell.output))
        bench.starts[(when, history)] = deck.name
    return bench.starts[(when, history)]


def idle(bench, state, seeds=None):
    """Leakage (pW) of state at its idle operating point, which is kept in bench.idle_points.

    A priming transient stores the state, and every node voltage at its end seeds an operating point with the
    inputs held (seeds, a node file, replaces the priming). The first operating point also ties the output and the
    storage nets to the rails that the evaluator gives for the state, through HOLDER ohm each. Its holders may
    carry no more than the leakage itself, because a state that the cell does not hold makes them fight its
    drivers with microamperes. A second operating point, seeded with the first's solution and taken with the
    options that the first converged with, ties nothing, and it stands where it converges with the output and the storage nets within 10 % of VDD of those rails. Where it
    does not, the tied one stands: Newton's steps through BSIM-CMG at -40 C jumped to the other state from every
    seed tried (DFFHQNx1 with CLK high, D low and QN high at tt 0.70 V), while a transient held QN at 0.70 V for
    1 ms.
    """
    when = bench.when(state, None)
    name = "idle_" + state_name(bench, state)
    seeds = primed(bench, state) if seeds is None else seeds
    expected = {bench.cell.output: state["out"], **bench.cell.storage_levels(state)}
    found, failures = {}, []
    for kind, start, tied in (("tied", seeds, expected), ("free", None, None)):
        # The free point is tried with the options that the tied one converged with, seeded both ways.
        tries = list(enumerate(IDLE_TRIES, 1)) if kind == "tied" else \
            [(number, setting) for number, setting in enumerate(IDLE_TRIES, 1) if setting[0] == found["tied"][5]]
        for attempt, (options, bare) in tries:
            try:
                currents, levels, volts, solution = operating_point(bench, 
                                                                    f"{name}_{kind}", state, start or found["tied"][1], options, bare, tied)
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
            found[kind] = (volts, solution, attempt, shares, leakage, options)
            break
        if "tied" not in found:
            bench.fail(f"the operating point of {when} does not hold its state with any of {len(IDLE_TRIES)} "
                       f"settings; with the first: {failures[0]}; with the last ({IDLE_TRIES[-1][0]}): "
                       f"{failures[-1]}; seeds {seeds}")
    kind = "free" if "free" in found else "tied"
    _, solution, attempt, shares, (value, delivered, returned), _ = found[kind]
    try:
        bench.idle_points[when] = read_nodes(solution)
    except ValueError as error:
        bench.fail(f"the operating point of {when}: {error}")
    bench.solutions[when] = solution
    bench.operating_points.append({"when": when, "kind": kind, "attempt": attempt, "delivered_pA": delivered / 1e-12,
                                   "returned_pA": returned / 1e-12, "shares": shares})
    return value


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
    nodes = {}
    for line in path.read_text().split("\n"):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
        try:
            nodes[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise ValueError(f"node file {path}: cannot read {line.strip()!r}") from None
        if not math.isfinite(nodes[match[1]]):
            raise ValueError(f"node file {path}: {line.strip()!r} is no voltage")
    if not nodes:
        raise ValueError(f"node file {path} holds no node")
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

