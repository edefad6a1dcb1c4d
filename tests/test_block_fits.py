# ------------------------------------------------------------------------------
# test_block_fits.py: known answers for the block fit measurements
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import block_fits  # noqa: E402
from measure import MeasurementError  # noqa: E402

PERIOD = 250e-12


def clock_edges(count, start=100e-12, period=PERIOD):
    return start + period * np.arange(count)


def divider_edges(moduli, high, delay=30e-12, first=4):
    """Rising and falling output edges of a divider with the given high periods per cycle."""
    clock = clock_edges(sum(moduli) + first + 4)
    rising, falling = [], []
    index = first
    for modulus, periods in zip(moduli, high):
        rising.append(clock[index] + delay)
        falling.append(clock[index + periods] + delay)
        index += modulus
    rising.append(clock[index] + delay)
    return clock, np.array(rising), np.array(falling)


# ------------------------------------------------------------------------------
# divider
# ------------------------------------------------------------------------------
def test_launch_delays_of_a_known_edge():
    clock = clock_edges(20)
    edges = clock[[3, 9, 15]] + 32e-12
    assert block_fits.launch_delays(clock, edges, PERIOD) == pytest.approx([32e-12] * 3, abs=1e-15)


def test_launch_delays_refuse_an_edge_before_its_clock():
    clock = clock_edges(20)
    with pytest.raises(MeasurementError):
        block_fits.launch_delays(clock, clock[[3, 9]] - 32e-12, PERIOD)
    with pytest.raises(MeasurementError):
        block_fits.launch_delays(clock, [50e-12], PERIOD)
    with pytest.raises(MeasurementError):
        block_fits.launch_delays(clock, [], PERIOD)


def test_division_shares_of_known_high_times():
    moduli = (10, 21, 16)
    clock, rising, falling = divider_edges(moduli, (6, 11, 8))
    shares = block_fits.division_shares(clock, rising, falling, moduli)
    assert shares == pytest.approx([60.0, 100 * 11 / 21, 50.0], abs=1e-6)


def test_division_shares_swapped_edges_are_refused():
    moduli = (10, 12)
    clock, rising, falling = divider_edges(moduli, (3, 4))
    with pytest.raises(MeasurementError):
        block_fits.division_shares(clock, falling, rising, moduli)


def test_division_shares_check_the_count():
    clock, rising, falling = divider_edges((10, 12), (5, 6))
    with pytest.raises(MeasurementError):
        block_fits.division_shares(clock, rising, falling, (10, 11))
    with pytest.raises(MeasurementError):
        block_fits.division_shares(clock, rising, falling[:1], (10, 12))
    with pytest.raises(MeasurementError):
        block_fits.division_shares(clock, rising[:2], falling, (10, 12))


def test_share_range_in_both_orders():
    for moduli, high in (((10, 20), (7, 6)), ((20, 10), (6, 7))):
        clock, rising, falling = divider_edges(moduli, high)
        low, top = block_fits.share_range(block_fits.division_shares(clock, rising, falling, moduli))
        assert low == pytest.approx(30.0) and top == pytest.approx(70.0)


def test_share_range_of_nothing_fails():
    with pytest.raises(MeasurementError):
        block_fits.share_range([])


# ------------------------------------------------------------------------------
# retimer
# ------------------------------------------------------------------------------
def retimer_edges(errors, starts=(1e-9, 3.5e-9)):
    edges = []
    for index in range(6):
        place = 1.5 * PERIOD if index == 5 else index * PERIOD / 4
        edges.append(np.array(starts) + place + errors[index])
    return edges


def test_spacing_error_finds_the_displaced_output():
    errors = (0.0, 0.0, 0.0, -0.4e-12, 0.0, 3e-12)
    offsets = block_fits.retimed_offsets(retimer_edges(errors), PERIOD)
    assert offsets[3] == pytest.approx(3 * PERIOD / 4 - 0.4e-12, abs=1e-16)
    assert block_fits.spacing_error(offsets, PERIOD) == pytest.approx(0.4e-12, abs=1e-16)


def test_spacing_error_in_both_orders():
    first = block_fits.retimed_offsets(retimer_edges((0.0, 0.3e-12, 0.0, -0.1e-12, 0.0, 0.0)), PERIOD)
    second = block_fits.retimed_offsets(retimer_edges((0.0, -0.1e-12, 0.0, 0.3e-12, 0.0, 0.0)), PERIOD)
    assert block_fits.spacing_error(first, PERIOD) == pytest.approx(0.3e-12, abs=1e-16)
    assert block_fits.spacing_error(second, PERIOD) == pytest.approx(0.3e-12, abs=1e-16)


def test_spacing_is_taken_from_x0():
    shifted = retimer_edges((1e-12, 1e-12, 1e-12, 1e-12, 1e-12, 1e-12))
    offsets = block_fits.retimed_offsets(shifted, PERIOD)
    assert block_fits.spacing_error(offsets, PERIOD) == pytest.approx(0.0, abs=1e-16)


def test_retimer_with_a_missing_output_fails():
    edges = retimer_edges((0.0,) * 6)
    edges[4] = edges[4][:1]
    with pytest.raises(MeasurementError):
        block_fits.retimed_offsets(edges, PERIOD)
    with pytest.raises(MeasurementError):
        block_fits.retimed_offsets(edges[:5], PERIOD)


def test_first_periods_counts_from_the_first_clock_edge_after_the_release():
    clock = 50e-12 + PERIOD * np.arange(40)
    release = clock[2] + 20e-12
    for launched, count in ((7, 6), (10, 9)):
        x0 = np.array([clock[3 + launched] + 24e-12, clock[13 + launched] + 24e-12])
        assert block_fits.first_periods(clock, x0, release, 24e-12, PERIOD) == count


def test_first_periods_fails_off_the_clock_or_without_edges():
    clock = 50e-12 + PERIOD * np.arange(40)
    release = clock[2] + 20e-12
    x0 = np.array([clock[9] + 24e-12 + PERIOD / 2])
    with pytest.raises(MeasurementError):
        block_fits.first_periods(clock, x0, release, 24e-12, PERIOD)
    with pytest.raises(MeasurementError):
        block_fits.first_periods(clock, np.array([]), release, 24e-12, PERIOD)
    with pytest.raises(MeasurementError):
        block_fits.first_periods(clock[:3], np.array([clock[9]]), release, 0.0, PERIOD)


# ------------------------------------------------------------------------------
# interpolator
# ------------------------------------------------------------------------------
def interpolator_run(codes, inl, delay=180e-12, cycle=7 * PERIOD, shifts=None):
    """X0 edges and output edges whose code of cycle k forms the edge of cycle k+1."""
    x0 = 100e-12 + cycle * np.arange(len(codes) + 2)
    lsb = PERIOD / 64
    shifts = shifts or [0.0] * len(codes)
    out = [x0[0] + delay]
    for index, code in enumerate(codes):
        out.append(x0[index + 1] + delay + (code + inl[code] + shifts[index]) * lsb)
    return x0, np.array(out)


def test_interpolator_errors_of_a_known_bow():
    codes = [index ^ (index >> 1) for index in range(64)]
    inl = [0.3 * math.sin(math.pi * code / 32) for code in range(64)]
    x0, out = interpolator_run(codes, inl)
    delay, errors, spread = block_fits.interpolator_errors(x0, out, codes, PERIOD)
    assert delay == pytest.approx(180e-12, abs=1e-16)
    assert errors == pytest.approx(inl, abs=1e-6)
    assert spread == 0.0


def test_interpolator_errors_follow_the_code_into_the_next_cycle():
    codes = [index ^ (index >> 1) for index in range(64)]
    x0, out = interpolator_run(codes, [0.0] * 64)
    # the same edges read as if each code formed the edge of its own cycle
    _, errors, _ = block_fits.interpolator_errors(x0, out, codes[1:] + codes[:1], PERIOD)
    assert max(abs(value) for value in errors) > 1


def test_interpolator_code_given_twice():
    codes = list(range(64)) + [63, 0]
    x0, out = interpolator_run(codes, [0.0] * 64, shifts=[0.0] * 65 + [0.14])
    delay, _, spread = block_fits.interpolator_errors(x0, out, codes, PERIOD)
    assert delay == pytest.approx(180e-12 + 0.07 * PERIOD / 64, abs=1e-16)
    assert spread == pytest.approx(0.14)
    x0, out = interpolator_run(codes, [0.0] * 64, shifts=[0.0] * 65 + [-0.3])
    with pytest.raises(MeasurementError):
        block_fits.interpolator_errors(x0, out, codes, PERIOD)


def test_interpolator_codes_of_the_bench_give_every_code():
    codes = list(block_fits.INTERPOLATOR_CODES)
    assert sorted(set(codes)) == list(range(0, 64, 4)) + [63]
    inl = [0.02 * code if code % 4 == 0 else 0.02 * code + 0.05 for code in range(64)]
    inl[63] = -0.4
    x0, out = interpolator_run(codes, inl)
    delay, errors, _ = block_fits.interpolator_errors(x0[1:], out[1:], codes[1:], PERIOD)
    assert delay == pytest.approx(180e-12, abs=1e-16)
    assert errors[60] == pytest.approx(1.2, abs=1e-6) and errors[63] == pytest.approx(-0.4, abs=1e-6)
    assert errors[30] == pytest.approx(0.6, abs=1e-6)
    assert errors[62] == pytest.approx(1.2 - 1.6 * 2 / 3, abs=1e-6)
    assert max(abs(value) for value in errors) == pytest.approx(1.2, abs=1e-6)


def test_interpolator_with_a_gap_beyond_interpolation_fails():
    codes = [code for code in range(64) if code not in (20, 21, 22, 23)]
    x0, out = interpolator_run(codes, [0.0] * 64)
    with pytest.raises(MeasurementError, match="20, 21, 22, 23"):
        block_fits.interpolator_errors(x0, out, codes, PERIOD)


def test_interpolator_with_a_missing_code_or_edge_fails():
    codes = list(range(64))
    x0, out = interpolator_run(codes, [0.0] * 64)
    with pytest.raises(MeasurementError):
        block_fits.interpolator_errors(x0, out, codes[:63], PERIOD)
    with pytest.raises(MeasurementError):
        block_fits.interpolator_errors(x0, np.delete(out, 20), codes, PERIOD)
    with pytest.raises(MeasurementError):
        block_fits.interpolator_errors(x0[:40], out, codes, PERIOD)


# ------------------------------------------------------------------------------
# quantizer
# ------------------------------------------------------------------------------
def quantizer_decisions(offsets, after_one=0.6e-12, after_zero=-0.4e-12, last=1):
    """Decisions of a quantizer whose threshold follows its last decision."""
    decisions = []
    for offset in offsets:
        last = 1 if offset < (after_one if last == 1 else after_zero) else 0
        decisions.append(last)
    return decisions


def test_sweeps_find_both_thresholds():
    upward = [value * 1e-12 for value in range(-4, 5)]
    downward = upward[::-1]
    decisions = quantizer_decisions(upward + downward)
    centre, gap = block_fits.sweep_threshold(upward, decisions[:9], 1)
    assert centre == pytest.approx(0.5e-12) and gap == pytest.approx(1e-12)
    centre, _ = block_fits.sweep_threshold(downward, decisions[9:], 0)
    assert centre == pytest.approx(-0.5e-12)


def test_sweep_threshold_refuses_a_quantizer_that_alternates():
    upward = [value * 1e-12 for value in range(-4, 5)]
    decisions = quantizer_decisions(upward, after_one=-1.3e-12, after_zero=2.2e-12)
    with pytest.raises(MeasurementError):
        block_fits.sweep_threshold(upward, decisions, 1)


def test_quantizer_figures_in_both_orders():
    for times in ([20e-12, 31e-12, 22e-12, 27e-12], [20e-12, 27e-12, 22e-12, 31e-12]):
        figures = block_fits.quantizer_figures(0.6e-12, -0.4e-12, times, [0.0, 0.0], [25e-12, 27e-12])
        assert figures["quantizer_decision_time"] == pytest.approx(31e-12)
        assert figures["quantizer_offset"] == pytest.approx(-0.1e-12)
        assert figures["quantizer_hysteresis"] == pytest.approx(0.5e-12)
        assert figures["receiver_delay"] == pytest.approx(26e-12)


def test_quantizer_figures_move_the_thresholds_by_the_skew():
    # the divider path 0.3 ps slower than the receiver: each threshold at the
    # inputs lies 0.3 ps later than at the sources
    figures = block_fits.quantizer_figures(0.6e-12, -0.4e-12, [0.0] * 4, [0.2e-12, 0.4e-12], [25e-12])
    assert figures["quantizer_offset"] == pytest.approx(-0.4e-12)
    assert figures["quantizer_hysteresis"] == pytest.approx(0.5e-12)
    assert figures["quantizer_skew_spread"] == pytest.approx(0.2e-12)


def test_quantizer_figures_refuse_missing_path_delays():
    with pytest.raises(MeasurementError):
        block_fits.quantizer_figures(0.6e-12, -0.4e-12, [0.0] * 4, [], [25e-12])
    with pytest.raises(MeasurementError):
        block_fits.quantizer_figures(0.6e-12, -0.4e-12, [0.0] * 4, [0.0], [float("nan")])


def test_sweep_threshold_refuses_a_swapped_sign_or_a_second_turn():
    upward = [value * 1e-12 for value in (-2, -1, 0, 1, 2)]
    with pytest.raises(MeasurementError):
        block_fits.sweep_threshold(upward, [0, 0, 1, 1, 1], 1)
    with pytest.raises(MeasurementError):
        block_fits.sweep_threshold(upward, [1, 0, 1, 0, 0], 1)
    with pytest.raises(MeasurementError):
        block_fits.sweep_threshold(upward, [1, 1, 1, 1, 1], 1)
    with pytest.raises(MeasurementError):
        block_fits.sweep_threshold(upward, [1, 1, 2, 0, 0], 1)
    with pytest.raises(MeasurementError):
        block_fits.sweep_threshold(upward, [1, 1, 0], 1)
    with pytest.raises(MeasurementError):
        block_fits.sweep_threshold(upward[::-1], [1, 1, 0, 0, 0], 1)


def test_decision_time_takes_the_first_output_to_fall():
    reference = [2e-9, 6e-9]
    first = [2e-9 + 30e-12, 6e-9 + 80e-12]
    second = [2e-9 + 50e-12, 6e-9 + 45e-12]
    times = block_fits.decision_times(reference, first, second)
    assert times == pytest.approx([30e-12, 45e-12], abs=1e-16)
    assert block_fits.decision_times(reference, second, first) == pytest.approx(times, abs=1e-16)


def test_decision_time_without_a_decision_fails():
    with pytest.raises(MeasurementError):
        block_fits.decision_times([2e-9, 6e-9], [2.03e-9], [])


# ------------------------------------------------------------------------------
# rail and bias
# ------------------------------------------------------------------------------
def rail_record(tau, size=80e-6, period=245e-12, step_time=3.01e-9, stop=5e-9):
    """Rail with ripple at eight times the ring frequency and a first-order step."""
    time = np.arange(0.0, stop, 0.25e-12)
    ripple = 4e-3 * np.sin(2 * np.pi * 8 * time / period) + 1e-3 * np.cos(2 * np.pi * 16 * time / period)
    late = np.clip(time - step_time, 0.0, None)
    value = 0.338 + ripple + size * (1 - np.exp(-late / tau)) * (time > step_time)
    starts, stops = [], []
    for phase in range(8):
        edges = phase * period / 8 + period * np.arange(int(stop / period))
        for begin, end in zip(edges[:-1], edges[1:]):
            if step_time - 1e-9 <= begin and end <= step_time + 1.5e-9:
                starts.append(begin)
                stops.append(end)
    order = np.argsort(starts)
    return time, value, np.array(starts)[order], np.array(stops)[order], step_time


def test_window_means_remove_the_ripple():
    time, value, starts, stops, step_time = rail_record(20e-12, size=0.0)
    means = block_fits.window_means(time, value, starts, stops)
    assert means == pytest.approx(np.full(means.size, 0.338), abs=1e-7)
    with pytest.raises(MeasurementError):
        block_fits.window_means(time, value, [4.9e-9], [5.2e-9])


@pytest.mark.parametrize("tau", [20e-12, 40e-12, 300e-12])
def test_step_fit_finds_the_time_constant(tau):
    time, value, starts, stops, step_time = rail_record(tau)
    means = block_fits.window_means(time, value, starts, stops)
    found, size, _ = block_fits.step_fit(starts, stops, means, step_time)
    assert found == pytest.approx(tau, rel=0.03)
    assert size == pytest.approx(80e-6, rel=0.01)


def test_step_fit_without_a_step_fails():
    time, value, starts, stops, step_time = rail_record(20e-12, size=0.0)
    means = block_fits.window_means(time, value, starts, stops)
    with pytest.raises(MeasurementError):
        block_fits.step_fit(starts, stops, means, step_time)
    late = starts > step_time
    with pytest.raises(MeasurementError):
        block_fits.step_fit(starts[late], stops[late], means[late], step_time)


def settling(tau=150e-9, start=20e-9, stop=5e-6, final=0.42, size=30e-3):
    time = np.linspace(0.0, stop, 20001)
    late = np.clip(time - start, 0.0, None)
    value = np.where(time < start, 0.7, final + size * np.exp(-late / tau))
    return time, value


def test_settle_time_of_an_exponential():
    time, value = settling()
    assert block_fits.settle_time(time, value, 20e-9, 1e-3) == pytest.approx(150e-9 * math.log(30), rel=1e-3)


def test_settle_time_takes_the_last_excursion():
    time, value = settling()
    value = value + np.where((time > 1.0e-6) & (time < 1.1e-6), 3e-3, 0.0)
    assert block_fits.settle_time(time, value, 20e-9, 1e-3) == pytest.approx(1.1e-6 - 20e-9, abs=1e-9)


def test_settle_time_refuses_a_record_still_moving():
    time, value = settling(tau=2e-6)
    with pytest.raises(MeasurementError):
        block_fits.settle_time(time, value, 20e-9, 1e-3)
    time, value = settling(size=0.5e-3)
    with pytest.raises(MeasurementError):
        block_fits.settle_time(time, np.full(time.size, 0.42), 20e-9, 1e-3)
    with pytest.raises(MeasurementError):
        block_fits.settle_time(time[:5], value[:5], 20e-9, 1e-3)


# ------------------------------------------------------------------------------
# sources
# ------------------------------------------------------------------------------
def source_value(text, moment, vdd=0.7):
    """Evaluate a pwl or pulse source written by block_fits at one time."""
    body = " ".join(line.lstrip("+") for line in text.splitlines() if not line.startswith("R"))
    body = body.replace("{vdd}", str(vdd))
    body = re.sub(r"\{(\d)\*vdd\}", lambda match: str(int(match.group(1)) * vdd), body)
    if "pwl(" in body:
        values = [float(value) for value in body.split("pwl(", 1)[1].rstrip(") ").split()]
        return float(np.interp(moment, values[0::2], values[1::2]))
    if "pulse(" in body:
        low, high, delay, rise, fall, width, period = (
            float(value) for value in body.split("pulse(", 1)[1].rstrip(") ").split())
        phase = (moment - delay) % period
        if phase < rise:
            return low + (high - low) * phase / rise
        if phase < rise + width:
            return high
        if phase < rise + width + fall:
            return high - (high - low) * (phase - rise - width) / fall
        return low
    return float(body.split()[-1])


def test_level_source_changes_at_the_given_times():
    text = block_fits.level_source("m0", "m0", [(1e-9, 1), (1.5e-9, 1), (2e-9, 0)], initial=0)
    assert source_value(text, 0.9e-9) == pytest.approx(0.0, abs=1e-6)
    assert source_value(text, 1e-9) == pytest.approx(0.35, abs=1e-6)
    assert source_value(text, 1.6e-9) == pytest.approx(0.7, abs=1e-6)
    assert source_value(text, 2.1e-9) == pytest.approx(0.0, abs=1e-6)
    assert "Rm0 m0_src m0 200" in text


def test_level_source_edge_is_fifteen_picoseconds():
    text = block_fits.level_source("a", "a", [(1e-9, 1)])
    assert source_value(text, 1e-9 - 7.5e-12) == pytest.approx(0.0, abs=1e-6)
    assert source_value(text, 1e-9 - 6.0e-12) == pytest.approx(0.07, abs=1e-6)
    assert source_value(text, 1e-9 + 7.5e-12) == pytest.approx(0.7, abs=1e-6)


def test_clock_source_rises_at_its_delay_and_falls_half_a_period_later():
    text = block_fits.clock_source("c0", "c0", 100e-12, PERIOD, 100)
    for cycle in (0, 3):
        start = 100e-12 + cycle * PERIOD
        assert source_value(text, start) == pytest.approx(0.35, abs=1e-6)
        assert source_value(text, start + PERIOD / 4) == pytest.approx(0.7, abs=1e-6)
        assert source_value(text, start + PERIOD / 2) == pytest.approx(0.35, abs=1e-6)
        assert source_value(text, start + PERIOD * 3 / 4) == pytest.approx(0.0, abs=1e-6)


def test_bit_sources_least_significant_first():
    text = block_fits.bit_sources("m", [(1e-9, 21)], 10, 5)
    blocks = re.split(r"\n(?=Vm\d)", text)
    assert len(blocks) == 5
    for index, block in enumerate(blocks):
        assert block.startswith(f"Vm{index} ")
        assert source_value(block, 0.5e-9) == pytest.approx(0.7 * ((10 >> index) & 1), abs=1e-6)
        assert source_value(block, 1.5e-9) == pytest.approx(0.7 * ((21 >> index) & 1), abs=1e-6)
