import math

import pytest

from metherm import rules, search


def threshold(at):
    return lambda separation: separation >= at


def test_bisection_finds_the_least_passing_separation():
    found = search.bisect(threshold(12.3), -100, 200)
    assert 12.3 <= found < 12.3 + search.RESOLUTION_PS


def test_bracket_just_under_the_stop_is_not_split():
    assert search.bisect(threshold(10.2), 10.0, 10.49) == 10.49


def test_bracket_just_over_the_stop_is_split_once():
    assert search.bisect(threshold(10.2), 10.0, 10.51) == pytest.approx(10.255)


def test_bracket_is_widened_below_and_above():
    assert -700 <= search.bisect(threshold(-700), -100, 200) < -700 + search.RESOLUTION_PS
    assert 900 <= search.bisect(threshold(900), -100, 200) < 900 + search.RESOLUTION_PS


def test_bracket_that_never_holds_fails():
    with pytest.raises(search.BracketError, match="still passing"):
        search.bisect(lambda separation: True, -100, 200)
    with pytest.raises(search.BracketError, match="still failing"):
        search.bisect(lambda separation: False, -100, 200)


def test_a_measure_that_could_not_be_taken_fails():
    with pytest.raises(search.BracketError):
        search.bisect(lambda separation: None, -100, 200)
    with pytest.raises(search.BracketError):
        search.bisect(threshold(0), math.nan, 200)


def test_pushout_rule_at_its_limit():
    relaxed = 50.0
    assert rules.captured(1.0, 1, 54.99, relaxed)
    assert not rules.captured(1.0, 1, 55.01, relaxed)
    assert not rules.captured(1.0, 1, math.nan, relaxed)
    with pytest.raises(ValueError):
        rules.captured(1.0, 1, 50.0, math.nan)


def test_settled_rule_at_its_limit():
    assert rules.captured(0.905, 1, 50, 50) and not rules.captured(0.895, 1, 50, 50)
    assert rules.captured(0.095, 0, 50, 50) and not rules.captured(0.105, 0, 50, 50)
    assert not rules.settled(math.nan, 1)


def test_hold_rule_reads_the_excursion_toward_the_other_rail():
    assert rules.held(0.91, 1.0, 1.0, 1) and not rules.held(0.89, 1.0, 1.0, 1)
    assert rules.held(0.0, 0.09, 0.0, 0) and not rules.held(0.0, 0.11, 0.0, 0)
    # the excursion is read on the side away from the rail, whichever extreme is larger
    assert not rules.held(0.85, 1.02, 1.0, 1) and not rules.held(-0.02, 0.15, 0.0, 0)
    assert not rules.held(0.95, 1.0, 0.85, 1)
    assert not rules.held(math.nan, 1.0, 1.0, 1)


# REGULA FALSI

def pushout(boundary, per_ps=0.02, unsettled_below=None):
    """A rule's pass test and quantity: the quantity falls by per_ps a ps of separation and is 0 at boundary."""
    seen = []

    def measure(separation):
        seen.append(separation)
        if unsettled_below is not None and separation < unsettled_below:
            return False, None
        quantity = per_ps * (boundary - separation)
        return quantity <= 0, quantity

    measure.seen = seen
    return measure


def closes(found, boundary):
    return (found.low < boundary <= found.value and found.value - found.low <= search.RESOLUTION_PS)


def test_falsi_from_the_first_bracket_ends_on_a_half_ps_bracket():
    found = search.falsi(pushout(12.3))
    assert closes(found, 12.3)
    assert found.trials < 12  # bisection from -100 to 200 takes 12 here


def test_falsi_from_a_good_guess_takes_two_or_three_trials():
    for guess in (12.0, 12.5, 12.9, 11.1):
        found = search.falsi(pushout(12.3), guess=guess, slope=-0.02)
        assert closes(found, 12.3) and found.trials <= 3, (guess, found)


def test_falsi_with_a_wrong_slope_still_closes():
    for slope in (-0.2, -0.002, None):
        found = search.falsi(pushout(12.3), guess=20.0, slope=slope)
        assert closes(found, 12.3), slope


def test_falsi_secant_step_landing_in_the_failing_region():
    boundary = 30.0
    seen = []

    def measure(separation):
        # pushout climbs steeply toward small separations, so a secant across the bracket lands short of the zero
        seen.append(separation)
        quantity = math.exp((boundary - separation) / 3.0) - 1
        return quantity <= 0, quantity

    found = search.falsi(measure)
    assert closes(found, boundary)
    inside = seen[2:]
    assert any(separation < boundary for separation in inside)


def test_falsi_where_the_failing_side_has_no_quantity():
    found = search.falsi(pushout(12.3, unsettled_below=11.0), guess=25.0, slope=-0.02)
    assert closes(found, 12.3)
    found = search.falsi(pushout(12.3, unsettled_below=12.3))
    assert closes(found, 12.3)


def test_falsi_against_bisection_over_a_table():
    rows = [5, 10, 20, 40, 80, 160, 320]
    columns = [5, 10, 20, 40, 80, 160, 320]

    def boundary(i, j):
        return 20 + 0.06 * rows[i] - 0.03 * columns[j] + 0.0001 * rows[i] * columns[j]

    known, trials, slope = {}, 0, None
    for i in range(7):
        for j in (range(7) if i % 2 == 0 else range(6, -1, -1)):
            guess = search.predict(known, rows, columns, i, j)
            found = search.falsi(pushout(boundary(i, j)), guess=guess, slope=slope)
            bisected = search.bisect(lambda separation: separation >= boundary(i, j), -100, 200)
            assert abs(found.value - bisected) <= search.RESOLUTION_PS and closes(found, boundary(i, j))
            known[(i, j)], slope, trials = found.value, found.slope, trials + found.trials
    assert trials / 49 <= 4, trials / 49


def test_falsi_garbled_or_missing_measures_fail():
    for bad in (None, (None, 0.1), (True,), ("yes", -1.0), (True, math.nan)):
        with pytest.raises(search.BracketError):
            search.falsi(lambda separation, bad=bad: bad)
    with pytest.raises(search.BracketError):
        search.falsi(pushout(0), guess=math.nan)
    with pytest.raises(search.BracketError, match="not a range"):
        search.falsi(pushout(0), first=(200, -100))


def test_falsi_that_never_brackets_fails_by_count():
    with pytest.raises(search.BracketError, match="still passing"):
        search.falsi(lambda separation: (True, -1.0))
    with pytest.raises(search.BracketError, match="trials"):
        search.falsi(lambda separation: (False, None), guess=0.0)


def test_falsi_bracket_just_inside_and_just_past_the_resolution():
    # a zero predicted within 0.25 ps of the pass is closed by one trial 0.49 ps below it; one further away takes
    # a trial past the zero and one to close
    found = search.falsi(pushout(10.26, per_ps=1.0), guess=10.5, slope=-1.0)
    assert found.trials == 2 and closes(found, 10.26)
    found = search.falsi(pushout(10.24, per_ps=1.0), guess=10.5, slope=-1.0)
    assert found.trials == 3 and closes(found, 10.24)


def test_falsi_quantity_of_the_wrong_sign_is_not_used():
    def measure(separation):
        return separation >= 12.3, 5.0  # a positive quantity where the rule passes is no guide

    found = search.falsi(measure, guess=20.0, slope=-0.02)
    assert closes(found, 12.3)


def test_prediction_from_neighbours():
    rows, columns = [1, 2, 4], [10, 20, 40]
    known = {(0, 0): 1.0, (0, 1): 2.0, (1, 1): 5.0}
    assert search.predict(known, rows, columns, 1, 0) == pytest.approx(4.0)  # plane through three neighbours
    assert search.predict(known, rows, columns, 0, 2) == pytest.approx(4.0)  # line in the row, unequal spacing
    assert search.predict({(0, 0): 3.0, (1, 0): 5.0}, rows, columns, 2, 0) == pytest.approx(9.0)  # line in the column
    assert search.predict({(0, 2): 7.0}, rows, columns, 0, 1) == 7.0
    assert search.predict({}, rows, columns, 0, 0) is None


def test_rule_quantities_agree_with_the_verdicts_at_their_limits():
    relaxed = 50.0
    for delay in (54.99, 55.01):
        quantity = rules.pushout_excess(1.0, 1, delay, relaxed)
        assert (quantity <= 0) == rules.captured(1.0, 1, delay, relaxed)
    assert rules.pushout_excess(0.85, 1, 50.0, relaxed) is None  # not settled
    assert rules.pushout_excess(1.0, 1, math.nan, relaxed) is None
    with pytest.raises(ValueError):
        rules.pushout_excess(1.0, 1, 50.0, 0.0)
    for lowest in (0.91, 0.89):
        quantity = rules.hold_excess(lowest, 1.0, 1.0, 1)
        assert (quantity < 0) == rules.held(lowest, 1.0, 1.0, 1)
    assert rules.hold_excess(0.0, 0.11, 0.0, 0) == pytest.approx(0.01)  # read toward the other rail, for a low output
    assert rules.hold_excess(0.95, 1.0, 0.85, 1) is None and rules.hold_excess(math.nan, 1.0, 1.0, 1) is None


def test_falsi_from_a_known_failing_separation():
    # the other side state of a point fails at the value found in the first, so its search starts just above it
    found = search.falsi(pushout(12.3), guess=12.5, slope=-0.02, failing=12.1)
    assert found.trials == 1 and closes(found, 12.3) and found.low == 12.1
    found = search.falsi(pushout(14.0), guess=12.5, slope=-0.02, failing=12.1)
    assert closes(found, 14.0)
    with pytest.raises(search.BracketError, match="not below"):
        search.falsi(pushout(14.0), guess=12.5, failing=12.5)


def test_falsi_takes_no_slope_from_a_flat_quantity():
    # a pulse passes at -0.1 whatever its width, up to noise; a slope read from that noise once sent a search along
    # this row of widths (DHLx1 at tt_0p55v_m40c) to a width of -18 ps at the fifth slew
    slews, widths = [5, 10, 20, 40, 80, 160, 320], [26.996, 27.934, 31.996, 45.434, 69.496, 108.56, 172.62]
    found, last, spread, seen = {}, None, 0.0, []
    for j, width in enumerate(widths):
        def measure(at, width=width):
            seen.append(at)
            return (at >= width, -0.1 + 1e-6 * math.sin(7 * at) if at >= width else None)

        guess = search.predict(found, [0], slews, 0, j)
        result = search.falsi(measure, guess, last.slope if last else None, first=search.FIRST_PULSE_PS, spread=spread,
                              edge=last.edge if last else 0.0)
        assert closes(result, width) and result.slope is None
        found[(0, j)], last, spread = result.value, result, 0.0 if guess is None else abs(result.value - guess)
    assert min(seen) >= search.FIRST_PULSE_PS[0]


# CONFIRMATION ABOVE A FLAT PASSING END

def profile(points):
    """A rule's pass test whose quantity runs straight between the (separation, quantity) points."""
    seen = []

    def measure(separation):
        seen.append(separation)
        for (left, low), (right, high) in zip(points, points[1:]):
            if left <= separation <= right:
                quantity = low + (high - low) * (separation - left) / (right - left)
                return quantity <= 0, quantity
        raise AssertionError(f"{separation} is off the profile")

    measure.seen, measure.flat = seen, rules.PUSHOUT_FLAT
    return measure


# Passes at 48.1 to 48.3 ps, fails from 48.4 to 51.5 ps and passes from 51.6 ps on, moving under 1 % of its limit a ps
# throughout, as DHLx1's D-Q pushout did at 160/320 ps and tt_0p55v_m40c under the coarse step.
TWICE = [(-100.0, 2.0), (40.0, 0.02), (47.9, 0.001), (48.2, -0.0005), (48.5, 0.0005), (51.5, 0.0005), (51.6, -0.0002),
         (60.0, -0.02), (300.0, -0.1)]


@pytest.mark.parametrize("guess", [None, 40.0, 48.2, 60.0])
def test_a_quantity_that_crosses_its_limit_twice_is_confirmed_from_either_side(guess):
    measure = profile(TWICE)
    found = search.falsi(measure, guess, -0.002 if guess else None)
    found = search.confirmed(measure, found, measure.flat)
    assert 51.5 < found.value <= 51.6 + search.RESOLUTION_PS, (guess, found.value, measure.seen)
    assert found.trials == len(measure.seen)


def test_a_steep_passing_end_is_not_confirmed():
    measure = pushout(12.3)
    measure.flat = rules.PUSHOUT_FLAT
    found = search.falsi(measure, 20.0, -0.02)
    assert search.confirmed(measure, found, measure.flat).trials == found.trials


def test_flatness_at_its_limit_in_either_order():
    change = rules.PUSHOUT_FLAT
    for moved, flat in ((0.99 * change, True), (1.01 * change, False)):
        above = [(10.0, True, -0.001), (11.0, True, -0.001 - moved)]  # passing trials 1 ps apart
        assert search.is_flat(above, 10.0, change) == flat
        assert search.is_flat(above[::-1], 10.0, change) == flat
        bracket = [(9.5, False, 0.5 * moved - 0.001), (10.0, True, -0.001)]  # only the bracket
        assert search.is_flat(bracket, 10.0, change) == flat
    # passing trials under 1 ps apart show nothing; a quantity that rises above the passing end is flat
    assert not search.is_flat([(10.0, True, -0.001), (10.9, True, -0.001)], 10.0, change)
    assert search.is_flat([(10.0, True, -0.02), (12.0, True, -0.01)], 10.0, change)
    assert not search.is_flat([(10.0, True, None), (12.0, True, -0.5)], 10.0, change)
    with pytest.raises(ValueError):
        search.is_flat([], 10.0, 0.0)


def test_a_walk_stops_at_a_failure_or_when_clear_of_the_limit():
    measure = profile(TWICE)
    failure, trials = search.walk(measure, 48.2, measure.flat)
    assert failure == 49.2 and len(trials) == 1
    failure, trials = search.walk(measure, 51.6, measure.flat)
    assert failure is None and len(trials) == search.MOST_CONFIRMATIONS
    failure, trials = search.walk(pushout(12.3), 12.3, rules.PUSHOUT_FLAT)
    assert failure is None and len(trials) == 1
    with pytest.raises(search.BracketError):
        search.walk(lambda separation: (True, math.nan), 10.0, rules.PUSHOUT_FLAT)
    with pytest.raises(search.BracketError):
        search.walk(lambda separation: None, 10.0, rules.PUSHOUT_FLAT)
