# ------------------------------------------------------------------------------
# model_bench.py: behavioural loop figures at one corner
# ------------------------------------------------------------------------------
import copy
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import block_fits
import host_script
import measure
import model_loop
import noise
import spice
import tuning
from host_script import (BAND, BAND_SET, CMD, ERROR, ERROR_SET, FINE_FULL, FINE_SET, GEAR, GEAR_SET, KDCO, NORM,
                         NORM_SET, PHASE, PHASE_SET, START, STANDBY, STATUS, TRACK, WAKE, ratio_lines)

sys.path.insert(0, str(spice.ROOT / "model"))

import loop_equations  # noqa: E402
import noise_budget    # noqa: E402

FREF = 250e6
REF_PERIOD = 1 / FREF
RATIOS = (11.2, 16.0, 19.2)
FRACTIONAL = 14.7
SEEDS = (0, 1, 2, 3, 4)

# largest step of the transistor runs, 3 ps at ff, where the cold models stop a
# 4 ps run of the core within its first nanosecond
TUNING_STEP = "4p"
TUNING_STEPS = {"ff": "3p"}
# the band table in four runs side by side, each of four bands
BAND_PARTS = 4

# host script timing, in REF cycles after the chip reset's release
SETUP_CYCLE = 2
# A cold start that has not locked by COLD_STOP is reported as the run's span,
# a lower bound, so the span lies well above the specification's 20 us.
COLD_STOP = 26e-6
STATE_CYCLE = 5000
TRACK_SETTLE = 750

# bandwidth check: three reference phase tones, 1.5, 3 and 6 MHz
# The tones move the REF edge by at most 1.1 ps a cycle, a third of the one
# interpolator step a cycle that the FDC can follow at 4.8 GHz. Phase steps
# of 8 ps overloaded it (note "Bandwidth fitted to phase steps").
TONE_PERIODS = (12, 24, 48)
TONE_RECORD = 2000
TONE_LEAD = 250
TONE_AMPLITUDE = 4e-12
LOOP_SCALES = np.geomspace(0.5, 2.0, 241)

# relock after standby
DRIFT_TEMPERATURE = 10.0
STANDBY_CYCLE = 420
STANDBY_CYCLES = 60
RELOCK_SPAN = 3e-6

# fractional spurs at ratio 16
SPUR_FRACTIONS = (0.0043, 0.0131, 0.037, 0.1, 0.3)
SPUR_RECORD = 1024
SPUR_HARMONICS = 4

# The model's logic is clocked where the reference crosses half its swing,
# this long after each REF edge, while its divider counts from the REF edge.
LOGIC_DELAY = 0.5 * (REF_PERIOD - model_loop.REF_DROP)

STATE_REGISTERS = (BAND, FINE_FULL, GEAR, NORM, PHASE, ERROR, KDCO)


# ------------------------------------------------------------------------------
# host scripts
# ------------------------------------------------------------------------------
def read_lines(cycle, registers=STATE_REGISTERS):
    return host_script.read_lines(cycle, registers)


def cold_script(ratio, reads=False):
    lines = ratio_lines(SETUP_CYCLE, ratio) + [f"{SETUP_CYCLE + 3} W {CMD:02X} {START:04X}"]
    if reads:
        lines += read_lines(STATE_CYCLE)
    return lines


def track_script(ratio, state, fine_shift=0.0):
    """Close the loop at once from a state read back from the logic."""
    fine = int(round(state[FINE_FULL] + 64 * fine_shift))
    if not 0 <= fine <= 0xFFFF:
        raise ValueError(f"fine code {fine / 64:.1f} outside the DAC")
    writes = [(BAND_SET, state[BAND]), (FINE_SET, fine), (GEAR_SET, 0), (NORM_SET, state[NORM]),
              (PHASE_SET, state[PHASE]), (ERROR_SET, 0)]
    lines = ratio_lines(SETUP_CYCLE, ratio)
    cycle = SETUP_CYCLE + 3
    for address, value in writes:
        lines.append(f"{cycle} W {address:02X} {value:04X}")
        cycle += 1
    lines.append(f"{cycle} W {CMD:02X} {TRACK:04X}")
    return lines, cycle


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def status_changes(host_lines):
    """(time, STATUS) for every status line of the host, in order."""
    changes = []
    for moment, words in host_lines:
        parts = words.split()
        if parts[0] == "status":
            if len(parts) != 2:
                raise measure.MeasurementError(f"garbled status line: {words}")
            changes.append((moment, int(parts[1], 16)))
    return changes


def lock_time(host_lines, start):
    """Time from start until STATUS shows lock for good.

    The lock bit must be set in the last status line; the time is that of
    its last rise. A run that never locks, or loses lock for good, fails.
    """
    changes = [(moment, value) for moment, value in status_changes(host_lines) if moment >= start]
    if not changes:
        raise measure.MeasurementError("no status line after the start")
    if not changes[-1][1] & 1:
        raise measure.MeasurementError("the loop is not locked at the end of the run")
    rise = changes[-1][0]
    for moment, value in reversed(changes):
        if not value & 1:
            break
        rise = moment
    return rise - start


def register_reads(host_lines):
    """Last value read from each register address."""
    values = {}
    for moment, words in host_lines:
        parts = words.split()
        if parts[0] == "read":
            if len(parts) != 3:
                raise measure.MeasurementError(f"garbled read line: {words}")
            values[int(parts[1], 16)] = int(parts[2], 16)
    return values


def read_time(host_lines, address):
    """Time of the first read of an address: the edge at which the logic takes a write one cycle later."""
    for moment, words in host_lines:
        parts = words.split()
        if parts[0] == "read" and int(parts[1], 16) == address:
            return moment
    raise measure.MeasurementError(f"no read of register {address:02X}")


def quantizer_gain(differences, decisions, offset):
    """K_PQ = E{sgn(dt) dt} / E{dt^2}, with the sign taken from the decisions.

    dt is the quantizer's input, positive when the divider edge leads the
    reference by more than the offset (the case that gives a 1).
    "A 5 GHz Digital Fractional-N PLL Using a 1-bit Delta-Sigma
    Frequency-to-Digital Converter in 65 nm CMOS", Section II-B, eq. 6.
    """
    differences = np.asarray(differences, dtype=float)
    decisions = np.asarray(decisions)
    if differences.size != decisions.size or differences.size < 16:
        raise measure.MeasurementError("K_PQ needs at least 16 paired differences and decisions")
    if not np.all(np.isfinite(differences)):
        raise measure.MeasurementError("a difference that is not a number")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasurementError("a decision that is not 0 or 1")
    lead = -(differences + offset)
    power = float(np.mean(lead ** 2))
    if power <= 0:
        raise measure.MeasurementError("the quantizer's input is zero throughout")
    return float(np.mean((2 * decisions - 1) * lead)) / power


def tone_shifts(cycles, amplitude=TONE_AMPLITUDE, periods=TONE_PERIODS, record=TONE_RECORD):
    """REF edge shifts (s) of the tones, each a whole number of periods in a record of that many cycles."""
    index = np.arange(cycles)
    return sum(amplitude * np.sin(2 * math.pi * count * index / record) for count in periods)


def tone_frequencies(periods=TONE_PERIODS, record=TONE_RECORD):
    return np.array([count * FREF / record for count in periods])


def tone_transfer(delay, shifts, periods=TONE_PERIODS):
    """Output delay over reference shift at each tone, complex, from a record of whole periods."""
    delay = np.asarray(delay, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if delay.shape != shifts.shape or delay.size < 4 * max(periods):
        raise measure.MeasurementError("delays and shifts differ in length or are too short")
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(shifts))):
        raise measure.MeasurementError("a delay or shift that is not a number")
    index = np.arange(delay.size)
    turns = [np.exp(-2j * math.pi * count * index / delay.size) for count in periods]
    drives = np.array([np.sum(shifts * turn) for turn in turns])
    if np.max(np.abs(drives)) <= 0 or np.min(np.abs(drives)) < 0.1 * np.max(np.abs(drives)):
        raise measure.MeasurementError("a tone is missing from the reference shifts")
    return np.array([np.sum(delay * turn) for turn in turns]) / drives


def model_transfer(k_dco, norm, k_pq, rail_pole, ratio, frequencies, scale=1.0):
    """Closed loop of the loop equations at the frequencies given, with the loop gain scaled."""
    return loop_equations.response(k_dco * scale, norm, k_pq, 0, loop_equations.DELAY_CYCLES, rail_pole, ratio,
                                   frequencies=frequencies)["closed_loop"]


def fitted_scale(transfer, model, scales=LOOP_SCALES):
    """Loop-gain scale whose closed loop is nearest, by least squares, to the transfer measured.

    model(scale) gives the loop equations' closed loop at the tones. The
    error is a parabola in the log of the scale around its least, so the
    scale is placed between grid points.
    """
    transfer = np.asarray(transfer)
    if transfer.size == 0 or not np.all(np.isfinite(transfer)):
        raise measure.MeasurementError("a transfer that is not a number")
    errors = np.array([float(np.sum(np.abs(transfer - model(scale)) ** 2)) for scale in scales])
    index = int(np.argmin(errors))
    if index in (0, len(scales) - 1):
        raise measure.MeasurementError("the best loop-gain scale lies at the end of the range searched")
    low, middle, high = errors[index - 1:index + 2]
    curve = low - 2 * middle + high
    shift = 0.5 * (low - high) / curve if curve > 0 else 0.0
    step = math.log(scales[index + 1] / scales[index])
    return float(scales[index] * math.exp(shift * step))


def extremes(figures):
    """Least and largest bandwidth and largest peaking over (bandwidth, peaking) pairs."""
    figures = list(figures)
    if not figures:
        raise measure.MeasurementError("no bandwidth figures")
    bandwidths = [bandwidth for bandwidth, _ in figures]
    return min(bandwidths), max(bandwidths), max(peaking for _, peaking in figures)


def output_delay(reference_shift, phase, ratio, start=0):
    """Delay (s) of the oscillator's edges at each REF edge, from its held phase (cycles).

    The phase is held at each REF edge, so an oscillator that follows a
    REF edge moved by x shows no change; its edges are then x late.
    """
    phase = np.asarray(phase, dtype=float)
    reference_shift = np.asarray(reference_shift, dtype=float)
    if phase.size != reference_shift.size:
        raise measure.MeasurementError("phase and reference shift differ in length")
    cycles = np.arange(start, start + phase.size, dtype=float)
    deviation = phase - ratio * cycles
    deviation = deviation - np.mean(deviation)
    return reference_shift - deviation / (ratio * FREF)


def spur_offsets(fraction, harmonics=SPUR_HARMONICS):
    """Offsets of the fractional spur and its harmonics, folded into 0 .. fref/2."""
    offsets = []
    for harmonic in range(1, harmonics + 1):
        offset = (harmonic * fraction * FREF) % FREF
        offset = min(offset, FREF - offset)
        if offset > 0:
            offsets.append(offset)
    if not offsets:
        raise measure.MeasurementError(f"fraction {fraction} has no spur offset")
    return offsets


def fractional_spur(phase, ratio, offsets):
    """Largest spur (dBc) at the offsets given, from the oscillator's phase held at REF edges.

    phase: cycles at successive REF edges. Each offset is fitted as a
    sinusoid, with an offset and a trend, by least squares; a line of A rad
    peak in the phase is a spur of 20 log10(A/2) dBc.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.size < 64 or not np.all(np.isfinite(phase)):
        raise measure.MeasurementError("too few or unreadable phase samples")
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or np.any(offsets <= 0) or np.any(offsets >= FREF / 2):
        raise measure.MeasurementError("spur offsets must lie between 0 and fref/2")
    cycles = np.arange(phase.size, dtype=float)
    radians = 2 * math.pi * (phase - ratio * cycles)
    moments = cycles * REF_PERIOD
    columns = [np.ones_like(moments), cycles / cycles[-1], (cycles / cycles[-1]) ** 2]
    for offset in offsets:
        columns += [np.cos(2 * math.pi * offset * moments), np.sin(2 * math.pi * offset * moments)]
    fitted, _, _, _ = np.linalg.lstsq(np.array(columns).T, radians, rcond=None)
    amplitude = np.hypot(fitted[3::2], fitted[4::2])
    index = int(np.argmax(amplitude))
    if amplitude[index] <= 0:
        raise measure.MeasurementError("no line at any spur offset")
    return 20 * math.log10(amplitude[index] / 2), float(offsets[index])


def model_first_count(fitted, ratio):
    """The model divider's first count at a ratio, for a count fitted from the divider's release.

    A first edge that the model's count puts inside LOGIC_DELAY would come
    before the logic releases the divider and be lost, so the count is
    lengthened by the ring periods of that delay. The first edge then comes
    the fitted count after the release, within a ring period, as on
    transistors.
    """
    if fitted < 0 or fitted != int(fitted):
        raise measure.MeasurementError(f"first count {fitted} of the divider fit")
    return int(fitted) + math.ceil(LOGIC_DELAY * ratio * FREF)


def temperature_header(text, temperature):
    """A run header with its temperature lines, if any, replaced by one at the temperature given."""
    lines = [line for line in text.splitlines() if not re.match(r"\s*\.temp\b", line, re.IGNORECASE)]
    return "\n".join(lines + [f".temp {temperature:g}"]) + "\n"


# ------------------------------------------------------------------------------
# the bench
# ------------------------------------------------------------------------------
class ModelBench:
    def __init__(self, base, corner, report, note):
        self.base = Path(base)
        self.corner = corner
        self.report = report
        self.note = note
        self.failures = []
        self.fitted_first = None

    def at_ratio(self, loop, ratio):
        """Set the model divider's first count for runs at this ratio."""
        if self.fitted_first is not None:
            loop.fits["divider_first_periods"] = model_first_count(self.fitted_first, ratio)
        return loop

    def copy_at(self, loop, ratio):
        """A copy of the loop for runs at this ratio beside others, with its own fits and count of misses."""
        loop = copy.copy(loop)
        loop.fits = dict(loop.fits)
        loop.missed = 0
        return self.at_ratio(loop, ratio)

    # --------------------------------------------------------------------------
    # transistor parts
    # --------------------------------------------------------------------------
    @property
    def step(self):
        return TUNING_STEPS.get(self.corner["name"], TUNING_STEP)

    def fits(self):
        def tuned():
            started = spice.thread_cpu()
            point = tuning.operating_point(self.base / "tuning" / "point", self.corner)
            table = tuning.band_table(self.base / "tuning", self.corner, self.step, parts=BAND_PARTS, guess=point)
            return table, (spice.thread_cpu() - started) / 60

        def blocks():
            return block_fits.measure_blocks(self.base / "blocks", self.corner, self.report)

        def sources():
            return noise.measure_sources(self.base / "noise", self.corner, self.report)

        # the band table, the block figures and the noise sources side by side
        (table, minutes), blocks, self.sources = spice.side_by_side(tuned, blocks, sources)
        for band, (low, high) in enumerate(table):
            self.report(f"band{band:02d}_low_ghz", low / 1e9)
            self.report(f"band{band:02d}_high_ghz", high / 1e9)
        self.report("tuning_cpu_minutes", minutes)
        self.note(f"band table: core netlist, transistors, {self.step} largest step, in {BAND_PARTS} runs")
        fits = dict(blocks)
        fits["bands"] = table
        return fits

    def temperature_drift(self, band, fine):
        """Relative frequency change for DRIFT_TEMPERATURE at the corner, on transistors.

        Both runs are the oscillator with its own loads at the locked band and
        fine code, a half of the change below and above the corner's
        temperature, so the deck's own error and its start-up leave the
        difference.
        """
        started = spice.thread_cpu()
        source = os.environ.get("SIGNOFF_HEADER")
        text = Path(source).read_text() if source else spice.header_text(self.corner)

        def one(setting):
            name, delta = setting
            folder = self.base / f"drift_{name}"
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "temperature_header.sp"
            header.write_text(temperature_header(text, self.corner["temp"] + delta))
            return tuning.change_frequency(folder / "osc", self.corner, band, fine, header=header)

        found = spice.parallel(one, [("cool", -DRIFT_TEMPERATURE / 2), ("warm", DRIFT_TEMPERATURE / 2)])
        drift = (found[1] - found[0]) / (0.5 * (found[0] + found[1]))
        self.report("drift_cool_ghz", found[0] / 1e9)
        self.report("drift_warm_ghz", found[1] / 1e9)
        self.report("drift_ppm", drift * 1e6)
        self.report("drift_cpu_minutes", (spice.thread_cpu() - started) / 60)
        self.note(f"drift_ppm: frequency change for a {DRIFT_TEMPERATURE:g} C rise at band {band}, fine code "
                  f"{fine}, oscillator with its own loads from {tuning.START * 1e9:g} ns, transistors")
        return drift

    # --------------------------------------------------------------------------
    # cold start
    # --------------------------------------------------------------------------
    def cold_ratio(self, loop, ratio):
        """Cold starts of one ratio from each seed on a copy of the loop; returns times, state, minutes, notes.

        The seeds run in turn, and stop at the first start that does not lock.
        """
        loop = self.copy_at(loop, ratio)
        times, state, minutes, notes = [], None, 0.0, []
        for seed in SEEDS:
            reads = seed == SEEDS[0] and ratio in RATIOS
            name = f"cold_{ratio:g}_{seed}"
            after = STATE_CYCLE + len(STATE_REGISTERS) if reads else 0
            result = self.at_ratio(loop, ratio).run(name, cold_script(ratio, reads), COLD_STOP, seed=seed,
                                                    stop_on_lock=True, stop_after=after)
            minutes += result.minutes
            if result.reset is None:
                raise measure.MeasurementError(f"{name}: no reset release")
            try:
                elapsed = lock_time(result.host_lines, result.reset)
            except measure.MeasurementError as error:
                elapsed = result.stop - result.reset
                times.append(elapsed)
                notes.append(f"{name}: {error}; cold start taken as the run's span, "
                             f"{elapsed * 1e6:.2f} us, a lower bound")
                if reads:
                    notes.append(f"ratio {ratio:g} did not lock after its cold start, so its trim and loop "
                                 "figures cannot be read")
                skipped = SEEDS[SEEDS.index(seed) + 1:]
                if skipped:
                    notes.append(f"cold_{ratio:g}: seeds {', '.join(map(str, skipped))} not run, because the "
                                 f"worst of this ratio is already at least {elapsed * 1e6:.2f} us")
                break
            times.append(elapsed)
            if reads:
                values = register_reads(result.host_lines)
                missing = [address for address in STATE_REGISTERS if address not in values]
                if missing:
                    raise measure.MeasurementError(f"{name}: registers not read: {missing}")
                state = (values, result)
        return times, state, minutes, notes, loop.missed

    def cold_starts(self, loop):
        """Every ratio's cold starts, the ratios side by side."""
        worst = 0.0
        states = {}
        minutes = 0.0
        ratios = RATIOS + (FRACTIONAL,)
        found = spice.parallel(lambda ratio: self.cold_ratio(loop, ratio), list(ratios))
        for ratio, (times, state, spent, notes, missed) in zip(ratios, found):
            for text in notes:
                self.note(text)
            minutes += spent
            loop.missed += missed
            if state is not None:
                states[ratio] = state
            self.report(f"cold_start_{ratio:g}_worst_us", max(times) * 1e6)
            self.report(f"cold_start_{ratio:g}_best_us", min(times) * 1e6)
            worst = max(worst, max(times))
        self.report("cold_start_us", worst * 1e6)
        self.note(f"cold_start_us: model, reset release to lock, ratios {', '.join(map(str, RATIOS))} and "
                  f"{FRACTIONAL}, start phases from seeds {SEEDS}")
        self.report("cold_start_cpu_minutes", minutes)
        return states

    # --------------------------------------------------------------------------
    # bandwidth and peaking
    # --------------------------------------------------------------------------
    def tone_run(self, loop, ratio, values):
        """Output delay over the tones' record at one ratio, on a copy of the loop; returns it, minutes, misses."""
        loop = self.copy_at(loop, ratio)
        cycles = TONE_LEAD + TONE_RECORD
        shifts = tone_shifts(cycles + 1)
        script, last = track_script(ratio, values)
        start = last + 1 + TRACK_SETTLE
        increments = np.diff(np.concatenate(([0.0], shifts)))
        steps = [(start + index, float(value)) for index, value in enumerate(increments) if value]
        stop = model_loop.REF_START + (start + cycles + 1) * REF_PERIOD
        result = loop.run(f"tones_{ratio:g}", script, stop, reference={"phase_steps": steps}, ring_preset=True)
        if result.phase.size < start + cycles:
            raise measure.MeasurementError(f"tones_{ratio:g}: the run ended early")
        record = slice(TONE_LEAD, cycles)
        delay = output_delay(shifts[record], result.phase[start + TONE_LEAD:start + cycles], ratio)
        return delay, shifts[record], result.minutes, loop.missed

    def bandwidth(self, loop, states, k_pq):
        ratios = [ratio for ratio in RATIOS if ratio in states]
        runs = spice.parallel(lambda ratio: self.tone_run(loop, ratio, states[ratio][0]), ratios)
        rail = loop.fits["rail_pole"]
        frequencies = tone_frequencies()
        figures = []
        loop.missed += sum(missed for *_, missed in runs)
        for ratio, (delay, shifts, *_) in zip(ratios, runs):
            values, _ = states[ratio]
            k_dco = values[KDCO] * 1e3
            norm = values[NORM]
            self.report(f"trim_{ratio:g}_kdco_mhz", k_dco / 1e6)
            self.report(f"trim_{ratio:g}_norm", norm)
            equations = loop_equations.response(k_dco, norm, k_pq[ratio], 0, loop_equations.DELAY_CYCLES,
                                                rail, ratio)
            figures.append((equations["bandwidth_hz"], equations["peaking_db"]))
            self.report(f"bw_{ratio:g}_mhz", equations["bandwidth_hz"] / 1e6)
            self.report(f"peaking_{ratio:g}_db", equations["peaking_db"])

            try:
                transfer = tone_transfer(delay, shifts)
                scale = fitted_scale(transfer, lambda value: model_transfer(k_dco, norm, k_pq[ratio], rail, ratio,
                                                                            frequencies, value))
            except measure.MeasurementError as error:
                self.failures.append(f"tones_{ratio:g}: {error}")
                continue
            for frequency, gain in zip(frequencies, transfer):
                self.report(f"tone_{ratio:g}_{frequency / 1e6:g}mhz_gain", abs(gain))
            fitted = loop_equations.response(k_dco * scale, norm, k_pq[ratio], 0, loop_equations.DELAY_CYCLES,
                                             rail, ratio)
            figures.append((fitted["bandwidth_hz"], fitted["peaking_db"]))
            self.report(f"bw_{ratio:g}_fit_scale", scale)
            self.report(f"bw_{ratio:g}_fit_mhz", fitted["bandwidth_hz"] / 1e6)
            self.report(f"peaking_{ratio:g}_fit_db", fitted["peaking_db"])
            self.report(f"bw_{ratio:g}_disagreement_pct",
                        100 * (fitted["bandwidth_hz"] / equations["bandwidth_hz"] - 1))
        if len(figures) == 2 * len(RATIOS):
            low, high, peaking = extremes(figures)
            self.report("bw_min_mhz", low / 1e6)
            self.report("bw_max_mhz", high / 1e6)
            self.report("peaking_db", peaking)
        elif len(ratios) == len(RATIOS):
            self.note("bw_min_mhz, bw_max_mhz and peaking_db are not printed: a ratio has no fitted figure")
        self.note("bw_min_mhz, bw_max_mhz, peaking_db: least, largest and largest of both methods at every ratio; "
                  "bw_*_mhz: loop equations with K_DCO and NORM read from the model's logic after its own trim and "
                  "K_PQ from the model's decisions; bw_*_fit_*: the same equations with the loop gain fitted to "
                  f"the model's response to reference phase tones of {TONE_AMPLITUDE * 1e12:g} ps at "
                  f"{', '.join(f'{frequency / 1e6:g}' for frequency in frequencies)} MHz over {TONE_RECORD} cycles")
        self.report("bandwidth_cpu_minutes", sum(minutes for _, _, minutes, _ in runs))

    # --------------------------------------------------------------------------
    # relock
    # --------------------------------------------------------------------------
    def relock_run(self, loop, ratio, values, seed, sign, drift):
        """One standby and wake at a ratio on a copy of the loop; returns its name, time, notes, minutes, misses."""
        loop = self.copy_at(loop, ratio)
        script, last = track_script(ratio, values)
        standby = max(STANDBY_CYCLE, last + TRACK_SETTLE)
        wake = standby + STANDBY_CYCLES
        script += [f"{standby} W {CMD:02X} {STANDBY:04X}", f"{wake - 1} R {STATUS:02X}",
                   f"{wake} W {CMD:02X} {WAKE:04X}"]
        begin = model_loop.REF_START + standby * REF_PERIOD
        end = model_loop.REF_START + (wake - 4) * REF_PERIOD
        points = [(0.0, 0.0), (begin, 0.0), (end, sign * drift)]
        stop = model_loop.REF_START + wake * REF_PERIOD + RELOCK_SPAN
        name = f"relock_{ratio:g}_{seed}"
        result = loop.run(name, script, stop, drift=points, seed=seed, ring_preset=True,
                          stop_on_lock=True, stop_after=standby + 10)
        woken = read_time(result.host_lines, STATUS)
        changes = status_changes(result.host_lines)
        if not any(moment < woken and value & 1 for moment, value in changes):
            raise measure.MeasurementError(f"{name}: no lock before standby")
        notes = []
        try:
            elapsed = lock_time(result.host_lines, woken)
        except measure.MeasurementError as error:
            elapsed = result.stop - woken
            notes.append(f"{name}: {error}; relock taken as the run's span after wake, "
                         f"{elapsed * 1e6:.2f} us, a lower bound")
        return name, elapsed, notes, result.minutes, loop.missed

    def relock(self, loop, states, drift):
        """Standby and wake at every locked ratio, both signs of the drift, the runs side by side."""
        jobs = [(ratio, states[ratio][0], seed, sign) for ratio in RATIOS if ratio in states
                for seed, sign in ((1, 1.0), (2, -1.0))]
        found = spice.parallel(lambda job: self.relock_run(loop, *job, drift), jobs)
        minutes = 0.0
        worst = 0.0
        for name, elapsed, notes, spent, _ in found:
            for text in notes:
                self.note(text)
            minutes += spent
            self.report(f"{name}_us", elapsed * 1e6)
            worst = max(worst, elapsed)
        if all(ratio in states for ratio in RATIOS):
            self.report("relock_us", worst * 1e6)
        self.note(f"relock_us: model, standby exit to lock, codes kept, a drift of +-{abs(drift) * 1e6:.0f} ppm "
                  f"({DRIFT_TEMPERATURE:g} C either way) applied during {STANDBY_CYCLES} REF cycles of standby")
        self.report("relock_cpu_minutes", minutes)
        return sum(missed for *_, missed in found)

    # --------------------------------------------------------------------------
    # jitter
    # --------------------------------------------------------------------------
    def jitter(self, loop, states, k_pq):
        values, _ = states[16.0]
        k_dco = values[KDCO] * 1e3
        response = loop_equations.response(k_dco, values[NORM], k_pq[16.0], 0, loop_equations.DELAY_CYCLES,
                                           loop.fits["rail_pole"], 16.0)
        edge = self.sources.get("edge_jitter_s")
        result = noise_budget.jitter(self.sources, response, k_pq[16.0], loop.fits["interpolator_inl"],
                                     0.0 if edge is None else edge, self.sources.get("output_buffer"))
        for name, value in result["by_source"].items():
            self.report(f"jitter_{name}_ps", value)
        self.note("jitter_*: estimates from simulated sensitivities and device noise (transistors) through "
                  "the loop equations with the model's K_DCO, NORM and K_PQ at 4 GHz, ratio 16, "
                  "10 kHz to 100 MHz; jitter_output_buffer_ps is added at the output, outside the loop's "
                  "transfers")
        if edge is None:
            self.report("jitter_without_edge_path_ps", result["total_ps"])
            self.note("jitter_ps is not printed: the noise sources give no thermal jitter of the divider, "
                      "retimer, interpolator and quantizer path, and the total without it would understate it")
            return
        self.report("jitter_ps", result["total_ps"])
        self.write_budget(result)
        self.note("phase_noise.csv, jitter_budget.csv: the budget by source and its total, in the bench folder")

    def write_budget(self, result):
        """phase_noise.csv (L(f) in dBc/Hz by source and in total) and jitter_budget.csv (ps rms)."""
        spectrum = result["spectrum"]
        names = list(spectrum["by_source"])
        columns = [spectrum["by_source"][name] for name in names] + [spectrum["total"]]
        with open(self.base / "phase_noise.csv", "w") as handle:
            handle.write(",".join(["offset_hz", *names, "total"]) + "\n")
            for index, offset in enumerate(spectrum["frequencies"]):
                handle.write(f"{offset:.6e}," + ",".join(f"{column[index]:.2f}" for column in columns) + "\n")
        with open(self.base / "jitter_budget.csv", "w") as handle:
            handle.write("source,jitter_ps\n")
            for name, value in result["by_source"].items():
                handle.write(f"{name},{value:.6g}\n")
            handle.write(f"total,{result['total_ps']:.6g}\n")

    # --------------------------------------------------------------------------
    # fractional spurs
    # --------------------------------------------------------------------------
    def spur_run(self, loop, values, k_dco, fraction):
        """The phase record of one fractional word on a copy of the loop; returns level, offset, minutes, misses."""
        ratio = 16.0 + fraction
        loop = self.copy_at(loop, ratio)
        script, last = track_script(ratio, values, fine_shift=fraction * FREF / k_dco)
        start = last + 1 + TRACK_SETTLE
        stop = model_loop.REF_START + (start + SPUR_RECORD + 2) * REF_PERIOD
        result = loop.run(f"spur_{fraction:g}", script, stop, ring_preset=True)
        if result.phase.size < start + SPUR_RECORD:
            raise measure.MeasurementError(f"spur_{fraction:g}: the run ended early")
        level, offset = fractional_spur(result.phase[start:start + SPUR_RECORD], ratio, spur_offsets(fraction))
        return level, offset, result.minutes, loop.missed

    def spurs(self, loop, states):
        """Every fractional word of the sweep, the runs side by side."""
        values, _ = states[16.0]
        k_dco = values[KDCO] * 1e3
        found = spice.parallel(lambda fraction: self.spur_run(loop, values, k_dco, fraction), list(SPUR_FRACTIONS))
        minutes = 0.0
        worst = -math.inf
        for fraction, (level, offset, spent, _) in zip(SPUR_FRACTIONS, found):
            minutes += spent
            self.report(f"spur_{fraction:g}_dbc", level)
            self.report(f"spur_{fraction:g}_offset_mhz", offset / 1e6)
            worst = max(worst, level)
        self.report("spur_dbc", worst)
        self.note(f"spur_dbc: model, largest line at the fractional offset and its first {SPUR_HARMONICS} "
                  f"harmonics in the oscillator's phase over {SPUR_RECORD} REF cycles, ratios 16 + "
                  f"{', '.join(map(str, SPUR_FRACTIONS))}")
        self.report("spur_cpu_minutes", minutes)
        return sum(missed for *_, missed in found)

    # --------------------------------------------------------------------------
    # all of it
    # --------------------------------------------------------------------------
    def run(self):
        fits = self.fits()
        self.fitted_first = fits.get("divider_first_periods")
        if self.fitted_first is not None:
            self.note(f"divider first count: {self.fitted_first} from the release (transistors), "
                      f"{', '.join(str(model_first_count(self.fitted_first, ratio)) for ratio in RATIOS)} in the "
                      f"model at ratios {', '.join(f'{ratio:g}' for ratio in RATIOS)}, counted from the REF edge")
        started = spice.children_cpu()
        loop = model_loop.ModelLoop(self.base / "loop", self.corner, fits)
        self.report("model_build_cpu_minutes", (spice.children_cpu() - started) / 60)
        states = self.cold_starts(loop)
        missing = [ratio for ratio in RATIOS if ratio not in states]
        if missing:
            self.note(f"bw_min_mhz, bw_max_mhz, peaking_db and relock_us are not printed: ratio "
                      f"{', '.join(f'{ratio:g}' for ratio in missing)} did not lock after its cold start")

        k_pq = {}
        for ratio in RATIOS:
            if ratio not in states:
                continue
            _, result = states[ratio]
            locked = lock_time(result.host_lines, result.reset) + result.reset
            keep = (result.reference_edges > locked + 1e-6) & np.isfinite(result.differences)
            k_pq[ratio] = quantizer_gain(result.differences[keep], result.decisions[keep],
                                         fits["quantizer_offset"])
            self.report(f"k_pq_{ratio:g}_per_period", k_pq[ratio] / (ratio * FREF))
            self.report(f"k_pq_{ratio:g}_cycles", int(np.count_nonzero(keep)))
        self.note("k_pq_*_per_period: K_PQ times T_DCO from the model's decisions in lock, at least 1 us "
                  "after lock, seed 0")

        self.bandwidth(loop, states, k_pq)
        if 16.0 in states:
            try:
                self.jitter(loop, states, k_pq)
            except (measure.MeasurementError, noise_budget.BudgetError) as error:
                self.failures.append(f"jitter: {error}")
        else:
            self.note("jitter_ps and spur_dbc are not printed: ratio 16 did not lock after its cold start")

        def drift_and_relock():
            if not states:
                return 0
            values = states[16.0 if 16.0 in states else next(iter(states))][0]
            drift = self.temperature_drift(values[BAND], values[FINE_FULL] // 64)
            return self.relock(loop, states, drift)

        def spurs():
            return self.spurs(loop, states) if 16.0 in states else 0

        # the drift and relock runs beside the spur runs
        loop.missed += sum(spice.side_by_side(drift_and_relock, spurs))
        self.report("missed_ref_edges", loop.missed)
        self.note("missed_ref_edges: REF edges of the model runs without a decision, whose logic clock edge "
                  "d_cosim dropped (in the case looked into, a divider event had reached the library 0.14 ps "
                  "before it)")
        return self.failures


def run_bench():
    """The model command bench at the corner that signoff sets; returns its failures."""
    corner = spice.corner_from_environment()
    folder = os.environ.get("SIGNOFF_DIR")
    base = Path(folder) if folder else spice.ROOT / "build" / "bench" / f"model-{corner['name']}"

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    def note(text):
        print(f"# {text}", flush=True)

    note(f"model bench at {corner['name']}: block figures on transistors, loop figures from the model")
    started = spice.children_cpu()
    failures = ModelBench(base, corner, report, note).run()
    report("model_cpu_minutes", (spice.children_cpu() - started) / 60)
    return failures


# ------------------------------------------------------------------------------
# largest step that keeps the decisions
# ------------------------------------------------------------------------------
STEP_CHECK = ("25p", "50p", "100p", "200p", "400p", "800p")
STEP_CHECK_SPAN = 4e-6


def first_divergence(reference, other):
    """Index of the first decision that differs, or the common length when none does."""
    reference = np.asarray(reference)
    other = np.asarray(other)
    count = min(reference.size, other.size)
    differ = np.nonzero(reference[:count] != other[:count])[0]
    return int(differ[0]) if differ.size else count


def step_check(fits, base, corner, report):
    """Run one TRACK start at ratio 16 with each largest step and compare the decisions."""
    loop = model_loop.ModelLoop(Path(base) / "loop", corner, fits, nominal="bands" not in fits)
    low, high = loop.fits["bands"][6]
    k_dco = (high - low) / 1023
    state = {BAND: 6, FINE_FULL: int(round(64 * ((4e9 - low) / k_dco))), GEAR: 0,
             NORM: int(round(256 * 0.4e6 / k_dco)), PHASE: 0, ERROR: 0, KDCO: int(k_dco / 1e3)}
    if not 0 < state[FINE_FULL] / 64 < 1023:
        raise measure.MeasurementError(f"4 GHz is not inside band 6 ({low / 1e9:.3f} to {high / 1e9:.3f} GHz)")
    script, _ = track_script(16.0, state)
    runs = {}
    for step in STEP_CHECK:
        seconds = float(step[:-1]) * 1e-12
        result = loop.run(f"step_{step}", script, STEP_CHECK_SPAN, ring_preset=True, max_step=seconds)
        running = np.isfinite(result.differences)
        runs[step] = (result.decisions[running], result.differences[running], result.minutes)
    first = STEP_CHECK[0]
    for step in STEP_CHECK:
        decisions, differences, minutes = runs[step]
        same = first_divergence(runs[first][0], decisions)
        count = min(same, runs[first][1].size, differences.size)
        spread = float(np.max(np.abs(differences[:count] - runs[first][1][:count]))) if count else 0.0
        report(f"step_{step}_identical_decisions", same)
        report(f"step_{step}_decisions", decisions.size)
        report(f"step_{step}_difference_spread_fs", spread * 1e15)
        report(f"step_{step}_cpu_minutes", minutes)


def main(argv):
    if argv != ["steps"]:
        print("usage: model_bench.py steps", file=sys.stderr)
        return 2
    corner = spice.corner_from_environment()

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    base = spice.ROOT / "build" / "work" / f"model-steps-{corner['name']}"
    step_check(dict(model_loop.NOMINAL), base, corner, report)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
