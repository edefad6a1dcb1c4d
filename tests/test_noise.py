# ------------------------------------------------------------------------------
# test_noise.py: kick fits, netlist reading and deck filling of the noise bench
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

PERIOD = 250e-12


def synthetic(steps, kicks, cycles=60, series=4, drift=True):
    """Edge series with known steps after each kick and a slow frequency drift."""
    found = {}
    for number in range(series):
        index = np.arange(cycles)
        edges = 1e-9 + number * PERIOD / series + index * PERIOD
        if drift:
            edges += 3e-16 * index ** 2 - 2e-18 * index ** 3
        for kick, step in zip(kicks, steps):
            edges = edges + step * (edges > kick)
        found[f"node{number}"] = edges
    return found


# ------------------------------------------------------------------------------
# kick fits
# ------------------------------------------------------------------------------
def test_kick_steps_recovers_known_steps_under_drift():
    kicks = 1e-9 + PERIOD * (5.3 + 1.35 * np.arange(20))
    steps = 1e-13 * np.sin(np.arange(20)) - 0.5e-13
    fitted, residual = noise.kick_steps(synthetic(steps, kicks), kicks, PERIOD)
    assert np.allclose(fitted, steps, atol=2e-16)
    assert residual < 1e-16


def test_kick_steps_keeps_the_sign_of_each_step():
    kicks = 1e-9 + PERIOD * (5.3 + 1.35 * np.arange(4))
    steps = np.array([2e-13, -1e-13, 0.5e-13, -3e-13])
    fitted, _ = noise.kick_steps(synthetic(steps, kicks), kicks, PERIOD)
    assert np.allclose(fitted, steps, atol=2e-16)
    fitted, _ = noise.kick_steps(synthetic(steps[::-1], kicks), kicks, PERIOD)
    assert np.allclose(fitted, steps[::-1], atol=2e-16)


def test_kick_steps_refuses_kicks_outside_the_edges():
    kicks = np.array([1e-9 + 5.3 * PERIOD, 1e-6])
    with pytest.raises(measure.MeasurementError):
        noise.kick_steps(synthetic([1e-13, 1e-13], kicks), kicks, PERIOD)
    with pytest.raises(measure.MeasurementError):
        noise.kick_steps(synthetic([], []), [], PERIOD)


def test_kick_phases_and_node_lags():
    rising = 1e-9 + PERIOD * np.arange(20)
    kicks = [1e-9 + 2.25 * PERIOD, 1e-9 + 7.9 * PERIOD]
    assert np.allclose(noise.kick_phases(kicks, rising, PERIOD), [0.25, 0.9])
    with pytest.raises(measure.MeasurementError):
        noise.kick_phases([0.5e-9], rising, PERIOD)
    series = {f"p{k}_rise": rising + k * PERIOD / 8 for k in range(8)}
    lags = noise.node_lags(series, PERIOD, rising[2], rising[10])
    assert np.allclose(lags, np.arange(8) / 8)


def test_kick_source_carries_the_charge():
    text = noise.kick_source([1e-9, 2e-9], [1e-15, 2e-15])
    assert text.startswith("Ikick 0 p0 pwl(")
    assert "1000.000p 0.001" in text and "2000.000p 0.002" in text
    assert text.count("(") == 1 and text.endswith(")")
    times, charges, stop = noise.kick_plan(PERIOD, settle=1e-9, kicks=16, repeats=2)
    assert len(times) == 18 and charges[16] == charges[17] == 2 * charges[0]
    phases = ((np.array(times[:16]) - times[0]) / PERIOD) % 1.0
    assert np.allclose(np.sort(phases), np.arange(16) / 16, atol=1e-9)
    for double, plain in ((16, 14), (17, 15)):
        shift = (times[double] - times[plain]) / PERIOD
        assert math.isclose(shift, round(shift), abs_tol=1e-9) and shift <= 3
    assert np.all(np.diff(times) >= noise.KICK_SPACING * PERIOD - 1e-18)
    assert stop > times[-1] + 2 * PERIOD


def test_kick_plan_of_the_bench_has_twenty_kicks_on_every_eighteenth():
    times, charges, _ = noise.kick_plan(PERIOD)
    assert len(times) == 20 and charges.count(2 * charges[0]) == 2
    phases = ((np.array(times[:18]) - times[0]) / PERIOD) % 1.0
    assert np.allclose(np.sort(phases), np.arange(18) / 18, atol=1e-9)
    for double, plain in ((18, 16), (19, 17)):
        shift = (times[double] - times[plain]) / PERIOD
        assert math.isclose(shift, round(shift), abs_tol=1e-9) and shift <= 3
    assert np.all(np.diff(times) >= noise.KICK_SPACING * PERIOD - 1e-18)


# ------------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------------
CELLS = """
.subckt ring vdd vss en pbias band0 band1 band2 band3 fine p0 p1 p2 p3 p4 p5 p6 p7
Nlegs     fine     pbias    vdd   vdd   pmos_rvt  nfin=4
Ns05_n    p5       p0       vss   vss   nmos_lvt  nfin=8
Ns05_p    p5       p0       fine  vdd   pmos_lvt  nfin=8
Nlogic    en_b     en       vss   vss   nmos_rvt  nfin=1
.ends ring
.subckt fine_dac vdd vss pbias t0 out
Nt0_s     t0_d     pbias    vdd   vdd   pmos_rvt  nfin=16
.ends fine_dac
.subckt bias vdd vss en nbias pbias
Nn1       gate     nbias    vss   vss   nmos_slvt nfin=36
Rfilt     raw      pbias    {52k*rscale}
.ends bias
"""


def test_classify_maps_ring_ports_to_the_held_nodes():
    found = {name: (group, node, output) for name, group, node, output in noise.classify(CELLS)}
    assert found["n.xring.ns05_n"] == ("ring", "p5", "vss")
    assert found["n.xring.ns05_p"] == ("ring", "p5", "rail")
    assert found["n.xring.nlegs"] == ("legs", None, "rail")
    assert found["n.xdac.nt0_s"] == ("dac", None, "rail")
    assert found["n.xbias.nn1"] == ("bias", None, "rail")
    assert found["r.xbias.rfilt"] == ("bias", None, "rail")
    assert len(found) == 7


def test_classify_refuses_what_it_cannot_place():
    with pytest.raises(measure.MeasurementError):
        noise.classify(CELLS.replace("Ns05_p    p5       p0       fine", "Ns05_p    p5       p0       p6"))
    with pytest.raises(measure.MeasurementError):
        noise.classify(CELLS.replace(".subckt bias", ".subckt other"))
    with pytest.raises(measure.MeasurementError):
        noise.classify(CELLS.replace(" p6 p7\n", " p6\n", 1))


# ------------------------------------------------------------------------------
# tuning currents
# ------------------------------------------------------------------------------
def table():
    return noise.TuningCurrents({"base": 1.0e-3, "band0": 1.4e-3, "band1": 1.8e-3, "band2": 2.6e-3,
                                 "band3": 4.2e-3, "dac": 1.0e-3 + 1023 * 1e-6})


def test_currents_add_by_bit():
    currents = table()
    assert currents.current(0, 0) == pytest.approx(1.0e-3)
    assert currents.current(5, 100) == pytest.approx(1.0e-3 + 0.4e-3 + 1.6e-3 + 100e-6)


def test_code_takes_the_highest_band_below_at_a_quarter_of_the_range():
    currents = table()
    target = currents.current(6, 600)
    band, fine = currents.code(target)
    assert band == 6 and fine == 600
    # band 7 at 256 lies above the target, band 6 at 256 below it
    assert currents.current(7, 256) > target > currents.current(6, 256)
    band, fine = currents.code(currents.current(0, 0) - 1e-4)
    assert (band, fine) == (0, 0)


def test_currents_refuse_a_dead_leg():
    with pytest.raises(measure.MeasurementError):
        noise.TuningCurrents({"base": 1e-3, "band0": 1e-3, "band1": 2e-3, "band2": 3e-3,
                              "band3": 4e-3, "dac": 2e-3})


# ------------------------------------------------------------------------------
# decks and files
# ------------------------------------------------------------------------------
def test_deck_filling():
    deck = ".param band   = 5\n.param fine = 240 $ comment\nIkick 0 p0 pwl(0 0\n+ 1p 1)\nR1 a b 1\n"
    deck = noise.set_param(deck, "band", 7)
    deck = noise.set_param(deck, "fine", 9)
    assert ".param band   = 7\n" in deck and ".param fine = 9 $ comment" in deck
    deck = noise.set_element(deck, "Ikick", "Ikick 0 p0 0")
    assert deck == ".param band   = 7\n.param fine = 9 $ comment\nIkick 0 p0 0\nR1 a b 1\n"
    with pytest.raises(spice.SimulationError):
        noise.set_param(deck, "stop", 1)
    with pytest.raises(spice.SimulationError):
        noise.set_element(deck, "Inone", "")
    control = noise.set_block(".control\nrun\n.endc\n", ".control", ".endc", ".control\nop\n")
    assert control == ".control\nop\n.endc\n"


def test_templates_carry_what_the_bench_fills():
    for path in (noise.ISF_DECK, noise.HOLD_DECK):
        deck = path.read_text()
        for name in ("band", "fine"):
            noise.set_param(deck, name, 0)
    noise.set_element(noise.ISF_DECK.read_text(), "Ikick", "Ikick 0 p0 0")
    for name in noise.RING_NODES:
        noise.set_param(noise.HOLD_DECK.read_text(), f"{name}_v", 0)


def test_read_noise(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_n.xring.a onoise_n.xring.a_1overf\n"
                    " 1e3 2e-12 1e-12\n 1e4 1.5e-12 3e-13\n")
    frequencies, table = noise.read_noise(good)
    assert frequencies.tolist() == [1e3, 1e4]
    assert table["onoise_n.xring.a_1overf"][1] == pytest.approx(3e-13)
    bad = tmp_path / "bad.txt"
    bad.write_text(" time onoise\n 1 2\n 2 3\n")
    with pytest.raises(measure.MeasurementError):
        noise.read_noise(bad)
    short = tmp_path / "short.txt"
    short.write_text(" frequency onoise\n 1 2 3\n")
    with pytest.raises(measure.MeasurementError):
        noise.read_noise(short)
    with pytest.raises(measure.MeasurementError):
        noise.read_noise(tmp_path / "none.txt")
