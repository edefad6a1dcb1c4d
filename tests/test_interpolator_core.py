# ------------------------------------------------------------------------------
# test_interpolator_core.py: known answers for the INL measured in the core
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import block_fits  # noqa: E402
import interpolator_core as core  # noqa: E402
from measure import MeasurementError  # noqa: E402

PERIOD = 245e-12
DELAY = 180e-12
RETIMER = 25e-12
BOW = [0.2 * math.sin(math.pi * code / 64) for code in range(64)]


def core_run(codes, inl=BOW, drift=0.0, gain=1.0, late=0.4, latency=1, cycles=None):
    """Edges of c0, x0, x5 and div for one run of codes, with its code changes.

    drift: relative change of the ring period per clock edge; gain: the
    interpolator's step over period/64; late: the first x0 edge after the
    expected one, in periods; latency: cycles from the capture of a code to
    the edge it forms.
    """
    modulus = core.MODULUS
    cycles = cycles or len(codes) + 3
    count = (cycles + 2) * modulus
    expected = 3.0e-9
    launch = 8
    periods = PERIOD * (1 + drift * np.arange(count))
    clock = expected + late * PERIOD - RETIMER - launch * PERIOD + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    x0 = clock[launch + modulus * np.arange(cycles)] + RETIMER
    capture = x0 + core.CAPTURE * PERIOD
    changes = core.code_changes(codes, expected, PERIOD)
    moments = np.array([moment for moment, _ in changes])
    taken = [changes[int(np.count_nonzero(moments < edge)) - 1][1] for edge in capture]
    out = [x0[0] + DELAY]
    for index in range(1, cycles):
        step = (clock[launch + index * modulus] - clock[launch + (index - 1) * modulus + 1]) / (modulus - 1) / 64
        if index < latency:
            code = codes[0]
        else:
            code = taken[index - latency]
        out.append(x0[index] + DELAY + (gain * code + inl[code]) * step)
    return clock, x0, capture, np.array(out), changes


def measured(runs):
    return block_fits.code_errors(core.merge(core.cycle_delays(*run)[0] for run in runs), 1)


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------
def test_a_ramp_with_a_bow_gives_the_bow():
    runs = [core_run(codes) for codes in core.run_codes()]
    delay, errors, spread = measured(runs)
    assert delay == pytest.approx(DELAY, abs=1e-16)
    assert errors == pytest.approx(BOW, abs=1e-6)
    assert spread == pytest.approx(0.0, abs=1e-9)
    assert core.inl_summary(errors) == pytest.approx((0.2, 0.1), abs=1e-3)


def test_each_edge_is_taken_in_steps_of_its_own_cycle():
    runs = [core_run(codes, drift=2e-5) for codes in core.run_codes()]
    _, errors, _ = measured(runs)
    assert errors == pytest.approx(BOW, abs=1e-6)


def test_a_gain_error_stays_in_the_inl():
    runs = [core_run(codes, gain=1.02) for codes in core.run_codes()]
    _, errors, _ = measured(runs)
    assert errors[63] == pytest.approx(63 * 0.02 + BOW[63], abs=1e-6)
    assert errors[32] == pytest.approx(32 * 0.02 + BOW[32], abs=1e-6)


def test_the_change_margin_is_half_a_cycle_less_the_first_edge_error():
    _, margin = core.cycle_delays(*core_run(core.run_codes()[0], late=0.4))
    assert margin == pytest.approx(core.MODULUS / 2 - 0.4, abs=0.05)


def test_the_worst_picks_are_taken_in_either_order():
    low = [0.0] * 64
    low[10], low[40] = 0.3, -0.5
    high = [0.0] * 64
    high[10], high[40] = -0.5, 0.3
    assert core.inl_summary(low) == pytest.approx((0.5, 0.4))
    assert core.inl_summary(high) == pytest.approx((0.5, 0.4))

    def repeats(first, second):
        runs = [core_run(codes) for codes in core.run_codes()]
        found = core.merge(core.cycle_delays(*run)[0] for run in runs)
        (delay, step), = found[0][1:]
        found[0][1] = (delay + first * step, step)
        (delay, step), = found[32][1:]
        found[32][1] = (delay + second * step, step)
        return block_fits.code_errors(found, 1)[2]

    assert repeats(0.1, 0.2) == pytest.approx(0.2, abs=1e-9)
    assert repeats(0.2, 0.1) == pytest.approx(0.2, abs=1e-9)


# ------------------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------------------
def test_a_missing_edge_fails():
    clock, x0, capture, out, changes = core_run(core.run_codes()[0])
    with pytest.raises(MeasurementError, match="output edges"):
        core.cycle_delays(clock, x0, capture, np.delete(out, 7), changes)
    with pytest.raises(MeasurementError, match="capture edges"):
        core.cycle_delays(clock, x0, np.delete(capture, 5), out, changes)
    with pytest.raises(MeasurementError, match="clock edges"):
        core.cycle_delays(np.delete(clock, 100), x0, capture, out, changes)
    with pytest.raises(MeasurementError, match="x0 edges"):
        core.cycle_delays(clock, x0[:10], capture, out, changes)


def test_swapped_edges_fail():
    clock, x0, capture, out, changes = core_run(core.run_codes()[0])
    with pytest.raises(MeasurementError):
        core.cycle_delays(clock, out, capture, x0, changes)
    swapped = out.copy()
    swapped[[8, 9]] = swapped[[9, 8]]
    with pytest.raises(MeasurementError, match="out of order"):
        core.cycle_delays(clock, x0, capture, swapped, changes)
    with pytest.raises(MeasurementError, match="out of order"):
        core.cycle_delays(clock, x0, capture, out, changes[::-1])


def test_an_edge_formed_a_cycle_late_fails_on_its_repeats():
    runs = [core_run(codes, latency=2) for codes in core.run_codes()]
    with pytest.raises(MeasurementError, match="moved by"):
        measured(runs)


def test_a_change_near_a_capture_fails():
    clock, x0, capture, out, changes = core_run(core.run_codes()[0], late=4.5)
    with pytest.raises(MeasurementError):
        core.cycle_delays(clock, x0, capture, out, changes)
    clock, x0, capture, out, changes = core_run(core.run_codes()[0])
    moved = [(moment + 4.6 * PERIOD, code) for moment, code in changes]
    with pytest.raises(MeasurementError, match="capture edge"):
        core.cycle_delays(clock, x0, capture, out, [changes[0]] + moved[1:])


def test_garbled_edges_fail():
    clock, x0, capture, out, changes = core_run(core.run_codes()[0])
    out[3] = float("nan")
    with pytest.raises(MeasurementError, match="not a number"):
        core.cycle_delays(clock, x0, capture, out, changes)
    with pytest.raises(MeasurementError):
        core.cycle_delays(clock, x0, capture, out[:0], changes)


def test_a_code_left_out_fails():
    runs = [core_run(codes) for codes in core.run_codes()]
    found = core.merge(core.cycle_delays(*run)[0] for run in runs)
    del found[45]
    with pytest.raises(MeasurementError, match="45"):
        block_fits.code_errors(found, 1)


def test_the_spacing_gives_each_output_against_its_quarter_period():
    clock = 2.0e-9 + PERIOD * np.arange(200)
    x0 = clock[[20, 30, 40, 50]] + RETIMER
    late = (0.0, -0.5e-12, 0.0, 1.0e-12, 0.2e-12, 0.0)
    moments = (0.0, 0.25, 0.5, 0.75, 1.0, 1.5)
    x_edges = [x0 + moment * PERIOD + shift for moment, shift in zip(moments, late)]
    assert core.spacing(clock, x_edges) == pytest.approx(late[1:5], abs=1e-16)
    x_edges[2] = np.delete(x_edges[2], 1)
    with pytest.raises(MeasurementError):
        core.spacing(clock, x_edges)
    with pytest.raises(MeasurementError):
        core.spacing(clock[:0], x_edges)


# ------------------------------------------------------------------------------
# schedule and deck
# ------------------------------------------------------------------------------
def test_the_runs_give_every_code_and_the_wrap():
    runs = core.run_codes()
    assert len(runs) == core.RUNS
    assert sorted(set(code for run in runs for code in run)) == list(range(64))
    assert runs[-1][-2:] == [63, 0]
    assert all(before[-1] == after[0] for before, after in zip(runs[:-1], runs[1:]))
    with pytest.raises(ValueError):
        core.run_codes(tuple(range(64)), 2)


def test_changes_fall_halfway_between_captures():
    first = 4.4e-9
    cycle = core.MODULUS * PERIOD
    changes = core.code_changes([5, 6, 7, 8], first, PERIOD)
    assert [code for _, code in changes] == [5, 6, 7, 8]
    assert changes[0][0] == core.CODE_START
    for index, (moment, _) in enumerate(changes[1:]):
        before = first + index * cycle + core.CAPTURE * PERIOD
        assert moment - before == pytest.approx(cycle / 2, abs=1e-15)
    assert core.stop_time([5, 6, 7, 8], first, PERIOD) > first + 4 * cycle + 0.55e-9


def test_the_first_x0_is_expected_half_a_period_into_its_launch():
    assert core.first_x0(PERIOD, 6, RETIMER, release=2.5e-9) == pytest.approx(2.5e-9 + 7.5 * PERIOD + RETIMER)


def test_the_deck_runs_the_core_at_the_modulus_with_the_code_sources():
    changes = core.code_changes([62, 63, 0], 4.4e-9, PERIOD)
    text = core.deck(5, 136, changes, 12e-9, "4p")
    assert core.MODULUS == 10
    assert "Vm0 m0 0 0" in text and "Vm2 m2 0 0" in text and "Vm4 m4 0 0" in text
    assert "Vm1 m1 0 pwl(" in text and "Vm3 m3 0 pwl(" in text
    assert f"{core.RELEASE + 15e-12:.6e}" in text
    assert "Rw0 w0_src w0 200" in text and "Rq1 q1_src q1 200" in text
    assert "Vq0 q0 0 0" not in text
    assert ".tran 4p 1.200000e-08 0 4p" in text
    assert "v(xcore.x5)" in text and "v(xcore.x3)" in text
    assert text.count("Xcore ") == 1
