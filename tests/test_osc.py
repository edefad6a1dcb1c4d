# ------------------------------------------------------------------------------
# test_osc.py: ring period, settling, run state and tuning chains
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decks    # noqa: E402
import osc      # noqa: E402
import spice    # noqa: E402
from measure import MeasurementError  # noqa: E402


def ring(frequency, span, step=1e-12, skew=None, swing=0.35, mean=0.2):
    """Eight ring nodes 45 degrees apart, each a sine; skew adds seconds to one node's phase."""
    time = np.arange(0.0, span, step)
    data = {}
    for index in range(8):
        shift = index / 8.0 / frequency + (skew or {}).get(index, 0.0)
        data[f"v(xosc.p{index})"] = mean + swing * np.sin(2 * np.pi * frequency * (time - shift))
    return time, data


# ------------------------------------------------------------------------------
# ring period
# ------------------------------------------------------------------------------
def test_ring_period_of_a_known_ring():
    time, data = ring(4.8e9, 2e-9)
    events = osc.ring_events(time, data)
    assert np.median(np.diff(events)) == pytest.approx(1 / 4.8e9 / 8, rel=1e-3)
    assert osc.ring_period(events) == pytest.approx(1 / 4.8e9, rel=1e-5)
    assert osc.ring_period(osc.ring_events(*ring(2.8e9, 2e-9))) == pytest.approx(1 / 2.8e9, rel=1e-5)


def test_ring_period_ignores_uneven_phases_within_limits():
    time, data = ring(4.0e9, 2e-9, skew={2: 8e-12, 5: -6e-12})
    assert osc.ring_period(osc.ring_events(time, data)) == pytest.approx(1 / 4.0e9, rel=1e-5)


def test_ring_period_only_after_a_time():
    events = np.concatenate((np.arange(0, 10) * 30e-12, 300e-12 + np.arange(0, 20) * 25e-12))
    assert osc.ring_period(events, after=300e-12) == pytest.approx(200e-12)


def test_ring_period_fails_on_too_few_or_missing_crossings():
    with pytest.raises(MeasurementError):
        osc.ring_period(np.arange(8) * 25e-12)
    events = np.delete(np.arange(20) * 25e-12, 10)
    with pytest.raises(MeasurementError):
        osc.ring_period(events)


def test_whole_periods_start_at_the_first_crossing_after_a_time():
    events = np.arange(40) * 25e-12
    bounds = osc.whole_periods(events, 60e-12, 3)
    assert bounds == pytest.approx([75e-12, 275e-12, 475e-12, 675e-12])
    with pytest.raises(MeasurementError):
        osc.whole_periods(events, 300e-12, 4)


# ------------------------------------------------------------------------------
# settling
# ------------------------------------------------------------------------------
def test_period_means_of_known_signals():
    time = np.arange(0.0, 1e-9, 2e-12)
    sine = 0.3 + 0.2 * np.sin(2 * np.pi * 5e9 * time)
    ramp = time * 1e9
    bounds = np.array([0.1e-9, 0.3e-9, 0.5e-9])
    means = osc.period_means(time, [sine, ramp], bounds)
    assert means[:, 0] == pytest.approx([0.3, 0.3], abs=1e-4)
    assert means[:, 1] == pytest.approx([0.2, 0.4], rel=1e-6)
    with pytest.raises(MeasurementError):
        osc.period_means(time, [sine], np.array([0.5e-9, 1.2e-9]))


def blocks(levels, errors, ratio, count):
    return [np.asarray(levels) + np.asarray(errors) * ratio ** index for index in range(count)]


def test_decay_ratio_and_settled_levels_recover_a_known_decay():
    levels = [0.35, 0.34, 0.36]
    errors = [4e-3, -3e-3, 1e-3]
    first, second, third = blocks(levels, errors, 0.84, 3)
    assert osc.decay_ratio(first, second, third) == pytest.approx(0.84, rel=1e-9)
    assert osc.settled_levels(second, third, 0.84) == pytest.approx(levels, abs=1e-12)


def test_settled_levels_from_above_and_below():
    rising = blocks([0.30], [-2e-3], 0.5, 2)
    falling = blocks([0.30], [2e-3], 0.5, 2)
    assert osc.settled_levels(*rising, 0.5) == pytest.approx([0.30])
    assert osc.settled_levels(*falling, 0.5) == pytest.approx([0.30])
    assert osc.settled_levels(*rising, 0.5)[0] > rising[1][0]
    assert osc.settled_levels(*falling, 0.5)[0] < falling[1][0]


def test_decay_ratio_refuses_growth_and_no_drift():
    with pytest.raises(MeasurementError):
        osc.decay_ratio(*blocks([0.3, 0.3], [1e-3, -2e-3], 1.2, 3))
    with pytest.raises(MeasurementError):
        osc.decay_ratio(*blocks([0.3, 0.3], [1e-6, -1e-6], 0.8, 3))
    with pytest.raises(MeasurementError):
        osc.settled_levels([0.3], [0.31], 1.0)


def test_residual_is_the_largest_distance_in_either_order():
    small, large = 0.1e-3, 0.6e-3
    first = [0.30 + small, 0.32 - large]
    second = [0.30 + small / 2, 0.32 - large / 2]
    assert osc.residual(first, second, 0.5) == pytest.approx(large / 2)
    assert osc.residual(first[::-1], second[::-1], 0.5) == pytest.approx(large / 2)


# ------------------------------------------------------------------------------
# run record
# ------------------------------------------------------------------------------
LOG = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd_ring                                   0.7
pbias                                 0.28347
xosc.xbias.gate                       0.31234
vdd_ring#branch                   -0.00108704

reached_ns = 2
"""


def write_run(folder, frequency=4.8e9, span=2e-9, drift=0.0):
    """A waves file with every state node and a log with an operating point."""
    time, data = ring(frequency, span)
    phase = 2 * np.pi * frequency * time
    columns = {}
    for node in decks.state_nodes():
        key = f"v({node})"
        if key in data:
            columns[key] = data[key]
        elif node in decks.OUTPUT_NODES.values():
            index = {name: index for index, name in decks.OUTPUT_NODES.items()}[node]
            columns[key] = 0.35 + 0.35 * np.tanh(8 * np.sin(phase - 2 * np.pi * index / 8 - 0.5))
        elif node.endswith(".bias"):
            columns[key] = 0.35 + drift * np.exp(-time / 3e-9) + 0.1 * np.sin(phase)
        else:
            columns[key] = np.full_like(time, 0.3)
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / "waves.txt", table, header=" ".join(names), comments="")
    (folder / "osc.log").write_text(LOG)
    return LOG


def test_run_reads_state_operating_point_and_outputs(tmp_path):
    log = write_run(tmp_path)
    run = osc.Run(tmp_path, log, 0.7, (7, 600))
    assert set(run.held) == set(decks.state_nodes())
    assert run.guessed == {"vdd_ring": 0.7, "pbias": 0.28347, "xosc.xbias.gate": 0.31234}
    assert 1 / run.period(0.2e-9) == pytest.approx(4.8e9, rel=1e-5)
    bounds = run.periods(0.2e-9, 4)
    assert np.diff(bounds) == pytest.approx([1 / 4.8e9] * 4, rel=1e-4)
    run.window = (bounds[0], bounds[-1])
    rising = run.output_edges("rise")
    assert [edges.size for edges in rising] == [4, 4, 4, 4]
    spacing = (rising[1][0] - rising[0][0]) * 4.8e9
    assert spacing == pytest.approx(0.25, abs=1e-3)


def test_run_bias_blocks_follow_the_drift(tmp_path):
    run = osc.Run(tmp_path, write_run(tmp_path, drift=4e-3), 0.7, (7, 600))
    bounds = run.periods(0.2e-9, 6)
    means = run.bias_blocks(bounds, 3)
    assert means.shape == (3, 16)
    ratio = osc.decay_ratio(*means)
    span = (bounds[-1] - bounds[0]) / 3
    assert -span / math.log(ratio) == pytest.approx(3e-9, rel=0.02)
    assert osc.settled_levels(means[1], means[2], ratio) == pytest.approx([0.35] * 16, abs=2e-5)


def test_run_fails_without_its_waves_or_operating_point(tmp_path):
    with pytest.raises(MeasurementError):
        osc.Run(tmp_path, LOG, 0.7, (7, 600))
    write_run(tmp_path)
    with pytest.raises(ValueError):
        osc.Run(tmp_path, "reached_ns = 2\n", 0.7, (7, 600))


def test_run_fails_when_a_state_node_is_missing(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(rail)", "v(other)")
    (tmp_path / "waves.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        osc.Run(tmp_path, LOG, 0.7, (7, 600))


# ------------------------------------------------------------------------------
# tuning chains
# ------------------------------------------------------------------------------
def test_band_chains_of_known_splits():
    assert osc.band_chains(range(16), 4) == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11], [12, 13, 14, 15]]
    assert osc.band_chains(range(16), 5) == [[0, 1, 2], [3, 4, 5], [6, 7, 8], [9, 10, 11], [12, 13, 14, 15]]
    assert osc.band_chains(range(16), 1) == [list(range(16))]
    assert [len(chain) for chain in osc.band_chains(range(16), 7)] == [2, 2, 2, 2, 2, 3, 3]


def test_band_chains_refuse_too_few_or_too_many():
    with pytest.raises(ValueError):
        osc.band_chains(range(16), 0)
    with pytest.raises(ValueError):
        osc.band_chains(range(16), 17)


class ChainedOscillator(osc.Oscillator):
    """An oscillator whose runs only record the state they start from."""

    def __init__(self):
        super().__init__("unused", {"vdd": 0.7})
        self.started = osc.Start({"rail": 0.6}, {"pbias": 0.1}, (0, 0), 2.0e9)
        self.starts = {}

    def start_up(self, band=0, fine=0):
        return self.started

    def frequency(self, band, fine, swing=False, start=None):
        self.starts[band, fine] = start
        run = osc.Start({"rail": 0.6}, {"pbias": 0.3 + band}, (band, fine), 2.0e9 + 0.4e9 * band + 1e5 * fine)
        run.swing = 0.8 if swing else None
        return run


@pytest.mark.parametrize("workers", ["1", "4"])
def test_tuning_starts_each_chain_from_the_start_up_state(monkeypatch, workers):
    monkeypatch.setenv("QUADCLOCK_WORKERS", workers)
    oscillator = ChainedOscillator()
    table = oscillator.tuning(chains=4)
    full = decks.FINE_FULL_SCALE
    assert table == [(2.0e9 + 0.4e9 * band, 2.0e9 + 0.4e9 * band + 1e5 * full) for band in osc.BANDS]
    assert oscillator.lowest_band_swing == 0.8
    assert len(oscillator.starts) == 2 * len(osc.BANDS)
    assert oscillator.starts[0, 0] is oscillator.started
    for band in osc.BANDS:
        first = oscillator.starts[band, 0]
        if band in (4, 8, 12):
            assert first.held is oscillator.started.held
            assert first.guessed == {"pbias": 0.3}
            assert (first.code, first.measured) == ((0, 0), 2.0e9)
        elif band:
            assert first.code == (band - 1, full)
        assert oscillator.starts[band, full].code == (band, 0)


def test_cpu_minutes_count_runs_in_worker_threads():
    busy = "import time\nend = time.process_time() + 0.2\nwhile time.process_time() < end:\n    pass\n"

    def child(_):
        process = subprocess.Popen([sys.executable, "-c", busy])
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        return usage.ru_utime + usage.ru_stime

    before = osc.cpu_minutes()
    seconds = spice.parallel(child, range(3))
    assert (osc.cpu_minutes() - before) * 60 == pytest.approx(sum(seconds), abs=0.01)
    assert sum(seconds) >= 0.6


# ------------------------------------------------------------------------------
# outputs over a stop and a start
# ------------------------------------------------------------------------------
def square(time, period, start, stop, vdd=0.7, shift=0.0):
    """A clock of 50 % duty running from start to stop, low elsewhere."""
    phase = ((time - shift) / period) % 1.0
    running = (time >= start) & (time < stop)
    return np.where(running & (phase < 0.5), vdd, 0.0)


def test_gated_pulses_pass_a_clean_stop_and_start():
    time = np.arange(0.0, 3e-9, 1e-12)
    period = 2.5e-10
    stopped = {"out0": square(time, period, 0.0, 1.0e-9), "out90": square(time, period, 0.0, 1.0e-9, shift=6.25e-11)}
    shortest, delay, problems = osc.gated_pulses(time, stopped, 0.7, period, 0.8e-9, opening=False)
    assert problems == []
    assert shortest == pytest.approx(0.5, abs=0.02)
    assert 0.5 < delay < 1.5
    started = {"out0": square(time, period, 1.01e-9, 3e-9, shift=1.01e-9)}
    shortest, delay, problems = osc.gated_pulses(time, started, 0.7, period, 1.0e-9, opening=True)
    assert problems == [] and shortest == pytest.approx(0.5, abs=0.02) and delay < 0.05


def test_gated_pulses_catch_a_runt_and_a_late_or_early_edge():
    time = np.arange(0.0, 3e-9, 1e-12)
    period = 2.5e-10
    runt = square(time, period, 0.0, 1.0e-9)
    runt[(time >= 1.0e-9) & (time < 1.05e-9)] = 0.7
    _, _, problems = osc.gated_pulses(time, {"out0": runt}, 0.7, period, 0.8e-9, opening=False)
    assert any("pulse of 20" in problem for problem in problems)
    late = square(time, period, 0.0, 2.5e-9)
    _, _, problems = osc.gated_pulses(time, {"out0": late}, 0.7, period, 0.8e-9, opening=False)
    assert any("still ran" in problem for problem in problems)
    high = np.where(time > 1.1e-9, 0.7, square(time, period, 0.0, 1.0e-9))
    _, _, problems = osc.gated_pulses(time, {"out0": high}, 0.7, period, 0.8e-9, opening=False)
    assert any("not held low" in problem for problem in problems)
    early = square(time, period, 0.5e-9, 3e-9)
    _, _, problems = osc.gated_pulses(time, {"out0": early}, 0.7, period, 1.0e-9, opening=True)
    assert any("before its gate opened" in problem for problem in problems)


def test_gated_pulses_fail_without_edges_or_period():
    time = np.arange(0.0, 3e-9, 1e-12)
    flat = {"out0": np.zeros_like(time)}
    with pytest.raises(MeasurementError):
        osc.gated_pulses(time, flat, 0.7, 2.5e-10, 1e-9, opening=True)
    with pytest.raises(MeasurementError):
        osc.gated_pulses(time, flat, 0.7, 2.5e-10, 1e-9, opening=False)
    with pytest.raises(MeasurementError):
        osc.gated_pulses(time, {"out0": square(time, 2.5e-10, 0, 3e-9)}, 0.7, 0.0, 1e-9, opening=True)



def test_gate_edge_takes_oe_single_edge_after_the_request():
    time = np.arange(0.0, 1e-9, 1e-12)
    falling = np.where(time < 0.5e-9, 0.7, 0.0)
    assert osc.gate_edge(time, falling, 0.7, "fall", 0.3e-9) == pytest.approx(0.5e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        osc.gate_edge(time, falling, 0.7, "fall", 0.6e-9)
    with pytest.raises(MeasurementError):
        osc.gate_edge(time, falling, 0.7, "rise", 0.3e-9)
    bounced = np.where((time < 0.5e-9) | (time > 0.7e-9), 0.7, 0.0)
    with pytest.raises(MeasurementError):
        osc.gate_edge(time, bounced, 0.7, "fall", 0.3e-9)

# supply pushing
# ------------------------------------------------------------------------------
def tuned_runs(frequencies):
    return {code: osc.Start({"rail": 0.6}, {"pbias": 0.28}, code, value) for code, value in frequencies.items()}


def test_nearest_tuned_takes_the_nearest_frequency_in_either_order():
    below, above = (5, 0), (4, decks.FINE_FULL_SCALE)
    assert osc.nearest_tuned(tuned_runs({below: 3.92e9, above: 4.09e9}), 4.0e9) == below
    assert osc.nearest_tuned(tuned_runs({below: 3.90e9, above: 4.07e9}), 4.0e9) == above
    assert osc.nearest_tuned(tuned_runs({above: 4.07e9, below: 3.90e9}), 4.0e9) == above
    assert osc.nearest_tuned(tuned_runs({above: 4.1e9, below: 3.9e9}), 4.0e9) == above
    with pytest.raises(MeasurementError):
        osc.nearest_tuned({}, 4.0e9)


def test_whole_period_frequency_of_a_known_ring():
    events = osc.ring_events(*ring(3.9e9, 3e-9))
    assert osc.whole_period_frequency(events, 0.1e-9, 8) == pytest.approx(3.9e9, rel=1e-5)
    with pytest.raises(MeasurementError):
        osc.whole_period_frequency(events, 1.2e-9, 8)


def test_pushing_slope_keeps_its_sign():
    assert osc.pushing_slope(3.85e9, 3.99e9, 0.01) == pytest.approx(7.0e9)
    assert osc.pushing_slope(3.99e9, 3.85e9, 0.01) == pytest.approx(-7.0e9)
    assert osc.pushing_slope(3.85e9, 3.99e9, 0.005) == pytest.approx(14.0e9)
    for low, high, step in ((0.0, 3.9e9, 0.01), (float("nan"), 3.9e9, 0.01), (3.8e9, 3.9e9, 0.0)):
        with pytest.raises(MeasurementError):
            osc.pushing_slope(low, high, step)


class PushedOscillator:
    """Runs whose ring frequency moves by a set slope per volt of supply, for span seconds.

    A run with the gate line held moves at a fifth of the slope, and the bias
    pin alone at minus four times it.
    """

    def __init__(self, slope, span=3e-9):
        self.tuned = tuned_runs({(5, 0): 3.92e9, (4, decks.FINE_FULL_SCALE): 4.09e9, (6, 0): 4.24e9})
        self.slope, self.span, self.runs = slope, span, {}

    def run(self, name, band, fine, stop_ns, start=None, supply=0.0):
        self.runs[name] = (supply, (band, fine), start)
        if isinstance(supply, dict):
            assert list(supply) == ["bias"]
            change = -4 * self.slope * supply["bias"]
        elif start.held.get("pbias") is not None:
            change = 0.2 * self.slope * supply
        else:
            change = self.slope * supply
        time, data = ring(3.92e9 + change, self.span)
        return type("Record", (), {"time": time, "events": osc.ring_events(time, data)})


@pytest.mark.parametrize("slope", [7.2e9, -3.1e9])
def test_pushing_reports_each_slope_with_its_sign(slope):
    oscillator = PushedOscillator(slope)
    figures = {}
    assert osc.pushing(oscillator, figures.__setitem__) == []
    assert figures["pushing_mhz_per_mv"] == pytest.approx(slope / 1e9, rel=1e-4)
    assert figures["pushing_abs_mhz_per_mv"] == pytest.approx(abs(slope) / 1e9, rel=1e-4)
    assert figures["pushing_held_gate_mhz_per_mv"] == pytest.approx(0.2 * slope / 1e9, rel=1e-3)
    assert figures["pushing_bias_pin_mhz_per_mv"] == pytest.approx(-4 * slope / 1e9, rel=1e-3)
    assert (figures["pushing_band"], figures["pushing_fine"]) == (5, 0)
    assert figures["pushing_at_ghz"] == pytest.approx(3.92)
    assert figures["pushing_high_ghz"] - figures["pushing_low_ghz"] == pytest.approx(0.02 * slope / 1e9, rel=1e-4)
    tuned = oscillator.tuned[5, 0]
    for side, sign in (("low", -1), ("high", 1)):
        supply, code, start = oscillator.runs[f"push_{side}"]
        assert supply == pytest.approx(sign * osc.PUSH_STEP)
        assert code == (5, 0) and start is tuned
        supply, code, start = oscillator.runs[f"push_held_{side}"]
        assert supply == pytest.approx(sign * osc.PUSH_STEP) and code == (5, 0)
        assert start.held["pbias"] == pytest.approx(0.28 + sign * osc.PUSH_STEP)
        assert start.held["rail"] == 0.6 and "pbias" not in tuned.held
        supply, _, start = oscillator.runs[f"push_bias_{side}"]
        assert supply == {"bias": pytest.approx(sign * osc.PIN_STEP)} and start is tuned


def test_pushing_fails_on_missing_periods():
    figures = {}
    failures = osc.pushing(PushedOscillator(7.2e9, span=0.9e-9), figures.__setitem__)
    assert len(failures) == 1 and "push_low" in failures[0] and "whole periods" in failures[0]
    assert "pushing_mhz_per_mv" not in figures
    assert osc.pushing(type("Untuned", (), {"tuned": {}}), figures.__setitem__) == ["pushing: no tuning runs"]
    oscillator = PushedOscillator(7.2e9)
    oscillator.tuned = {code: osc.Start(run.held, {}, code, run.measured) for code, run in oscillator.tuned.items()}
    assert osc.pushing(oscillator, figures.__setitem__) == ["pushing: push_held: no pbias in the operating point to hold"]
