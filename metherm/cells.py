import dataclasses
import re
import tomllib
from pathlib import Path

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
    group: dict  # clocked_on and next_state, or enable and data_in
    arcs: list
    ports: list = dataclasses.field(default_factory=list)
    area: float = 0.0

    # BEHAVIOUR

    @property
    def clock(self):
        return literal(self.group["clocked_on" if self.kind == "flop" else "enable"], self.name)[0]

    @property
    def active(self):
        """Flop: the capturing edge (1 rising). Latch: the enable level (1 high)."""
        _, inverted = literal(self.group["clocked_on" if self.kind == "flop" else "enable"], self.name)
        return 0 if inverted else 1

    @property
    def data(self):
        return literal(self.group["next_state" if self.kind == "flop" else "data_in"], self.name)[0]

    def output_for(self, data):
        """The output level once the cell has taken data in."""
        _, data_inverted = literal(self.group["next_state" if self.kind == "flop" else "data_in"], self.name)
        variable, function_inverted = literal(self.function, f"{self.name} {self.output} function")
        state = data ^ data_inverted
        if variable == self.variables[1]:
            state ^= 1
        return state ^ function_inverted

    @property
    def closing_edge(self):
        """The clock edge after which the cell holds: a flop's capturing edge, a latch's edge out of enable."""
        return self.active if self.kind == "flop" else 1 - self.active

    @property
    def pulse_levels(self):
        """Clock pulses (1 high, 0 low) that have a least width: both for a flop, the enable pulse for a latch.

        A latch's pulse out of enable stores nothing, so no width of it can fail.
        """
        return (1, 0) if self.kind == "flop" else (self.active,)

    def arcs_of(self, *types):
        return [arc for arc in self.arcs if arc.timing_type in types]


def _cell(entry, source):
    name = entry.get("name", "")
    kind = entry.get("kind")
    if kind not in KINDS:
        raise CellError(f"{source}: cell {name!r} has kind {kind!r}; metherm knows {', '.join(KINDS)}")
    key = "ff" if kind == "flop" else "latch"
    group = entry.get(key)
    needed = ("clocked_on", "next_state") if kind == "flop" else ("enable", "data_in")
    if not isinstance(group, dict) or any(word not in group for word in needed) or len(group.get("variables", [])) != 2:
        raise CellError(f"{source}: cell {name} needs [{key}] with variables (two names) and {' and '.join(needed)}")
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
    cell = Cell(name, kind, list(entry.get("inputs", [])), output, function,
                list(group["variables"]), {word: group[word] for word in needed}, arcs)
    for pin in (cell.clock, cell.data):
        if pin not in cell.inputs:
            raise CellError(f"{source}: cell {name}: {pin} is used by [{key}] but is not among its inputs")
    for arc in cell.arcs_of(PULSE):
        if arc.pin != cell.clock or arc.related_pin != cell.clock:
            raise CellError(f"{source}: cell {name}: min_pulse_width is taken on the clock {cell.clock}, related to itself")
        if literal(arc.when, f"{name} min_pulse_width when")[0] != cell.data:
            raise CellError(f"{source}: cell {name}: min_pulse_width needs when {cell.data} or !{cell.data}, the data level it stores")
    literal(function, f"{name} {output} function")
    if literal(function, name)[0] not in cell.variables:
        raise CellError(f"{source}: cell {name}: function {function!r} names neither of {cell.variables}")
    return cell


def load(path="cells.toml", names=None):
    source = Path(path)
    try:
        entries = tomllib.loads(source.read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{source}: {error}") from None
    cells = {entry.get("name"): _cell(entry, source) for entry in entries}
    if names is None:
        return list(cells.values())
    missing = [name for name in names if name not in cells]
    if missing:
        raise CellError(f"{source} does not describe {', '.join(missing)}")
    return [cells[name] for name in names]
