# ------------------------------------------------------------------------------
# test_loop.py: known answers for the loop bench's measurements
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decks  # noqa: E402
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


def test_track_script_holds_the_track_gear_before_track():
    state = {"band": 5, "fine_full": 0x4410, "gear": 2, "norm": 0xd8, "phase": 33, "error": -3}
    lines, cycle = loop.track_script(state, 16.3, hold_gear=True)
    writes = [line.split() for line in lines if not line.startswith("#")]
    assert [int(words[0]) for words in writes] == list(range(len(writes)))
    table = {int(words[2], 16): int(words[3], 16) for words in writes}
    assert table[loop.GEAR_SET] == loop.TRACK_GEAR == 0
    assert table[host_script.OVERRIDE] == 0x04
    assert writes[-2][2] == f"{host_script.OVERRIDE:02x}"
    assert writes[-1] == [str(cycle), "W", "00", f"{loop.TRACK:04x}"]
    # the state given is left as it was, and without the hold no override is written
    assert state["gear"] == 2
    plain, _ = loop.track_script(state, 16.3)
    assert not any(line.split()[2] == f"{host_script.OVERRIDE:02x}" for line in plain if not line.startswith("#"))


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
    # a = 64 x 0.4 MHz / 250 MHz: sum a K_P = 0.0592 and product a K_I = 4e-4 per cycle,
    # so 1.945e6 and 12.86e6 per second at 250 MHz
    assert slow * 250e6 == pytest.approx(1.945e6, rel=0.01)
    assert fast * 250e6 == pytest.approx(12.86e6, rel=0.01)
    assert slow + fast == pytest.approx(64 * 0.4e6 / 250e6 * 148 / 256, rel=1e-9)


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
    deviation = loop.phase_deviation(phases, ratios, (0, 4))
    assert deviation[7] == pytest.approx(0.1)
    assert deviation[20] == pytest.approx(0.0)
    assert deviation[2] == pytest.approx(0.0)
    assert loop.phase_deviation([-value for value in phases], [-value for value in ratios], (0, 4))[7] == \
        pytest.approx(-0.1)
    # the rest level is the mean over the rest edges given
    assert loop.phase_deviation(phases, ratios, (5, 10))[20] == pytest.approx(-0.1)
    with pytest.raises(MeasurementError):
        loop.phase_deviation(phases, ratios[:-1], (0, 4))
    with pytest.raises(MeasurementError):
        loop.phase_deviation(phases[:5], ratios[:4], (0, 6))
    with pytest.raises(MeasurementError):
        loop.phase_deviation(phases, ratios, (4, 4))


def test_phase_deviation_uses_the_ratio_of_each_cycle():
    ratios = loop.ratios_from(list(range(10, 41)), 16.3, 16.31, 20)
    assert ratios[9] == 16.3 and ratios[10] == 16.31
    phases = [0.0]
    for ratio in ratios:
        phases.append(phases[-1] + ratio)
    assert loop.phase_deviation(phases, ratios, (0, 5)) == pytest.approx([0.0] * 31, abs=1e-12)
    wrong = loop.phase_deviation(phases, loop.ratios_from(list(range(10, 41)), 16.3, 16.31, 22), (0, 5))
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


def verilated_library(folder, outputs):
    """A stand-in for the Verilated logic: its library path and a header folder with these outputs."""
    headers = folder / "transistor_model_obj_dir"
    headers.mkdir()
    (headers / "inputs.h").write_text("VL_DATA(8,in_vec,3,0)\n")
    (headers / "outputs.h").write_text(outputs)
    return folder / "transistor_model.so", headers


def test_transistor_deck_uses_the_odd_delays(tmp_path):
    library, headers = verilated_library(tmp_path, "VL_DATA(16,control_vec,9,0)\nVL_DATA(,out_vec,31,0)\n")
    text = loop.transistor_deck(library, 50e-9, "4p", ["v(ref_in)"], half=0.3675)
    assert f"rise_delay={loop.ADC_DELAY} fall_delay={loop.ADC_DELAY}" in text
    assert f"delay={loop.COSIM_DELAY}" in text
    assert "Alogic [lclk_ref lck_div ld ldiv] [lband3 lband2 lband1 lband0 lring_en loe lsleep lrst lref ldone lm4" in text
    assert ".tran 4p 5.000000e-08 0 4p" in text
    assert "Adac_done [ldone] [done] logic_bridge" in text
    assert "stop when v(done) > 0.3675" in text
    for width in (9, 8):
        (headers / "outputs.h").write_text(f"VL_DATA(16,control_vec,{width - 1},0)\nVL_DATA(,out_vec,31,0)\n")
        with pytest.raises(Exception):
            loop.transistor_deck(library, 50e-9, "4p", ["v(ref_in)"])


def test_transistor_deck_gates_the_outputs_from_the_logic(tmp_path):
    library, _ = verilated_library(tmp_path, "VL_DATA(,out_vec,31,0)\nVL_DATA(16,control_vec,9,0)\n")
    text = loop.transistor_deck(library, 50e-9, "4p", ["v(ref_in)"])
    assert "Adac_oe [loe] [oe] logic_bridge" in text
    assert "Adac_sleep [lsleep] [sleep] logic_bridge" in text
    assert "Voe" not in text and "Vsleep" not in text
    assert "Alogic [lclk_ref lck_div ld ldiv] [lm4" in text
    assert "lb0 lband3 lband2 lband1 lband0 lring_en loe lsleep lrst lref ldone]" in text
    # the fits and the power deck hold the gate open with a source
    assert "\nVoe oe 0 {vdd}" in decks.core_instance()
    assert "Voe" not in decks.core_instance(output_enable=False)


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
    received = reference + 25e-12
    divider = np.concatenate(([97e-9 + 0.3e-9], received + lead))
    decision = np.zeros_like(time)
    for edge in reference:
        decision[(time >= edge + 2e-9) & (time < edge + 6e-9)] = 0.7 if lead < 0 else 0.0
    data = {"v(ref_in)": square(time, reference, 2e-9), loop.RECEIVED: square(time, received, 2e-9),
            "v(div)": square(time, divider, 2e-9),
            "v(d)": decision, "v(c0)": square(time, clock, 0.125e-9),
            "v(divout)": square(time, divider - 0.2e-9, 2.5e-9)}
    bits = 16
    for index in range(5):
        data[f"v(m{index})"] = np.full_like(time, 0.7 if (bits >> index) & 1 else 0.0)
    text = ("release 2 96000000\nplaced 28 97301000\nstepped 40 149000000\nloop 150000000 3 0 20900 315621\n"
            "fine 0 0\nfine 20000000 300\n")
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


def test_received_edges_follow_their_reference_edges():
    reference = np.array([1e-9, 5e-9, 9e-9])
    received = np.array([0.03e-9, 1.03e-9, 5.02e-9, 9.04e-9])
    assert loop.received_edges(reference, received) == pytest.approx([1.03e-9, 5.02e-9, 9.04e-9])
    with pytest.raises(MeasurementError):
        loop.received_edges(reference, received[:-1])
    with pytest.raises(MeasurementError):
        loop.received_edges(reference, np.array([1.03e-9, 5.5e-9, 9.04e-9]))
    with pytest.raises(MeasurementError):
        loop.received_edges(reference, np.array([]))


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


RATIO = 16.3
FREQUENCY = RATIO / loop.REF_PERIOD


def stepped_ring(shift=20e-12, change=0.0, slow=625e-6, step=12, count=40, wiggle=0.0):
    """Edges and ring cycles of a ring that slows by slow for eight cycles after a step at edge step.

    The reference's edges from step on come shift late and each period is
    change longer; wiggle adds a period-8 square wave to the ring's phase
    before the step, in seconds.
    """
    index = np.arange(count)
    late = np.where(index >= step, shift + (index - step) * change, 0.0)
    edges = 1e-9 + loop.REF_PERIOD * index + late
    start, stop = 1e-9 + loop.REF_PERIOD * (step + 1), 1e-9 + loop.REF_PERIOD * (step + 9)
    lost = slow * np.clip(np.minimum(edges, stop) - start, 0.0, None)
    square = np.where((index % 8) < 4, wiggle / 2, -wiggle / 2) * (index < step)
    phases = 7.0 + FREQUENCY * (edges - 1e-9 - lost + square)
    return edges, phases


def test_ring_frequency_of_a_fast_ring_ignores_late_reference_edges():
    edges, _ = stepped_ring(change=0.2e-12)
    phases = 3.0 + FREQUENCY * (1 + 1e-4) * edges
    found = loop.ring_frequency(edges, phases, np.full(edges.size - 1, RATIO))
    assert found.size == edges.size - loop.FREQUENCY_SPAN
    assert found == pytest.approx(np.full(found.size, 1e-4), abs=1e-9)
    # against a ratio that rose by 1e-4 the same ring is on frequency
    assert loop.ring_frequency(edges, phases, np.full(edges.size - 1, RATIO * (1 + 1e-4))) == \
        pytest.approx(np.zeros(found.size), abs=1e-9)


def test_ring_frequency_refuses_garbled_input():
    edges, phases = stepped_ring()
    ratios = np.full(edges.size - 1, RATIO)
    with pytest.raises(MeasurementError):
        loop.ring_frequency(edges[:-1], phases, ratios)
    with pytest.raises(MeasurementError):
        loop.ring_frequency(edges, phases, ratios[:-1])
    with pytest.raises(MeasurementError):
        loop.ring_frequency(edges[:4], phases[:4], ratios[:3])
    with pytest.raises(MeasurementError):
        loop.ring_frequency(edges[::-1], phases, ratios)
    phases[5] = np.nan
    with pytest.raises(MeasurementError):
        loop.ring_frequency(edges, phases, ratios)


def test_step_response_of_a_ring_that_takes_up_a_phase_step_in_both_signs():
    for sign in (1, -1):
        edges, phases = stepped_ring(shift=sign * 20e-12, slow=sign * 625e-6)
        figures = loop.step_response(edges, phases, np.full(edges.size - 1, RATIO), 12, sign * 20e-12, FREQUENCY)
        assert figures["deviation"][12] == pytest.approx(sign * 20e-12, abs=1e-16)
        assert figures["peak"] == pytest.approx(20e-12, abs=1e-15)
        assert figures["frequency_peak"] == pytest.approx(625e-6, rel=1e-6)
        assert figures["frequency"][12 + 4] == pytest.approx(-sign * 625e-6, rel=1e-6)
        assert figures["wander"] == pytest.approx(0.0, abs=1e-18)
        # 20 ps taken up at 2.5 ps a cycle from edge 13: within 6 ps after 6.6 cycles
        assert figures["settle"] == pytest.approx(6.6 * loop.REF_PERIOD, abs=0.02 * loop.REF_PERIOD)
        assert figures["left_pct"] == pytest.approx(0.0, abs=1e-6)
        assert figures["start"] == edges[12]


def test_step_response_wander_and_an_unsettled_ring():
    edges, phases = stepped_ring(wiggle=0.8e-12, slow=300e-6)
    figures = loop.step_response(edges, phases, np.full(edges.size - 1, RATIO), 12, 20e-12, FREQUENCY)
    assert figures["wander"] == pytest.approx(0.8e-12, rel=1e-6)
    assert figures["frequency_wander"] == pytest.approx(2 * 0.8e-12 / (4 * loop.REF_PERIOD), rel=1e-6)
    assert figures["settle"] is None and "not settled" in figures["unsettled"]
    assert figures["left_pct"] == pytest.approx(100 * (20e-12 - 300e-6 * 8 * loop.REF_PERIOD) / 20e-12, rel=1e-6)


def test_step_response_needs_a_limit_cycle_before_the_step_and_a_record_after():
    edges, phases = stepped_ring()
    ratios = np.full(edges.size - 1, RATIO)
    with pytest.raises(MeasurementError):
        loop.step_response(edges, phases, ratios, loop.LIMIT_CYCLE - 1, 20e-12, FREQUENCY)
    with pytest.raises(MeasurementError):
        loop.step_response(edges, phases, ratios, edges.size - 1, 20e-12, FREQUENCY)
    phases[20] = np.inf
    with pytest.raises(MeasurementError):
        loop.step_response(edges, phases, ratios, 12, 20e-12, FREQUENCY)


# ------------------------------------------------------------------------------
# the step's edge, gears and plan
# ------------------------------------------------------------------------------
def test_turn_edge_is_the_first_edge_after_d_turns_up():
    decisions = [1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1]
    # D turned up on edge 6, so edge 7 is the first to see it
    assert loop.turn_edge(decisions, 2) == 7
    assert loop.turn_edge(decisions, 7) == 7
    assert loop.turn_edge(decisions, 8) == 15
    # a turn down is not a turn up
    assert loop.turn_edge([0, 1, 1, 0, 0, 1], 3) == 6


def test_turn_edge_fails_without_a_turn_or_on_garbled_decisions():
    with pytest.raises(MeasurementError):
        loop.turn_edge([1, 1, 0, 0, 0, 0], 2)
    with pytest.raises(MeasurementError):
        loop.turn_edge([0, 1, 1, 0, 0, 1], 7)
    with pytest.raises(MeasurementError):
        loop.turn_edge([0, 2, 0, 1], 2)
    with pytest.raises(MeasurementError):
        loop.turn_edge([0, -1, 0, 1], 2)
    with pytest.raises(MeasurementError):
        loop.turn_edge([0, 1, 0, 1], 1)


def test_gear_changes_after_a_time_from_either_kind_of_trace():
    every_edge = [(1e-9, 3), (2e-9, 0), (3e-9, 0), (4e-9, 1), (5e-9, 1), (6e-9, 0)]
    assert loop.gear_changes(every_edge, 2.5e-9) == [(4e-9, 0, 1), (6e-9, 1, 0)]
    assert loop.gear_changes(every_edge, 1.5e-9) == [(2e-9, 3, 0), (4e-9, 0, 1), (6e-9, 1, 0)]
    assert loop.gear_changes(every_edge, 7e-9) == []
    changes_only = [(1e-9, 0), (40e-9, 2)]
    assert loop.gear_changes(changes_only, 30e-9) == [(40e-9, 0, 2)]


def test_gear_changes_refuse_an_empty_or_garbled_trace():
    with pytest.raises(MeasurementError):
        loop.gear_changes([], 0.0)
    with pytest.raises(MeasurementError):
        loop.gear_changes([(2e-9, 0), (1e-9, 1)], 0.0)
    with pytest.raises(MeasurementError):
        loop.gear_changes([(1e-9, 0), (2e-9, 4)], 0.0)
    with pytest.raises(MeasurementError):
        loop.gear_changes([(float("nan"), 0)], 0.0)


NOMINAL_FIGURES = {"settle": 100e-9, "peak": 20e-12, "frequency_peak": 400e-6}


def test_sensitivity_takes_the_smaller_of_the_largest_moves_in_both_orders():
    slow = {"settle": 140e-9, "peak": 20.4e-12, "frequency_peak": 330e-6}
    fast = {"settle": 80e-9, "peak": 20.2e-12, "frequency_peak": 460e-6}
    assert loop.sensitivity_pct(NOMINAL_FIGURES, [slow, fast]) == pytest.approx(20.0)
    assert loop.sensitivity_pct(NOMINAL_FIGURES, [fast, slow]) == pytest.approx(20.0)
    assert loop.sensitivity_pct(NOMINAL_FIGURES, [slow]) == pytest.approx(40.0)
    # the frequency peak is the largest move here
    assert loop.sensitivity_pct(NOMINAL_FIGURES, [dict(NOMINAL_FIGURES, frequency_peak=200e-6)]) == \
        pytest.approx(50.0)


def test_sensitivity_refuses_missing_figures():
    with pytest.raises(MeasurementError):
        loop.sensitivity_pct(NOMINAL_FIGURES, [])
    with pytest.raises(MeasurementError):
        loop.sensitivity_pct(NOMINAL_FIGURES, [dict(NOMINAL_FIGURES, settle=None)])
    with pytest.raises(MeasurementError):
        loop.sensitivity_pct(dict(NOMINAL_FIGURES, peak=0.0), [NOMINAL_FIGURES])
    with pytest.raises(MeasurementError):
        loop.sensitivity_pct(NOMINAL_FIGURES, [{"settle": 1e-7, "peak": 2e-11}])


def test_scaled_local_fit_keeps_the_settled_frequency():
    local = {"band": 5, "f0": 3.95e9, "k1": 0.5e6, "k2": -50.0}
    scaled = loop.scaled_local(local, 300.0, 0.7)

    def frequency(fit, code):
        return fit["f0"] + fit["k1"] * code + fit["k2"] * code ** 2

    assert frequency(scaled, 300.0) == pytest.approx(frequency(local, 300.0), rel=1e-12)
    assert loop.LoopBench.kdco_at(scaled, 300.0) == pytest.approx(0.7 * loop.LoopBench.kdco_at(local, 300.0))
    assert scaled["band"] == 5
    with pytest.raises(MeasurementError):
        loop.scaled_local(local, 300.0, 0.0)


def planned_bench(tmp_path, tails, settles):
    bench = bench_at(tmp_path)
    bench.placed, bench.first_offset = 30, 3.9e-9
    bench.settled = {"fine_full": 300 * 64, "norm": 210}
    bench.local = {"band": 6, "f0": 3.7e9, "k1": 0.49e6, "k2": 0.0}
    bench.model_turn = lambda name, first_offset, offset=0.0, model=None: 43
    bench.model_for = lambda scale=1.0: None
    steps = {}

    def model_step(name, first_offset, edge, change, offset=0.0, model=None, record=loop.PLAN_CYCLES):
        sign = 1 if change > 0 else -1
        steps[sign] = (edge, change)
        return {"deviation": np.full(20, tails[sign]), "settle": settles[sign], "step_cycle": 13}

    bench.model_step = model_step
    return bench, steps


def test_plan_keeps_the_sign_with_the_smaller_tail_in_both_orders(tmp_path):
    slow, _ = loop.loop_poles(0.49e6, 210)
    for kept in (1, -1):
        tails = {kept: 2e-12, -kept: -7e-12}
        # the other sign passes the band first, on its way to the larger tail
        bench, steps = planned_bench(tmp_path, tails, {kept: 150e-9, -kept: 80e-9})
        first, second = bench.plan()
        assert np.sign(bench.change) == kept
        assert abs(bench.change) == pytest.approx(loop.period_change(bench.shift, slow))
        assert bench.record == loop.record_cycles(150e-9)
        assert first["settle"] == 150e-9 and second["settle"] == 80e-9
        assert steps[1][0] == steps[-1][0] == 43


def test_plan_fails_when_the_kept_sign_never_settles(tmp_path):
    bench, _ = planned_bench(tmp_path, {1: 2e-12, -1: -7e-12}, {1: None, -1: 80e-9})
    with pytest.raises(MeasurementError):
        bench.plan()
    assert bench.record == loop.UNPLANNED_RECORD and bench.change > 0


def test_tail_is_the_mean_over_the_last_limit_cycle():
    assert loop.tail([9.0] * 5 + [-2.0, -1.0] * 4) == pytest.approx(1.5)
    assert loop.tail([9.0] * 5 + [2.0, 1.0] * 4) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        loop.tail([1.0] * 7)
    with pytest.raises(MeasurementError):
        loop.tail([1.0] * 7 + [float("nan")])


def test_record_and_period_change_of_the_plan():
    assert loop.record_cycles(96e-9) == int(np.ceil(1.2 * 24)) + loop.RECORD_EXTRA
    assert loop.record_cycles(0.0) == loop.RECORD_EXTRA
    with pytest.raises(MeasurementError):
        loop.record_cycles(None)
    with pytest.raises(MeasurementError):
        loop.record_cycles(float("nan"))
    slow, _ = loop.loop_poles(0.4e6, 256)
    change = loop.period_change(14.7e-12, slow)
    assert change == pytest.approx(14.7e-12 * slow, abs=2e-15)
    assert round(change * 1e15) % 4 == 0
    with pytest.raises(MeasurementError):
        loop.period_change(-14.7e-12, slow)
    with pytest.raises(MeasurementError):
        loop.period_change(14.7e-12, 0.0)


def test_loop_takes_its_gains_from_the_loop_equations():
    import loop_equations
    assert loop.K_P is loop_equations.K_P and loop.K_I is loop_equations.K_I
    assert loop.NORM_UNITY == loop_equations.NORM_UNITY


class Decided:
    def __init__(self, decisions):
        self.decisions = np.asarray(decisions)


def test_model_turn_finds_its_step_edge_from_a_run_without_the_step(tmp_path):
    bench = bench_at(tmp_path)
    bench.placed = 30
    decisions = np.zeros(70, dtype=int)
    decisions[36:42] = [0, 1, 1, 1, 0, 0]
    decisions[42] = 1
    asked = {}

    def model_run(name, first_offset, last, step=None, offset=0.0, model=None):
        asked.update(last=last, step=step, offset=offset)
        return Decided(decisions), None, None

    bench.model_run = model_run
    assert bench.model_turn("rest", 4e-9, offset=1e-5) == 43
    assert asked == {"last": 30 + loop.STEP_AFTER_PLACED + loop.TURN_WAIT, "step": None, "offset": 1e-5}
    decisions[:] = 1
    with pytest.raises(MeasurementError):
        bench.model_turn("rest", 4e-9)


def test_predicted_cycles_follow_the_rail_pole_through_a_code_step():
    local = {"band": 5, "f0": 3.9e9, "k1": 0.5e6, "k2": -50.0}
    pole = 30e6
    tau = 1 / (2 * np.pi * pole)
    codes = [(0.0, 300), (20e-9, 310)]
    low, high = (local["f0"] + local["k1"] * code + local["k2"] * code ** 2 for code in (300, 310))
    # from 20 ns the frequency rises from low to high with tau
    expected = high * 30e-9 - (high - low) * tau * (1 - np.exp(-30e-9 / tau)) + low * 10e-9
    assert loop.predicted_cycles(codes, local, pole, 10e-9, 50e-9) == pytest.approx(expected, rel=1e-12)
    # a window wholly after the step starts with what is left of the rail's transient
    late = high * 20e-9 - (high - low) * tau * np.exp(-10e-9 / tau) * (1 - np.exp(-20e-9 / tau))
    assert loop.predicted_cycles(codes, local, pole, 30e-9, 50e-9) == pytest.approx(late, rel=1e-12)


def test_ring_error_of_a_ring_that_runs_fast_at_the_codes_it_ran():
    local = {"band": 5, "f0": 3.9e9, "k1": 0.5e6, "k2": -50.0}
    codes = [(0.0, 300), (10e-9, 301), (14e-9, 299), (18e-9, 300)]
    for error in (3e-5, -3e-5):
        moments = np.linspace(0.0, 60e-9, 6001)
        cycles = [loop.predicted_cycles(codes, local, 30e6, 1e-15, moment) if moment > 1e-15 else 0.0
                  for moment in moments]
        clock = np.interp(np.arange(1.0, (1 + error) * cycles[-1] - 1), (1 + error) * np.array(cycles), moments)
        assert loop.ring_error(clock, codes, local, 30e6, 20e-9, 50e-9) == pytest.approx(error, abs=1e-7)


def test_ring_error_refuses_codes_after_the_window_or_out_of_order():
    local = {"band": 5, "f0": 3.9e9, "k1": 0.5e6, "k2": 0.0}
    clock = np.arange(0.0, 60e-9, 0.25e-9)
    with pytest.raises(MeasurementError):
        loop.ring_error(clock, [], local, 30e6, 20e-9, 50e-9)
    with pytest.raises(MeasurementError):
        loop.ring_error(clock, [(25e-9, 300)], local, 30e6, 20e-9, 50e-9)
    with pytest.raises(MeasurementError):
        loop.ring_error(clock, [(0.0, 300), (10e-9, 301), (5e-9, 302)], local, 30e6, 20e-9, 50e-9)
    with pytest.raises(MeasurementError):
        loop.ring_error(clock, [(0.0, 300)], local, 30e6, 50e-9, 20e-9)
    with pytest.raises(MeasurementError):
        loop.ring_error(clock, [(0.0, 1500)], local, 30e6, 20e-9, 50e-9)
    with pytest.raises(MeasurementError):
        loop.ring_error(clock, [(0.0, 300)], local, 30e6, 20e-9, 70e-9)


def test_fine_trace_from_a_log():
    text = "fine 0 0\nloop 61001403 0 0 17408 314573\r Reference value :  5.71e-08fine 61036410 272\n"
    assert loop.fine_trace(text) == [(0.0, 0), (pytest.approx(61.03641e-9), 272)]
    with pytest.raises(MeasurementError):
        loop.fine_trace("loop 61001403 0 0 17408 314573\n")
    with pytest.raises(MeasurementError):
        loop.fine_trace("fine 0 0\nfine 12 x\n")


def test_ring_offset_is_measured_over_the_compared_cycles(tmp_path):
    bench = bench_at(tmp_path)
    run = synthetic_run()
    bench.settled = {"band": 5}
    bench.local = {"band": 5, "f0": 4.0e9 - 300 * 0.5e6, "k1": 0.5e6, "k2": 0.0}
    bench.fits = {"rail_pole": 30e6}
    # the synthetic ring runs 4 GHz at code 300, as the fit says, within the 1 ps grid of its record
    matched = bench.ring_offset(run)
    assert matched == pytest.approx(0.0, abs=3e-5)
    bench.local = dict(bench.local, f0=bench.local["f0"] + 4e5)
    assert (1 + bench.ring_offset(run)) / (1 + matched) == pytest.approx(1 / (1 + 1e-4), abs=1e-9)
    bench.settled = {"band": 6}
    with pytest.raises(MeasurementError):
        bench.ring_offset(run)
    bench.settled = {"band": 5}
    run.stepped_cycle = run.placed_cycle + 4
    with pytest.raises(MeasurementError):
        bench.ring_offset(run)


def test_transistor_response_reads_the_step_edge_and_the_turn(tmp_path):
    bench = bench_at(tmp_path)
    run = synthetic_run()
    figures = bench.transistor_response(run)
    assert figures["step_cycle"] == 40 - 28
    # D stays at +1 in the synthetic run, so the record shows no turn
    assert figures["turned"] is False
    assert figures["gear_changes"] == []
    lines = (tmp_path / "transistor_response.csv").read_text().splitlines()
    assert lines[0] == "cycle,time_s,deviation_s"
    assert lines[1].startswith("-12,")
    run.stepped_cycle = None
    with pytest.raises(MeasurementError):
        bench.transistor_response(run)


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
# run plan of the transistor run
# ------------------------------------------------------------------------------
PLAN = {"setup_half_fs": 125001, "link_half_fs": 500001, "first_offset_fs": 3970013, "step_after": 10,
        "step_fraction": -1, "step_shift_fs": 14701, "step_half_fs": -84, "step_turn": 1, "record_after": 44,
        "done_after": 70}


def test_plan_text_writes_the_words_in_order_with_the_closing_word():
    words = loop.plan_text(PLAN).split()
    assert len(words) == loop.PLAN_WORDS
    assert words[:3] == ["0001e849", "0007a121", "003c93dd"]
    assert words[4] == "ffffffff"
    assert int(words[5], 16) == 14701
    assert int(words[6], 16) - (1 << 32) == -84
    assert words[7:10] == ["00000001", "0000002c", "00000046"]
    assert words[-1] == "600d5e75"


def test_plan_text_refuses_missing_extra_wide_and_impossible_words():
    with pytest.raises(ValueError):
        loop.plan_text({name: value for name, value in PLAN.items() if name != "done_after"})
    with pytest.raises(ValueError):
        loop.plan_text(dict(PLAN, release_count=2))
    with pytest.raises(ValueError):
        loop.plan_text(dict(PLAN, step_shift_fs=1 << 31))
    with pytest.raises(ValueError):
        loop.plan_text(dict(PLAN, link_half_fs=500001.0))
    for name, value in (("step_shift_fs", -14701), ("step_half_fs", 83), ("step_turn", 2), ("record_after", -1),
                        ("done_after", 0)):
        with pytest.raises(ValueError):
            loop.plan_text(dict(PLAN, **{name: value}))


def test_plan_words_match_the_verilog():
    text = (loop.BLOCKS / "transistor_model.v").read_text()
    assert f"localparam integer PLAN_WORDS = {loop.PLAN_WORDS};" in text
    for index, name in enumerate(loop.PLAN):
        assert f"{name.ljust(15)} = plan[{index}];" in text


# ------------------------------------------------------------------------------
# printed comparison
# ------------------------------------------------------------------------------
def printed_figures(function, *arguments):
    """The figures and failures that one of bench.py's printing steps gives."""
    found = {}
    failures = []
    function(*arguments, lambda name, value: found.update({name: value}), failures)
    return found, failures


def test_peak_error_is_the_larger_of_phase_and_frequency_in_both_orders():
    import bench
    transistor = {"settle": 100e-9, "peak": 25e-12, "frequency_peak": 300e-6}
    for model, expected in (({"settle": 110e-9, "peak": 26e-12, "frequency_peak": 240e-6}, 20.0),
                            ({"settle": 110e-9, "peak": 30e-12, "frequency_peak": 310e-6}, 20.0)):
        found, failures = printed_figures(bench.compare, transistor, model)
        assert found["peak_error_pct"] == pytest.approx(expected)
        assert found["settle_error_pct"] == pytest.approx(10.0)
        assert failures == []


def test_sensitivity_figure_needs_every_scale_settled():
    import bench
    nominal = dict(NOMINAL_FIGURES, step_cycle=13, gear_changes=[])
    slow = dict(nominal, settle=140e-9)
    fast = dict(nominal, settle=80e-9)
    found, failures = printed_figures(bench.sensitivity, nominal, {0.7: slow, 1.3: fast})
    assert found["agree_sensitivity_pct"] == pytest.approx(20.0)
    assert found["model_gain_07_move_pct"] == pytest.approx(40.0) and failures == []
    found, failures = printed_figures(bench.sensitivity, nominal, {0.7: slow, 1.3: "no turn of D"})
    assert "agree_sensitivity_pct" not in found and failures == ["model_gain_13: no turn of D"]
    found, failures = printed_figures(bench.sensitivity, nominal, {0.7: slow, 1.3: dict(fast, settle=None,
                                                                                         unsettled="not settled")})
    assert "agree_sensitivity_pct" not in found and len(failures) == 1
