# ------------------------------------------------------------------------------
# tuning.py: oscillator tuning on the whole core netlist
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

import decks
import measure
import spice

MODULUS = 16
PHASES = ["v(c0)"] + [f"v(xcore.c{angle})" for angle in (45, 90, 135, 180, 225, 270, 315)]
ENABLE = 20e-12
EDGE = 15e-12
RELEASE = 0.3e-9

# A code change settles in about 0.3 ns (the rail's pole is fast), while the
# buffers' self-bias settles with a time constant of about 3.5 ns at tt and
# 4.8 ns at ss after the ring starts: the core runs 876 to 898 ppm slow from
# 2 to 6 ns and 253 to 274 ppm slow from 6 to 10 ns (tt, against 20 to 30 ns).
# The table, which needs about 1 %, starts early. The precise fits place the
# transistor run, which is compared 30 ns and more after its ring starts, so
# they start after five time constants at ss.
START = 1.5e-9
PRECISE_START = 24e-9
SETTLE = 0.15e-9

# A table window holds 1.05 periods at the slowest frequency a band can have
# at any corner, so that some of the eight ring phases show a whole period in
# it. The precise windows hold many division cycles (16 periods each), so that
# the divider's load pattern averages out; 4 to 6 ns windows of the settled
# ring scattered by +-50 ppm.
TABLE_PERIODS = 1.05
SLOWEST = 1.5e9
SLOWEST_PER_BAND = 0.22e9
SINGLE_WINDOW = 8.0e-9
LOCAL_CODES = (0, 256, 512, 768, 1023)

# A change of frequency, such as with temperature, is taken on the oscillator
# with its own loads from an early window, because the start-up error is
# nearly the same in both runs. Its deck stops at 4 ps at the bias cell's
# enable node, so it runs at the 2 ps of the noise bench's oscillator runs.
CHANGE_WINDOW = 0.6e-9
CHANGE_STEP_PS = 2.0


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def code_sources(schedule, modulus=MODULUS, release=RELEASE, interpolator=None):
    """Band and fine bits that take each (time, band, fine) of the schedule, and the rest.

    The ASAP7 models return NaN in the operating point at some code states,
    so every run solves it with all codes at zero and sets them from 20 ps.
    interpolator: source lines of q0, q1 and w0 to w3, which are held at
    zero without them.
    """
    levels = {}
    for moment, band, fine in schedule:
        thermometer, binary = decks.fine_bits(fine)
        bits = [(f"band{index}", bit) for index, bit in enumerate(decks.band_bits(band))]
        bits += [(f"t{index}", bit) for index, bit in enumerate(thermometer)]
        bits += [(f"b{index}", bit) for index, bit in enumerate(binary)]
        for name, bit in bits:
            levels.setdefault(name, []).append((moment, bit))
    for index in range(5):
        levels[f"m{index}"] = [(schedule[0][0], (modulus >> index) & 1)]
    levels["rst"] = [(schedule[0][0], 1), (release, 0)]

    lines = []
    for name, changes in levels.items():
        points = ["0 0"]
        level = 0
        for moment, bit in changes:
            if bit == level:
                continue
            points.append(f"{moment:.6e} {{{level}*vdd}}")
            points.append(f"{moment + EDGE:.6e} {{{bit}*vdd}}")
            level = bit
        if len(points) == 1:
            lines.append(f"V{name} {name} 0 0")
        else:
            lines.append(f"V{name} {name} 0 pwl({' '.join(points)})")
    if interpolator is None:
        lines += [f"Vq{index} q{index} 0 0" for index in range(2)]
        lines += [f"Vw{index} w{index} 0 0" for index in range(4)]
    else:
        lines.append(interpolator)
    return "\n".join(lines)


def core_circuit(schedule, guess=None, **codes):
    """Every block of the core on its supplies, the codes following the schedule.

    codes: the divider's modulus and release and the interpolator's sources,
    as code_sources takes them.
    """
    # the 100 MOhm node shunt of the transistor run, whose fits these are
    return f""".include header.sp
.include cells.sp
.include {decks.CORE}
.options method=trap rshunt=1e8 itl4=100
{decks.supplies(decks.SUPPLIES_CORE)}
Ven_bias en_bias 0 {{vdd}}
Ven en 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + EDGE:.4e} {{vdd}})
{code_sources(schedule, **codes)}
* The reference stays low: the quantizer's input buffers keep it off the ring,
* and a sense amplifier deciding on unrelated edges can stop the run.
Vref refsrc 0 0
Rref refsrc ref_in {decks.REFERENCE_IMPEDANCE}
{decks.core_instance(guess)}"""


def core_deck(schedule, stop, step, guess=None):
    """The core with the divider at modulus 16, run through the schedule."""
    return f"""* core tuning over {len(schedule)} codes, {step} largest step
{core_circuit(schedule, guess)}
.save {" ".join(PHASES)}
.tran {step} {stop:.6e} 0 {step}
{spice.control("wrdata waves.txt " + " ".join(PHASES))}
.end
"""


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------
# Every core run starts from the same point: the ring off and every code at
# zero. Solved from nothing it takes gmin stepping, some 4000 Newton
# iterations (30 to 60 s at ff); from this point as a nodeset it takes about
# a dozen. One run per bench and corner solves it for all the others.
POINT_FILE = "operating_point.txt"
POINT_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def point_deck():
    """The core at its starting codes, its operating point printed node by node."""
    return f"""* core operating point with the ring off and every code at zero
{core_circuit([(ENABLE, 0, 0)])}
.control
op
set width=1000
print all > {POINT_FILE}
.endc
.end
"""


def read_point(text):
    """Node voltages of a 'print all' listing, without branch currents and device nodes."""
    voltages = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = POINT_LINE.match(line)
        if not match:
            raise measure.MeasurementError(f"unreadable operating point line: {line.strip()!r}")
        name, value = match.groups()
        if "#" in name:
            continue
        try:
            voltages[name] = float(value)
        except ValueError:
            raise measure.MeasurementError(f"operating point of {name} is not a number: {value!r}") from None
        if not np.isfinite(voltages[name]):
            raise measure.MeasurementError(f"operating point of {name} is not finite")
    if not voltages:
        raise measure.MeasurementError("an empty operating point")
    return voltages


def operating_point(folder, corner):
    """Node voltages of the core with the ring off and every code at zero."""
    folder = spice.prepare_folder(folder, corner)
    spice.run(folder, point_deck(), name="point")
    listing = folder / POINT_FILE
    if not listing.exists():
        raise measure.MeasurementError(f"the operating point run wrote no {POINT_FILE}")
    return read_point(listing.read_text())


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def window_frequency(phases, start, stop):
    """Mean frequency over the whole periods between start and stop of every phase given.

    phases: rising edges of one or more clock phases of the same ring, one list each.
    """
    periods = []
    for edges in phases:
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= start) & (edges <= stop)]
        periods.extend(np.diff(inside))
    if not periods:
        raise measure.MeasurementError(f"no whole period between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return 1.0 / float(np.mean(periods))


def fitted_frequency(phases, start, stop):
    """Frequency from a least-squares line through the edges of every phase given.

    Each phase has its own offset and all share the period, so the noise of
    the window's first and last edges, which sets the error of a count of
    whole periods, is averaged over every edge in the window.
    """
    moments, counts = [], []
    for edges in phases:
        edges = np.asarray(edges, dtype=float)
        if not np.all(np.isfinite(edges)):
            raise measure.MeasurementError("an edge time that is not a number")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2:
            continue
        index = np.arange(inside.size, dtype=float)
        moments.append(inside - inside.mean())
        counts.append(index - index.mean())
    if not moments:
        raise measure.MeasurementError(f"no whole period between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    moments, counts = np.concatenate(moments), np.concatenate(counts)
    period = float(np.dot(counts, moments) / np.dot(counts, counts))
    if period <= 0:
        raise measure.MeasurementError("edges out of order")
    return 1.0 / period


def table_window(band):
    return TABLE_PERIODS / (SLOWEST + SLOWEST_PER_BAND * band)


def schedule_for(points, settle, windows, start=START):
    """Switch times for (band, fine) points, each with its settling and window.

    Returns the schedule of (time, band, fine) and the (start, stop) of each window.
    """
    schedule, spans = [], []
    moment = ENABLE
    for index, ((band, fine), window) in enumerate(zip(points, windows)):
        schedule.append((moment, band, fine))
        begin = start if index == 0 else moment + settle
        spans.append((begin, begin + window))
        moment = begin + window
    return schedule, spans


def sweep(folder, corner, points, step, settle, windows, start=START, guess=None, measure_window=None):
    """Frequency of c0 at each (band, fine) point, all in one run of the core.

    guess: the operating point to start from, as node voltages.
    measure_window: the function that takes a frequency from the edges of a
    window, window_frequency by default.
    """
    measure_window = measure_window or window_frequency
    folder = spice.prepare_folder(folder, corner)
    schedule, spans = schedule_for(points, settle, windows, start)
    stop = spans[-1][1]
    spice.run(folder, core_deck(schedule, stop, step, guess), name="core", stop_ns=stop * 1e9)
    time, data = measure.read_wrdata(folder / "waves.txt", PHASES)
    edges = [measure.crossings(time, data[name], corner["vdd"] / 2) for name in PHASES]
    return [measure_window(edges, begin, end) for begin, end in spans]


def core_frequency(folder, corner, band, fine, step, guess=None):
    """Settled frequency of the whole core's ring at one band and fine code."""
    return sweep(folder, corner, [(band, fine)], step, SETTLE, [SINGLE_WINDOW], PRECISE_START, guess,
                 fitted_frequency)[0]


def change_frequency(folder, corner, band, fine, header=None):
    """Frequency of the oscillator with its own loads from an early window, for comparing runs.

    header: a header file to use instead of the corner's, for another temperature.
    """
    folder = spice.prepare_folder(folder, corner, header=header)
    stop = START + CHANGE_WINDOW
    deck = decks.osc_deck(band, fine, stop_ns=stop * 1e9, step_ps=CHANGE_STEP_PS, save=decks.PHASE_NODES,
                          title="oscillator frequency")
    spice.run(folder, deck, name="osc", stop_ns=stop * 1e9)
    names = [f"v({name})" for name in decks.PHASE_NODES]
    time, data = measure.read_wrdata(folder / "waves.txt", names)
    edges = [measure.crossings(time, data[name], corner["vdd"] / 2) for name in names]
    return window_frequency(edges, START, stop)


def band_table(base, corner, step, parts=1, guess=None):
    """Every band at fine codes 0 and full scale, in parts runs side by side.

    A part is a run of consecutive bands; each starts the core afresh, so more
    parts cost more CPU for a shorter wall time.
    """
    groups = [list(part) for part in np.array_split(np.arange(16), parts)]

    def one(index):
        points = [(int(band), fine) for band in groups[index] for fine in (0, decks.FINE_FULL_SCALE)]
        windows = [table_window(band) for band, _ in points]
        name = "bands" if parts == 1 else f"bands{index}"
        return sweep(Path(base) / name, corner, points, step, SETTLE, windows, guess=guess)

    found = [value for part in spice.parallel(one, list(range(parts))) for value in part]
    return [(found[2 * band], found[2 * band + 1]) for band in range(16)]


def quadratic_fit(codes, frequencies):
    """f0, k1, k2 of f = f0 + k1 code + k2 code^2 through the points given."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size != frequencies.size:
        raise measure.MeasurementError("codes and frequencies differ in number")
    if np.unique(codes).size < 3:
        raise measure.MeasurementError("a quadratic needs three different codes")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise measure.MeasurementError("a frequency that is not a positive number")
    k2, k1, f0 = np.polyfit(codes, frequencies, 2)
    return float(f0), float(k1), float(k2)


def local_fit(base, corner, band, step, codes=LOCAL_CODES, guess=None):
    """Quadratic tuning curve of one band from the settled ring at each code.

    Each code has its own run, side by side, because a code change in a run
    kicks the buffers' self-bias, which then settles for PRECISE_START again.
    """
    folder = Path(base) / f"local{band:02d}"
    found = spice.parallel(lambda code: core_frequency(folder / f"code{int(code):04d}", corner, band, code, step,
                                                       guess), list(codes))
    f0, k1, k2 = quadratic_fit(codes, found)
    return {"band": band, "f0": f0, "k1": k1, "k2": k2}
