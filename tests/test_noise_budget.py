# ------------------------------------------------------------------------------
# test_noise_budget.py: oscillator noise terms, integrals and the budget
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop_equations as le  # noqa: E402
import noise_budget as nb    # noqa: E402

FREQUENCIES = np.geomspace(1e3, 1e9, 25)
STATES = 12
SHARES = np.arange(STATES) / STATES


def flat(value):
    return np.full((STATES, FREQUENCIES.size), value)


def one_device(node_gain, flicker, white, rail_gain=0.0):
    terms = nb.empty_terms(FREQUENCIES)
    nb.add_node_source(terms, node_gain, rail_gain, flicker, white)
    return terms


# ------------------------------------------------------------------------------
# integrals of known spectra
# ------------------------------------------------------------------------------
def test_flat_spectrum_integrates_to_its_area():
    # -100 dBc/Hz over 10 kHz..100 MHz: phi^2 = 2e-10 (1e8 - 1e4), 0.1414 rad, 5.627 ps at 4 GHz
    frequencies = np.linspace(1e4, 1e8, 1001)
    jitter = nb.integrate_jitter(frequencies, np.full(frequencies.size, -100.0), 4e9)
    assert jitter == pytest.approx(math.sqrt(2e-10 * (1e8 - 1e4)) / (2 * math.pi * 4e9), rel=1e-9)
    assert jitter == pytest.approx(5.627e-12, rel=1e-3)


def test_one_over_f_squared_spectrum():
    # L = L0 (f0/f)^2 integrates to 2 L0 f0^2 (1/f1 - 1/f2)
    frequencies = np.geomspace(1e4, 1e8, 20001)
    spectrum = -90 + 20 * np.log10(1e6 / frequencies)
    expected = math.sqrt(2 * 1e-9 * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 4e9)
    assert nb.integrate_jitter(frequencies, spectrum, 4e9) == pytest.approx(expected, rel=1e-4)


def test_integral_refuses_garbled_spectra():
    with pytest.raises(nb.BudgetError):
        nb.integrate_jitter([1e4, 1e5], [-100.0], 4e9)
    with pytest.raises(nb.BudgetError):
        nb.integrate_jitter([1e5, 1e4], [-100.0, -100.0], 4e9)
    with pytest.raises(nb.BudgetError):
        nb.integrate_jitter([1e4, 1e5], [-100.0, float("nan")], 4e9)


# ------------------------------------------------------------------------------
# oscillator noise from sensitivity and device noise
# ------------------------------------------------------------------------------
def test_constant_sensitivity_and_white_noise():
    # dphi/dt = g i: S_phi = g^2 S_i / (2 pi f)^2
    g, noise = 3e12, 4e-24
    terms = one_device(np.full(STATES, g), flat(0.0), flat(noise))
    value = nb.free_running(terms, FREQUENCIES, 1e6, None)
    assert value == pytest.approx(g ** 2 * noise / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_sine_sensitivity_takes_half_the_white_noise_and_no_flicker():
    # mean of g^2 is g0^2/2; a zero-mean ISF leaves flicker out
    g0, noise = 3e12, 4e-24
    sine = g0 * np.sin(2 * math.pi * SHARES)
    white = nb.free_running(one_device(sine, flat(0.0), flat(noise)), FREQUENCIES, 1e6, None)
    assert white == pytest.approx(g0 ** 2 / 2 * noise / (2 * math.pi * 1e6) ** 2, rel=1e-9)
    flicker = np.tile(1e-18 / FREQUENCIES, (STATES, 1))
    slow = nb.free_running(one_device(sine, flicker, flat(0.0)), FREQUENCIES, 1e4, None)
    assert slow == pytest.approx(0.0, abs=1e-30)


def test_flicker_through_the_mean_sensitivity():
    g0 = 2e12
    flicker = np.tile(1e-18 / FREQUENCIES, (STATES, 1))
    gain = g0 * (1 + np.sin(2 * math.pi * SHARES))
    value = nb.free_running(one_device(gain, flicker, flat(0.0)), FREQUENCIES, 1e5, None)
    assert value == pytest.approx(g0 ** 2 * 1e-18 / 1e5 / (2 * math.pi * 1e5) ** 2, rel=1e-6)


def test_noise_only_while_a_device_conducts():
    # a device that is on half the cycle, where g = g_on: (g_on / 2)^2 at dc and g_on^2 / 4 from harmonics
    g_on, noise = 1e12, 1e-23
    on = SHARES < 0.5
    white = np.where(on[:, None], noise, 0.0) * np.ones(FREQUENCIES.size)
    gain = np.where(on, g_on, -g_on)
    value = nb.free_running(one_device(gain, flat(0.0), white), FREQUENCIES, 1e6, None)
    assert value == pytest.approx(g_on ** 2 * noise / 2 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_device_between_equally_sensitive_nodes_adds_nothing():
    g = 5e12
    alone = g ** 2 * 1e-23 / (2 * math.pi * 1e6) ** 2
    terms = one_device(np.full(STATES, g), flat(0.0), flat(1e-23), rail_gain=g)
    assert nb.free_running(terms, FREQUENCIES, 1e6, None) == pytest.approx(0.0, abs=1e-9 * alone)
    swapped = one_device(np.full(STATES, g), flat(0.0), flat(1e-23), rail_gain=-g)
    assert nb.free_running(swapped, FREQUENCIES, 1e6, None) == pytest.approx(4 * alone, rel=1e-9)


def test_rail_source_passes_the_rail_pole():
    g, noise, pole = 4e12, 2e-22, 30e6
    terms = nb.empty_terms(FREQUENCIES)
    nb.add_rail_source(terms, g, flat(noise))
    at_pole = nb.free_running(terms, FREQUENCIES, pole, pole)
    assert at_pole == pytest.approx(g ** 2 * noise / 2 / (2 * math.pi * pole) ** 2, rel=1e-6)
    below = nb.free_running(terms, FREQUENCIES, 1e5, pole)
    assert below == pytest.approx(g ** 2 * noise / (2 * math.pi * 1e5) ** 2, rel=1e-4)


def test_terms_refuse_garbled_input():
    with pytest.raises(nb.BudgetError):
        one_device(np.ones(STATES), flat(0.0)[:, :3], flat(0.0))
    with pytest.raises(nb.BudgetError):
        one_device(np.ones(STATES - 1), flat(0.0), flat(0.0))
    with pytest.raises(nb.BudgetError):
        one_device(np.ones(STATES), flat(-1.0), flat(0.0))
    terms = nb.empty_terms(FREQUENCIES)
    with pytest.raises(nb.BudgetError):
        nb.free_running(terms, FREQUENCIES, 5e9, None)
    del terms["ac"]
    with pytest.raises(nb.BudgetError):
        nb.free_running(terms, FREQUENCIES, 1e6, None)


# ------------------------------------------------------------------------------
# loop-side sources
# ------------------------------------------------------------------------------
def test_quantization_variance():
    assert nb.quantization_variance(30 / 250e-12) == pytest.approx(1 - 2 / math.pi)
    # triangle of half-width d: K = 2/d, sigma^2 = d^2/6, so 1 - 2/3
    assert nb.quantization_variance(2 / 4e-12, math.sqrt(16e-24 / 6)) == pytest.approx(1 / 3)
    with pytest.raises(nb.BudgetError):
        nb.quantization_variance(2 / 4e-12, 4e-12)


def test_inl_variance_takes_the_worst_window_in_either_order():
    assert nb.inl_variance(np.zeros(64)) == 0.0
    spike = np.zeros(64)
    spike[10] = 1.0
    assert nb.inl_variance(spike) == pytest.approx(0.1875)
    wrapped = np.zeros(64)
    wrapped[63] = 1.0
    assert nb.inl_variance(wrapped) == pytest.approx(0.1875)
    first, second = np.zeros(64), np.zeros(64)
    first[5], first[40] = 0.5, 1.0
    second[5], second[40] = 1.0, 0.5
    assert nb.inl_variance(first) == pytest.approx(0.1875)
    assert nb.inl_variance(second) == pytest.approx(0.1875)
    alternating = 0.5 * (-1.0) ** np.arange(64)
    assert nb.inl_variance(alternating) == pytest.approx(0.25)
    with pytest.raises(nb.BudgetError):
        nb.inl_variance(np.zeros(63))
    with pytest.raises(nb.BudgetError):
        nb.inl_variance(np.full(64, np.nan))


# ------------------------------------------------------------------------------
# the budget
# ------------------------------------------------------------------------------
T = 1 / 4e9


def sources_with(ring_rate=0.0):
    groups = {group: nb.empty_terms(FREQUENCIES) for group in nb.OSCILLATOR_GROUPS}
    groups["ring"]["ac"] += ring_rate
    return {"frequencies": FREQUENCIES.tolist(),
            "groups": {name: {key: value.tolist() for key, value in terms.items()}
                       for name, terms in groups.items()}}


def nominal():
    return le.response(0.4e6, 256, 30 / T, 0, 2, 30e6, 16)


def output(sigma=0.0, density=0.0, frequencies=FREQUENCIES):
    return {"edge_jitter_s": sigma, "frequencies": list(frequencies),
            "coupled_s2_per_hz": list(np.broadcast_to(density, np.shape(frequencies)))}


QUIET = output()


def test_ring_white_frequency_noise_through_the_high_pass():
    rate = 1e5
    result = nb.jitter(sources_with(rate), nominal(), 30 / T, np.zeros(64), 0.0, QUIET)
    offsets = np.geomspace(nb.LOW, nb.HIGH, nb.POINTS)
    leave = np.abs(le.response(0.4e6, 256, 30 / T, 0, 2, 30e6, 16, frequencies=offsets)
                   ["transfers"]["oscillator"]) ** 2
    power = np.trapezoid(leave * rate / (2 * math.pi * offsets) ** 2, offsets)
    assert result["by_source"]["ring"] == pytest.approx(math.sqrt(power) / (2 * math.pi * 4e9) * 1e12,
                                                        rel=1e-9)
    assert result["total_ps"] >= result["by_source"]["ring"]


def test_reference_floor_in_band_is_raised_by_the_ratio():
    result = nb.jitter(sources_with(), nominal(), 30 / T, np.zeros(64), 0.0, QUIET)
    spectrum = result["spectrum"]
    inside = spectrum["by_source"]["reference"][0]
    assert inside == pytest.approx(-150 + 20 * math.log10(16), abs=0.05)


def test_quantization_in_band_level():
    # S_phi = w0^2 2 var / (K_PQ^2 fref) = (2 pi)^2 2 (1 - 2/pi) / (30^2 fref) inside the band
    result = nb.jitter(sources_with(), nominal(), 30 / T, np.zeros(64), 0.0, QUIET)
    level = result["spectrum"]["by_source"]["fdc_quantization"][0]
    expected = 10 * math.log10((2 * math.pi) ** 2 * 2 * (1 - 2 / math.pi) / (900 * 250e6) / 2)
    assert level == pytest.approx(expected, abs=0.05)
    doubled = nb.jitter(sources_with(), le.response(0.4e6, 256, 60 / T, 0, 2, 30e6, 16),
                        60 / T, np.zeros(64), 0.0, QUIET)
    assert doubled["by_source"]["fdc_quantization"] == pytest.approx(
        result["by_source"]["fdc_quantization"] / 2, rel=0.15)


def test_edge_jitter_and_inl_scale_as_expected():
    base = nb.jitter(sources_with(), nominal(), 30 / T, np.zeros(64), 100e-15, QUIET)
    double = nb.jitter(sources_with(), nominal(), 30 / T, np.zeros(64), 200e-15, QUIET)
    assert double["by_source"]["edge_thermal"] == pytest.approx(2 * base["by_source"]["edge_thermal"])
    spike = np.zeros(64)
    spike[20] = 1.0
    inl = nb.jitter(sources_with(), nominal(), 30 / T, spike, 0.0, QUIET)
    bigger = nb.jitter(sources_with(), nominal(), 30 / T, 2 * spike, 0.0, QUIET)
    assert bigger["by_source"]["interpolator_inl"] == pytest.approx(2 * inl["by_source"]["interpolator_inl"])


def test_budget_refuses_missing_or_garbled_input():
    good = sources_with()
    with pytest.raises(nb.BudgetError):
        nb.jitter(good, nominal(), 30 / T, np.zeros(64), None, QUIET)
    with pytest.raises(nb.BudgetError):
        nb.jitter(good, nominal(), 45 / T, np.zeros(64), 0.0, QUIET)
    with pytest.raises(nb.BudgetError):
        nb.jitter(good, nominal(), 30 / T, np.zeros(60), 0.0, QUIET)
    missing = sources_with()
    del missing["groups"]["dac"]
    with pytest.raises(nb.BudgetError):
        nb.jitter(missing, nominal(), 30 / T, np.zeros(64), 0.0, QUIET)
    loop = dict(nominal())
    del loop["rail_pole"]
    with pytest.raises(nb.BudgetError):
        nb.jitter(good, loop, 30 / T, np.zeros(64), 0.0, QUIET)
    short = sources_with()
    short["frequencies"] = short["frequencies"][5:]
    with pytest.raises(nb.BudgetError):
        nb.jitter(short, nominal(), 30 / T, np.zeros(64), 0.0, QUIET)


def test_edge_term_follows_the_edge_jitter():
    sources = sources_with(1e5)
    full = nb.jitter(sources, nominal(), 30 / T, np.zeros(64), 1e-12, QUIET)
    half = nb.jitter(sources, nominal(), 30 / T, np.zeros(64), 0.5e-12, QUIET)
    assert 0 < full["by_source"]["edge_thermal"] < full["total_ps"]
    assert half["by_source"]["edge_thermal"] == pytest.approx(full["by_source"]["edge_thermal"] / 2, rel=1e-3)


# ------------------------------------------------------------------------------
# output buffer
# ------------------------------------------------------------------------------
def test_output_white_jitter_keeps_its_share_of_the_band():
    # 100 fs on every edge at 4 GHz: 2 sigma^2 / 4 GHz over 10 kHz..100 MHz, 22.36 fs
    result = nb.jitter(sources_with(), nominal(), 30 / T, np.zeros(64), 0.0, output(100e-15))
    expected = math.sqrt(2 * 1e-26 / 4e9 * (nb.HIGH - nb.LOW))
    assert result["by_source"]["output_buffer"] == pytest.approx(expected * 1e12, rel=1e-9)
    assert result["by_source"]["output_buffer"] == pytest.approx(0.02236, rel=1e-3)
    doubled = nb.jitter(sources_with(), nominal(), 30 / T, np.zeros(64), 0.0, output(200e-15))
    assert doubled["by_source"]["output_buffer"] == pytest.approx(2 * result["by_source"]["output_buffer"])


def test_output_noise_is_flat_and_outside_the_loop():
    # white phase noise at the output: (2 pi f0)^2 2 sigma^2 / f0 / 2 at every offset, whatever the gain
    spectra = []
    for k_dco in (0.2e6, 0.4e6, 0.8e6):
        loop = le.response(k_dco, 256, 30 / T, 0, 2, 30e6, 16)
        result = nb.jitter(sources_with(), loop, 30 / T, np.zeros(64), 0.0, output(100e-15))
        spectra.append(result["spectrum"]["by_source"]["output_buffer"])
    level = 10 * math.log10((2 * math.pi * 4e9) ** 2 * 2 * 1e-26 / 4e9 / 2)
    for spectrum in spectra:
        assert np.allclose(spectrum, level, atol=1e-9)


def test_output_coupled_density_and_white_add_in_power():
    # a 1/f^2 density A (1 MHz / f)^2 integrates to A 1e12 (1/f1 - 1/f2)
    frequencies = np.geomspace(1e3, 1e9, 61)
    shaped = 1e-36 * (1e6 / frequencies) ** 2
    offsets = np.geomspace(nb.LOW, nb.HIGH, 20001)
    density = nb.output_density(output(0.0, shaped, frequencies), offsets, 4e9)
    assert nb.integrate(density, offsets) == pytest.approx(1e-36 * 1e12 * (1 / nb.LOW - 1 / nb.HIGH), rel=1e-3)
    white = nb.output_density(output(100e-15), offsets, 4e9)
    both = nb.output_density(output(100e-15, shaped, frequencies), offsets, 4e9)
    assert np.allclose(both, white + density, rtol=1e-12)
    # a larger carrier spreads the same edge jitter thinner
    assert nb.output_density(output(100e-15), 1e6, 8e9)[0] == pytest.approx(white[0] / 2, rel=1e-12)


def test_output_term_in_the_total():
    sources = sources_with(1e5)
    without = nb.jitter(sources, nominal(), 30 / T, np.zeros(64), 1e-13, QUIET)
    found = nb.jitter(sources, nominal(), 30 / T, np.zeros(64), 1e-13, output(300e-15, 1e-36))
    assert found["total_ps"] ** 2 == pytest.approx(without["total_ps"] ** 2 + found["by_source"]["output_buffer"] ** 2,
                                                   rel=1e-9)
    assert found["by_source"]["edge_thermal"] == pytest.approx(without["by_source"]["edge_thermal"], rel=1e-12)


def test_output_refuses_missing_or_garbled_figures():
    offsets = np.geomspace(nb.LOW, nb.HIGH, 11)
    with pytest.raises(nb.BudgetError):
        nb.jitter(sources_with(), nominal(), 30 / T, np.zeros(64), 0.0, None)
    bad = [dict(output(), edge_jitter_s=-1e-15), dict(output(), edge_jitter_s=float("nan")),
           dict(output(), edge_jitter_s=None), output(0.0, -1e-36), output(0.0, float("nan")),
           output(0.0, 1e-36, FREQUENCIES[::-1]), output(0.0, 1e-36, np.geomspace(1e5, 1e9, 25)),
           output(0.0, 1e-36, np.geomspace(1e3, 1e7, 25)),
           dict(output(), coupled_s2_per_hz=[1e-36] * 3)]
    for figures in bad:
        with pytest.raises(nb.BudgetError):
            nb.output_density(figures, offsets, 4e9)
    for key in ("edge_jitter_s", "frequencies", "coupled_s2_per_hz"):
        figures = output()
        del figures[key]
        with pytest.raises(nb.BudgetError):
            nb.output_density(figures, offsets, 4e9)
    with pytest.raises(nb.BudgetError):
        nb.output_density(output(), offsets, 0.0)


# supply noise
# ------------------------------------------------------------------------------
def test_supply_jitter_of_a_known_case():
    # 10 MHz/mV and 10 nV/sqrt(Hz) from 3 to 100 MHz at 4 GHz:
    # 100 Hz/sqrt(Hz) sqrt(1/3e6 - 1/1e8) / (2 pi 4e9) = 2.262 ps
    assert nb.supply_jitter(1e10, 10e-9) == pytest.approx(2.2624e-12, rel=1e-4)
    assert nb.supply_jitter(-1e10, 10e-9) == pytest.approx(2.2624e-12, rel=1e-4)
    assert nb.supply_jitter(2e10, 10e-9) == pytest.approx(2 * 2.2624e-12, rel=1e-4)
    assert nb.supply_jitter(1e10, 10e-9, carrier=2e9) == pytest.approx(2 * 2.2624e-12, rel=1e-4)


def test_supply_jitter_matches_the_integral_of_its_phase_noise():
    pushing, density = 7e9, 30e-9
    frequencies = np.geomspace(nb.SUPPLY_LOW, nb.HIGH, 20001)
    ssb = 10 * np.log10((pushing * density / frequencies) ** 2 / 2)
    expected = nb.integrate_jitter(frequencies, ssb, nb.CARRIER)
    assert nb.supply_jitter(pushing, density) == pytest.approx(expected, rel=1e-4)


def test_supply_noise_through_the_loop_matches_the_ring_term():
    # K S of white frequency noise is a phase rate of (2 pi K S)^2 (rad/s)^2/Hz
    pushing, density = 7e9, 30e-9
    budget = nb.jitter(sources_with((2 * math.pi * pushing * density) ** 2), nominal(), 30 / T, np.zeros(64), 0.0, QUIET)
    assert nb.supply_jitter_in_loop(pushing, density, nominal()) * 1e12 == pytest.approx(
        budget["by_source"]["ring"], rel=1e-3)
    assert nb.supply_jitter_in_loop(-pushing, 2 * density, nominal()) == pytest.approx(
        2 * nb.supply_jitter_in_loop(pushing, density, nominal()), rel=1e-9)


def test_loop_passes_more_supply_noise_than_a_sharp_cut_at_its_bandwidth():
    loop = le.response(0.463e6, 221, 45.8 / T, 0, 2, 25.7e9, 16)
    assert loop["bandwidth_hz"] == pytest.approx(3.0e6, rel=0.01)
    ratio = nb.supply_jitter_in_loop(7e9, 30e-9, loop) / nb.supply_jitter(7e9, 30e-9)
    assert ratio == pytest.approx(1.52, abs=0.02)
    left = 4e-12
    assert nb.supply_noise_allowed(7e9, left, loop) == pytest.approx(nb.supply_noise_allowed(7e9, left) / ratio)
    loop = dict(loop)
    del loop["k_pq"]
    with pytest.raises(nb.BudgetError):
        nb.supply_jitter_in_loop(7e9, 30e-9, loop)


def test_supply_noise_allowed_takes_up_what_is_left():
    left = nb.jitter_left(2.22e-12, 5e-12)
    assert left == pytest.approx(4.480e-12, rel=1e-3)
    allowed = nb.supply_noise_allowed(7e9, left)
    assert nb.supply_jitter(7e9, allowed) == pytest.approx(left, rel=1e-9)
    assert nb.supply_noise_allowed(-14e9, left) == pytest.approx(allowed / 2, rel=1e-9)
    assert nb.jitter_left(0.0, 5e-12) == pytest.approx(5e-12)


def test_supply_noise_refuses_garbled_input():
    with pytest.raises(nb.BudgetError):
        nb.jitter_left(5e-12, 5e-12)
    with pytest.raises(nb.BudgetError):
        nb.jitter_left(float("nan"), 5e-12)
    with pytest.raises(nb.BudgetError):
        nb.supply_noise_allowed(0.0, 4e-12)
    with pytest.raises(nb.BudgetError):
        nb.supply_noise_allowed(float("nan"), 4e-12)
    with pytest.raises(nb.BudgetError):
        nb.supply_noise_allowed(7e9, 0.0)
    with pytest.raises(nb.BudgetError):
        nb.supply_jitter(7e9, 10e-9, low=1e8, high=3e6)
    with pytest.raises(nb.BudgetError):
        nb.supply_jitter(7e9, -10e-9)


def test_supply_command_prints_what_the_jitter_row_leaves(capsys):
    assert nb.main(["supply", "7.0", "2.22"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["jitter_left_ps"]) == pytest.approx(4.480, abs=1e-3)
    sharp = nb.supply_noise_allowed(7e9, nb.jitter_left(2.22e-12, 5e-12)) * 1e9
    assert float(printed["supply_noise_sharp_cut_nv_per_rthz"]) == pytest.approx(sharp, rel=1e-3)
    assert float(printed["supply_noise_nv_per_rthz"]) == pytest.approx(sharp / 1.522, rel=2e-3)
    assert nb.DESIGN_LOOP["ratio"] * nb.DESIGN_LOOP["fref"] == nb.CARRIER


def test_supply_command_fails_on_garbled_input(capsys):
    assert nb.main(["supply", "0", "2.22"]) == 1
    assert nb.main(["supply", "7.0", "5.5"]) == 1
    assert nb.main([]) == 2
    with pytest.raises(SystemExit):
        nb.main(["supply", "seven", "2.22"])
    with pytest.raises(SystemExit):
        nb.main(["supply", "7.0"])
