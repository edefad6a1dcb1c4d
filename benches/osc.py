# ------------------------------------------------------------------------------
# osc.py: oscillator bench, tuning, duty, quadrature and power
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

import decks
import divider_top
import measure
import spice
import tuning

BANDS = range(16)
OUTPUTS = ("out0", "out90", "out180", "out270")
SEEDS = range(1, 21)
MODULUS = 19
STEP_PS = 2.0

# run lengths, in ring periods where not in ns
START_NS = 2.5
RECODE_NS = 0.08
TUNE_SETTLE = 0.4
TUNE_MEASURE = 1.15
SETTLE = 0.5
MEASURE_SETTLE = 0.25
NOMINAL_BLOCK = 2
NOMINAL_BLOCKS = 3
NOMINAL_MEASURE = 4
SEED_BLOCK = 1
SEED_BLOCKS = 2
SEED_MEASURE = 3
POWER_START_NS = 1.2

# sleep, standby and the outputs' gate
MODE_START_NS = 4.0
MODE_REFERENCE_CYCLES = 2
REFERENCE_PERIOD_NS = 4.0
STOP_GATE_NS = 0.3
STOP_RING_NS = 1.3
STOP_HOLD_NS = 1.8
STOP_END_NS = 3.0
RELEASE_DECAYS = 10
RELEASE_MEASURE_NS = 1.5
GATE_PERIODS = 3
SHORTEST_PULSE = 0.4
HELD_LEVEL = 0.05

# A run that may be slower than the one it starts from is made this much
# longer, and half as much again if that was not enough; mismatch moves a
# seed's frequency by up to 13 % at tt.
SLOWER = 1.1

# A buffer's self-bias may still be this far from its settled level when
# duty and spacing are measured; 0.5 mV moves an edge by about 0.1 ps.
RESIDUAL_LIMIT = 0.5e-3
DRIFT_FLOOR = 20e-6
ROUNDS = 3

# The tuning runs go in this many chains of consecutive bands, side by side.
# It is fixed, not taken from the workers, because each chain's first band
# starts from the start-up run and the figures depend on where chains begin.
CHAINS = 4

parallel = spice.parallel


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def ring_events(time, data):
    """Crossings of the four differential ring pairs, eight a period, in time order."""
    events = []
    for index in range(4):
        difference = data[f"v(xosc.p{index})"] - data[f"v(xosc.p{index + 4})"]
        for direction in ("rise", "fall"):
            events.append(measure.crossings(time, difference, 0.0, direction))
    return np.sort(np.concatenate(events))


def ring_period(events, after=0.0):
    """Ring period from crossing times that come eight a period.

    Each crossing is paired with the eighth one after it, so every estimate
    spans one whole period and the spacing of the phases drops out.
    """
    events = np.asarray(events, dtype=float)
    events = events[events >= after]
    if events.size < 9:
        raise measure.MeasurementError(f"only {events.size} ring crossings, nine needed")
    gaps = np.diff(events)
    typical = np.median(gaps)
    if typical <= 0 or np.any(gaps < 0.4 * typical) or np.any(gaps > 1.6 * typical):
        raise measure.MeasurementError("ring crossings are not evenly spaced")
    return float(np.mean(events[8:] - events[:-8]))


def whole_periods(events, after, count):
    """Times that bound count whole ring periods, from the first crossing after a time."""
    events = np.asarray(events, dtype=float)
    first = int(np.searchsorted(events, after))
    bounds = events[first::8][:count + 1]
    if bounds.size < count + 1:
        raise measure.MeasurementError(f"{max(bounds.size - 1, 0)} whole periods, {count} needed")
    return bounds


def period_means(time, values, bounds):
    """Mean of each signal between consecutive bounds, one row per interval."""
    time = np.asarray(time, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 2 or bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise measure.MeasurementError("bounds outside the record")
    rows = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        row = []
        for value in values:
            samples = np.interp(points, time, value)
            row.append(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (stop - start))
        rows.append(row)
    return np.array(rows)


def decay_ratio(first, second, third):
    """Common ratio of a geometric decay seen in three successive block means.

    first, second, third: one mean per signal. The ratio is fitted over all
    signals at once, since they settle with one time constant.
    """
    early = np.asarray(second, dtype=float) - np.asarray(first, dtype=float)
    late = np.asarray(third, dtype=float) - np.asarray(second, dtype=float)
    spread = float(np.sum(early * early))
    if spread < DRIFT_FLOOR ** 2 * early.size:
        raise measure.MeasurementError("too little drift to find a time constant")
    ratio = float(np.sum(early * late)) / spread
    if not 0.05 < ratio < 0.98:
        raise measure.MeasurementError(f"drift ratio {ratio:.3f} is not a decay")
    return ratio


def settled_levels(first, second, ratio):
    """Levels that two successive block means decay towards by the given ratio."""
    if not 0.0 < ratio < 1.0:
        raise measure.MeasurementError(f"ratio {ratio} is not a decay")
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    return second + (second - first) * ratio / (1.0 - ratio)


def residual(first, second, ratio):
    """Largest distance of any signal's later block mean from the level it decays towards."""
    return float(np.max(np.abs(settled_levels(first, second, ratio) - np.asarray(second, dtype=float))))


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
class Start:
    """A state to run from: held and guessed node voltages, code and frequency."""

    def __init__(self, held, guessed, code, measured):
        self.held, self.guessed, self.code, self.measured = held, guessed, code, measured

    @property
    def state(self):
        return self.held, self.guessed


class Run(Start):
    """The record of one oscillator run and the state it ended in."""

    def __init__(self, folder, log, vdd, code):
        self.folder = Path(folder)
        self.vdd = vdd
        names = [f"v({node})" for node in decks.state_nodes()]
        self.time, self.data = measure.read_wrdata(self.folder / "waves.txt", names)
        held = {node: float(self.data[f"v({node})"][-1]) for node in decks.state_nodes()}
        super().__init__(held, decks.operating_point(log), code, None)
        self.events = ring_events(self.time, self.data)

    def period(self, after):
        return ring_period(self.events, self.time[0] + after)

    def periods(self, after, count):
        try:
            return whole_periods(self.events, self.time[0] + after, count)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{self.folder.name}: {error}") from error

    def bias_blocks(self, bounds, blocks):
        """Mean of every buffer's self-bias over equal blocks of whole periods."""
        values = [self.data[f"v({node})"] for node in decks.bias_nodes()]
        means = period_means(self.time, values, bounds)
        size = means.shape[0] // blocks
        return np.array([means[index * size:(index + 1) * size].mean(axis=0) for index in range(blocks)])

    def output_edges(self, direction="rise"):
        """Crossings of each output inside the measuring window."""
        found = []
        for output in OUTPUTS:
            crossing = measure.crossings(self.time, self.data[f"v({output})"], self.vdd / 2, direction)
            found.append(crossing[(crossing >= self.window[0]) & (crossing <= self.window[-1])])
        return found


class Oscillator:
    """Runs the oscillator at one corner, in folders under base."""

    def __init__(self, base, corner, output_load=True):
        self.base = Path(base)
        self.corner = corner
        self.vdd = corner["vdd"]
        self.output_load = output_load

    def folder(self, name):
        return spice.prepare_folder(self.base / name, self.corner)

    def run(self, name, band, fine, stop_ns, start=None, seed=None, previous=None, guess=False, supply=0.0):
        """One run from the clamp (start None) or from the state an earlier run ended in.

        previous steps the code from there at the start. With guess every node
        of the operating point is recorded too, for the next run's first guess.
        supply moves the supply pins from vdd (see decks.supplies).
        """
        folder = self.folder(name)
        if seed is not None:
            cells = (folder / "cells.sp").read_text()
            (folder / "cells.sp").write_text(decks.with_mismatch(cells))
            header = (folder / "header.sp").read_text()
            (folder / "header.sp").write_text(decks.without_seed(header))
        save = decks.state_nodes()
        if guess:
            save += [node for node in start.guessed if node not in start.held]
        stop_ns = round(stop_ns, 4)
        deck = decks.osc_deck(band, fine, stop_ns, step_ps=STEP_PS, save=save, seed=seed,
                              start=start.state if start is not None else None,
                              output_load=self.output_load, previous=previous, supply=supply)
        log = spice.run(folder, deck, name="osc", stop_ns=stop_ns)
        return Run(folder, log, self.vdd, (band, fine))

    def recode(self, name, start, band, fine, seed=None):
        """The state of start carried over to another code.

        ngspice does not solve the operating point at a new code from a guess
        made at the old one: a logic node guessed at the wrong rail stops the
        Newton iterations, and the gmin stepping that follows costs some 600
        iterations. The code is therefore stepped in a short run, whose end
        gives the guess.
        """
        if start.code == (band, fine):
            return start
        run = self.run(f"{name}_code", band, fine, RECODE_NS, start=start, seed=seed,
                       previous=start.code, guess=True)
        guessed = {node: float(run.data[f"v({node})"][-1]) for node in start.guessed
                   if f"v({node})" in run.data}
        return Start(run.held, guessed, (band, fine), start.measured)

    # --------------------------------------------------------------------------
    # tuning
    # --------------------------------------------------------------------------
    def start_up(self, band=0, fine=0):
        """The ring started from its clamp, a state for the tuning runs to begin from."""
        run = self.run("start", band, fine, START_NS)
        run.measured = 1.0 / run.period(after=START_NS * 0.6e-9)
        return run

    def frequency(self, band, fine, swing=False, start=None):
        """Frequency at one code, run on from the state that start ended in.

        Switching a band leg or DAC cell kicks the bias line through the
        mirrors' gate capacitance, and its filter takes microseconds to
        recover, so each code gets its own run from an operating point solved
        at that code.
        """
        start = start or self.start_up()
        period = 1.0 / start.measured
        name = f"tune_b{band:02d}_f{fine:04d}"
        recoded = self.recode(name, start, band, fine)
        for slower in (SLOWER if fine < start.code[1] else 1.0, 1.5 * SLOWER):
            stop = (TUNE_SETTLE + TUNE_MEASURE) * slower * period
            run = self.run(name, band, fine, stop * 1e9, start=recoded)
            try:
                run.measured = 1.0 / run.period(after=TUNE_SETTLE * period)
                break
            except measure.MeasurementError:
                if slower > SLOWER:
                    raise
        if swing:
            run.swing = float(np.max(run.data["v(c0)"]) - np.min(run.data["v(c0)"]))
        return run

    def tuning(self, chains=CHAINS):
        """Every band at fine codes 0 and full scale, in chains of bands run side by side.

        Every chain starts from the state of the one start-up run, which its
        first run recodes to its lowest band. Within a chain each run goes on
        from the one before, fine code 0 before full scale.
        """
        start = self.start_up()
        lowest = self.frequency(*start.code, swing=True, start=start)

        # The chains take their guess from the run at the start-up's code, which
        # solved the operating point their recodes need. The start-up's own guess
        # is the clamped ring's, and from it each recode took some 600 iterations
        # of gmin stepping.
        start = Start(start.held, lowest.guessed, start.code, start.measured)

        def chain(bands):
            previous, tuned = start, {}
            for band in bands:
                for fine in (0, decks.FINE_FULL_SCALE):
                    if (band, fine) == start.code:
                        previous = lowest
                    else:
                        previous = self.frequency(band, fine, start=previous)
                    tuned[band, fine] = previous
            return tuned

        self.tuned = {}
        for tuned in parallel(chain, band_chains(BANDS, chains)):
            self.tuned.update(tuned)
        self.lowest_band_swing = self.tuned[0, 0].swing
        return [(self.tuned[band, 0].measured, self.tuned[band, decks.FINE_FULL_SCALE].measured)
                for band in BANDS]

    def nearest(self, band, fine):
        """The tuning run of this band whose fine code is nearest."""
        codes = (0, decks.FINE_FULL_SCALE)
        return self.tuned[band, min(codes, key=lambda code: abs(code - fine))]

    # --------------------------------------------------------------------------
    # settled runs
    # --------------------------------------------------------------------------
    def moved_ahead(self, run, bounds, blocks, decay_time=None):
        """The end state of run with every buffer's self-bias moved to where it is settling.

        Without decay_time the time constant is fitted from the last three blocks.
        """
        means = run.bias_blocks(bounds, blocks)
        span = (bounds[-1] - bounds[0]) / blocks
        if decay_time is None:
            decay_time = -span / math.log(decay_ratio(*means[-3:]))
        settled = settled_levels(means[-2], means[-1], math.exp(-span / decay_time))
        left = math.exp(-(run.time[-1] - (bounds[-1] - span / 2)) / decay_time)
        held = dict(run.held)
        for node, mean, level in zip(decks.bias_nodes(), means[-1], settled):
            held[node] = run.held[node] - (mean - level) * left
        measured = (bounds.size - 1) / (bounds[-1] - bounds[0])
        return Start(held, run.guessed, run.code, measured), decay_time

    def settle(self, name, band, fine, start, periods, decay_time=None, seed=None):
        """Runs at one code until every buffer's self-bias has settled, then measures there.

        The self-bias settles with a time constant of several nanoseconds. It
        is moved ahead to the level that its drift over a few periods points
        to, and the measuring run starts from there and checks what is left.
        The time constant is fitted when not given.
        """
        block, blocks = (NOMINAL_BLOCK, NOMINAL_BLOCKS) if decay_time is None else (SEED_BLOCK, SEED_BLOCKS)
        period = 1.0 / start.measured
        start = self.recode(name, start, band, fine, seed)
        for slower in (SLOWER, 1.5 * SLOWER):
            stop = (SETTLE + 0.2 + block * blocks) * slower * period
            first = self.run(f"{name}_a", band, fine, stop * 1e9, start=start, seed=seed)
            try:
                bounds = first.periods(SETTLE * period, block * blocks)
                break
            except measure.MeasurementError:
                if slower > SLOWER:
                    raise
        state, decay_time = self.moved_ahead(first, bounds, blocks, decay_time)

        for attempt in range(ROUNDS):
            period = 1.0 / state.measured
            stop = (MEASURE_SETTLE + 0.2 + periods) * period
            final = self.run(f"{name}_b{attempt}", band, fine, stop * 1e9, start=state, seed=seed)
            bounds = final.periods(MEASURE_SETTLE * period, periods)
            final.window = (bounds[0], final.time[-1])
            final.measured = (bounds.size - 1) / (bounds[-1] - bounds[0])
            final.decay_time = decay_time
            halves = final.bias_blocks(bounds[:2 * (periods // 2) + 1], 2)
            ratio = math.exp(-(bounds[periods // 2] - bounds[0]) / decay_time)
            final.residual = residual(*halves, ratio)
            if final.residual <= RESIDUAL_LIMIT:
                return final
            state, _ = self.moved_ahead(final, bounds[:2 * (periods // 2) + 1], 2, decay_time)
        raise measure.MeasurementError(
            f"{name}: a buffer's self-bias is still {final.residual * 1e3:.2f} mV from settled")

    def duty(self, run):
        """Duty of each output over the measuring window, and the supply power over whole periods."""
        figures = {}
        for output, rising, falling in zip(OUTPUTS, run.output_edges("rise"), run.output_edges("fall")):
            figures[output] = measure.duty(rising, falling)
        bounds = run.periods(run.window[0] - run.time[0], int((run.window[1] - run.window[0]) * run.measured))
        keep = (run.time >= bounds[0]) & (run.time <= bounds[-1])
        supply = {key: measure.average_power(run.time[keep], -run.data[f"i(vdd_{key})"][keep], self.vdd)
                  for key in decks.SUPPLIES_OSC}
        return figures, supply

    def quadrature(self, band, fine, nominal):
        """Spacing error at one code for every mismatch seed, each run on from the nominal run."""
        def one(seed):
            run = self.settle(f"seed{seed:02d}", band, fine, nominal, SEED_MEASURE,
                              decay_time=nominal.decay_time, seed=seed)
            return measure.quadrature_error(run.output_edges(), 1.0 / run.measured), run.residual
        found = parallel(one, SEEDS)
        return [error for error, _ in found], max(residual for _, residual in found)

    # --------------------------------------------------------------------------
    # power of the whole core
    # --------------------------------------------------------------------------
    def power(self, band, fine, frequency, modulus=MODULUS):
        """Supply power of every block of the core over one division cycle.

        The core starts from its clamp, its operating point solved from the
        core's own point with the ring off, because from nodesets on the
        buffers alone Newton failed at tt once the receiver was in. The buffers'
        self-bias and the bias line are then still settling, which moves the
        total by well under 1 %, and the ring runs faster than settled, never
        slower.
        """
        point = tuning.operating_point(self.base / "point", self.corner)
        folder = self.folder("power")
        stop_ns = round((POWER_START_NS * 1e-9 + (modulus + 1.5) * 1.03 / frequency) * 1e9, 4)
        deck = decks.core_power_deck(band, fine, modulus, stop_ns, step_ps=STEP_PS, guess=point)
        spice.run(folder, deck, name="power", stop_ns=stop_ns)
        names = [f"i(vdd_{name})" for name in decks.SUPPLIES_CORE]
        time, data = measure.read_wrdata(folder / "waves.txt", ["v(out0)"] + names)
        rising = measure.crossings(time, data["v(out0)"], self.vdd / 2, "rise")
        rising = rising[rising >= POWER_START_NS * 1e-9]
        if rising.size < modulus + 1:
            raise measure.MeasurementError(f"power run: {rising.size} output edges, {modulus + 1} needed")
        keep = (time >= rising[0]) & (time <= rising[modulus])
        return {name: measure.average_power(time[keep], -data[f"i(vdd_{name})"][keep], self.vdd)
                for name in decks.SUPPLIES_CORE}

    # --------------------------------------------------------------------------
    # sleep, standby and the outputs over a stop and a start
    # --------------------------------------------------------------------------
    def mode_currents(self, band, fine):
        """Supply current of every block of the core in sleep and in standby.

        Both runs start from the core's point with the ring off; in standby the
        ring then starts, and the current is taken over whole reference cycles
        once the ring runs. The bias line is still recovering from the legs'
        switch-on there, which moves the ring's current by well under 1 %.
        """
        point = tuning.operating_point(self.base / "point", self.corner)
        stop_ns = MODE_START_NS + MODE_REFERENCE_CYCLES * REFERENCE_PERIOD_NS
        names = [f"i(vdd_{name})" for name in decks.SUPPLIES_CORE]
        found = {}
        for mode, ring in (("sleep", False), ("standby", True)):
            folder = self.folder(mode)
            deck = decks.core_mode_deck(band, fine, ring, stop_ns, step_ps=STEP_PS, guess=point)
            spice.run(folder, deck, name=mode, stop_ns=stop_ns)
            time, data = measure.read_wrdata(folder / "waves.txt", names)
            keep = time >= MODE_START_NS * 1e-9
            found[mode] = {name: -measure.average_current(time[keep], data[f"i(vdd_{name})"][keep])
                           for name in decks.SUPPLIES_CORE}
        return found

    def stop_start(self, band, fine, settled):
        """The four outputs over a stop from the settled run and a start from rest.

        The stop gates the outputs, stops the ring a nanosecond later and then
        holds the buffers, as the logic enters sleep. The start releases them
        and enables the ring from sleep, and opens the gate once the buffers'
        self-bias has recovered from ground (RELEASE_DECAYS of the settled
        run's decay time), as the logic opens it only at lock. oe comes from
        the logic's flop on CK_DIV (decks.oe_launch), and each output is judged
        from oe's own edge. Returns the figures and the problems seen.
        """
        period = 1.0 / settled.measured
        outputs = [f"v({name})" for name in OUTPUTS]
        process = self.corner["process"]
        launch = decks.oe_launch(STOP_GATE_NS, False, self.vdd, process)
        enable = f"pwl(0 {{vdd}} {STOP_RING_NS}n {{vdd}} {STOP_RING_NS + 0.02}n 0)"
        hold = f"pwl(0 0 {STOP_HOLD_NS}n 0 {STOP_HOLD_NS + 0.02}n {{vdd}})"
        folder = self.folder("stop")
        deck = decks.osc_deck(band, fine, STOP_END_NS, step_ps=STEP_PS, save=OUTPUTS + ("oe",), start=settled.state,
                              output_load=self.output_load, enable=enable, hold=hold, launch=launch)
        spice.run(folder, deck, name="osc", stop_ns=STOP_END_NS)
        time, data = measure.read_wrdata(folder / "waves.txt", outputs + ["v(oe)"])
        closed = gate_edge(time, data["v(oe)"], self.vdd, "fall", STOP_GATE_NS * 1e-9)
        if closed > STOP_RING_NS * 1e-9:
            raise measure.MeasurementError(f"stop: oe fell at {closed * 1e9:.3f} ns, after the ring's stop")
        stop = gated_pulses(time, {name: data[f"v({name})"] for name in OUTPUTS}, self.vdd, period,
                            closed, opening=False)

        release_ns = round(0.035 + RELEASE_DECAYS * settled.decay_time * 1e9, 3)
        end_ns = round(release_ns + RELEASE_MEASURE_NS, 3)
        launch = decks.oe_launch(release_ns, True, self.vdd, process)
        hold = "pwl(0 {vdd} 20p {vdd} 35p 0)"
        folder = self.folder("start")
        deck = decks.osc_deck(band, fine, end_ns, step_ps=STEP_PS, save=OUTPUTS + ("oe",),
                              output_load=self.output_load, hold=hold, gate_open=False, launch=launch)
        spice.run(folder, deck, name="osc", stop_ns=end_ns)
        time, data = measure.read_wrdata(folder / "waves.txt", outputs + ["v(oe)"])
        opened = gate_edge(time, data["v(oe)"], self.vdd, "rise", release_ns * 1e-9)
        start = gated_pulses(time, {name: data[f"v({name})"] for name in OUTPUTS}, self.vdd, period,
                             opened, opening=True)
        figures = {"stop_shortest_pulse_pct": stop[0] * 100, "stop_gate_periods": stop[1],
                   "start_shortest_pulse_pct": start[0] * 100, "start_gate_periods": start[1],
                   "start_release_ns": release_ns, "stop_oe_delay_ns": closed * 1e9 - STOP_GATE_NS,
                   "start_oe_delay_ns": opened * 1e9 - release_ns}
        return figures, stop[2] + start[2]


def gate_edge(time, value, vdd, direction, request):
    """oe's one edge after the logic's request: it must cross mid-supply exactly once, and after the request."""
    edges = measure.crossings(time, value, vdd / 2, direction)
    back = measure.crossings(time, value, vdd / 2, "rise" if direction == "fall" else "fall")
    if edges.size != 1 or back.size:
        raise measure.MeasurementError(f"oe made {edges.size} {direction} and {back.size} other edges, one expected")
    if edges[0] < request:
        raise measure.MeasurementError(f"oe moved at {edges[0] * 1e9:.3f} ns, before the request")
    return float(edges[0])


def gated_pulses(time, values, vdd, period, moment, opening):
    """Shortest pulse of the outputs over a stop or a start, and the problems seen.

    A stop (opening False) gates the outputs at moment: each must make its
    last edge within GATE_PERIODS periods and end held low. A start gates them
    open at moment: no edge before it, whole pulses after it. Returns the
    shortest pulse in periods, the most periods from moment to an output's
    last (stop) or first (start) edge, and a list of problems.
    """
    if period <= 0 or not values:
        raise measure.MeasurementError("a period and at least one output are needed")
    shortest, delay, problems = math.inf, 0.0, []
    for name, value in values.items():
        edges = np.sort(np.concatenate([measure.crossings(time, value, vdd / 2, "rise"),
                                        measure.crossings(time, value, vdd / 2, "fall")]))
        if opening:
            if np.any(edges < moment):
                problems.append(f"{name} moved before its gate opened")
            after = edges[edges >= moment]
            if after.size < 4:
                raise measure.MeasurementError(f"{name}: {after.size} edges after the gate opened")
            delay = max(delay, (after[0] - moment) / period)
        else:
            if edges.size < 4:
                raise measure.MeasurementError(f"{name}: {edges.size} edges before the gate closed")
            if edges[-1] > moment + GATE_PERIODS * period:
                problems.append(f"{name} still ran {GATE_PERIODS} periods after its gate closed")
            if abs(value[-1]) > HELD_LEVEL * vdd:
                problems.append(f"{name} ended at {value[-1] * 1e3:.0f} mV, not held low")
            delay = max(delay, (edges[-1] - moment) / period)
        if edges.size > 1:
            shortest = min(shortest, float(np.min(np.diff(edges))) / period)
    if shortest < SHORTEST_PULSE:
        problems.append(f"a pulse of {shortest * 100:.1f} % of the period")
    return shortest, delay, problems


def band_chains(bands, count):
    """Consecutive bands split into count chains, any longer chains last.

    The lower bands run slower and cost more simulated time a run, so the
    chains that hold them are kept the shorter ones.
    """
    bands = list(bands)
    if not 1 <= count <= len(bands):
        raise ValueError(f"{count} chains for {len(bands)} bands")
    size, longer = divmod(len(bands), count)
    lengths = [size] * (count - longer) + [size + 1] * longer
    ends = np.cumsum(lengths)
    return [bands[end - length:end] for end, length in zip(ends, lengths)]


def code_for(table, target):
    """Band and fine code for a frequency: the band with the target nearest mid-span.

    The fine code comes from a straight line between the band's end points.
    """
    best = None
    for band, (bottom, top) in enumerate(table):
        if not bottom <= target <= top:
            continue
        centre = abs((target - bottom) / (top - bottom) - 0.5)
        if best is None or centre < best[0]:
            best = (centre, band, bottom, top)
    if best is None:
        raise measure.MeasurementError(f"no band reaches {target / 1e9:.3f} GHz")
    _, band, bottom, top = best
    fine = int(round(decks.FINE_FULL_SCALE * (target - bottom) / (top - bottom)))
    return band, min(max(fine, 0), decks.FINE_FULL_SCALE)


def cpu_minutes():
    """CPU minutes of every finished child of this process, whichever worker thread waited for it."""
    return spice.children_cpu() / 60.0


# ------------------------------------------------------------------------------
# divider at the ring's top speed
# ------------------------------------------------------------------------------
def divider_at_top(base, table, corner, report):
    """Every modulus counted with the clock 5 % above the highest frequency of the tuning table.

    Returns the failures: every miscounted modulus, or why the count could not be made.
    """
    top = max(high for _, high in table)
    report("divider_top_ghz", top / 1e9)
    started = cpu_minutes()
    try:
        clock, wrong = divider_top.count(Path(base) / "divider_top", corner, divider_top.CLOCK_MARGIN * top)
    except measure.MeasurementError as error:
        return [f"divider at the ring's top speed: {error}"]
    finally:
        report("modes_divider_cpu_minutes", cpu_minutes() - started)
    report("divider_clock_ghz", clock / 1e9)
    report("divider_top_margin_pct", 100.0 * (clock / top - 1.0))
    report("divider_top_count_errors", len(wrong))
    return [f"divider at {clock / 1e9:.3f} GHz: modulus {modulus} counted {counted} clock periods"
            for modulus, counted in wrong]


# supply pushing
# ------------------------------------------------------------------------------
PUSH_TARGET = 4.0e9
PUSH_STEP = 0.01
PIN_STEP = 0.001
PUSH_SETTLE = 0.4
PUSH_PERIODS = 4


def nearest_tuned(tuned, target):
    """The code of the tuning runs whose frequency is nearest target, the lower code on a tie."""
    if not tuned:
        raise measure.MeasurementError("no tuning runs")
    return min(tuned, key=lambda code: (abs(tuned[code].measured - target), code))


def whole_period_frequency(events, after, count):
    """Frequency over count whole ring periods from the first crossing after a time."""
    bounds = whole_periods(events, after, count)
    return count / (bounds[-1] - bounds[0])


def pushing_slope(low, high, step):
    """Frequency change per volt from runs at step volts below and above the supply."""
    for value in (low, high):
        if not 0 < value < math.inf:
            raise measure.MeasurementError(f"frequency {value} is not a positive number")
    if not 0 < step < math.inf:
        raise measure.MeasurementError(f"supply step {step} is not positive")
    return (high - low) / (2 * step)


def pushed_frequencies(oscillator, start, name, step, pin=None, hold_gate=False):
    """Frequency at the code of start with the supply step below, then above, vdd.

    pin None moves every supply pin, otherwise that pin alone. Both runs go
    on from the state that start ended in, so the buffers' self-bias drifts
    alike in both and drops out of the difference. hold_gate starts pbias
    moved with the supply from its level at start, as the gate line's filter
    holds it against vdd_bias for microseconds after a fast step.
    """
    band, fine = start.code
    period = 1.0 / start.measured
    if hold_gate and "pbias" not in start.guessed:
        raise measure.MeasurementError(f"{name}: no pbias in the operating point to hold")

    def one(offset):
        label = f"{name}_{'low' if offset < 0 else 'high'}"
        begin = start
        if hold_gate:
            held = dict(start.held, pbias=start.guessed["pbias"] + offset)
            begin = Start(held, start.guessed, start.code, start.measured)
        stop = (PUSH_SETTLE + PUSH_PERIODS + 0.2) * SLOWER * period
        supply = offset if pin is None else {pin: offset}
        run = oscillator.run(label, band, fine, stop * 1e9, start=begin, supply=supply)
        try:
            return whole_period_frequency(run.events, run.time[0] + PUSH_SETTLE * period, PUSH_PERIODS)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{label}: {error}") from error

    return tuple(parallel(one, (-step, step)))


def pushing(oscillator, report):
    """Supply pushing at the tuning code nearest 4 GHz; the failures, if any.

    The common supply is moved with every node solved again (static), and
    with the gate line held as a fast step leaves it. The bias pin is moved
    alone for the drop between the oscillator's supply pins.
    """
    started = cpu_minutes()
    figures = {}
    try:
        code = nearest_tuned(oscillator.tuned, PUSH_TARGET)
        start = oscillator.tuned[code]
        for name, step, pin, hold_gate in (("push", PUSH_STEP, None, False), ("push_held", PUSH_STEP, None, True),
                                           ("push_bias", PIN_STEP, "bias", False)):
            low, high = pushed_frequencies(oscillator, start, name, step, pin, hold_gate)
            figures[name] = (low, high, pushing_slope(low, high, step))
    except measure.MeasurementError as error:
        return [f"pushing: {error}"]
    report("modes_pushing_cpu_minutes", cpu_minutes() - started)
    report("pushing_band", code[0])
    report("pushing_fine", code[1])
    report("pushing_at_ghz", start.measured / 1e9)
    low, high, slope = figures["push"]
    report("pushing_low_ghz", low / 1e9)
    report("pushing_high_ghz", high / 1e9)
    report("pushing_mhz_per_mv", slope / 1e9)
    report("pushing_abs_mhz_per_mv", abs(slope) / 1e9)
    report("pushing_held_gate_mhz_per_mv", figures["push_held"][2] / 1e9)
    report("pushing_bias_pin_mhz_per_mv", figures["push_bias"][2] / 1e9)
    return []


# ------------------------------------------------------------------------------
# the bench at one corner
# ------------------------------------------------------------------------------
def tune(oscillator, base, report):
    """The band table of the corner, written to tuning.csv."""
    started = cpu_minutes()
    table = oscillator.tuning()
    report("osc_tuning_cpu_minutes", cpu_minutes() - started)
    with open(Path(base) / "tuning.csv", "w") as handle:
        handle.write("band,low_hz,high_hz\n")
        for band, (bottom, top) in enumerate(table):
            handle.write(f"{band},{bottom:.6e},{top:.6e}\n")
    return table


def settle_targets(oscillator, table, targets, failures):
    """Codes of the targets in the table, and the settled run at each."""
    codes = {}
    for target in targets:
        try:
            codes[target] = code_for(table, target)
        except measure.MeasurementError as error:
            failures.append(str(error))

    def nominal(target):
        band, fine = codes[target]
        name = f"duty_{target / 1e9:.1f}"
        return oscillator.settle(name, band, fine, oscillator.nearest(band, fine), NOMINAL_MEASURE)

    return codes, dict(zip(codes, parallel(nominal, list(codes))))


def bench(base, corner, report, power=False):
    """The osc bench: every figure it can measure, then failure if any could not be.

    With power the supply power of the whole core at 4.8 GHz is measured too.
    """
    started = cpu_minutes()
    oscillator = Oscillator(base, corner)
    failures = []

    table = tune(oscillator, base, report)
    for band, (bottom, top) in enumerate(table):
        report(f"band{band:02d}_low_ghz", bottom / 1e9)
        report(f"band{band:02d}_high_ghz", top / 1e9)
    report("clock_swing_lowest_band_v", oscillator.lowest_band_swing)
    report("fmin_ghz", table[0][0] / 1e9)
    report("fmax_ghz", table[-1][1] / 1e9)
    try:
        report("overlap_pct", measure.band_overlap(table))
    except measure.MeasurementError as error:
        failures.append(f"overlap: {error}")

    part = cpu_minutes()
    codes, settled = settle_targets(oscillator, table, (2.8e9, 4.8e9), failures)
    report("osc_duty_cpu_minutes", cpu_minutes() - part)

    duties = []
    for target, run in settled.items():
        figures, supply = oscillator.duty(run)
        label = f"{target / 1e9:.1f}".replace(".", "p")
        report(f"duty_at_{label}_ghz", run.measured / 1e9)
        for output, value in figures.items():
            report(f"duty_{output}_{label}_pct", value)
        report(f"bias_settling_{label}_ns", run.decay_time * 1e9)
        duties.extend(figures.values())
        if target == 4.8e9:
            for key, value in supply.items():
                report(f"osc_power_{key}_mw", value * 1e3)
    if duties:
        report("duty_min_pct", min(duties))
        report("duty_max_pct", max(duties))

    if 4.8e9 in settled:
        part = cpu_minutes()
        errors, residual = oscillator.quadrature(*codes[4.8e9], settled[4.8e9])
        report("osc_quadrature_cpu_minutes", cpu_minutes() - part)
        report("quad_error_median_deg", float(np.median(errors)))
        report("quad_error_deg", max(errors))
        report("quad_bias_residual_mv", residual * 1e3)

    if power and 4.8e9 in settled:
        part = cpu_minutes()
        found = oscillator.power(*codes[4.8e9], settled[4.8e9].measured)
        report("osc_power_cpu_minutes", cpu_minutes() - part)
        for name, value in found.items():
            report(f"power_{name}_mw", value * 1e3)
        report("power_mw", sum(found.values()) * 1e3)
    elif power:
        failures.append("no code for 4.8 GHz, so no power run")

    report("osc_cpu_minutes", cpu_minutes() - started)
    return table, codes, failures


def modes_bench(base, corner, report):
    """The modes bench: pushing, sleep and standby currents, a stop and a start, the divider at the top.

    It tunes the oscillator again, so that the osc bench holds only the
    specification's rows.
    """
    started = cpu_minutes()
    oscillator = Oscillator(base, corner)
    failures = []

    table = tune(oscillator, base, report)
    failures += pushing(oscillator, report)

    codes, settled = settle_targets(oscillator, table, (4.8e9,), failures)
    if 4.8e9 in settled:
        part = cpu_minutes()
        currents = oscillator.mode_currents(*codes[4.8e9])
        for mode, found in currents.items():
            for name, value in found.items():
                report(f"{mode}_{name}_ua", value * 1e6)
            report(f"{mode}_current_ua", sum(found.values()) * 1e6)
        figures, problems = oscillator.stop_start(*codes[4.8e9], settled[4.8e9])
        for name, value in figures.items():
            report(name, value)
        failures.extend(f"outputs over a stop and a start: {problem}" for problem in problems)
        report("modes_stop_start_cpu_minutes", cpu_minutes() - part)
    else:
        failures.append("no code for 4.8 GHz, so no sleep, standby or stop and start runs")

    failures += divider_at_top(base, table, corner, report)

    report("modes_cpu_minutes", cpu_minutes() - started)
    return failures
