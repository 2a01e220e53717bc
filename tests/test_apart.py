import json
import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy
import pytest

from metherm import kit
from metherm.ngspice import spiceinit

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "samples"
PS = 1e-12

LOAD_FF = 0.72  # smallest load index of the kit's delay template
RESOLUTION_PS = 0.25
PUSHOUT = 1.10
RAIL = 0.10  # of VDD

# TIME LINE
SUPPLY_PS = 50.0
GAP_PS = 300.0  # after each priming ramp
PRIMING_SLEW_PS = 20.0  # pins whose slew the point does not give
SETTLE_PS = 600.0
RELAXED_PS = 1000.0
# Stack nodes that priming leaves away from their rails relax over microseconds. With DHLx1 at -40 C, the D-Q delay
# moved by 0.03 ps between 8 and 16 us of hold and by under 0.005 ps between 16 and 32 us.
IDLE_HOLD_PS = 16e6
WIDENINGS = 4

# STEPS
# ngspice cuts the step to a tenth at every breakpoint and doubles it from there, so breakpoints SPACING_PS apart keep
# every step of a measured window under about 0.55 of the spacing. Each run checks its steps against MAX_STEP_PS.
SPACING_PS = 1.8
MAX_STEP_PS = 1.0
MARGIN_PS = 300.0  # tight steps after each constrained ramp
# With free steps while the supply comes up, ngspice stopped 35 of 56 power-up states of the four cells with
# "Timestep too small". Breakpoints every 5 ps from 0 V to the end of priming start all of them.
PRIMING_STEP_PS = 5.0
# In the hold, longer steps made ngspice reject points for want of convergence (SDFHx1 with 100 ns steps: over 100
# rejected points and twice the Newton iterations). KLU in place of the default solver crawled there for minutes.
COARSE_STEP_PS = 25000.0
OPTIONS = "method=gear reltol=1e-4 abstol=1e-10"


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temperature: float


NOMINAL = Condition("tt_0p70v_25c", "tt", 0.70, 25.0)
COLD = Condition("tt_0p55v_m40c", "tt", 0.55, -40.0)


class DeckError(Exception):
    pass


# STIMULUS

def ramp(slew):
    """0-100 % time of a straight ramp whose 10-90 % slew is given."""
    return slew / 0.8


def waveform(start, edges, dc=False):
    """PWL points (ps, fraction of VDD) of an input at level start, moved by edges of (50 % time, rising, slew).

    An input that starts high comes up with the supply, or with dc is at its level from time 0, where ngspice's DC
    operating point starts the deck. Where a ramp begins before the one ahead of it ends, the two meet where their
    straight lines cross, so a pulse narrower than its ramps is a runt with the same 50 % points.
    """
    points = [(0.0, float(start))] if dc else [(0.0, 0.0), (SUPPLY_PS, 1.0)] if start else [(0.0, 0.0)]
    level = start
    for at, rising, slew in edges:
        if rising == level:
            raise ValueError(f"an edge at {at} ps does not change the level {level}")
        half = ramp(slew) / 2
        begin, end = (at - half, float(level)), (at + half, float(rising))
        if begin[0] < points[-1][0] - 0.002:
            if len(points) < 2:
                raise ValueError(f"the edge at {at} ps begins before the supply is up")
            (time0, volts0), (time1, volts1) = points[-2], points[-1]
            slope0 = (volts1 - volts0) / (time1 - time0)
            slope1 = (end[1] - begin[1]) / (end[0] - begin[0])
            crossing = (begin[1] - volts0 + slope0 * time0 - slope1 * begin[0]) / (slope0 - slope1)
            if not time0 < crossing < end[0]:
                raise ValueError(f"the edge at {at} ps overlaps more than the ramp ahead of it")
            points[-1] = (crossing, volts0 + slope0 * (crossing - time0))
        elif begin[0] > points[-1][0] + 0.002:
            points.append(begin)
        points.append(end)
        level = rising
    return points


def comb(spans):
    """Times across each span (first, last, spacing), merged; each is a breakpoint, so no step in a span is longer
    than its spacing."""
    times = set()
    for first, last, step in spans:
        count = math.ceil((last - first) / step)
        times.update(round(first + number * step, 3) for number in range(count + 1))
    kept = []
    for time in sorted(times):
        if not kept or time - kept[-1] >= 0.1:
            kept.append(time)
    return kept


def pwl_text(points, vdd):
    times = [round(time, 3) for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"PWL times do not increase: {times}")
    words = [f"{time:.3f}p {volts * vdd:.6g}" for time, (_, volts) in zip(times, points)]
    lines = [" ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# DECK AND RUN

@dataclass
class Run:
    cell: str
    condition: Condition
    sources: dict  # pin: PWL points
    watch: list
    stop: float
    spans: list  # (first, last, spacing) of breakpoints
    dc: bool = False  # the supply at VDD from time 0, and the deck starts at ngspice's DC operating point


@dataclass
class Result:
    time: numpy.ndarray
    volts: dict
    seconds: float


def deck(run, kit_folder):
    ports = json.loads((kit_folder / "cells.json").read_text())[run.cell]["ports"]
    vdd = run.condition.vdd
    lines = [f"* {run.cell} at {run.condition.name}, written apart from the bench",
             f'.include "{kit.path(kit.MODELS[run.condition.process])}"',
             f'.include "{kit_folder / (run.cell + ".sp")}"',
             f".temp {run.condition.temperature:g}",
             f".option {OPTIONS}",
             f"vvdd VDD 0 {vdd:g}" if run.dc else f"vvdd VDD 0 pwl(0 0 {SUPPLY_PS:.3f}p {vdd:g})",
             "vvss VSS 0 0"]
    for pin, points in run.sources.items():
        lines.append(f"v{pin.lower()} {pin} 0 " + pwl_text(points, vdd))
    lines.append("vcomb comb 0 " + pwl_text([(time, 0.0) for time in comb(run.spans)], vdd))
    output = ports[-1]
    lines += [f"xdut {' '.join(ports)} {run.cell}",
              f"cload {output} 0 {LOAD_FF:g}f",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "save " + " ".join(f"v({name.lower()})" for name in run.watch),
              f"tran {MAX_STEP_PS:g}p {run.stop:.3f}p 0 {COARSE_STEP_PS:g}p",
              "wrdata waves.txt " + " ".join(f"v({name.lower()})" for name in run.watch),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, run, kit_folder):
    """Run the deck alone in ngspice batch mode in folder; every printed vector, each line parsed or an error."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(deck(run, kit_folder))
    waves = folder / "waves.txt"
    if waves.exists():
        waves.unlink()
    environment = dict(os.environ, HOME=str(folder))
    with open(folder / "ngspice.out", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.out").read_text(errors="replace")
    # The kit's model cards always draw "Warning: Model issue" for parameters that the OSDI model does not take.
    words = ("error", "timestep too small", "aborted", "singular", "warning")
    problems = [line for line in text.splitlines()
                if any(word in line.lower() for word in words) and not line.startswith("Warning: Model issue")]
    if process.returncode or problems:
        raise DeckError(f"ngspice in {folder}: exit {process.returncode}, {problems[:3]}")
    if not waves.exists():
        raise DeckError(f"ngspice in {folder} wrote no waves")
    lines = waves.read_text().splitlines()
    names = lines[0].split()
    expected = ["time"] + [f"v({name.lower()})" for name in run.watch]
    if names != expected:
        raise DeckError(f"{waves}: columns {names}, not {expected}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DeckError(f"{waves} line {number}: {line!r}") from None
        if len(words) != len(names):
            raise DeckError(f"{waves} line {number}: {len(words)} columns, not {len(names)}")
    table = numpy.array(rows)
    time = table[:, 0] / PS
    if len(time) < 10 or abs(time[-1] - run.stop) > 1e-3 or numpy.any(numpy.diff(time) <= 0):
        raise DeckError(f"{waves}: the time column does not run from 0 to {run.stop} ps")
    volts = {name: table[:, column] / run.condition.vdd for column, name in enumerate(run.watch, 1)}
    return Result(time, volts, usage.ru_utime + usage.ru_stime)


def crossings(time, volts, level, rising):
    above = volts >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    time0, time1, volts0, volts1 = time[index], time[index + 1], volts[index], volts[index + 1]
    return time0 + (level - volts0) * (time1 - time0) / (volts1 - volts0)


def value_at(time, volts, at):
    return float(numpy.interp(at, time, volts))


# CASES

@dataclass(frozen=True)
class Setup:
    cell: str
    condition: Condition
    kind: str  # flop: CLK-output delay, latch: data-output delay
    pin: str
    rising: int
    closing: int  # the clock edge that closes the cell
    output: str
    captured: int
    start: dict  # input levels at power-up
    priming: tuple  # (pin, rising) in order
    # With dc, the deck starts at ngspice's DC operating point of the start levels with the supply up, and the priming
    # holds IDLE_HOLD_PS after its first held_after events (the other stored value, sat in), before the rest.
    dc: bool = False
    held_after: int = None
    late: bool = False  # a flop's hold: the constrained edge comes separation ps after the clock edge


@dataclass(frozen=True)
class Pulse:
    cell: str
    condition: Condition
    level: int  # 0 for a low pulse of CLK
    output: str
    captured: int
    start: dict
    priming: tuple
    dc: bool = False
    held_after: int = None


# DHLx1 opens on CLK high and Q follows D up; DLLx1 opens on CLK low and Q follows D down
V7 = Setup("DHLx1_ASAP7_75t_R", COLD, "latch", "D", 0, 0, "Q", 0, {"CLK": 0, "D": 0}, (("CLK", 1), ("D", 1)))
U5 = Setup("DLLx1_ASAP7_75t_R", NOMINAL, "latch", "D", 1, 1, "Q", 1, {"CLK": 1, "D": 1}, (("CLK", 0), ("D", 0)))
# SDFHx1 stores a 0 and then a 1 through SI; DFFHQNx1 stores a 1 and then a 0, and D rises with CLK high
SCAN = {side: Setup("SDFHx1_ASAP7_75t_R", NOMINAL, "flop", "SI", 0, 1, "QN", 1,
                    {"CLK": 0, "SE": 1, "D": side, "SI": 0},
                    (("CLK", 1), ("CLK", 0), ("SI", 1), ("CLK", 1), ("CLK", 0)))
        for side in (0, 1)}
MPW = Pulse("DFFHQNx1_ASAP7_75t_R", NOMINAL, 0, "QN", 0, {"CLK": 0, "D": 1},
            (("CLK", 1), ("CLK", 0), ("D", 0), ("CLK", 1), ("D", 1)))
# SDFHx1 with SE low and D high before a rising SE (SI low) or a falling D, QN low. Switched: from the DC operating point
# with every input low, a clock pulse stores D's 0 (QN high), D rises, the cell sits in that state for IDLE_HOLD_PS, and
# a clock pulse stores the 1. Idle: from power-up with D high, a clock pulse stores the 1, and the cell sits in it.
SWITCHING = (("CLK", 1), ("CLK", 0), ("D", 1), ("CLK", 1), ("CLK", 0))
SE_SWITCHED = Setup("SDFHx1_ASAP7_75t_R", NOMINAL, "flop", "SE", 1, 1, "QN", 1, {"CLK": 0, "D": 0, "SE": 0, "SI": 0},
                    SWITCHING, dc=True, held_after=3)
SE_IDLE = Setup("SDFHx1_ASAP7_75t_R", NOMINAL, "flop", "SE", 1, 1, "QN", 1, {"CLK": 0, "D": 1, "SE": 0, "SI": 0},
                (("CLK", 1), ("CLK", 0)))
D_SWITCHED = {side: Setup("SDFHx1_ASAP7_75t_R", NOMINAL, "flop", "D", 0, 1, "QN", 1,
                          {"CLK": 0, "D": 0, "SE": 0, "SI": side}, SWITCHING, dc=True, held_after=3) for side in (0, 1)}
D_IDLE = {side: Setup("SDFHx1_ASAP7_75t_R", NOMINAL, "flop", "D", 0, 1, "QN", 1, {"CLK": 0, "D": 1, "SE": 0, "SI": side},
                      (("CLK", 1), ("CLK", 0))) for side in (0, 1)}
# SDFHx1 low pulse with SE low and D and SI high, QN high before it. Moved: from the DC operating point with every input
# low, CLK rises and stores the 0, D rises, the cell sits for IDLE_HOLD_PS with SI low, and then SI rises. Idle: from
# power-up with D and SI high, CLK rises and stores the 0 with D low, D rises, and the cell sits in that state.
SI_MOVED = Pulse("SDFHx1_ASAP7_75t_R", NOMINAL, 0, "QN", 0, {"CLK": 0, "D": 0, "SE": 0, "SI": 0},
                 (("CLK", 1), ("D", 1), ("SI", 1)), dc=True, held_after=2)
SI_STILL = Pulse("SDFHx1_ASAP7_75t_R", NOMINAL, 0, "QN", 0, {"CLK": 0, "D": 0, "SE": 0, "SI": 1}, (("CLK", 1), ("D", 1)))


def primed(case, slews, hold):
    """Edges of the priming sequence by pin, the spans of tight steps that cover it, and the time from which the
    constrained edges may ramp. Idle runs hold the state for hold ps before that time, with coarse steps."""
    edges = {pin: [] for pin in case.start}
    time = GAP_PS if case.dc else SUPPLY_PS + GAP_PS
    spans, first = [], 0.0
    for number, (pin, rising) in enumerate(case.priming):
        if number == case.held_after:
            spans.append((first, time - GAP_PS / 2, PRIMING_STEP_PS))
            time += IDLE_HOLD_PS
            first = time - GAP_PS / 2
        slew = slews.get(pin, PRIMING_SLEW_PS)
        edges[pin].append((time + ramp(slew) / 2, rising, slew))
        time += ramp(slew) + GAP_PS
    spans.append((first, time - GAP_PS / 2, PRIMING_STEP_PS))
    begin = time + hold
    return edges, spans, begin


def pre_state(case):
    """The output's level before the constrained edges."""
    return 1 - case.captured


@dataclass
class Trial:
    passed: bool
    delay: float  # ps, nan where the output made no edge
    final: float  # fraction of VDD
    seconds: float


@dataclass(eq=False)
class Judge:
    """Trials of one case at one point and history, each run in its own folder under folder."""

    case: object
    slews: dict  # pin: slew, ps
    hold: float
    folder: Path
    kit_folder: Path
    spacing: float = SPACING_PS
    step_limit: float = MAX_STEP_PS
    runs: int = 0
    seconds: float = 0.0
    relaxed_delay: float = None

    def run(self, sources, watch, stop, begin, spans, edges):
        """edges: (50 % time, slew) of the constrained edges, each measured with tight steps."""
        self.runs += 1
        windows = [(at - ramp(slew) / 2 - 20.0, min(at + ramp(slew) / 2 + MARGIN_PS, stop), self.spacing)
                   for at, slew in edges]
        run = Run(self.case.cell, self.case.condition, sources, watch, stop, spans + windows, self.case.dc)
        result = simulate(self.folder / f"run{self.runs:03d}", run, self.kit_folder)
        self.seconds += result.seconds
        for first, last, _ in windows:
            inside = (result.time[:-1] >= first) & (result.time[1:] <= last)
            if not inside.any():
                raise DeckError(f"{self.folder}: no time point in the window from {first:.1f} ps")
            step = numpy.diff(result.time)[inside].max()
            if step > self.step_limit:
                raise DeckError(f"{self.folder}: a step of {step:.3f} ps in the window from {first:.1f} ps")
        before = value_at(result.time, result.volts[self.case.output], begin)
        if abs(before - pre_state(self.case)) > RAIL:
            raise DeckError(f"{self.folder / f'run{self.runs:03d}'}: {self.case.output} at {before:.3f} of VDD before "
                            f"the constrained edges, not at {pre_state(self.case)}")
        return result

    # SETUP

    def setup_trial(self, separation):
        """A trial at one separation (ps) between the 50 % points of the data edge and the closing clock edge."""
        case = self.case
        edges, spans, begin = primed(case, self.slews, self.hold)
        data_ramp, clock_ramp = ramp(self.slews[case.pin]), ramp(self.slews["CLK"])
        if case.late:
            clock = begin + max(clock_ramp / 2, data_ramp / 2 + 50.0) + max(0.0, -separation)
            data = clock + separation
        else:
            data = begin + max(data_ramp / 2, clock_ramp / 2 + 50.0)
            clock = data + separation
        if clock - clock_ramp / 2 < begin or data - data_ramp / 2 < begin:
            raise ValueError(f"a separation of {separation} ps puts an edge among the priming edges")
        edges[case.pin].append((data, case.rising, self.slews[case.pin]))
        edges["CLK"].append((clock, case.closing, self.slews["CLK"]))
        stop = max(clock + clock_ramp / 2, data + data_ramp / 2) + SETTLE_PS
        sources = {pin: waveform(case.start[pin], edges[pin], case.dc) for pin in case.start}
        result = self.run(sources, [case.output], stop, begin, spans,
                          [(data, self.slews[case.pin]), (clock, self.slews["CLK"])])
        output = result.volts[case.output]
        found = crossings(result.time, output, 0.5, case.captured)
        found = found[found > begin]
        reference = data if case.kind == "latch" else clock
        delay = found[-1] - reference if len(found) else math.nan
        final = output[-1]
        return delay, final, result.seconds

    def relaxed(self):
        if self.relaxed_delay is None:
            delay, final, _ = self.setup_trial(RELAXED_PS)
            if math.isnan(delay) or abs(final - self.case.captured) > RAIL:
                raise DeckError(f"{self.folder}: the relaxed run did not capture (delay {delay}, final {final:.3f})")
            self.relaxed_delay = delay
        return self.relaxed_delay

    def setup(self, separation):
        limit = PUSHOUT * self.relaxed()
        delay, final, seconds = self.setup_trial(separation)
        passed = not math.isnan(delay) and delay <= limit and abs(final - self.case.captured) <= RAIL
        return Trial(passed, delay, final, seconds)

    # PULSE WIDTH

    def pulse(self, width):
        """A trial of a CLK pulse of width ps between its 50 % points."""
        case = self.case
        slew = self.slews["CLK"]
        edges, spans, begin = primed(case, self.slews, self.hold)
        first = begin + ramp(slew) / 2
        edges["CLK"] += [(first, case.level, slew), (first + width, 1 - case.level, slew)]
        stop = first + width + ramp(slew) / 2 + SETTLE_PS
        sources = {pin: waveform(case.start[pin], edges[pin], case.dc) for pin in case.start}
        result = self.run(sources, [case.output], stop, begin, spans, [(first, slew), (first + width, slew)])
        output = result.volts[case.output]
        near = numpy.abs(output - case.captured) <= RAIL
        after = result.time > begin
        arrived = numpy.nonzero(near & after)[0]
        passed = bool(len(arrived)) and bool(numpy.all(near[arrived[0]:]))
        moved = crossings(result.time, output, 0.5, case.captured)
        moved = moved[moved > begin]
        delay = moved[0] - (first + width) if len(moved) else math.nan
        return Trial(passed, delay, output[-1], result.seconds)


def bisect(passes, low, high, widenings=WIDENINGS, known=None):
    """Least passing value to RESOLUTION_PS between a failing low and a passing high; a bracket that does not hold is
    widened by doubling its distance from the middle, at most widenings times. Returns the value and the trials."""
    trials = dict(known or {})

    def trial(value):
        value = round(value, 4)
        if value not in trials:
            trials[value] = passes(value)
        return trials[value].passed

    middle = (low + high) / 2
    for attempt in range(widenings + 1):
        low_fails = not trial(low)
        high_passes = trial(high)
        if low_fails and high_passes:
            break
        if attempt == widenings:
            tried = sorted((key, item.passed) for key, item in trials.items())
            raise DeckError(f"no bracket after {widenings} widenings: {tried}")
        if not low_fails:
            low = middle - 2 * (middle - low)
        if not high_passes:
            high = middle + 2 * (high - middle)
    while high - low > RESOLUTION_PS:
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return round(high, 4), trials


def largest(judges, kind, written):
    """The largest least-passing value over judges (histories and side states). The first is bisected from written
    minus 3 ps to plus 3 ps, widened where that does not bracket. Each other one is tried at that value and, where it
    fails, bisected upward from it.
    Returns the value and, by judge, its own value or the value at which it passed."""
    def passes(judge):
        return judge.setup if kind == "setup" else judge.pulse

    leader, others = judges[0], judges[1:]
    value, _ = bisect(passes(leader), written - 3.0, written + 3.0)

    def follow(judge):
        trial = passes(judge)(value)
        if trial.passed:
            return "passes at", value
        own, _ = bisect(passes(judge), value, value + 8.0, known={round(value, 4): trial})
        return "value", own

    found = {leader: ("value", value)}
    with ThreadPoolExecutor(max(1, len(others))) as pool:
        found.update(zip(others, pool.map(follow, others)))
    return max(own for _, own in found.values()), found


def spent(judges):
    return sum(judge.seconds for judge in judges)


def summary(found):
    return "; ".join(f"{judge.folder.name} {kind} {value:.2f} ps (relaxed {judge.relaxed_delay or math.nan:.2f} ps, "
                     f"{judge.runs} runs, {judge.seconds:.0f} core-s)" for judge, (kind, value) in found.items())


# SAMPLES

def sample_table(path, pin, timing_type, when, table):
    """Indices by variable name and rows of values of one table of a committed sample, read with liberty-parser."""
    from liberty.parser import parse_liberty

    library = parse_liberty(path.read_text())
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    for group in library.get_groups("cell")[0].get_groups("pin"):
        if group.args[0] != pin:
            continue
        for timing in group.get_groups("timing"):
            if str(timing["timing_type"]) != timing_type or str(timing.get("when") or "").strip('"') != when:
                continue
            found = timing.get_groups(table)[0]
            template = templates[found.args[0]]
            indices = {}
            for number in (1, 2):
                variable = template.get(f"variable_{number}")
                if variable is None:
                    break
                source = found if found.get(f"index_{number}") is not None else template
                indices[str(variable)] = [float(value) for value in source.get_array(f"index_{number}")[0]]
            values = found["values"]
            rows = values if isinstance(values, list) else [values]
            return indices, [[float(value) for value in str(row).strip('"').split(",")] for row in rows]
    raise KeyError(f"{path}: no {table} of {timing_type} on {pin} when {when!r}")


def between(axis, value):
    """The two neighbouring indices around value and its weight towards the second."""
    for number in range(len(axis) - 1):
        if axis[number] <= value <= axis[number + 1]:
            return number, (value - axis[number]) / (axis[number + 1] - axis[number])
    raise ValueError(f"{value} lies outside the index {axis}")


def written(path, pin, timing_type, when, table, constrained, related=None):
    """The sample's value at a constrained pin slew (and a related pin slew), linear or bilinear between entries."""
    indices, rows = sample_table(path, pin, timing_type, when, table)
    row, across = between(indices["constrained_pin_transition"], constrained)
    if related is None:
        line = rows[0]
        return line[row] + across * (line[row + 1] - line[row])
    column, down = between(indices["related_pin_transition"], related)
    upper = rows[row][column] + down * (rows[row][column + 1] - rows[row][column])
    lower = rows[row + 1][column] + down * (rows[row + 1][column + 1] - rows[row + 1][column])
    return upper + across * (lower - upper)


# STIMULUS AND SEARCH, NO SIMULATION

def test_runt_low_pulse_meets_where_its_ramps_cross():
    # 8 ps slews ramp over 10 ps; 50 % points 4 ps apart bottom out at 30 % halfway between them
    points = waveform(1, [(1000.0, 0, 8.0), (1004.0, 1, 8.0)])
    assert [(round(time, 6), round(volts, 6)) for time, volts in points] == [
        (0, 0), (SUPPLY_PS, 1), (995, 1), (1002, 0.3), (1009, 1)]
    wide = waveform(1, [(1000.0, 0, 8.0), (1010.0, 1, 8.0)])
    assert [(round(time, 6), round(volts, 6)) for time, volts in wide] == [
        (0, 0), (SUPPLY_PS, 1), (995, 1), (1005, 0), (1015, 1)]
    with pytest.raises(ValueError, match="does not change"):
        waveform(0, [(1000.0, 0, 8.0)])
    with pytest.raises(ValueError, match="before the supply"):
        waveform(0, [(2.0, 1, 8.0)])


def test_breakpoints_of_overlapping_spans_are_merged():
    times = comb([(0.0, 10.0, 5.0), (9.95, 12.0, 1.8)])
    assert times == [0.0, 5.0, 9.95, 11.75, 13.55]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_bisection_widens_a_bracket_and_refuses_one_that_never_holds():
    def boundary(limit):
        return lambda value: Trial(value >= limit, math.nan, 0.0, 0.0)

    value, trials = bisect(boundary(13.3), 10.0, 12.0)
    assert 13.3 <= value <= 13.3 + RESOLUTION_PS
    assert len(trials) < 12
    value, _ = bisect(boundary(-3.0), 10.0, 12.0)
    assert -3.0 <= value <= -3.0 + RESOLUTION_PS
    with pytest.raises(DeckError, match="no bracket"):
        bisect(boundary(1000.0), 10.0, 12.0)


TABLES = """library (apart) {
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("40, 80");
    index_2 ("5, 10");
  }
  lu_table_template (mpw_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10");
  }
  cell (X) {
    pin (SI) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SE";
        fall_constraint (constraint_2x2) {
          values ("22.224, 20.838", "30.492, 28.616");
        }
      }
    }
    pin (CLK) {
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        when : "D";
        fall_constraint (mpw_2) {
          index_1 ("160, 320");
          values ("62.639, 84.759");
        }
      }
    }
  }
}
"""


def test_table_values_at_entries_and_between_them(tmp_path):
    path = tmp_path / "tables.lib"
    path.write_text(TABLES)
    assert written(path, "SI", "setup_rising", "SE", "fall_constraint", 40.0, 5.0) == pytest.approx(22.224)
    assert written(path, "SI", "setup_rising", "SE", "fall_constraint", 80.0, 10.0) == pytest.approx(28.616)
    # bilinear: 21.559 along the 40 ps row and 29.592 along the 80 ps row at 7.40 ps, 77.3 % of the way between them
    assert written(path, "SI", "setup_rising", "SE", "fall_constraint", 70.92, 7.40) == pytest.approx(27.768, abs=0.001)
    # the table's own index stands in for its template's
    assert written(path, "CLK", "min_pulse_width", "D", "fall_constraint", 240.38) == pytest.approx(73.752, abs=0.001)
    with pytest.raises(ValueError, match="outside"):
        written(path, "CLK", "min_pulse_width", "D", "fall_constraint", 400.0)
    with pytest.raises(KeyError):
        written(path, "SI", "setup_rising", "!SE", "fall_constraint", 40.0, 5.0)


# STEP AND HOLD

def test_dhlx1_delays_move_little_with_half_the_step_or_twice_the_hold(kit_folder, tmp_path):
    """V7 idle near its least passing separation. The pushed-out D-Q delay there gains about 0.19 ps for each ps that
    the separation shrinks, so 0.02 ps on the trial and on the relaxed delay stays within a quarter of a picosecond."""
    slews = {"D": 160.0, "CLK": 320.0}
    delays = {}
    for name, hold, spacing, limit in (("base", IDLE_HOLD_PS, SPACING_PS, MAX_STEP_PS),
                                       ("half_step", IDLE_HOLD_PS, SPACING_PS / 2, MAX_STEP_PS / 2),
                                       ("twice_hold", 2 * IDLE_HOLD_PS, SPACING_PS, MAX_STEP_PS)):
        judge = Judge(V7, slews, hold, tmp_path / name, kit_folder, spacing, limit)
        delays[name] = (round(float(judge.relaxed()), 4), round(float(judge.setup_trial(62.75)[0]), 4))
    print(delays)
    for name in ("half_step", "twice_hold"):
        assert all(abs(value - base) < 0.02 for value, base in zip(delays[name], delays["base"])), delays


# AGAINST THE SAMPLES

# The history and side state that gave the larger value in our runs come first, so the others take one trial each
# unless they fail there.
# The switched decks start the constrained edges SWITCHED_DWELL_PS after the end of their last priming ramp, as just
# switched as the bench's history (60 ps after its last priming edge, at tt and 0.70 V). Holds fall as the dwell
# grows: SDFHx1's hold of a falling D at 140.57/13.02 ps came out -12.07 ps in these decks after 1 ns, against -9.87
# ps in the bench's switched history (tests/apart_round.py, runs of 2026-12-22).
SWITCHED_DWELL_PS = 60.0
HOLDS = {"idle": IDLE_HOLD_PS, "ramped": 0.0, "switched": SWITCHED_DWELL_PS - GAP_PS}


def judges_of(order, slews, folder, kit_folder):
    return [Judge(case, slews, HOLDS[history], folder / f"{name}_{history}", kit_folder)
            for name, case, history in order]


def compare(value, written_value, found, judges):
    report = f"written {written_value:.2f} ps, apart {value:.2f} ps, {spent(judges):.0f} core-s: {summary(found)}"
    print(report)
    assert abs(value - written_value) <= 2.0, report


def test_dhlx1_setup_of_a_falling_d_at_minus_40c(kit_folder, tmp_path):
    """V7: tt_0p55v_m40c, 160 ps on D and 320 ps on CLK."""
    value = written(SAMPLES / "tt_0p55v_m40c/DHLx1_ASAP7_75t_R.lib", "D", "setup_falling", "", "fall_constraint",
                    160.0, 320.0)
    judges = judges_of([("DHLx1", V7, "idle"), ("DHLx1", V7, "ramped")], {"D": 160.0, "CLK": 320.0}, tmp_path,
                       kit_folder)
    found_value, found = largest(judges, "setup", value)
    compare(found_value, value, found, judges)


def test_dllx1_setup_of_a_rising_d(kit_folder, tmp_path):
    """U5: tt_0p70v_25c, 5 ps on D and 320 ps on CLK."""
    value = written(SAMPLES / "tt_0p70v_25c/DLLx1_ASAP7_75t_R.lib", "D", "setup_rising", "", "rise_constraint",
                    5.0, 320.0)
    judges = judges_of([("DLLx1", U5, "idle"), ("DLLx1", U5, "ramped")], {"D": 5.0, "CLK": 320.0}, tmp_path, kit_folder)
    found_value, found = largest(judges, "setup", value)
    compare(found_value, value, found, judges)


@pytest.mark.parametrize("data, clock", [(40.0, 5.0), (80.0, 10.0), (70.92, 7.40)])
def test_sdfhx1_setup_of_a_falling_si(kit_folder, tmp_path, data, clock):
    """SI with SE high and D high at tt_0p70v_25c. With D low these decks gave 16.44, 22.83 and 21.99 ps ramped and
    lower idle, about 6 ps under D high, so that side state is left out here to save time."""
    value = written(SAMPLES / "tt_0p70v_25c/SDFHx1_ASAP7_75t_R.lib", "SI", "setup_rising", "SE", "fall_constraint",
                    data, clock)
    order = [("D1", SCAN[1], "ramped"), ("D1", SCAN[1], "idle")]
    judges = judges_of(order, {"SI": data, "CLK": clock}, tmp_path, kit_folder)
    found_value, found = largest(judges, "setup", value)
    compare(found_value, value, found, judges)


@pytest.mark.parametrize("slew", [160.0, 320.0, 240.38])
def test_dffhqnx1_low_pulse_width_with_d_high(kit_folder, tmp_path, slew):
    """min_pulse_width when D, fall_constraint, at tt_0p70v_25c."""
    value = written(SAMPLES / "tt_0p70v_25c/DFFHQNx1_ASAP7_75t_R.lib", "CLK", "min_pulse_width", "D",
                    "fall_constraint", slew)
    judges = judges_of([("DFFHQNx1", MPW, "ramped"), ("DFFHQNx1", MPW, "idle")], {"CLK": slew}, tmp_path, kit_folder)
    found_value, found = largest(judges, "pulse", value)
    compare(found_value, value, found, judges)


def test_sdfhx1_setup_of_a_rising_se_after_a_switching(kit_folder, tmp_path):
    """SE with D high and SI low at tt_0p70v_25c, 10 ps on SE and 5 ps on CLK: the case whose power-up start was 2.4 ps
    short of a start from the other stored value. With D low and SI high the study of the histories gave 19.6 ps
    against 31.7 ps, so that side state is left out here to save time."""
    value = written(SAMPLES / "tt_0p70v_25c/SDFHx1_ASAP7_75t_R.lib", "SE", "setup_rising", "(D&!SI)|(!D&SI)",
                    "rise_constraint", 10.0, 5.0)
    judges = judges_of([("D1", SE_SWITCHED, "switched"), ("D1", SE_IDLE, "idle")], {"SE": 10.0, "CLK": 5.0}, tmp_path,
                       kit_folder)
    found_value, found = largest(judges, "setup", value)
    compare(found_value, value, found, judges)


def test_sdfhx1_setup_of_a_falling_d_after_a_switching(kit_folder, tmp_path):
    """D with SE low at tt_0p70v_25c, 80 ps on D and 10 ps on CLK, next to the point 72.47/7.44 ps that was 3.00 ps
    optimistic against decks primed from the DC operating point; both side states of SI."""
    value = written(SAMPLES / "tt_0p70v_25c/SDFHx1_ASAP7_75t_R.lib", "D", "setup_rising", "!SE", "fall_constraint",
                    80.0, 10.0)
    order = [(f"SI{side}", cases[side], history) for side in (1, 0)
             for cases, history in ((D_SWITCHED, "switched"), (D_IDLE, "idle"))]
    judges = judges_of(order, {"D": 80.0, "CLK": 10.0}, tmp_path, kit_folder)
    found_value, found = largest(judges, "setup", value)
    compare(found_value, value, found, judges)


def test_sdfhx1_low_pulse_just_after_si_rises(kit_folder, tmp_path):
    """min_pulse_width when "(SE&SI)|(!SE&D)", fall_constraint, at 160 ps and tt_0p70v_25c, in the side state SE low,
    D high and SI high. SI rises in 10 ps 400 ps (50 % to 50 %) before CLK falls, after the cell sat with SI low: the
    scan mux's floating pull-up node couples above VDD and slows the write of the 1 into the master. The other three
    side states are left out to save time; SI moving leaves the cell's stored value alone in each of them."""
    value = written(SAMPLES / "tt_0p70v_25c/SDFHx1_ASAP7_75t_R.lib", "CLK", "min_pulse_width", "(SE&SI)|(!SE&D)",
                    "fall_constraint", 160.0)
    slews = {"CLK": 160.0, "SI": 10.0}
    # From the 50 % point of SI, its ramp's second half (6.25 ps), the priming's gap, this hold and the first half of
    # CLK's ramp (100 ps) run to the 50 % point of CLK's fall.
    moved = Judge(SI_MOVED, slews, 400.0 - (ramp(10.0) / 2 + GAP_PS + ramp(160.0) / 2), tmp_path / "si_moved",
                  kit_folder)
    judges = [moved, Judge(SI_STILL, slews, IDLE_HOLD_PS, tmp_path / "si_idle", kit_folder)]
    found_value, found = largest(judges, "pulse", value)
    compare(found_value, value, found, judges)
