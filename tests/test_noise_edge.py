# ------------------------------------------------------------------------------
# test_noise_edge.py: edge path thermal jitter of the noise bench
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import noise    # noqa: E402
import spice    # noqa: E402

KT = noise.BOLTZMANN * 300.0
TEMPERATURE = 300.0 - 273.15
SUPPLY = 0.7


# ------------------------------------------------------------------------------
# jitter of one stage
# ------------------------------------------------------------------------------
def test_stage_jitter_known_answer():
    # C = 2 fF, slew 50 mV/ps: I = 100 uA; window 0.35 V / 50 mV/ps = 7 ps
    noise_density, current, slew = 4e-24, 100e-6, 50e9
    window = SUPPLY / 2 / slew
    expected = math.sqrt(noise_density * window / 2 + KT * 2e-15) / current
    found = noise.stage_jitter(noise_density, current, slew, SUPPLY, TEMPERATURE)
    assert found == pytest.approx(expected, rel=1e-12)
    assert found == pytest.approx(math.sqrt(1.4e-35 + KT * 2e-15) / 1e-4, rel=1e-12)


def test_stage_jitter_scales_and_keeps_the_edge_direction():
    rising = noise.stage_jitter(4e-24, 100e-6, 50e9, SUPPLY, TEMPERATURE)
    falling = noise.stage_jitter(4e-24, -100e-6, -50e9, SUPPLY, TEMPERATURE)
    assert rising == pytest.approx(falling, rel=1e-12)
    # four times the noise and no kT/C: twice the jitter
    quiet = noise.stage_jitter(4e-24, 100e-6, 50e9, SUPPLY, -273.15 + 1e-9)
    loud = noise.stage_jitter(16e-24, 100e-6, 50e9, SUPPLY, -273.15 + 1e-9)
    assert loud == pytest.approx(2 * quiet, rel=1e-6)
    # twice the current at the same capacitance and window: half the jitter
    slow = noise.stage_jitter(4e-24, 100e-6, 50e9, SUPPLY, TEMPERATURE)
    assert noise.stage_jitter(4e-24, 200e-6, 100e9, 2 * SUPPLY, TEMPERATURE) == pytest.approx(slow / 2, rel=1e-12)


def test_stage_jitter_refuses_bad_figures():
    with pytest.raises(measure.MeasurementError):
        noise.stage_jitter(4e-24, -100e-6, 50e9, SUPPLY, TEMPERATURE)
    with pytest.raises(measure.MeasurementError):
        noise.stage_jitter(4e-24, 0.0, 50e9, SUPPLY, TEMPERATURE)
    with pytest.raises(measure.MeasurementError):
        noise.stage_jitter(float("nan"), 100e-6, 50e9, SUPPLY, TEMPERATURE)
    with pytest.raises(measure.MeasurementError):
        noise.stage_jitter(-1e-24, 100e-6, 50e9, SUPPLY, TEMPERATURE)
    with pytest.raises(measure.MeasurementError):
        noise.stage_jitter(4e-24, 100e-6, 50e9, 0.0, TEMPERATURE)


def test_coupled_jitter_known_answer():
    # 4 kT R of 2.5 Mohm at 300 K against 10 mV/ps, 250 MHz reference
    density = 4 * KT * 2.5e6
    expected = math.sqrt(density * 250e6 / 2) / 10e9
    assert noise.coupled_jitter(density, 10e9, 250e6) == pytest.approx(expected, rel=1e-12)
    assert noise.coupled_jitter(density, -10e9, 250e6) == pytest.approx(expected, rel=1e-12)
    assert noise.coupled_jitter(4 * density, 10e9, 250e6) == pytest.approx(2 * expected, rel=1e-12)
    for bad in ((float("nan"), 10e9), (-1.0, 10e9), (density, 0.0)):
        with pytest.raises(measure.MeasurementError):
            noise.coupled_jitter(*bad, 250e6)


# ------------------------------------------------------------------------------
# switching points
# ------------------------------------------------------------------------------
TIME = np.arange(0, 400e-12, 0.5e-12)


def ramp(start, stop, rising=True):
    """A node that moves rail to rail linearly from start to stop."""
    share = np.clip((TIME - start) / (stop - start), 0, 1)
    return SUPPLY * (share if rising else 1 - share)


def test_switching_point_of_both_edges():
    moment, slew = noise.switching_point(TIME, ramp(100e-12, 120e-12), "rise", 0.0, SUPPLY)
    assert moment == pytest.approx(110e-12, abs=1e-15)
    assert slew == pytest.approx(SUPPLY / 20e-12, rel=1e-6)
    moment, slew = noise.switching_point(TIME, ramp(200e-12, 240e-12, False), "fall", 0.0, SUPPLY)
    assert moment == pytest.approx(220e-12, abs=1e-15)
    assert slew == pytest.approx(-SUPPLY / 40e-12, rel=1e-6)


def test_switching_point_takes_the_first_edge_after_its_start():
    value = ramp(50e-12, 60e-12) - ramp(150e-12, 160e-12) + ramp(250e-12, 270e-12)
    assert noise.switching_point(TIME, value, "rise", 0.0, SUPPLY)[0] == pytest.approx(55e-12, abs=1e-15)
    assert noise.switching_point(TIME, value, "rise", 100e-12, SUPPLY)[0] == pytest.approx(260e-12, abs=1e-15)


def test_switching_point_refuses_a_missing_edge():
    with pytest.raises(measure.MeasurementError):
        noise.switching_point(TIME, ramp(100e-12, 120e-12), "fall", 0.0, SUPPLY)
    with pytest.raises(measure.MeasurementError):
        noise.switching_point(TIME, np.full(TIME.size, 0.2), "rise", 0.0, SUPPLY)
    with pytest.raises(measure.MeasurementError):
        noise.switching_point(TIME, ramp(100e-12, 120e-12), "rise", 1e-9, SUPPLY)


def test_follow_chain_in_order_and_within_its_hops():
    data = {"a": ramp(100e-12, 110e-12, False), "b": ramp(112e-12, 122e-12), "c": ramp(30e-12, 40e-12)}
    chain = (("one", "a", "fall"), ("one", "b", "rise"))
    points = noise.follow_chain(TIME, data, chain, 50e-12, 250e-12, SUPPLY)
    assert [point["node"] for point in points] == ["a", "b"]
    assert points[0]["time"] == pytest.approx(105e-12, abs=1e-15)
    assert points[1]["time"] == pytest.approx(117e-12, abs=1e-15)
    # c switched before the chain reached it
    with pytest.raises(measure.MeasurementError):
        noise.follow_chain(TIME, data, chain + (("one", "c", "rise"),), 50e-12, 250e-12, SUPPLY)
    with pytest.raises(measure.MeasurementError):
        noise.follow_chain(TIME, data, chain, 50e-12, 30e-12, SUPPLY)
    with pytest.raises(measure.MeasurementError):
        noise.follow_chain(TIME, data, (("one", "none", "rise"),), 50e-12, 250e-12, SUPPLY)


def decision(winner_ends_low):
    """Both outputs dip together, then one falls through and the other recovers."""
    dip = SUPPLY - 0.2 * np.exp(-((TIME - 160e-12) / 15e-12) ** 2)
    fall = np.where(TIME < 160e-12, dip, (SUPPLY - 0.2) * np.exp(-(TIME - 160e-12) / 10e-12))
    return {"o1": fall, "o2": dip} if winner_ends_low else {"o1": dip, "o2": fall}


def test_decision_node_in_both_orders():
    assert noise.decision_node(TIME, decision(True), 100e-12, ("o1", "o2")) == ("o1", "o2")
    assert noise.decision_node(TIME, decision(False), 100e-12, ("o1", "o2")) == ("o2", "o1")


def test_decision_node_refuses_an_undecided_or_missing_output():
    dip = decision(True)["o2"]
    with pytest.raises(measure.MeasurementError):
        noise.decision_node(TIME, {"o1": dip, "o2": dip}, 100e-12, ("o1", "o2"))
    with pytest.raises(measure.MeasurementError):
        noise.decision_node(TIME, {"o1": dip}, 100e-12, ("o1", "o2"))
    with pytest.raises(measure.MeasurementError):
        noise.decision_node(TIME, decision(True), 1e-9, ("o1", "o2"))


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------
CELLS = """
.subckt inv vdd vss a y
Nn      y       a       vss     vss     nmos_rvt nfin=1
Np      y       a       vdd     vdd     pmos_rvt nfin=1  $ pull-up
.ends inv
.subckt pair vdd vss in out
Xfirst  vdd vss in mid inv
Nst     out     mid     stack   vss     nmos_rvt nfin=2
+ l=42n
Nsb     stack   in      vss     vss     nmos_rvt nfin=2
Rb      out     mid     {1meg*rscale}
Cl      out     vss     {1f*cscale}
.ends pair
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = noise.flatten(CELLS, "Xp vdd 0 a b pair")
    found = {device[0]: device[1:] for device in devices}
    assert found["n.xp.xfirst.nn"] == ("xp.mid", "a", "0")
    assert found["n.xp.xfirst.np"] == ("xp.mid", "a", "vdd")
    assert found["n.xp.nst"] == ("b", "xp.mid", "xp.stack")
    assert found["r.xp.rb"] == ("b", "xp.mid")
    assert found["c.xp.cl"] == ("b", "0")
    assert len(devices) == 6
    assert noise.circuit_nodes(devices) == ["a", "b", "xp.mid", "xp.stack"]


def test_released_nodes_follow_stacks_to_the_next_gate():
    devices = noise.flatten(CELLS, "Xp vdd 0 a b pair")
    assert noise.released_nodes(devices, "b") == ["xp.stack"]
    # b drives no gate, so the resistor from mid reaches it and the stack below
    assert noise.released_nodes(devices, "xp.mid") == ["b", "xp.stack"]
    loaded = devices + [("n.load", "q", "b", "0")]
    assert noise.released_nodes(loaded, "xp.mid") == []


def test_flatten_refuses_what_it_cannot_expand():
    with pytest.raises(measure.MeasurementError):
        noise.flatten(CELLS, "Xp vdd 0 a b other")
    with pytest.raises(measure.MeasurementError):
        noise.flatten(CELLS, "Xp vdd 0 a pair")
    with pytest.raises(measure.MeasurementError):
        noise.flatten(CELLS.replace("Nsb     stack   in      vss     vss", "Nsb     stack   in"), "Xp vdd 0 a b pair")


def edges_of(points, level):
    return [(points[index][0] + points[index + 1][0]) / 2 for index in range(1, len(points) - 1, 2)
            if points[index + 1][1] == level]


def test_clock_points_start_at_their_level_and_switch_on_time():
    # low at zero: it fell 25 ps before
    points = noise.clock_points(100e-12, 250e-12, 600e-12)
    assert points[0] == (0.0, "0")
    assert edges_of(points, "{vdd}") == pytest.approx([100e-12, 350e-12], abs=1e-18)
    assert edges_of(points, "0") == pytest.approx([225e-12, 475e-12], abs=1e-18)
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    # high at zero: it falls at 75 ps
    points = noise.clock_points(200e-12, 250e-12, 600e-12)
    assert points[0] == (0.0, "{vdd}")
    assert edges_of(points, "0")[0] == pytest.approx(75e-12, abs=1e-18)
    assert edges_of(points, "{vdd}")[0] == pytest.approx(200e-12, abs=1e-18)


# ------------------------------------------------------------------------------
# held runs
# ------------------------------------------------------------------------------
def test_hold_control_releases_and_restores_its_nodes():
    nodes = ["a", "b", "s"]
    states = [{"a": 0.1, "b": 0.2, "s": 0.3}, {"a": 0.4, "b": 0.5, "s": 0.6}]
    text = noise.hold_control(states, nodes, [["b"], ["a"]], [["s"], []], slow=("a",))
    lines = text.splitlines()
    assert "alter vh2 = 0.300000" in lines and "alter vh0 = 0.400000" in lines
    assert lines.index("alter rh2 = 1e+12") < lines.index("op") < lines.index("alter rh2 = 1")
    assert 'echo "edge_current_0_1 = $&held"' in lines and 'echo "edge_noise_0_1 = $&white"' in lines
    assert 'echo "edge_density_1_0 = $&density"' in lines
    assert not any(line.startswith('echo "edge_current_1_') for line in lines)


def test_read_print_and_nodesets(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("a = 1.000000e-01\nxb.c = -2.5e-03\nvh0#branch = 1e-06\nn.x.m1#di = 0.3\n")
    found = noise.read_print(path)
    assert found == {"a": 0.1, "xb.c": -0.0025}
    assert noise.nodesets(found) == ".nodeset v(a)=0.1 v(xb.c)=-0.0025"
    (tmp_path / "empty.txt").write_text("vh0#branch = 1e-06\n")
    with pytest.raises(measure.MeasurementError):
        noise.read_print(tmp_path / "empty.txt")
    with pytest.raises(measure.MeasurementError):
        noise.read_print(tmp_path / "none.txt")


def test_read_edge_waves_joins_its_files(tmp_path):
    (tmp_path / "edge_00.txt").write_text(" time v(a) v(x.b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    (tmp_path / "edge_01.txt").write_text(" time v(c)\n 0 0.5\n 1e-12 0.6\n")
    time, data = noise.read_edge_waves(tmp_path)
    assert time.tolist() == [0.0, 1e-12]
    assert sorted(data) == ["a", "c", "x.b"] and data["c"].tolist() == [0.5, 0.6]
    (tmp_path / "edge_02.txt").write_text(" time v(d)\n 0 0.5\n 2e-12 0.6\n")
    with pytest.raises(measure.MeasurementError):
        noise.read_edge_waves(tmp_path)
    with pytest.raises(measure.MeasurementError):
        noise.read_edge_waves(tmp_path / "none")


# ------------------------------------------------------------------------------
# output buffer
# ------------------------------------------------------------------------------
def test_output_buffer_chain_is_in_the_cell():
    devices = noise.flatten(spice.cells_text(), noise.OUTPUT_INSTANCE)
    nodes = noise.circuit_nodes(devices)
    for _, node, _ in noise.OUTPUT_CHAIN:
        assert node in nodes
    assert noise.OUTPUT_COUPLED in nodes
    assert all(node in nodes for node, _ in noise.output_states())
    # the gate's series device below drive2 is let go with it, the gate line is held
    assert noise.released_nodes(devices, "xob.drive2") == ["xob.n3"]
    assert noise.released_nodes(devices, "out") == []
    # each stage switches the way the one before it does not
    directions = [direction for *_, direction in noise.OUTPUT_CHAIN]
    assert directions == ["fall", "rise", "fall", "rise"]


def test_output_states_open_the_gate():
    states = dict(noise.output_states())
    assert states == {"xob.latch": "{vdd}", "xob.latchb": "0", "xob.g": "{vdd}", "xob.early": "0", "xob.lp": "{vdd}"}


def test_hold_control_sweeps_a_spectrum_node():
    nodes = ["a", "b"]
    states = [{"a": 0.1, "b": 0.2}, {"a": 0.3, "b": 0.4}]
    lines = noise.hold_control(states, nodes, [["a"], ["b"]], [[], ["b"]], spectra=("b",)).splitlines()
    assert lines[:2] == ["set wr_singlescale", "set wr_vecnames"]
    assert f"noise v(b) vnoise_in {noise.SPECTRUM_SWEEP} 1" in lines
    assert "wrdata edge_spectrum_1_1.txt onoise_spectrum" in lines
    assert 'echo "edge_current_0_0 = $&held"' in lines
    assert not any(line.startswith('echo "edge_current_1_') or line.startswith('echo "edge_density_1_')
                   for line in lines)


def test_coupled_density_known_answer(tmp_path):
    # 2 uV/rtHz over 10 mV/ps is 2e-16 s/rtHz, 4e-32 s^2/Hz; 1 uV/rtHz a quarter of it
    path = tmp_path / "spectrum.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-6\n1e6 1e-6\n1e9 1e-7\n")
    frequencies, density = noise.coupled_density(path, 10e9)
    assert frequencies.tolist() == [1e3, 1e6, 1e9]
    assert density == pytest.approx([4e-32, 1e-32, 1e-34], rel=1e-12)
    _, falling = noise.coupled_density(path, -10e9)
    assert falling == pytest.approx(density, rel=1e-12)
    _, slower = noise.coupled_density(path, 5e9)
    assert slower == pytest.approx(4 * density, rel=1e-12)


def test_coupled_density_refuses_bad_input(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-6\n1e6 1e-6\n")
    with pytest.raises(measure.MeasurementError):
        noise.coupled_density(path, 0.0)
    with pytest.raises(measure.MeasurementError):
        noise.coupled_density(path, float("nan"))
    (tmp_path / "falling.txt").write_text("frequency onoise_spectrum\n1e6 2e-6\n1e3 1e-6\n")
    with pytest.raises(measure.MeasurementError):
        noise.coupled_density(tmp_path / "falling.txt", 10e9)
    (tmp_path / "other.txt").write_text("frequency inoise_spectrum\n1e3 2e-6\n1e6 1e-6\n")
    with pytest.raises(measure.MeasurementError):
        noise.coupled_density(tmp_path / "other.txt", 10e9)
    (tmp_path / "garbled.txt").write_text("frequency onoise_spectrum\n1e3 2e-6\n1e6 x\n")
    with pytest.raises(measure.MeasurementError):
        noise.coupled_density(tmp_path / "garbled.txt", 10e9)
    with pytest.raises(measure.MeasurementError):
        noise.coupled_density(tmp_path / "none.txt", 10e9)
