# ------------------------------------------------------------------------------
# test_divider_top.py: divider counts above the ring's top frequency
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider_top  # noqa: E402
import osc          # noqa: E402
import spice        # noqa: E402
from measure import MeasurementError  # noqa: E402

FREQUENCY = 8.0e9
PERIOD = 1.0 / FREQUENCY
CORNER = spice.corners()["tt"]


def ideal_edges(moduli, counted=None, first=divider_top.FIRST_EDGE, delay=30e-12):
    """Clock and output rising edges of a divider released as the schedule assumes.

    counted: the periods each cycle really takes, where it differs from its modulus.
    """
    counted = counted or moduli
    release, _, stop = divider_top.schedule(PERIOD, moduli)
    clock = divider_top.CLOCK_START + PERIOD * np.arange(int(stop / PERIOD) + 4)
    index = divider_top.RELEASE_PERIODS + first
    rising = [clock[index] + delay]
    for periods in counted:
        index += periods
        rising.append(clock[index] + delay)
    return release, clock, np.array(rising)


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def test_first_edge_counts_from_the_release():
    release, clock, rising = ideal_edges((17, 15))
    assert divider_top.first_edge(clock, rising, release) == divider_top.FIRST_EDGE
    release, clock, rising = ideal_edges((17, 15), first=divider_top.FIRST_EDGE + 1)
    assert divider_top.first_edge(clock, rising, release) == divider_top.FIRST_EDGE + 1


def test_first_edge_without_edges_after_the_release_fails():
    release, clock, rising = ideal_edges((17,))
    with pytest.raises(MeasurementError):
        divider_top.first_edge(clock, rising[rising < release], release)
    with pytest.raises(MeasurementError):
        divider_top.first_edge(clock[clock < release], rising, release)


def test_cycle_counts_of_a_known_sequence():
    moduli = (17, 8, 31, 10)
    _, clock, rising = ideal_edges(moduli)
    counts = divider_top.cycle_counts(clock, rising, len(moduli))
    assert counts == list(moduli)
    assert divider_top.miscounts(counts, moduli) == []


def test_a_wrong_count_is_found_in_its_cycle():
    moduli = (17, 8, 31, 10)
    _, clock, rising = ideal_edges(moduli, counted=(17, 9, 31, 10))
    counts = divider_top.cycle_counts(clock, rising, len(moduli))
    assert divider_top.miscounts(counts, moduli) == [(1, 9, 8)]
    _, clock, rising = ideal_edges(moduli, counted=(16, 8, 31, 5))
    counts = divider_top.cycle_counts(clock, rising, len(moduli))
    assert divider_top.miscounts(counts, moduli) == [(0, 16, 17), (3, 5, 10)]


def test_missing_or_disordered_edges_fail():
    moduli = (17, 8, 31)
    _, clock, rising = ideal_edges(moduli)
    with pytest.raises(MeasurementError):
        divider_top.cycle_counts(clock, rising[:-1], len(moduli))
    with pytest.raises(MeasurementError):
        divider_top.cycle_counts(clock, rising[::-1], len(moduli))
    with pytest.raises(MeasurementError):
        divider_top.miscounts([17, 8], moduli)


# ------------------------------------------------------------------------------
# schedule and deck
# ------------------------------------------------------------------------------
def test_runs_hold_every_modulus_once():
    moduli = sorted(modulus for run in divider_top.RUNS for modulus in run)
    assert moduli == list(range(8, 32))
    for run in divider_top.RUNS[:2]:
        ranges = [modulus >= 16 for modulus in run]
        assert all(before != after for before, after in zip(ranges[:-1], ranges[1:]))


def test_words_follow_their_cycle_edge_by_the_set_periods():
    moduli = (17, 15, 18, 10)
    release, words, stop = divider_top.schedule(PERIOD, moduli)
    _, _, rising = ideal_edges(moduli)
    launches = rising - 30e-12
    assert release == pytest.approx(divider_top.CLOCK_START + 8 * PERIOD + 20e-12)
    assert [word for _, word in words] == list(moduli)
    offsets = [(moment - launch - divider_top.WORD_DELAY) / PERIOD for (moment, _), launch in zip(words, launches)]
    assert offsets == pytest.approx([1.2, 2.0, 1.2, 2.0])
    assert stop == pytest.approx(launches[-1] + 1.5 * PERIOD)


def test_deck_loads_the_divider_as_the_core_at_the_frequency():
    release, words, _ = divider_top.schedule(PERIOD, (17, 15))
    text = divider_top.body(FREQUENCY, release, words)
    assert text.startswith("* divider at 8.0000 GHz, moduli 17 15\n")
    assert "Xdiv vdd 0 c0 rst_pin m0_pin m1_pin m2_pin m3_pin m4_pin divout divider" in text
    assert "Xld_rst vdd_logic 0 rst rst_pin logic_driver" in text
    assert len(re.findall(r"^Xrc\d vdd 0 c0 0 vdd rc\d retimer_flop$", text, re.MULTILINE)) == 3
    assert "Xra vdd 0 c180 divout vdd ra retimer_flop" in text
    assert "Cw_c0 c0 0 {4f*wscale}" in text and "Cw_divout divout 0 {2f*wscale}" in text
    pulses = re.findall(r"^V(c\d+) \S+ 0 pulse\(0 \{vdd\} (\S+) (\S+) \S+ \S+ (\S+)\)", text, re.MULTILINE)
    assert [name for name, _, _, _ in pulses] == ["c0", "c180"]
    for index, (_, delay, edge, period) in enumerate(pulses):
        assert float(period) == pytest.approx(PERIOD)
        assert float(edge) == pytest.approx(15e-12)
        assert float(delay) + float(edge) / 2 == pytest.approx(divider_top.CLOCK_START + index * PERIOD / 2)
    assert re.search(r"^Rc0 c0_src c0 100$", text, re.MULTILINE)


# ------------------------------------------------------------------------------
# runs, on written waves
# ------------------------------------------------------------------------------
def fake_run(moduli, counted=None, first=divider_top.FIRST_EDGE, drop=None):
    """A stand-in for spice.run that writes the waves of an ideal divider."""
    def run(folder, text, name="deck", stop_ns=None):
        _, clock, rising = ideal_edges(moduli, counted, first)
        if drop is not None:
            rising = np.delete(rising, drop)
        time = np.arange(0.0, stop_ns * 1e-9, 1e-12)
        c0 = 0.35 + 0.35 * np.tanh(6 * np.sin(2 * np.pi * (time - divider_top.CLOCK_START) / PERIOD))
        c0[time < clock[0] - PERIOD / 2] = 0.0
        divout = np.zeros_like(time)
        for edge in rising:
            divout[(time >= edge) & (time < edge + 4 * PERIOD)] = 0.7
        table = np.column_stack((time, c0, divout))
        np.savetxt(Path(folder) / "waves.txt", table, header="time v(c0) v(divout)", comments="")
        return "reached_ns = 1\n"
    return run


def test_count_run_of_an_ideal_divider(monkeypatch, tmp_path):
    moduli = (17, 8, 31)
    monkeypatch.setattr(spice, "run", fake_run(moduli))
    clock, wrong = divider_top.count_run(tmp_path, CORNER, FREQUENCY, moduli)
    assert clock == pytest.approx(FREQUENCY, rel=1e-4)
    assert wrong == []
    monkeypatch.setattr(spice, "run", fake_run(moduli, counted=(17, 7, 31)))
    assert divider_top.count_run(tmp_path, CORNER, FREQUENCY, moduli)[1] == [(1, 7, 8)]


def test_count_run_fails_on_a_late_first_edge_or_a_lost_edge(monkeypatch, tmp_path):
    moduli = (17, 8, 31)
    monkeypatch.setattr(spice, "run", fake_run(moduli, first=divider_top.FIRST_EDGE + 1))
    with pytest.raises(MeasurementError, match="clock edge 8"):
        divider_top.count_run(tmp_path, CORNER, FREQUENCY, moduli)
    monkeypatch.setattr(spice, "run", fake_run(moduli, drop=-1))
    with pytest.raises(MeasurementError, match="3 divider edges for 3"):
        divider_top.count_run(tmp_path, CORNER, FREQUENCY, moduli)


def test_count_run_fails_without_waves(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: "reached_ns = 1\n")
    with pytest.raises(MeasurementError):
        divider_top.count_run(tmp_path, CORNER, FREQUENCY, (17,))


@pytest.mark.parametrize("order", [1, -1])
def test_count_takes_the_slowest_clock_and_every_miscount(monkeypatch, tmp_path, order):
    found = [(8.01e9, []), (7.99e9, [(2, 12, 11)]), (8.0e9, [(0, 30, 31)])][::order]
    monkeypatch.setattr(divider_top, "count_run", lambda folder, corner, frequency, moduli:
                        found[int(Path(folder).name[3:])])
    clock, wrong = divider_top.count(tmp_path, CORNER, FREQUENCY, runs=((1,), (2,), (3,)))
    assert clock == 7.99e9
    assert sorted(wrong) == [(11, 12), (31, 30)]


# ------------------------------------------------------------------------------
# the osc bench's figures
# ------------------------------------------------------------------------------
def reported():
    figures = {}
    return figures, lambda name, value: figures.__setitem__(name, value)


@pytest.mark.parametrize("table", [[(2.0e9, 3.0e9), (3.5e9, 6.0e9)], [(2.0e9, 6.0e9), (3.5e9, 5.0e9)]])
def test_divider_at_top_clocks_five_percent_above_the_top(monkeypatch, table):
    asked = []
    monkeypatch.setattr(divider_top, "count", lambda base, corner, frequency: asked.append(frequency)
                        or (frequency * (1 + 1e-7), []))
    figures, report = reported()
    assert osc.divider_at_top("unused", table, CORNER, report) == []
    assert asked == [pytest.approx(6.3e9)]
    assert figures["divider_top_ghz"] == pytest.approx(6.0)
    assert figures["divider_clock_ghz"] == pytest.approx(6.3, rel=1e-6)
    assert figures["divider_top_margin_pct"] == pytest.approx(5.0, abs=1e-4)
    assert figures["divider_top_count_errors"] == 0


def test_divider_at_top_fails_on_a_miscount_or_a_lost_count(monkeypatch):
    table = [(2.0e9, 6.0e9)]
    monkeypatch.setattr(divider_top, "count", lambda base, corner, frequency: (frequency, [(8, 9), (31, 30)]))
    figures, report = reported()
    failures = osc.divider_at_top("unused", table, CORNER, report)
    assert failures == ["divider at 6.300 GHz: modulus 8 counted 9 clock periods",
                        "divider at 6.300 GHz: modulus 31 counted 30 clock periods"]
    assert figures["divider_top_count_errors"] == 2

    def lost(base, corner, frequency):
        raise MeasurementError("run0: 3 divider edges for 7 division cycles")
    monkeypatch.setattr(divider_top, "count", lost)
    figures, report = reported()
    failures = osc.divider_at_top("unused", table, CORNER, report)
    assert failures == ["divider at the ring's top speed: run0: 3 divider edges for 7 division cycles"]
    assert "divider_top_count_errors" not in figures and "modes_divider_cpu_minutes" in figures
