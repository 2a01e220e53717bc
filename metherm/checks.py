import bisect
import concurrent.futures
import dataclasses
import hashlib
import itertools
import json
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from . import cells as cellmodel
from . import characterise, constraints, delay, kit, passive, pulse, search, states, stopping, store
from .bench import FF, ROOT, Bench, MeasurementError, arc_key, environment
from .states import HISTORIES
from .ngspice import SimulationError, measures, spiceinit

# LIMITS
DELAY_SHARE = 0.05  # delay and slew: 5 % or 2 ps, whichever is larger
DELAY_PS = 2.0
CONSTRAINT_PS = 2.0
ENERGY_SHARE = 0.05  # internal energy: 5 % or 0.5 fJ
ENERGY_FJ = 0.5
# Most flop energies sit below 0.5 fJ, where 5 % or 0.5 fJ passes a halved or edge-swapped table, so the second
# simulation holds entries above 0.4 fJ to 5 % with a 0.02 fJ floor.
SECOND_ABOVE_FJ = 0.4
SECOND_FLOOR_FJ = 0.02
SECOND_POINTS = 3
MARGIN_PS = 2.0  # a written constraint must pass 2 ps above and fail 2 ps below (or one resolution below)
MOST_ROUNDS = 2  # rounds of adding index points to a table that misses

CHECK_FILES = ["metherm/checks.py", "decks/second_energy.sp", "fixed_points.toml"]
FIXED_POINTS = ROOT / "fixed_points.toml"
FIXED_KEYS = {"cell": str, "condition": str, "pin": str, "related_pin": str, "timing_type": str, "when": str,
              "table": str, "at": list}


class CheckError(Exception):
    pass


def fixed_points(path, cell_name, condition_name):
    """The fixed points of path for one cell at one condition, each a [[point]] entry with every key of FIXED_KEYS;
    an entry with another key, a missing one, a value of the wrong type or a position that is no pair of slews (one
    for a pulse width) is refused."""
    import tomllib

    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    if set(data) - {"point"} or not isinstance(data.get("point", []), list):
        raise CheckError(f"{path}: only [[point]] entries are read")
    found = []
    for entry in data.get("point", []):
        if not isinstance(entry, dict) or set(entry) != set(FIXED_KEYS):
            raise CheckError(f"{path}: a point needs exactly the keys {', '.join(FIXED_KEYS)}: {entry}")
        for key, kind in FIXED_KEYS.items():
            if not isinstance(entry[key], kind):
                raise CheckError(f"{path}: {key} of {entry} must be a {kind.__name__}")
        at = entry["at"]
        if not (1 <= len(at) <= 2 and all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                                         for value in at)):
            raise CheckError(f"{path}: at of {entry} must be one or two slews in ps")
        if entry["table"] not in ("rise_constraint", "fall_constraint"):
            raise CheckError(f"{path}: table of {entry} must be rise_constraint or fall_constraint")
        if (entry["cell"], entry["condition"]) == (cell_name, condition_name):
            found.append({**entry, "at": tuple(float(value) for value in at)})
    return found


# INTERPOLATION

def _interval(index, value):
    """(i, fraction) of value in index[i]..index[i + 1]; past either end the end interval is extended."""
    if len(index) < 2 or any(not b > a for a, b in zip(index, index[1:])):
        raise ValueError(f"index {index} is not a rising list of two or more values")
    if not math.isfinite(value):
        raise ValueError(f"{value} is no table position")
    i = max(0, min(bisect.bisect_right(index, value) - 1, len(index) - 2))
    return i, (value - index[i]) / (index[i + 1] - index[i])


def interpolate(indices, values, point):
    """A table's value at point, linear in each axis between the index values around it, as OpenSTA reads it."""
    rows = [values] if len(indices) == 1 else values
    shape = [len(index) for index in indices] if len(indices) == 2 else [1, len(indices[0])]
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise ValueError(f"values do not fit indices of {shape}")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise ValueError("the table holds a value that is not finite")
    if len(indices) == 1:
        i, t = _interval(indices[0], point[0])
        return (1 - t) * values[i] + t * values[i + 1]
    (i, t), (j, u) = _interval(indices[0], point[0]), _interval(indices[1], point[1])
    return ((1 - t) * (1 - u) * values[i][j] + t * (1 - u) * values[i + 1][j]
            + (1 - t) * u * values[i][j + 1] + t * u * values[i + 1][j + 1])


def entry_below(index, value):
    """The index of the grid entry at or below value (the last but one past the end), as interpolate takes it."""
    return _interval(index, value)[0]


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def unseen_positions(indices, every=False):
    """Off-grid points of a delay, slew or energy table.

    One axis: the middle of every interval. Two axes: the diagonal midpoints and the last interval of each axis at the
    first interval of the other; with every, the middle of every cell of the grid.
    """
    if len(indices) == 1:
        return [(value,) for value in midpoints(indices[0])]
    rows, columns = midpoints(indices[0]), midpoints(indices[1])
    if every:
        return list(itertools.product(rows, columns))
    points = list(zip(rows, columns))
    for extra in ((rows[-1], columns[0]), (rows[0], columns[-1])):
        if extra not in points:
            points.append(extra)
    return points


def stray(index, values, interval):
    """(share of interval along index, size) where the chord across that interval strays most from the curve through
    the entries at its ends and the one before it, values along index (ps). The curve is the exponential through the
    three (a + b e^(-kx)), whose stray ranked first both rows that the study of the last intervals
    (reports/chord_study.md) found past the bound, and whose share found a row's largest error about as well as the
    middle did. Where the two differences have opposite signs or one is zero, or the bend is too sharp for an
    exponential of a bounded rate, it is the parabola through them, whose stray is largest at the middle. The first
    interval has no entry before it, and is taken as straight."""
    if len(index) != len(values) or not 0 <= interval < len(index) - 1:
        raise ValueError(f"interval {interval} of {len(index)} index values and {len(values)} entries")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("the table holds a value that is not finite")
    if interval == 0:
        return 0.5, 0.0
    (x0, x1, x2), (y0, y1, y2) = index[interval - 1:interval + 2], values[interval - 1:interval + 2]
    before, width = x1 - x0, x2 - x1
    near, far = y1 - y0, y2 - y1
    bend = far / width - near / before
    parabola = 0.5, abs(bend) / ((before + width) / 2) * width * width / 8
    if near * far <= 0:
        return parabola

    def ratio(shape):
        # (y2 - y1) / (y1 - y0) of the exponential that bends by shape over the interval; it falls as shape rises
        if abs(shape) < 1e-9:
            return width / before
        return math.exp(-shape * before / width) * math.expm1(-shape) / math.expm1(-shape * before / width)

    # Exponents stay within 40 so that nothing overflows; a bend sharper than that takes the parabola.
    limit = 40.0 / max(1.0, before / width)
    target = far / near
    if not ratio(limit) < target < ratio(-limit):
        return parabola
    low, high = -limit, limit
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) > target else (low, middle)
    shape = (low + high) / 2
    if abs(shape) < 1e-6:
        return 0.5, 0.0
    share = math.log(shape / -math.expm1(-shape)) / shape
    return share, abs(far) * abs(math.expm1(-shape * share) / math.expm1(-shape) - share)


def ranked_strays(index, lines, interval):
    """[(stray, row)] of lines [(row, values along index)] for one interval, the largest stray first. Strays that
    agree to a millionth of a ps are ties, which go to the earlier row, so that rounding in the fit never changes the
    rows chosen."""
    return sorted(((stray(index, line, interval), row) for row, line in lines), key=lambda each: -round(each[0][1], 6))


STRAY_ROWS = 2  # rows of the other axis, a table and axis, whose last intervals CI checks (the release run: every row)


def constraint_positions(indices, values, base, every=False):
    """Off-grid points of a constraint table ((data, clock) slews, or (slew,) of a pulse width) and the axes that each
    would grow: a diagonal midpoint and the centre of the last cell in both axes, where the entries at the largest
    slews can twist (DHLx1's setup of a falling D at tt 0.55 V -40 C was 5.25 ps pessimistic at 256.41/282.72 ps), and
    the points of largest stray (stray) along the last interval of each axis and along both intervals beside each
    index value that the table gained over base, each at the STRAY_ROWS grid rows of the other axis with the largest
    stray there (every: at every row). A pulse width has one axis, with the middle of its middle interval as well.
    """
    rows = [values] if len(indices) == 1 else values
    found = []
    if len(indices) == 1:
        slews = midpoints(indices[0])
        found.append(((slews[len(slews) // 2],), (0,)))
    else:
        middles = [midpoints(index) for index in indices]
        middle = min(map(len, middles)) // 2
        found += [((middles[0][middle], middles[1][middle]), (0, 1)), ((middles[0][-1], middles[1][-1]), (0, 1))]
    for axis, index in enumerate(indices):
        gained = [at for at, value in enumerate(index) if value not in base[axis]]
        intervals = sorted({len(index) - 2, *(at - 1 for at in gained if at > 0),
                            *(at for at in gained if at < len(index) - 1)})
        if len(indices) == 1:
            lines = [(None, rows[0])]
        elif axis == 0:
            lines = [(column, [row[column] for row in rows]) for column in range(len(indices[1]))]
        else:
            lines = list(enumerate(rows))
        for interval in intervals:
            ranked = ranked_strays(index, lines, interval)
            for (share, _), other in ranked if every else ranked[:STRAY_ROWS]:
                point = [0.0] * len(indices)
                point[axis] = round(index[interval] + share * (index[interval + 1] - index[interval]), 2)
                if other is not None:
                    point[1 - axis] = indices[1 - axis][other]
                found.append((tuple(point), (axis,)))
    return list(dict.fromkeys(found))


def near_bound(written, direct):
    """Whether a constraint's error passes its bound by less than the search's resolution, so that a search at that
    resolution can pass an error up to one resolution past the bound (2.4 ps as 2.0)."""
    error, bound = abs(written - direct), allowed("constraint", direct)
    return bound - search.RESOLUTION_PS < error <= bound


def margin_positions(indices):
    """Grid positions (i, j) of the four corners and the centre; (i,) of both ends and the centre of one axis."""
    if len(indices) == 1:
        last = len(indices[0]) - 1
        return [(0,), (last,), (last // 2,)]
    last_row, last_column = len(indices[0]) - 1, len(indices[1]) - 1
    return [(0, 0), (0, last_column), (last_row, 0), (last_row, last_column), (last_row // 2, last_column // 2)]


# BOUNDS

FINE_PS = 0.1  # resolution of an unseen constraint searched again near its bound


def allowed(kind, direct, written=0.0):
    """The bound on |written - direct| for a figure of kind delay (also slew), constraint, energy or second."""
    if not math.isfinite(direct):
        raise ValueError(f"the direct value {direct} is not finite")
    if kind == "delay":
        return max(DELAY_SHARE * abs(direct), DELAY_PS)
    if kind == "constraint":
        return CONSTRAINT_PS
    if kind == "energy":
        return max(ENERGY_SHARE * abs(direct), ENERGY_FJ)
    if kind == "second":
        above = max(abs(direct), abs(written)) > SECOND_ABOVE_FJ
        return max(ENERGY_SHARE * abs(direct), SECOND_FLOOR_FJ if above else ENERGY_FJ)
    raise ValueError(f"no bound for {kind!r}")


@dataclasses.dataclass
class Finding:
    """One written (or interpolated) value against a direct run."""

    check: str  # unseen or second
    group: str  # key of the timing or power group
    table: str  # cell_rise, rise_constraint, fall_power, ...
    point: tuple  # slew, load or data slew, clock slew
    kind: str  # delay, constraint, energy or second
    written: float
    direct: float
    axes: tuple = None  # the axes that a miss grows; every axis where None

    @property
    def error(self):
        return self.written - self.direct

    @property
    def bound(self):
        return allowed(self.kind, self.direct, self.written)

    @property
    def ratio(self):
        if not math.isfinite(self.written):
            raise ValueError(f"{self.group} {self.table} at {self.point}: written value {self.written} is not finite")
        return abs(self.error) / self.bound

    @property
    def passed(self):
        return self.ratio <= 1.0

    def text(self):
        unit = "ps" if self.kind in ("delay", "constraint") else "fJ"
        share = f", {100 * abs(self.error / self.direct):.2f} %" if self.direct else ""
        return (f"{self.group} {self.table} at {', '.join(f'{value:g}' for value in self.point)}: written "
                f"{self.written:.4g} against {self.direct:.4g} {unit} ({self.error:+.3g} {unit}{share}; "
                f"bound {self.bound:.3g} {unit})")


@dataclasses.dataclass
class Margin:
    """A written constraint run directly 2 ps above in every history (must pass), and below in the history that set
    it: 2 ps below must fail, or else, where a failing band narrower than 2 ps lets it pass, one search resolution
    below must (near, run only then)."""

    group: str
    table: str
    point: tuple
    written: float
    above: bool
    below: bool
    near: bool | None = None
    history: str = HISTORIES[0]

    @property
    def passed(self):
        decided = isinstance(self.above, bool) and isinstance(self.below, bool)
        if not decided or (self.below and not isinstance(self.near, bool)):
            raise ValueError(f"{self.group} {self.table} at {self.point}: undecided ({self.above}, {self.below}, {self.near})")
        return self.above and not (self.below and self.near)

    def text(self):
        below = f"{'passes' if self.below else 'fails'} at -{MARGIN_PS:g} ps"
        if self.below:
            below += f" and {'passes' if self.near else 'fails'} at -{search.RESOLUTION_PS:g} ps"
        return (f"{self.group} {self.table} at {', '.join(f'{value:g}' for value in self.point)}: {self.written:.4g} ps "
                f"{'passes' if self.above else 'fails'} at +{MARGIN_PS:g} ps in every history, {below} ({self.history})")


def worst(findings):
    """The finding furthest past (or closest to) its bound; None for none."""
    found = None
    for finding in findings:
        if found is None or finding.ratio > found.ratio:
            found = finding
    return found


# DIRECT RUNS

def groups_of(tables):
    """(delay groups as (timing, power), constraint groups, passive power groups) of a cell's tables."""
    power = {group["key"]: group for group in tables["power"]}
    delay = [(group, power[group["key"]]) for group in tables["timing"] if group["key"] in power]
    constraint = [group for group in tables["timing"] if group["key"] not in power]
    passive = [group for group in tables["power"] if group["template"].startswith("passive")]
    return delay, constraint, passive


class Checker:
    """Direct runs against one cell's tables at one condition, in one bench session."""

    def __init__(self, bench, tables, share=(0, 1)):
        self.bench, self.tables = bench, tables
        self.share = share  # (k, n): this checker takes the k-th of every n groups of each kind
        self.arcs = {arc_key(arc): arc for arc in bench.cell.arcs}
        leakage = tables["leakage"]
        bench.leakage_power = sum(state["value"] for state in leakage) / len(leakage) * 1e-12
        bench.chosen = characterise.stored_states(tables)
        self.transients = {"unseen": 0, "margin": 0, "second": 0, "fixed": 0}

    def arc(self, key):
        if key not in self.arcs:
            raise CheckError(f"{self.bench.cell.name}: tables name group {key!r}, which cells.toml does not describe")
        return self.arcs[key]

    def search(self, group, table):
        """The direct search of a constraint group's table: (level or pin edge, *point, start) to ps. It runs first in
        the history that set the entry below and left of the point, and raises that value in the others."""
        arc = self.arc(group["key"])

        def histories(point):
            entry = group["histories"][table]
            for index, value in zip(group["indices"], point):
                entry = entry[entry_below(index, value)]
            level = 1 if table == "rise_constraint" else 0
            return sorted(constraints.histories_of(self.bench, arc, level), key=lambda history: history != entry)

        if arc.timing_type == cellmodel.PULSE:
            return lambda level, slew, start: pulse.point(self.bench, arc, level, slew, start, histories((slew,)))
        return lambda rising, data_slew, clock_slew, start: constraints.point(
            self.bench, arc, rising, data_slew, clock_slew, start, histories((data_slew, clock_slew)))

    def finer(self, group, level, point, value):
        """A constraint group's point searched again to FINE_PS below value, which the search found passing, over
        every side state and history."""
        measures = [measure for history in self.histories(group, level)
                    for measure in self.measures(group, level, point, history)]
        return constraints.finer(self.bench, measures, value, FINE_PS)

    def base(self, group):
        """The index values that a constraint group starts from before any growth: the kit template's, and for a pulse
        width those of pulse.default_slews."""
        if group["template"].startswith("mpw"):
            return [pulse.default_slews(self.bench.header)]
        return self.bench.header["templates"][group["template"]]["indices"]

    def histories(self, group, level):
        """The histories of a constraint group's table of level (1 for rise_constraint)."""
        return constraints.histories_of(self.bench, self.arc(group["key"]), level)

    def measures(self, group, level, point, history):
        """The measures of a constraint group at one point after history, one for each side state that its when
        allows, and in the moved history one for each free input of each."""
        arc = self.arc(group["key"])
        if arc.timing_type == cellmodel.PULSE:
            return pulse.point_measures(self.bench, arc, level, *point, history)
        return constraints.point_measures(self.bench, arc, level, *point, history)

    def judges(self, group, level, point, history):
        """The pass tests of a constraint group at one point after history, one for each side state that its when
        allows (and free input, in the moved history): the verdicts of measures."""
        return [constraints.passes_of(measure) for measure in self.measures(group, level, point, history)]

    def mine(self, groups):
        number, shares = self.share
        return [group for index, group in enumerate(groups) if index % shares == number]

    def counted(self, check, function, *arguments):
        before = self.bench.session.transients
        try:
            return function(*arguments)
        finally:
            self.transients[check] += self.bench.session.transients - before

    def unseen(self, every=False):
        bench, found = self.bench, []
        delay_groups, constraint_groups, passive_groups = map(self.mine, groups_of(self.tables))
        for timing, power in delay_groups:
            arc = self.arc(timing["key"])
            for point, rising in itertools.product(unseen_positions(timing["indices"], every), (1, 0)):
                edge = "rise" if rising else "fall"
                measured = self.counted("unseen", delay.output_edge, bench, arc, rising, *point)
                for table, source, kind, value in ((f"cell_{edge}", timing, "delay", measured[0]),
                                                   (f"{edge}_transition", timing, "delay", measured[1]),
                                                   (f"{edge}_power", power, "energy", measured[2])):
                    written = interpolate(source["indices"], source["tables"][table], point)
                    found.append(Finding("unseen", timing["key"], table, point, kind, written, value))
        for group in constraint_groups:
            for table, level in (("rise_constraint", 1), ("fall_constraint", 0)):
                if table not in group["tables"]:
                    continue
                searched = self.search(group, table)
                positions = constraint_positions(group["indices"], group["tables"][table], self.base(group), every)
                if every:
                    positions += [(point, None) for point in unseen_positions(group["indices"], True)]
                for point, axes in dict.fromkeys(positions):
                    written = interpolate(group["indices"], group["tables"][table], point)
                    value = self.counted("unseen", searched, level, *point, written)
                    if near_bound(written, value):
                        value = self.counted("unseen", self.finer, group, level, point, value)
                    found.append(Finding("unseen", group["key"], table, point, "constraint", written, value, axes))
        for group in passive_groups:
            positions = unseen_positions(group["indices"], every)
            if len(group["tables"]) == 2:
                state = passive.state_of(bench, group["when"], group["pin"], "rise_power")
                measured = self.counted("unseen", passive.sweep, bench, group["pin"], state, [point[0] for point in positions])
            else:
                (table, _), = group["tables"].items()
                state = passive.state_of(bench, group["when"], group["pin"], table)
                measured = {(table, point[0]): self.counted("unseen", passive.energy, bench, group["pin"], state, point[0])
                            for point in positions}
            for table, values in group["tables"].items():
                for point in positions:
                    found.append(Finding("unseen", group["key"], table, point, "energy",
                                         interpolate(group["indices"], values, point), measured[(table, point[0])]))
        return found

    def fixed(self, points):
        """Each of points (fixed_points) of this checker's share against a direct search over every side state and
        history, searched again to FINE_PS where it lies within a resolution of its bound; they grow no table."""
        groups = {group["key"]: group for group in groups_of(self.tables)[1]}
        found = []
        for point in self.mine(points):
            key = "/".join((point["pin"], point["related_pin"], point["timing_type"], point["when"]))
            if key not in groups or point["table"] not in groups[key]["tables"]:
                raise CheckError(f"{self.bench.cell.name}: the fixed point {point} names no table of its tables")
            group, table = groups[key], point["table"]
            if len(point["at"]) != len(group["indices"]):
                raise CheckError(f"{self.bench.cell.name}: the fixed point {point} has not the table's {len(group['indices'])} axes")
            level = 1 if table == "rise_constraint" else 0
            written = interpolate(group["indices"], group["tables"][table], point["at"])
            value = self.counted("fixed", self.search(group, table), level, *point["at"], written)
            if near_bound(written, value):
                value = self.counted("fixed", self.finer, group, level, point["at"], value)
            found.append(Finding("fixed", key, table, point["at"], "constraint", written, value))
        return found

    def margins(self):
        """Each written constraint 2 ps above in every side state and history, where every one must pass, and below in
        the history that set it, where at least one state (the most demanding) must fail at minus 2 ps or, failing
        that, at one search resolution below."""
        found = []
        for group in self.mine(groups_of(self.tables)[1]):
            for table, level in (("rise_constraint", 1), ("fall_constraint", 0)):
                if table not in group["tables"]:
                    continue
                for position in margin_positions(group["indices"]):
                    point = tuple(index[at] for index, at in zip(group["indices"], position))
                    written, history = group["tables"][table][position[0]], group["histories"][table][position[0]]
                    if len(position) == 2:
                        written, history = written[position[1]], history[position[1]]
                    if history not in self.histories(group, level):
                        raise CheckError(f"{group['key']} {table} at {point}: history {history!r} is none of its own")
                    # Each stops at the first state that settles it: one failure above, one failure below.
                    above = True
                    for each in self.histories(group, level):
                        judges = self.counted("margin", self.judges, group, level, point, each)
                        above = above and all(self.counted("margin", passes, written + MARGIN_PS) for passes in judges)
                    setting = self.counted("margin", self.judges, group, level, point, history)
                    below = all(self.counted("margin", passes, written - MARGIN_PS) for passes in setting)
                    near = all(self.counted("margin", passes, written - search.RESOLUTION_PS) for passes in setting) if below else None
                    found.append(Margin(group["key"], table, point, written, above, below, near, history))
        return found

    def second(self, folder):
        """Three entries of every arc's internal-power table, and of the passive table of each pin and edge that holds
        the pin's largest energy, against a separate, longer simulation of each."""
        bench, found = self.bench, []
        delay_groups, _, passive_groups = groups_of(self.tables)
        for timing, power in self.mine(delay_groups):
            arc = self.arc(timing["key"])
            for table in ("rise_power", "fall_power"):
                rising = table == "rise_power"
                for i, j in second_positions(power["tables"][table]):
                    slew, load = power["indices"][0][i], power["indices"][1][j]
                    levels, edges, _, watch, stop = delay.edge_stimulus(bench, arc, rising, slew, load)
                    value = second_energy(bench, folder / f"{len(found):03d}", levels, edges, watch, stop, load,
                                          "rise" if rising else "fall")
                    found.append(Finding("second", power["key"], table, (slew, load), "second",
                                         power["tables"][table][i][j], value))
        for group, table in self.mine(largest_passive(passive_groups)):
            values = group["tables"][table]
            state = passive.state_of(bench, group["when"], group["pin"], table)
            for _, i in second_positions([values]):
                slew = group["indices"][0][i]
                levels, edges, watch, stop, load = passive.stimulus(bench, group["pin"], state, slew)
                value = second_energy(bench, folder / f"{len(found):03d}", levels, edges, watch, stop, load,
                                      "stay" + str(state["out"]))
                found.append(Finding("second", group["key"], table, (slew,), "second", values[i], value))
        self.transients["second"] += len(found)
        return found


SHARES = 2  # bench sessions of one cell's checks, run side by side in threads


def largest_passive(passive):
    """(group, table) of each pin and edge: the passive table that holds the largest energy in magnitude."""
    found = {}
    for group in passive:
        for table, values in group["tables"].items():
            key = (group["pin"], table)
            if key not in found or max(map(abs, values)) > max(map(abs, found[key][0]["tables"][table])):
                found[key] = (group, table)
    return list(found.values())


def second_positions(values):
    """Three entries of a table: those above 0.4 fJ in magnitude first, spread over the table, then the largest."""
    entries = [(i, j) for i, row in enumerate(values) for j, _ in enumerate(row)]
    above = [entry for entry in entries if abs(values[entry[0]][entry[1]]) > SECOND_ABOVE_FJ]
    if len(above) >= SECOND_POINTS:
        last = len(above) - 1
        return [above[round(last * share)] for share in (0, 0.5, 1)]
    rest = sorted((entry for entry in entries if entry not in above), key=lambda entry: -abs(values[entry[0]][entry[1]]))
    return above + rest[:SECOND_POINTS - len(above)]


# SECOND SIMULATION OF INTERNAL ENERGY

LONG_WINDOW = 2e-9  # at 0.70 V and tt; scaled by the bench's pace
# A step limit of 2 ps moved a DFFHQNx1 CLK-QN energy by 0.0006 fJ against 0.35 ps, at a sixth of the cost.
FLOOR_STEP = 2e-12


def second_energy(bench, folder, levels, edges, watch, stop, load, output):
    """Internal energy (fJ) of one point from a deck of its own, run alone in batch mode.

    The supply charge is integrated from the start of the event over a window 2 ns (scaled by the condition's pace)
    longer than the bench's, at a step limit a tenth of the bench's or 2 ps, whichever is larger. The state's own
    quiescent current at the end of that window stands in for leakage, and a rising output's C VDD V(final) is taken
    off. output is rise, fall, stay0 or stay1: the run must show it.
    """
    end = stop + LONG_WINDOW * bench.pace
    fields = {"models": kit.path(kit.MODELS[bench.condition.process]), "netlist": bench.netlist, "cell": bench.cell.name,
              "ports": bench.ports, "output": bench.cell.output, "temp": bench.condition.temp, "vdd": bench.vdd,
              "condition": bench.condition.name, "sources": bench.sources(levels, edges), "load": load * FF,
              "watch": watch, "end": end, "quiet": end - (end - stop) / 10, "step": (stop - watch) / 1000,
              "limit": max((stop - watch) / 500, FLOOR_STEP)}
    values = run_second(folder, environment().get_template("second_energy.sp").render(**fields))
    return internal_energy(values, bench.vdd, load * FF, end - watch, output)


def run_second(folder, text):
    """Run a second-simulation deck in batch mode; its measures by name. A failed run or measure is an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "second.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(folder)), preexec_fn=stopping.session)
    (folder / "second.log").write_text(done.stdout + done.stderr)
    lines = (done.stdout + done.stderr).splitlines()
    trouble = [line for line in lines if "too small" in line or "singular" in line.lower() or "aborted" in line
               or "interrupted" in line]
    if done.returncode != 0 or trouble:
        raise SimulationError(f"second simulation in {folder} failed: {(trouble or lines[-3:] or ['no output'])[0]}")
    found = measures(lines, ["charge", "quiescent", "start", "final"])
    missing = [name for name, value in found.items() if not math.isfinite(value)]
    if missing:
        raise SimulationError(f"second simulation in {folder}: {', '.join(missing)} not measured")
    return found


def internal_energy(values, vdd, load, window, output):
    """fJ from the supply charge, less the quiescent current over the window and a rising output's load energy.

    values holds charge (C through the supply source, negative while it delivers), quiescent (A), start and final
    (output volts). output is rise, fall, stay0 or stay1, and the output must have done that.
    """
    start, final = values["start"] / vdd, values["final"] / vdd
    levels = {"rise": (0, 1), "fall": (1, 0), "stay0": (0, 0), "stay1": (1, 1)}
    if output not in levels:
        raise ValueError(f"output {output!r} is none of {', '.join(levels)}")
    wanted = levels[output]
    if abs(start - wanted[0]) > 0.1 or abs(final - wanted[1]) > 0.1:
        raise CheckError(f"the output went from {start:.3f} to {final:.3f} of VDD, not {output}")
    energy = -vdd * values["charge"] + vdd * values["quiescent"] * window
    if output == "rise":
        energy -= load * vdd * values["final"]
    return energy / FF


# ONE CELL

def checks_hash():
    digest = hashlib.sha256(characterise.method_hash().encode())
    for name in CHECK_FILES:
        digest.update((ROOT / name).read_bytes())
    return digest.hexdigest()


def tables_hash(tables):
    return hashlib.sha256(json.dumps(tables, sort_keys=True).encode()).hexdigest()


def result_path(build, condition_name, cell_name):
    return Path(build) / "checks" / condition_name / f"{cell_name}.json"


def grow(grid, misses):
    """Add the off-grid position of each miss to its group's indices, on the axes that the miss grows; returns the
    groups that grew."""
    grown = set()
    for miss in misses:
        indices = grid[miss.group]
        for axis, value in enumerate(miss.point):
            if miss.axes is not None and axis not in miss.axes:
                continue
            if value not in indices[axis]:
                indices[axis] = sorted(indices[axis] + [value])
                grown.add(miss.group)
    return grown


def summary(findings, margins):
    """Per check: the worst finding or margin and the count of misses."""
    found = {}
    parts = {"unseen_delay": ("unseen", "delay"), "unseen_constraint": ("unseen", "constraint"),
             "unseen_energy": ("unseen", "energy"), "second": ("second", "second"), "fixed": ("fixed", "constraint")}
    for name, (check, kind) in parts.items():
        chosen = [finding for finding in findings if finding.check == check and finding.kind == kind]
        if chosen:
            top = worst(chosen)
            found[name] = {"points": len(chosen), "misses": sum(not each.passed for each in chosen),
                            "worst": top.text(), "worst_ratio": round(top.ratio, 4)}
    if margins:
        failed = [margin for margin in margins if not margin.passed]
        near = [margin for margin in margins if margin.passed and margin.below]
        passing = "every point passes at +2 ps in every history and fails at -2 ps" if not near else (
            f"every point passes at +2 ps in every history; {len(near)} pass at -2 ps and fail at "
            f"-{search.RESOLUTION_PS:g} ps, as {near[0].text()}")
        found["margin"] = {"points": len(margins), "misses": len(failed), "worst": failed[0].text() if failed else passing}
    return found


def check_cell(cell, condition, header, build, every=False):
    """Run the own checks of one cell at one condition, growing a table that misses for at most two rounds.

    Returns the result, also written to build/checks/CONDITION/CELL.json: verdict pass or left_out, the findings
    that miss, a summary per check and the transients spent.
    """
    build = Path(build)
    source = build / "tables" / cell.name / f"{condition.name}.json"
    if not source.exists():
        raise CheckError(f"no tables for {cell.name} at {condition.name}: run metherm characterise first")
    tables = store.read_json(source)
    out = result_path(build, condition.name, cell.name)
    method = checks_hash() + (" every" if every else "")
    if out.exists():
        try:
            earlier = store.read_json(out)
        except store.StoreError as error:
            print(f"metherm: {error}; checked again", file=sys.stderr, flush=True)
            earlier = {}
        if isinstance(earlier, dict) and earlier.get("method") == method and earlier.get("tables") == tables_hash(tables):
            return earlier
    started, rounds, grown_transients = time.time(), 0, 0
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = {"unseen": 0, "margin": 0, "second": 0, "fixed": 0}
    points = fixed_points(FIXED_POINTS, cell.name, condition.name)
    while True:
        # The groups of each kind are shared out over sessions that run side by side, each driven by a thread of
        # its own while its ngspice runs.
        folder = build / "runs" / cell.name / condition.name / f"check{rounds}"
        benches = [Bench(cell, condition, header, build / "kit", folder / f"share{share}") for share in range(SHARES)]
        try:
            stored = states.stage(cell, condition, header, build)
            for bench in benches:
                bench.stored = stored
                bench.start()
            checkers = [Checker(bench, tables, (share, SHARES)) for share, bench in enumerate(benches)]
            with concurrent.futures.ThreadPoolExecutor(SHARES) as pool:
                findings = [finding for part in pool.map(lambda checker: checker.unseen(every), checkers) for finding in part]
                misses = [finding for finding in findings if not finding.passed]
                if not misses or rounds == MOST_ROUNDS:
                    margins = [margin for part in pool.map(Checker.margins, checkers) for margin in part]
                    findings += [finding for part in pool.map(lambda checker: checker.second(checker.bench.run_folder / "second"),
                                                              checkers) for finding in part]
                    findings += [finding for part in pool.map(lambda checker: checker.fixed(points), checkers)
                                 for finding in part]
            for checker in checkers:
                for check, count in checker.transients.items():
                    spent[check] += count
        except (SimulationError, MeasurementError) as error:
            raise CheckError(f"{cell.name} at {condition.name}: a direct run failed: {error}") from None
        finally:
            for bench in benches:
                bench.close()
        if not misses or rounds == MOST_ROUNDS:
            break
        grid = characterise.load_grid(build, cell.name)
        for group in tables["timing"] + tables["power"]:
            grid.setdefault(group["key"], [list(index) for index in group["indices"]])
        grown = grow(grid, misses)
        path = characterise.grid_path(build, cell.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        store.write_text(path, json.dumps({name: grid[name] for name in sorted(grown | set(characterise.load_grid(build, cell.name)))},
                                          indent=1) + "\n")
        rounds += 1
        print(f"{cell.name} at {condition.name}: round {rounds} adds index points to {', '.join(sorted(grown))}; "
              f"misses: {'; '.join(miss.text() for miss in misses)}", flush=True)
        tables = characterise.run(cell, condition, header, build, known=tables)
        grown_transients += tables["grown_transients"]
    # Every ngspice process of the check (sessions, second simulations, grown tables) has ended and been waited for.
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = now.ru_utime + now.ru_stime - children.ru_utime - children.ru_stime
    failed = [finding for finding in findings if not finding.passed] + [margin for margin in margins if not margin.passed]
    result = {"cell": cell.name, "condition": condition.name, "method": method, "tables": tables_hash(tables),
              "verdict": "left_out" if failed else "pass", "rounds": rounds,
              "misses": [miss.text() for miss in failed], "summary": summary(findings, margins),
              "transients": {**spent, "grown": grown_transients}, "ngspice_seconds": round(cpu, 2),
              "characterisation": {"transients": tables["transients"], "ngspice_seconds": tables["ngspice_seconds"],
                                   "search": [{"group": group["key"], "table": table, **figures} for group in tables["timing"]
                                              for table, figures in group.get("search", {}).items()]},
              "seconds": round(time.time() - started, 1)}
    out.parent.mkdir(parents=True, exist_ok=True)
    store.write_text(out, json.dumps(result, indent=1) + "\n")
    return result


def passed(build, condition_name, cell_name):
    """True when the cell's checks at the condition passed on the tables now built; False when they left it out."""
    out = result_path(build, condition_name, cell_name)
    source = Path(build) / "tables" / cell_name / f"{condition_name}.json"
    if not out.exists() or not source.exists():
        raise CheckError(f"{cell_name} at {condition_name} has no check result: run metherm check first")
    result = store.read_json(out)
    if result.get("tables") != tables_hash(store.read_json(source)):
        raise CheckError(f"the check result of {cell_name} at {condition_name} is for other tables: run metherm check again")
    if result["verdict"] not in ("pass", "left_out"):
        raise CheckError(f"{out}: verdict {result['verdict']!r} is neither pass nor left_out")
    return result["verdict"] == "pass"


# REPORT

def report(results, condition, run):
    """Markdown: per cell the verdict and transients, then per check the worst point."""
    lines = [f"# Own checks at {condition}", "", f"Generated by metherm check ({run}).", "",
             "| cell | verdict | rounds | unseen | margin | second | fixed | grown | ngspice core-s |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda each: each["cell"]):
        spent = result["transients"]
        lines.append(f"| {result['cell']} | {result['verdict']} | {result['rounds']} | {spent['unseen']} | "
                     f"{spent['margin']} | {spent['second']} | {spent['fixed']} | {spent['grown']} | "
                     f"{result['ngspice_seconds']} |")
    titles = {"unseen_delay": "Unseen points of delay and slew tables", "unseen_constraint": "Unseen points of setup, hold and pulse-width tables",
              "unseen_energy": "Unseen points of internal-power tables", "margin": "Constraints at plus and minus 2 ps",
              "second": "Internal energy against a second simulation",
              "fixed": "Fixed points (fixed_points.toml) against direct searches"}
    for check, title in titles.items():
        lines += ["", f"## {title}", "", "| cell | points | misses | worst |", "|---|---|---|---|"]
        for result in sorted(results, key=lambda each: each["cell"]):
            figures = result["summary"].get(check)
            if figures:
                lines.append(f"| {result['cell']} | {figures['points']} | {figures['misses']} | {figures['worst']} |")
    lines += ["", "## Constraint search in characterisation", "",
              "Transients of each setup, hold and pulse-width table that the characterisation searched, relaxed runs "
              "and the corners' other histories included. Where two histories differed at a corner by more than the "
              "resolution, both were run at every point of the table, and the table names them.", "",
              "| cell | group | table | points | every point in | transients | a point |", "|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=lambda each: each["cell"]):
        for entry in result["characterisation"]["search"]:
            if entry["points"]:
                lines.append(f"| {result['cell']} | {entry['group']} | {entry['table']} | {entry['points']} | "
                             f"{', '.join(entry['replayed']) or 'none'} | {entry['transients']} | "
                             f"{entry['transients'] / entry['points']:.2f} |")
    misses = [(result["cell"], miss) for result in results for miss in result["misses"]]
    lines += ["", "## Misses", ""] + ([f"- {cell}: {miss}" for cell, miss in misses] or ["None."])
    return "\n".join(lines) + "\n"
