import fcntl
import json
import os
import re
from pathlib import Path

from . import store

KITS = {"asap7"}
NETLIST = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"
MODELS = {process: f"$PDK_ROOT/asap7/models/ngspice/7nm_{process.upper()}.pm" for process in ("tt", "ss", "ff")}
OSDI = "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"
HEADER_LIBERTY = "$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
LEF = "$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper") for edge in ("rise", "fall"))
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
# The operating point of a held state is taken on a copy of the netlist whose parasitic resistors are at least this
# (ohm). The kit's go down to 0.03 ohm, and against leakage paths of 1e-11 S that spread leaves the currents of the DC
# solution a few pA from closing: DHLx1 at tt 0.55 V -40 C gave 21.19 pA out of the sources at VDD against 17.66 pA back
# into those at 0 V. With 1 ohm they came within 0.3 % at reltol 1e-3 (3 % at 1e-4), and a leakage current of 100 nA
# would drop 0.1 uV across it.
DC_RESISTANCE_FLOOR = 1.0


class KitError(Exception):
    pass


def check_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: metherm characterises {', '.join(sorted(KITS))} only")


def path(pattern):
    expanded = os.path.expandvars(pattern)
    if "$" in expanded:
        raise KitError(f"{pattern}: set PDK_ROOT and FLOW_HOME to the kit and the flow")
    found = Path(expanded)
    if not found.is_file():
        raise KitError(f"kit file {found} is missing")
    return found


# NETLIST CUT

def _cards(text):
    """Whole cards: continuation lines joined, comment lines dropped."""
    cards = []
    for line in text.split("\n"):
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def subcircuits(text):
    """{name in lower case: [cards from .subckt to .ends]}."""
    found, current = {}, None
    for card in _cards(text):
        words = card.split()
        first = words[0].lower()
        if first == ".subckt":
            current = [card]
            found[words[1].lower()] = current
        elif first == ".ends" and current is not None:
            current.append(".ends")
            current = None
        elif current is not None:
            current.append(card)
    return found


def for_osdi(card):
    """BSIM-CMG through OSDI takes device letter N and nfin alone, so M becomes N and W= is dropped."""
    if not re.match(r"[Mm]", card):
        return card
    card = re.sub(r"(?i)\sW=\S+", "", card)
    return "N" + card


def for_dc(card):
    """A resistor card with its value raised to DC_RESISTANCE_FLOOR; other cards as they are."""
    match = re.match(r"([Rr]\S*\s+\S+\s+\S+\s+)(\S+)(.*)", card)
    if not match:
        return card
    try:
        value = float(match[2])
    except ValueError:
        raise KitError(f"resistor card {card!r} has no plain value") from None
    return card if value >= DC_RESISTANCE_FLOOR else f"{match[1]}{DC_RESISTANCE_FLOOR:g}{match[3]}"


def cut(text, cell):
    """The cell's .subckt and every subcircuit that it calls, prepared for ngspice."""
    parts = subcircuits(text)
    if cell.lower() not in parts:
        raise KitError(f"cell {cell} is not in the kit netlist")
    order, wanted = [], [cell.lower()]
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in parts:
            raise KitError(f"{cell} calls subcircuit {name}, which the kit netlist does not define")
        order.append(name)
        for card in parts[name][1:-1]:
            if card[0] in "Xx":
                words = [word for word in card.split() if "=" not in word and not word.startswith("$")]
                wanted.append(words[-1].lower())
    cards = [for_osdi(card) for name in reversed(order) for card in parts[name]]
    return "\n".join(cards) + "\n"


def tied_nodes(text, cell, instance, driven):
    """Nodes of the cell, named as ngspice names them under instance (xdut.n_m0_g, xdut.x_pm_cell%clk.25), that
    resistors alone join to one of the driven ports (the supplies and the inputs)."""
    parts = subcircuits(text)
    if cell.lower() not in parts:
        raise KitError(f"cell {cell} is not in the kit netlist")
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def walk(name, prefix, mapping):
        cards = parts[name]

        def flat(node):
            node = node.lower()
            return mapping[node] if node in mapping else f"{prefix}.{node}"

        for card in cards[1:-1]:
            words = [word for word in card.split() if "=" not in word and not word.startswith("$")]
            if card[0] in "Rr":
                parent[find(flat(words[1]))] = find(flat(words[2]))
            elif card[0] in "Xx":
                called = words[-1].lower()
                if called not in parts:
                    raise KitError(f"{cell} calls subcircuit {called}, which the kit netlist does not define")
                ports_of = [word.lower() for word in parts[called][0].split()[2:]]
                nodes = [flat(word) for word in words[1:-1]]
                if len(nodes) != len(ports_of):
                    raise KitError(f"{card.split()[0]} gives {len(nodes)} nodes to {called}, which has {len(ports_of)}")
                walk(called, f"{prefix}.{words[0].lower()}", dict(zip(ports_of, nodes)))
            else:
                for word in words[1:]:
                    find(flat(word))

    top = [word.lower() for word in parts[cell.lower()][0].split()[2:]]
    walk(cell.lower(), instance.lower(), {port: port for port in top})
    roots = {find(port.lower()) for port in driven}
    return {node for node in parent if find(node) in roots and node not in {port.lower() for port in top}}


def ports(text, cell):
    """The port order of the cell's .subckt line."""
    parts = subcircuits(text)
    if cell.lower() not in parts:
        raise KitError(f"cell {cell} is not in the kit netlist")
    return parts[cell.lower()][0].split()[2:]


def area(lef_text, cell):
    """Width times height of the cell's LEF macro, um2."""
    match = re.search(rf"(?ms)^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", lef_text)
    if not match:
        raise KitError(f"cell {cell} is not in the kit LEF")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match[1])
    if not size:
        raise KitError(f"the LEF macro of {cell} has no SIZE")
    return round(float(size[1]) * float(size[2]), 6)


# LIBERTY HEADER

def header_text(liberty_path):
    text = Path(liberty_path).read_text(errors="replace")
    match = re.search(r"(?m)^\s*cell\s*\(", text)
    if not match:
        raise KitError(f"{liberty_path}: no cell group, so the header has no end")
    return text[:match.start()] + "}\n"


def _number(value):
    if isinstance(value, (int, float)):
        return float(value)
    return float(str(value).strip('"'))


def read_header(liberty_path):
    """Units, thresholds, derate, default_max_transition and table templates of the kit's Liberty header."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(header_text(liberty_path))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{liberty_path}: the header does not parse ({type(error).__name__}: {error})") from None
    header = {"library": library.args[0]}

    def attribute(name):
        try:
            return library[name]
        except Exception:
            raise KitError(f"{liberty_path}: the header has no single {name}") from None

    header["units"] = {name: str(attribute(name)).strip('"') for name in UNITS}
    load = attribute("capacitive_load_unit")
    header["units"]["capacitive_load_unit"] = [_number(load[0]), str(load[1])]
    header["thresholds"] = {name: _number(attribute(name)) for name in THRESHOLDS}
    header["slew_derate_from_library"] = _number(attribute("slew_derate_from_library"))
    header["default_max_transition"] = _number(attribute("default_max_transition"))
    templates = {}
    for kind in TEMPLATE_GROUPS:
        for group in library.get_groups(kind):
            variables, indices = [], []
            for number in (1, 2, 3):
                if f"variable_{number}" not in [each.name for each in group.attributes]:
                    break
                variables.append(str(group[f"variable_{number}"]))
                indices.append([float(value) for value in group.get_array(f"index_{number}")[0]])
            templates[group.args[0]] = {"group": kind, "variables": variables, "indices": indices}
    if not templates:
        raise KitError(f"{liberty_path}: the header has no table templates")
    header["templates"] = templates
    return header


def replace(target, text):
    """Write text to target unless it holds it already, by a rename, so that a reader never sees half a file."""
    if target.exists() and target.read_text() == text:
        return
    store.write_text(target, text)


def prepare(folder, cells):
    """Write build/kit: each cell's subcircuit and header.json.

    Characterisations started side by side each prepare their cells, so the listing is updated under a lock.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = path(NETLIST).read_text(errors="replace")
    lef = path(LEF).read_text(errors="replace")
    listing = folder / "cells.json"
    with open(folder / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        views = json.loads(listing.read_text()) if listing.exists() else {}
        for cell in cells:
            netlist = cut(text, cell)
            replace(folder / f"{cell}.sp", f"* {cell} cut from the kit netlist for ngspice with OSDI\n" + netlist)
            replace(folder / f"{cell}.dc.sp", f"* {cell} for operating points, parasitic resistors at least "
                    f"{DC_RESISTANCE_FLOOR:g} ohm\n" + "\n".join(map(for_dc, netlist.split("\n"))))
            views[cell] = {"ports": ports(text, cell), "area": area(lef, cell)}
        replace(listing, json.dumps(views, indent=1) + "\n")
        header = read_header(path(HEADER_LIBERTY))
        replace(folder / "header.json", json.dumps(header, indent=1) + "\n")
    return header
