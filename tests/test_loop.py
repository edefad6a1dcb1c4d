# ------------------------------------------------------------------------------
# test_loop.py: known answers for the loop bench's measurements
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import host_script  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402
from measure import MeasurementError  # noqa: E402


def decay(start, size, tau, span=600e-9, cycle=4e-9):
    """A phase error that jumps to size at start and decays with tau."""
    times = np.arange(0.0, span, cycle)
    errors = np.where(times >= start, size * np.exp(-(times - start) / tau), 0.0)
    return times, errors


# ------------------------------------------------------------------------------
# settling time and peak deviation
# ------------------------------------------------------------------------------
def test_settling_time_of_an_exponential():
    times, errors = decay(100e-9, 30.0, 116e-9)
    expected = 116e-9 * np.log(30.0 / 5.0)
    assert loop.settling_time(times, errors, 5.0, 100e-9) == pytest.approx(expected, rel=0.02)


def test_settling_time_counts_from_the_step():
    times, errors = decay(100e-9, 30.0, 50e-9)
    early = loop.settling_time(times, errors, 5.0, 100e-9)
    later = loop.settling_time(times, errors, 5.0, 60e-9)
    assert later == pytest.approx(early + 40e-9, rel=1e-6)


def test_settling_time_sees_a_slow_tail_of_either_sign():
    times, errors = decay(0.0, 30.0, 30e-9)
    tail = np.where((times > 200e-9) & (times < 300e-9), -8.0, 0.0)
    assert loop.settling_time(times, errors + tail, 5.0, 0.0) == pytest.approx(300e-9, abs=4e-9)
    assert loop.settling_time(times, errors - tail, 5.0, 0.0) == pytest.approx(300e-9, abs=4e-9)


def test_settling_time_fails_when_not_settled_or_garbled():
    times, errors = decay(0.0, 30.0, 1e-6)
    with pytest.raises(MeasurementError):
        loop.settling_time(times, errors, 5.0, 0.0)
    times, errors = decay(0.0, 30.0, 50e-9)
    errors[10] = np.nan
    with pytest.raises(MeasurementError):
        loop.settling_time(times, errors, 5.0, 0.0)
    with pytest.raises(MeasurementError):
        loop.settling_time(times[:1], errors[:1], 5.0, 0.0)
    with pytest.raises(MeasurementError):
        loop.settling_time(times, errors, 5.0, times[-1] + 1e-9)


def test_peak_deviation_takes_the_largest_magnitude_after_the_start():
    times = np.arange(6) * 4e-9
    assert loop.peak_deviation(times, [50, 0, 3, -9, 7, 1], 4e-9) == 9
    assert loop.peak_deviation(times, [50, 0, -3, 9, -7, 1], 4e-9) == 9
    assert loop.peak_deviation(times, [0, 0, 12, -3, 1, 0], 0.0) == 12


def test_peak_deviation_fails_on_bad_input():
    with pytest.raises(MeasurementError):
        loop.peak_deviation([0.0, 4e-9], [1.0, 2.0], 8e-9)
    with pytest.raises(MeasurementError):
        loop.peak_deviation([0.0, 4e-9], [1.0], 0.0)
    with pytest.raises(MeasurementError):
        loop.peak_deviation([0.0, 4e-9], [1.0, float("inf")], 0.0)


def test_worst_difference_in_both_orders():
    assert loop.worst_difference([3e-12, -20e-12, 7e-12]) == pytest.approx(20e-12)
    assert loop.worst_difference([-3e-12, 20e-12, -7e-12]) == pytest.approx(20e-12)
    assert loop.worst_difference([20e-12, -3e-12]) == loop.worst_difference([-3e-12, 20e-12])
    with pytest.raises(MeasurementError):
        loop.worst_difference([])
    with pytest.raises(MeasurementError):
        loop.worst_difference([1e-12, float("nan")])


def test_disagreement_is_relative_to_the_transistors():
    assert loop.disagreement_pct(120.0, 100.0) == pytest.approx(20.0)
    assert loop.disagreement_pct(100.0, 120.0) == pytest.approx(100 * 20 / 120)
    with pytest.raises(MeasurementError):
        loop.disagreement_pct(100.0, 0.0)
    with pytest.raises(MeasurementError):
        loop.disagreement_pct(float("nan"), 100.0)


# ------------------------------------------------------------------------------
# decisions
# ------------------------------------------------------------------------------
def test_decisions_read_the_level_after_each_edge():
    time = np.arange(0.0, 20e-9, 10e-12)
    value = np.where((time > 3e-9) & (time < 9e-9), 0.7, 0.0)
    assert loop.decisions_at(time, value, 0.35, [1e-9, 5e-9, 9e-9], 1e-9) == [0, 1, 0]


def test_decisions_fail_past_the_record():
    time = np.arange(0.0, 10e-9, 10e-12)
    with pytest.raises(MeasurementError):
        loop.decisions_at(time, np.zeros_like(time), 0.35, [9.5e-9], 1e-9)


# ------------------------------------------------------------------------------
# host scripts and logs
# ------------------------------------------------------------------------------
def test_ratio_words_split_integer_and_fraction():
    assert loop.ratio_words(16.3) == (16, round(0.3 * 2 ** 20))
    assert loop.ratio_words(16.0) == (16, 0)
    assert loop.ratio_words(11.25) == (11, 1 << 18)
    with pytest.raises(MeasurementError):
        loop.ratio_words(40.0)


def test_track_script_writes_the_state_before_track():
    state = {"band": 5, "fine_full": 0x4410, "gear": 0, "norm": 0xd8, "phase": 33, "error": -3}
    lines, cycle = loop.track_script(state, 16.25, first=2)
    writes = [line.split() for line in lines if not line.startswith("#")]
    assert [int(words[0]) for words in writes] == list(range(2, 2 + len(writes)))
    table = {int(words[2], 16): int(words[3], 16) for words in writes}
    assert table[host_script.N_INT] == 16 and table[host_script.N_FRAC_LO] == 0 and table[host_script.N_FRAC_HI] == 4
    assert table[loop.FINE_SET] == 0x4410 and table[loop.PHASE_SET] == 33
    assert table[loop.ERROR_SET] == 0xFFFD
    assert writes[-1] == [str(cycle), "W", "00", f"{loop.TRACK:04x}"]


def test_state_from_host_takes_the_last_reads():
    lines = ["host 100 status 0000", "host 200 read 11 0005", "host 300 read 19 4410", "host 400 read 16 0000",
             "host 500 read 14 00d8", "host 600 read 17 0021", "host 700 read 18 fffd", "host 800 read 11 0006"]
    state = loop.state_from_host(lines)
    assert state == {"band": 6, "fine_full": 0x4410, "gear": 0, "norm": 0xd8, "phase": 0x21, "error": 0xfffd}
    with pytest.raises(MeasurementError):
        loop.state_from_host(lines[:-3])


def test_placement_and_trace_from_a_log():
    text = ("release 1 29030000\n Reference value :  3.10420e-08host 31030000 status 0016\n"
            "release 2 57030000\r Reference value :  5.71e-08placed 28 61031403\n"
            "loop 61001403 0 0 17408 314573\nloop 64927771 -1 0 17432 314573\n")
    assert loop.placement(text) == pytest.approx((57.03e-9, 61.031403e-9))
    assert loop.placed_cycle(text) == 28
    trace = loop.loop_trace(text)
    assert trace[:, 1].tolist() == [0, -1]
    assert trace[1, 0] == pytest.approx(64.927771e-9)
    assert trace[0, 4] == 314573
    with pytest.raises(MeasurementError):
        loop.placement("release 1 29030000\n")
    with pytest.raises(MeasurementError):
        loop.loop_trace("no trace\n")


# ------------------------------------------------------------------------------
# loop dynamics and the step
# ------------------------------------------------------------------------------
def test_loop_poles_of_the_nominal_gains():
    slow, fast = loop.loop_poles(0.4e6, 256)
    # per cycle at 250 MHz: the review's 2.9e6 and 8.6e6 per second
    assert slow * 250e6 == pytest.approx(2.9e6, rel=0.05)
    assert fast * 250e6 == pytest.approx(8.6e6, rel=0.05)
    assert slow + fast == pytest.approx(64 * 0.4e6 / 250e6 * 115 / 256, rel=1e-9)


def test_loop_poles_follow_the_gain_and_refuse_nonsense():
    slow, fast = loop.loop_poles(0.4e6, 256)
    assert loop.loop_poles(0.8e6, 128) == pytest.approx((slow, fast))
    with pytest.raises(MeasurementError):
        loop.loop_poles(-0.4e6, 256)
    with pytest.raises(MeasurementError):
        loop.loop_poles(0.4e6, 1)


def test_step_plan_cancels_the_slow_mode():
    ratio_step, slow, fast = loop.step_plan(0.4e6, 256, 0.1)
    assert ratio_step == pytest.approx(0.1 * slow)
    # residue of the slow pole in (r + p s) / ((s + slow)(s + fast))
    assert ratio_step - 0.1 * slow == pytest.approx(0.0, abs=1e-15)


def test_ring_phase_counts_interpolated_cycles():
    clock = [index * 0.25e-9 for index in range(40)]
    assert loop.ring_phase(clock, [1.0e-9, 1.125e-9]) == pytest.approx([4.0, 4.5])
    with pytest.raises(MeasurementError):
        loop.ring_phase(clock, [20e-9])
    with pytest.raises(MeasurementError):
        loop.ring_phase([1e-9], [1e-9])


def test_phase_deviation_of_a_ring_that_falls_behind_and_catches_up():
    ratios = [16.3] * 30
    phases = [16.3 * index + (0.1 if 5 <= index < 10 else 0.0) + 7.0 for index in range(31)]
    deviation = loop.phase_deviation(phases, ratios, 4)
    assert deviation[7] == pytest.approx(0.1)
    assert deviation[20] == pytest.approx(0.0)
    assert deviation[2] == pytest.approx(0.0)
    assert loop.phase_deviation([-value for value in phases], [-value for value in ratios], 4)[7] == pytest.approx(-0.1)
    with pytest.raises(MeasurementError):
        loop.phase_deviation(phases, ratios[:-1], 4)
    with pytest.raises(MeasurementError):
        loop.phase_deviation(phases[:5], ratios[:4], 4)
    with pytest.raises(MeasurementError):
        loop.phase_deviation(phases, ratios, 0)


def test_phase_deviation_uses_the_ratio_of_each_cycle():
    ratios = loop.ratios_from(list(range(10, 41)), 16.3, 16.31, 20)
    assert ratios[9] == 16.3 and ratios[10] == 16.31
    phases = [0.0]
    for ratio in ratios:
        phases.append(phases[-1] + ratio)
    assert loop.phase_deviation(phases, ratios, 5) == pytest.approx([0.0] * 31, abs=1e-12)
    wrong = loop.phase_deviation(phases, loop.ratios_from(list(range(10, 41)), 16.3, 16.31, 22), 5)
    assert wrong[-1] == pytest.approx(2 * 0.01)


def test_fine_code_of_a_local_fit():
    local = {"band": 5, "f0": 3.95e9, "k1": 0.5e6, "k2": -50.0}
    code = loop.fine_for(local, 4.075e9)
    assert local["f0"] + local["k1"] * code + local["k2"] * code ** 2 == pytest.approx(4.075e9)
    assert 0 <= code <= 1023
    with pytest.raises(MeasurementError):
        loop.fine_for(local, 6e9)


def test_placed_index_finds_the_long_gap():
    edges = [1e-9 + 4e-9 * index for index in range(10)]
    edges[6:] = [edge + 3.2e-9 for edge in edges[6:]]
    assert loop.placed_index(edges) == 6
    with pytest.raises(MeasurementError):
        loop.placed_index(edges[:6])


def test_odd_femtoseconds():
    assert loop.odd_femtoseconds(4e-9) == 4000001
    assert loop.odd_femtoseconds(3.969017e-9) == 3969017
    assert loop.odd_femtoseconds(0.0) == 1


# ------------------------------------------------------------------------------
# deck timing
# ------------------------------------------------------------------------------
def femtoseconds(text):
    assert text.endswith("p")
    return round(float(text[:-1]) * 1000)


def test_digital_delays_stay_off_the_step_grid():
    delays = [femtoseconds(text) for text in (loop.ADC_DELAY, loop.COSIM_DELAY, loop.LOGIC_EDGE, loop.REF_EDGE)]
    assert all(delay % 2 == 1 for delay in delays)
    sums = {a + b + c for a in delays + [0] for b in delays + [0] for c in delays + [0]} - {0}
    assert all(total % 250 != 0 for total in sums)


def test_transistor_deck_uses_the_odd_delays(tmp_path):
    library = tmp_path / "transistor_model.so"
    headers = tmp_path / "transistor_model_obj_dir"
    headers.mkdir()
    (headers / "inputs.h").write_text("VL_DATA(8,in_vec,3,0)\n")
    (headers / "outputs.h").write_text("VL_DATA(8,control_vec,7,0)\nVL_DATA(,out_vec,31,0)\n")
    text = loop.transistor_deck(library, 50e-9, "4p", ["v(ref_in)"], half=0.3675)
    assert f"rise_delay={loop.ADC_DELAY} fall_delay={loop.ADC_DELAY}" in text
    assert f"delay={loop.COSIM_DELAY}" in text
    assert "Alogic [lclk_ref lx0 ld ldiv] [lband3 lband2 lband1 lband0 lring_en lrst lref ldone lm4" in text
    assert ".tran 4p 5.000000e-08 0 4p" in text
    assert "Adac_done [ldone] [done] logic_bridge" in text
    assert "stop when v(done) > 0.3675" in text
    (headers / "outputs.h").write_text("VL_DATA(8,control_vec,6,0)\nVL_DATA(,out_vec,31,0)\n")
    with pytest.raises(Exception):
        loop.transistor_deck(library, 50e-9, "4p", ["v(ref_in)"])


# ------------------------------------------------------------------------------
# a transistor run's record
# ------------------------------------------------------------------------------
def square(time, edges, width, high=0.7):
    """A signal that is high for width after each rising edge."""
    value = np.zeros_like(time)
    for edge in edges:
        value[(time >= edge) & (time < edge + width)] = high
    return value


def synthetic_run(lead=-6e-12):
    step = 1e-12
    time = np.arange(0.0, 200e-9, step)
    clock = np.arange(0.1e-9, 200e-9, 0.25e-9)
    reference = 101e-9 + 4e-9 * np.arange(20)
    divider = np.concatenate(([97e-9 + 0.3e-9], reference + lead))
    decision = np.zeros_like(time)
    for edge in reference:
        decision[(time >= edge + 2e-9) & (time < edge + 6e-9)] = 0.7 if lead < 0 else 0.0
    data = {"v(ref_in)": square(time, reference, 2e-9), "v(div)": square(time, divider, 2e-9),
            "v(d)": decision, "v(c0)": square(time, clock, 0.125e-9),
            "v(divout)": square(time, divider - 0.2e-9, 2.5e-9)}
    bits = 16
    for index in range(5):
        data[f"v(m{index})"] = np.full_like(time, 0.7 if (bits >> index) & 1 else 0.0)
    text = "release 2 96000000\nplaced 28 97301000\nstepped 40 149000000\nloop 150000000 3 0 20900 315621\n"
    return loop.TransistorRun(time, data, text, 0.35)


def test_transistor_run_reads_placement_and_ten_cycles():
    run = synthetic_run()
    assert run.placed_cycle == 28 and run.stepped_cycle == 40
    assert run.first_offset == pytest.approx(101e-9 - 97.3e-9, abs=2e-12)
    assert loop.worst_difference(run.differences(10)) == pytest.approx(6e-12, abs=1e-12)
    assert run.decisions(10) == [1] * 10
    late = synthetic_run(lead=+6e-12)
    assert late.decisions(10) == [0] * 10
    assert run.applied_cycle(315621) == 28 + int(np.argmax(run.reference > 150e-9))


def test_transistor_run_fails_on_a_lost_output():
    run = synthetic_run()
    text = run.text + "WARNING: output scheduled with impossible delay (-1e-12) at 1e-9/1e-9.\n"
    with pytest.raises(MeasurementError):
        loop.TransistorRun(run.time, run.data, text, 0.35)


def test_transistor_run_phases_count_ring_cycles_at_reference_edges():
    run = synthetic_run()
    indices, phases = run.phases()
    assert indices[0] == 28 and indices[1] == 29
    assert np.diff(phases) == pytest.approx(np.full(phases.size - 1, 16.0), abs=0.01)
    with pytest.raises(MeasurementError):
        run.applied_cycle(12345)


def test_a_run_must_end_on_its_done_signal():
    assert loop.finished("reached_ns = 182.5\ndone_level = 0.7\n", 0.35) == pytest.approx(182.5e-9)
    with pytest.raises(spice.SimulationError):
        loop.finished("reached_ns = 197.5\ndone_level = 0\n", 0.35)
    with pytest.raises(spice.SimulationError):
        loop.finished("reached_ns = 12.0\n", 0.35)
    with pytest.raises(spice.SimulationError):
        loop.finished("reached_ns = 12.0\ndone_level = nan\n", 0.35)
    with pytest.raises(spice.SimulationError):
        loop.finished("reached_ns = 1x\ndone_level = 0.7\n", 0.35)


# ------------------------------------------------------------------------------
# placing the model's reference
# ------------------------------------------------------------------------------
def test_placing_moves_the_first_edge_after_the_release():
    probe = 1e-9 + 4e-9 * np.arange(40)
    cycle, shift = loop.placing_shift(probe, 110.84e-9, 119.3e-9)
    assert cycle == 28 and probe[cycle] == pytest.approx(113e-9)
    assert shift == pytest.approx(6.3e-9)
    # a release just after an edge leaves that edge alone
    assert loop.placing_shift(probe, 113.01e-9, 121e-9)[0] == 29


def test_placing_fails_when_the_edge_cannot_go_there():
    probe = 1e-9 + 4e-9 * np.arange(40)
    with pytest.raises(MeasurementError):
        loop.placing_shift(probe, 110.84e-9, 110.0e-9)
    with pytest.raises(MeasurementError):
        loop.placing_shift(probe, 110.84e-9, 111.5e-9)
    with pytest.raises(MeasurementError):
        loop.placing_shift(probe, 200e-9, 210e-9)
    with pytest.raises(MeasurementError):
        loop.placing_shift(probe, 0.5e-9, 10e-9)


def test_placing_check_in_the_run():
    loop.check_placing(119.3e-9, 115.4e-9, 3.9e-9)
    loop.check_placing(119.3e-9 + 1e-12, 115.4e-9, 3.9e-9)
    for error in (5e-12, -5e-12):
        with pytest.raises(MeasurementError):
            loop.check_placing(119.3e-9 + error, 115.4e-9, 3.9e-9)
    with pytest.raises(MeasurementError):
        loop.check_placing(float("nan"), 115.4e-9, 3.9e-9)


# ------------------------------------------------------------------------------
# the step response of a run
# ------------------------------------------------------------------------------
def bench_at(tmp_path):
    return loop.LoopBench(tmp_path, {"name": "tt", "vdd": 0.7}, lambda name, value: None)


def followed(shift, tau_cycles, count=40, step=10, ratio=16.3):
    """Ring cycles at each reference edge of a loop that follows a late reference edge."""
    indices = 100 + np.arange(count)
    phases = []
    for position, index in enumerate(indices):
        lag = shift * np.exp(-(index - 100 - step) / tau_cycles) if index >= 100 + step else 0.0
        phases.append(7.0 + ratio * position + lag * ratio / loop.REF_PERIOD)
    edges = 1e-9 + loop.REF_PERIOD * np.arange(count) + np.where(indices >= 100 + step, shift, 0.0)
    return indices, edges, np.array(phases)


def test_phase_step_settling_and_peak_in_both_signs(tmp_path):
    bench = bench_at(tmp_path)
    for shift in (20e-12, -20e-12):
        indices, edges, phases = followed(shift, 20.0)
        figures = bench.response(indices, edges, phases, 110, shift, None, "step")
        assert figures["peak"] == pytest.approx(20e-12, rel=1e-6)
        assert figures["settle"] == pytest.approx(20 * np.log(1 / 0.3) * loop.REF_PERIOD, abs=loop.REF_PERIOD)
        assert figures["left_pct"] == pytest.approx(100 * np.exp(-29 / 20.0), rel=1e-3)
    assert (tmp_path / "step_response.csv").read_text().startswith("cycle,time_s,deviation_s")


def test_phase_step_that_has_not_settled_has_no_settling_time(tmp_path):
    bench = bench_at(tmp_path)
    for shift in (20e-12, -20e-12):
        indices, edges, phases = followed(shift, 200.0)
        figures = bench.response(indices, edges, phases, 110, shift, None, "step")
        assert figures["settle"] is None and "not settled" in figures["unsettled"]
        assert figures["left_pct"] == pytest.approx(100 * np.exp(-29 / 200.0), rel=1e-3)
        assert figures["peak"] == pytest.approx(20e-12, rel=1e-6)
    indices, edges, phases = followed(20e-12, 20.0)
    with pytest.raises(MeasurementError):
        bench.response(indices, edges, phases, 150, 20e-12, None, "step")


def test_model_takes_the_step_counted_from_its_own_placed_edge(tmp_path):
    bench = bench_at(tmp_path)
    bench.placed, bench.shift = 30, 20e-12
    taken = {}
    bench.model_step = lambda name, offset, shift, step_cycle, applied, cycles, drift=0.0: taken.update(
        step=step_cycle, applied=applied, cycles=cycles, drift=drift)
    run = synthetic_run()
    bench.model_response(run)
    assert taken == {"step": 30 + 40 - 28, "applied": None, "cycles": loop.RESPONSE_CYCLES, "drift": 0.0}
    bench.model_response(run, offset=1e-4)
    assert taken["drift"] == 1e-4
    bench.applied = 45
    bench.model_response(run)
    assert taken["applied"] == 30 + 45 - 28
    run.stepped_cycle = None
    with pytest.raises(MeasurementError):
        bench.model_response(run)


def test_first_count_covers_the_logic_delay():
    # 1.8 ns at 4.075 GHz is 7.3 ring periods, so eight are added
    assert loop.first_count(6) == 14
    assert loop.first_count(6, frequency=2.8e9) == 6 + 6
    assert loop.first_count(0, frequency=1e9) == 2
    with pytest.raises(MeasurementError):
        loop.first_count(-1)
    with pytest.raises(MeasurementError):
        loop.first_count(6.5)


# ------------------------------------------------------------------------------
# the ring's frequency error fitted on the model
# ------------------------------------------------------------------------------
def test_offset_fit_known_answer():
    cycles = np.arange(6, dtype=float)
    model = 0.1e-12 * np.sin(cycles)
    gain = 1e-12 * (cycles - cycles.mean()) / 2e-4
    probed = model + 2e-4 * gain
    transistor = model + 1.3e-4 * gain
    assert loop.offset_fit(transistor, model, probed, 2e-4) == pytest.approx(1.3e-4)


def test_offset_fit_negative_error():
    cycles = np.arange(6, dtype=float)
    model = np.zeros(6)
    probed = 1e-12 * cycles
    transistor = -0.5e-12 * cycles
    assert loop.offset_fit(transistor, model, probed, 2e-4) == pytest.approx(-1e-4)


@pytest.mark.parametrize("transistor, model, probed, probe", [
    ([0.0, 1.0], [0.0, 0.0, 0.0], [0.0, 1.0], 2e-4),
    ([0.0, float("nan")], [0.0, 0.0], [0.0, 1.0], 2e-4),
    ([0.0, 1.0], [0.0, 0.0], [0.0, 0.0], 2e-4),
    ([0.0, 1.0], [0.0, 0.0], [0.0, 1.0], 0.0),
    ([1.0], [0.0], [1.0], 2e-4),
])
def test_offset_fit_refuses_garbled_input(transistor, model, probed, probe):
    with pytest.raises(MeasurementError):
        loop.offset_fit(transistor, model, probed, probe)


# ------------------------------------------------------------------------------
# run plan of the transistor run
# ------------------------------------------------------------------------------
PLAN = {"setup_half_fs": 125001, "link_half_fs": 500001, "first_offset_fs": 3970013, "step_after": 10,
        "step_fraction": -1, "step_shift_fs": -19629, "done_after": 13}


def test_plan_text_writes_the_words_in_order_with_the_closing_word():
    words = loop.plan_text(PLAN).split()
    assert len(words) == loop.PLAN_WORDS
    assert words[:3] == ["0001e849", "0007a121", "003c93dd"]
    assert words[4] == "ffffffff"
    assert int(words[5], 16) - (1 << 32) == -19629
    assert words[-1] == "600d5e75"


def test_plan_text_refuses_missing_extra_and_wide_words():
    with pytest.raises(ValueError):
        loop.plan_text({name: value for name, value in PLAN.items() if name != "done_after"})
    with pytest.raises(ValueError):
        loop.plan_text(dict(PLAN, release_count=2))
    with pytest.raises(ValueError):
        loop.plan_text(dict(PLAN, step_shift_fs=1 << 31))
    with pytest.raises(ValueError):
        loop.plan_text(dict(PLAN, link_half_fs=500001.0))
