# ------------------------------------------------------------------------------
# interpolator_core.py: interpolator INL measured in the whole core
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

import block_fits
import decks
import measure
import osc
import spice
import tuning

from measure import MeasurementError

TARGET        = block_fits.FIT_FREQUENCY
STEPS         = block_fits.STEPS_PER_PERIOD

# At modulus 8 the divider's output stayed high for five periods of eight (tt,
# ss and ff), which leaves the mixing node 2.25 periods to restore after code
# 63; the block deck's six-period cycle leaves 3.25. Modulus 10 leaves more.
MODULUS       = 10

# The ring starts 1.3 to 1.7 ns after its enable (tt, ss and ff), and the
# divider counts its first cycle from a running clock.
RELEASE       = 2.5e-9
CODE_START    = 50e-12

# Every code in turn, then code 0 again, whose edge after code 63 leaves the
# least time to restore the mixing node. The runs overlap by one code, so a
# code at the end of one run is measured again at the start of the next.
# Four runs side by side keep the model bench's wall time inside its limit
# at ff; two cost 10 % less CPU and twice the wall time.
CODES         = tuple(range(STEPS)) + (0,)
RUNS          = 4

# The interpolator takes its code on x5's rising edge, 1.5 periods after x0.
# Each change comes halfway between two of these edges, well clear of the
# flops' setup and hold, and the run fails if any change lies within GUARD
# periods of one.
CAPTURE       = 1.5
CHANGE_SHARE  = (CAPTURE + MODULUS / 2) / MODULUS
GUARD         = 1.0

VECTORS       = ["v(c0)", "v(x0)", "v(xcore.x5)", "v(div)"]
PHASES        = ["v(x0)"] + [f"v(xcore.x{index})" for index in range(1, 6)]


# ------------------------------------------------------------------------------
# schedule
# ------------------------------------------------------------------------------
def run_codes(codes=CODES, runs=RUNS):
    """The codes of each run, consecutive runs sharing their boundary code."""
    length = (len(codes) - 1) / runs
    if length != int(length) or length < 1:
        raise ValueError(f"{len(codes)} codes do not split into {runs} overlapping runs")
    length = int(length)
    return [list(codes[index * length:(index + 1) * length + 1]) for index in range(runs)]


def first_x0(period, first_periods, retimer_delay, release=RELEASE):
    """Expected first x0 edge: the divider launches it first_periods + 1 clock edges after the
    first one that follows its release, which lies half a period after it on average."""
    return release + (first_periods + 1.5) * period + retimer_delay


def code_changes(codes, first, period, modulus=MODULUS, share=CHANGE_SHARE, start=CODE_START):
    """(time, code) of every change: the first code from start, each later one share of a cycle after
    the expected x0 edge, so that the code of change k is taken in cycle k and forms the edge of k+1."""
    cycle = modulus * period
    return [(start, codes[0])] + [(first + (index - 1 + share) * cycle, code)
                                  for index, code in enumerate(codes) if index]


def stop_time(codes, first, period, modulus=MODULUS):
    """End of a run: half a cycle and a period after the x0 edge of the last code's edge."""
    cycle = modulus * period
    return first + (len(codes) + 0.5) * cycle + period


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------
def cycle_delays(clock, x0, capture, out, changes, modulus=MODULUS, guard=GUARD):
    """Delay from x0 to the output edge, and the cycle's step, for every code of one run.

    clock, x0, capture and out: rising edges of c0, x0, x5 and the
    interpolator's output; changes: (time, code) of the code sources, the
    first being the code held from the start. Cycle k runs from x0 edge k to
    k+1 and must hold exactly modulus clock edges and one capture edge; the
    code in force at that capture forms the one output edge in the first half
    of cycle k+1, and its step is period/64 of cycle k. Every change must
    lie guard periods or more from every capture edge, and the codes taken
    must be those of changes, in order. Returns found ({code: [(delay,
    step)]}) and the least distance of a change from a capture, in periods.
    """
    edges = [np.asarray(values, dtype=float) for values in (clock, x0, capture, out)]
    if not all(np.all(np.isfinite(values)) for values in edges):
        raise MeasurementError("an edge time that is not a number")
    if not all(np.all(np.diff(values) > 0) for values in edges):
        raise MeasurementError("edges out of order")
    clock, x0, capture, out = edges
    moments = np.array([moment for moment, _ in changes], dtype=float)
    if moments.size == 0 or not np.all(np.diff(moments) > 0):
        raise MeasurementError("code changes missing or out of order")
    codes = [code for _, code in changes]
    if x0.size < len(codes) + 1:
        raise MeasurementError(f"{x0.size} x0 edges for {len(codes)} codes")

    found = {}
    margin = np.inf
    for index, code in enumerate(codes):
        start, stop = x0[index], x0[index + 1]
        ticks = clock[(clock > start) & (clock < stop)]
        if ticks.size != modulus:
            raise MeasurementError(f"cycle {index} holds {ticks.size} clock edges, modulus {modulus}")
        period = (ticks[-1] - ticks[0]) / (modulus - 1)
        taken = capture[(capture > start) & (capture < stop)]
        if taken.size != 1:
            raise MeasurementError(f"cycle {index} holds {taken.size} capture edges")
        margin = min(margin, float(np.min(np.abs(moments - taken[0]))) / period)
        held = int(np.count_nonzero(moments < taken[0])) - 1
        if held != index:
            raise MeasurementError(f"cycle {index} takes change {held}, change {index} (code {code}) expected")
        edge = out[(out > stop) & (out < stop + modulus * period / 2)]
        if edge.size != 1:
            raise MeasurementError(f"code {code}: {edge.size} output edges in the first half of cycle {index + 1}")
        found.setdefault(int(code), []).append((float(edge[0] - stop), period / STEPS))
    if margin < guard:
        raise MeasurementError(f"a code change {margin:.2f} periods from a capture edge, {guard:g} needed")
    return found, margin


def spacing(clock, x_edges):
    """Mean time of x1..x4 after x0 less whole quarter periods, from the run's mean c0 period.

    Only x0 edges with two periods of record after them are taken, and each
    must be followed by one edge of every other output (block_fits.retimed_offsets).
    """
    clock = np.asarray(clock, dtype=float)
    x0 = np.asarray(x_edges[0], dtype=float)
    if x0.size == 0 or clock.size < 2:
        raise MeasurementError("no x0 or c0 edges")
    period = float(np.mean(np.diff(clock[clock > x0[0]])))
    complete = x0[x0 < clock[-1] - 2 * period]
    if complete.size == 0:
        raise MeasurementError("no x0 edge with two periods of record after it")
    offsets = block_fits.retimed_offsets([complete] + list(x_edges[1:]), period)
    return offsets[1:5] - period / 4 * np.arange(1, 5)


def inl_summary(errors):
    """Largest INL and half its peak-to-peak range, in steps."""
    errors = np.asarray(errors, dtype=float)
    if errors.size != STEPS or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"an INL of {errors.size} values, {STEPS} finite ones needed")
    return float(np.max(np.abs(errors))), float((np.max(errors) - np.min(errors)) / 2)


def merge(parts):
    """The cycles of every code over all runs."""
    found = {}
    for part in parts:
        for code, cycles in part.items():
            found.setdefault(code, []).extend(cycles)
    return found


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def deck(band, fine, changes, stop, step, guess=None):
    """The core at one code, the divider at MODULUS, the interpolator's code following changes."""
    weights = block_fits.bit_sources("w", [(moment, code & 15) for moment, code in changes], 0, 4)
    quadrants = block_fits.bit_sources("q", [(moment, code >> 4) for moment, code in changes], 0, 2)
    circuit = tuning.core_circuit([(tuning.ENABLE, band, fine)], guess, modulus=MODULUS, release=RELEASE,
                                  interpolator=f"{weights}\n{quadrants}")
    return f"""* interpolator codes {changes[0][1]} to {changes[-1][1]} in the core, band {band}, fine {fine}, modulus {MODULUS}
{circuit}
.save {" ".join(dict.fromkeys(VECTORS + PHASES))}
.tran {step} {stop:.6e} 0 {step}
{spice.control("wrdata waves.txt " + " ".join(dict.fromkeys(VECTORS + PHASES)))}
.end
"""


def measure_run(folder, corner, band, fine, codes, first, period, step, guess=None):
    """One run of codes in the core; returns found, the least change margin (see cycle_delays) and
    the spacing of x1..x4."""
    changes = code_changes(codes, first, period)
    stop = stop_time(codes, first, period)
    folder = spice.prepare_folder(folder, corner)
    spice.run(folder, deck(band, fine, changes, stop, step, guess), name="core", stop_ns=stop * 1e9)
    time, data = measure.read_wrdata(folder / "waves.txt", VECTORS + PHASES)
    half = corner["vdd"] / 2
    edges = {name: measure.crossings(time, data[name], half) for name in dict.fromkeys(VECTORS + PHASES)}
    edges = {name: values[values > RELEASE] if name != "v(c0)" else values for name, values in edges.items()}
    found, margin = cycle_delays(*(edges[name] for name in VECTORS), changes)
    return found, margin, spacing(edges["v(c0)"], [edges[name] for name in PHASES])


def measure_core_inl(base, corner, bands, step, guess=None):
    """INL of every code in the core at the code nearest TARGET in the band table.

    bands: the corner's band table; step: the largest time step of its core
    runs; guess: the core's solved operating point. The first x0 edge is
    expected from the divider's first count and the retimer's delay, which
    the retimer deck gives again here.
    """
    started = spice.thread_cpu()
    band, fine = osc.code_for(bands, TARGET)
    low, high = bands[band]
    frequency = low + (high - low) * fine / decks.FINE_FULL_SCALE
    period = 1 / frequency
    retimer, _, _ = block_fits.measure_retimer(block_fits.Runner(base, corner))
    first = first_x0(period, retimer["divider_first_periods"], retimer["retimer_delay"])

    parts = spice.parallel(lambda item: measure_run(base / f"codes{item[0]:02d}", corner, band, fine, item[1],
                                                    first, period, step, guess),
                           [(codes[0], codes) for codes in run_codes()])
    delay, errors, spread = block_fits.code_errors(merge(found for found, _, _ in parts), 1)
    largest, midrange = inl_summary(errors)
    offsets = np.mean([offsets for _, _, offsets in parts], axis=0)
    return {
        "interpolator_inl": errors,
        "interpolator_core_delay": delay,
        "interpolator_core_repeat": spread,
        "interpolator_inl_core_max": largest,
        "interpolator_inl_core_midrange": midrange,
        "change_margin": min(margin for _, margin, _ in parts),
        "spacing": [float(value) for value in offsets],
        "band": band,
        "fine": fine,
        "frequency": frequency,
        "cpu_minutes": (spice.thread_cpu() - started) / 60,
    }


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def bench(base, corner, report, note, step, band_parts):
    """The INL in the core beside the block figure that the model takes; writes interpolator_inl.csv.

    step: the largest time step of the core runs; band_parts: the band table's runs side by side.
    """
    base = Path(base)

    def core():
        point = tuning.operating_point(base / "point", corner)
        table = tuning.band_table(base / "tuning", corner, step, parts=band_parts, guess=point)
        return measure_core_inl(base / "core", corner, table, step, guess=point)

    def block():
        runner = block_fits.Runner(base / "blocks", corner)
        _, offsets, _ = block_fits.measure_retimer(runner)
        found, _ = block_fits.measure_interpolator(runner, offsets)
        return found["interpolator_inl"]

    inside, alone = spice.side_by_side(core, block)
    report("interpolator_inl_block_max_steps", float(np.max(np.abs(alone))))
    report("interpolator_inl_block_midrange_steps", float((np.max(alone) - np.min(alone)) / 2))
    report("interpolator_inl_core_max_steps", inside["interpolator_inl_core_max"])
    report("interpolator_inl_core_midrange_steps", inside["interpolator_inl_core_midrange"])
    report("interpolator_inl_difference_max_steps",
           float(np.max(np.abs(np.asarray(inside["interpolator_inl"]) - np.asarray(alone)))))
    report("interpolator_core_repeat_steps", inside["interpolator_core_repeat"])
    report("interpolator_core_delay_ps", inside["interpolator_core_delay"] * 1e12)
    report("interpolator_core_change_margin_periods", inside["change_margin"])
    for index, value in enumerate(inside["spacing"], start=1):
        report(f"interpolator_core_x{index}_offset_ps", value * 1e12)
    report("interpolator_core_spacing_error_ps", max(abs(value) for value in inside["spacing"]) * 1e12)
    report("interpolator_core_band", inside["band"])
    report("interpolator_core_fine_code", inside["fine"])
    report("interpolator_core_table_ghz", inside["frequency"] / 1e9)
    report("interpolator_core_cpu_minutes", inside["cpu_minutes"])
    note(f"interpolator_inl_core_*: transistors, the whole core at band {inside['band']}, fine code "
         f"{inside['fine']}, divider at modulus {MODULUS}, every code and code 0 after 63 in {RUNS} runs, "
         "each edge from div against its cycle's x0 in steps of that cycle's c0 period/64. "
         "interpolator_inl_block_*: the interpolator alone with ideal x0..x5 sources spaced as the "
         "retimer's outputs, every fourth code, which the model takes. interpolator_core_x*_offset_ps: "
         "mean time of each retimer output after x0 less its whole quarter periods")
    with open(base / "interpolator_inl.csv", "w") as handle:
        handle.write("code,core_steps,block_steps\n")
        for code, (value, figure) in enumerate(zip(inside["interpolator_inl"], alone)):
            handle.write(f"{code},{value:.4f},{figure:.4f}\n")
