"""Figures that signoff does not re-simulate exactly, against decks written here independently of the decks/ templates."""

import os
import re
import subprocess

import pytest

from metherm import cells, checks, conditions, constraints, delay, kit, passive
from metherm.bench import ROOT, Bench, environment
from metherm.ngspice import SimulationError

CONDITION = conditions.parse("tt_0p70v_25c")


def run_deck(folder, body, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.path(kit.OSDI)}\n")
    deck = folder / "second.sp"
    deck.write_text(f"* second simulation\n.include {kit.path(kit.MODELS['tt'])}\n.include {netlist}\n.temp 25\n"
                    f".option noinit klu method=gear reltol=1e-4 chgtol=1e-16\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(folder)))
    assert done.returncode == 0 and "too small" not in done.stdout, done.stdout[-2000:]
    values = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout):
        values.setdefault(match[1].lower(), []).append(float(match[2]))
    return values


@pytest.fixture()
def latch(in_root, kit_folder, header, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = Bench(cell, CONDITION, header, kit_folder, tmp_path / "bench")
    bench.start()
    yield cell, bench
    bench.close()


def test_internal_energy_against_a_long_window(latch, kit_folder, tmp_path):
    cell, bench = latch
    arc = cell.arcs_of("combinational")[0]
    passive.leakage(bench)
    ours = {rising: delay.output_edge(bench, arc, rising, 20.0, 5.76)[2] for rising in (1, 0)}
    # D rises at 1 ns and falls at 3 ns, 25 ps ramps (20 ps from 10 to 90 %); each edge gets a 2 ns window.
    body = """vvdd VDD 0 0.7
vvss VSS 0 0
vclk CLK 0 0.7
vd D 0 pwl(0 0 1n 0 1.025n 0.7 3n 0.7 3.025n 0)
xdut VSS VDD CLK D Q DHLx1_ASAP7_75t_R
cload Q 0 5.76f
.control
tran 0.1p 5n 0 5p
meas tran charge_rise integ i(vvdd) from=1n to=3n
meas tran charge_fall integ i(vvdd) from=3n to=5n
meas tran quiet_low avg i(vvdd) from=0.6n to=0.95n
meas tran quiet_high avg i(vvdd) from=2.6n to=2.95n
meas tran final_rise find v(q) at=2.99n
.endc"""
    found = {name: values[-1] for name, values in run_deck(tmp_path / "energy", body, kit_folder / f"{cell.name}.sp").items()}
    load_energy = 5.76e-15 * 0.7 * found["final_rise"]
    rise = (-0.7 * found["charge_rise"] + 0.7 * found["quiet_high"] * 2e-9 - load_energy) / 1e-15
    fall = (-0.7 * found["charge_fall"] + 0.7 * found["quiet_low"] * 2e-9) / 1e-15
    assert abs(rise - fall) > 0.1 * max(rise, fall), "the two edges must differ for this test to see a swap"
    assert ours[1] == pytest.approx(rise, rel=0.05) and ours[0] == pytest.approx(fall, rel=0.05), (ours, rise, fall)


def test_setup_against_a_separation_sweep(latch, kit_folder, tmp_path):
    cell, bench = latch
    setup = constraints.point(bench, cell.arcs_of("setup_falling")[0], 1, 40.0, 40.0)
    close = 2.0e-9
    separations = [1000.0, setup - 2, setup + 2]
    lines = ["vvdd VDD 0 0.7", "vvss VSS 0 0", "vclk CLK 0 pwl(0 0.7 1.975n 0.7 2.025n 0)", "vd D 0 pwl(0 0 1 0)",
             "xdut VSS VDD CLK D Q DHLx1_ASAP7_75t_R", "cload Q 0 0.72f", ".control"]
    for run, separation in enumerate(separations):
        middle = close - separation * 1e-12
        lines += [f"alter @vd[pwl] = [ 0 0 {middle - 25e-12:.6g} 0 {middle + 25e-12:.6g} 0.7 ]", "tran 0.1p 3n 0 5p",
                  f"meas tran crossing{run} when v(q)=0.35 rise=1 td={middle - 25e-12:.6g}",
                  f"meas tran final{run} find v(q) at=2.95n", "destroy all"]
    values = run_deck(tmp_path / "setup", "\n".join(lines + [".endc"]), kit_folder / f"{cell.name}.sp")
    delays = [values.get(f"crossing{run}", [float("inf")])[0] - (close - separation * 1e-12) for run, separation in enumerate(separations)]
    works = [values[f"final{run}"][0] > 0.63 and delays[run] <= 1.1 * delays[0] for run in range(len(separations))]
    assert works == [True, False, True], (setup, values)


def test_second_simulation_of_a_switched_load_against_c_vdd_squared(tmp_path):
    load, vdd = 5.76e-15, 0.7
    fields = {"models": kit.path(kit.MODELS["tt"]), "netlist": ROOT / "tests" / "cases" / "switched_load.sp",
              "cell": "SWITCHED_LOAD", "ports": ["VSS", "VDD", "A", "Y"], "output": "Y", "temp": 25, "vdd": vdd,
              "condition": CONDITION.name, "sources": {"VDD": "0 0 2e-11 0.7", "A": "0 0 1e-10 0 1.25e-10 0.7"}, "load": load,
              "watch": 0.9e-10, "end": 2.1e-9, "quiet": 1.9e-9, "step": 0.5e-12, "limit": 2e-12}
    values = checks.run_second(tmp_path, environment().get_template("second_energy.sp").render(**fields))
    # C VDD^2 = 5.76 fF * 0.49 V^2 = 2.8224 fJ from the supply, all of it taken off as the load's
    assert -vdd * values["charge"] / 1e-15 == pytest.approx(2.8224, rel=0.005)
    assert checks.internal_energy(values, vdd, load, 2.01e-9, "rise") == pytest.approx(0.0, abs=0.01)


def test_second_simulation_agrees_and_catches_a_halved_or_swapped_table(latch, tmp_path):
    cell, bench = latch
    arc = cell.arcs_of("combinational")[0]
    passive.leakage(bench)
    table, second = {}, {}
    for rising, edge in ((1, "rise"), (0, "fall")):
        table[edge] = delay.output_edge(bench, arc, rising, 20.0, 5.76)[2]
        levels, edges, _, watch, stop = delay.edge_stimulus(bench, arc, rising, 20.0, 5.76)
        second[edge] = checks.second_energy(bench, tmp_path / edge, levels, edges, watch, stop, 5.76, edge)
    assert abs(second["rise"] - second["fall"]) > 0.1 * second["fall"], "the edges must differ for a swap to show"
    for edge in ("rise", "fall"):
        assert checks.Finding("second", "Q/D", f"{edge}_power", (20.0, 5.76), "second", table[edge], second[edge]).passed, (table, second)
        assert not checks.Finding("second", "Q/D", f"{edge}_power", (20.0, 5.76), "second", table[edge] / 2, second[edge]).passed
    swapped = {"rise": table["fall"], "fall": table["rise"]}
    assert not any(checks.Finding("second", "Q/D", f"{edge}_power", (20.0, 5.76), "second", swapped[edge], second[edge]).passed
                   for edge in ("rise", "fall"))


def test_second_simulation_of_a_passive_edge_keeps_the_bench_load(latch, tmp_path):
    cell, bench = latch
    passive.leakage(bench)
    state = {"CLK": 0, "D": 0, "out": 1}  # D rises while the latch holds a 1
    ours = passive.energy(bench, "D", state, 20.0)
    levels, edges, watch, stop, load = passive.stimulus(bench, "D", state, 20.0)
    second = checks.second_energy(bench, tmp_path / "passive", levels, edges, watch, stop, load, "stay1")
    assert "cload Q 0 7.2e-16" in (tmp_path / "passive" / "second.sp").read_text()
    assert checks.Finding("second", "D//passive/", "rise_power", (20.0,), "second", ours, second).passed, (ours, second)
    assert abs(ours - second) < 0.02, (ours, second)


def test_second_simulation_with_a_missing_measure_or_a_failed_run_fails(tmp_path):
    divider = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\ntran 1p 10p\n{}\nquit\n.endc\n.end\n"
    measures = ("meas tran charge integ i(v1) from=0 to=10p\nmeas tran quiescent avg i(v1) from=0 to=10p\n"
                "meas tran start find v(b) at=0\nmeas tran final find v(b) at=20p")
    with pytest.raises(SimulationError, match="final not measured"):
        checks.run_second(tmp_path / "late", divider.format(measures))
    with pytest.raises(SimulationError, match="no result for"):
        checks.run_second(tmp_path / "short", divider.format("meas tran charge integ i(v1) from=0 to=10p"))
    with pytest.raises(SimulationError):
        checks.run_second(tmp_path / "broken", divider.format("no_such_command").replace("r2 b 0 1k", "r2 b 0"))
