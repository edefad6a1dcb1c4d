#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# block_fits.py: block parameters on transistors for the model
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks    # noqa: E402
import measure  # noqa: E402
import spice    # noqa: E402

from measure import MeasurementError  # noqa: E402

FIT_FREQUENCY      = 4.0e9
PERIOD             = 1.0 / FIT_FREQUENCY
REF_PERIOD         = 4e-9
EDGE               = 15e-12
STEPS_PER_PERIOD   = 64
CLOCK_START        = 100e-12
CLOCK_IMPEDANCE    = 100
PHASES             = ("c0", "c45", "c90", "c135", "c180", "c225", "c270", "c315")

# divider: the moduli whose high shares were the lowest and highest of 10
# to 21 at every corner, and 11, the highest below 14
DIVIDER_MODULI     = (10, 21, 14, 11)
MODULUS_CHANGE     = 1.6
RELEASE            = CLOCK_START + 2 * PERIOD + 20e-12
FIRST_EDGE_LIMIT   = 10

# interpolator: X pulses of two periods, the mixing node restored between them
X_HIGH             = 2 * PERIOD
INTERPOLATOR_CYCLE = 6 * PERIOD
CODE_CHANGE        = 1.15 * PERIOD
REPEAT_TOLERANCE   = 0.25
# Every fourth code in Gray order, so one code bit changes a cycle, and code
# 63, with the codes between interpolated. Code 0 comes again after code 63,
# whose edge leaves the least time to restore the mixing node.
CODE_SPACING       = 4
INTERPOLATOR_CODES = ((0,) + tuple(CODE_SPACING * (index ^ (index >> 1))
                                   for index in range(STEPS_PER_PERIOD // CODE_SPACING)) + (63, 0))

# quantizer: divider-minus-reference offsets swept up, then down
QUANTIZER_START    = 1.5e-9
COARSE_SWEEP       = tuple(value * 1e-12 for value in range(-4, 5))
FINE_SPLIT         = 4
PRIME              = 4e-12
DECISION_INPUT     = 1e-12

# ring and bias: band and fine code, and a step of four fine LSB
RING_CODES         = (5, 256)
RAIL_STEP_BIT      = 2
RAIL_STEP_TIME     = 2e-9
RAIL_BEFORE        = 0.6e-9
RAIL_AFTER         = 0.8e-9
BIAS_ENABLE        = 20e-9
BIAS_STOP          = 5e-6
BIAS_FIRST_STEP    = 1e-12
SETTLE_TOLERANCE   = 1e-3

# Integration and largest step of each run. Where edges follow each other
# closely the step is fixed. Where long quiet stretches lie between edges, the
# step follows the charge error instead: ngspice's default chgtol of 1e-14 C
# is above every charge of these devices and leaves the error check idle.
# Gear damps the ringing of the 0.5 ps source nodes where steps are long.
NUMERICS = {
    "retimer":      ("method=trap", 3e-12),
    "divider":      ("method=trap", 4e-12),
    "interpolator": ("method=trap", 4e-12),
    "quantizer":    ("method=gear chgtol=1e-18", 50e-12),
    "rail":         ("method=trap", 2e-12),
    "bias":         ("method=gear chgtol=1e-18", 2e-9),
}


# ------------------------------------------------------------------------------
# edge measurements
# ------------------------------------------------------------------------------
def launch_delays(clock, edges, period, limit=0.75):
    """Time from the latest clock edge to each edge, which must be under limit periods."""
    clock = np.asarray(clock, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no edges to time")
    delays = []
    for edge in edges:
        before = clock[clock < edge]
        if before.size == 0:
            raise MeasurementError(f"no clock edge before the edge at {edge:.4e} s")
        delay = edge - before[-1]
        if delay > limit * period:
            raise MeasurementError(f"{delay * 1e12:.1f} ps from the clock, over {limit} of a period")
        delays.append(delay)
    return np.array(delays)


def division_shares(clock, rising, falling, moduli):
    """High share of each division cycle in percent, after its count is checked.

    Cycle k runs from rising[k] to rising[k+1] and must hold exactly
    moduli[k] clock edges and one falling edge.
    """
    clock = np.asarray(clock, dtype=float)
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size < len(moduli) + 1:
        raise MeasurementError(f"{rising.size} rising edges for {len(moduli)} division cycles")
    shares = []
    for index, modulus in enumerate(moduli):
        start, stop = rising[index], rising[index + 1]
        counted = int(np.count_nonzero((clock > start) & (clock <= stop)))
        if counted != modulus:
            raise MeasurementError(f"cycle {index} counted {counted} clock periods, {modulus} commanded")
        fall = falling[(falling > start) & (falling < stop)]
        if fall.size != 1:
            raise MeasurementError(f"cycle {index} has {fall.size} falling edges")
        shares.append(100.0 * (fall[0] - start) / (stop - start))
    return np.array(shares)


def share_range(shares):
    """Lowest and highest high share of the division cycles."""
    if len(shares) == 0:
        raise MeasurementError("no division cycle")
    return float(np.min(shares)), float(np.max(shares))


def retimed_offsets(x_edges, period):
    """Mean time of X0..X5 after X0, one divider edge at a time.

    Each X0 edge must be followed within two periods by exactly one edge of
    every other output.
    """
    if len(x_edges) != 6:
        raise MeasurementError("six retimer outputs are needed")
    first = np.asarray(x_edges[0], dtype=float)
    if first.size == 0:
        raise MeasurementError("no X0 edge")
    offsets = np.zeros((first.size, 6))
    for column, edges in enumerate(x_edges):
        edges = np.asarray(edges, dtype=float)
        for row, start in enumerate(first):
            found = edges[(edges > start - period / 8) & (edges < start + 2 * period)]
            if found.size != 1:
                raise MeasurementError(f"X{column} has {found.size} edges near the X0 edge at {start:.4e} s")
            offsets[row, column] = found[0] - start
    return offsets.mean(axis=0)


def first_periods(clock, x0_edges, release, delay, period):
    """Periods from the first clock edge after the release to the one that launches the first X0, less one.

    The model's divider takes this count from its release, so that its first
    X0 comes that many periods and one after the first ring edge. The
    launching edge is the first X0 edge less the retimer's delay, which must
    lie within a quarter period of a clock edge.
    """
    clock = np.asarray(clock, dtype=float)
    x0_edges = np.asarray(x0_edges, dtype=float)
    after = clock[clock > release]
    later = x0_edges[x0_edges > release]
    if after.size == 0 or later.size == 0:
        raise MeasurementError("no clock or X0 edge after the release")
    launch = later[0] - delay
    nearest = after[np.argmin(np.abs(after - launch))]
    if abs(nearest - launch) > period / 4:
        raise MeasurementError(f"the first X0 edge is {(later[0] - nearest) * 1e12:.1f} ps from its clock edge")
    count = int(np.count_nonzero(after < nearest))
    if count < 1:
        raise MeasurementError("the first X0 edge comes on the first clock edge after the release")
    return count - 1


def spacing_error(offsets, period):
    """Worst distance of X1..X4 from whole quarter periods after X0."""
    if len(offsets) < 5:
        raise MeasurementError("X0 to X4 are needed")
    return float(max(abs(offsets[k] - k * period / 4) for k in range(1, 5)))


def interpolator_errors(x0_edges, out_edges, codes, period):
    """Delay at code 0, the error of every code and the largest repeat spread, in steps of period/64.

    The code given in cycle k forms the output edge of cycle k+1, which ends at
    the next X0 edge.
    """
    x0_edges = np.asarray(x0_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if x0_edges.size < len(codes) + 2:
        raise MeasurementError(f"{x0_edges.size} X0 edges for {len(codes)} codes")
    lsb = period / STEPS_PER_PERIOD
    found = {}
    for index, code in enumerate(codes):
        start, stop = x0_edges[index + 1], x0_edges[index + 2]
        edge = out_edges[(out_edges > start) & (out_edges < stop)]
        if edge.size != 1:
            raise MeasurementError(f"code {code}: {edge.size} output edges in its cycle")
        found.setdefault(int(code), []).append((edge[0] - start, lsb))
    return code_errors(found, CODE_SPACING)


def code_errors(found, spacing):
    """Delay at code 0, the error of every code and the largest repeat spread, in steps.

    found: for each code given, the (delay from X0, step) of every cycle it
    formed, the step being that cycle's period/64. An error is the delay less
    the mean delay of code 0, in steps of its own cycle, less the code, so
    code 0 has none and the fixed delay is not scaled by a change of period. A code
    not given takes the error interpolated between the nearest codes given on
    either side, which lie at most spacing apart. A code given twice must give
    the same delay within REPEAT_TOLERANCE steps; a mixing node left short of
    the supply by the cycle before moves it further than that.
    """
    if any(not cycles for cycles in found.values()):
        raise MeasurementError("a code with no cycle")
    pairs = [pair for cycles in found.values() for pair in cycles]
    if not all(np.isfinite(delay) and np.isfinite(step) and step > 0 for delay, step in pairs):
        raise MeasurementError("a delay or step that is not a positive number")
    given = sorted(found)
    gaps = [high - low for low, high in zip(given[:-1], given[1:])]
    if given[0] != 0 or given[-1] != STEPS_PER_PERIOD - 1 or max(gaps, default=0) > spacing:
        missing = [code for code in range(STEPS_PER_PERIOD) if code not in found]
        raise MeasurementError(f"codes {missing} not measured, and some lie beyond interpolation")
    delay = float(np.mean([delay for delay, _ in found[0]]))
    steps = {code: [(value - delay) / step - code for value, step in found[code]] for code in given}
    spread = max(max(values) - min(values) for values in steps.values())
    if spread > REPEAT_TOLERANCE:
        raise MeasurementError(f"a code moved by {spread:.3f} steps between its cycles")
    measured = [float(np.mean(steps[code])) for code in given]
    errors = [float(value) for value in np.interp(np.arange(STEPS_PER_PERIOD), given, measured)]
    return delay, errors, float(spread)


def sweep_threshold(offsets, decisions, before):
    """Threshold that a one-way sweep of offsets crosses, with the decision before it.

    An upward sweep starts at 1 (divider edge first) and a downward sweep at 0;
    either must change its decision exactly once. Returns the middle of the
    last offset before the change and the first after it, and their distance.
    """
    if len(offsets) != len(decisions) or len(offsets) < 2:
        raise MeasurementError("offsets and decisions differ in number or are too few")
    if any(decision not in (0, 1) for decision in decisions):
        raise MeasurementError("a decision that is not 0 or 1")
    steps = np.diff(np.asarray(offsets, dtype=float))
    if before not in (0, 1) or not np.all(steps > 0 if before == 1 else steps < 0):
        raise MeasurementError("the offsets do not run one way from the side of the first decision")
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if decisions[0] != before or len(changes) != 1:
        raise MeasurementError(f"decisions {list(decisions)} at {np.round(np.asarray(offsets) * 1e12, 3)} ps "
                               f"do not turn once from {before}")
    index = changes[0]
    return float((offsets[index - 1] + offsets[index]) / 2), float(abs(offsets[index] - offsets[index - 1]))


def decision_times(reference, first, second, window=2e-9):
    """Time from each reference edge to the first fall of either amplifier output."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    times = []
    for edge in np.asarray(reference, dtype=float):
        falls = np.concatenate((first[(first > edge) & (first < edge + window)],
                                second[(second > edge) & (second < edge + window)]))
        if falls.size == 0:
            raise MeasurementError(f"no decision within {window * 1e9:.1f} ns of the edge at {edge:.4e} s")
        times.append(float(falls.min() - edge))
    return np.array(times)


# ------------------------------------------------------------------------------
# settling measurements
# ------------------------------------------------------------------------------
def window_means(time, value, starts, stops):
    """Mean of value over each window, by trapezoid on the samples inside."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    means = []
    for start, stop in zip(starts, stops):
        if not time[0] <= start < stop <= time[-1]:
            raise MeasurementError("a window outside the record")
        inside = (time > start) & (time < stop)
        points = np.concatenate(([start], time[inside], [stop]))
        samples = np.interp(points, time, value)
        means.append(float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start)))
    return np.array(means)


def step_share(starts, stops, step_time, tau):
    """Mean over each window of a unit first-order step that starts at step_time."""
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    lower = (np.maximum(starts, step_time) - step_time) / tau
    upper = (np.maximum(stops, step_time) - step_time) / tau
    area = (upper - lower) - (np.exp(-lower) - np.exp(-upper))
    return area * tau / (stops - starts)


def step_fit(starts, stops, means, step_time):
    """Time constant and size of a first-order step seen through window means.

    The means are fitted with a level, a slow drift and the step; the time
    constant is searched on a log scale. The delay before the step starts is
    counted in the time constant, so the pole it gives is a lower bound.
    """
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    means = np.asarray(means, dtype=float)
    if means.size < 8 or not np.any(starts < step_time) or not np.any(starts > step_time):
        raise MeasurementError("too few windows on either side of the step")
    drift = (starts + stops) / 2 - step_time

    def residual(log_tau):
        basis = np.column_stack((np.ones_like(means), drift,
                                 step_share(starts, stops, step_time, np.exp(log_tau))))
        coefficients = np.linalg.lstsq(basis, means, rcond=None)[0]
        return float(np.sum((means - basis @ coefficients) ** 2)), coefficients

    grid = np.linspace(np.log(0.5e-12), np.log(20e-9), 241)
    costs = [residual(value)[0] for value in grid]
    best = int(np.argmin(costs))
    if best in (0, grid.size - 1):
        raise MeasurementError("the time constant lies at the end of the search range")

    # golden section between the neighbours of the best grid point
    low, high = grid[best - 1], grid[best + 1]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    log_tau = (low + high) / 2
    cost, coefficients = residual(log_tau)
    size = float(coefficients[2])
    spread = float(np.sqrt(cost / means.size))
    if abs(size) < 20 * spread:
        raise MeasurementError(f"step of {size:.3e} against a fit residual of {spread:.3e}")
    return float(np.exp(log_tau)), size, spread


def settle_time(time, value, start, tolerance):
    """Time after start until value stays within tolerance of its final value.

    The final value is the last sample; the record's last fifth must already
    lie within a tenth of the tolerance, and the value must have been outside
    the band after start.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time[-1] <= start:
        raise MeasurementError("no record after the start")
    final = value[-1]
    tail = time >= time[-1] - (time[-1] - start) / 5
    if np.max(np.abs(value[tail] - final)) > tolerance / 10:
        raise MeasurementError("still moving at the end of the record")
    after = time >= start
    outside = np.nonzero(np.abs(value[after] - final) > tolerance)[0]
    if outside.size == 0:
        raise MeasurementError("never outside the band after the start")
    last = outside[-1]
    moments, samples = time[after], value[after]
    if last + 1 >= moments.size:
        raise MeasurementError("outside the band at the end of the record")
    # interpolate the crossing into the band
    inner, outer = abs(samples[last + 1] - final), abs(samples[last] - final)
    share = (outer - tolerance) / (outer - inner) if outer != inner else 0.0
    return float(moments[last] + share * (moments[last + 1] - moments[last]) - start)


# ------------------------------------------------------------------------------
# deck pieces
# ------------------------------------------------------------------------------
def deck_head(title, ramp=False):
    """Title, models and supply; a run that starts from zero ramps its supply instead."""
    supply = "pwl(0 0 50p {vdd})" if ramp else "{vdd}"
    return f"""* {title}
.include header.sp
.include cells.sp
Vdd vdd 0 {supply}
"""


def deck_tail(vectors, options, step, stop, uic=False, first=None):
    names = " ".join(vectors)
    return f""".options {options} rshunt=1e9
.save {names}
{tran_line(step, stop, uic, first)}
{spice.control(f"wrdata waves.txt {names}")}
.end
"""


def tran_line(step, stop, uic=False, first=None):
    """The transient line; first, if given, is the printing step, which also bounds the first time step."""
    return f".tran {first or step:.4g} {stop:.6e} 0 {step:.4g}{' uic' if uic else ''}\n"


def clock_source(name, node, delay, period, impedance, edge=EDGE):
    """Square clock with real edges behind a source impedance; delay is a rising mid-swing time."""
    high = period / 2 - edge
    return (f"V{name} {node}_src 0 pulse(0 {{vdd}} {delay - edge / 2:.6e} {edge:.6g} {edge:.6g} "
            f"{high:.6e} {period:.6e})\n"
            f"R{name} {node}_src {node} {impedance}")


def level_source(name, node, changes, initial=0, impedance=200, edge=EDGE):
    """Logic level behind a source impedance, set to each (time, level) at its mid-swing time."""
    points = [(0.0, initial)]
    level = initial
    for moment, new in changes:
        if new == level:
            continue
        points += [(moment - edge / 2, level), (moment + edge / 2, new)]
        level = new
    if len(points) == 1:
        return f"V{name} {node}_src 0 {{{initial}*vdd}}\nR{name} {node}_src {node} {impedance}"
    lines = [f"V{name} {node}_src 0 pwl("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(f"{moment:.6e} {{{value}*vdd}}" for moment, value in points[index:index + 4]))
    return "\n".join(lines) + ")\n" + f"R{name} {node}_src {node} {impedance}"


def bit_sources(prefix, words, initial, width):
    """One level source per bit of a word that changes at the given (time, word) pairs."""
    lines = []
    for index in range(width):
        changes = [(moment, (word >> index) & 1) for moment, word in words]
        lines.append(level_source(f"{prefix}{index}", f"{prefix}{index}", changes, (initial >> index) & 1))
    return "\n".join(lines)


class Runner:
    """Runs the fit decks of one corner, each in its own folder under base."""

    def __init__(self, base, corner):
        self.base = Path(base)
        self.corner = corner
        self.half = corner["vdd"] / 2

    def run(self, name, block, body, vectors, stop, uic=False, first=None):
        options, step = NUMERICS[block]
        folder = spice.prepare_folder(self.base / name, self.corner)
        text = body + deck_tail(vectors, options, step, stop, uic, first)
        spice.run(folder, text, name=name, stop_ns=stop * 1e9)
        return measure.read_wrdata(folder / "waves.txt", vectors)

    def edges(self, time, data, node, direction="rise"):
        return measure.crossings(time, data[f"v({node})"], self.half, direction)


# ------------------------------------------------------------------------------
# retimer, behind the divider
# ------------------------------------------------------------------------------
def retimer_body():
    clocks = "\n".join(clock_source(name, name, CLOCK_START + index * PERIOD / 4, PERIOD, CLOCK_IMPEDANCE)
                       + f"\nCw_{name} {name} 0 {{2f*wscale}}"
                       for index, name in enumerate(PHASES[::2]))
    loads = "\n".join(f"Cx{index} x{index} 0 1.5f\nCw_x{index} x{index} 0 {{1f*wscale}}" for index in range(6))
    return deck_head(f"retimer at 4 GHz behind the divider at modulus {DIVIDER_MODULI[0]}") + f"""{clocks}
{level_source("rst", "rst", [(RELEASE, 0)], initial=1)}
{bit_sources("m", [], DIVIDER_MODULI[0], 5)}
{decks.logic_drivers(decks.DIVIDER_PINS)}
{decks.through_drivers("Xdiv vdd 0 c0 rst m0 m1 m2 m3 m4 in divider")}
Cw_in in 0 {{2f*wscale}}
* outputs loaded by the interpolator's inputs
{decks.through_drivers("Xret vdd 0 rst in c0 c90 c180 c270 x0 x1 x2 x3 x4 x5 retimer")}
{loads}
"""


def measure_retimer(runner):
    """Divider and retimer delays, the retimer's spacing, its X offsets and the divider's first edge."""
    # the first retimed edge only: the second gave the same delays and spacing
    # to 0.01 ps at tt, ss and ff
    stop = RELEASE + (FIRST_EDGE_LIMIT + 3) * PERIOD
    vectors = ["v(c0)", "v(in)"] + [f"v(x{index})" for index in range(6)]
    time, data = runner.run("retimer", "retimer", retimer_body(), vectors, stop)
    clock = runner.edges(time, data, "c0")

    divider = runner.edges(time, data, "in")
    divider = divider[divider > RELEASE]
    if divider.size == 0 or divider[0] > RELEASE + FIRST_EDGE_LIMIT * PERIOD:
        raise MeasurementError(f"no divider edge within {FIRST_EDGE_LIMIT} periods of the release")
    x_edges = [runner.edges(time, data, f"x{index}") for index in range(6)]
    complete = x_edges[0][x_edges[0] < time[-1] - 2 * PERIOD]
    if complete.size == 0:
        raise MeasurementError("no divider edge retimed within the run")
    offsets = retimed_offsets([complete] + x_edges[1:], PERIOD)
    delay = float(np.median(launch_delays(clock, complete, PERIOD)))
    return {
        "divider_delay": float(np.median(launch_delays(clock, divider, PERIOD))),
        "divider_first_periods": first_periods(clock, x_edges[0], RELEASE, delay, PERIOD),
        "retimer_delay": delay,
        "retimer_spacing_error": spacing_error(offsets, PERIOD),
    }, offsets, divider[0]


# ------------------------------------------------------------------------------
# divider
# ------------------------------------------------------------------------------
def divider_body(schedule):
    return deck_head("divider at 4 GHz, moduli 10 to 21") + f"""{clock_source("clk", "clk", CLOCK_START, PERIOD, CLOCK_IMPEDANCE)}
Cw_clk clk 0 {{2f*wscale}}
{level_source("rst", "rst", [(RELEASE, 0)], initial=1)}
{bit_sources("m", schedule, DIVIDER_MODULI[0], 5)}
{decks.logic_drivers(decks.DIVIDER_PINS)}
* divider loaded by the retimer's input and its wire
{decks.through_drivers("Xdiv vdd 0 clk rst m0 m1 m2 m3 m4 out divider")}
Cload out 0 1f
Cw_out out 0 {{2f*wscale}}
"""


def measure_divider(runner, first):
    """High share over every modulus, each word given after its cycle's edge.

    first: the divider's first edge after the release at its first modulus,
    which places every later word.
    """
    boundaries = first + PERIOD * np.concatenate(([0], np.cumsum(DIVIDER_MODULI)))
    schedule = [(edge + MODULUS_CHANGE * PERIOD, modulus)
                for edge, modulus in zip(boundaries[1:-1], DIVIDER_MODULI[1:])]
    stop = boundaries[-1] + 1.5 * PERIOD
    time, data = runner.run("divider", "divider", divider_body(schedule), ["v(clk)", "v(out)"], stop)
    rising = runner.edges(time, data, "out")
    shares = division_shares(runner.edges(time, data, "clk"), rising[rising > RELEASE],
                             runner.edges(time, data, "out", "fall"), DIVIDER_MODULI)
    low, high = share_range(shares)
    return {"divider_high_min_pct": low, "divider_high_max_pct": high}


# ------------------------------------------------------------------------------
# interpolator
# ------------------------------------------------------------------------------
def interpolator_body(offsets, codes):
    lines = []
    for index, offset in enumerate(offsets):
        begin = CLOCK_START + offset - EDGE / 2
        lines.append(f"Vx{index} x{index}_src 0 pulse(0 {{vdd}} {begin:.6e} {EDGE:.4g} {EDGE:.4g} "
                     f"{X_HIGH - EDGE:.6e} {INTERPOLATOR_CYCLE:.6e})")
        lines.append(f"Rx{index} x{index}_src x{index} 200")
        lines.append(f"Cw_x{index} x{index} 0 {{1f*wscale}}")
    sources = "\n".join(lines)
    words = [(CLOCK_START + index * INTERPOLATOR_CYCLE + CODE_CHANGE, code) for index, code in enumerate(codes)]
    weights = bit_sources("w", [(moment, code & 15) for moment, code in words], codes[0] & 15, 4)
    quadrants = bit_sources("q", [(moment, code >> 4) for moment, code in words], codes[0] >> 4, 2)
    return deck_head("interpolator at 4 GHz, every code", ramp=True) + f"""* X0..X5 spaced as the retimer's outputs
{sources}
{weights}
{quadrants}
{decks.logic_drivers(decks.INTERPOLATOR_PINS)}
* output loaded by the quantizer's div input and its wire
{decks.through_drivers("Xint vdd 0 x0 x1 x2 x3 x4 x5 q0 q1 w0 w1 w2 w3 out interpolator")}
Cload out 0 2f
Cw_out out 0 {{1f*wscale}}
"""


def measure_interpolator(runner, offsets):
    stop = CLOCK_START + (len(INTERPOLATOR_CODES) + 1.25) * INTERPOLATOR_CYCLE
    # The run starts from zero (uic) because the flops' operating point does
    # not converge at ff, -40 C; the first cycle's code only settles them.
    time, data = runner.run("interpolator", "interpolator", interpolator_body(offsets, INTERPOLATOR_CODES),
                            ["v(x0)", "v(out)"], stop, uic=True)
    x0 = runner.edges(time, data, "x0")
    out = runner.edges(time, data, "out")
    delay, errors, spread = interpolator_errors(x0[1:], out, INTERPOLATOR_CODES[1:], PERIOD)
    return {"interpolator_delay": delay, "interpolator_inl": errors}, spread


# ------------------------------------------------------------------------------
# quantizer
# ------------------------------------------------------------------------------
def quantizer_body(offsets):
    """One reference edge a cycle, the divider edge offset from it by each offset in turn.

    The reference reaches the quantizer through the receiver, as in the core,
    and div through a copy of it, whose last three stages are those of the
    interpolator's output, so both inputs rise as they do in the core.
    """
    changes = []
    for index, offset in enumerate(offsets):
        edge = QUANTIZER_START + index * REF_PERIOD + offset
        changes += [(edge, 1), (edge + REF_PERIOD / 2, 0)]
    # both sources as the loop run's reference, whose edge sets the receiver's delay
    ref = clock_source("ref", "ref_in", QUANTIZER_START, REF_PERIOD, decks.REFERENCE_IMPEDANCE, decks.REFERENCE_EDGE)
    div = level_source("div", "div_in", changes, impedance=decks.REFERENCE_IMPEDANCE, edge=decks.REFERENCE_EDGE)
    return deck_head("quantizer, divider edges around the reference edge", ramp=True) + f"""\
{ref}
{div}
Xrcv vdd 0 ref_in refq receiver
Xdrv vdd 0 div_in div receiver
Cw_refq refq 0 {{1f*wscale}}
Cw_div div 0 {{1f*wscale}}
* d and clk_ref loaded by the logic
Xqnt vdd 0 refq div d clk_ref quantizer
Cd d 0 {decks.DECISION_LOAD}
Cclk clk_ref 0 {decks.LOGIC_CLOCK_LOAD}
"""


def quantizer_run(runner, name, offsets):
    """Decision, amplifier timing and path delays for each offset, one reference cycle each.

    Returns the decisions, the decision times, and for every cycle the
    receiver's delay and the divider path's delay less the receiver's, which
    turns an offset at the sources into a difference at the quantizer's inputs.
    """
    stop = QUANTIZER_START + (len(offsets) - 0.4) * REF_PERIOD
    vectors = ["v(ref_in)", "v(refq)", "v(div_in)", "v(div)", "v(d)", "v(xqnt.o1)", "v(xqnt.o2)"]
    # The run starts from zero (uic): the operating point does not converge at
    # ff, -40 C. The time before the first reference edge settles it.
    time, data = runner.run(name, "quantizer", quantizer_body(offsets), vectors, stop, uic=True)
    reference = runner.edges(time, data, "ref_in")
    if reference.size != len(offsets):
        raise MeasurementError(f"{reference.size} reference edges for {len(offsets)} offsets")
    decisions = [int(np.interp(edge + 0.85 * REF_PERIOD, time, data["v(d)"]) > runner.half)
                 for edge in reference]
    times = decision_times(reference, runner.edges(time, data, "xqnt.o1", "fall"),
                           runner.edges(time, data, "xqnt.o2", "fall"))
    receiver = measure.pair_edges(reference, runner.edges(time, data, "refq"))
    divider_in = runner.edges(time, data, "div_in")
    divider = measure.pair_edges(divider_in, runner.edges(time, data, "div"))
    if divider_in.size != len(offsets) or np.any(receiver <= 0) or np.any(divider <= 0):
        raise MeasurementError("a receiver output that does not follow its input edge")
    return decisions, times, {"receiver": receiver, "skew": divider - receiver}


def measure_quantizer(runner):
    """Balance point and decision time; the balance point moves with the last decision.

    An upward sweep, each offset after a 1, gives the threshold after a 1; a
    downward sweep gives the one after a 0. A priming offset sets the decision
    before each fine sweep and each decision-time cycle. The thresholds are
    differences at the quantizer's inputs.
    """
    coarse = COARSE_SWEEP + COARSE_SWEEP[::-1]
    decided, _, paths = quantizer_run(runner, "quantizer_coarse", coarse)
    half = len(COARSE_SWEEP)
    after_one, gap = sweep_threshold(coarse[:half], decided[:half], 1)
    after_zero, _ = sweep_threshold(coarse[half:], decided[half:], 0)

    splits = np.arange(FINE_SPLIT + 1) * gap / FINE_SPLIT
    upward = tuple(after_one - gap / 2 + splits)
    downward = tuple(after_zero + gap / 2 - splits)
    fine = (upward[0] - PRIME,) + upward + (downward[0] + PRIME,) + downward
    decided, _, found = quantizer_run(runner, "quantizer_fine", fine)
    after_one, _ = sweep_threshold(upward, decided[1:len(upward) + 1], 1)
    after_zero, _ = sweep_threshold(downward, decided[len(upward) + 2:], 0)

    sides = (after_one - DECISION_INPUT - PRIME, after_one - DECISION_INPUT,
             after_zero + DECISION_INPUT + PRIME, after_zero + DECISION_INPUT)
    decided, times, last = quantizer_run(runner, "quantizer_decision", sides)
    if decided != [1, 1, 0, 0]:
        raise MeasurementError(f"decisions {decided} for 1 ps beyond each threshold")
    skew = np.concatenate([run["skew"] for run in (paths, found, last)])
    receiver = np.concatenate([run["receiver"] for run in (paths, found, last)])
    return quantizer_figures(after_one, after_zero, times, skew, receiver)


def quantizer_figures(after_one, after_zero, times, skew, receiver):
    """Offset (positive when the divider edge must lead), hysteresis, the slower decision and the receiver's delay.

    after_one, after_zero: thresholds as offsets of the sources; skew: the
    divider path's delay less the receiver's, every cycle, which moves them
    to the quantizer's inputs. times: decision times of the cycles prime,
    input below the threshold after a 1, prime, input above the threshold
    after a 0.
    """
    skew = np.asarray(skew, dtype=float)
    receiver = np.asarray(receiver, dtype=float)
    if skew.size == 0 or receiver.size == 0 or not (np.all(np.isfinite(skew)) and np.all(np.isfinite(receiver))):
        raise MeasurementError("no path delays")
    shift = float(np.mean(skew))
    return {
        "quantizer_offset": -(after_one + after_zero) / 2 - shift,
        "quantizer_hysteresis": (after_one - after_zero) / 2,
        "quantizer_decision_time": float(max(times[1], times[3])),
        "quantizer_skew_spread": float(np.ptp(skew)),
        "receiver_delay": float(np.mean(receiver)),
    }


# ------------------------------------------------------------------------------
# oscillator rail
# ------------------------------------------------------------------------------
def code_sources(band, fine, stepped=None):
    """Band and fine code levels; the stepped binary bit rises at RAIL_STEP_TIME."""
    thermometer, binary = decks.fine_bits(fine)
    lines = [f"Vband{index} band{index} 0 {{{bit}*vdd}}" for index, bit in enumerate(decks.band_bits(band))]
    lines += [f"Vt{index} t{index} 0 {{{bit}*vdd}}" for index, bit in enumerate(thermometer)]
    for index, bit in enumerate(binary):
        if index == stepped:
            if bit:
                raise MeasurementError(f"fine code {fine} already has bit {index} set")
            lines.append(level_source(f"b{index}", f"b{index}", [(RAIL_STEP_TIME, 1)]))
        else:
            lines.append(f"Vb{index} b{index} 0 {{{bit}*vdd}}")
    return "\n".join(lines)


def rail_body(band, fine):
    # as in the core: divider or its dummy, three flops and 4 fF on c0 to c270
    loads = "\n".join(f"Cl_{name} {name} 0 {6 if name in ('c0', 'c90', 'c180', 'c270') else 3}f" for name in PHASES)
    return deck_head(f"oscillator rail, band {band}, fine {fine} stepped by {1 << RAIL_STEP_BIT}") + f"""\
.include {decks.CORE}
{decks.supplies(decks.SUPPLIES_OSC)}
Ven_bias en_bias 0 {{vdd}}
Ven en 0 pwl(0 0 20p 0 35p {{vdd}})
{code_sources(band, fine, RAIL_STEP_BIT)}
{decks.logic_drivers(decks.BAND_PINS + decks.FINE_PINS)}
Xosc vdd_bias vdd_ring vdd_dac vdd_cbuf vdd_obuf 0 en_bias en {decks.through_drivers("band0 band1 band2 band3")}
+ {decks.through_drivers("t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5")}
+ {" ".join(PHASES)} out0 out90 out180 out270 rail pbias oe sleep quadclock_osc
Voe oe 0 {{vdd}}
Vsleep sleep 0 0
{decks.buffer_nodesets("xosc.")}
* clock phases loaded like the divider and retimer clock pins
{loads}
"""


def measure_rail(runner, codes):
    band, fine = codes
    stop = RAIL_STEP_TIME + RAIL_AFTER + 0.3e-9
    nodes = [f"xosc.p{index}" for index in range(8)]
    # the step is timed at the DAC's pin, behind its logic driver
    stepped = decks.driven(f"b{RAIL_STEP_BIT}")
    vectors = ["v(rail)", f"v({stepped})"] + [f"v({node})" for node in nodes]
    time, data = runner.run("rail", "rail", rail_body(band, fine), vectors, stop)
    steps = runner.edges(time, data, stepped)
    if steps.size != 1:
        raise MeasurementError(f"{steps.size} steps of the fine code")
    step_time = steps[0]

    # One ring period from each ring node's rising edge, so that the ripple
    # averages out. The buffered phases would not do: their self-bias is still
    # settling and moves their edges against the ring's by a fraction of a ps.
    level = float(np.median(data["v(rail)"][time > step_time - RAIL_BEFORE])) / 2
    starts, stops = [], []
    for node in nodes:
        rising = measure.crossings(time, data[f"v({node})"], level)
        for begin, end in zip(rising[:-1], rising[1:]):
            if step_time - RAIL_BEFORE <= begin and end <= step_time + RAIL_AFTER:
                starts.append(begin)
                stops.append(end)
    order = np.argsort(starts)
    starts, stops = np.array(starts)[order], np.array(stops)[order]
    means = window_means(time, data["v(rail)"], starts, stops)
    tau, size, _ = step_fit(starts, stops, means, step_time)
    ring = measure.frequency(measure.crossings(time, data["v(xosc.p0)"], level))
    return {"rail_pole": 1.0 / (2 * np.pi * tau)}, size, ring


# ------------------------------------------------------------------------------
# bias
# ------------------------------------------------------------------------------
def bias_body(band, fine):
    return deck_head("bias gate line after enable") + f"""\
{level_source("en_bias", "en_bias", [(BIAS_ENABLE, 1)])}
{code_sources(band, fine)}
Ven en 0 0
{decks.logic_drivers(decks.BAND_PINS + decks.FINE_PINS)}
Xbias vdd 0 en_bias nbias pbias bias
* The ring stays disabled so that the run needs no ring cycles; its band legs
* and the fine DAC still load the gate line.
{decks.through_drivers("Xdac vdd 0 en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 rail fine_dac")}
{decks.through_drivers("Xring vdd 0 en pbias band0 band1 band2 band3 rail p0 p1 p2 p3 p4 p5 p6 p7 ring")}
Cw_nbias nbias 0 {{4f*wscale}}
Cw_pbias pbias 0 {{4f*wscale}}
Cw_rail rail 0 {{1f*wscale}}
* No operating point: with the bias disabled it failed at ss and ff (-40 C) with
* the 1 Gohm shunt, and at ff with three times the DAC's fins even with 100 Mohm.
* The run starts from the disabled state instead, the supply, the gate line and
* the switch side at vdd and the timer empty; the rest settles in the 20 ns
* before enable, and a 1 ps first step lets the solver start on it.
.ic v(vdd)={{vdd}} v(pbias)={{vdd}} v(xbias.raw)={{vdd}} v(xbias.timer)=0
"""


def measure_bias(runner, codes):
    time, data = runner.run("bias", "bias", bias_body(*codes), ["v(en_bias)", "v(pbias)"], BIAS_STOP,
                            uic=True, first=BIAS_FIRST_STEP)
    enable = runner.edges(time, data, "en_bias")
    if enable.size != 1:
        raise MeasurementError(f"{enable.size} enable edges")
    return {"bias_settle": settle_time(time, data["v(pbias)"], enable[0], SETTLE_TOLERANCE)}


# ------------------------------------------------------------------------------
# every block
# ------------------------------------------------------------------------------
def measure_blocks(base, corner, report, codes=RING_CODES):
    """Every block figure the model takes, at one corner, from transistor runs.

    codes: the band and fine code at which the rail and the bias are run.
    """
    runner = Runner(base, corner)
    fits = {}
    started = spice.thread_cpu()

    def timed(function, *arguments):
        """function's result and the CPU minutes of its runs, in the worker that runs it."""
        def part():
            begun = spice.thread_cpu()
            return function(runner, *arguments), (spice.thread_cpu() - begun) / 60
        return part

    (found, offsets, first), minutes = timed(measure_retimer)()
    fits.update(found)
    report("divider_delay_ps", fits["divider_delay"] * 1e12)
    report("divider_first_periods", fits["divider_first_periods"])
    report("retimer_delay_ps", fits["retimer_delay"] * 1e12)
    report("retimer_spacing_error_ps", fits["retimer_spacing_error"] * 1e12)
    report("retimer_cpu_minutes", minutes)

    # the other blocks side by side, each from the retimer's figures where it needs them
    divider, interpolator, quantizer, rail, bias = spice.side_by_side(
        timed(measure_divider, first), timed(measure_interpolator, offsets), timed(measure_quantizer),
        timed(measure_rail, codes), timed(measure_bias, codes))

    found, minutes = divider
    fits.update(found)
    report("divider_high_min_pct", fits["divider_high_min_pct"])
    report("divider_high_max_pct", fits["divider_high_max_pct"])
    report("divider_cpu_minutes", minutes)

    (found, spread), minutes = interpolator
    fits.update(found)
    inl = np.array(fits["interpolator_inl"])
    report("interpolator_delay_ps", fits["interpolator_delay"] * 1e12)
    report("interpolator_inl_block_max_steps", float(np.max(np.abs(inl))))
    report("interpolator_inl_block_midrange_steps", float((np.max(inl) - np.min(inl)) / 2))
    report("interpolator_block_repeat_steps", spread)
    report("interpolator_cpu_minutes", minutes)

    found, minutes = quantizer
    fits.update(found)
    report("quantizer_offset_ps", fits["quantizer_offset"] * 1e12)
    report("quantizer_hysteresis_ps", fits["quantizer_hysteresis"] * 1e12)
    report("quantizer_decision_time_ps", fits["quantizer_decision_time"] * 1e12)
    report("quantizer_skew_spread_ps", fits["quantizer_skew_spread"] * 1e12)
    report("receiver_delay_ps", fits["receiver_delay"] * 1e12)
    report("quantizer_cpu_minutes", minutes)

    (found, size, ring), minutes = rail
    fits.update(found)
    report("rail_pole_mhz", fits["rail_pole"] / 1e6)
    report("rail_step_uv", size * 1e6)
    report("rail_ring_ghz", ring / 1e9)
    report("rail_cpu_minutes", minutes)

    found, minutes = bias
    fits.update(found)
    report("bias_settle_ns", fits["bias_settle"] * 1e9)
    report("bias_cpu_minutes", minutes)

    report("block_fits_cpu_minutes", (spice.thread_cpu() - started) / 60)
    return fits


def main(argv):
    if "--corner" in argv:
        corner = spice.corners()[argv[argv.index("--corner") + 1]]
    else:
        corner = spice.corner_from_environment()
    base = spice.ROOT / "build" / "bench" / f"fits-{corner['name']}"

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        measure_blocks(base, corner, report)
    finally:
        report("step_retries", spice.step_retries())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
