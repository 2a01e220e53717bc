import dataclasses
import functools
import itertools
import re
import tomllib
from pathlib import Path

from . import logic

KINDS = ("flop", "latch")
EDGE_TYPES = {"rising_edge": 1, "falling_edge": 0}
CONSTRAINT_TYPES = {f"{kind}_{edge}": (kind, 1 if edge == "rising" else 0)
                    for kind in ("setup", "hold") for edge in ("rising", "falling")}
SENSES = ("positive_unate", "negative_unate", "non_unate")
PULSE = "min_pulse_width"


class CellError(Exception):
    pass


def literal(text, what):
    """(pin, inverted) of a function string that is one pin or its complement."""
    match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", text or "")
    if not match:
        raise CellError(f"{what}: {text!r} must be a pin or its complement (!PIN)")
    return match[2], bool(match[1])


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str = ""
    when: str = ""


@dataclasses.dataclass
class Cell:
    name: str
    kind: str
    inputs: list
    output: str
    function: str
    variables: list  # the ff or latch state pair, e.g. IQN IQNN
    group: dict  # clocked_on and next_state, or enable and data_in, with clear and preset where the cell has them
    arcs: list
    storage: dict = dataclasses.field(default_factory=dict)  # internal net: its level, a function of inputs and variables
    ports: list = dataclasses.field(default_factory=list)
    area: float = 0.0

    # BEHAVIOUR

    @functools.cached_property
    def machine(self):
        storage = {"ff" if self.kind == "flop" else "latch": {"variables": list(self.variables), **self.group}}
        try:
            return logic.Machine(self.inputs, {self.output: self.function}, **storage)
        except logic.LogicError as error:
            raise CellError(f"{self.name}: {error}") from None

    @property
    def clock(self):
        return literal(self.group["clocked_on" if self.kind == "flop" else "enable"], self.name)[0]

    @property
    def active(self):
        """Flop: the capturing edge (1 rising). Latch: the enable level (1 high)."""
        _, inverted = literal(self.group["clocked_on" if self.kind == "flop" else "enable"], self.name)
        return 0 if inverted else 1

    @property
    def closing_edge(self):
        """The clock edge after which the cell holds: a flop's capturing edge, a latch's edge out of enable."""
        return self.active if self.kind == "flop" else 1 - self.active

    def arcs_of(self, *types):
        return [arc for arc in self.arcs if arc.timing_type in types]

    # STATES FROM THE EVALUATOR

    def taken(self, levels):
        """The value that the cell stores from the inputs at levels: next_state or data_in."""
        expression = logic.parse(self.group["next_state" if self.kind == "flop" else "data_in"])
        return expression.value(levels)

    def states(self):
        """Every state that the cell holds with its inputs still, as {pin: level, 'out': level}, in the evaluator's order."""
        found = []
        for state in self.machine.stable_states():
            entry = {pin: state[pin] for pin in self.inputs}
            entry["out"] = self.machine.output(state)
            if entry["out"] is not None and entry not in found:
                found.append(entry)
        return found

    def held(self, state):
        """The evaluator's state (inputs and variables) behind {pin: level, 'out': level}."""
        for each in self.machine.stable_states():
            if all(each[pin] == state[pin] for pin in self.inputs) and self.machine.output(each) == state["out"]:
                return each
        raise CellError(f"{self.name} cannot hold {state}")

    def holds_either(self, levels):
        """Whether the cell holds both stored values with its inputs at levels {pin: level}: the enable closed and no
        clear or preset asserted."""
        stored = {each[self.variables[0]] for each in self.machine.stable_states()
                  if all(each[pin] == levels[pin] for pin in self.inputs)}
        return stored == {0, 1}

    def other(self, state):
        """The nearest state {pin: level, 'out': level} that the cell holds with the other stored value than state.

        Where the inputs of state hold either value, it is state with the other value. Otherwise the pins that force
        the value let go: of the input levels that hold either value, those that differ from state in the fewest pins,
        and for a transparent latch those whose data the latch would pass as the other value, so that it holds what
        it last passed (DHLx1 with CLK, D and Q high: CLK and D low with Q low). Ties go to the evaluator's order.
        """
        wanted = 1 - self.held(state)[self.variables[0]]
        inputs = {pin: state[pin] for pin in self.inputs}
        if self.holds_either(inputs):
            candidates = [inputs]
        else:
            candidates = [levels for levels in (dict(zip(self.inputs, combination))
                                                for combination in itertools.product((0, 1), repeat=len(self.inputs)))
                          if self.holds_either(levels)]
            if self.kind == "latch" and state[self.clock] == self.active:
                candidates = [levels for levels in candidates if self.taken(levels) == wanted]
            if not candidates:
                raise CellError(f"{self.name}: no input levels hold the other value of {state}")
            candidates.sort(key=lambda levels: sum(levels[pin] != inputs[pin] for pin in self.inputs))
        return {**candidates[0], "out": self._output_of(wanted)}

    def switching(self, state):
        """(other state, events [(pin, level)]): the nearest state with the other stored value (other) and the
        shortest sequence of input events from it that stores state."""
        other = self.other(state)
        try:
            events = self.machine.path(self.held(other), {pin: state[pin] for pin in self.inputs}, state["out"])
        except logic.LogicError as error:
            raise CellError(f"{self.name}: {error}") from None
        return other, events

    def storage_levels(self, state):
        """{storage net: level} in state {pin: level, 'out': level}."""
        held = self.held(state)
        return {net: logic.parse(function).value(held) for net, function in self.storage.items()}

    def after(self, state, *events):
        """The output level after the events [(pin, level)] from state."""
        held = self.held(state)
        for pin, level in events:
            held = self.machine.step(held, pin, level)
        return self.machine.output(held)

    def _when(self, when, side):
        try:
            expression = logic.parse(when)
        except logic.LogicError as error:
            raise CellError(f"{self.name}: when {when!r}: {error}") from None
        unknown = expression.names - set(side)
        if unknown:
            raise CellError(f"{self.name}: when {when!r} names {', '.join(sorted(unknown))}, which it cannot set")
        return expression.value(side) == 1

    def edge_states(self, arc, rising):
        """States before the related pin's edge in which the edge moves the output to rising, under the arc's when."""
        found = []
        for state in self.states():
            if state["out"] != 1 - rising or not (not arc.when or self._when(arc.when, _inputs(state, arc.related_pin))):
                continue
            level = 1 - state[arc.related_pin]
            if arc.timing_type in EDGE_TYPES and level != EDGE_TYPES[arc.timing_type]:
                continue
            if arc.timing_type == "combinational" and arc.timing_sense != "non_unate":
                if (level == rising) != (arc.timing_sense == "positive_unate"):
                    continue
            if self.after(state, (arc.related_pin, level)) == rising:
                found.append(state)
        if not found:
            raise CellError(f"{self.name}: no state lets {arc.related_pin} move {arc.pin} {'up' if rising else 'down'} "
                            f"for {arc.timing_type}{' when ' + arc.when if arc.when else ''}")
        return found

    def constraint_states(self, arc, kind, rising):
        """(state before, expected output) of a setup or hold of arc.pin's edge rising against the closing clock edge.

        One entry for each side state that the arc's when allows. Before a setup the cell holds the complement of what
        it must capture; a hold's late edge would change what it captures. An edge that changes nothing it stores
        under the when is refused.
        """
        pin, clock = arc.pin, self.clock
        before_clock = 1 - self.closing_edge
        found = []
        for side in self._sides_of(arc, (pin, clock)):
            old, new = {**side, pin: 1 - rising, clock: before_clock}, {**side, pin: rising, clock: before_clock}
            if self.taken(old) == self.taken(new):
                continue
            expected = self.taken(new if kind == "setup" else old)
            if self.kind == "flop":
                state = {**old, "out": self._output_of(1 - expected)}
            else:
                state = {**old, clock: self.active, "out": self._output_of(self.taken(old))}
            found.append((state, self._output_of(expected)))
        if not found:
            raise CellError(f"{self.name}: {pin}'s edge changes nothing that the cell stores "
                            f"{'when ' + arc.when if arc.when else 'in any state'}, so {arc.timing_type} has no bound")
        return found

    def pulse_states(self, arc, level):
        """States before a clock pulse at level (1 high) that the pulse must change, under the arc's when.

        Empty for a pulse that stores nothing, as a latch's pulse out of enable.
        """
        clock, found = self.clock, []
        for side in self._sides_of(arc, (clock,)):
            for state in self.states():
                if state[clock] != 1 - level or any(state[pin] != value for pin, value in side.items()):
                    continue
                if self.after(state, (clock, level), (clock, 1 - level)) != state["out"]:
                    found.append(state)
        return found

    def free_pins(self, arc, state):
        """Inputs of state, before a trial of arc, that can move just before it and leave what the trial must store
        alone: the arc's when holds at either of their levels, and the cell does not select them (SI of SDFHx1 with SE
        low)."""
        pulse = arc.timing_type == PULSE
        fixed = (self.clock,) if pulse else (arc.pin, self.clock)
        clock, level = self.clock, 1 - state[self.clock]
        levels = {name: state[name] for name in self.inputs}
        found = []
        for pin in self.inputs:
            if pin in fixed:
                continue
            moved = {**state, pin: 1 - state[pin]}
            if arc.when and not self._when(arc.when, {name: moved[name] for name in self.inputs if name not in fixed}):
                continue
            if pulse:
                selected = self.holds(moved) and (self.after(moved, (clock, level), (clock, 1 - level))
                                                  != self.after(state, (clock, level), (clock, 1 - level)))
            else:
                selected = any(self.taken({**levels, pin: 1 - levels[pin], arc.pin: value})
                               != self.taken({**levels, arc.pin: value}) for value in (0, 1))
            if selected:
                continue
            if not self.holds(moved):
                raise CellError(f"{self.name}: {pin} selects nothing in {state} for {arc.timing_type} of {arc.pin}, "
                                f"yet the cell cannot hold the state with it at {moved[pin]}")
            found.append(pin)
        return found

    def moving(self, state, pin):
        """(origin state, events): state with pin at its other level, which the cell holds with the same output, and
        pin's move back into its level."""
        origin = {**state, pin: 1 - state[pin]} if pin in self.inputs and pin != self.clock else None
        if origin is None or not self.holds(origin):
            raise CellError(f"{self.name}: {pin} cannot move into {state} while the cell keeps what it holds")
        return origin, [(pin, state[pin])]

    def holds(self, state):
        """Whether the cell holds {pin: level, 'out': level} with its inputs still."""
        return state in self.states()

    def moves(self):
        """(state, pin) of every free pin (free_pins) of every setup, hold and pulse-width arc's side states, once
        each, in the order of the arcs."""
        found = []
        for arc in self.arcs:
            for rising in (1, 0):
                if arc.timing_type == PULSE:
                    befores = self.pulse_states(arc, rising)
                elif arc.timing_type in CONSTRAINT_TYPES:
                    befores = [state for state, _ in self.constraint_states(arc, CONSTRAINT_TYPES[arc.timing_type][0],
                                                                            rising)]
                else:
                    continue
                for state in befores:
                    for pin in self.free_pins(arc, state):
                        if (state, pin) not in found:
                            found.append((state, pin))
        return found

    def probe_pins(self):
        """(data pin, side levels) for the probe: the first input whose toggle changes what the cell stores."""
        for pin in self.inputs:
            if pin == self.clock:
                continue
            for side in self._sides_of(None, (pin, self.clock)):
                if self.taken({**side, pin: 0, self.clock: 0}) != self.taken({**side, pin: 1, self.clock: 0}):
                    return pin, side
        raise CellError(f"{self.name}: no input changes what the cell stores")

    def _sides_of(self, arc, pins):
        others = [pin for pin in self.inputs if pin not in pins]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            if arc is None or not arc.when or self._when(arc.when, side):
                yield side

    def _output_of(self, stored):
        """The output level when the first variable holds stored."""
        variables = {self.variables[0]: stored, self.variables[1]: 1 - stored}
        return logic.parse(self.function).value(variables)


def _inputs(state, skip):
    return {pin: level for pin, level in state.items() if pin not in ("out", skip)}


OPTIONAL = ("clear", "preset", "clear_preset_var1", "clear_preset_var2")
# The schema of cells.toml: the keys of a [[cell]] entry and of an arc, and the only top-level key.
CELL_KEYS = {"name": str, "kind": str, "inputs": list, "outputs": dict, "ff": dict, "latch": dict, "storage": dict,
             "arcs": list}
ARC_KEYS = {field.name for field in dataclasses.fields(Arc)}


def _schema(entry, source):
    """Refuse an entry whose keys or their types are not those of the schema, naming the file, cell and key."""
    if not isinstance(entry, dict):
        raise CellError(f"{source}: a [[cell]] entry must be a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CellError(f"{source}: a [[cell]] entry has no name")
    for key, value in entry.items():
        if key not in CELL_KEYS:
            raise CellError(f"{source}: cell {name}: key {key!r} is not one that metherm reads "
                            f"({', '.join(CELL_KEYS)})")
        if not isinstance(value, CELL_KEYS[key]):
            raise CellError(f"{source}: cell {name}: key {key!r} must be a {CELL_KEYS[key].__name__}")
    if not all(isinstance(pin, str) for pin in entry.get("inputs", [])):
        raise CellError(f"{source}: cell {name}: inputs must be pin names")
    if len(set(entry.get("inputs", []))) != len(entry.get("inputs", [])):
        raise CellError(f"{source}: cell {name}: an input is listed twice")
    arcs = entry.get("arcs", [])
    if not arcs:
        raise CellError(f"{source}: cell {name} has no timing arcs: a {entry.get('kind', 'sequential cell')} needs "
                        f"at least its arc to the output (key 'arcs')")
    seen = set()
    for arc in arcs:
        if not isinstance(arc, dict):
            raise CellError(f"{source}: cell {name}: arc {arc!r} must be a table")
        strangers = sorted(set(arc) - ARC_KEYS)
        if strangers:
            raise CellError(f"{source}: cell {name}: arc {arc}: key {strangers[0]!r} is not one that metherm reads "
                            f"({', '.join(sorted(ARC_KEYS))})")
        if not all(isinstance(value, str) for value in arc.values()):
            raise CellError(f"{source}: cell {name}: arc {arc}: every value must be a string")
        group = tuple(arc.get(key, "") for key in ("pin", "related_pin", "timing_type", "when"))
        if group in seen:
            raise CellError(f"{source}: cell {name}: the {arc.get('timing_type')} arc from {arc.get('related_pin')} to "
                            f"{arc.get('pin')}{' when ' + arc['when'] if arc.get('when') else ''} is listed twice")
        seen.add(group)


def _cell(entry, source):
    _schema(entry, source)
    name = entry["name"]
    kind = entry.get("kind")
    if kind not in KINDS:
        raise CellError(f"{source}: cell {name!r} has kind {kind!r}; metherm knows {', '.join(KINDS)}")
    key = "ff" if kind == "flop" else "latch"
    if ("latch" if kind == "flop" else "ff") in entry:
        raise CellError(f"{source}: cell {name}: a {kind} takes [{key}], not [{'latch' if kind == 'flop' else 'ff'}]")
    group = entry.get(key)
    needed = ("clocked_on", "next_state") if kind == "flop" else ("enable", "data_in")
    if not isinstance(group, dict) or any(word not in group for word in needed) or len(group.get("variables", [])) != 2:
        raise CellError(f"{source}: cell {name} needs [{key}] with variables (two names) and {' and '.join(needed)}")
    strangers = set(group) - {"variables", *needed, *OPTIONAL}
    if strangers:
        raise CellError(f"{source}: cell {name}: [{key}] has {', '.join(sorted(strangers))}, which metherm does not read")
    outputs = entry.get("outputs", {})
    if len(outputs) != 1:
        raise CellError(f"{source}: cell {name} needs exactly one output with its function")
    (output, function), = outputs.items()
    arcs = []
    for arc in entry.get("arcs", []):
        try:
            arcs.append(Arc(**arc))
        except TypeError as error:
            raise CellError(f"{source}: cell {name}: arc {arc}: {error}") from None
        timing_type = arcs[-1].timing_type
        if timing_type not in (*EDGE_TYPES, *CONSTRAINT_TYPES, PULSE, "combinational"):
            raise CellError(f"{source}: cell {name}: timing_type {timing_type!r} is not characterised yet")
        if timing_type in (*EDGE_TYPES, "combinational") and arcs[-1].timing_sense not in SENSES:
            raise CellError(f"{source}: cell {name}: arc {arc} needs a timing_sense")
    storage = entry.get("storage", {})
    if not isinstance(storage, dict) or not all(isinstance(value, str) for value in storage.values()):
        raise CellError(f"{source}: cell {name}: storage must map each internal net to its level as a function")
    cell = Cell(name, kind, list(entry.get("inputs", [])), output, function, list(group["variables"]),
                {word: group[word] for word in (*needed, *OPTIONAL) if word in group}, arcs, dict(storage))
    cell.machine  # the evaluator refuses a name that is neither an input nor a variable
    for net, text in storage.items():
        try:
            strangers = logic.parse(text).names - {*cell.inputs, *cell.variables}
        except logic.LogicError as error:
            raise CellError(f"{source}: cell {name}: storage net {net}: {error}") from None
        if strangers:
            raise CellError(f"{source}: cell {name}: storage net {net} names {', '.join(sorted(strangers))}, which is "
                            f"neither an input nor a variable")
    if cell.clock not in cell.inputs:
        raise CellError(f"{source}: cell {name}: {cell.clock} is used by [{key}] but is not among its inputs")
    for arc in cell.arcs_of(PULSE):
        if arc.pin != cell.clock or arc.related_pin != cell.clock:
            raise CellError(f"{source}: cell {name}: min_pulse_width is taken on the clock {cell.clock}, related to itself")
    for arc in cell.arcs:
        if arc.pin not in (*cell.inputs, cell.output) or arc.related_pin not in cell.inputs:
            raise CellError(f"{source}: cell {name}: arc {arc.timing_type} from {arc.related_pin} to {arc.pin} names a pin it does not have")
        if arc.when:
            cell._when(arc.when, {pin: 0 for pin in cell.inputs if pin not in (arc.pin, arc.related_pin)})
    for arc in cell.arcs_of(PULSE):
        if not any(cell.pulse_states(arc, level) for level in (0, 1)):
            raise CellError(f"{source}: cell {name}: no pulse of {cell.clock} changes what it stores when {arc.when}")
    for arc in cell.arcs:
        for rising in (0, 1):
            if arc.timing_type in CONSTRAINT_TYPES:
                cell.constraint_states(arc, CONSTRAINT_TYPES[arc.timing_type][0], rising)
            elif arc.timing_type != PULSE:
                cell.edge_states(arc, rising)
    literal(function, f"{name} {output} function")
    if literal(function, name)[0] not in cell.variables:
        raise CellError(f"{source}: cell {name}: function {function!r} names neither of {cell.variables}")
    if not any(arc.pin == output for arc in cell.arcs):
        raise CellError(f"{source}: cell {name} has no arc to its output {output}")
    return cell


def load(path="cells.toml", names=None):
    source = Path(path)
    try:
        data = tomllib.loads(source.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{source}: {error}") from None
    strangers = sorted(set(data) - {"cell"})
    if strangers:
        raise CellError(f"{source}: key {strangers[0]!r} is not one that metherm reads (only [[cell]] entries)")
    entries = data.get("cell", [])
    if not isinstance(entries, list):
        raise CellError(f"{source}: cells are [[cell]] entries")
    cells = {}
    for entry in entries:
        cell = _cell(entry, source)
        if cell.name in cells:
            raise CellError(f"{source}: cell {cell.name} is described twice")
        cells[cell.name] = cell
    if names is None:
        return list(cells.values())
    missing = [name for name in names if name not in cells]
    if missing:
        raise CellError(f"{source} does not describe {', '.join(missing)}")
    return [cells[name] for name in names]
