# ------------------------------------------------------------------------------
# test_loop_equations.py: FDC loop equations against known answers
# ------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import loop_equations as le  # noqa: E402

T = 1 / 4e9
T_REF = 4e-9


# ------------------------------------------------------------------------------
# FDC
# ------------------------------------------------------------------------------
def test_feedback_gain_is_two_to_the_gear_steps():
    assert le.feedback_gain(0) == pytest.approx(1 / 64)
    assert le.feedback_gain(3) == pytest.approx(1 / 8)
    with pytest.raises(le.LoopError):
        le.feedback_gain(4)
    with pytest.raises(le.LoopError):
        le.feedback_gain(1.5)


def test_latency_one_gives_the_papers_equations_3_and_4():
    k_pq, t_pq = 40 / T, T / 64
    z = np.exp(1j * math.pi / 4)
    paper_stf = k_pq / z / (1 - (1 - k_pq * t_pq) / z)
    paper_ntf = (1 - 1 / z) / (1 - (1 - k_pq * t_pq) / z)
    assert le.stf(z, k_pq, t_pq, latency=1) == pytest.approx(paper_stf)
    assert le.ntf(z, k_pq, t_pq, latency=1) == pytest.approx(paper_ntf)


def test_stf_dc_gain_is_one_over_t_pq_whatever_k_pq():
    for k_pq in (30 / T, 60 / T):
        for latency in (1, 2):
            assert le.stf(1.0 + 0j, k_pq, T / 64, latency) == pytest.approx(64 / T)
            assert le.ntf(1.0 + 0j, k_pq, T / 64, latency) == pytest.approx(0)


def test_stf_at_nyquist_with_two_cycles_of_latency():
    # 1 - z^-1 + a z^-2 at z = -1 is 2 + a; with a = 0.5, STF = -K_PQ / 2.5
    k_pq = 32 / T
    assert le.stf(-1.0 + 0j, k_pq, T / 64) == pytest.approx(-k_pq / 2.5)
    assert le.ntf(-1.0 + 0j, k_pq, T / 64) == pytest.approx(2 / 2.5)


def test_fdc_stability_edge():
    assert le.fdc_stable(0.94 / (T / 64), T / 64)
    assert not le.fdc_stable(1.05 / (T / 64), T / 64)
    assert le.fdc_stable(1.9 / (T / 64), T / 64, latency=1)


def test_quantizer_gain_of_known_distributions():
    generator = np.random.default_rng(7)
    sigma = 2e-12
    gaussian = generator.normal(0, sigma, 400000)
    assert le.quantizer_gain(gaussian) == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=0.01)
    # triangle of half-width delta, as the paper's equation 9 assumes: 2 / delta
    delta = 4e-12
    triangle = generator.uniform(-delta / 2, delta / 2, (2, 400000)).sum(axis=0)
    assert le.quantizer_gain(triangle) == pytest.approx(2 / delta, rel=0.01)
    assert le.quantizer_gain([-3e-12, 3e-12]) == pytest.approx(1 / 3e-12)


def test_quantizer_gain_refuses_bad_input():
    with pytest.raises(le.LoopError):
        le.quantizer_gain([])
    with pytest.raises(le.LoopError):
        le.quantizer_gain([0.0, 0.0, 0.0])
    with pytest.raises(le.LoopError):
        le.quantizer_gain([1e-12, float("nan")])


def test_stf_pole_and_interpolator_bound():
    # 45/T, K_FB 2^-6, T 250 ps, T_REF 4 ns: 45/64/4 ns = 1.758e8 rad/s, 27.98 MHz
    assert le.stf_pole(45 / T, 1 / 64, T, T_REF) == pytest.approx(1.7578125e8)
    assert le.interpolator_quantizer_gain(6, T) == pytest.approx(128 / T)


# ------------------------------------------------------------------------------
# loop gain
# ------------------------------------------------------------------------------
def test_unity_gain_is_64_kdco_kp_for_every_gear():
    # 0.4 MHz/LSB x 148/256 x 64 = 1.48e7 rad/s
    for gear in range(4):
        assert le.unity_gain(0.4e6, 256, gear) == pytest.approx(1.48e7)
    assert le.unity_gain(0.4e6, 512) == pytest.approx(2.96e7)


def test_filter_gains_follow_the_register_arithmetic():
    k_p, k_i = le.filter_gains(256)
    assert k_p == pytest.approx(148 / 256)
    assert k_i == pytest.approx(1 / 256)
    assert le.filter_gains(128)[0] == pytest.approx(148 / 512)
    with pytest.raises(le.LoopError):
        le.filter_gains(0)


def test_loop_gain_at_low_frequency_is_the_double_integrator():
    # |LG| -> 64 K_DCO K_I / (w^2 T_REF) well below the integral zero
    f = 2e3
    z = np.exp(2j * math.pi * f * T_REF)
    gain = le.loop_gain(z, 0.4e6, 256, 30 / T, 0, 2, 30e6, 16)
    expected = 64 * 0.4e6 * (1 / 256) / ((2 * math.pi * f) ** 2 * T_REF)
    assert abs(gain) == pytest.approx(expected, rel=0.01)


def test_discrete_loop_gain_meets_equation_12_at_low_frequency():
    f = 20e3
    z = np.exp(2j * math.pi * f * T_REF)
    discrete = le.loop_gain(z, 0.5e6, 200, 40 / T, 1, 0, None, 16)
    continuous = le.loop_gain_continuous(2j * math.pi * f, 0.5e6, 200, 40 / T, 1, 16)
    assert abs(discrete) == pytest.approx(abs(continuous), rel=0.01)


def test_rail_response_of_a_pole_at_one_reference_period():
    # tau = T_REF: a = 1/e, c = 1 - 1/e; at z = -1, (1 - c - (c - a)) / (1 + a)
    pole = 1 / (2 * math.pi * T_REF)
    a = math.exp(-1)
    c = 1 - a
    expected = ((1 - c) - (c - a)) / (1 + a)
    assert le.rail_response(np.array([-1.0 + 0j]), pole)[0] == pytest.approx(expected)
    assert le.rail_response(np.array([1.0 + 0j]), pole)[0] == pytest.approx(1.0)
    assert le.rail_response(np.array([-1.0 + 0j]), None)[0] == pytest.approx(1.0)
    with pytest.raises(le.LoopError):
        le.rail_response(np.array([1.0 + 0j]), -1.0)


# ------------------------------------------------------------------------------
# closed loop against a cycle-by-cycle simulation of the registers
# ------------------------------------------------------------------------------
def simulate(k_dco, norm, k_pq, gear, delay, ratio, rail_pole=None, cycles=1 << 15):
    """Output phase lag for a 1 fs reference impulse, from the registers' equations."""
    k_p, k_i = le.filter_gains(norm)
    t_dco = T_REF / ratio
    t_pq = 2 ** gear / 64 * t_dco
    if rail_pole is None:
        a = c = 0.0
    else:
        tau = 1 / (2 * math.pi * rail_pole)
        a = math.exp(-T_REF / tau)
        c = tau * (1 - a) / T_REF
    advance = np.zeros(cycles + 1)
    shift = np.zeros(cycles + 1)
    decision = np.zeros(cycles)
    fine = np.zeros(cycles)
    error = integral = rail = 0.0
    for n in range(cycles):
        reference = 1e-15 if n == 0 else 0.0
        if n >= 2:
            shift[n] = shift[n - 1] + t_pq * decision[n - 2]
        elif n >= 1:
            shift[n] = shift[n - 1]
        # a divider edge ahead of the reference gives a decision that lengthens the division
        difference = -advance[n] + shift[n] - reference
        decision[n] = -k_pq * difference
        error += 2 ** gear * decision[n]
        integral -= k_i * error
        fine[n] = integral - k_p * error
        applied = fine[n - delay] if n >= delay else 0.0
        mean = applied + (rail - applied) * c
        rail = a * rail + (1 - a) * applied
        advance[n + 1] = advance[n] + k_dco * mean * T_REF / (ratio / T_REF)
    return -2 * math.pi * (ratio / T_REF) * advance[:cycles] / 1e-15


@pytest.mark.parametrize("delay,gear,rail_pole", [(2, 0, None), (3, 1, None), (2, 0, 30e6)])
def test_closed_loop_matches_the_register_simulation(delay, gear, rail_pole):
    k_dco, norm, k_pq, ratio = 0.45e6, 230, 35 / T, 16
    phase = simulate(k_dco, norm, k_pq / 2 ** gear, gear, delay, ratio, rail_pole)
    spectrum = np.fft.rfft(phase)
    bins = np.fft.rfftfreq(phase.size, T_REF)
    picks = [3, 40, 400, 3000]
    result = le.response(k_dco, norm, k_pq / 2 ** gear, gear, delay, rail_pole, ratio,
                         frequencies=bins[picks])
    for pick, expected in zip(picks, result["transfers"]["quantizer_time"]):
        assert spectrum[pick] == pytest.approx(expected, rel=1e-4)


def test_register_simulation_sees_a_swapped_sign():
    phase = simulate(0.45e6, 230, 35 / T, 0, 2, 16)
    spectrum = np.fft.rfft(phase)
    bins = np.fft.rfftfreq(phase.size, T_REF)
    result = le.response(0.45e6, 230, 35 / T, 0, 2, None, 16, frequencies=bins[[40]])
    assert spectrum[40] != pytest.approx(-result["transfers"]["quantizer_time"][0], rel=0.1)
    half = le.response(0.45e6, 115, 35 / T, 0, 2, None, 16, frequencies=bins[[400]])
    assert spectrum[400] != pytest.approx(half["transfers"]["quantizer_time"][0], rel=0.02)


def test_closed_loop_figures_of_the_nominal_loop():
    result = le.response(0.4e6, 256, 45 / T, 0, 2, 15e9, 16)
    assert 2.9e6 < result["bandwidth_hz"] < 3.1e6
    assert 0.0 < result["peaking_db"] < 1.4
    assert 70 < result["phase_margin_deg"] < 85
    assert result["stf_pole_hz"] == pytest.approx(45 / 64 / T_REF / (2 * math.pi))
    low = result["closed_loop"][0]
    assert abs(low) == pytest.approx(1.0, abs=1e-3)
    transfers = result["transfers"]
    assert np.allclose(transfers["oscillator"], 1 - result["closed_loop"])
    assert np.allclose(transfers["reference"], 16 * result["closed_loop"])


def test_more_delay_gives_less_margin_and_a_wider_loop():
    two = le.response(0.4e6, 256, 30 / T, 0, 2, 30e6, 16)
    three = le.response(0.4e6, 256, 30 / T, 0, 3, 30e6, 16)
    assert three["phase_margin_deg"] < two["phase_margin_deg"]
    assert three["peaking_db"] > two["peaking_db"]
    assert three["bandwidth_hz"] > two["bandwidth_hz"]


# ------------------------------------------------------------------------------
# design gains and the logic's delay
# ------------------------------------------------------------------------------
def logic_latency(folder):
    """CK_DIV edges from D at the logic's input to its fine code, as tb_track measures them."""
    binary = folder / "tb_track.vvp"
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-s", "tb_track", "-o", str(binary),
                    str(ROOT / "tests" / "rtl" / "tb_track.sv"), str(ROOT / "tests" / "rtl" / "track_unit.sv")]
                   + sources, check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    found = re.findall(r"^dac_latency_cycles = (-?\d+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return int(found[0])


def test_equations_delay_is_the_logic_latency(tmp_path):
    assert le.DELAY_CYCLES in (2, 3)
    assert logic_latency(tmp_path) == le.DELAY_CYCLES


def test_design_gains_centre_the_trimmed_loop_at_3_mhz():
    # K_PQ 45/T, as the model measures it, with the rail pole at its lowest measured (15 GHz)
    for ratio in (11.2, 16.0, 19.2):
        for k_dco in (0.2e6, 0.47e6, 1.3e6):
            result = le.response(k_dco, le.nominal_norm(k_dco), 45 * ratio / T_REF, 0, le.DELAY_CYCLES, 15e9,
                                 ratio)
            assert result["bandwidth_hz"] == pytest.approx(3.0e6, rel=0.02)


def design_figures(delay):
    """Least and largest bandwidth and largest peaking over K_PQ 30/T to 50/T, K_DCO and the rail pole."""
    bandwidths, peaks = [], []
    for ratio in (11.2, 16.0, 19.2):
        for k_pq in np.arange(30, 51, 5) * ratio / T_REF:
            for k_dco in (0.2e6, 0.47e6, 1.3e6):
                for rail_pole in (None, 15e9):
                    result = le.response(k_dco, le.nominal_norm(k_dco), k_pq, 0, delay, rail_pole, ratio)
                    bandwidths.append(result["bandwidth_hz"])
                    peaks.append(result["peaking_db"])
    return min(bandwidths), max(bandwidths), max(peaks)


@pytest.mark.parametrize("delay", [2, 3])
def test_design_gains_hold_at_two_and_three_cycles_of_delay(delay):
    low, high, peaking = design_figures(delay)
    assert low > 2.1e6
    assert high < 3.9e6
    assert peaking < 1.4


def test_five_cycles_of_delay_leave_the_specification():
    _, high, _ = design_figures(5)
    assert high > 3.9e6


def test_norm_scales_the_gain_for_kdco():
    # NORM follows K_DCO, so half K_DCO at twice NORM gives the same loop
    one = le.response(0.4e6, 256, 30 / T, 0, 2, 30e6, 16)
    two = le.response(0.2e6, 512, 30 / T, 0, 2, 30e6, 16)
    assert two["bandwidth_hz"] == pytest.approx(one["bandwidth_hz"], rel=1e-9)
    assert le.nominal_norm(0.4e6) == 256
    assert le.nominal_norm(0.8e6) == 128
    with pytest.raises(le.LoopError):
        le.nominal_norm(-1.0)


def test_unstable_fdc_and_bad_input_fail():
    with pytest.raises(le.LoopError):
        le.response(0.4e6, 256, 70 / T, 0, 2, 30e6, 16)
    with pytest.raises(le.LoopError):
        le.response(-0.4e6, 256, 30 / T, 0, 2, 30e6, 16)
    with pytest.raises(le.LoopError):
        le.response(0.4e6, 256, 30 / T, 0, 2.5, 30e6, 16)
    with pytest.raises(le.LoopError):
        le.response(0.4e6, 256, 30 / T, 0, 2, 30e6, 16, frequencies=[1e6, 200e6])


# ------------------------------------------------------------------------------
# measurements of a response
# ------------------------------------------------------------------------------
def test_minus_3db_of_a_first_order_response():
    frequencies = np.geomspace(1e3, 1e8, 3000)
    magnitude = 1 / np.sqrt(1 + (frequencies / 2.5e6) ** 2)
    assert le.minus_3db(frequencies, magnitude) == pytest.approx(2.5e6, rel=1e-3)
    with pytest.raises(le.LoopError):
        le.minus_3db(frequencies, np.ones_like(frequencies))


def test_minus_3db_takes_the_first_fall_not_a_later_resonance():
    frequencies = np.geomspace(1e3, 1e8, 3000)
    magnitude = 1 / np.sqrt(1 + (frequencies / 2e6) ** 2)
    magnitude += 0.9 * np.exp(-np.log(frequencies / 4e7) ** 2 / 0.01)
    assert le.minus_3db(frequencies, magnitude) == pytest.approx(2e6, rel=1e-3)


def test_phase_margin_of_an_integrator_with_delay():
    # K/s e^{-s tau}: crossing at K, margin 90 degrees less K tau in degrees
    frequencies = np.geomspace(1e4, 1e8, 4000)
    s = 2j * math.pi * frequencies
    k, tau = 2 * math.pi * 3e6, 20e-9
    margin, crossing = le.phase_margin(frequencies, k / s * np.exp(-s * tau))
    assert crossing == pytest.approx(3e6, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(k * tau), abs=0.1)
    with pytest.raises(le.LoopError):
        le.phase_margin(frequencies, 0.5 * np.ones_like(s))
