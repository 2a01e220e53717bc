import pytest

from metherm import cells, conditions, constraints, rules, search, states
from metherm.bench import Bench, MeasurementError

SWITCHED, IDLE, MOVED = states.HISTORIES
SLEWS = [5.0, 40.0, 320.0]
POSITIONS = [(i, j) for i in range(3) for j in (range(3) if i % 2 == 0 else reversed(range(3)))]
CORNERS = [(0, 0), (0, 2), (2, 0), (2, 2), (1, 1)]


def threshold(boundary, where, seen):
    """A pass test whose quantity falls 0.02 a ps and crosses its limit at boundary."""
    def measure(separation):
        seen.append((where, separation))
        quantity = 0.02 * (boundary - separation)
        return quantity <= 0, quantity

    measure.where, measure.flat = where, rules.PUSHOUT_FLAT
    return measure


@pytest.fixture()
def bench(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    return Bench(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "run")  # no session


def searched(bench, boundaries):
    """The table search over synthetic points; boundaries[history][position] is a list over side states, and the
    histories are those of boundaries, in the order of states.HISTORIES."""
    seen = []

    def measures_of(position, history):
        return [threshold(boundary, (history, position, number), seen)
                for number, boundary in enumerate(boundaries[history][position])]

    def guess_of(found, position):
        return search.predict(found, SLEWS, SLEWS, *position)

    histories = [history for history in states.HISTORIES if history in boundaries]
    found, setters, replayed = constraints.searched_table(bench, POSITIONS, measures_of, guess_of,
                                                          search.FIRST_BRACKET_PS, CORNERS, histories)
    return found, setters, replayed, seen


def test_each_point_takes_the_larger_history_where_the_corners_differ(bench):
    switched = {(i, j): [10.0 + 4 * i + 2 * j] for i, j in POSITIONS}
    # idle is the larger at three points (a corner among them) and the smaller at the rest
    larger = {(0, 0), (0, 1), (1, 2)}
    idle = {position: [value[0] + (3.0 if position in larger else -3.0)] for position, value in switched.items()}
    found, histories, replayed, _ = searched(bench, {SWITCHED: switched, IDLE: idle})
    assert replayed == [SWITCHED, IDLE]
    for position in POSITIONS:
        expected = max(switched[position][0], idle[position][0])
        assert expected <= found[position] <= expected + search.RESOLUTION_PS, position
        assert histories[position] == (IDLE if position in larger else SWITCHED), position


def test_the_larger_side_state_and_history_in_either_order(bench):
    for states in ((0.0, 1.5), (1.5, 0.0)):
        switched = {position: [20.0 + states[0], 20.0 + states[1]] for position in POSITIONS}
        idle = {position: [24.0 + states[1], 24.0 + states[0]] for position in POSITIONS}
        found, histories, replayed, _ = searched(bench, {SWITCHED: switched, IDLE: idle})
        assert replayed == [SWITCHED, IDLE] and set(histories.values()) == {IDLE}
        assert all(25.5 <= value <= 25.5 + search.RESOLUTION_PS for value in found.values()), found


def test_a_table_whose_corners_agree_is_not_replayed(bench):
    switched = {(i, j): [10.0 + 4 * i + 2 * j] for i, j in POSITIONS}
    idle = {position: [value[0] - 0.2] for position, value in switched.items()}
    idle[(0, 1)] = [switched[(0, 1)][0] + 3.0]  # a difference away from the corners is not looked for
    found, histories, replayed, seen = searched(bench, {SWITCHED: switched, IDLE: idle})
    assert replayed == []
    assert {where[1] for where, _ in seen if where[0] == IDLE} == set(CORNERS)
    assert histories[(0, 1)] == SWITCHED and found[(0, 1)] < idle[(0, 1)][0]


def test_a_third_history_that_differs_at_a_corner_is_run_at_every_point(bench):
    """One history sits 2 ps under switched at the corners and 2 ps over it at (0, 1) and (1, 2), and the other within
    a tenth of a ps of switched everywhere: the first is run at every point and sets those two, the second is run
    only at the corners. Either of moved and idle takes either part."""
    switched = {(i, j): [10.0 + 4 * i + 2 * j] for i, j in POSITIONS}
    larger = {(0, 1), (1, 2)}
    differing = {position: [value[0] + (2.0 if position in larger else -2.0)] for position, value in switched.items()}
    close = {position: [value[0] - 0.1] for position, value in switched.items()}
    for far, near in ((MOVED, IDLE), (IDLE, MOVED)):
        found, histories, replayed, seen = searched(bench, {SWITCHED: switched, far: differing, near: close})
        assert replayed == [history for history in states.HISTORIES if history in (SWITCHED, far)], far
        assert {where[1] for where, _ in seen if where[0] == far} == set(POSITIONS)
        assert {where[1] for where, _ in seen if where[0] == near} == set(CORNERS)
        for position in POSITIONS:
            expected = max(switched[position][0], differing[position][0])
            assert expected <= found[position] <= expected + search.RESOLUTION_PS, (far, position)
            assert histories[position] == (far if position in larger else SWITCHED), (far, position)


def test_the_largest_of_three_histories_in_every_order(bench):
    """Each history leads in turn by 1.5 ps at every point, so the table takes it at every point."""
    for leader in states.HISTORIES:
        boundaries = {history: {position: [20.0 + (1.5 if history == leader else 0.0)] for position in POSITIONS}
                      for history in states.HISTORIES}
        found, histories, _, _ = searched(bench, boundaries)
        assert set(histories.values()) == {leader}, leader
        assert all(21.5 <= value <= 21.5 + search.RESOLUTION_PS for value in found.values()), (leader, found)


def test_a_garbled_replay_fails_the_point(bench):
    def garbled(separation):
        return None, 0.1

    garbled.where, garbled.flat = "garbled", rules.PUSHOUT_FLAT
    with pytest.raises(MeasurementError, match="pass test gave"):
        constraints.raised(bench, [garbled], 20.0, None, search.FIRST_BRACKET_PS)
