import math

from . import cells as cellmodel
from . import rules, search, states
from .bench import arc_key
from .states import HISTORIES, START_PS
from .stimulus import PS, Edge, edge_span

RELAXED_PS = 1000.0  # separation at which a constraint's reference delay is taken
# Step limit of constraint and pulse-width trials at tt and 0.70 V, scaled by the pace. Where a rule is flat the answer
# magnifies every error of the delay: DHLx1 setup of a falling D at 160/320 ps and tt 0.55 V -40 C moves 5.5 ps for 1 %
# of the relaxed D-Q. At a fiftieth of the transient (31 ps) it passed at 48 ps, failed from 48.5 to 51 ps and passed
# from 51.6 ps. From 0.25 to 2 ps (scaled) the relaxed D-Q moved by 0.03 ps. The answer moved by up to 0.7 ps from 2 to 3 ps
# and rose by up to 1.2 ps from 3 to 4 ps, and by 3 ps at 8 ps; at 3 ps CI took 48.6 minutes on two cores. DFFHQNx1's low
# pulse at 320 ps slews came out 0.8 ps narrower at a fiftieth of the transient than at 4 ps and below.
CONSTRAINT_STEP_PS = 4.0


def trial(bench, arc, kind, rising, separation, data_slew, clock_slew, state, expected, history=HISTORIES[0],
          pin=None):
    """(expected output level, output's final, lowest and highest shares of VDD, delay in ps) at a separation (ps).

    state is the cell before arc.pin's edge (rising), and expected the output level that the trial must end with.
    The trial starts in state after the history (HISTORIES, with the pin that moved in the moved one), and the
    earlier of the two edges starts START_PS later. Setup separations count the pin's edge ahead of the closing clock
    edge, hold separations after it. The
    delay runs from the clock edge for a flop and from the pin's edge for a latch (D-Q).
    """
    cell = bench.cell
    closing = cell.closing_edge == 1
    data_ramp = bench.thresholds.ramp(data_slew * PS, rising)
    clock_ramp = bench.thresholds.ramp(clock_slew * PS, closing)
    load = bench.smallest_load
    start = states.history_start(bench, state, history, pin)
    lead = separation * PS if kind == "setup" else -separation * PS
    clock_at = START_PS * PS * bench.pace + max(lead + bench.thresholds.input_fraction(bool(rising)) * data_ramp,
                                                bench.thresholds.input_fraction(closing) * clock_ramp)
    data_edge = Edge(arc.pin, clock_at - lead, bool(rising), data_slew * PS)
    clock_edge = Edge(cell.clock, clock_at, closing, clock_slew * PS)
    reference = clock_edge if cell.kind == "flop" else data_edge
    watch = edge_span(reference, bench.thresholds)[0]
    stop = max(edge_span(data_edge, bench.thresholds)[1], edge_span(clock_edge, bench.thresholds)[1]) + bench.settle(load)
    levels = {pin: state[pin] for pin in cell.inputs}
    point = bench.trial("constraint.ctl", "c", levels, [data_edge, clock_edge], load, watch, stop, accuracy="coarse",
                        limit=CONSTRAINT_STEP_PS * PS * bench.pace, start=start, middle=f"{bench.thresholds.output_level(bool(expected)) * bench.vdd:.6g}",
                        sense="rise" if expected else "fall")
    shares = [point[name] / bench.vdd for name in ("final", "lowest", "highest")]
    return (expected, *shares, (point["cross"] - reference.at) / PS)


def measure(bench, arc, rising, data_slew, clock_slew, number, history=HISTORIES[0], pin=None):
    """The pass test of one constraint point in the arc's side state number after history (with pin, the input that
    moved in the moved history): a function of the separation (ps) giving (verdict, the rule's quantity), with its
    relaxed run done. Its flat attribute is the change of the quantity a ps below which the rule is flat.

    A flop's relaxed run is shared by the points of one clock slew, and a latch's setup by those of one data slew,
    since the delay runs from that edge and the other slew moves it by hundredths of a ps. Each side state and
    history has relaxed runs of its own.
    """
    cell = bench.cell
    kind, _ = cellmodel.CONSTRAINT_TYPES[arc.timing_type]
    state, expected = cell.constraint_states(arc, kind, rising)[number]
    where = (f"{arc.timing_type} of {arc.pin} {'rise' if rising else 'fall'} at {data_slew}/{clock_slew} ps "
             f"in {bench.when(state, None)}, {history_name(history, pin)}")
    hold_rule = cell.kind == "latch" and kind == "hold"
    relaxed = math.nan
    if not hold_rule:
        reference = clock_slew if cell.kind == "flop" else data_slew
        key = (arc_key(arc), bench.when(state, None), history, pin, rising, reference)
        if key not in bench.relaxed:
            _, final, _, _, delay = trial(bench, arc, kind, rising, RELAXED_PS, data_slew, clock_slew, state,
                                          expected, history, pin)
            if not (rules.settled(final, expected) and delay > 0):
                bench.fail(f"{where}: the relaxed run does not work (final {final:.3f} of VDD, delay {delay} ps)")
            bench.relaxed[key] = delay
        relaxed = bench.relaxed[key]

    def measure(separation):
        _, final, lowest, highest, delay = trial(bench, arc, kind, rising, separation, data_slew, clock_slew,
                                                 state, expected, history, pin)
        if hold_rule:
            return rules.held(lowest, highest, final, expected), rules.hold_excess(lowest, highest, final, expected)
        return rules.captured(final, expected, delay, relaxed), rules.pushout_excess(final, expected, delay, relaxed)

    measure.where, measure.flat = where, rules.HOLD_FLAT if hold_rule else rules.PUSHOUT_FLAT
    return measure


def history_name(history, pin):
    return history if pin is None else f"{history} {pin}"


def point_measures(bench, arc, rising, data_slew, clock_slew, history):
    """The measures of one constraint point after history: one for each side state that the arc's when allows, and
    in the moved history one for each free input of each (variants)."""
    return [measure(bench, arc, rising, data_slew, clock_slew, number, history, pin)
            for number, pin in variants(bench, arc, rising, history)]


def judge(bench, arc, rising, data_slew, clock_slew, number=0, history=HISTORIES[0], pin=None):
    """The pass test of one constraint point in side state number after history: a function of the separation (ps)."""
    return passes_of(measure(bench, arc, rising, data_slew, clock_slew, number, history, pin))


def passes_of(test):
    """The verdict of a measure (constraint or pulse width) as a function of the separation, with its where."""
    def passes(separation):
        return test(separation)[0]

    passes.where = test.where
    return passes


def sides(bench, arc, rising):
    """How many side states the arc's when allows for an edge (rising) of its pin, or a pulse at level rising."""
    return len(befores(bench.cell, arc, rising))


def befores(cell, arc, rising):
    """The states before the trials of an edge (rising) of the arc's pin, or of a pulse at level rising, one for each
    side state that its when allows."""
    if arc.timing_type == cellmodel.PULSE:
        return cell.pulse_states(arc, rising)
    kind, _ = cellmodel.CONSTRAINT_TYPES[arc.timing_type]
    return [state for state, _ in cell.constraint_states(arc, kind, rising)]


def variants(bench, arc, rising, history):
    """(side state number, moved pin) of every trial of one point after history: each side state with no pin in the
    switched and idle histories, and each free input of each side state in the moved one (cells.Cell.free_pins)."""
    found = befores(bench.cell, arc, rising)
    if history != "moved":
        return [(number, None) for number in range(len(found))]
    return [(number, pin) for number, state in enumerate(found) for pin in bench.cell.free_pins(arc, state)]


def histories_of(bench, arc, rising):
    """The histories of HISTORIES in which one point of the arc has trials: the moved one only where a side state
    has a free input."""
    return [history for history in HISTORIES if variants(bench, arc, rising, history)]


def demanding(bench, measures, guess, previous, first, spread=0.0):
    """The least separation that passes in every side state: (value, the first state's search, the state that set
    the value).

    The first state is searched by regula falsi from guess, with the slope and edge of the previous point's search,
    and confirmed upward where its trials show the rule flat. The value found is then run in each other state
    (raised).
    """
    slope, edge = (previous.slope, previous.edge) if previous else (None, 0.0)
    try:
        found = search.falsi(measures[0], guess, slope, first=first, spread=spread, edge=edge)
        found = search.confirmed(measures[0], found, measures[0].flat, first)
    except search.BracketError as error:
        bench.fail(f"{measures[0].where}: {error}")
    value, leader = raised(bench, measures[1:], found.value, found, first)
    return value, found, 0 if leader is None else leader + 1


def raised(bench, measures, value, found, first):
    """(value, number of the measure that raised it or None): value run in each measure, and searched upward from
    it where it fails there, with the slope and edge of the search found (or none). A replay that passes within 1 %
    of the rule's limit (flat) is walked upward as a flat passing end is."""
    found = found or search.Found(value, value - search.RESOLUTION_PS, 0, None)
    leader = None
    for number, measure in enumerate(measures):
        try:
            verdict, quantity = search.measured(measure, value)
            if verdict and (quantity is None or quantity <= -measure.flat):
                continue
            if verdict:
                replay = search.Found(value, value - search.RESOLUTION_PS, 1, found.slope, found.edge, [(value, verdict, quantity)])
                other = search.confirmed(measure, replay, measure.flat, first, walked=True)
            else:
                other = search.falsi(measure, value + search.NEAR * search.RESOLUTION_PS, found.slope, first=first,
                                     failing=value, edge=found.edge)
                other = search.confirmed(measure, other, measure.flat, first)
        except search.BracketError as error:
            bench.fail(f"{measure.where}: {error}")
        if other.value > value:
            value, leader = other.value, number
    return value, leader


def direct(bench, searches, start, first):
    """The least separation that passes in every side state and history: the direct search of the own checks.

    searches holds the measures of each history. The first is searched from start (or the first bracket) as a
    table point is, and its value is raised in the others, which gives the larger of the searches in each.
    """
    value, found, _ = demanding(bench, searches[0], start, None, first)
    for measures in searches[1:]:
        value = max(value, raised(bench, measures, value, found, first)[0])
    return value


def finer(bench, measures, value, resolution):
    """The least separation that passes every measure, to resolution, searched again below value, which a search at
    search.RESOLUTION_PS found passing: a bisection from value less that resolution to value. The bracket is not
    widened: where value less the resolution passes too, the search's own failing end lay within it, so the rule is
    not monotonic there and the point fails rather than be searched below a failure."""
    def passes(separation):
        return all(search.measured(measure, separation)[0] for measure in measures)

    try:
        return search.bisect(passes, value - search.RESOLUTION_PS, value, resolution, most_widenings=0)
    except search.BracketError as error:
        bench.fail(f"{measures[0].where}: searched again to {resolution:g} ps: {error}")


def point(bench, arc, rising, data_slew, clock_slew, start=None, histories=None):
    """The direct search of one constraint point over its side states and histories (default histories_of), in the
    order of histories (the own checks)."""
    histories = histories or histories_of(bench, arc, rising)
    return direct(bench, [point_measures(bench, arc, rising, data_slew, clock_slew, history) for history in histories],
                  start, search.FIRST_BRACKET_PS)


def searched_table(bench, positions, measures_of, guess_of, first, corners, histories, known=None):
    """({position: value}, {position: history}, the histories run at every point) of one table.

    measures_of(position, history) gives the measures of a point's trials after history, and guess_of(found so far,
    position) the value that its neighbours predict. Each point is searched in the history that set the value
    before it in positions, from the first of histories, and run (raised) in each history that is run at every point.
    Each of corners is searched in every other history as well. Where one of them differs there from the largest
    value so far by more than the resolution, it and the history that set that value are run at every point from
    then on, those searched before included. The largest value is written, with the history that set it. known maps
    positions to (value, history) measured on an earlier grid, and the new points of such a table are run in every
    history.
    """
    known = known or {}
    found = {position: value for position, (value, _) in known.items()}
    setters = {position: history for position, (_, history) in known.items()}
    ran = {}  # by position searched here: the histories that it was run in
    last = dict.fromkeys(histories)  # each history's last search, whose slope and edge the next one starts from
    orders = {}  # by history: the trial that set the last value goes first

    def searched(position, history, guess, spread=0.0):
        measures = measures_of(position, history)
        order = orders.setdefault(history, list(range(len(measures))))
        value, last[history], leader = demanding(bench, [measures[number] for number in order], guess, last[history],
                                                 first, spread)
        order.insert(0, order.pop(leader))
        ran[position].add(history)
        return value

    def replay(position, history):
        value, leader = raised(bench, measures_of(position, history), found[position], last[setters[position]], first)
        ran[position].add(history)
        if leader is not None:
            found[position], setters[position] = value, history

    everywhere = set(histories) if known else set()
    leading, spread = histories[0], 0.0
    for position in positions:
        if position in found:
            leading = setters[position]
            continue
        guess = guess_of(found, position)
        ran[position] = set()
        found[position], setters[position] = searched(position, leading, guess, spread), leading
        spread = 0.0 if guess is None else abs(found[position] - guess)
        for history in histories:
            if history in everywhere and history not in ran[position]:
                replay(position, history)
        if position in corners:
            for history in histories:
                if history in ran[position]:
                    continue
                value = searched(position, history, found[position])
                if abs(value - found[position]) > search.RESOLUTION_PS:
                    everywhere |= {history, setters[position]}
                if value > found[position]:
                    found[position], setters[position] = value, history
        for earlier, done in ran.items():
            for history in histories:
                if history in everywhere and history not in done:
                    replay(earlier, history)
        leading = setters[position]
    return found, setters, [history for history in histories if history in everywhere]


def tables(bench, arc, indices=None, known=None):
    """Setup or hold group on indices (default: the kit template's); known maps (edge, data slew, clock slew) to
    (ps, history).

    Points are taken row by row, each row the other way round, each from the value that its neighbours predict.
    The transients of each table, relaxed runs included, and the history that set each entry are kept with the
    group.
    """
    kind, edge = cellmodel.CONSTRAINT_TYPES[arc.timing_type]
    if edge != bench.cell.closing_edge:
        raise cellmodel.CellError(f"{bench.cell.name}: {arc.timing_type} disagrees with the closing edge of its clock")
    data_slews, clock_slews = indices or bench.header["templates"]["constraint_template_7x7"]["indices"]
    known = known or {}
    rows, columns = len(data_slews), len(clock_slews)
    positions = [(i, j) for i in range(rows) for j in (range(columns) if i % 2 == 0 else reversed(range(columns)))]
    corners = [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1), ((rows - 1) // 2, (columns - 1) // 2)]
    tables, histories, spent = {}, {}, {}
    for rising in (1, 0):
        edge = "rise" if rising else "fall"
        before = bench.session.transients

        def measures_of(position, history):
            i, j = position
            return point_measures(bench, arc, rising, data_slews[i], clock_slews[j], history)

        def guess_of(found, position):
            return search.predict(found, data_slews, clock_slews, *position)

        earlier = {(i, j): known[(edge, data_slew, clock_slew)] for i, data_slew in enumerate(data_slews)
                   for j, clock_slew in enumerate(clock_slews) if (edge, data_slew, clock_slew) in known}
        found, set_by, replayed = searched_table(bench, positions, measures_of, guess_of, search.FIRST_BRACKET_PS,
                                                 list(dict.fromkeys(corners)), histories_of(bench, arc, rising),
                                                 earlier)
        tables[f"{edge}_constraint"] = [[found[(i, j)] for j in range(columns)] for i in range(rows)]
        histories[f"{edge}_constraint"] = [[set_by[(i, j)] for j in range(columns)] for i in range(rows)]
        spent[f"{edge}_constraint"] = {"points": len(positions) - len(earlier), "replayed": replayed,
                                       "transients": bench.session.transients - before}
    return {"key": arc_key(arc), "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
            "when": arc.when, "template": "constraint_template_7x7", "indices": [list(data_slews), list(clock_slews)],
            "tables": tables, "histories": histories, "search": spent}
