import dataclasses

PS = 1e-12


@dataclasses.dataclass(frozen=True)
class Thresholds:
    """Fractions of the swing, from the kit header."""

    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    lower_rise: float = 0.1
    upper_rise: float = 0.9
    lower_fall: float = 0.1
    upper_fall: float = 0.9
    derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        pct = {name: value / 100 for name, value in header["thresholds"].items()}
        return cls(pct["input_threshold_pct_rise"], pct["input_threshold_pct_fall"],
                   pct["output_threshold_pct_rise"], pct["output_threshold_pct_fall"],
                   pct["slew_lower_threshold_pct_rise"], pct["slew_upper_threshold_pct_rise"],
                   pct["slew_lower_threshold_pct_fall"], pct["slew_upper_threshold_pct_fall"],
                   header["slew_derate_from_library"])

    def ramp(self, slew, rising):
        """Whole 0-100 % time of a straight ramp whose Liberty slew is slew."""
        lower, upper = (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)
        return slew * self.derate / (upper - lower)

    def input_fraction(self, rising):
        """Share of the ramp's time (and swing) at which an input edge counts."""
        return self.input_rise if rising else 1 - self.input_fall

    def output_level(self, rising):
        return self.output_rise if rising else self.output_fall

    def slew_levels(self, rising):
        """(first, second) swing fractions that the output crosses, in time order."""
        return (self.lower_rise, self.upper_rise) if rising else (self.upper_fall, self.lower_fall)


@dataclasses.dataclass(frozen=True)
class Edge:
    pin: str
    at: float  # time of the input threshold crossing, s
    rising: bool
    slew: float  # Liberty slew, s


def edge_span(edge, thresholds):
    """(start, end) of an edge's ramp."""
    ramp = thresholds.ramp(edge.slew, edge.rising)
    start = edge.at - thresholds.input_fraction(edge.rising) * ramp
    return start, start + ramp


def pwl(start_level, edges, vdd, thresholds, rise=0.0, runt=False):
    """PWL (time, volts) points of one pin: a straight ramp for each edge, in time order.

    With rise, the supply ramps up from 0 V over that time, a pin that starts high follows it, and no edge may start
    before the supply is up. With runt, an edge may start before the one before it has ended, and the two ramps meet
    where they cross (a pulse narrower than its edges, which never reaches the rail).
    """
    points, level, last = [(0.0, 0.0 if rise else start_level * vdd)], start_level, rise
    if rise and start_level:
        points.append((rise, vdd))
    previous = None
    for edge in sorted(edges, key=lambda each: each.at):
        if edge.rising == bool(level):
            raise ValueError(f"{edge.pin}: an edge at {edge.at / PS:.3f} ps goes to the level it already has")
        start, end = edge_span(edge, thresholds)
        level = 1 if edge.rising else 0
        if start <= last and runt and previous and start > previous[0]:
            # Slopes in share of the swing per second; the crossing replaces the end of the ramp before.
            first, second = 1 / (previous[1] - previous[0]), 1 / (end - start)
            crossing = (1 + previous[0] * first + start * second) / (first + second)
            height = (crossing - previous[0]) * first
            points[-1] = (crossing, (height if level == 0 else 1 - height) * vdd)
        elif start <= last:
            raise ValueError(f"{edge.pin}: the edge at {edge.at / PS:.3f} ps starts before the one before it has ended")
        else:
            points.append((start, (1 - level) * vdd))
        points.append((end, level * vdd))
        last, previous = end, (start, end)
    return points


def pwl_text(points):
    return " ".join(f"{time:.15g} {volts:.9g}" for time, volts in points)
