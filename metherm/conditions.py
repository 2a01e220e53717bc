"""Conditions: process, supply and junction temperature, named as tt_0p70v_25c (m for minus: tt_0p55v_m40c).

conditions.toml holds the grid (processes, supplies and temperatures), the kit's corners and the CI sample. A condition
is accepted when its process is one of the grid's and its supply lies within the grid's supplies, so a supply that the
grid does not cover is refused before any run. A temperature outside the range that BSIM-CMG was fitted over is
accepted and marked as an extrapolation.
"""
import dataclasses
import functools
import itertools
import re
import sys
import tomllib
from pathlib import Path

PROCESSES = ("tt", "ss", "ff")
MODEL_RANGE_C = (-40.0, 125.0)
ABSOLUTE_ZERO_C = -273.15
NAME = re.compile(r"(tt|ss|ff)_(\d+)p(\d+)v_(m?)(\d+)c")
FILE = Path(__file__).resolve().parent.parent / "conditions.toml"
KEYS = {"grid": {"processes", "supplies", "temperatures", "kit_corners"}, "ci": {"conditions", "box"}}


class ConditionError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        millivolts = round(self.vdd * 100)
        sign = "m" if self.temp < 0 else ""
        return f"{self.process}_{millivolts // 100}p{millivolts % 100:02d}v_{sign}{abs(round(self.temp))}c"

    @property
    def extrapolated(self):
        """BSIM-CMG was fitted from -40 to 125 C; outside that a result is a model extrapolation."""
        return not MODEL_RANGE_C[0] <= self.temp <= MODEL_RANGE_C[1]


def spelled(name):
    """The condition that name spells, without looking at the grid."""
    match = NAME.fullmatch(name) if isinstance(name, str) else None
    if not match:
        raise ConditionError(f"condition {name!r} is not of the form tt_0p70v_25c (process tt, ss or ff; m for minus)")
    process, volts, hundredths, minus, degrees = match.groups()
    if len(hundredths) != 2:
        raise ConditionError(f"condition {name!r}: write the supply with two decimals (0p70v)")
    condition = Condition(process, int(volts) + int(hundredths) / 100, -float(degrees) if minus else float(degrees))
    if condition.name != name:
        raise ConditionError(f"condition {name!r} should be spelled {condition.name}")
    return condition


def parse(name, path=FILE):
    """The condition that name spells, refused where conditions.toml's grid does not cover its process or supply."""
    condition = spelled(name)
    grid = read(path)["grid"]
    within(condition, grid, path)
    return condition


def within(condition, grid, path):
    if condition.process not in grid["processes"]:
        raise ConditionError(f"condition {condition.name}: process {condition.process} is not among the grid's "
                             f"({', '.join(grid['processes'])}) in {path}")
    low, high = grid["supplies"][0], grid["supplies"][-1]
    if not low <= condition.vdd <= high:
        raise ConditionError(f"condition {condition.name}: a supply of {condition.vdd:.2f} V lies outside {low:.2f} to "
                             f"{high:.2f} V, the supplies of the grid in {path}")
    if condition.temp <= ABSOLUTE_ZERO_C:
        raise ConditionError(f"condition {condition.name}: {condition.temp:g} C lies below absolute zero")


def numbers(values, what, path):
    if not isinstance(values, list) or not values or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise ConditionError(f"{path}: {what} must be a list of numbers")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ConditionError(f"{path}: {what} must rise from one value to the next")
    return [float(value) for value in values]


def names(values, what, path):
    if not isinstance(values, list) or not values or not all(isinstance(value, str) for value in values):
        raise ConditionError(f"{path}: {what} must be a list of condition names")
    return values


@functools.lru_cache(maxsize=None)
def _read(path, text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConditionError(f"{path}: {error}") from None
    for table, keys in KEYS.items():
        if not isinstance(data.get(table), dict):
            raise ConditionError(f"{path}: [{table}] is missing")
        strangers = sorted(set(data[table]) - keys)
        if strangers:
            raise ConditionError(f"{path}: [{table}] key {strangers[0]!r} is not one that metherm reads "
                                 f"({', '.join(sorted(keys))})")
    strangers = sorted(set(data) - set(KEYS))
    if strangers:
        raise ConditionError(f"{path}: key {strangers[0]!r} is not one that metherm reads ([grid] and [ci])")
    raw = data["grid"]
    processes = names(raw.get("processes"), "[grid] processes", path)
    if not set(processes) <= set(PROCESSES) or len(set(processes)) != len(processes):
        raise ConditionError(f"{path}: [grid] processes must be distinct, of {', '.join(PROCESSES)}")
    grid = {"processes": processes, "supplies": numbers(raw.get("supplies"), "[grid] supplies", path),
            "temperatures": numbers(raw.get("temperatures"), "[grid] temperatures", path)}
    if grid["supplies"][0] <= 0:
        raise ConditionError(f"{path}: [grid] supplies must be above 0 V")
    found = {"grid": grid}
    for what, table, key in (("kit", "grid", "kit_corners"), ("ci", "ci", "conditions"), ("box", "ci", "box")):
        listed = []
        for name in names(data[table].get(key), f"[{table}] {key}", path):
            condition = spelled(name)
            within(condition, grid, path)
            listed.append(condition)
        found[what] = listed
    return found


def read(path=FILE):
    """{grid: {processes, supplies, temperatures}, kit, ci, box: [Condition]} from conditions.toml, every key checked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConditionError(f"{path}: {error.strerror}") from None
    return _read(str(path), text)


def grid(path=FILE):
    """Every condition of the grid: each process at each supply and temperature."""
    table = read(path)["grid"]
    return [Condition(process, vdd, temp) for process, vdd, temp in
            itertools.product(table["processes"], table["supplies"], table["temperatures"])]


def main(argv):
    """python3 -m metherm.conditions ci|box|kit|grid: print the names of that list, for the Makefile."""
    lists = {"ci": lambda: read()["ci"], "box": lambda: read()["box"], "kit": lambda: read()["kit"], "grid": grid}
    if len(argv) != 1 or argv[0] not in lists:
        print(f"usage: python3 -m metherm.conditions {'|'.join(lists)}", file=sys.stderr)
        return 2
    try:
        print(" ".join(condition.name for condition in lists[argv[0]]()))
    except ConditionError as error:
        print(f"metherm: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
