import dataclasses
import hashlib
import itertools
import json
import math
import re
import sys
import time
from pathlib import Path

import jinja2

from . import cells as cellmodel
from . import kit, logic, rules, search, store
from .ngspice import Session, SimulationError, measures
from .stimulus import PS, Edge, Thresholds, edge_span, pwl, pwl_text

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
FF = 1e-15
FAST_PS = 10.0  # slew of the edges that only set a state up
RELAXED_PS = 1000.0  # separation at which a constraint's reference delay is taken
CAPACITANCE_SLEW_PS = 20.0
SWEEP_IDLE_PS = 100.0  # between one energy window and the next edge
# Operating point of a held state: ngspice's options on each try. Operating points take the Sparse solver (decks/idle.sp),
# because with KLU, which the transients take, a state of every cell at ss 0.70 V -40 C stopped on a singular matrix
# whatever the seeds and limits. At -40 C the default limit of 100 iterations is not enough even from seeds (DHLx1 at
# tt 0.55 V), and Newton through BSIM-CMG can stall short of the default node tolerance of 1 uV. Whether it converges
# also turns on which nodes are seeded, so each setting is tried with every node seeded and with the nodes that a source
# fixes left out. SDFHx1 with CLK, D and SI high and QN high at tt 0.70 V -40 C converged only at reltol 1e-2. The
# closure of the supply currents (CLOSURE) holds the looser tolerances to account.
IDLE_TRIES = tuple((options, bare) for options in ("reltol=1e-3 itl1=2000", "reltol=1e-3 itl1=2000 vntol=1e-5 abstol=1e-9",
                                                   "reltol=1e-3 itl1=2000 vntol=1e-4 abstol=1e-9",
                                                   "reltol=1e-2 itl1=2000",
                                                   "reltol=1e-3 itl1=20000 gminsteps=100 srcsteps=100 vntol=1e-4 abstol=1e-9")
                   for bare in (False, True))  # (options, whether the seeds leave out the nodes that sources fix)
HOLDER = 10e3  # ohm from each storage net to its rail in the first operating point of a held state
# Leakage is VDD times the current back into the sources at 0 V. The current out of those at VDD must agree with it
# within this share. It is the noisier of the two: for DLLx1 at ss 0.50 V -40 C it took three values from 11.91 to
# 12.82 pA as the resistor floor went from 1 ohm to 10 kohm, while the current back moved by under 0.1 %.
CLOSURE = 0.10
# Start-up: the supply, and every input that starts high, ramp up from 0 V, so no transient needs the DC operating
# point with full supplies, which does not converge at -40 C and for DLLx1 at ss_0p63v_100c. Times are at tt and
# 0.70 V and scale with the condition's pace.
POWER_RAMP_PS = 20.0
POWER_SETTLE_PS = 40.0
# Constraint and pulse-width trials start from a stored state instead of from power-up: every node at the end of the
# priming transient (ramped, a cell that has just switched) or at the idle operating point (idle, one that has sat in
# the state behind a gated clock). ngspice holds the nodes at those voltages for its initial operating point and then
# lets them go. With uic instead, DHLx1's D-Q at tt 0.55 V -40 C came out 2.2 ps slower than the transient that the
# priming continues, because the nodes inside the transistor models start at 0 V; held, it agreed within 0.002 ps.
HISTORIES = ("ramped", "idle")  # a table is searched in the first and replayed in the second
START_PS = 20.0  # from the stored state to the first edge of a trial

PROCESS_PACE = {"tt": 1.0, "ff": 0.8, "ss": 1.6}
# Tolerances by kind of trial. Delay, slew, energy and capacitance are fine. Constraint and pulse-width trials and the
# priming are coarse, and the first two take a step limit of their own. At ngspice's default abstol of 1 pA, BSIM-CMG
# through OSDI takes about 20 Newton iterations a time point; 0.1 nA cuts that sevenfold.
ACCURACY = {"fine": (0.15, 1e-10), "coarse": (1.0, 1e-10)}  # (trtol, abstol)
# Step limit of constraint and pulse-width trials at tt and 0.70 V, scaled by the pace. Where a rule is flat the answer
# magnifies every error of the delay: DHLx1 setup of a falling D at 160/320 ps and tt 0.55 V -40 C moves 5.5 ps for 1 %
# of the relaxed D-Q. At a fiftieth of the transient (31 ps) it passed at 48 ps, failed from 48.5 to 51 ps and passed
# from 51.6 ps. From 0.25 to 2 ps (scaled) the relaxed D-Q moved by 0.03 ps. The answer moved by up to 0.7 ps from 2 to 3 ps
# and rose by up to 1.2 ps from 3 to 4 ps, and by 3 ps at 8 ps; at 3 ps CI took 48.6 minutes on two cores. DFFHQNx1's low
# pulse at 320 ps slews came out 0.8 ps narrower at a fiftieth of the transient than at 4 ps and below.
CONSTRAINT_STEP_PS = 4.0
# BSIM-CMG through OSDI now and then drives ngspice's time step to nothing on a slow ramp ("Timestep too small"), and
# at -40 C also while the supply comes up, where a singular matrix comes first. Such a transient is run again with the
# other truncation setting, then with a quarter of the step limit as well, then with the supply ramp twice and half as
# long.
COLLAPSE = ("Timestep too small", "singular matrix")  # what ngspice prints on such a transient
RETRIES = ((True, 1, 1), (True, 4, 1), (False, 4, 1), (False, 1, 2), (True, 1, 0.5))  # (other trtol, limit divided by, ramp times)

# Files whose text decides a table: a change to any of them reruns the cell. The check decks are not among them.
CHECK_DECKS = {"second_energy.sp"}
METHOD_FILES = ["metherm/characterise.py", "metherm/cells.py", "metherm/logic.py", "metherm/rules.py", "metherm/search.py",
                "metherm/stimulus.py", "metherm/ngspice.py", *sorted(f"decks/{path.name}" for path in DECKS.iterdir() if path.name not in CHECK_DECKS)]


class MeasurementError(Exception):
    pass


class ProbeError(MeasurementError):
    """The cell's description disagrees with its transistors."""


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


@dataclasses.dataclass
class Point:
    """Measured values of one trial, by measure name without its tag."""

    values: dict
    deck: str

    def __getitem__(self, name):
        return self.values[name]


class Bench:
    """One cell at one condition in one ngspice session."""

    def __init__(self, cell, condition, header, kit_folder, run_folder):
        self.cell, self.condition, self.header = cell, condition, header
        self.vdd = condition.vdd
        self.thresholds = Thresholds.from_header(header)
        self.pace = PROCESS_PACE[condition.process] * (0.7 / self.vdd) ** 2
        # The inputs that start high end their ramp at exactly this time, written with all its digits in both places:
        # breakpoints 1e-16 s apart stop ngspice with "Timestep too small".
        self.rise = round(POWER_RAMP_PS * self.pace, 3) * PS
        self.powered = self.rise + POWER_SETTLE_PS * PS * self.pace  # earliest edge of a trial
        self.templates = environment()
        self.netlist = Path(kit_folder, f"{cell.name}.sp").resolve()
        self.dc_netlist = Path(kit_folder, f"{cell.name}.dc.sp").resolve()
        ports = self.ports = store.read_json(Path(kit_folder, "cells.json"))[cell.name]["ports"]
        strangers = set(ports) - {"VDD", "VSS", *cell.inputs, cell.output}
        if strangers:
            raise cellmodel.CellError(f"{cell.name}: kit ports {sorted(strangers)} are not described in cells.toml")
        text = self.netlist.read_text()
        self.tied = kit.tied_nodes(text, cell.name, "xdut", ["VDD", "VSS", *cell.inputs])
        nets = set(re.findall(r"\S+", text.lower()))
        unknown = sorted(net for net in cell.storage if net.lower() not in nets)
        if unknown:
            raise cellmodel.CellError(f"{cell.name}: storage nets {', '.join(unknown)} are not in {self.netlist}")
        self.deck_text = self.templates.get_template("cell.sp").render(
            cell=cell.name, condition=condition.name, models=kit.path(kit.MODELS[condition.process]),
            netlist=self.netlist, temp=condition.temp, vdd=self.vdd, trtol=ACCURACY["fine"][0], abstol=ACCURACY["fine"][1],
            inputs=cell.inputs, ports=ports, output=cell.output, rise=self.rise)
        self.run_folder = Path(run_folder)
        self.session = None
        self.retries = 0
        self.tolerances = ACCURACY["fine"]
        self.leakage_power = None  # W, mean over states; set by leakage(), which runs first
        self.idle_points = {}  # node voltages of each state's idle operating point, by when
        self.operating_points = []  # how each one was reached, and its figures
        self.idle_runs = 0  # operating points run, retries included
        self.chosen = {}  # (arc key, edge): the side state that its delay table is taken in
        self.scans = {}  # delays of each side state where there was a choice
        self.relaxed = {}  # relaxed delays of constraint points, by arc, side state, history, edge and slew
        self.primes = {}  # node file at the end of each state's priming, by when
        self.solutions = {}  # node file of each state's idle operating point, by when
        self.starts = {}  # deck of the circuit that starts in a state, by when and history

    def start(self):
        self.session = Session(self.run_folder, self.deck_text)
        probes = [f"v({pin.lower()})" for pin in (*self.cell.inputs, self.cell.output)]
        probes += ["i(vvdd)", "@cload[i]"] + [f"i(v{pin.lower()})" for pin in self.cell.inputs]
        self.session.send([f"save {' '.join(probes)}"])

    def close(self):
        if self.session:
            self.session.close()

    # CELL PROBE

    def probe(self):
        """Output swing (share of VDD) by clock level {0, 1}, with data rising and falling while the clock is held.

        The swing is the smaller of the output's moves over data's high and low phases, so an output that is still
        settling from power-up does not count as following data.
        """
        cell, found = self.cell, {}
        load = self.smallest_load
        data, side = cell.probe_pins()
        for level in (0, 1):
            rising = Edge(data, self.powered + 60 * PS * self.pace, True, FAST_PS * PS)
            falling = Edge(data, rising.at + self.settle(load), False, FAST_PS * PS)
            watch, high = edge_span(rising, self.thresholds)[0], edge_span(falling, self.thresholds)[0]
            point = self.trial("probe.ctl", "p", {**side, cell.clock: level, data: 0}, [rising, falling], load, watch,
                               falling.at + self.settle(load), high=f"{high:.6g}")
            try:
                found[level] = rules.following_swing(point["before"], point["high"], point["low"]) / self.vdd
            except ValueError as error:
                self.fail(f"the probe with {cell.clock} at {level}: {error}", point)
        return found

    def refuse(self, swings):
        """Raise ProbeError when the swings disagree with the cell's description."""
        cell = self.cell
        problems = rules.probe_problems(cell.kind, cell.active, swings)
        if problems:
            declared = f"enable {cell.group['enable']}" if cell.kind == "latch" else f"clocked_on {cell.group['clocked_on']}"
            raise ProbeError(f"{cell.name} at {self.condition.name} disagrees with its description: {cell.output} swing "
                             f"{100 * swings[0]:.2f} % of VDD with {cell.clock} low and {100 * swings[1]:.2f} % with "
                             f"{cell.clock} high, against the declared {declared} ({'; '.join(problems)})")

    # STIMULUS

    @property
    def smallest_load(self):
        return self.header["templates"]["delay_template_7x7"]["indices"][1][0] * FF

    def settle(self, load=0.0):
        """Time after an edge's ramp for the output to settle, s."""
        return 150 * PS * self.pace + self.charging(load)

    def charging(self, load):
        """Time for the output to swing into load, s: added wherever it moves after power-up."""
        return 25 * load / FF * PS * self.pace

    def reach(self, state, load=None):
        """(levels, edges, ready) that leave the cell in state {pin: level, 'out': level}, from power-up on.

        The evaluator gives the shortest sequence of input changes. They become fast edges 60 ps apart (at tt and
        0.70 V), and after one that moves the output the next waits until the output has settled into load. An output
        that is known at power-up (a transparent latch) charges load while the supply comes up.
        """
        cell = self.cell
        load = self.smallest_load if load is None else load
        try:
            levels, events = cell.machine.reach({pin: state[pin] for pin in cell.inputs}, state["out"])
        except logic.LogicError as error:
            raise cellmodel.CellError(f"{cell.name}: {error}") from None
        outputs = [cell.machine.output(each) for each in cell.machine.trace(levels, events)]
        at = self.powered + 30 * PS + (self.charging(load) if outputs[0] is not None else 0.0)
        if not events:
            return levels, [], self.powered + 60 * PS * self.pace + (self.charging(load) if outputs[0] is not None else 0.0)
        edges = []
        for (pin, level), before, after in zip(events, outputs, outputs[1:]):
            edges.append(Edge(pin, at, level == 1, FAST_PS * PS))
            at += 60 * PS * self.pace + (self.settle(load) if after != before else 0.0)
        return levels, edges, at

    def sources(self, levels, edges, runt=(), rise=None):
        """PWL text of the supply and of each input; rise (default the bench's) is the supply ramp's length, and 0 holds
        the supply and the inputs at their levels from time 0."""
        rise = self.rise if rise is None else rise
        found = {"VDD": pwl_text([(0.0, 0.0), (rise, self.vdd)] if rise else [(0.0, self.vdd), (1.0, self.vdd)])}
        for pin in self.cell.inputs:
            points = pwl(levels.get(pin, 0), [edge for edge in edges if edge.pin == pin], self.vdd, self.thresholds,
                         rise, pin in runt)
            found[pin] = pwl_text(points)
        return found

    def trial(self, template, tag, levels, edges, load, watch, stop, accuracy="fine", runt=(), limit=None, start=None,
              **fields):
        """Run one transient; returns its measures by name.

        A fine trial limits the step to a fiftieth of the watched window, the others to a fiftieth of the whole
        transient, unless limit is given. With start (a deck of history_start), the transient runs on that circuit,
        which starts in a stored state with the supply up, instead of on the session's.
        """
        window = stop - watch
        limit = limit or (window if accuracy == "fine" else stop) / 50

        def render(ramp):
            rise = 0.0 if start else round(self.rise / PS * ramp, 3) * PS
            text = self.templates.get_template(template).render(
                sources=self.sources(levels, edges, runt, rise), load=f"{load:.6g}", stop=f"{stop:.6g}",
                watch=f"{watch:.6g}", end=f"{stop + window / 100:.6g}", step="STEP", max_step="LIMIT", tag=tag,
                output=self.cell.output, **fields)
            lines = [line for line in text.split("\n") if line.strip()]
            return [f"source {start}", "option TOLERANCES", *lines, "remcirc"] if start else lines

        lines = render(1)
        names = [line.split()[2] for line in lines if line.startswith("meas ")]
        truncation, absolute = ACCURACY[accuracy]
        error = None
        for other, divided, ramp in ((False, 1, 1), *RETRIES):
            tolerances = (ACCURACY["coarse" if truncation == ACCURACY["fine"][0] else "fine"][0] if other else truncation, absolute)
            setting = f"trtol={tolerances[0]} abstol={tolerances[1]}"
            if tolerances != self.tolerances and not start:
                self.session.send([f"option {setting}"])
                self.tolerances = tolerances
            step = limit / divided
            try:
                output = self.session.send([line.replace("STEP", f"{step / 10:.4g}").replace("LIMIT", f"{step:.4g}")
                                            .replace("TOLERANCES", setting) for line in (lines if ramp == 1 else render(ramp))])
                break
            except SimulationError as failed:
                if not any(sign in str(failed) for sign in COLLAPSE):
                    raise
                error = failed
                self.retries += 1
        else:
            raise error
        found = measures(output, names)
        return Point({name[len(tag) + 1:]: value for name, value in found.items()}, str(self.session.deck))

    def fail(self, what, point=None):
        where = f" (deck {point.deck}, commands {self.run_folder / 'commands.ctl'})" if point else ""
        raise MeasurementError(f"{self.cell.name} at {self.condition.name}: {what}{where}")

    # DELAY, SLEW AND ARC ENERGY

    def edge_state(self, arc, rising):
        """The state before the arc's output edge: the slowest of the side states that its when allows.

        Where more than one state gives the edge, each is run at the smallest slew and load and at the largest, and
        the one with the larger sum of the two delays is taken. The delays are kept in self.scans.
        """
        key = (arc_key(arc), "rise" if rising else "fall")
        if key not in self.chosen:
            candidates = self.cell.edge_states(arc, rising)
            if len(candidates) == 1:
                self.chosen[key] = candidates[0]
            else:
                slews, loads = self.header["templates"]["delay_template_7x7"]["indices"]
                delays = []
                for state in candidates:
                    total = sum(self.output_edge(arc, rising, slew, load, state)[0]
                                for slew, load in ((slews[0], loads[0]), (slews[-1], loads[-1])))
                    delays.append(total)
                    self.scans.setdefault("/".join(key), []).append({"state": state, "delay_sum": round(total, 4)})
                self.chosen[key] = candidates[delays.index(max(delays))]
        return self.chosen[key]

    def edge_stimulus(self, arc, rising, slew, load, state=None):
        """(levels, edges, event, watch, stop) of the arc's output edge at one slew (ps) and load (fF)."""
        state = state or self.edge_state(arc, rising)
        levels, edges, ready = self.reach(state, load * FF)
        event_rising = state[arc.related_pin] == 0
        ramp = self.thresholds.ramp(slew * PS, event_rising)
        event = Edge(arc.related_pin, ready + self.thresholds.input_fraction(event_rising) * ramp, event_rising, slew * PS)
        watch = edge_span(event, self.thresholds)[0]
        return levels, edges + [event], event, watch, watch + ramp + self.settle(load * FF)

    def output_edge(self, arc, rising, slew, load, state=None):
        """(delay, transition, energy) of the arc's output edge, in ps and fJ."""
        levels, edges, event, watch, stop = self.edge_stimulus(arc, rising, slew, load, state)
        first, second = self.thresholds.slew_levels(bool(rising))
        point = self.trial("delay.ctl", "d", levels, edges, load * FF, watch, stop,
                           middle=f"{self.thresholds.output_level(bool(rising)) * self.vdd:.6g}",
                           first=f"{first * self.vdd:.6g}", second=f"{second * self.vdd:.6g}",
                           sense="rise" if rising else "fall")
        values = [point["cross"], point["first"], point["second"], point["charge"], point["load"], point["final"]]
        if not all(map(math.isfinite, values)) or not rules.settled(point["final"] / self.vdd, rising):
            self.fail(f"{arc.related_pin}->{arc.pin} {'rise' if rising else 'fall'} at {slew} ps, {load} fF gave {point.values}", point)
        delay = (point["cross"] - event.at) / PS
        transition = (point["second"] - point["first"]) / self.thresholds.derate / PS
        supplied = -self.vdd * point["charge"] - self.leakage_power * (stop - watch)
        # A rising output's load charge is taken as the load current integrated over the same time points as the
        # supply's. C VDD V(final) instead leaves the integration error of the supply charge in the difference, which at
        # 46 fF and a 34 ps step limit is 0.035 fJ of an internal energy of 0.57 fJ.
        if rising:
            supplied -= self.vdd * point["load"]
        return delay, transition, supplied / FF

    def delay_tables(self, arc, indices=None, known=None):
        """Timing and internal-power groups of a delay arc on indices (default: the kit template's).

        known maps (edge, slew, load) to (delay, transition, energy) already measured on an earlier grid.
        """
        slews, loads = indices or self.header["templates"]["delay_template_7x7"]["indices"]
        known = known or {}
        tables = {name: [[0.0] * len(loads) for _ in slews] for name in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for (i, slew), (j, load), rising in itertools.product(enumerate(slews), enumerate(loads), (1, 0)):
            edge = "rise" if rising else "fall"
            found = known.get((edge, slew, load))
            delay, transition, energy = found if found else self.output_edge(arc, rising, slew, load)
            tables[f"cell_{edge}"][i][j] = delay
            tables[f"{edge}_transition"][i][j] = transition
            tables[f"{edge}_power"][i][j] = energy
        key = arc_key(arc)
        timing = {"key": key, "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                  "timing_sense": arc.timing_sense, "when": arc.when, "template": "delay_template_7x7",
                  "indices": [list(slews), list(loads)],
                  "tables": {name: tables[name] for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")},
                  "states": {edge: self.chosen[(key, edge)] for edge in ("rise", "fall") if (key, edge) in self.chosen}}
        power = {"key": key, "pin": arc.pin, "related_pin": arc.related_pin, "when": arc.when, "template": "power_template_7x7",
                 "indices": [list(slews), list(loads)],
                 "tables": {"rise_power": tables["rise_power"], "fall_power": tables["fall_power"]}}
        return timing, power

    # CONSTRAINTS

    def constraint_trial(self, arc, kind, rising, separation, data_slew, clock_slew, state, expected, history=HISTORIES[0]):
        """(expected output level, output's final, lowest and highest shares of VDD, delay in ps) at a separation (ps).

        state is the cell before arc.pin's edge (rising), and expected the output level that the trial must end with.
        The trial starts in state after the history (HISTORIES), and the earlier of the two edges starts START_PS
        later. Setup separations count the pin's edge ahead of the closing clock edge, hold separations after it. The
        delay runs from the clock edge for a flop and from the pin's edge for a latch (D-Q).
        """
        cell = self.cell
        closing = cell.closing_edge == 1
        data_ramp = self.thresholds.ramp(data_slew * PS, rising)
        clock_ramp = self.thresholds.ramp(clock_slew * PS, closing)
        load = self.smallest_load
        start = self.history_start(state, history)
        lead = separation * PS if kind == "setup" else -separation * PS
        clock_at = START_PS * PS * self.pace + max(lead + self.thresholds.input_fraction(bool(rising)) * data_ramp,
                                                   self.thresholds.input_fraction(closing) * clock_ramp)
        data_edge = Edge(arc.pin, clock_at - lead, bool(rising), data_slew * PS)
        clock_edge = Edge(cell.clock, clock_at, closing, clock_slew * PS)
        reference = clock_edge if cell.kind == "flop" else data_edge
        watch = edge_span(reference, self.thresholds)[0]
        stop = max(edge_span(data_edge, self.thresholds)[1], edge_span(clock_edge, self.thresholds)[1]) + self.settle(load)
        levels = {pin: state[pin] for pin in cell.inputs}
        point = self.trial("constraint.ctl", "c", levels, [data_edge, clock_edge], load, watch, stop, accuracy="coarse",
                           limit=CONSTRAINT_STEP_PS * PS * self.pace, start=start, middle=f"{self.thresholds.output_level(bool(expected)) * self.vdd:.6g}",
                           sense="rise" if expected else "fall")
        shares = [point[name] / self.vdd for name in ("final", "lowest", "highest")]
        return (expected, *shares, (point["cross"] - reference.at) / PS)

    def constraint_measure(self, arc, rising, data_slew, clock_slew, number, history=HISTORIES[0]):
        """The pass test of one constraint point in the arc's side state number after history: a function of the
        separation (ps) giving (verdict, the rule's quantity), with its relaxed run done. Its flat attribute is the
        change of the quantity a ps below which the rule is flat.

        A flop's relaxed run is shared by the points of one clock slew, and a latch's setup by those of one data slew,
        since the delay runs from that edge and the other slew moves it by hundredths of a ps. Each side state and
        history has relaxed runs of its own.
        """
        cell = self.cell
        kind, _ = cellmodel.CONSTRAINT_TYPES[arc.timing_type]
        state, expected = cell.constraint_states(arc, kind, rising)[number]
        where = (f"{arc.timing_type} of {arc.pin} {'rise' if rising else 'fall'} at {data_slew}/{clock_slew} ps "
                 f"in {self.when(state, None)}, {history}")
        hold_rule = cell.kind == "latch" and kind == "hold"
        relaxed = math.nan
        if not hold_rule:
            reference = clock_slew if cell.kind == "flop" else data_slew
            key = (arc_key(arc), self.when(state, None), history, rising, reference)
            if key not in self.relaxed:
                _, final, _, _, delay = self.constraint_trial(arc, kind, rising, RELAXED_PS, data_slew, clock_slew, state,
                                                              expected, history)
                if not (rules.settled(final, expected) and delay > 0):
                    self.fail(f"{where}: the relaxed run does not work (final {final:.3f} of VDD, delay {delay} ps)")
                self.relaxed[key] = delay
            relaxed = self.relaxed[key]

        def measure(separation):
            _, final, lowest, highest, delay = self.constraint_trial(arc, kind, rising, separation, data_slew, clock_slew,
                                                                     state, expected, history)
            if hold_rule:
                return rules.held(lowest, highest, final, expected), rules.hold_excess(lowest, highest, final, expected)
            return rules.captured(final, expected, delay, relaxed), rules.pushout_excess(final, expected, delay, relaxed)

        measure.where, measure.flat = where, rules.HOLD_FLAT if hold_rule else rules.PUSHOUT_FLAT
        return measure

    def judge(self, arc, rising, data_slew, clock_slew, number=0, history=HISTORIES[0]):
        """The pass test of one constraint point in side state number after history: a function of the separation (ps)."""
        measure = self.constraint_measure(arc, rising, data_slew, clock_slew, number, history)

        def passes(separation):
            return measure(separation)[0]

        passes.where = measure.where
        return passes

    def sides(self, arc, rising):
        """How many side states the arc's when allows for an edge (rising) of its pin."""
        if arc.timing_type == cellmodel.PULSE:
            return len(self.cell.pulse_states(arc, rising))
        kind, _ = cellmodel.CONSTRAINT_TYPES[arc.timing_type]
        return len(self.cell.constraint_states(arc, kind, rising))

    def demanding(self, measures, guess, previous, first, spread=0.0):
        """The least separation that passes in every side state: (value, the first state's search, the state that set
        the value).

        The first state is searched by regula falsi from guess, with the slope and edge of the previous point's search,
        and confirmed upward where its trials show the rule flat. The value found is then run in each other state
        (raised).
        """
        slope, edge = (previous.slope, previous.edge) if previous else (None, 0.0)
        try:
            found = search.falsi(measures[0], guess, slope, first=first, spread=spread, edge=edge)
            found = search.confirmed(measures[0], found, measures[0].flat, first)
        except search.BracketError as error:
            self.fail(f"{measures[0].where}: {error}")
        value, leader = self.raised(measures[1:], found.value, found, first)
        return value, found, 0 if leader is None else leader + 1

    def raised(self, measures, value, found, first):
        """(value, number of the measure that raised it or None): value run in each measure, and searched upward from
        it where it fails there, with the slope and edge of the search found (or none). A replay that passes within 1 %
        of the rule's limit (flat) is walked upward as a flat passing end is."""
        found = found or search.Found(value, value - search.RESOLUTION_PS, 0, None)
        leader = None
        for number, measure in enumerate(measures):
            try:
                verdict, quantity = search.measured(measure, value)
                if verdict and (quantity is None or quantity <= -measure.flat):
                    continue
                if verdict:
                    replay = search.Found(value, value - search.RESOLUTION_PS, 1, found.slope, found.edge, [(value, verdict, quantity)])
                    other = search.confirmed(measure, replay, measure.flat, first, walked=True)
                else:
                    other = search.falsi(measure, value + search.NEAR * search.RESOLUTION_PS, found.slope, first=first,
                                         failing=value, edge=found.edge)
                    other = search.confirmed(measure, other, measure.flat, first)
            except search.BracketError as error:
                self.fail(f"{measure.where}: {error}")
            if other.value > value:
                value, leader = other.value, number
        return value, leader

    def direct(self, searches, start, first):
        """The least separation that passes in every side state and history: the direct search of the own checks.

        searches holds the measures of each history. The first is searched from start (or the first bracket) as a
        table point is, and its value is raised in the others, which gives the larger of the searches in each.
        """
        value, found, _ = self.demanding(searches[0], start, None, first)
        for measures in searches[1:]:
            value = max(value, self.raised(measures, value, found, first)[0])
        return value

    def constraint_point(self, arc, rising, data_slew, clock_slew, start=None, histories=HISTORIES):
        """The direct search of one constraint point over its side states and histories, in the order of histories
        (the own checks)."""
        return self.direct([[self.constraint_measure(arc, rising, data_slew, clock_slew, number, history)
                             for number in range(self.sides(arc, rising))] for history in histories],
                           start, search.FIRST_BRACKET_PS)

    def searched_table(self, positions, measures_of, guess_of, first, corners, known=None):
        """({position: value}, {position: history}, whether every point was replayed) of one table.

        measures_of(position, history) gives the measures of a point's side states, and guess_of(found so far,
        position) the value that its neighbours predict. Each point is searched in the history that set the value
        before it in positions, from the first, and each of corners in the other as well. Once the two differ at a
        corner by more than the resolution, every point is replayed in the other history (raised), those searched
        before it included, and the corners after it are only replayed. The larger value is written, with the history that set it. known maps positions
        to (value, history) measured on an earlier grid, and the new points of such a table are replayed.
        """
        known = known or {}
        found = {position: value for position, (value, _) in known.items()}
        histories = {position: history for position, (_, history) in known.items()}
        last = dict.fromkeys(HISTORIES)  # each history's last search, whose slope and edge the next one starts from
        orders = {}  # by history: the state that set the last value goes first

        def searched(position, history, guess, spread=0.0):
            measures = measures_of(position, history)
            order = orders.setdefault(history, list(range(len(measures))))
            value, last[history], leader = self.demanding([measures[number] for number in order], guess, last[history],
                                                          first, spread)
            order.insert(0, order.pop(leader))
            return value

        def other(history):
            return HISTORIES[1 - HISTORIES.index(history)]

        def replay(position):
            history = other(histories[position])
            value, leader = self.raised(measures_of(position, history), found[position], last[histories[position]], first)
            if leader is not None:
                found[position], histories[position] = value, history

        replayed, unreplayed = bool(known), []
        leading, spread = HISTORIES[0], 0.0
        for position in positions:
            if position in found:
                leading = histories[position]
                continue
            guess = guess_of(found, position)
            found[position], histories[position] = searched(position, leading, guess, spread), leading
            spread = 0.0 if guess is None else abs(found[position] - guess)
            if position in corners and not replayed:
                value = searched(position, other(leading), found[position])
                if abs(value - found[position]) > search.RESOLUTION_PS and not replayed:
                    replayed = True
                    for earlier in unreplayed:
                        replay(earlier)
                if value > found[position]:
                    found[position], histories[position] = value, other(leading)
            elif replayed:
                replay(position)
            else:
                unreplayed.append(position)
            leading = histories[position]
        return found, histories, replayed

    def constraint_tables(self, arc, indices=None, known=None):
        """Setup or hold group on indices (default: the kit template's); known maps (edge, data slew, clock slew) to
        (ps, history).

        Points are taken row by row, each row the other way round, each from the value that its neighbours predict.
        The transients of each table, relaxed runs included, and the history that set each entry are kept with the
        group.
        """
        kind, edge = cellmodel.CONSTRAINT_TYPES[arc.timing_type]
        if edge != self.cell.closing_edge:
            raise cellmodel.CellError(f"{self.cell.name}: {arc.timing_type} disagrees with the closing edge of its clock")
        data_slews, clock_slews = indices or self.header["templates"]["constraint_template_7x7"]["indices"]
        known = known or {}
        rows, columns = len(data_slews), len(clock_slews)
        positions = [(i, j) for i in range(rows) for j in (range(columns) if i % 2 == 0 else reversed(range(columns)))]
        corners = [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1), ((rows - 1) // 2, (columns - 1) // 2)]
        tables, histories, spent = {}, {}, {}
        for rising in (1, 0):
            edge = "rise" if rising else "fall"
            before = self.session.transients

            def measures_of(position, history):
                i, j = position
                return [self.constraint_measure(arc, rising, data_slews[i], clock_slews[j], number, history)
                        for number in range(self.sides(arc, rising))]

            def guess_of(found, position):
                return search.predict(found, data_slews, clock_slews, *position)

            earlier = {(i, j): known[(edge, data_slew, clock_slew)] for i, data_slew in enumerate(data_slews)
                       for j, clock_slew in enumerate(clock_slews) if (edge, data_slew, clock_slew) in known}
            found, set_by, replayed = self.searched_table(positions, measures_of, guess_of, search.FIRST_BRACKET_PS,
                                                          list(dict.fromkeys(corners)), earlier)
            tables[f"{edge}_constraint"] = [[found[(i, j)] for j in range(columns)] for i in range(rows)]
            histories[f"{edge}_constraint"] = [[set_by[(i, j)] for j in range(columns)] for i in range(rows)]
            spent[f"{edge}_constraint"] = {"points": len(positions) - len(earlier), "replayed": replayed,
                                           "transients": self.session.transients - before}
        return {"key": arc_key(arc), "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                "when": arc.when, "template": "constraint_template_7x7", "indices": [list(data_slews), list(clock_slews)],
                "tables": tables, "histories": histories, "search": spent}

    # PULSE WIDTH

    def pulse_trial(self, level, width, slew, state, history=HISTORIES[0]):
        """(expected output level, output's final, lowest and highest shares of VDD over the hold window) after one
        clock pulse at level (1 high) of width ps, between its threshold crossings, from state after history.

        The pulse must change the output, and the output must hold the new value over the second half of the
        settling time after the pulse.
        """
        cell, clock = self.cell, self.cell.clock
        load = self.smallest_load
        start = self.history_start(state, history)
        ramp = self.thresholds.ramp(slew * PS, level == 1)
        opening = Edge(clock, START_PS * PS * self.pace + self.thresholds.input_fraction(level == 1) * ramp, level == 1,
                       slew * PS)
        closing = Edge(clock, opening.at + width * PS, level == 0, slew * PS)
        end = edge_span(closing, self.thresholds)[1]
        stop = end + self.settle(load)
        expected = cell.after(state, (clock, level), (clock, 1 - level))
        levels = {pin: state[pin] for pin in cell.inputs}
        point = self.trial("pulse.ctl", "w", levels, [opening, closing], load, stop - self.settle(load) / 2, stop,
                           accuracy="coarse", limit=CONSTRAINT_STEP_PS * PS * self.pace, runt=(clock,), start=start)
        return (expected, *(point[name] / self.vdd for name in ("final", "lowest", "highest")))

    def pulse_measure(self, arc, level, slew, number, history=HISTORIES[0]):
        """The pass test of one pulse-width point in side state number after history: width (ps) to (verdict, the
        rule's quantity)."""
        state = self.cell.pulse_states(arc, level)[number]

        def measure(width):
            if width < search.FIRST_PULSE_PS[0]:
                raise search.BracketError(f"the pulse passes at {width + search.RESOLUTION_PS:.4g} ps; no narrower one is tried")
            expected, final, lowest, highest = self.pulse_trial(level, width, slew, state, history)
            return rules.held(lowest, highest, final, expected), rules.hold_excess(lowest, highest, final, expected)

        measure.where = f"{'high' if level else 'low'} pulse of {self.cell.clock} at {slew} ps in {self.when(state, None)}, {history}"
        measure.flat = rules.HOLD_FLAT
        return measure

    def pulse_judge(self, arc, level, slew, number=0, history=HISTORIES[0]):
        measure = self.pulse_measure(arc, level, slew, number, history)

        def passes(width):
            return measure(width)[0]

        passes.where = measure.where
        return passes

    def pulse_point(self, arc, level, slew, start=None, histories=HISTORIES):
        """The direct search of one pulse-width point over its side states and histories, in the order of histories
        (the own checks)."""
        return self.direct([[self.pulse_measure(arc, level, slew, number, history) for number in range(self.sides(arc, level))]
                            for history in histories], start, search.FIRST_PULSE_PS)

    def pulse_tables(self, arc, indices=None, known=None):
        """min_pulse_width group of the clock on indices (default: the kit template's); known maps (edge, slew) to
        (ps, history).

        A pulse level that stores nothing in any state the when allows (a latch's pulse out of enable) has no table.
        """
        slews, = indices or self.header["templates"]["mpw_constraint_template_7x7"]["indices"]
        known = known or {}
        tables, histories, spent = {}, {}, {}
        for level in (1, 0):
            if not self.sides(arc, level):
                continue
            edge = "rise" if level else "fall"
            before = self.session.transients

            def measures_of(position, history):
                return [self.pulse_measure(arc, level, slews[position[0]], number, history)
                        for number in range(self.sides(arc, level))]

            def guess_of(found, position):
                guess = search.predict({(0, j): value for (j,), value in found.items()}, [0], slews, 0, position[0])
                return None if guess is None else max(guess, search.FIRST_PULSE_PS[0] + search.RESOLUTION_PS)

            positions = [(j,) for j in range(len(slews))]
            earlier = {(j,): known[(edge, slew)] for j, slew in enumerate(slews) if (edge, slew) in known}
            corners = list(dict.fromkeys([(0,), (len(slews) - 1,), ((len(slews) - 1) // 2,)]))
            found, set_by, replayed = self.searched_table(positions, measures_of, guess_of, search.FIRST_PULSE_PS,
                                                          corners, earlier)
            tables[f"{edge}_constraint"] = [found[(j,)] for j in range(len(slews))]
            histories[f"{edge}_constraint"] = [set_by[(j,)] for j in range(len(slews))]
            spent[f"{edge}_constraint"] = {"points": len(positions) - len(earlier), "replayed": replayed,
                                           "transients": self.session.transients - before}
        if not tables:
            raise cellmodel.CellError(f"{self.cell.name}: no pulse of {self.cell.clock} changes what it stores when {arc.when}")
        return {"key": arc_key(arc), "pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                "when": arc.when, "template": "mpw_constraint_template_7x7", "indices": [list(slews)], "tables": tables,
                "histories": histories, "search": spent}

    # PIN CAPACITANCE, LEAKAGE AND PASSIVE ENERGY

    def when(self, state, skip):
        words = [("" if state[pin] else "!") + pin for pin in self.cell.inputs if pin != skip]
        words.append(("" if state["out"] else "!") + self.cell.output)
        return " & ".join(words)

    def toggled(self, pin, state):
        """(levels, edges, ready) of state, reached and then left and re-entered by a fast toggle of pin.

        A pin that has not moved since power-up leaves some internal nodes where the supply ramp put them, which
        moved a DFFHQNx1 D fall energy by 0.04 fJ (8 %) against an edge that follows an earlier toggle. Every passive
        energy is taken after such a toggle, as it is in a sweep, unless the toggle would move the output.
        """
        levels, edges, at = self.reach(state)
        away = (pin, 1 - state[pin])
        if self.cell.after(state, away) != state["out"] or self.cell.after(state, away, (pin, state[pin])) != state["out"]:
            return levels, edges, at  # the toggle would move the output, as a flop's capturing clock edge does
        for level in (1 - state[pin], state[pin]):
            edges.append(Edge(pin, at, level == 1, FAST_PS * PS))
            at += self.settle() + SWEEP_IDLE_PS * PS * self.pace
        return levels, edges, at

    def passive_stimulus(self, pin, state, slew, window=None):
        """(levels, edges, watch, stop, load in fF) of pin's edge in state.

        An energy window (window None) follows an earlier toggle of the pin; a capacitance window does not.
        """
        levels, edges, ready = self.reach(state) if window is not None else self.toggled(pin, state)
        rising = state[pin] == 0
        ramp = self.thresholds.ramp(slew * PS, rising)
        event = Edge(pin, ready + self.thresholds.input_fraction(rising) * ramp, rising, slew * PS)
        watch = edge_span(event, self.thresholds)[0]
        stop = watch + ramp + (self.settle() if window is None else window)
        return levels, edges + [event], watch, stop, self.smallest_load / FF

    def passive(self, pin, state, slew, template, tag):
        """Run pin's edge in state, with the output unchanged; returns the point and its window (watch, stop)."""
        levels, edges, watch, stop, load = self.passive_stimulus(pin, state, slew)
        point = self.trial(template, tag, levels, edges, load * FF, watch, stop, pin=pin)
        return point, watch, stop

    def capacitance(self):
        """Largest rise and fall capacitance (fF) of each input over every state, from the charge its source delivers.

        Where the output follows the pin (a transparent latch's D, a flop's clock), the window runs until the output
        has settled, since the output's swing couples charge back into the pin.
        """
        found = {}
        for pin in self.cell.inputs:
            samples = []
            for state in self.cell.states():
                follows = self.cell.after(state, (pin, 1 - state[pin])) != state["out"]
                window = self.settle() if follows else 40 * PS * self.pace
                levels, edges, watch, stop, load = self.passive_stimulus(pin, state, CAPACITANCE_SLEW_PS, window)
                point = self.trial("capacitance.ctl", "q", levels, edges, load * FF, watch, stop, pin=pin)
                if not math.isfinite(point["charge"]):
                    self.fail(f"capacitance of {pin} in {state} gave {point.values}", point)
                edge = "rise_capacitance" if state[pin] == 0 else "fall_capacitance"
                samples.append((edge, abs(point["charge"]) / self.vdd / FF))
            try:
                found[pin] = pin_capacitance(samples)
            except ValueError as error:
                self.fail(f"{pin}: {error}")
        return found

    def leakage(self):
        """Leakage (pW) of every state, from the supply currents at its idle operating point."""
        found = []
        for state in self.cell.states():
            found.append({"when": self.when(state, None), "value": self.idle(state)})
        self.leakage_power = sum(state["value"] for state in found) / len(found) * 1e-12
        return found

    # STORED STATES

    def state_name(self, state):
        return "_".join(word.strip().replace("!", "n") for word in self.when(state, None).split("&"))

    def primed(self, state):
        """Node file of every node at the end of the priming transient that stores state, run once per state."""
        when = self.when(state, None)
        if when not in self.primes:
            levels, edges, ready = self.reach(state)
            path = self.run_folder / f"{self.state_name(state)}.prime"
            self.trial("prime.ctl", "p", levels, edges, self.smallest_load, ready - self.settle(), ready,
                       accuracy="coarse", nodes=path.name)
            self.primes[when] = path
        return self.primes[when]

    def history_start(self, state, history):
        """Name of the deck, in the run folder, of a circuit that starts in state with every node held for its initial
        operating point at the end of the priming (ramped) or at the idle operating point (idle)."""
        when = self.when(state, None)
        if (when, history) not in self.starts:
            if history == "ramped":
                nodes = self.primed(state)
            elif history == "idle":
                if when not in self.solutions:
                    self.idle(state)
                nodes = self.solutions[when]
            else:
                raise ValueError(f"no history {history!r}")
            deck = self.run_folder / f"{self.state_name(state)}_{history}.sp"
            deck.write_text(self.templates.get_template("start.sp").render(
                cell=self.cell.name, condition=self.condition.name, history=history, state=when,
                models=kit.path(kit.MODELS[self.condition.process]), netlist=self.netlist, nodes=nodes.name,
                temp=self.condition.temp, trtol=ACCURACY["fine"][0], abstol=ACCURACY["fine"][1], vdd=self.vdd,
                inputs={pin: f"{state[pin] * self.vdd:.6g}" for pin in self.cell.inputs}, ports=self.ports,
                output=self.cell.output))
            self.starts[(when, history)] = deck.name
        return self.starts[(when, history)]

    # IDLE OPERATING POINTS

    def idle(self, state, seeds=None):
        """Leakage (pW) of state at its idle operating point, which is kept in self.idle_points.

        A priming transient stores the state, and every node voltage at its end seeds an operating point with the
        inputs held (seeds, a node file, replaces the priming). The first operating point also ties the output and the
        storage nets to the rails that the evaluator gives for the state, through HOLDER ohm each. Its holders may
        carry no more than the leakage itself, because a state that the cell does not hold makes them fight its
        drivers with microamperes. A second operating point, seeded with the first's solution and taken with the
        options that the first converged with, ties nothing, and it stands where it converges with the output and the storage nets within 10 % of VDD of those rails. Where it
        does not, the tied one stands: Newton's steps through BSIM-CMG at -40 C jumped to the other state from every
        seed tried (DFFHQNx1 with CLK high, D low and QN high at tt 0.70 V), while a transient held QN at 0.70 V for
        1 ms.
        """
        when = self.when(state, None)
        name = "idle_" + self.state_name(state)
        seeds = self.primed(state) if seeds is None else seeds
        expected = {self.cell.output: state["out"], **self.cell.storage_levels(state)}
        found, failures = {}, []
        for kind, start, tied in (("tied", seeds, expected), ("free", None, None)):
            # The free point is tried with the options that the tied one converged with, seeded both ways.
            tries = list(enumerate(IDLE_TRIES, 1)) if kind == "tied" else \
                [(number, setting) for number, setting in enumerate(IDLE_TRIES, 1) if setting[0] == found["tied"][5]]
            for attempt, (options, bare) in tries:
                try:
                    currents, levels, volts, solution = self.operating_point(
                        f"{name}_{kind}", state, start or found["tied"][1], options, bare, tied)
                except ValueError as error:
                    self.fail(f"the {kind} operating point of {when}: {error}")
                except SimulationError as error:
                    failures.append(str(error))
                    continue
                try:
                    leakage = idle_leakage({key: value for key, value in currents.items() if key in levels}, levels, self.vdd)
                except ValueError as error:
                    failures.append(f"{error}; deck {self.run_folder / name}_{kind}.sp")
                    continue
                shares = {net: value / self.vdd for net, value in zip(expected, volts)}
                problems = state_problems(shares, expected) + holder_problems(currents, leakage[2])
                if problems:
                    failures.append(f"it holds another state ({'; '.join(problems)}); deck {self.run_folder / name}_{kind}.sp")
                    continue
                found[kind] = (volts, solution, attempt, shares, leakage, options)
                break
            if "tied" not in found:
                self.fail(f"the operating point of {when} does not hold its state with any of {len(IDLE_TRIES)} "
                          f"settings; with the first: {failures[0]}; with the last ({IDLE_TRIES[-1][0]}): "
                          f"{failures[-1]}; seeds {seeds}")
        kind = "free" if "free" in found else "tied"
        _, solution, attempt, shares, (value, delivered, returned), _ = found[kind]
        try:
            self.idle_points[when] = read_nodes(solution)
        except ValueError as error:
            self.fail(f"the operating point of {when}: {error}")
        self.solutions[when] = solution
        self.operating_points.append({"when": when, "kind": kind, "attempt": attempt, "delivered_pA": delivered / 1e-12,
                                      "returned_pA": returned / 1e-12, "shares": shares})
        return value

    def operating_point(self, name, state, seeds, options, bare, held=None):
        """(currents, levels, volts, solution file) of one operating point of state with the inputs held, seeded from
        the node file seeds (with bare, not the nodes that resistors join to a source); held maps nets to the rails
        that they are tied to through HOLDER ohm, or is None.

        currents holds each source's and holder's current in ngspice's sign (into the source, or from the net into
        the rail), levels the sources' rails (0 or 1), and volts the output and each storage net in the cell's order.
        A missing or garbled node file raises ValueError, and ngspice's failure SimulationError.
        """
        nodes = read_nodes(seeds)
        tied = {"vdd", "vss", *(pin.lower() for pin in self.cell.inputs), *self.tied} if bare else set()
        (self.run_folder / f"{name}.nodeset").write_text(
            "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in nodes.items() if node not in tied))
        levels = {"vvdd": 1, "vvss": 0, **{f"v{pin.lower()}": state[pin] for pin in self.cell.inputs}}
        holders = [(f"xdut.{net.lower()}" if net != self.cell.output else net.lower(), level)
                   for net, level in (held or {}).items()]
        vectors = {source: f"i({source})" for source in levels}
        vectors.update({f"rhold{number}": f"@rhold{number}[i]" for number in range(1, len(holders) + 1)})
        nets = [self.cell.output, *self.cell.storage]
        vectors.update({f"net{number}": f"v({net.lower() if net == self.cell.output else 'xdut.' + net.lower()})"
                        for number, net in enumerate(nets)})
        deck = self.run_folder / f"{name}.sp"
        deck.write_text(self.templates.get_template("idle.sp").render(
            cell=self.cell.name, condition=self.condition.name, state=self.when(state, None),
            models=kit.path(kit.MODELS[self.condition.process]), netlist=self.dc_netlist, seeds=f"{name}.nodeset",
            temp=self.condition.temp, options=options, vdd=self.vdd, ports=self.ports, holder=HOLDER,
            holders=[(net, "VDD" if level else "VSS") for net, level in holders],
            inputs={pin: f"{state[pin] * self.vdd:.6g}" for pin in self.cell.inputs}))
        solution = self.run_folder / f"{name}.op"
        solution.unlink(missing_ok=True)
        text = self.templates.get_template("idle.ctl").render(deck=deck.name, vectors=vectors, tag="o", solution=solution.name)
        self.idle_runs += 1
        output = self.session.send([line for line in text.split("\n") if line.strip()])
        found = measures(output, [f"o_{key}" for key in vectors])
        return ({source: found[f"o_{source}"] for source in vectors if not source.startswith("net")}, levels,
                [found[f"o_net{number}"] for number in range(len(nets))], solution)

    def passive_energy(self, pin, state, slew):
        """Internal energy (fJ) of pin's edge in state, which must leave the output where it is."""
        edge = "rise_power" if state[pin] == 0 else "fall_power"
        point, watch, stop = self.passive(pin, state, slew, "energy.ctl", "e")
        moved = max(state["out"] - point["lowest"] / self.vdd, point["highest"] / self.vdd - state["out"])
        if not all(map(math.isfinite, point.values.values())) or moved > rules.RAIL:
            self.fail(f"{pin} {edge} in {state} at {slew} ps gave {point.values}", point)
        return (-self.vdd * point["charge"] - self.leakage_power * (stop - watch)) / FF

    def passive_sweep(self, pin, state, slews):
        """Internal energies (fJ) of pin's edges from state and back at each slew, from one transient:
        {(rise_power or fall_power, slew): fJ}.

        The edges follow one another, each window as long as a single trial's (the ramp and the settling time), and
        the step limit is a fiftieth of the shortest window. The output must stay where it is throughout.
        """
        levels, edges, at = self.toggled(pin, state)
        rising, windows, names = state[pin] == 0, [], []
        for slew in slews:
            for _ in range(2):
                ramp = self.thresholds.ramp(slew * PS, rising)
                event = Edge(pin, at + self.thresholds.input_fraction(rising) * ramp, rising, slew * PS)
                start = edge_span(event, self.thresholds)[0]
                edges.append(event)
                windows.append((start, start + ramp + self.settle()))
                at = windows[-1][1] + SWEEP_IDLE_PS * PS * self.pace
                names.append(("rise_power" if rising else "fall_power", slew))
                rising = not rising
        limit = min(end - start for start, end in windows) / 50
        point = self.trial("sweep.ctl", "s", levels, edges, self.smallest_load, windows[0][0], windows[-1][1], limit=limit,
                           windows=[(f"{start:.6g}", f"{end:.6g}") for start, end in windows])
        moved = max(state["out"] - point["lowest"] / self.vdd, point["highest"] / self.vdd - state["out"])
        if not all(map(math.isfinite, point.values.values())) or moved > rules.RAIL:
            self.fail(f"{pin} swept in {state} gave {point.values}", point)
        return {name: (-self.vdd * point[f"charge{number}"] - self.leakage_power * (end - start)) / FF
                for number, (name, (start, end)) in enumerate(zip(names, windows))}

    def passive_power(self, grid=None, known=None):
        """Passive internal-power groups per pin and side state.

        Where both edges of a pin leave the output where it is, one sweep gives the group's whole table; where only
        one does (a flop's clock edge that captures a new value), each entry is a trial of its own. grid maps a
        passive group's key to its slew index (default: the kit template's); known maps (key, edge, slew) to fJ
        already measured on an earlier grid.
        """
        template = self.header["templates"]["passive_power_template_7x1"]
        grid, known = grid or {}, known or {}
        groups = []
        for pin in self.cell.inputs:
            edges_of = {}
            for state in self.cell.states():
                if self.cell.after(state, (pin, 1 - state[pin])) != state["out"]:
                    continue
                when = self.when({**state, pin: 0}, pin)
                edges_of.setdefault(when, {})["rise_power" if state[pin] == 0 else "fall_power"] = state
            for when, states in edges_of.items():
                key = passive_key(pin, when)
                slews = grid.get(key, template["indices"])[0]
                missing = [slew for slew in slews if any(known.get((key, edge, slew)) is None for edge in states)]
                measured = {}
                if len(states) == 2 and missing:
                    measured = self.passive_sweep(pin, states["rise_power"], missing)
                else:
                    measured = {(edge, slew): self.passive_energy(pin, state, slew) for edge, state in states.items()
                                for slew in missing}
                tables = {edge: [measured[(edge, slew)] if (edge, slew) in measured else known[(key, edge, slew)]
                                 for slew in slews] for edge in ("rise_power", "fall_power") if edge in states}
                groups.append({"key": key, "pin": pin, "related_pin": None, "when": when,
                               "template": "passive_power_template_7x1", "indices": [list(slews)], "tables": tables})
        return groups

    def state_of(self, when, pin, edge):
        """The state {pin: level, 'out': level} in which a passive group's edge of pin is taken."""
        state = {pin: 0 if edge == "rise_power" else 1}
        for word in when.split("&"):
            name, inverted = cellmodel.literal(word, f"{self.cell.name} when {when!r}")
            state["out" if name == self.cell.output else name] = 0 if inverted else 1
        if set(state) != {*self.cell.inputs, "out"}:
            raise cellmodel.CellError(f"{self.cell.name}: when {when!r} of {pin} does not give every input and the output")
        return state


def arc_key(arc):
    return "/".join((arc.pin, arc.related_pin, arc.timing_type, arc.when))


def passive_key(pin, when):
    return "/".join((pin, "", "passive", when))


def read_nodes(path):
    """{node: volts} from a node file that ngspice's wrnodev wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"node file {path} is missing")
    nodes = {}
    for line in path.read_text().split("\n"):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
        try:
            nodes[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise ValueError(f"node file {path}: cannot read {line.strip()!r}") from None
        if not math.isfinite(nodes[match[1]]):
            raise ValueError(f"node file {path}: {line.strip()!r} is no voltage")
    if not nodes:
        raise ValueError(f"node file {path} holds no node")
    return nodes


def idle_leakage(currents, levels, vdd):
    """(leakage in pW, current out of the sources at VDD, current back into those at 0 V, both in A) at an operating
    point, from each source's current (ngspice's sign: negative while it delivers) and level {source: 0 or 1}.

    The leakage is VDD times the current back, and the current out must agree with it within CLOSURE.
    """
    if set(currents) != set(levels) or not all(isinstance(value, float) and math.isfinite(value) for value in currents.values()):
        raise ValueError(f"the currents {currents} do not give every source {sorted(levels)} a number")
    delivered = -sum(current for source, current in currents.items() if levels[source])
    returned = sum(current for source, current in currents.items() if not levels[source])
    if delivered <= 0 or returned <= 0:
        raise ValueError(f"{delivered:.4g} A leave the sources at VDD and {returned:.4g} A return, so no leakage flows")
    if abs(delivered - returned) > CLOSURE * returned:
        raise ValueError(f"{delivered:.4g} A leave the sources at VDD but {returned:.4g} A return, which is more than "
                         f"{100 * CLOSURE:.0f} % apart")
    return vdd * returned / 1e-12, delivered, returned


def holder_problems(currents, leakage):
    """Holders (rhold...) that carry more than the leakage current (A): they fight the cell's drivers."""
    return [f"{name} carries {abs(current):.3g} A, more than the {leakage:.3g} A of leakage"
            for name, current in currents.items() if name.startswith("rhold") and abs(current) > leakage]


def state_problems(shares, expected):
    """Nets that are not within 10 % of VDD of the rail that the state needs; shares and expected by net."""
    if set(shares) != set(expected):
        raise ValueError(f"the nets measured {sorted(shares)} are not those of the state {sorted(expected)}")
    return [f"{net} at {100 * shares[net]:.1f} % of VDD where it must be at {expected[net]}"
            for net in expected if not rules.settled(shares[net], expected[net])]


def pin_capacitance(samples):
    """Largest rise and fall capacitance over the states sampled: [(edge name, fF)]."""
    found = {}
    for edge, value in samples:
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{edge} of {value} fF is no capacitance")
        found[edge] = max(found.get(edge, value), value)
    missing = {"rise_capacitance", "fall_capacitance"} - found.keys()
    if missing:
        raise ValueError(f"no state in which the output stays put gives {', '.join(sorted(missing))}")
    return found


def method_hash():
    digest = hashlib.sha256()
    for name in METHOD_FILES:
        digest.update(name.encode() + b"\0" + (ROOT / name).read_bytes())
    return digest.hexdigest()


def cache_key(bench, cell_entry, grid=None):
    digest = hashlib.sha256(bench.deck_text.encode())
    digest.update(json.dumps(grid or {}, sort_keys=True).encode())
    for path in (kit.path(kit.MODELS[bench.condition.process]), kit.path(kit.OSDI),
                 bench.netlist, bench.dc_netlist):
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    digest.update(json.dumps(cell_entry, sort_keys=True, default=str).encode())
    digest.update(json.dumps(bench.header, sort_keys=True).encode())
    digest.update(method_hash().encode())
    return digest.hexdigest()


def stored_probe(tables):
    """The probe's swings by clock level {0, 1}, from tables as written to JSON."""
    return {0: tables["probe"]["clock_low"], 1: tables["probe"]["clock_high"]}


def stored_states(tables):
    """The side state of each delay table, {(group key, edge): state}, from tables as written to JSON."""
    return {(group["key"], edge): state for group in tables["timing"] for edge, state in group.get("states", {}).items()}


def known_entries(tables):
    """Entries of earlier tables by position, as delay_tables, constraint_tables, pulse_tables and passive_power take
    them."""
    found = {"delay": {}, "constraint": {}, "passive": {}}
    power = {group["key"]: group for group in tables["power"]}
    for group in tables["timing"]:
        if len(group["indices"]) == 1:
            entries = found["constraint"].setdefault(group["key"], {})
            for name, values in group["tables"].items():
                for slew, value, history in zip(group["indices"][0], values, group["histories"][name]):
                    entries[(name.split("_")[0], slew)] = (value, history)
            continue
        rows, columns = group["indices"]
        entries = found["delay" if group["key"] in power else "constraint"].setdefault(group["key"], {})
        for (i, row), (j, column) in itertools.product(enumerate(rows), enumerate(columns)):
            if group["key"] in power:
                for edge in ("rise", "fall"):
                    entries[(edge, row, column)] = (group["tables"][f"cell_{edge}"][i][j],
                                                    group["tables"][f"{edge}_transition"][i][j],
                                                    power[group["key"]]["tables"][f"{edge}_power"][i][j])
            else:
                for edge in ("rise", "fall"):
                    entries[(edge, row, column)] = (group["tables"][f"{edge}_constraint"][i][j],
                                                    group["histories"][f"{edge}_constraint"][i][j])
    for group in tables["power"]:
        if group["template"].startswith("passive"):
            for edge, values in group["tables"].items():
                for slew, value in zip(group["indices"][0], values):
                    found["passive"][(group["key"], edge, slew)] = value
    return found


def grid_path(build, cell_name):
    return Path(build) / "grid" / f"{cell_name}.json"


def load_grid(build, cell_name):
    """{group key: indices} of a cell's grown tables; groups not named keep the kit template's indices."""
    path = grid_path(build, cell_name)
    return store.read_json(path) if path.exists() else {}


BASE = "base"  # probe, leakage, delay arcs, pin capacitance and passive power


def parts_of(cell):
    """The sessions that one cell's characterisation splits into, which can run side by side: the base part, and
    one part for each setup, hold or pulse-width arc (none of which needs the leakage)."""
    return [BASE] + [f"arc{number}" for number, arc in enumerate(cell.arcs) if not is_delay(arc)]


def is_delay(arc):
    return arc.timing_type in (*cellmodel.EDGE_TYPES, "combinational")


def run(cell, condition, header, build, known=None, part=None):
    """Characterise cell at condition on the cell's grid; returns the tables (also written to build/tables).

    known holds tables of the same cell and condition on an earlier grid: their entries, leakage and pin capacitance
    are kept, and only the new grid points are simulated. With part (one of parts_of), only that part is measured,
    in a session of its own, and its partial tables are returned; assemble joins the parts.
    """
    build = Path(build)
    grid = load_grid(build, cell.name)
    folder = build / "runs" / cell.name / condition.name
    bench = Bench(cell, condition, header, build / "kit", folder / part if part else folder)
    key = cache_key(bench, dataclasses.asdict(cell), grid)
    cached = build / "cache" / (f"{key}-{part}.json" if part else f"{key}.json")
    tables = read_cache(cached, cell, condition)
    if tables is None:
        entries = known_entries(known) if known else {"delay": {}, "constraint": {}, "passive": {}}
        base = part in (None, BASE)
        arcs = [arc for number, arc in enumerate(cell.arcs)
                if part is None or (base and is_delay(arc)) or part == f"arc{number}"]
        started = time.process_time()
        bench.start()
        leakage = pins = None
        try:
            if known:
                bench.chosen = stored_states(known)
            probe = stored_probe(known) if known else bench.probe()
            bench.refuse(probe)
            if base and known:
                leakage = known["leakage"]
                bench.leakage_power = sum(state["value"] for state in leakage) / len(leakage) * 1e-12
            elif base:
                leakage = bench.leakage()
            timing, power = [], []
            for arc in arcs:
                indices = grid.get(arc_key(arc))
                if is_delay(arc):
                    delay, energy = bench.delay_tables(arc, indices, entries["delay"].get(arc_key(arc)))
                    timing.append(delay)
                    power.append(energy)
                elif arc.timing_type == cellmodel.PULSE:
                    timing.append(bench.pulse_tables(arc, indices, entries["constraint"].get(arc_key(arc))))
                else:
                    timing.append(bench.constraint_tables(arc, indices, entries["constraint"].get(arc_key(arc))))
            if base:
                pins = known["pins"] if known else bench.capacitance()
                power += bench.passive_power(grid, entries["passive"])
            peak, cpu = bench.session.peak_kilobytes(), bench.session.cpu_seconds()
        except SimulationError as error:
            raise MeasurementError(f"{cell.name} at {condition.name}: {error}") from None
        finally:
            bench.close()
        seconds = time.process_time() - started
        earlier = known or {"transients": 0, "retries": 0, "peak_kilobytes": 0, "ngspice_seconds": 0.0, "python_seconds": 0.0}
        tables = {"cell": cell.name, "condition": {"name": condition.name, "process": condition.process,
                                                   "vdd": condition.vdd, "temp": condition.temp},
                  "transients": earlier["transients"] + bench.session.transients,
                  "grown_transients": bench.session.transients if known else 0,
                  "retries": earlier["retries"] + bench.retries, "peak_kilobytes": max(peak, earlier["peak_kilobytes"]),
                  "probe": {"clock_low": probe[0], "clock_high": probe[1]}, "side_scans": bench.scans or (known or {}).get("side_scans", {}),
                  "pins": pins, "timing": timing, "power": power, "leakage": leakage,
                  "operating_points": bench.operating_points or (known or {}).get("operating_points", []),
                  "idle_runs": earlier.get("idle_runs", 0) + bench.idle_runs,
                  "idle": bench.idle_points or (known or {}).get("idle", {})}
        tables["ngspice_seconds"] = round(earlier["ngspice_seconds"] + cpu, 2)
        tables["python_seconds"] = round(earlier["python_seconds"] + seconds, 2)
        cached.parent.mkdir(parents=True, exist_ok=True)
        store.write_checked(cached, tables)
    if part:
        return tables
    return write_tables(build, tables)


CACHED = ("cell", "condition", "transients", "retries", "peak_kilobytes", "ngspice_seconds", "python_seconds", "probe",
          "timing", "power")  # keys that every cache entry holds


def read_cache(path, cell, condition):
    """The tables of a cache entry, or None where there is none. An entry that is empty, garbled, changed since it was
    written or of another cell or condition is reported with its path and simulated again."""
    if not path.exists():
        return None
    try:
        tables = store.read_checked(path, CACHED)
        if tables["cell"] != cell.name or tables["condition"].get("name") != condition.name:
            raise store.StoreError(f"{path}: the entry is of {tables['cell']} at {tables['condition'].get('name')}")
    except store.StoreError as error:
        print(f"metherm: {error}; not trusted, simulated again", file=sys.stderr, flush=True)
        return None
    return tables


def write_tables(build, tables):
    out = Path(build) / "tables" / tables["cell"] / f"{tables['condition']['name']}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    store.write_text(out, json.dumps(tables, indent=1) + "\n")
    return tables


def assemble(cell, parts, build):
    """The cell's tables from its parts' tables {part: tables}, in the order of its arcs; also written to build/tables.

    Transients, retries and seconds are summed over the parts; the probe is the base part's.
    """
    missing = set(parts_of(cell)) - set(parts)
    if missing:
        raise MeasurementError(f"{cell.name}: parts {', '.join(sorted(missing))} were not measured")
    base = parts[BASE]
    order = {arc_key(arc): number for number, arc in enumerate(cell.arcs)}
    timing = sorted((group for tables in parts.values() for group in tables["timing"]), key=lambda group: order[group["key"]])
    tables = {**base, "timing": timing, "parts": {}}
    for name in ("transients", "retries", "ngspice_seconds", "python_seconds"):
        tables[name] = round(sum(part[name] for part in parts.values()), 2) if "seconds" in name else sum(part[name] for part in parts.values())
    tables["peak_kilobytes"] = max(part["peak_kilobytes"] for part in parts.values())
    tables["parts"] = {name: {"transients": part["transients"], "ngspice_seconds": part["ngspice_seconds"]}
                       for name, part in parts.items()}
    return write_tables(build, tables)
