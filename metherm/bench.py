import dataclasses
import re
from pathlib import Path

import jinja2

from . import cells as cellmodel
from . import kit, logic, store
from .ngspice import Session, SimulationError, measures
from .stimulus import PS, Edge, Thresholds, pwl, pwl_text

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
FF = 1e-15
FAST_PS = 10.0  # slew of the edges that only set a state up
# Start-up: the supply, and every input that starts high, ramp up from 0 V, so no transient needs the DC operating
# point with full supplies, which does not converge at -40 C and for DLLx1 at ss_0p63v_100c. Times are at tt and
# 0.70 V and scale with the condition's pace.
POWER_RAMP_PS = 20.0
POWER_SETTLE_PS = 40.0

PROCESS_PACE = {"tt": 1.0, "ff": 0.8, "ss": 1.6}
# Tolerances by kind of trial. Delay, slew, energy and capacitance are fine. Constraint and pulse-width trials and the
# priming are coarse, and the first two take a step limit of their own. At ngspice's default abstol of 1 pA, BSIM-CMG
# through OSDI takes about 20 Newton iterations a time point; 0.1 nA cuts that sevenfold.
ACCURACY = {"fine": (0.15, 1e-10), "coarse": (1.0, 1e-10)}  # (trtol, abstol)
# BSIM-CMG through OSDI now and then drives ngspice's time step to nothing on a slow ramp ("Timestep too small"), and
# at -40 C also while the supply comes up, where a singular matrix comes first. Such a transient is run again with the
# other truncation setting, then with a quarter of the step limit as well, then with the supply ramp twice and half as
# long.
COLLAPSE = ("Timestep too small", "singular matrix")  # what ngspice prints on such a transient
RETRIES = ((True, 1, 1), (True, 4, 1), (False, 4, 1), (False, 1, 2), (True, 1, 0.5))  # (other trtol, limit divided by, ramp times)


class MeasurementError(Exception):
    pass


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
        self.leakage_power = None  # W, mean over states; set by passive.leakage, which runs first
        self.idle_points = {}  # node voltages of each state's idle operating point, by when
        self.operating_points = []  # how each one was reached, and its figures
        self.idle_runs = 0  # operating points run, retries included
        self.chosen = {}  # (arc key, edge): the side state that its delay table is taken in
        self.scans = {}  # delays of each side state where there was a choice
        self.relaxed = {}  # relaxed delays of constraint points, by arc, side state, history, edge and slew
        self.primes = {}  # node file at the end of each state's priming, by when
        self.solutions = {}  # node file of each state's idle operating point, by when
        self.starts = {}  # deck of the circuit that starts in a state, by when, history and moved pin
        self.leads = {}  # node file at the end of the dwell after each switching or move into a state, by when and pin
        self.dwell_ns = None  # that dwell at tt and 0.70 V where not states.DWELL_NS (the study of the histories)
        self.stored = None  # entries of the stage of stored states, by when, where the bench reads it

    def start(self):
        self.session = Session(self.run_folder, self.deck_text)
        probes = [f"v({pin.lower()})" for pin in (*self.cell.inputs, self.cell.output)]
        probes += ["i(vvdd)", "@cload[i]"] + [f"i(v{pin.lower()})" for pin in self.cell.inputs]
        self.session.send([f"save {' '.join(probes)}"])

    def close(self):
        if self.session:
            self.session.close()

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
        edges, at = self.spaced(events, outputs, at, load)
        return levels, edges, at

    def spaced(self, events, outputs, at, load):
        """(edges, time after the last) of input events [(pin, level)] from at on, with the output's level before and
        after each in outputs: fast edges 60 ps apart (at tt and 0.70 V), and after one that moves the output the next
        waits until the output has settled into load."""
        edges = []
        for (pin, level), before, after in zip(events, outputs, outputs[1:]):
            edges.append(Edge(pin, at, level == 1, FAST_PS * PS))
            at += 60 * PS * self.pace + (self.settle(load) if after != before else 0.0)
        return edges, at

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

    # TRIALS

    def trial(self, template, tag, levels, edges, load, watch, stop, accuracy="fine", runt=(), limit=None, start=None,
              **fields):
        """Run one transient; returns its measures by name.

        A fine trial limits the step to a fiftieth of the watched window, the others to a fiftieth of the whole
        transient, unless limit is given. With start (a deck of states.history_start), the transient runs on that circuit,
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

    def when(self, state, skip):
        words = [("" if state[pin] else "!") + pin for pin in self.cell.inputs if pin != skip]
        words.append(("" if state["out"] else "!") + self.cell.output)
        return " & ".join(words)


def arc_key(arc):
    return "/".join((arc.pin, arc.related_pin, arc.timing_type, arc.when))
