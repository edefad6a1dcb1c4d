# ------------------------------------------------------------------------------
# test_tuning.py: known answers for the tuning fits
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tuning  # noqa: E402
from measure import MeasurementError  # noqa: E402


def edges(frequency, start=0.013e-9, stop=10e-9):
    period = 1.0 / frequency
    count = int((stop - start) / period)
    return [start + index * period for index in range(count)]


# ------------------------------------------------------------------------------
# quadratic fit
# ------------------------------------------------------------------------------
def test_quadratic_fit_returns_the_curve_it_was_given():
    codes = (0, 256, 512, 768, 1023)
    frequencies = [3.8e9 + 0.45e6 * code - 60.0 * code ** 2 for code in codes]
    f0, k1, k2 = tuning.quadratic_fit(codes, frequencies)
    assert f0 == pytest.approx(3.8e9, rel=1e-9)
    assert k1 == pytest.approx(0.45e6, rel=1e-6)
    assert k2 == pytest.approx(-60.0, rel=1e-4)


def test_quadratic_fit_keeps_the_code_order_of_its_points():
    codes = (1023, 0, 512)
    frequencies = [4.3e9, 3.8e9, 4.05e9]
    f0, k1, k2 = tuning.quadratic_fit(codes, frequencies)
    assert f0 == pytest.approx(3.8e9, rel=1e-9)
    assert f0 + k1 * 1023 + k2 * 1023 ** 2 == pytest.approx(4.3e9, rel=1e-9)


def test_quadratic_fit_refuses_bad_input():
    with pytest.raises(MeasurementError):
        tuning.quadratic_fit((0, 512), (3.8e9, 4.0e9))
    with pytest.raises(MeasurementError):
        tuning.quadratic_fit((0, 0, 512), (3.8e9, 3.8e9, 4.0e9))
    with pytest.raises(MeasurementError):
        tuning.quadratic_fit((0, 512, 1023), (3.8e9, float("nan"), 4.2e9))
    with pytest.raises(MeasurementError):
        tuning.quadratic_fit((0, 512, 1023), (3.8e9, 4.0e9))


# ------------------------------------------------------------------------------
# windows
# ------------------------------------------------------------------------------
def test_fitted_frequency_of_a_known_clock_on_every_phase():
    frequency = 4.075e9
    phases = [edges(frequency, start=0.013e-9 + index / (8 * frequency), stop=40e-9) for index in range(8)]
    assert tuning.fitted_frequency(phases, 24e-9, 32e-9) == pytest.approx(frequency, rel=1e-12)
    slow = [moment for moment in edges(2.0e9) if moment < 3e-9]
    fast = [3.1e-9 + moment for moment in edges(4.0e9, 0.0)]
    assert tuning.fitted_frequency([slow + fast], 3.05e-9, 9e-9) == pytest.approx(4.0e9, rel=1e-9)


def test_fitted_frequency_averages_the_noise_of_the_window_ends():
    frequency = 4.075e9
    clock = np.array(edges(frequency, stop=40e-9))
    window = (24e-9, 32e-9)
    inside = np.nonzero((clock >= window[0]) & (clock <= window[1]))[0]
    noisy = clock.copy()
    noisy[inside[0]] += 0.1e-12
    noisy[inside[-1]] -= 0.1e-12
    counted = tuning.window_frequency([noisy], *window) / frequency - 1
    fitted = tuning.fitted_frequency([noisy], *window) / frequency - 1
    # 0.2 ps over 8 ns counted, the same spread over 33 edges fitted
    assert counted == pytest.approx(0.2e-12 / (clock[inside[-1]] - clock[inside[0]]), rel=1e-3)
    assert abs(fitted) < abs(counted) / 4


def test_fitted_frequency_fails_without_two_edges_or_on_garbled_ones():
    with pytest.raises(MeasurementError):
        tuning.fitted_frequency([[]], 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        tuning.fitted_frequency([edges(2.0e9)], 1.0e-9, 1.4e-9)
    with pytest.raises(MeasurementError):
        tuning.fitted_frequency([[1e-9, float("nan"), 2e-9]], 0.0, 3e-9)
    with pytest.raises(MeasurementError):
        tuning.fitted_frequency([[2e-9, 1.5e-9, 1e-9]], 0.0, 3e-9)


def test_window_frequency_of_a_known_clock():
    assert tuning.window_frequency([edges(4.075e9)], 1e-9, 5e-9) == pytest.approx(4.075e9, rel=1e-9)


def test_window_frequency_uses_only_its_window():
    slow = [moment for moment in edges(2.0e9) if moment < 3e-9]
    fast = [3.1e-9 + moment for moment in edges(4.0e9, 0.0)]
    clock = slow + fast
    assert tuning.window_frequency([clock], 3.05e-9, 6e-9) == pytest.approx(4.0e9, rel=1e-9)
    assert tuning.window_frequency([clock], 0.0, 3.0e-9) == pytest.approx(2.0e9, rel=1e-9)


def test_window_frequency_takes_a_period_from_any_phase():
    frequency = 5.0e9
    phases = [edges(frequency, start=0.013e-9 + index / (8 * frequency)) for index in range(8)]
    # a window of 1.3 periods holds a whole period of only some phases
    window = 1.3 / frequency
    assert tuning.window_frequency(phases, 2e-9, 2e-9 + window) == pytest.approx(frequency, rel=1e-9)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(phases[:1], 2.0e-9 + 0.05 / frequency, 2.0e-9 + 0.9 / frequency)


def test_window_frequency_fails_without_a_whole_period():
    with pytest.raises(MeasurementError):
        tuning.window_frequency([[]], 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        tuning.window_frequency([edges(2.0e9)], 1.0e-9, 1.4e-9)


def test_schedule_reserves_settling_and_windows_in_order():
    schedule, spans = tuning.schedule_for([(3, 0), (3, 1023), (4, 0)], 0.3e-9, [1e-9, 2e-9, 1e-9], start=1.5e-9)
    assert [band for _, band, _ in schedule] == [3, 3, 4]
    assert [fine for _, _, fine in schedule] == [0, 1023, 0]
    assert spans[0] == pytest.approx((1.5e-9, 2.5e-9))
    assert schedule[1][0] == pytest.approx(2.5e-9)
    assert spans[1] == pytest.approx((2.8e-9, 4.8e-9))
    assert spans[2] == pytest.approx((5.1e-9, 6.1e-9))


def test_table_windows_hold_a_period_of_the_slowest_band():
    for band in range(16):
        slowest = tuning.SLOWEST + tuning.SLOWEST_PER_BAND * band
        assert tuning.table_window(band) * slowest >= 1.0
    assert tuning.table_window(0) > tuning.table_window(15)


def test_code_sources_follow_the_schedule():
    text = tuning.code_sources([(20e-12, 5, 0), (2e-9, 5, 64 + 3)])
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "{1*vdd}" in lines["Vband0"] and "{1*vdd}" in lines["Vband2"]
    assert lines["Vband1"].endswith(" 0")
    assert "2.000000e-09 {0*vdd} 2.015000e-09 {1*vdd}" in lines["Vt0"]
    assert "2.000000e-09" in lines["Vb0"] and "2.000000e-09" in lines["Vb1"]
    assert lines["Vt1"].endswith(" 0")
    assert "{1*vdd}" in lines["Vm4"] and lines["Vm0"].endswith(" 0")
    assert lines["Vq0"] == "Vq0 q0 0 0" and lines["Vw3"] == "Vw3 w3 0 0"


def test_code_sources_take_another_modulus_release_and_interpolator_code():
    text = tuning.code_sources([(20e-12, 5, 0)], modulus=10, release=2.5e-9, interpolator="Vw0 w0 0 {vdd}")
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["Vm0"].endswith(" 0") and lines["Vm2"].endswith(" 0") and lines["Vm4"].endswith(" 0")
    assert "{1*vdd}" in lines["Vm1"] and "{1*vdd}" in lines["Vm3"]
    assert "2.500000e-09 {1*vdd} 2.515000e-09 {0*vdd}" in lines["Vrst"]
    assert lines["Vw0"] == "Vw0 w0 0 {vdd}" and "Vq0" not in lines


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------
LISTING = """b0 = 0.000000e+00
vdd_ring = 7.350000e-01
xcore.xosc.xbias.timer = 7.305860e-01
n.xcore.xdiv.xc0.xmo.npk2#di = 7.348257e-01
vdd_bias#branch = -1.234000e-05
"""


def test_read_point_keeps_node_voltages_only():
    point = tuning.read_point(LISTING)
    assert point == {"b0": 0.0, "vdd_ring": 0.735, "xcore.xosc.xbias.timer": pytest.approx(0.730586)}


def test_read_point_refuses_garbled_or_empty_listings():
    with pytest.raises(MeasurementError):
        tuning.read_point(LISTING + "xcore.c45 0.35\n")
    with pytest.raises(MeasurementError):
        tuning.read_point("xcore.c45 = nan\n")
    with pytest.raises(MeasurementError):
        tuning.read_point("xcore.c45 = high\n")
    with pytest.raises(MeasurementError):
        tuning.read_point("\n\n")


def test_core_deck_starts_from_a_guess_in_place_of_the_buffer_nodesets():
    schedule = [(tuning.ENABLE, 3, 100)]
    plain = tuning.core_deck(schedule, 2e-9, "4p")
    guessed = tuning.core_deck(schedule, 2e-9, "4p", guess={"xcore.xosc.xcb0.bias": 0.41, "ref_in": 0.0})
    assert ".nodeset v(xcore.xosc.xcb0.bias)={vdd/2}" in plain
    assert "{vdd/2}" not in guessed
    assert ".nodeset v(xcore.xosc.xcb0.bias)=0.41" in guessed
    assert ".nodeset v(ref_in)=0" in guessed


def test_point_deck_solves_the_operating_point_alone():
    deck = tuning.point_deck()
    assert "\nop\n" in deck and f"print all > {tuning.POINT_FILE}" in deck
    assert ".tran" not in deck
