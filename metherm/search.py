import dataclasses
import math

FIRST_BRACKET_PS = (-100.0, 200.0)
FIRST_PULSE_PS = (0.5, 200.0)  # widths; the low end is also the least width tried
NEIGHBOUR_PS = 5.0
RESOLUTION_PS = 0.5
MOST_STEPS = 10
MOST_WIDENINGS = 4


class BracketError(Exception):
    pass


def widened(judge, low, high, most_widenings):
    """(low, high, widenings): the bracket checked at both ends, and widened by doubling until judge fails at low and
    passes at high, at most most_widenings times."""
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise BracketError(f"bracket {low}, {high} ps is not a range")
    widenings = 0
    while judge(low):
        if widenings == most_widenings:
            raise BracketError(f"still passing at {low:.4g} ps after {widenings} widenings")
        low, high, widenings = low - 2 * (high - low), low, widenings + 1
    while not judge(high):
        if widenings == most_widenings:
            raise BracketError(f"still failing at {high:.4g} ps after {widenings} widenings")
        low, high, widenings = high, high + 2 * (high - low), widenings + 1
    return low, high, widenings


def bisect(passes, low, high, resolution=RESOLUTION_PS, most_steps=MOST_STEPS, most_widenings=MOST_WIDENINGS):
    """The least passing separation, in ps, of a test that passes above some separation and fails below it.

    passes(separation) is True, False, or None where its measure could not be taken; None stops the search. The bracket
    is checked first and widened by doubling, at most most_widenings times. Bisection ends when the bracket is under
    resolution or after most_steps steps, plus one for each widening so that a widened bracket ends as fine as the
    first; the passing end is returned.
    """
    def judge(separation):
        verdict = passes(separation)
        if verdict is None or not isinstance(verdict, bool):
            raise BracketError(f"the pass test gave {verdict!r} at {separation:.4g} ps")
        return verdict

    low, high, widenings = widened(judge, low, high, most_widenings)
    for _ in range(most_steps + widenings):
        if high - low < resolution:
            break
        middle = (low + high) / 2
        if judge(middle):
            high = middle
        else:
            low = middle
    return high


# REGULA FALSI ON THE RULE'S OWN QUANTITY

MOST_TRIALS = 30  # trials of one point, relaxed runs not counted
NEAR = 0.98  # share of the resolution that a closing trial sits from the other end
STEP_CAP_PS = 10.0  # furthest a predicted step may go from the last trial before a bracket is found
QUANTITY_NOISE = 1e-3  # a smaller change of a rule's quantity gives no slope (a pulse passes at -0.1 whatever its width)


def measured(measure, separation):
    """(verdict, quantity) of measure at separation, checked: a verdict that is no bool or a quantity that is no
    number raises BracketError, and a quantity of the wrong sign for its verdict is dropped (None)."""
    found = measure(separation)
    if not (isinstance(found, tuple) and len(found) == 2 and isinstance(found[0], bool)):
        raise BracketError(f"the pass test gave {found!r} at {separation:.4g} ps")
    verdict, quantity = found
    if quantity is not None and not (isinstance(quantity, (int, float)) and math.isfinite(quantity)):
        raise BracketError(f"the rule's quantity {quantity!r} at {separation:.4g} ps is not a number")
    if quantity is not None and (quantity <= 0) != verdict:
        quantity = None
    return verdict, quantity


@dataclasses.dataclass
class Found:
    value: float  # the passing end, ps
    low: float  # the failing end, ps
    trials: int
    slope: float | None  # change of the quantity a ps of separation near the boundary, for the next point
    edge: float = 0.0  # the quantity at the passing end where the rule failed with no quantity (a cliff)
    history: list = dataclasses.field(default_factory=list)  # (separation, verdict, quantity) of each trial


def falsi(measure, guess=None, slope=None, first=FIRST_BRACKET_PS, spread=0.0, failing=None, edge=0.0,
          resolution=RESOLUTION_PS, most_widenings=MOST_WIDENINGS, most_trials=MOST_TRIALS):
    """The least passing separation of a test that passes above some separation and fails below it.

    measure(separation) gives (verdict, quantity): verdict True for a pass, and quantity a continuous figure of the
    rule that is at most 0 where it passes and above 0 where it fails (the pushout past its limit, the output's
    excursion past its limit), or None where it cannot be taken, as when the output does not settle. A quantity of
    the wrong sign for its verdict is not used. The search starts from guess, the value predicted from neighbouring
    points, with slope the quantity's change a ps there, or else from the first bracket, widened by doubling at most
    most_widenings times. It steps to the quantity's predicted zero (Illinois regula falsi inside a bracket), halves
    the bracket where no quantity can be used or a step gained too little, and ends on a pass and a fail no more than
    resolution apart, after at most most_trials trials. Where no zero can be predicted, the first step from the guess
    is spread, the size of the neighbours' misses, and the steps double from there. failing is a separation known to
    fail, below guess, which bounds the search without a trial. Where a rule fails at a cliff, with no quantity on the
    failing side, edge is the quantity at which the neighbour's rule failed, and the passing side is extrapolated to it.
    """
    trials = []
    ends = {True: None, False: None}  # verdict: (separation, usable quantity)
    kept = {True: 0, False: 0}  # Illinois: steps in a row that an end was kept

    def take(separation):
        if len(trials) == most_trials:
            raise BracketError(f"no bracket of {resolution} ps after {most_trials} trials (last at {separation:.4g} ps)")
        if not math.isfinite(separation):
            raise BracketError(f"separation {separation} is not a number")
        verdict, quantity = measured(measure, separation)
        trials.append((separation, verdict, quantity))
        side = ends[verdict]
        if side is None or (verdict and separation < side[0]) or (not verdict and separation > side[0]):
            ends[verdict] = (separation, quantity)
            kept[verdict], kept[not verdict] = 0, kept[not verdict] + 1
        return verdict

    def predicted(at, quantity, target=0.0):
        if quantity is None or slope is None or not slope < 0:
            return None
        return at - (quantity - target) / slope

    def measured_slope(first, second):
        """The quantity's change a ps between two trials, or None where it changed by less than QUANTITY_NOISE."""
        if first[1] is None or second[1] is None or second[0] == first[0] or abs(second[1] - first[1]) < QUANTITY_NOISE:
            return None
        return (second[1] - first[1]) / (second[0] - first[0])

    # BRACKET
    if guess is None:
        widened(take, *first, most_widenings)
    else:
        if not math.isfinite(guess):
            raise BracketError(f"guess {guess} is not a number")
        step, at = max(spread, resolution), guess
        if failing is not None:
            if not failing < guess:
                raise BracketError(f"the failing separation {failing:.4g} ps is not below the guess {guess:.4g} ps")
            ends[False] = (failing, None)
        take(at)
        trusted = True  # a predicted step that found no bracket is not repeated; the steps double instead
        while ends[True] is None or ends[False] is None:
            passing = ends[True] is not None
            at, quantity = ends[passing]
            root = predicted(at, quantity, edge if passing else 0.0) if trusted else None
            direction = -1 if passing else 1
            if root is not None and 0 <= direction * (root - at) <= resolution / 2:
                next_at, trusted = at + direction * NEAR * resolution, False
            elif root is not None and direction * (root - at) > 0:
                next_at, trusted = at + direction * min(abs(root - at) + resolution / 2, STEP_CAP_PS), False
            else:
                next_at = at + direction * max(step, NEAR * resolution)
                step = 2 * step
            take(next_at)

    # REGULA FALSI
    width, trusted = ends[True][0] - ends[False][0], True  # a one-sided prediction that missed is not used again
    while width > resolution:
        (low, low_quantity), (high, high_quantity) = ends[False], ends[True]
        if low_quantity is not None and high_quantity is not None:
            weight_low = low_quantity / (2 if kept[False] >= 2 else 1)
            weight_high = high_quantity / (2 if kept[True] >= 2 else 1)
            root, sided = low + (high - low) * weight_low / (weight_low - weight_high), False
        else:
            root, sided = predicted(high, high_quantity, edge) if trusted else None, True
            if root is not None and not low < root < high:
                root = None
        if width <= 2 * NEAR * resolution:
            at = min(max((low + high) / 2 if root is None else root, high - NEAR * resolution), low + NEAR * resolution)
        elif root is None:
            at = (low + high) / 2
        elif root - low > high - root:
            at = root - resolution / 2
        else:
            at = root + resolution / 2
        at = min(max(at, low + resolution / 50), high - resolution / 50)
        verdict = take(at)
        if sided and root is not None and width > 2 * NEAR * resolution and verdict != (at > root):
            trusted = False
        previous, width = width, ends[True][0] - ends[False][0]
        if width > previous / 2 and width > resolution and not (sided and root is None):
            (low, _), (high, _) = ends[False], ends[True]
            take((low + high) / 2)
            width = ends[True][0] - ends[False][0]
        if ends[False][1] is not None and ends[True][1] is not None:
            slope = measured_slope(ends[False], ends[True]) or slope

    # The slope passed on is the bracket's where both ends have a quantity. At a cliff it is the passing side's, from
    # its two lowest passing trials, and the quantity at the passing end becomes the edge for the next point.
    slope, edge = None, 0.0
    if ends[False][1] is not None and ends[True][1] is not None:
        slope = measured_slope(ends[False], ends[True])
    elif ends[True][1] is not None:
        edge = ends[True][1]
        passing = sorted((at, quantity) for at, verdict, quantity in trials if verdict and quantity is not None)[:2]
        if len(passing) == 2:
            slope = measured_slope(*passing)
    return Found(ends[True][0], ends[False][0], len(trials), slope, edge, trials)


def predict(known, rows, columns, i, j):
    """The value at (i, j) of a table from the entries known so far, {(i, j): value}; None where none is near.

    A plane through three neighbours where a row before and a column beside are known, else a straight line through
    two neighbours in the row or the column, else the nearest neighbour.
    """
    def line(near, far, axis, at, first, second):
        return known[near] + (known[near] - known[far]) * (axis[at] - axis[first]) / (axis[first] - axis[second])

    for side in (-1, 1):
        corner, beside, above = (i - 1, j + side), (i, j + side), (i - 1, j)
        if corner in known and beside in known and above in known:
            return known[above] + known[beside] - known[corner]
    for side in (-1, 1):
        if (i, j + side) in known and (i, j + 2 * side) in known:
            return line((i, j + side), (i, j + 2 * side), columns, j, j + side, j + 2 * side)
    if (i - 1, j) in known and (i - 2, j) in known:
        return line((i - 1, j), (i - 2, j), rows, i, i - 1, i - 2)
    for near in ((i, j - 1), (i, j + 1), (i - 1, j)):
        if near in known:
            return known[near]
    return None


# CONFIRMATION ABOVE A FLAT PASSING END

FLAT_SPAN_PS = 1.0  # passing trials at least this far apart show whether the quantity is flat; also the confirming step
MOST_CONFIRMATIONS = 4  # steps of one walk above a flat passing end
MOST_WALKS = 4  # walks of one point, each after a failure found by the last


def is_flat(trials, value, change):
    """Whether a search's trials [(separation, verdict, quantity)] show the rule's quantity flat above value, its passing
    end: moving by less than change a ps between value and the nearest passing trial at least FLAT_SPAN_PS above it,
    or, where there is none, between the highest failing trial and value. A quantity that rises above value is flat."""
    if not (isinstance(change, (int, float)) and change > 0):
        raise ValueError(f"flatness of {change!r} a ps is no bound")
    passing = sorted((at, quantity) for at, verdict, quantity in trials if verdict and quantity is not None and at >= value)
    if not passing or passing[0][0] != value:
        return False
    above = [each for each in passing if each[0] - value >= FLAT_SPAN_PS]
    if above:
        at, quantity = above[0]
        return (passing[0][1] - quantity) / (at - value) < change
    failing = [(at, quantity) for at, verdict, quantity in trials if not verdict and quantity is not None and at < value]
    if failing:
        at, quantity = max(failing)
        return (quantity - passing[0][1]) / (value - at) < change
    return False


def walk(measure, value, change, most=MOST_CONFIRMATIONS):
    """Trials above a passing value in steps of FLAT_SPAN_PS until one passes with the quantity at least change below
    its limit, or most of them have passed: (the first failing separation or None, the trials)."""
    trials, at = [], value
    for _ in range(most):
        at += FLAT_SPAN_PS
        verdict, quantity = measured(measure, at)
        trials.append((at, verdict, quantity))
        if not verdict:
            return at, trials
        if quantity is not None and quantity <= -change:
            break
    return None, trials


def confirmed(measure, found, change, first=FIRST_BRACKET_PS, resolution=RESOLUTION_PS, walked=False):
    """found, or the search upward from the least failure above it, where its trials show the quantity flat at the
    passing end (or at once, with walked). Each failure found by a walk starts a search from there, whose end is
    judged again; the trials of every search and walk are kept in the history."""
    history = list(found.history)
    for _ in range(MOST_WALKS):
        if not (walked or is_flat(history, found.value, change)):
            return dataclasses.replace(found, history=history, trials=len(history))
        walked = False
        failure, trials = walk(measure, found.value, change)
        history += trials
        if failure is None:
            return dataclasses.replace(found, history=history, trials=len(history))
        found = falsi(measure, failure + NEAR * resolution, found.slope, first=first, failing=failure, edge=found.edge,
                      resolution=resolution)
        history += found.history
    raise BracketError(f"failures above each passing end after {MOST_WALKS} walks (last at {found.value:.4g} ps)")
