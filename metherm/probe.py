from . import rules
from .bench import FAST_PS, MeasurementError
from .stimulus import PS, Edge, edge_span


class ProbeError(MeasurementError):
    """The cell's description disagrees with its transistors."""


def swings(bench):
    """Output swing (share of VDD) by clock level {0, 1}, with data rising and falling while the clock is held.

    The swing is the smaller of the output's moves over data's high and low phases, so an output that is still
    settling from power-up does not count as following data.
    """
    cell, found = bench.cell, {}
    load = bench.smallest_load
    data, side = cell.probe_pins()
    for level in (0, 1):
        rising = Edge(data, bench.powered + 60 * PS * bench.pace, True, FAST_PS * PS)
        falling = Edge(data, rising.at + bench.settle(load), False, FAST_PS * PS)
        watch, high = edge_span(rising, bench.thresholds)[0], edge_span(falling, bench.thresholds)[0]
        point = bench.trial("probe.ctl", "p", {**side, cell.clock: level, data: 0}, [rising, falling], load, watch,
                            falling.at + bench.settle(load), high=f"{high:.6g}")
        try:
            found[level] = rules.following_swing(point["before"], point["high"], point["low"]) / bench.vdd
        except ValueError as error:
            bench.fail(f"the probe with {cell.clock} at {level}: {error}", point)
    return found


def refuse(bench, swings):
    """Raise ProbeError when the swings disagree with the cell's description."""
    cell = bench.cell
    problems = rules.probe_problems(cell.kind, cell.active, swings)
    if problems:
        declared = f"enable {cell.group['enable']}" if cell.kind == "latch" else f"clocked_on {cell.group['clocked_on']}"
        raise ProbeError(f"{cell.name} at {bench.condition.name} disagrees with its description: {cell.output} swing "
                         f"{100 * swings[0]:.2f} % of VDD with {cell.clock} low and {100 * swings[1]:.2f} % with "
                         f"{cell.clock} high, against the declared {declared} ({'; '.join(problems)})")
