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
