"""The round of off-grid constraint points that decks written apart from the bench found past 2 ps, run again on the
committed samples: python tests/apart_round.py BUILD_KIT REPORT [RUN_FOLDER].

Each point is searched with the decks of tests/test_apart.py in every side state and in both histories: switched
(the deck's own DC operating point with every input low, or power-up at -40 C, its own priming of the other stored
value, held for IDLE_HOLD_PS, the switching into the state and SWITCHED_DWELL_PS after its last ramp) and idle
(priming from power-up, held for IDLE_HOLD_PS). The largest least passing separation, bisected to 0.25 ps, is
compared with the sample's value interpolated at the point. Not a test that pytest collects: it takes about half an
hour of core time, so it is run on request when the constraint method changes, and its report is committed under
reports/. It exits 1 where a point could not be decided.
"""
import datetime
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from test_apart import (COLD, HOLDS, NOMINAL, SAMPLES, SPACING_PS, DeckError, Judge, Pulse, Setup,  # noqa: E402
                        largest, spent, summary, written)

SDF = "SDFHx1_ASAP7_75t_R"
DHL = "DHLx1_ASAP7_75t_R"
PULSE = (("CLK", 1), ("CLK", 0))


def flop(pin, rising, captured, switching, held_after, start_idle, priming_idle, late=False):
    """(switched, idle) cases of SDFHx1 at tt_0p70v_25c. The switched deck starts at the DC operating point with every
    input low, which converged where others did not (D and SI high stopped gmin and source stepping), and raises
    the pins it needs with the priming."""
    return (Setup(SDF, NOMINAL, "flop", pin, rising, 1, "QN", captured, dict.fromkeys(("CLK", "D", "SE", "SI"), 0),
                  switching, dc=True, held_after=held_after, late=late),
            Setup(SDF, NOMINAL, "flop", pin, rising, 1, "QN", captured, start_idle, priming_idle, late=late))


def raised(**levels):
    return tuple((pin, 1) for pin, level in levels.items() if level)


def d_setup(side):
    # D falls with SE low; QN low (a 1 stored) before, high after. Other state: D high with a 0 stored.
    prefix = raised(SI=side)
    return flop("D", 0, 1, prefix + PULSE + (("D", 1),) + PULSE, len(prefix) + 3,
                {"CLK": 0, "D": 1, "SE": 0, "SI": side}, PULSE)


def d_hold(side):
    # D falls after CLK rises with SE low; QN high (a 0 stored) before, low after the capture of D's 1. Other state:
    # D high with a 1 stored.
    prefix = raised(SI=side, D=1)
    return flop("D", 0, 0, prefix + PULSE + (("D", 0),) + PULSE + (("D", 1),), len(prefix) + 2,
                {"CLK": 0, "D": 0, "SE": 0, "SI": side}, PULSE + (("D", 1),), late=True)


def si_setup(side):
    # SI falls with SE high; QN low before, high after. Other state: SI high with a 0 stored.
    prefix = raised(D=side, SE=1)
    return flop("SI", 0, 1, prefix + PULSE + (("SI", 1),) + PULSE, len(prefix) + 3,
                {"CLK": 0, "D": side, "SE": 1, "SI": 1}, PULSE)


def se_setup(d):
    # SE rises with SI the complement of D: D high, SI low takes QN from low to high; D low, SI high the other way.
    if d:
        return flop("SE", 1, 1, PULSE + (("D", 1),) + PULSE, 3, {"CLK": 0, "D": 1, "SE": 0, "SI": 0}, PULSE)
    return flop("SE", 1, 0, (("SI", 1), ("D", 1)) + PULSE + (("D", 0),) + PULSE, 5,
                {"CLK": 0, "D": 0, "SE": 0, "SI": 1}, PULSE)


# DHLx1 at tt_0p55v_m40c, where the DC operating point does not converge, so the switched decks also start from
# power-up and hold the other stored value for IDLE_HOLD_PS. Setup of a falling D: CLK, D and Q high before;
# switched from CLK, D and Q low.
DHL_SETUP = (Setup(DHL, COLD, "latch", "D", 0, 0, "Q", 0, {"CLK": 0, "D": 0}, PULSE + (("CLK", 1), ("D", 1)),
                   held_after=2),
             Setup(DHL, COLD, "latch", "D", 0, 0, "Q", 0, {"CLK": 0, "D": 0}, (("CLK", 1), ("D", 1))))
# A high pulse of CLK with D high takes Q from low to high; switched from Q high with the same inputs.
DHL_PULSE = (Pulse(DHL, COLD, 1, "Q", 1, {"CLK": 0, "D": 1}, PULSE + (("CLK", 1), ("D", 0), ("CLK", 0), ("D", 1)),
                   held_after=2),
             Pulse(DHL, COLD, 1, "Q", 1, {"CLK": 0, "D": 0}, PULSE + (("D", 1),)))

# (name, sample, pin, timing type, when, table, slews, cases by side state, rule, the error found before)
POINTS = [
    ("SDFHx1 D setup_rising fall_constraint at 72.47/7.44 ps", "tt_0p70v_25c", SDF, "D", "setup_rising", "!SE",
     "fall_constraint", {"D": 72.47, "CLK": 7.44}, [d_setup(1), d_setup(0)], "setup", "3.00 ps optimistic"),
    ("SDFHx1 D setup_rising fall_constraint at 307.19/273.52 ps", "tt_0p70v_25c", SDF, "D", "setup_rising", "!SE",
     "fall_constraint", {"D": 307.19, "CLK": 273.52}, [d_setup(1), d_setup(0)], "setup", "2.25 ps optimistic"),
    ("SDFHx1 SI setup_rising fall_constraint at 111.78/18.80 ps", "tt_0p70v_25c", SDF, "SI", "setup_rising", "SE",
     "fall_constraint", {"SI": 111.78, "CLK": 18.80}, [si_setup(1), si_setup(0)], "setup", "2.50 ps optimistic"),
    ("SDFHx1 SE setup_rising rise_constraint at 293.31/12.91 ps", "tt_0p70v_25c", SDF, "SE", "setup_rising",
     "(D&!SI)|(!D&SI)", "rise_constraint", {"SE": 293.31, "CLK": 12.91}, [se_setup(1), se_setup(0)], "setup",
     "3.00 ps optimistic"),
    ("SDFHx1 SE setup_rising rise_constraint at 9.56/5.81 ps", "tt_0p70v_25c", SDF, "SE", "setup_rising",
     "(D&!SI)|(!D&SI)", "rise_constraint", {"SE": 9.56, "CLK": 5.81}, [se_setup(1), se_setup(0)], "setup",
     "2.75 ps optimistic"),
    ("SDFHx1 D hold_rising fall_constraint at 140.57/13.02 ps", "tt_0p70v_25c", SDF, "D", "hold_rising", "!SE",
     "fall_constraint", {"D": 140.57, "CLK": 13.02}, [d_hold(1), d_hold(0)], "setup", "2.25 ps pessimistic"),
    ("DHLx1 setup_falling fall_constraint at 256.41/282.72 ps", "tt_0p55v_m40c", DHL, "D", "setup_falling", "",
     "fall_constraint", {"D": 256.41, "CLK": 282.72}, [DHL_SETUP], "setup", "5.25 ps pessimistic"),
    ("DHLx1 min_pulse_width when D rise_constraint at 236.88 ps", "tt_0p55v_m40c", DHL, "CLK", "min_pulse_width", "D",
     "rise_constraint", {"CLK": 236.88}, [DHL_PULSE], "pulse", "2.50 ps optimistic"),
]


def one(number, kit_folder, folder):
    name, condition, cell, pin, timing_type, when, table, slews, sides, rule, before = POINTS[number]
    library = SAMPLES / condition / f"{cell}.lib"
    point = [slews[pin]] + ([slews["CLK"]] if rule == "setup" else [])
    value = written(library, "CLK" if rule == "pulse" else pin, timing_type, when, table, *point)
    order = [(f"side{side}", case, history) for side, cases in enumerate(sides)
             for case, history in zip(cases, ("switched", "idle"))]
    # Where ngspice takes a step longer than the decks allow in a measured window, the point is run again with
    # breakpoints twice as dense; a second such failure is reported as the point's result.
    for spacing in (SPACING_PS, SPACING_PS / 2):
        judges = [Judge(case, slews, HOLDS[history], Path(folder) / f"point{number}" / f"{label}_{history}_{spacing:g}",
                        Path(kit_folder), spacing) for label, case, history in order]
        try:
            found, detail = largest(judges, rule, value)
            return name, before, value, found, spent(judges), f"breakpoints {spacing:g} ps apart: {summary(detail)}"
        except DeckError as error:
            failure = str(error)
            if "a step of" not in failure:
                break
    return name, before, value, None, spent(judges), f"failed: {failure}"


def main(kit_folder, report, folder="/tmp/apart_round"):
    with ProcessPoolExecutor(len(POINTS)) as pool:
        results = list(pool.map(one, range(len(POINTS)), [kit_folder] * len(POINTS), [folder] * len(POINTS)))
    lines = ["# Off-grid constraint points against decks written apart from the bench", "",
             f"Generated by tests/apart_round.py, run of {datetime.date.today().isoformat()} on the committed samples. "
             "Each point: the sample's value interpolated there, the largest least passing separation of the decks "
             "written apart (every side state, the switched and idle histories, 0.25 ps), and the error against the "
             "bound of 2 ps.", "",
             "| point | error before | written, ps | apart, ps | error, ps | within 2 ps | core-s |", "|---|---|---|---|---|---|---|"]
    for name, before, value, found, seconds, _ in results:
        if found is None:
            lines.append(f"| {name} | {before} | {value:.2f} | failed | | undecided | {seconds:.0f} |")
            continue
        lines.append(f"| {name} | {before} | {value:.2f} | {found:.2f} | {value - found:+.2f} | "
                     f"{'yes' if abs(value - found) <= 2.0 else 'no'} | {seconds:.0f} |")
    lines += ["", "## Searches", ""] + [f"- {name}: {detail}" for name, _, _, _, _, detail in results] + [""]
    Path(report).write_text("\n".join(lines))
    print("\n".join(lines))
    return 1 if any(found is None for _, _, _, found, _, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
