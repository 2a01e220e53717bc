import json
import math

import pytest

from metherm import cells, conditions, delay, passive
from metherm.bench import RETRIES, Bench
from metherm.ngspice import Session, SimulationError, measures


def test_measures_are_read():
    lines = ["d_cross             =  8.547022e-11", "ngspice 3 -> meas tran d_final find v(q) at=1",
             "Error: measure  d_final  find(AT) : out of interval", " meas tran d_final find v(q) at=1 failed!"]
    found = measures(lines, ["d_cross", "d_final"])
    assert found["d_cross"] == pytest.approx(8.547022e-11) and math.isnan(found["d_final"])


def test_garbled_measure_line_fails():
    with pytest.raises(SimulationError, match="cannot read"):
        measures(["d_cross             =  8.5470x2e-11"], ["d_cross"])


def test_missing_or_doubled_measure_fails():
    with pytest.raises(SimulationError, match="no result for d_leak"):
        measures(["d_cross = 1e-11"], ["d_cross", "d_leak"])
    with pytest.raises(SimulationError, match="twice"):
        measures(["d_cross = 1e-11", "d_cross = 2e-11"], ["d_cross"])


def test_session_memory_stays_flat(kit_folder, header, in_root, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = Bench(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "run")
    bench.start()
    bench.leakage_power = 0.0
    try:
        arc = cell.arcs_of("combinational")[0]
        peaks = []
        for point in range(20):
            delay.output_edge(bench, arc, point % 2, 20.0, 2.88)
            if point in (1, 19):
                peaks.append(bench.session.peak_kilobytes())
        assert bench.session.transients == 20
    finally:
        bench.close()
    assert peaks[1] < 1.1 * peaks[0], peaks


def test_pin_capacitance_takes_the_largest_state_in_either_order():
    for samples in ([("rise_capacitance", 0.47), ("rise_capacitance", 0.51), ("fall_capacitance", 0.46)],
                    [("rise_capacitance", 0.51), ("rise_capacitance", 0.47), ("fall_capacitance", 0.46)]):
        assert passive.pin_capacitance(samples) == {"rise_capacitance": 0.51, "fall_capacitance": 0.46}


def test_pin_capacitance_refuses_a_missing_edge_or_a_bad_value():
    with pytest.raises(ValueError, match="fall_capacitance"):
        passive.pin_capacitance([("rise_capacitance", 0.47)])
    with pytest.raises(ValueError, match="no capacitance"):
        passive.pin_capacitance([("rise_capacitance", math.nan), ("fall_capacitance", 0.46)])


def test_ngspice_error_fails_the_session(tmp_path):
    with Session(tmp_path / "run", "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end\n") as session:
        with pytest.raises(SimulationError, match="no such command"):
            session.send(["no_such_command_here"])
        found = measures(session.send(["op", "let half = v(b)", "print half"]), ["half"])
    assert found["half"] == pytest.approx(0.5)


class Collapsing:
    """A session whose first transients end in a collapsed time step."""

    def __init__(self, failures, message="doAnalyses: TRAN:  Timestep too small; time = 2.9e-10"):
        self.failures, self.sent, self.deck, self.message = failures, [], "stub", message

    def send(self, commands):
        self.sent.append(commands)
        if any(command.startswith("tran ") for command in commands) and self.failures:
            self.failures -= 1
            raise SimulationError(f"ngspice: {self.message}")
        return [f"{command.split()[2]} = 1e-12" for command in commands if command.startswith("meas ")]


def test_collapsed_transient_is_rerun_then_fails(kit_folder, header, in_root, tmp_path):
    cell, = cells.load("cells.toml", ["DHLx1_ASAP7_75t_R"])
    bench = Bench(cell, conditions.parse("tt_0p70v_25c"), header, kit_folder, tmp_path / "run")
    bench.session = Collapsing(2)
    point = bench.trial("capacitance.ctl", "q", {"CLK": 1, "D": 0}, [], 1e-15, 1e-9, 2e-9, accuracy="fine", pin="D")
    assert point["charge"] == 1e-12 and bench.retries == 2
    options = [commands[0] for commands in bench.session.sent if commands[0].startswith("option")]
    assert options[0] == "option trtol=1.0 abstol=1e-10"
    # the fifth attempt brings the supply up over twice the time, and the inputs that start high with it
    bench.session = Collapsing(4)
    bench.trial("capacitance.ctl", "q", {"CLK": 1, "D": 0}, [], 1e-15, 1e-9, 2e-9, accuracy="fine", pin="D")
    ramps = [[command for command in commands if command.startswith(("alter @vvdd", "alter @vclk"))]
             for commands in bench.session.sent if any(command.startswith("tran ") for command in commands)]
    rise, doubled = f"{bench.rise:.15g}", f"{round(bench.rise / 1e-12 * 2, 3) * 1e-12:.15g}"
    assert ramps[0] == [f"alter @vvdd[pwl] = [ 0 0 {rise} 0.7 ]", f"alter @vclk[pwl] = [ 0 0 {rise} 0.7 ]"]
    assert ramps[4] == [f"alter @vvdd[pwl] = [ 0 0 {doubled} 0.7 ]", f"alter @vclk[pwl] = [ 0 0 {doubled} 0.7 ]"]
    bench.session = Collapsing(len(RETRIES) + 1)
    with pytest.raises(SimulationError, match="Timestep too small"):
        bench.trial("capacitance.ctl", "q", {"CLK": 1, "D": 0}, [], 1e-15, 1e-9, 2e-9, accuracy="fine", pin="D")


def test_singular_matrix_is_rerun_and_other_errors_are_not(kit_folder, header, in_root, tmp_path):
    cell, = cells.load("cells.toml", ["DLLx1_ASAP7_75t_R"])
    bench = Bench(cell, conditions.parse("ss_0p50v_m40c"), header, kit_folder, tmp_path / "run")
    bench.session = Collapsing(1, "Warning: singular matrix:  check node n.xdut.nm13#t")
    assert bench.trial("capacitance.ctl", "q", {"CLK": 1, "D": 0}, [], 1e-15, 1e-9, 2e-9, pin="D")["charge"] == 1e-12
    assert bench.retries == 1
    bench.session = Collapsing(1, "Unable to open deck.sp")
    with pytest.raises(SimulationError, match="Unable to open"):
        bench.trial("capacitance.ctl", "q", {"CLK": 1, "D": 0}, [], 1e-15, 1e-9, 2e-9, pin="D")
