# ------------------------------------------------------------------------------
# test_measure.py: known answers for every bench measurement
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402


def square(frequency, duty=0.5, delay=0.0, span=10e-9, step=0.5e-12, high=0.7, edge=15e-12):
    """A trapezoid clock with known frequency, duty and delay."""
    time = np.arange(0.0, span, step)
    phase = ((time - delay) * frequency) % 1.0
    period = 1.0 / frequency
    ramp = edge / period
    value = np.clip(np.minimum(phase / ramp, (duty - phase) / ramp + 1.0), 0.0, 1.0)
    value = np.where(phase < duty + ramp, value, 0.0)
    return time, high * value


# ------------------------------------------------------------------------------
# edges
# ------------------------------------------------------------------------------
def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_reject_bad_input():
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "sideways")


# ------------------------------------------------------------------------------
# oscillator figures
# ------------------------------------------------------------------------------
def test_frequency_and_duty_of_a_known_clock():
    time, value = square(4.0e9, duty=0.4)
    rising = measure.crossings(time, value, 0.35, "rise")
    falling = measure.crossings(time, value, 0.35, "fall")
    assert measure.frequency(rising) == pytest.approx(4.0e9, rel=1e-4)
    assert measure.duty(rising, falling) == pytest.approx(40.0, abs=0.1)


def test_duty_swapped_edges_give_the_complement():
    time, value = square(2.8e9, duty=0.45)
    rising = measure.crossings(time, value, 0.35, "rise")
    falling = measure.crossings(time, value, 0.35, "fall")
    assert measure.duty(falling, rising) == pytest.approx(55.0, abs=0.1)


def test_frequency_needs_edges():
    with pytest.raises(MeasurementError):
        measure.frequency([1e-9, 2e-9])


def test_quadrature_error_finds_the_displaced_phase():
    period = 1 / 4.8e9
    edges = []
    for index, shift in enumerate([0.0, 0.0, 3.0, 0.0]):
        start = index * period / 4 + shift / 360 * period
        edges.append(start + period * np.arange(20))
    assert measure.quadrature_error(edges, period) == pytest.approx(3.0, abs=1e-6)


def test_quadrature_error_both_orders():
    period = 1 / 4.8e9
    first = [index * period / 4 + period * np.arange(10) for index in range(4)]
    first[1] = first[1] + 2.0 / 360 * period
    second = [index * period / 4 + period * np.arange(10) for index in range(4)]
    second[3] = second[3] - 4.0 / 360 * period
    assert measure.quadrature_error(first, period) == pytest.approx(2.0, abs=1e-6)
    assert measure.quadrature_error(second, period) == pytest.approx(4.0, abs=1e-6)


def test_quadrature_needs_four_phases():
    with pytest.raises(MeasurementError):
        measure.quadrature_error([[0.0, 1.0]] * 3, 1.0)


def test_band_overlap_picks_the_least_in_both_orders():
    table = [(2.6e9, 3.0e9), (2.9e9, 3.3e9), (3.25e9, 3.7e9)]
    assert measure.band_overlap(table) == pytest.approx(12.5)
    table = [(2.6e9, 3.0e9), (2.95e9, 3.3e9), (3.1e9, 3.7e9)]
    assert measure.band_overlap(table) == pytest.approx(12.5)


def test_band_overlap_negative_for_a_gap():
    assert measure.band_overlap([(2.6e9, 3.0e9), (3.1e9, 3.5e9)]) == pytest.approx(-25.0)


def test_band_overlap_rejects_a_reversed_band():
    with pytest.raises(MeasurementError):
        measure.band_overlap([(3.0e9, 2.6e9), (3.1e9, 3.5e9)])


def test_average_power_of_a_known_current():
    time = np.linspace(0.0, 1e-9, 101)
    current = np.full_like(time, 2e-3)
    assert measure.average_power(time, current, 0.7) == pytest.approx(1.4e-3)


# ------------------------------------------------------------------------------
# loop figures
# ------------------------------------------------------------------------------
def test_pair_edges_sign_follows_the_divider():
    reference = np.array([4e-9, 8e-9])
    divider = np.array([4e-9 - 10e-12, 8e-9 + 5e-12])
    assert measure.pair_edges(reference, divider) == pytest.approx([-10e-12, 5e-12])


def test_lock_time_and_hold():
    reference = 4e-9 * np.arange(1, 101)
    error = np.where(np.arange(100) < 30, 100e-12, 5e-12)
    error[60] = -20e-12
    divider = reference + error
    assert measure.lock_time(reference, divider, 25e-12, start=4e-9) == pytest.approx(30 * 4e-9)
    assert measure.hold(reference, divider) == pytest.approx(20e-12)


def test_lock_time_fails_when_never_settled():
    reference = 4e-9 * np.arange(1, 101)
    divider = reference + 40e-12
    with pytest.raises(MeasurementError):
        measure.lock_time(reference, divider, 25e-12)


def test_count_errors_catch_a_wrong_cycle():
    clock = 0.25e-9 * np.arange(1, 200)
    divider = clock[[0, 16, 33, 49]] + 10e-12
    assert measure.count_errors(clock, divider, [16, 17, 16]) == 0
    assert measure.count_errors(clock, divider, [16, 16, 16]) == 1


def test_sign_errors_follow_the_rule():
    differences = [-5e-12, 5e-12, -1e-12, 3e-12]
    assert measure.sign_errors(differences, [1, 0, 0, 0], 2e-12) == 0
    assert measure.sign_errors(differences, [0, 1, 0, 0], 2e-12) == 2
    with pytest.raises(MeasurementError):
        measure.sign_errors(differences, [1, 0, 2, 0], 2e-12)
    with pytest.raises(MeasurementError):
        measure.sign_errors(differences, [1, 0], 2e-12)


# ------------------------------------------------------------------------------
# waveform files
# ------------------------------------------------------------------------------
def test_read_wrdata_by_name(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n")
    time, data = measure.read_wrdata(path, ["v(a)", "v(b)"])
    assert time == pytest.approx([0.0, 1e-12])
    assert data["v(b)"] == pytest.approx([0.2, 0.4])


def test_read_wrdata_rejects_garbled_and_missing(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a)\n0 0.1\n1e-12 nonsense\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["v(a)"])
    path.write_text(" time v(a)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, ["v(b)"])
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_pulse_widths_of_a_known_clock():
    time = np.arange(0.0, 1e-9, 1e-13)
    value = np.where(((time / 2e-10) % 1.0) < 0.3, 0.7, 0.0)
    widths = measure.pulse_widths(time, value, 0.35)
    assert np.allclose(widths[1::2], 6e-11, atol=2e-13) or np.allclose(widths[0::2], 6e-11, atol=2e-13)
    assert sorted({round(width * 1e12) for width in widths}) == [60, 140]


def test_average_current_of_a_known_ramp_and_bad_input():
    time = np.linspace(0.0, 1e-9, 101)
    assert measure.average_current(time, 2e-6 * time / 1e-9) == pytest.approx(1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.average_current(time[:1], time[:1])
    with pytest.raises(measure.MeasurementError):
        measure.average_current(time, time[:50])
