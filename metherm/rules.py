import math

PUSHOUT = 0.10  # delay may be this much above its relaxed value
RAIL = 0.10  # share of VDD an output may sit from its rail, or move while it holds
# A rule's quantity is flat where it moves by less than 1 % of its limit a ps: the delay limit is 1.1 times relaxed, the
# excursion limit 10 % of VDD.
FLAT = 0.01
PUSHOUT_FLAT = FLAT * (1 + PUSHOUT)
HOLD_FLAT = FLAT * RAIL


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


def pushout_excess(final, level, delay, relaxed):
    """How far the delay is past its limit, as a share of the relaxed delay (at most 0 where captured passes), or None
    where the output did not settle to level."""
    if not math.isfinite(relaxed) or relaxed <= 0:
        raise ValueError(f"relaxed delay {relaxed} is no delay")
    if not (settled(final, level) and math.isfinite(delay)):
        return None
    return delay / relaxed - (1 + PUSHOUT)


def hold_excess(lowest, highest, final, level):
    """How far the output's move toward the other rail is past its limit, as a share of VDD (below 0 where held
    passes), or None where the output did not end at level."""
    values = (lowest, highest, final)
    if not all(map(math.isfinite, values)) or not settled(final, level):
        return None
    return (level - lowest if level else highest) - RAIL


PASSING = 0.90  # share of VDD a transparent latch's output must follow data by


def following_swing(before, high, low):
    """How far the output follows data (volts): the smaller of its moves over data's high phase and its low phase.

    before, high and low are the output at the start of data's rise, fall and at the end. An output that moves one way
    only, as one still settling from power-up does, follows by nothing.
    """
    values = (before, high, low)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"the output was not measured at each phase: {values}")
    return min(abs(high - before), abs(high - low))


def probe_problems(kind, active, swings):
    """Disagreements between a cell's description and its output swings; empty when they agree.

    swings maps the clock level (0, 1) to the output's swing as a share of VDD while data rose and fell. A latch must
    follow data at its enable level active (at least 90 % of VDD) and not at the other (under 10 %); a flop at neither.
    """
    if set(swings) != {0, 1}:
        raise ValueError(f"the probe needs a swing at both clock levels, not at {sorted(swings)}")
    problems = []
    for level in (0, 1):
        swing = swings[level]
        if not math.isfinite(swing) or swing < 0:
            raise ValueError(f"swing {swing} with the clock at {level} is no swing")
        clock = "high" if level else "low"
        if kind == "latch" and level == active:
            if swing < PASSING:
                problems.append(f"with the clock {clock} the output follows data by {100 * swing:.1f} % of VDD, "
                                f"where its enable needs at least {100 * PASSING:.0f} %")
        elif swing >= RAIL:
            problems.append(f"with the clock {clock} the output follows data by {100 * swing:.1f} % of VDD, "
                            f"where it must hold (under {100 * RAIL:.0f} %)")
    return problems
