import math

from . import cells as cellmodel
from . import rules, states
from .bench import FAST_PS, FF
from .stimulus import PS, Edge, edge_span

CAPACITANCE_SLEW_PS = 20.0
SWEEP_IDLE_PS = 100.0  # between one energy window and the next edge


def toggled(bench, pin, state):
    """(levels, edges, ready) of state, reached and then left and re-entered by a fast toggle of pin.

    A pin that has not moved since power-up leaves some internal nodes where the supply ramp put them, which
    moved a DFFHQNx1 D fall energy by 0.04 fJ (8 %) against an edge that follows an earlier toggle. Every passive
    energy is taken after such a toggle, as it is in a sweep, unless the toggle would move the output.
    """
    levels, edges, at = bench.reach(state)
    away = (pin, 1 - state[pin])
    if bench.cell.after(state, away) != state["out"] or bench.cell.after(state, away, (pin, state[pin])) != state["out"]:
        return levels, edges, at  # the toggle would move the output, as a flop's capturing clock edge does
    for level in (1 - state[pin], state[pin]):
        edges.append(Edge(pin, at, level == 1, FAST_PS * PS))
        at += bench.settle() + SWEEP_IDLE_PS * PS * bench.pace
    return levels, edges, at


def stimulus(bench, pin, state, slew, window=None):
    """(levels, edges, watch, stop, load in fF) of pin's edge in state.

    An energy window (window None) follows an earlier toggle of the pin; a capacitance window does not.
    """
    levels, edges, ready = bench.reach(state) if window is not None else toggled(bench, pin, state)
    rising = state[pin] == 0
    ramp = bench.thresholds.ramp(slew * PS, rising)
    event = Edge(pin, ready + bench.thresholds.input_fraction(rising) * ramp, rising, slew * PS)
    watch = edge_span(event, bench.thresholds)[0]
    stop = watch + ramp + (bench.settle() if window is None else window)
    return levels, edges + [event], watch, stop, bench.smallest_load / FF


def trial(bench, pin, state, slew, template, tag):
    """Run pin's edge in state, with the output unchanged; returns the point and its window (watch, stop)."""
    levels, edges, watch, stop, load = stimulus(bench, pin, state, slew)
    point = bench.trial(template, tag, levels, edges, load * FF, watch, stop, pin=pin)
    return point, watch, stop


def capacitance(bench):
    """Largest rise and fall capacitance (fF) of each input over every state, from the charge its source delivers.

    Where the output follows the pin (a transparent latch's D, a flop's clock), the window runs until the output
    has settled, since the output's swing couples charge back into the pin.
    """
    found = {}
    for pin in bench.cell.inputs:
        samples = []
        for state in bench.cell.states():
            follows = bench.cell.after(state, (pin, 1 - state[pin])) != state["out"]
            window = bench.settle() if follows else 40 * PS * bench.pace
            levels, edges, watch, stop, load = stimulus(bench, pin, state, CAPACITANCE_SLEW_PS, window)
            point = bench.trial("capacitance.ctl", "q", levels, edges, load * FF, watch, stop, pin=pin)
            if not math.isfinite(point["charge"]):
                bench.fail(f"capacitance of {pin} in {state} gave {point.values}", point)
            edge = "rise_capacitance" if state[pin] == 0 else "fall_capacitance"
            samples.append((edge, abs(point["charge"]) / bench.vdd / FF))
        try:
            found[pin] = pin_capacitance(samples)
        except ValueError as error:
            bench.fail(f"{pin}: {error}")
    return found


def leakage(bench):
    """Leakage (pW) of every state, from the supply currents at its idle operating point."""
    found = []
    for state in bench.cell.states():
        found.append({"when": bench.when(state, None), "value": states.idle(bench, state)})
    bench.leakage_power = sum(state["value"] for state in found) / len(found) * 1e-12
    return found


def energy(bench, pin, state, slew):
    """Internal energy (fJ) of pin's edge in state, which must leave the output where it is."""
    edge = "rise_power" if state[pin] == 0 else "fall_power"
    point, watch, stop = trial(bench, pin, state, slew, "energy.ctl", "e")
    moved = max(state["out"] - point["lowest"] / bench.vdd, point["highest"] / bench.vdd - state["out"])
    if not all(map(math.isfinite, point.values.values())) or moved > rules.RAIL:
        bench.fail(f"{pin} {edge} in {state} at {slew} ps gave {point.values}", point)
    return (-bench.vdd * point["charge"] - bench.leakage_power * (stop - watch)) / FF


def sweep(bench, pin, state, slews):
    """Internal energies (fJ) of pin's edges from state and back at each slew, from one transient:
    {(rise_power or fall_power, slew): fJ}.

    The edges follow one another, each window as long as a single trial's (the ramp and the settling time), and
    the step limit is a fiftieth of the shortest window. The output must stay where it is throughout.
    """
    levels, edges, at = toggled(bench, pin, state)
    rising, windows, names = state[pin] == 0, [], []
    for slew in slews:
        for _ in range(2):
            ramp = bench.thresholds.ramp(slew * PS, rising)
            event = Edge(pin, at + bench.thresholds.input_fraction(rising) * ramp, rising, slew * PS)
            start = edge_span(event, bench.thresholds)[0]
            edges.append(event)
            windows.append((start, start + ramp + bench.settle()))
            at = windows[-1][1] + SWEEP_IDLE_PS * PS * bench.pace
            names.append(("rise_power" if rising else "fall_power", slew))
            rising = not rising
    limit = min(end - start for start, end in windows) / 50
    point = bench.trial("sweep.ctl", "s", levels, edges, bench.smallest_load, windows[0][0], windows[-1][1], limit=limit,
                        windows=[(f"{start:.6g}", f"{end:.6g}") for start, end in windows])
    moved = max(state["out"] - point["lowest"] / bench.vdd, point["highest"] / bench.vdd - state["out"])
    if not all(map(math.isfinite, point.values.values())) or moved > rules.RAIL:
        bench.fail(f"{pin} swept in {state} gave {point.values}", point)
    return {name: (-bench.vdd * point[f"charge{number}"] - bench.leakage_power * (end - start)) / FF
            for number, (name, (start, end)) in enumerate(zip(names, windows))}


def power(bench, grid=None, known=None):
    """Passive internal-power groups per pin and side state.

    Where both edges of a pin leave the output where it is, one sweep gives the group's whole table; where only
    one does (a flop's clock edge that captures a new value), each entry is a trial of its own. grid maps a
    passive group's key to its slew index (default: the kit template's); known maps (key, edge, slew) to fJ
    already measured on an earlier grid.
    """
    template = bench.header["templates"]["passive_power_template_7x1"]
    grid, known = grid or {}, known or {}
    groups = []
    for pin in bench.cell.inputs:
        edges_of = {}
        for state in bench.cell.states():
            if bench.cell.after(state, (pin, 1 - state[pin])) != state["out"]:
                continue
            when = bench.when({**state, pin: 0}, pin)
            edges_of.setdefault(when, {})["rise_power" if state[pin] == 0 else "fall_power"] = state
        for when, states in edges_of.items():
            key = passive_key(pin, when)
            slews = grid.get(key, template["indices"])[0]
            missing = [slew for slew in slews if any(known.get((key, edge, slew)) is None for edge in states)]
            measured = {}
            if len(states) == 2 and missing:
                measured = sweep(bench, pin, states["rise_power"], missing)
            else:
                measured = {(edge, slew): energy(bench, pin, state, slew) for edge, state in states.items()
                            for slew in missing}
            tables = {edge: [measured[(edge, slew)] if (edge, slew) in measured else known[(key, edge, slew)]
                             for slew in slews] for edge in ("rise_power", "fall_power") if edge in states}
            groups.append({"key": key, "pin": pin, "related_pin": None, "when": when,
                           "template": "passive_power_template_7x1", "indices": [list(slews)], "tables": tables})
    return groups


def state_of(bench, when, pin, edge):
    """The state {pin: level, 'out': level} in which a passive group's edge of pin is taken."""
    state = {pin: 0 if edge == "rise_power" else 1}
    for word in when.split("&"):
        name, inverted = cellmodel.literal(word, f"{bench.cell.name} when {when!r}")
        state["out" if name == bench.cell.output else name] = 0 if inverted else 1
    if set(state) != {*bench.cell.inputs, "out"}:
        raise cellmodel.CellError(f"{bench.cell.name}: when {when!r} of {pin} does not give every input and the output")
    return state


def passive_key(pin, when):
    return "/".join((pin, "", "passive", when))


def pin_capacitance(samples):
    """Largest rise and fall capacitance over the states sampled: [(edge name, fF)]."""
    found = {}
    for edge, value in samples:
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{edge} of {value} fF is no capacitance")
        found[edge] = max(found.get(edge, value), value)
    missing = {"rise_capacitance", "fall_capacitance"} - found.keys()
    if missing:
        raise ValueError(f"no state in which the output stays put gives {', '.join(sorted(missing))}")
    return found
