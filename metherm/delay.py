import itertools
import math

from . import rules
from .bench import FF, arc_key
from .stimulus import PS, Edge, edge_span


def edge_state(bench, arc, rising):
    """The state before the arc's output edge: the slowest of the side states that its when allows.

    Where more than one state gives the edge, each is run at the smallest slew and load and at the largest, and
    the one with the larger sum of the two delays is taken. The delays are kept in bench.scans.
    """
    key = (arc_key(arc), "rise" if rising else "fall")
    if key not in bench.chosen:
        candidates = bench.cell.edge_states(arc, rising)
        if len(candidates) == 1:
            bench.chosen[key] = candidates[0]
        else:
            slews, loads = bench.header["templates"]["delay_template_7x7"]["indices"]
            delays = []
            for state in candidates:
                total = sum(output_edge(bench, arc, rising, slew, load, state)[0]
                            for slew, load in ((slews[0], loads[0]), (slews[-1], loads[-1])))
                delays.append(total)
                bench.scans.setdefault("/".join(key), []).append({"state": state, "delay_sum": round(total, 4)})
            bench.chosen[key] = candidates[delays.index(max(delays))]
    return bench.chosen[key]


def edge_stimulus(bench, arc, rising, slew, load, state=None):
    """(levels, edges, event, watch, stop) of the arc's output edge at one slew (ps) and load (fF)."""
    state = state or edge_state(bench, arc, rising)
    levels, edges, ready = bench.reach(state, load * FF)
    event_rising = state[arc.related_pin] == 0
    ramp = bench.thresholds.ramp(slew * PS, event_rising)
    event = Edge(arc.related_pin, ready + bench.thresholds.input_fraction(event_rising) * ramp, event_rising, slew * PS)
    watch = edge_span(event, bench.thresholds)[0]
    return levels, edges + [event], event, watch, watch + ramp + bench.settle(load * FF)


def output_edge(bench, arc, rising, slew, load, state=None):
    """(delay, transition, energy) of the arc's output edge, in ps and fJ."""
    levels, edges, event, watch, stop = edge_stimulus(bench, arc, rising, slew, load, state)
    first, second = bench.thresholds.slew_levels(bool(rising))
    point = bench.trial("delay.ctl", "d", levels, edges, load * FF, watch, stop,
                        middle=f"{bench.thresholds.output_level(bool(rising)) * bench.vdd:.6g}",
                        first=f"{first * bench.vdd:.6g}", second=f"{second * bench.vdd:.6g}",
                        sense="rise" if rising else "fall")
    values = [point["cross"], point["first"], point["second"], point["charge"], point["load"], point["final"]]
    if not all(map(math.isfinite, values)) or not rules.settled(point["final"] / bench.vdd, rising):
        bench.fail(f"{arc.related_pin}->{arc.pin} {'rise' if rising else 'fall'} at {slew} ps, {load} fF gave {point.values}", point)
    delay = (point["cross"] - event.at) / PS
    transition = (point["second"] - point["first"]) / bench.thresholds.derate / PS
    supplied = -bench.vdd * point["charge"] - bench.leakage_power * (stop - watch)
    # A rising output's load charge is taken as the load current integrated over the same time points as the
    # supply's. C VDD V(final) instead leaves the integration error of the supply charge in the difference, which at
    # 46 fF and a 34 ps step limit is 0.035 fJ of an internal energy of 0.57 fJ.
    if rising:
        supplied -= bench.vdd * point["load"]
    return delay, transition, supplied / FF


def tables(bench, arc, indices=None, known=None):
    """Timing and internal-power groups of a delay arc on indices (default: the kit template's).

    known maps (edge, slew, load) to (delay, transition, energy) already measured on an earlier grid.
    """
    slews, loads = indices or bench.header["templates"]["delay_template_7x7"]["indices"]
    known = known or {}
    tables = {name: [[0.0] * len(loads) for _ in slews] for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    for (i, slew), (j, load), rising in itertools.product(enumerate(slews), enumerate(loads), (1, 0)):
        edge = "rise" if rising else "fall"
        found = known.get((edge, slew, load))
        delay, transition, energy = found if found else output_edge(bench, arc, rising, slew, load)
        tables[f"cell_{edge}"][i][j] = delay
        tables[f"{edge}_transition"][i][j] = transition
        tables[f"{edge}_power"][i][j] = energy
    key = arc_key(arc)
    timing = {"key": key, "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
              "timing_sense": arc.timing_sense, "when": arc.when, "template": "delay_template_7x7",
              "indices": [list(slews), list(loads)],
              "tables": {name: tables[name] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")},
              "states": {edge: bench.chosen[(key, edge)] for edge in ("rise", "fall") if (key, edge) in bench.chosen}}
    power = {"key": key, "pin": arc.pin, "related_pin": arc.related_pin, "when": arc.when, "template": "power_template_7x7",
             "indices": [list(slews), list(loads)],
             "tables": {"rise_power": tables["rise_power"], "fall_power": tables["fall_power"]}}
    return timing, power
