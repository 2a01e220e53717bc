import math

PUSHOUT = 0.10  # delay may be this much above its relaxed value
RAIL = 0.10  # share of VDD an output may sit from its rail, or move while it holds


def settled(final, level):
    """final is the output's last value as a share of VDD; level the rail it should be at."""
    return math.isfinite(final) and abs(final - level) <= RAIL


def captured(final, level, delay, relaxed):
    """Flop setup and hold, latch setup: the output settles to the new value no later than 10 % past relaxed."""
    if not math.isfinite(relaxed) or relaxed <= 0:
        raise ValueError(f"relaxed delay {relaxed} is no delay")
    return settled(final, level) and math.isfinite(delay) and delay <= (1 + PUSHOUT) * relaxed


def held(lowest, highest, final, level):
    """Latch hold: the output stays within 10 % of VDD of its rail the whole window, and ends there."""
    values = (lowest, highest, final)
    if not all(map(math.isfinite, values)):
        return False
    moved = level - lowest if level else highest
    return moved < RAIL and settled(final, level)
