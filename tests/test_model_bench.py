# ------------------------------------------------------------------------------
# test_model_bench.py: measurements of the model bench
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import host_script  # noqa: E402
import measure      # noqa: E402
import model_bench  # noqa: E402

FREF = 250e6


# ------------------------------------------------------------------------------
# lock time and register reads from host lines
# ------------------------------------------------------------------------------
def test_lock_time_is_last_rise_of_the_lock_bit():
    lines = [(1e-6, "status 0004"), (3e-6, "status 000c"), (5e-6, "status 000d"),
             (6e-6, "status 000c"), (7.5e-6, "status 000d"), (9e-6, "status 000d")]
    assert model_bench.lock_time(lines, 0.5e-6) == pytest.approx(7.0e-6)


def test_lock_time_counts_from_the_start_given():
    lines = [(2e-6, "status 0001")]
    assert model_bench.lock_time(lines, 0.5e-6) == pytest.approx(1.5e-6)
    assert model_bench.lock_time(lines, 1.0e-6) == pytest.approx(1.0e-6)


def test_lock_time_fails_without_lock_at_the_end():
    lines = [(2e-6, "status 000d"), (3e-6, "status 000c")]
    with pytest.raises(measure.MeasurementError):
        model_bench.lock_time(lines, 0.0)


def test_lock_time_fails_without_status_lines():
    with pytest.raises(measure.MeasurementError):
        model_bench.lock_time([(1e-6, "read 12 0100")], 0.0)
    with pytest.raises(measure.MeasurementError):
        model_bench.lock_time([(1e-6, "status 000d extra")], 0.0)


def test_register_reads_keep_the_last_value():
    lines = [(1e-6, "read 14 00d1"), (2e-6, "status 000d"), (3e-6, "read 14 00d2"), (4e-6, "read 19 9a2e")]
    assert model_bench.register_reads(lines) == {0x14: 0xD2, 0x19: 0x9A2E}
    assert model_bench.read_time(lines, 0x14) == pytest.approx(1e-6)
    with pytest.raises(measure.MeasurementError):
        model_bench.register_reads([(1e-6, "read 14")])
    with pytest.raises(measure.MeasurementError):
        model_bench.read_time(lines, 0x13)


# ------------------------------------------------------------------------------
# quantizer gain
# ------------------------------------------------------------------------------
def gaussian_inputs(sigma, count=20000, seed=3):
    lead = np.random.default_rng(seed).normal(0.0, sigma, count)
    return -lead, (lead > 0).astype(int)


def test_quantizer_gain_of_a_gaussian_input():
    differences, decisions = gaussian_inputs(4e-12)
    gain = model_bench.quantizer_gain(differences, decisions, 0.0)
    assert gain == pytest.approx(math.sqrt(2 / math.pi) / 4e-12, rel=0.03)


def test_quantizer_gain_halves_when_the_input_doubles():
    small = model_bench.quantizer_gain(*gaussian_inputs(2e-12), 0.0)
    large = model_bench.quantizer_gain(*gaussian_inputs(4e-12), 0.0)
    assert small / large == pytest.approx(2.0, rel=0.01)


def test_quantizer_gain_takes_the_offset_off_the_input():
    differences, decisions = gaussian_inputs(3e-12)
    shifted = model_bench.quantizer_gain(differences - 1e-12, decisions, 1e-12)
    assert shifted == pytest.approx(model_bench.quantizer_gain(differences, decisions, 0.0))


def test_quantizer_gain_goes_negative_with_swapped_decisions():
    differences, decisions = gaussian_inputs(3e-12)
    assert model_bench.quantizer_gain(differences, 1 - decisions, 0.0) < 0


def test_quantizer_gain_rejects_bad_input():
    differences, decisions = gaussian_inputs(3e-12, count=100)
    with pytest.raises(measure.MeasurementError):
        model_bench.quantizer_gain(differences[:-1], decisions, 0.0)
    bad = decisions.copy()
    bad[5] = 2
    with pytest.raises(measure.MeasurementError):
        model_bench.quantizer_gain(differences, bad, 0.0)
    broken = differences.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        model_bench.quantizer_gain(broken, decisions, 0.0)
    with pytest.raises(measure.MeasurementError):
        model_bench.quantizer_gain(differences[:8], decisions[:8], 0.0)


# ------------------------------------------------------------------------------
# response to reference tones and its fitted loop gain
# ------------------------------------------------------------------------------
LOOP = dict(k_dco=0.45e6, norm=228, k_pq=46 * 16 * FREF, rail_pole=40e6, ratio=16.0)
FREQUENCIES = model_bench.tone_frequencies()


def model(scale):
    return model_bench.model_transfer(LOOP["k_dco"], LOOP["norm"], LOOP["k_pq"], LOOP["rail_pole"], LOOP["ratio"],
                                      FREQUENCIES, scale)


def test_tones_stay_inside_the_range_the_fdc_follows():
    shifts = model_bench.tone_shifts(model_bench.TONE_LEAD + model_bench.TONE_RECORD)
    # a third of one interpolator step at 4.8 GHz (3.26 ps) a cycle
    assert np.max(np.abs(np.diff(shifts))) < 3.26e-12 / 3
    assert np.max(np.abs(shifts)) > 2 * model_bench.TONE_AMPLITUDE
    assert FREQUENCIES == pytest.approx([1.5e6, 3.0e6, 6.0e6])


def test_tone_transfer_of_a_known_gain_and_delay():
    # delay[n] = 0.5 shift[n - 3]: 0.5 at -3 cycles of each tone
    shifts = model_bench.tone_shifts(model_bench.TONE_LEAD + model_bench.TONE_RECORD)
    record = slice(model_bench.TONE_LEAD, None)
    delayed = 0.5 * np.roll(shifts, 3)
    transfer = model_bench.tone_transfer(delayed[record] + 3e-12, shifts[record])
    expected = 0.5 * np.exp(-2j * math.pi * FREQUENCIES * 3 / FREF)
    assert transfer == pytest.approx(expected, rel=1e-9)
    inverted = model_bench.tone_transfer(-delayed[record], shifts[record])
    assert inverted == pytest.approx(-expected, rel=1e-9)


def test_tone_transfer_rejects_bad_input():
    shifts = model_bench.tone_shifts(model_bench.TONE_RECORD)
    delay = 0.9 * shifts
    broken = delay.copy()
    broken[300] = np.nan
    with pytest.raises(measure.MeasurementError):
        model_bench.tone_transfer(broken, shifts)
    with pytest.raises(measure.MeasurementError):
        model_bench.tone_transfer(delay[:-1], shifts)
    with pytest.raises(measure.MeasurementError):
        model_bench.tone_transfer(delay, np.zeros_like(shifts))
    two = model_bench.tone_shifts(model_bench.TONE_RECORD, periods=model_bench.TONE_PERIODS[:2])
    with pytest.raises(measure.MeasurementError):
        model_bench.tone_transfer(delay, two)


def test_model_transfer_is_one_at_low_frequency_and_follows_the_gain():
    low = model_bench.model_transfer(LOOP["k_dco"], LOOP["norm"], LOOP["k_pq"], LOOP["rail_pole"],
                                     LOOP["ratio"], [1e4], 1.0)
    assert abs(low[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(model(2.0)[2]) > 1.5 * abs(model(1.0)[2])


def test_fitted_scale_recovers_a_known_loop_gain_through_noise():
    generator = np.random.default_rng(5)
    for scale in (0.7, 1.4):
        noise = generator.normal(0.0, 0.02, 3) + 1j * generator.normal(0.0, 0.02, 3)
        assert model_bench.fitted_scale(model(scale) + noise, model) == pytest.approx(scale, rel=0.04)
        assert model_bench.fitted_scale(model(scale), model) == pytest.approx(scale, rel=2e-3)


def test_fitted_scale_rejects_bad_input():
    with pytest.raises(measure.MeasurementError):
        model_bench.fitted_scale(np.array([1.0, np.nan, 0.5]), model)
    with pytest.raises(measure.MeasurementError):
        model_bench.fitted_scale(np.array([]), model)
    with pytest.raises(measure.MeasurementError):
        model_bench.fitted_scale(model(3.0), model)


def test_extremes_take_both_methods_in_either_order():
    figures = [(2.9e6, 0.8), (3.1e6, 0.7), (2.7e6, 1.1), (3.3e6, 0.6)]
    for order in (figures, figures[::-1]):
        assert model_bench.extremes(order) == (2.7e6, 3.3e6, 1.1)
    with pytest.raises(measure.MeasurementError):
        model_bench.extremes([])


def test_output_delay_follows_a_reference_that_the_oscillator_tracks():
    shifts = np.concatenate((np.zeros(50), np.full(50, 5e-12)))
    phase = 16.0 * np.arange(100) + 0.3
    assert np.allclose(model_bench.output_delay(shifts, phase, 16.0) - shifts, 0.0, atol=1e-18)
    lagging = phase + np.concatenate((np.zeros(50), np.full(50, 5e-12 * 16 * FREF)))
    delay = model_bench.output_delay(shifts, lagging, 16.0)
    assert delay[-1] - delay[0] == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(measure.MeasurementError):
        model_bench.output_delay(shifts[:-1], phase, 16.0)


# ------------------------------------------------------------------------------
# fractional spurs
# ------------------------------------------------------------------------------
def phase_with_tones(tones, ratio=16.0, count=1024):
    cycles = np.arange(count, dtype=float)
    radians = np.zeros(count)
    for offset, amplitude in tones:
        radians += amplitude * np.sin(2 * math.pi * offset * cycles / FREF + 0.4)
    return ratio * cycles + 0.25 + 3e-5 * cycles + radians / (2 * math.pi)


def test_fractional_spur_level_of_a_known_tone():
    amplitude = 2 * 10 ** (-50 / 20)
    level, offset = model_bench.fractional_spur(phase_with_tones([(3.3e6, amplitude)]), 16.0, [3.3e6])
    assert level == pytest.approx(-50.0, abs=0.1)
    assert offset == pytest.approx(3.3e6)


def test_fractional_spur_picks_the_larger_line_in_either_order():
    small, large = 2 * 10 ** (-60 / 20), 2 * 10 ** (-45 / 20)
    for tones in ([(2e6, small), (6e6, large)], [(2e6, large), (6e6, small)]):
        level, offset = model_bench.fractional_spur(phase_with_tones(tones), 16.0, [2e6, 6e6])
        assert level == pytest.approx(-45.0, abs=0.1)
        assert offset == pytest.approx([item[0] for item in tones if item[1] == large][0])


def test_fractional_spur_rejects_bad_input():
    phase = phase_with_tones([(2e6, 1e-3)])
    broken = phase.copy()
    broken[10] = np.inf
    with pytest.raises(measure.MeasurementError):
        model_bench.fractional_spur(broken, 16.0, [2e6])
    with pytest.raises(measure.MeasurementError):
        model_bench.fractional_spur(phase[:32], 16.0, [2e6])
    with pytest.raises(measure.MeasurementError):
        model_bench.fractional_spur(phase, 16.0, [200e6])


def test_spur_offsets_fold_into_half_the_reference():
    assert model_bench.spur_offsets(0.1, 2) == pytest.approx([25e6, 50e6])
    assert model_bench.spur_offsets(0.7, 1) == pytest.approx([75e6])
    with pytest.raises(measure.MeasurementError):
        model_bench.spur_offsets(0.0)


# ------------------------------------------------------------------------------
# host scripts
# ------------------------------------------------------------------------------
def test_ratio_words_split_integer_and_fraction():
    assert host_script.ratio_words(16.0) == (16, 0)
    assert host_script.ratio_words(11.2) == (11, round(0.2 * 2 ** 20))
    assert host_script.ratio_words(19.25) == (19, 2 ** 18)
    with pytest.raises(ValueError):
        host_script.ratio_words(7.5)


def test_track_script_loads_the_state_before_the_command():
    state = {0x11: 6, 0x19: 0x9A2E, 0x16: 2, 0x14: 0xD1, 0x17: 0x21, 0x18: 5, 0x13: 0x1E9}
    lines, last = model_bench.track_script(16.0, state, fine_shift=1.0)
    assert lines[-1] == f"{last} W 00 0010"
    assert f"{last - 5} W 07 {0x9A2E + 64:04X}" in lines
    assert any(line.endswith("W 06 0006") for line in lines)
    with pytest.raises(ValueError):
        model_bench.track_script(16.0, state, fine_shift=1e4)


# ------------------------------------------------------------------------------
# temperature of the drift runs
# ------------------------------------------------------------------------------
def test_temperature_header_replaces_the_temperature():
    text = "* corner ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n"
    found = model_bench.temperature_header(text, 130).splitlines()
    assert found == ["* corner ss", ".include models.pm", ".param vdd=0.665", ".temp 130"]
    assert model_bench.temperature_header(".TEMP -40\n", -35.0).splitlines() == [".temp -35"]
    assert model_bench.temperature_header("* no temperature\n", 27).splitlines() == ["* no temperature", ".temp 27"]


# ------------------------------------------------------------------------------
# divider first count in the model
# ------------------------------------------------------------------------------
def test_model_first_count_adds_the_ring_periods_of_the_logic_delay():
    assert model_bench.LOGIC_DELAY == pytest.approx(1.8e-9)
    assert model_bench.model_first_count(6, 16.0) == 6 + 8
    assert model_bench.model_first_count(6, 11.2) == 6 + 6
    assert model_bench.model_first_count(7, 19.2) == 7 + 9
    for bad in (-1, 6.5):
        with pytest.raises(measure.MeasurementError):
            model_bench.model_first_count(bad, 16.0)
