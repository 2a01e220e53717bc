import math

FIRST_BRACKET_PS = (-100.0, 200.0)
FIRST_PULSE_PS = (0.5, 200.0)  # widths; the low end is also the least width tried
NEIGHBOUR_PS = 5.0
RESOLUTION_PS = 0.5
MOST_STEPS = 10
MOST_WIDENINGS = 4


class BracketError(Exception):
    pass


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
    for _ in range(most_steps + widenings):
        if high - low < resolution:
            break
        middle = (low + high) / 2
        if judge(middle):
            high = middle
        else:
            low = middle
    return high
