from . import cells as cellmodel
from . import rules, search, states
from .bench import arc_key
from .constraints import (CONSTRAINT_STEP_PS, direct, histories_of, history_name, passes_of, searched_table, sides,
                          variants)
from .states import HISTORIES, START_PS
from .stimulus import PS, Edge, edge_span


def trial(bench, level, width, slew, state, history=HISTORIES[0], pin=None):
    """(expected output level, output's final, lowest and highest shares of VDD over the hold window) after one
    clock pulse at level (1 high) of width ps, between its threshold crossings, from state after history (with pin,
    the input that moved in the moved history).

    The pulse must change the output, and the output must hold the new value over the second half of the
    settling time after the pulse.
    """
    cell, clock = bench.cell, bench.cell.clock
    load = bench.smallest_load
    start = states.history_start(bench, state, history, pin)
    ramp = bench.thresholds.ramp(slew * PS, level == 1)
    opening = Edge(clock, START_PS * PS * bench.pace + bench.thresholds.input_fraction(level == 1) * ramp, level == 1,
                   slew * PS)
    closing = Edge(clock, opening.at + width * PS, level == 0, slew * PS)
    end = edge_span(closing, bench.thresholds)[1]
    stop = end + bench.settle(load)
    expected = cell.after(state, (clock, level), (clock, 1 - level))
    levels = {pin: state[pin] for pin in cell.inputs}
    point = bench.trial("pulse.ctl", "w", levels, [opening, closing], load, stop - bench.settle(load) / 2, stop,
                        accuracy="coarse", limit=CONSTRAINT_STEP_PS * PS * bench.pace, runt=(clock,), start=start)
    return (expected, *(point[name] / bench.vdd for name in ("final", "lowest", "highest")))


def measure(bench, arc, level, slew, number, history=HISTORIES[0], pin=None):
    """The pass test of one pulse-width point in side state number after history (with pin, the input that moved in
    the moved history): width (ps) to (verdict, the rule's quantity)."""
    state = bench.cell.pulse_states(arc, level)[number]

    def measure(width):
        if width < search.FIRST_PULSE_PS[0]:
            raise search.BracketError(f"the pulse passes at {width + search.RESOLUTION_PS:.4g} ps; no narrower one is tried")
        expected, final, lowest, highest = trial(bench, level, width, slew, state, history, pin)
        return rules.held(lowest, highest, final, expected), rules.hold_excess(lowest, highest, final, expected)

    measure.where = (f"{'high' if level else 'low'} pulse of {bench.cell.clock} at {slew} ps in {bench.when(state, None)}, "
                     f"{history_name(history, pin)}")
    measure.flat = rules.HOLD_FLAT
    return measure


def point_measures(bench, arc, level, slew, history):
    """The measures of one pulse-width point after history, as constraints.point_measures."""
    return [measure(bench, arc, level, slew, number, history, pin) for number, pin in variants(bench, arc, level, history)]


def judge(bench, arc, level, slew, number=0, history=HISTORIES[0], pin=None):
    return passes_of(measure(bench, arc, level, slew, number, history, pin))


def point(bench, arc, level, slew, start=None, histories=None):
    """The direct search of one pulse-width point over its side states and histories (default histories_of), in
    the order of histories (the own checks)."""
    histories = histories or histories_of(bench, arc, level)
    return direct(bench, [point_measures(bench, arc, level, slew, history) for history in histories], start,
                  search.FIRST_PULSE_PS)


def default_slews(header):
    """The kit template's slews and the middle of its last interval. A pulse width bends there: DHLx1's high pulse
    when D at 236.88 ps and tt_0p55v_m40c is 145.06 ps in the bench's idle history and 145.62 ps in decks written
    apart, against 143.00 ps between the entries at 160 and 320 ps, and at 240 ps every pulse-width table of the four
    cells at tt_0p70v_25c lay 1.5 to 1.97 ps below its direct value (runs of 2026-12-22), just inside the bound."""
    kit, = header["templates"]["mpw_constraint_template_7x7"]["indices"]
    return sorted({*kit, (kit[-2] + kit[-1]) / 2})


def tables(bench, arc, indices=None, known=None):
    """min_pulse_width group of the clock on indices (default: default_slews); known maps (edge, slew) to (ps,
    history).

    A pulse level that stores nothing in any state the when allows (a latch's pulse out of enable) has no table.
    """
    slews, = indices or [default_slews(bench.header)]
    known = known or {}
    tables, histories, spent = {}, {}, {}
    for level in (1, 0):
        if not sides(bench, arc, level):
            continue
        edge = "rise" if level else "fall"
        before = bench.session.transients

        def measures_of(position, history):
            return point_measures(bench, arc, level, slews[position[0]], history)

        def guess_of(found, position):
            guess = search.predict({(0, j): value for (j,), value in found.items()}, [0], slews, 0, position[0])
            return None if guess is None else max(guess, search.FIRST_PULSE_PS[0] + search.RESOLUTION_PS)

        positions = [(j,) for j in range(len(slews))]
        earlier = {(j,): known[(edge, slew)] for j, slew in enumerate(slews) if (edge, slew) in known}
        corners = list(dict.fromkeys([(0,), (len(slews) - 1,), ((len(slews) - 1) // 2,)]))
        found, set_by, replayed = searched_table(bench, positions, measures_of, guess_of, search.FIRST_PULSE_PS,
                                                 corners, histories_of(bench, arc, level), earlier)
        tables[f"{edge}_constraint"] = [found[(j,)] for j in range(len(slews))]
        histories[f"{edge}_constraint"] = [set_by[(j,)] for j in range(len(slews))]
        spent[f"{edge}_constraint"] = {"points": len(positions) - len(earlier), "replayed": replayed,
                                       "transients": bench.session.transients - before}
    if not tables:
        raise cellmodel.CellError(f"{bench.cell.name}: no pulse of {bench.cell.clock} changes what it stores when {arc.when}")
    return {"key": arc_key(arc), "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
            "when": arc.when, "template": "mpw_constraint_template_7x7", "indices": [list(slews)], "tables": tables,
            "histories": histories, "search": spent}
