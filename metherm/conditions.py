import dataclasses
import re
import tomllib
from pathlib import Path

PROCESSES = ("tt", "ss", "ff")
MODEL_RANGE_C = (-40.0, 125.0)
NAME = re.compile(r"(tt|ss|ff)_(\d+)p(\d+)v_(m?)(\d+)c")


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


def parse(name):
    match = NAME.fullmatch(name)
    if not match:
        raise ConditionError(f"condition {name!r} is not of the form tt_0p70v_25c (process tt, ss or ff; m for minus)")
    process, volts, hundredths, minus, degrees = match.groups()
    if len(hundredths) != 2:
        raise ConditionError(f"condition {name!r}: write the supply with two decimals (0p70v)")
    condition = Condition(process, int(volts) + int(hundredths) / 100, -float(degrees) if minus else float(degrees))
    if condition.name != name:
        raise ConditionError(f"condition {name!r} should be spelled {condition.name}")
    return condition


def load(path="conditions.toml"):
    data = tomllib.loads(Path(path).read_text())
    sample = data.get("ci", {}).get("conditions")
    if not sample:
        raise ConditionError(f"{path}: [ci] conditions is missing or empty")
    return data, [parse(name) for name in sample]
