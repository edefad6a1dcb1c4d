# ------------------------------------------------------------------------------
# test_model_loop.py: deck pieces and log parsing of the behavioural loop
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure     # noqa: E402
import model_loop  # noqa: E402


# ------------------------------------------------------------------------------
# host script
# ------------------------------------------------------------------------------
def test_script_lines_read_writes_and_reads():
    found = model_loop.script_lines(["# setup", "10 W 01 0010", "", "12 r 1f  # read back"])
    assert found == [(10, 1, 0x01, 0x0010), (12, 0, 0x1F, 0)]


@pytest.mark.parametrize("line", ["10 W 01", "10 X 01 0010", "10 W 20 0010", "10 W 01 10000",
                                  "1x W 01 0010", "10 W 0g 0010", "10 R 01 0010", "123456789 R 01"])
def test_script_lines_reject_what_host_rejects(line):
    with pytest.raises(ValueError, match="host: bad script line 1"):
        model_loop.script_lines([line])


def test_script_lines_need_rising_cycles():
    with pytest.raises(ValueError, match="line 2"):
        model_loop.script_lines(["10 W 01 0010", "10 W 02 0000"])


# ------------------------------------------------------------------------------
# block settings
# ------------------------------------------------------------------------------
def test_settings_words_in_the_order_phase_settings_reads_them():
    fits = dict(model_loop.NOMINAL, interpolator_inl=[0.5] + [0.0] * 62 + [-0.25],
                divider_high_min_pct=40.0, divider_high_max_pct=60.0)
    words = model_loop.settings_words(fits, stop_cycles=8, stop_after=400)
    assert words[:7] == [30000, 40000, model_loop.FIRST_COUNT, 4000000, 500, 8, 400]
    assert words[7] == 32 and words[70] == (-16) & 0xFFFF
    assert words[-1] == model_loop.SETTINGS_CLOSE and len(words) == 72


def test_settings_words_reject_bad_fits():
    with pytest.raises(ValueError):
        model_loop.settings_words(dict(model_loop.NOMINAL, interpolator_inl=[0.0] * 63))
    with pytest.raises(ValueError):
        model_loop.settings_words(dict(model_loop.NOMINAL, interpolator_inl=[float("nan")] * 64))
    with pytest.raises(ValueError):
        model_loop.settings_words(dict(model_loop.NOMINAL, divider_high_min_pct=1.0, divider_high_max_pct=2.0))


# ------------------------------------------------------------------------------
# reference
# ------------------------------------------------------------------------------
def test_reference_edges_with_steps():
    edges = model_loop.reference_edges(30e-9, steps=[(2, 5e-12), (4, -2e-12)])
    expected = 1e-9 + 4e-9 * np.arange(8)
    expected[2:] += 5e-12
    expected[4:] -= 2e-12
    assert np.allclose(edges, expected, atol=1e-18)
    with pytest.raises(ValueError):
        model_loop.reference_edges(30e-9, steps=[(-1, 1e-12)])


def test_reference_edges_with_a_period_step():
    edges = model_loop.reference_edges(60e-9, steps=[(3, 5e-12)], period_steps=[(3, 0.2e-12)])
    expected = 1e-9 + 4e-9 * np.arange(15)
    expected[3:] += 5e-12 + 0.2e-12 * np.arange(12)
    assert np.allclose(edges, expected, atol=1e-18)
    shorter = model_loop.reference_edges(60e-9, period_steps=[(3, -0.2e-12)])
    assert shorter[-1] == pytest.approx(1e-9 + 4e-9 * 14 - 0.2e-12 * 11)
    with pytest.raises(ValueError):
        model_loop.reference_edges(30e-9, period_steps=[(-1, 1e-15)])
    with pytest.raises(ValueError):
        model_loop.reference_edges(30e-9, period_steps=[(2, 0.1e-9)])


def test_gear_trace_reads_the_model_gear_lines():
    text = LOG + "model gear 1002000000 0\nmodel gear 1040000000 1\n"
    assert model_loop.gear_trace(text) == [(pytest.approx(1.002e-6), 0), (pytest.approx(1.04e-6), 1)]
    assert model_loop.gear_trace(LOG) == []
    with pytest.raises(measure.MeasurementError):
        model_loop.parse_log(LOG + "model gear 1002000000 5\n")


def test_reference_source_is_at_zero_only_at_each_edge():
    edges = np.array([1e-9, 5e-9, 9.01e-9])
    text = model_loop.reference_source(edges, 20e-9)
    body = text[text.index("(") + 1:text.rindex(")")]
    points = [tuple(map(float, item.split())) for item in body.split("\n+ ")]
    zeros = [moment for moment, level in points if level == 0 and moment > 0]
    tops = [moment for moment, level in points if level == 1]
    middles = [moment for moment, level in points if level == 0.5]
    assert zeros[:3] == pytest.approx(list(edges))
    assert tops[0] == pytest.approx(5e-9 - model_loop.REF_DROP)
    assert np.diff(middles) == pytest.approx(np.diff(edges))
    assert middles[0] - edges[0] == pytest.approx(0.5 * (4e-9 - model_loop.REF_DROP))
    with pytest.raises(ValueError):
        model_loop.reference_source(np.array([1e-9, 1.5e-9]), 20e-9)


def pulse_value(parameters, moment):
    """An ngspice pulse source's value, for every parameter given and no zero width."""
    low, high, delay, rise, fall, width, period = parameters
    if moment < delay:
        return low
    phase = (moment - delay) % period
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high + (low - high) * (phase - rise - width) / fall
    return low


def source_values(text, moments):
    """Sum of the sources between ref and ground, pulses and PWL, at each moment."""
    total = np.zeros(len(moments))
    for line in text.replace("\n+ ", " ").splitlines():
        kind = "pulse" if "pulse(" in line else "pwl"
        numbers = [float(value) for value in line[line.index("(") + 1:line.rindex(")")].split()]
        if kind == "pulse":
            total += [pulse_value(numbers, moment) for moment in moments]
        else:
            total += np.interp(moments, numbers[0::2], numbers[1::2])
    return total


def test_periodic_reference_source_is_the_sawtooth_of_the_edges():
    stop = 40e-9
    edges = model_loop.reference_edges(stop)
    moments = np.concatenate((np.linspace(0.0, stop - 4e-9, 4001), edges[:-1],
                              edges[:-1] + 0.5 * (4e-9 - model_loop.REF_DROP), edges[1:] - model_loop.REF_DROP))
    expected = source_values(model_loop.reference_source(edges, stop), moments)
    found = source_values(model_loop.periodic_reference_source(), moments)
    assert found == pytest.approx(expected, abs=1e-9)
    assert found[4001:4001 + edges.size - 1] == pytest.approx(0.0, abs=1e-12)


def test_periodic_reference_only_for_unshifted_edges():
    assert model_loop.periodic(model_loop.reference_edges(30e-9))
    assert not model_loop.periodic(model_loop.reference_edges(30e-9, steps=[(3, 1e-12)]))
    assert not model_loop.periodic(model_loop.reference_edges(30e-9) + 1e-12)
    assert not model_loop.periodic(np.array([]))


# ------------------------------------------------------------------------------
# oscillator parameters
# ------------------------------------------------------------------------------
def test_oscillator_parameters_check_the_fits():
    values = model_loop.oscillator_parameters(dict(model_loop.NOMINAL, quantizer_offset=1e-12), 0.25)
    assert values["delay"] == pytest.approx(30e-12 + 40e-12 + 1e-12 - 25e-12)
    assert values["bias_time"] == pytest.approx(300e-9 / np.log(350.0))
    assert values["phase_start"] == 0.25
    with pytest.raises(ValueError):
        model_loop.oscillator_parameters(dict(model_loop.NOMINAL, bands=model_loop.NOMINAL["bands"][:15]), 0.0)
    with pytest.raises(ValueError):
        bands = list(model_loop.NOMINAL["bands"])
        bands[3] = (3.0e9, 2.9e9)
        model_loop.oscillator_parameters(dict(model_loop.NOMINAL, bands=bands), 0.0)


def test_local_fits_become_oscillator_parameters():
    local = [{"band": 6, "f0": 3.8e9, "k1": 0.4e6, "k2": 1e2}, {"band": 9, "f0": 4.6e9, "k1": 0.5e6, "k2": 0.0}]
    values = model_loop.oscillator_parameters(dict(model_loop.NOMINAL, local=local), 0.0)
    assert (values["local_band_0"], values["local_k1_0"]) == (6, 0.4e6)
    assert (values["local_band_1"], values["local_f0_1"]) == (9, 4.6e9)
    assert "local_band_2" not in values
    with pytest.raises(ValueError):
        model_loop.oscillator_parameters(dict(model_loop.NOMINAL, local=local * 3), 0.0)


def test_model_loop_refuses_missing_fits_outside_tests():
    with pytest.raises(ValueError, match="rail_pole"):
        fits = dict(model_loop.NOMINAL)
        del fits["rail_pole"]
        model_loop.ModelLoop("/nonexistent", None, fits)


# ------------------------------------------------------------------------------
# log and held phase
# ------------------------------------------------------------------------------
LOG = """model reset 19000000
model ref 1001800000 1 -40 16 1
model fine 1002000000 613
host 1005000000 status 000d
model ref 1005800000 0 8200 16 1
model lock 1006000000 1
host 1009000000 read 19 9a2e
"""


def test_parse_log_reads_every_kind_of_line():
    decisions, fine, lock, host = model_loop.parse_log(LOG)
    assert decisions == [(pytest.approx(1.0018e-6), 1, -40, 16, 1), (pytest.approx(1.0058e-6), 0, 8200, 16, 1)]
    assert fine == [(pytest.approx(1.002e-6), 613)]
    assert lock == [(pytest.approx(1.006e-6), 1)]
    assert host == [(pytest.approx(1.005e-6), "status 000d"), (pytest.approx(1.009e-6), "read 19 9a2e")]


@pytest.mark.parametrize("extra", ["model: error: modulus 0 below the divider's range",
                                   "Instance: alogic Message: WARNING: output scheduled with impossible delay",
                                   "host 1000 status 00zz", "model ref 1000 1 x 16 1"])
def test_parse_log_fails_on_errors_and_garbled_lines(extra):
    with pytest.raises(measure.MeasurementError):
        model_loop.parse_log(LOG + extra + "\n")


def test_parse_log_joins_a_line_split_by_the_stop_message():
    split = ("model ref 1001800000 1 -40 16 1\nmodel re6 : condition met: stop  when v(c17) > 0.5\n"
             "doAnalyses: pause requested\n\nrun simulation interrupted\nf 1005800000 0 8200 16 1\n")
    decisions, _, _, _ = model_loop.parse_log(split)
    assert [row[1:] for row in decisions] == [(1, -40, 16, 1), (0, 8200, 16, 1)]
    split = ("model ref 10058006 : condition met: stop  when v(c17) > 0.5\ndoAnalyses: pause requested\n\n"
             "run simulation interrupted\n000 0 8200 16 1\n")
    decisions, _, _, _ = model_loop.parse_log(split)
    assert decisions == [(pytest.approx(1.0058e-6), 0, 8200, 16, 1)]


def test_align_decisions_by_time_counts_a_missed_edge():
    edges = 1e-9 + 4e-9 * np.arange(6)
    decisions = [(edge + 1.8e-9, 1, 0, 16, 1) for index, edge in enumerate(edges) if index not in (2, 5)]
    rows, missed = model_loop.align_decisions(edges, decisions)
    assert missed == 1 and rows[2] is None and rows[5] is None
    assert rows[3][0] == pytest.approx(edges[3] + 1.8e-9)


def test_align_decisions_fails_on_stray_double_or_many_missed():
    edges = 1e-9 + 4e-9 * np.arange(8)
    with pytest.raises(measure.MeasurementError):
        model_loop.align_decisions(edges, [(0.5e-9, 1, 0, 16, 1)])
    with pytest.raises(measure.MeasurementError):
        model_loop.align_decisions(edges, [(2e-9, 1, 0, 16, 1), (3e-9, 0, 0, 16, 1)])
    with pytest.raises(measure.MeasurementError):
        model_loop.align_decisions(edges, [(edges[0] + 1e-9, 1, 0, 16, 1), (edges[7] + 1e-9, 1, 0, 16, 1)])


def test_nearest_lead_folds_by_the_paired_cycle():
    window = np.array([16, 16, 20])
    lead = np.array([128, 4096 * 16 - 64, 4096 * 20 + 6400])
    assert np.allclose(model_loop.nearest_lead(lead, window), [2.0, -1.0, 100.0])
