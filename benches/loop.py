# ------------------------------------------------------------------------------
# loop.py: transistor loop run and its comparison with the model
# ------------------------------------------------------------------------------
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import block_fits
import decks
import host_script
import measure
import model_loop
import osc
import spice
import tuning
from host_script import (BAND, BAND_SET, CMD, ERROR, ERROR_SET, FINE_FULL, FINE_SET, GEAR, GEAR_SET, NORM,
                         NORM_SET, OVERRIDE, PHASE, PHASE_SET, TRACK, ratio_lines, ratio_words)

sys.path.insert(0, str(spice.ROOT / "model"))

from loop_equations import K_I, K_P, NORM_UNITY, nominal_norm  # noqa: E402

REF_PERIOD = 4e-9
REF_START = 1e-9
TARGET_RATIO = 16.3
TRANSISTOR_CYCLES = 10
SIGN_THRESHOLD = 2e-12

# Largest steps, shared by the fits and the transistor run so that the ring's
# frequency error at the step cancels (note "Largest time step of the
# transistor runs"). At ff the local fit's core decks still stop at 4 ps
# (note "Largest step at ff: the loop deck stops on a NaN inside the core").
STEPS = {"ff": "2.9p"}
STEP = "4p"

# fine codes of the local fit around the band table's estimate of the target
LOCAL_OFFSETS = (-160, 0, 160)
# the band table in four runs side by side, each of four bands
BAND_PARTS = 4

# settling run of the model
FREQUENCY_ERROR = 1.0e-3
PHASE_ERROR = 0.3
SETTLE_SPAN = 1.5e-6
WINDOW = 25e-12
HOLD_CYCLES = 50
AIM_CYCLES = 4
AIM_ROUNDS = 2

# The transistor run and its step. After the ten compared cycles the
# reference takes a frequency step with a phase step set against it, so
# that the loop's slow mode is hardly excited and the response is the
# loop's own (step_plan). Both come from the reference source alone, on the
# first edge from STEP_AFTER_PLACED that follows a turn of D from -1 to +1,
# so that both runs step at the same state of the FDC. The edge comes late
# only, because the bench's Verilog decides on the step where the edge is
# due; the sign of the period change is taken on the model.
RELEASES = 2
SETUP_HALF = 125e-12
LINK_HALF = 0.5e-9
FIRST_RELEASE = 18
RELEASE_SPAN = 60e-9
RATIO_WRITE = 15
STEP_AFTER_PLACED = TRANSISTOR_CYCLES
STEP_PHASE = 0.1
TURN_WAIT = 16

# The gear is held at track in every run that is compared, because a step
# of 26 ps trips the widen rule in most phases of the limit cycle.
TRACK_GEAR = 0
HOLD_GEAR = 0x04

# The FDC's limit cycle in track is about eight cycles long, and the rest
# level before the step is the mean over that many edges.
LIMIT_CYCLE = 8
FREQUENCY_SPAN = 4
WANDER_RATIO = 3.0
GAIN_SCALES = (0.7, 1.3)

# The transistor record after the step is the model's plan settling time with
# a margin of the 20 % that agree_settling allows, beyond which the row
# fails whatever the record. The model's own runs go on for twice that.
RECORD_MARGIN = 1.2
RECORD_EXTRA = 2
PLAN_CYCLES = 72
UNPLANNED_RECORD = 40

SETTLE_SHARE = 0.3
PLAIN_SPAN = 1.0e-6
FULL_SPAN = 1.0e-6

# the model's logic clock follows each REF edge by this much
LOGIC_DELAY = 0.5 * (REF_PERIOD - model_loop.REF_DROP)

# ref_in crosses mid-supply this long after the reference event, less the
# divider edge's delay to the logic
PLACING_LATENCY = 30e-12

# The host drives a script line of cycle c on REF edge c + 7: four cycles of
# chip reset, two of the host's own release, one to register the bus.
HOST_LAG = 7

# Every bridge and co-simulation delay is an odd number of femtoseconds. An
# event that lands a rounding error after an accepted time point makes
# ngspice cut its step below the minimum and abort, and whole-picosecond
# delays put events on the step grid.
ADC_DELAY = "1.013p"
COSIM_DELAY = "20.029p"
LOGIC_EDGE = "15.007p"
REF_EDGE = f"{decks.REFERENCE_EDGE * 1e12:.3f}p"
# the reference at the quantizer's input, after the receiver
RECEIVED = "v(xcore.refq)"
RECEIVER_WINDOW = 200e-12
REF_IMPEDANCE = decks.REFERENCE_IMPEDANCE

STATE = (("band", BAND, BAND_SET), ("fine_full", FINE_FULL, FINE_SET), ("gear", GEAR, GEAR_SET),
         ("norm", NORM, NORM_SET), ("phase", PHASE, PHASE_SET), ("error", ERROR, ERROR_SET))

RTL = spice.ROOT / "rtl"
BLOCKS = spice.ROOT / "model" / "blocks"

LOGIC_OUTPUTS = (["m4", "m3", "m2", "m1", "m0", "q1", "q0", "w3", "w2", "w1", "w0"]
                 + [f"t{index}" for index in range(14, -1, -1)]
                 + [f"b{index}" for index in range(5, -1, -1)])
CONTROL_OUTPUTS = ["band3", "band2", "band1", "band0", "ring_en", "oe", "sleep", "rst", "ref", "done"]
LOGIC_INPUTS = ["clk_ref", "ck_div", "d", "div"]


# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------
def vlnggen(folder, arguments, library):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with spice.slot():
        result = subprocess.run(["ngspice", "vlnggen", "--"] + arguments, cwd=folder,
                                capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    target = folder / library
    if result.returncode != 0 or not target.exists() or "%Error" in result.stdout + result.stderr:
        raise spice.SimulationError(f"vlnggen failed in {folder}, see vlnggen.log")
    return target


def build_transistor_model(folder):
    """The product logic, the host and the bench's reference in one Verilated library."""
    options = ["--timing", "-Wno-ZERODLY", "--top-module", "transistor_model"]
    sources = [str(BLOCKS / "transistor_model.v"), str(RTL / "quadclock_cosim.v"), str(BLOCKS / "host.v")]
    sources += sorted(str(path) for path in RTL.glob("*.sv"))
    return vlnggen(folder, options + sources, "transistor_model.so")


def port_order(library, direction):
    """Ports of a Verilated library in the order the d_cosim instance lists them.

    Verilator groups ports by width class, so the order is read from the
    header that vlnggen wrote beside the library.
    """
    header = Path(library).parent / (Path(library).stem + "_obj_dir") / f"{direction}.h"
    if not header.exists():
        raise spice.SimulationError(f"{header}: missing")
    ports = re.findall(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", header.read_text())
    if not ports:
        raise spice.SimulationError(f"{header}: no ports")
    return [(name, int(msb), int(lsb)) for name, msb, lsb in ports]


def cosim_nodes(library):
    """Digital node lists of the transistor top, inputs then outputs, in header order."""
    groups = {"in_vec": LOGIC_INPUTS, "out_vec": LOGIC_OUTPUTS, "control_vec": CONTROL_OUTPUTS}
    lists = []
    for direction in ("inputs", "outputs"):
        nodes = []
        for port, msb, lsb in port_order(library, direction):
            names = groups.get(port)
            if names is None or len(names) != msb - lsb + 1:
                raise spice.SimulationError(f"unexpected port {port}[{msb}:{lsb}] in {library}")
            nodes.extend(f"l{name}" for name in names)
        lists.append(nodes)
    return lists


# words of transistor_plan.hex, in the order transistor_model.v reads them
PLAN = ("setup_half_fs", "link_half_fs", "first_offset_fs", "step_after", "step_fraction", "step_shift_fs",
        "step_half_fs", "step_turn", "record_after", "done_after")
PLAN_WORDS = 11
PLAN_CLOSE = 0x600D5E75


def plan_text(plan):
    """transistor_plan.hex for a run: one 32-bit word a line, the closing word last."""
    if set(plan) != set(PLAN):
        raise ValueError(f"a plan needs exactly {', '.join(PLAN)}")
    words = []
    for name in PLAN:
        value = plan[name]
        if not isinstance(value, int) or not -(1 << 31) <= value < (1 << 31):
            raise ValueError(f"{name} = {value!r} is not a 32-bit integer")
        words.append(value & 0xFFFFFFFF)
    if plan["step_shift_fs"] < 0 or plan["step_half_fs"] % 2 or plan["step_turn"] not in (0, 1):
        raise ValueError("a step comes late, with an even change of each half cycle, and step_turn is 0 or 1")
    if plan["record_after"] < 0 or plan["done_after"] <= 0:
        raise ValueError("record_after must not be negative and done_after must be positive")
    words += [0] * (PLAN_WORDS - 1 - len(words)) + [PLAN_CLOSE]
    return "".join(f"{word:08x}\n" for word in words)


# ------------------------------------------------------------------------------
# host scripts
# ------------------------------------------------------------------------------
def track_script(state, ratio, first=0, hold_gear=False):
    """Ratio, the loop state and TRACK, one write a cycle from cycle first.

    hold_gear writes the track gear and the override that holds it.
    """
    lines = ["# ratio, loop state, then TRACK"] + ratio_lines(first, ratio)
    state = dict(state, gear=TRACK_GEAR) if hold_gear else state
    cycle = first + 3
    for name, _, address in STATE:
        lines.append(f"{cycle} W {address:02x} {int(state[name]) & 0xFFFF:04x}")
        cycle += 1
    if hold_gear:
        lines.append(f"{cycle} W {OVERRIDE:02x} {HOLD_GEAR:04x}")
        cycle += 1
    lines.append(f"{cycle} W {CMD:02x} {TRACK:04x}")
    return lines, cycle


def read_lines(cycle):
    return host_script.read_lines(cycle, [address for _, address, _ in STATE])


HOST_READ = re.compile(r"^host (\d+) read ([0-9a-fA-F]{2}) ([0-9a-fA-F]{4})\s*$", re.MULTILINE)


def state_from_host(lines):
    """The loop state from the last read of each state register."""
    values = {}
    for line in lines:
        match = HOST_READ.match(line.strip())
        if match:
            values[int(match.group(2), 16)] = int(match.group(3), 16)
    state = {}
    for name, address, _ in STATE:
        if address not in values:
            raise measure.MeasurementError(f"register {address:02x} was never read")
        state[name] = values[address]
    return state


# ------------------------------------------------------------------------------
# transistor deck
# ------------------------------------------------------------------------------
def transistor_deck(library, stop, step, save, half=0.35, guess=None):
    """Every analog block on transistors, the logic, host and reference through d_cosim.

    The run ends where the bench's Verilog raises done, or at stop. guess: the
    core's operating point to start from, as node voltages.
    """
    inputs, outputs = cosim_nodes(library)
    codes = [name for name in LOGIC_OUTPUTS] + ["band3", "band2", "band1", "band0", "rst"]
    digital = " ".join(f"l{name}" for name in codes)
    analog = " ".join(codes)
    sensed = " ".join(name[1:] for name in inputs)
    supplies = decks.supplies(decks.SUPPLIES_CORE)
    ports = " ".join(f"vdd_{name}" for name in decks.SUPPLIES_CORE)
    vectors = " ".join(save)
    # A 100 MOhm shunt on every node: with 1 GOhm, Newton failed at a reference
    # edge at 4 ps (tt), and the tuning decks use the same so the fits match.
    return f"""* loop transistor run, every analog block on transistors
.include header.sp
.include cells.sp
.include {decks.CORE}
.options method=trap rshunt=1e8 itl4=100
.save {vectors} v(done)
{supplies}
* the bias runs from the start, because it needs a microsecond to settle
Ven_bias en_bias 0 {{vdd}}
Adac_en [lring_en] [en] logic_bridge
Adac_oe [loe] [oe] logic_bridge
Adac_sleep [lsleep] [sleep] logic_bridge
{decks.core_instance(guess, output_enable=False, hold=None)}
Adac_ref [lref] [refsrc] ref_bridge
.model ref_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise={REF_EDGE} t_fall={REF_EDGE}
Rref refsrc ref_in {REF_IMPEDANCE}
Adac_logic [{digital}] [{analog}] logic_bridge
Adac_done [ldone] [done] logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise={LOGIC_EDGE} t_fall={LOGIC_EDGE}
Aadc [{sensed}] [{' '.join(inputs)}] adc
.model adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={ADC_DELAY} fall_delay={ADC_DELAY}
Alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic_model
.model logic_model d_cosim simulation="{library}" delay={COSIM_DELAY}
.tran {step} {stop:.6e} 0 {step}
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
stop when v(done) > {half:.4f}
run
let reached_ns = time[length(time)-1]*1e9
let done_level = v(done)[length(time)-1]
echo "reached_ns = $&reached_ns"
echo "done_level = $&done_level"
wrdata waves.txt {vectors}
.endc
.end
"""


def finished(text, half):
    """Time at which a transistor run ended, checked against its done signal."""
    reached = re.findall(r"^reached_ns\s*=\s*(\S+)", text, re.MULTILINE)
    level = re.findall(r"^done_level\s*=\s*(\S+)", text, re.MULTILINE)
    if not reached or not level:
        raise spice.SimulationError("the run did not say how far it got")
    try:
        reached, level = float(reached[-1]) * 1e-9, float(level[-1])
    except ValueError as error:
        raise spice.SimulationError(f"unreadable end of run: {error}")
    if not level > half:
        raise spice.SimulationError(f"the run ended at {reached * 1e9:.2f} ns before its last reference cycle")
    return reached


# ------------------------------------------------------------------------------
# figures of a run
# ------------------------------------------------------------------------------
EVENT = re.compile(r"^(release|placed) (\d+) (\d+)\s*$", re.MULTILINE)
STEPPED = re.compile(r"^stepped (\d+) (\d+)\s*$", re.MULTILINE)
TRACE = re.compile(r"^loop (\d+) (-?\d+) (\d+) (\d+) (\d+)\s*$", re.MULTILINE)
FINE = re.compile(r"^fine (\d+) (\d+)\s*$", re.MULTILINE)
PROGRESS = re.compile(r"[ \t]*Reference value\s*:\s*[-+0-9.]+(?:e[-+]?\d+)?[ \t]*\r?")


def printed(text):
    """The lines a run printed, with ngspice's progress counter taken out.

    ngspice writes its progress with carriage returns and no newline, so a
    line from the logic can start in the middle of one.
    """
    return PROGRESS.sub("\n", text.replace("\r", "\n"))


def placement(text):
    """Time of the divider's last release and of the reference's placing edge, from a log."""
    text = printed(text)
    releases = [int(match.group(3)) * 1e-15 for match in EVENT.finditer(text) if match.group(1) == "release"]
    placed = [int(match.group(3)) * 1e-15 for match in EVENT.finditer(text) if match.group(1) == "placed"]
    if not releases or len(placed) != 1:
        raise measure.MeasurementError(f"{len(releases)} releases and {len(placed)} placings in the log")
    return releases[-1], placed[0]


def loop_trace(text):
    """Per CK_DIV edge: time, phase error in steps, gear, fine code with fraction, fraction in use."""
    rows = [(int(match.group(1)) * 1e-15,) + tuple(int(match.group(index)) for index in range(2, 6))
            for match in TRACE.finditer(printed(text))]
    if not rows:
        raise measure.MeasurementError("no loop trace in the log")
    return np.array(rows, dtype=float)


def fine_trace(text):
    """(time, fine code) at every change of the code the logic applies."""
    text = printed(text)
    found = [(int(moment) * 1e-15, int(code)) for moment, code in FINE.findall(text)]
    garbled = [line for line in text.splitlines() if line.startswith("fine ") and not FINE.match(line)]
    if garbled:
        raise measure.MeasurementError(f"unparsed fine code line: {garbled[0]}")
    if not found:
        raise measure.MeasurementError("no fine code in the log")
    return found


def worst_difference(differences):
    """Largest magnitude of the quantizer input differences."""
    values = np.asarray(differences, dtype=float)
    if values.size == 0:
        raise measure.MeasurementError("no differences")
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a difference that is not a number")
    return float(np.max(np.abs(values)))


def decisions_at(time, value, level, edges, delay):
    """Level of a retimed decision a fixed delay after each edge, as 0 or 1."""
    found = []
    for edge in edges:
        moment = edge + delay
        if moment > time[-1]:
            raise measure.MeasurementError(f"no record {delay * 1e9:.2f} ns after the edge at {edge * 1e9:.3f} ns")
        found.append(1 if np.interp(moment, time, value) > level else 0)
    return found


def settling_time(times, errors, band, start):
    """Time from start after which the error stays within band.

    times and errors are samples in time order; the last sample must be
    inside the band, or the response has not settled within the record.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < 2:
        raise measure.MeasurementError("too few samples for a settling time")
    if not np.all(np.isfinite(errors)) or band <= 0:
        raise measure.MeasurementError("errors or band not usable")
    after = times >= start
    if not np.any(after):
        raise measure.MeasurementError("no sample after the step")
    moments, values = times[after], np.abs(errors[after])
    if values[-1] > band:
        raise measure.MeasurementError("not settled at the end of the record")
    outside = np.nonzero(values > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = (values[last] - band) / (values[last] - values[last + 1])
    return float(moments[last] + share * (moments[last + 1] - moments[last]) - start)


def peak_deviation(times, errors, start):
    """Largest magnitude of the error from start on."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size:
        raise measure.MeasurementError("times and errors differ in number")
    after = errors[times >= start]
    if after.size == 0:
        raise measure.MeasurementError("no sample after the step")
    if not np.all(np.isfinite(after)):
        raise measure.MeasurementError("an error that is not a number")
    return float(np.max(np.abs(after)))


def disagreement_pct(model, transistors):
    """Model against transistors, in percent of the transistor figure."""
    if not (np.isfinite(model) and np.isfinite(transistors)) or transistors <= 0:
        raise measure.MeasurementError(f"figures {model} and {transistors} cannot be compared")
    return 100.0 * abs(model - transistors) / transistors


def predicted_cycles(codes, local, rail_pole, start, stop):
    """Ring cycles from start to stop that a local fit predicts for the codes applied.

    codes: (time, fine code) at every change of the applied code, in time
    order, the first well before start. The fit's frequency at each code
    reaches the ring through the rail's first-order pole, followed from the
    first code on.
    """
    if len(codes) == 0 or not codes[0][0] < start < stop or not rail_pole > 0:
        raise measure.MeasurementError("no code before the window, or a window or rail pole out of order")
    moments = [moment for moment, _ in codes]
    if not np.all(np.isfinite(moments)) or np.any(np.diff(moments) < 0):
        raise measure.MeasurementError("code changes out of order")
    tau = 1.0 / (2 * np.pi * rail_pole)

    def frequency(code):
        if not 0 <= code <= decks.FINE_FULL_SCALE:
            raise measure.MeasurementError(f"fine code {code} outside the DAC")
        return local["f0"] + local["k1"] * code + local["k2"] * code ** 2

    level, cycles = frequency(codes[0][1]), 0.0
    for (begin, code), end in zip(codes, moments[1:] + [stop]):
        end = min(end, stop)
        target = frequency(code)
        if begin < start:
            span = max(min(start, end) - begin, 0.0)
            level = target + (level - target) * np.exp(-span / tau)
            begin = min(start, end)
        if end > begin:
            decay = np.exp(-(end - begin) / tau)
            cycles += target * (end - begin) + (level - target) * tau * (1 - decay)
            level = target + (level - target) * decay
        if end >= stop:
            break
    return cycles


def ring_error(clock_edges, codes, local, rail_pole, start, stop):
    """The ring's relative frequency error against a local fit from start to stop, at the codes it ran.

    The measured and the predicted ring run the same codes, so the error
    does not depend on which decisions the loop took.
    """
    measured = float(np.diff(ring_phase(clock_edges, [start, stop]))[0])
    return measured / predicted_cycles(codes, local, rail_pole, start, stop) - 1.0


def received_edges(reference, received, window=RECEIVER_WINDOW):
    """The receiver's output edge that follows each reference edge, within window."""
    reference = np.asarray(reference, dtype=float)
    received = np.asarray(received, dtype=float)
    if reference.size == 0 or received.size == 0:
        raise measure.MeasurementError("no reference or no received edges")
    later = np.searchsorted(received, reference, side="right")
    if np.any(later >= received.size):
        raise measure.MeasurementError("a reference edge with no received edge after it")
    found = received[later]
    if np.any(found - reference > window):
        raise measure.MeasurementError(f"a received edge more than {window * 1e12:.0f} ps after its reference edge")
    return found


def ring_phase(clock_edges, moments):
    """Ring cycles counted at each moment, from rising clock edges, interpolated."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if clock_edges.size < 2:
        raise measure.MeasurementError("fewer than two clock edges")
    if moments.size and (moments[0] < clock_edges[0] or moments[-1] > clock_edges[-1]):
        raise measure.MeasurementError("a moment outside the clock record")
    return np.interp(moments, clock_edges, np.arange(clock_edges.size, dtype=float))


def phase_deviation(phases, ratios, rest):
    """Ring phase against the ratio in force each cycle, less its mean over the rest edges.

    phases: ring cycles at successive reference edges; ratios: the division
    ratio of each reference cycle, one fewer than the phases; rest: (first,
    stop) indices of the edges that hold the settled phase the loop returns to.
    """
    phases = np.asarray(phases, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    first, stop = rest
    if not 0 <= first < stop <= phases.size or phases.size < 2 or ratios.size != phases.size - 1:
        raise measure.MeasurementError(f"{phases.size} phases for {ratios.size} cycles, rest edges {first} to {stop}")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(ratios))):
        raise measure.MeasurementError("a phase or ratio that is not a number")
    expected = np.concatenate(([0.0], np.cumsum(ratios)))
    deviation = phases - phases[0] - expected
    return deviation - np.mean(deviation[first:stop])


def ring_frequency(edges, phases, ratios, span=FREQUENCY_SPAN):
    """Relative frequency error of the ring over every span of reference cycles.

    Element k is the ring's cycles from edge k to edge k + span over the time
    between those edges, against the ratios in force times the nominal
    reference frequency. A late reference edge lengthens that time as much as
    it adds cycles, so a phase step of the reference leaves no mark of its own.
    """
    edges = np.asarray(edges, dtype=float)
    phases = np.asarray(phases, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if span < 1 or edges.size != phases.size or ratios.size != phases.size - 1 or phases.size <= span:
        raise measure.MeasurementError(f"{edges.size} edges, {phases.size} phases and {ratios.size} ratios "
                                       f"for spans of {span}")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(phases)) and np.all(np.isfinite(ratios))):
        raise measure.MeasurementError("an edge, phase or ratio that is not a number")
    times = edges[span:] - edges[:-span]
    if np.any(times <= 0):
        raise measure.MeasurementError("reference edges out of order")
    expected = np.convolve(ratios, np.ones(span), "valid") / (span * REF_PERIOD)
    return (phases[span:] - phases[:-span]) / times / expected - 1.0


def step_response(edges, phases, ratios, step, shift, frequency):
    """Deviation, settling and peaks of the ring after a step on edge step.

    edges, phases: reference edges and the ring's cycles at them, from the
    first compared edge; ratios: the ratio of each cycle; shift: the phase
    step in seconds, which sets the settling band; frequency: the ring's
    frequency at the target, which turns cycles into seconds. The rest level
    is the mean over the limit cycle before the step, and the wander is the
    deviation's peak to peak over every edge before it.
    """
    edges = np.asarray(edges, dtype=float)
    if step < LIMIT_CYCLE or step >= edges.size - 1:
        raise measure.MeasurementError(f"step on edge {step} of {edges.size}, {LIMIT_CYCLE} needed before it")
    deviation = phase_deviation(phases, ratios, (step - LIMIT_CYCLE, step)) / frequency
    relative = ring_frequency(edges, phases, ratios)
    before, after = relative[:step - FREQUENCY_SPAN + 1], relative[step - FREQUENCY_SPAN + 1:]
    if before.size < 2 or after.size < 1:
        raise measure.MeasurementError("too few frequency windows around the step")
    figures = {"deviation": deviation, "frequency": relative, "start": float(edges[step]),
               "peak": peak_deviation(edges, deviation, edges[step]),
               "frequency_peak": float(np.max(np.abs(after))),
               "wander": float(np.ptp(deviation[:step])), "frequency_wander": float(np.ptp(before)),
               "settle": None, "left_pct": 100.0 * abs(deviation[-1]) / abs(shift) if shift else None}
    if shift:
        try:
            figures["settle"] = settling_time(edges, deviation, SETTLE_SHARE * abs(shift), edges[step])
        except measure.MeasurementError as error:
            figures["unsettled"] = str(error)
    return figures


def turn_edge(decisions, planned):
    """First edge from planned whose two edges before decided -1 then +1.

    decisions: D of every edge from edge 0, as 0 or 1. D of an edge is on
    the retimed output from the falling edge after it, so the edge that
    follows a turn is the first that sees it.
    """
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasurementError("decisions must be 0 or 1")
    if planned < 2:
        raise measure.MeasurementError(f"planned edge {planned} has fewer than two decisions before it")
    for edge in range(planned, decisions.size + 1):
        if decisions[edge - 2] == 0 and decisions[edge - 1] == 1:
            return edge
    raise measure.MeasurementError(f"D never turned from -1 to +1 between edges {planned} and {decisions.size}")


def gear_changes(trace, after):
    """(time, from, to) of every gear change later than after.

    trace: (time, gear) pairs in time order, one at every CK_DIV edge or one
    at every change; the first pair gives the gear in force.
    """
    if len(trace) == 0:
        raise measure.MeasurementError("no gear in the trace")
    changes, last, previous = [], None, -math.inf
    for moment, gear in trace:
        if not np.isfinite(moment) or moment < previous or gear not in (0, 1, 2, 3):
            raise measure.MeasurementError(f"gear trace entry ({moment}, {gear}) out of order or range")
        if last is not None and gear != last and moment > after:
            changes.append((float(moment), int(last), int(gear)))
        last, previous = gear, moment
    return changes


COMPARED = ("settle", "peak", "frequency_peak")


def sensitivity_pct(nominal, scaled):
    """How far a gain error moves the compared figures, in percent.

    For each scaled run the largest relative move of a compared figure from
    the nominal model; the smaller of those largest moves is the figure, so
    that it shows how well the comparison sees the gain error it sees least.
    """
    if not scaled:
        raise measure.MeasurementError("no scaled run")
    moves = []
    for figures in scaled:
        worst = 0.0
        for name in COMPARED:
            value, reference = figures.get(name), nominal.get(name)
            if value is None or reference is None or not (np.isfinite(value) and np.isfinite(reference)) \
                    or reference <= 0:
                raise measure.MeasurementError(f"{name}: {value} against {reference}")
            worst = max(worst, abs(value - reference) / reference)
        moves.append(worst)
    return 100.0 * min(moves)


def scaled_local(local, code, scale):
    """A local fit whose slope is scale times as steep, with the same frequency at code."""
    if not np.isfinite(scale) or scale <= 0:
        raise measure.MeasurementError(f"gain scale {scale}")
    settled = local["f0"] + local["k1"] * code + local["k2"] * code ** 2
    return dict(local, f0=settled + scale * (local["f0"] - settled), k1=scale * local["k1"], k2=scale * local["k2"])


def tail(deviation, count=LIMIT_CYCLE):
    """Magnitude of the mean deviation over the last count edges of a record."""
    deviation = np.asarray(deviation, dtype=float)
    if deviation.size < count or not np.all(np.isfinite(deviation[-count:])):
        raise measure.MeasurementError(f"a record of {deviation.size} edges has no tail of {count}")
    return float(abs(np.mean(deviation[-count:])))


def record_cycles(settle, margin=RECORD_MARGIN, extra=RECORD_EXTRA):
    """Reference cycles to keep after the step for a planned settling time."""
    if settle is None or not np.isfinite(settle) or settle < 0:
        raise measure.MeasurementError(f"planned settling {settle}")
    return int(math.ceil(margin * settle / REF_PERIOD)) + extra


def period_change(shift, slow):
    """Change of the reference period that cancels the slow mode of a phase step shift.

    A period change c adds c of phase each cycle, a ratio step of c f, so
    step_plan's r = p slow gives c = shift slow. It is rounded to 4 fs, an
    even number of femtoseconds on each half cycle.
    """
    if not (np.isfinite(shift) and np.isfinite(slow)) or shift <= 0 or slow <= 0:
        raise measure.MeasurementError(f"phase step {shift} and slow pole {slow}")
    return 4e-15 * round(shift * slow / 4e-15)


def fine_for(local, frequency):
    """Fine code of a local fit at a frequency, the root inside 0..1023."""
    roots = np.roots([local["k2"], local["k1"], local["f0"] - frequency])
    codes = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= decks.FINE_FULL_SCALE]
    if not codes:
        raise measure.MeasurementError(f"no fine code of band {local['band']} reaches {frequency / 1e9:.4f} GHz")
    return float(min(codes, key=lambda code: abs(code - decks.FINE_FULL_SCALE / 2)))


def odd_femtoseconds(value):
    """A time in whole femtoseconds, made odd, for a parameter of the Verilog top."""
    return int(round(value * 1e15)) | 1


# ------------------------------------------------------------------------------
# loop dynamics
# ------------------------------------------------------------------------------
def loop_poles(kdco, norm, fref=1 / REF_PERIOD):
    """Slow and fast poles of the phase error, per reference cycle.

    The phase error e in steps of T/64 moves by 64 K_DCO / fref per LSB of
    fine code and cycle, and the filter sets the code to -(K_P e + K_I sum e)
    times norm/NORM_UNITY, so e'' + a K_P g e' + a K_I g e = 0 with
    a = 64 K_DCO / fref.
    """
    if kdco <= 0 or norm <= 0:
        raise measure.MeasurementError(f"K_DCO {kdco} and norm {norm} must be positive")
    gain = 64 * kdco / fref * norm / NORM_UNITY
    first, second = gain * K_P, gain * K_I
    discriminant = first * first - 4 * second
    if discriminant <= 0:
        raise measure.MeasurementError("the loop's poles are complex, so it has no slow real mode")
    root = np.sqrt(discriminant)
    return (first - root) / 2, (first + root) / 2


def step_plan(kdco, norm, phase):
    """Ratio step whose slow mode a reference delay of phase ring cycles cancels.

    The phase error of a ratio step r and a phase step p is
    (r + p s) / ((s + slow)(s + fast)), so r = p slow leaves p exp(-fast t).
    """
    slow, fast = loop_poles(kdco, norm)
    return phase * slow, slow, fast


# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------
class TrackModel(model_loop.ModelLoop):
    """The model loop, its reference placed by the transistor run's rule.

    TRACK releases the divider once to hand the state over and again to close
    the loop. No reference edge comes between the last release and the placing
    edge, which follows the first interpolator edge by a set offset. Every
    placed run is measured again, so a release or an edge that moved fails it.
    """

    placing = None

    def __init__(self, folder, corner, fits, nominal=False, built=None):
        fits = dict(fits)
        if "divider_first_periods" in fits:
            fits["divider_first_periods"] = first_count(fits["divider_first_periods"])
        super().__init__(folder, corner, fits, nominal, built)

    @staticmethod
    def last_release(text):
        releases = list(model_loop.MODEL_RELEASE.finditer(text))
        if len(releases) < RELEASES:
            return None
        return releases[RELEASES - 1]

    def first_divider_edge(self, folder, text, phase_start):
        release = self.last_release(text)
        if release is None:
            return None
        return super().first_divider_edge(folder, text[release.start():], phase_start)

    def placed_steps(self, folder, first_offset, steps, phase_start, drift, ring_preset, max_step):
        probe = model_loop.reference_edges(20e-6, steps=steps)
        stop = 0.4e-6
        while stop <= 20e-6:
            deck = self.deck(probe[probe < stop], stop, phase_start, drift, ring_preset, max_step)
            text = spice.run(folder, deck, name="placement", stop_ns=stop * 1e9)
            first = self.first_divider_edge(folder, text, phase_start)
            if first is not None:
                break
            stop *= 2
        else:
            raise measure.MeasurementError("no divider edge after the last release in the placement run")
        release = int(self.last_release(text).group(1)) * 1e-15
        cycle, shift = placing_shift(probe, release, first + first_offset)
        self.placing = {"release": release, "cycle": cycle, "offset": first_offset, "phase_start": phase_start}
        return list(steps) + [(cycle, shift)]

    def result(self, folder, text, edges, stop):
        found = super().result(folder, text, edges, stop)
        found.releases = [int(moment) * 1e-15 for moment, _ in model_loop.MODEL_RELEASE.findall(text)]
        placing, self.placing = self.placing, None
        if placing is not None:
            # The logic's clock crosses the reference's threshold a femtosecond
            # apart in the placing run, whose periodic reference comes from
            # pulses, and in this run, whose reference is a piecewise line.
            release = self.last_release(text)
            if release is None or abs(int(release.group(1)) * 1e-15 - placing["release"]) > 1e-12:
                raise measure.MeasurementError("the model's last release moved once the reference was placed")
            first = self.first_divider_edge(folder, text, placing["phase_start"])
            if first is None or placing["cycle"] >= len(edges):
                raise measure.MeasurementError("no placed reference edge in the model's run")
            check_placing(edges[placing["cycle"]], first, placing["offset"])
        return found


def first_count(fitted, frequency=TARGET_RATIO / REF_PERIOD):
    """The model divider's first count for a fitted count from the divider's release.

    The model's divider counts from the ring edge after the REF edge, but its
    logic releases the divider where the reference crosses half its swing,
    later by LOGIC_DELAY. A first divider edge inside that delay is lost, so
    the count is lengthened by the ring periods of the delay, which puts the
    first edge the fitted count after the release as on transistors.
    """
    if fitted < 0 or fitted != int(fitted):
        raise measure.MeasurementError(f"first count {fitted} of the divider fit")
    return int(fitted) + int(np.ceil(LOGIC_DELAY * frequency))


def placing_shift(probe, release, target):
    """Edge index and shift that move the first edge after the release to target."""
    probe = np.asarray(probe, dtype=float)
    later = np.nonzero(probe > release)[0]
    if later.size == 0 or later[0] == 0:
        raise measure.MeasurementError("no reference edge around the last release")
    cycle = int(later[0])
    gap = target - probe[cycle - 1]
    if target <= release or gap <= 0.5 * (REF_PERIOD - model_loop.REF_DROP) + 2 * model_loop.REF_DROP:
        raise measure.MeasurementError(f"placing edge {target * 1e9:.3f} ns too close to the release")
    return cycle, float(target - probe[cycle])


def check_placing(edge, first, offset, tolerance=2e-12):
    """A placed edge must follow the run's own first divider edge by the offset."""
    if not np.isfinite(edge) or not np.isfinite(first) or abs(edge - first - offset) > tolerance:
        raise measure.MeasurementError(f"the model's placed edge is {(edge - first - offset) * 1e12:+.1f} ps "
                                       "off its place in the run")


def placed_index(edges):
    """Index of the first reference edge that follows a longer gap than a period."""
    gaps = np.diff(np.asarray(edges, dtype=float))
    later = np.nonzero(gaps > REF_PERIOD * 1.0001)[0]
    if later.size == 0:
        raise measure.MeasurementError("no placed reference edge")
    return int(later[0]) + 1


def running(result):
    """Index, reference edges and differences of a model run from its placed edge on."""
    edges = np.asarray(result.reference_edges, dtype=float)
    differences = np.asarray(result.differences, dtype=float)
    first = placed_index(edges)
    edges, differences = edges[first:], differences[first:]
    if edges.size < 2 or not np.all(np.isfinite(differences)):
        raise measure.MeasurementError("the model's loop is not running at every placed edge")
    return first, edges, differences


# ------------------------------------------------------------------------------
# figures of a transistor run
# ------------------------------------------------------------------------------
def placed_cycle(text):
    found = [int(match.group(2)) for match in EVENT.finditer(printed(text)) if match.group(1) == "placed"]
    if len(found) != 1:
        raise measure.MeasurementError(f"{len(found)} placing lines in the log")
    return found[0]


def stepped_cycle(text):
    """Index of the reference edge that took the phase step, or None without a step."""
    found = [int(match.group(1)) for match in STEPPED.finditer(printed(text))]
    if len(found) > 1:
        raise measure.MeasurementError(f"{len(found)} phase steps in the log")
    return found[0] if found else None


class TransistorRun:
    """Edges, decisions and phases of one transistor run."""

    def __init__(self, time, data, text, half):
        self.time, self.data, self.text, self.half = time, data, text, half
        for warning in model_loop.COSIM_WARNINGS:
            if warning in text:
                raise measure.MeasurementError(f"d_cosim: '{warning}', so an output of the logic was lost")
        self.release, self.placed = placement(text)
        self.placed_cycle = placed_cycle(text)
        self.stepped_cycle = stepped_cycle(text)
        self.trace = loop_trace(text)
        self.fine = fine_trace(text)
        reference = measure.crossings(time, data["v(ref_in)"], half)
        self.reference = reference[reference > self.placed]
        if self.reference.size < TRANSISTOR_CYCLES:
            raise measure.MeasurementError(f"{self.reference.size} placed reference edges")
        self.received = received_edges(self.reference, measure.crossings(time, data[RECEIVED], half))
        self.divider = measure.crossings(time, data["v(div)"], half)
        after = self.divider[self.divider > self.release]
        if after.size < 2:
            raise measure.MeasurementError("fewer than two divider edges after the release")
        self.first_offset = self.reference[0] - after[0]
        self.first_cycle = after[1] - after[0]
        self.clock = measure.crossings(time, data["v(c0)"], half)

    def differences(self, count):
        """Divider minus reference at the quantizer's inputs, at the first count placed reference edges."""
        return measure.pair_edges(self.received[:count], self.divider)

    def decisions(self, count):
        """The retimed decision three quarters of a cycle after each of the first count edges."""
        return decisions_at(self.time, self.data["v(d)"], self.half, self.reference[:count], 0.75 * REF_PERIOD)

    def count_errors(self, count):
        """Wrong counts among the division cycles that end before placed edge count."""
        stop = self.reference[count - 1] + REF_PERIOD / 2
        edges = measure.crossings(self.time, self.data["v(divout)"], self.half)
        edges = edges[(edges > self.release) & (edges < stop)]
        period = float(np.median(np.diff(self.clock[self.clock > self.release])))
        moduli = []
        for edge in edges[:-1]:
            moment = edge + 2.0 * period
            bits = [np.interp(moment, self.time, self.data[f"v(m{index})"]) > self.half for index in range(5)]
            moduli.append(sum(int(bit) << index for index, bit in enumerate(bits)))
        return measure.count_errors(self.clock, edges, moduli), len(moduli)

    def applied_cycle(self, fraction):
        """Index of the first placed reference edge after the logic took a new fraction."""
        changed = self.trace[self.trace[:, 4] == fraction]
        if changed.size == 0:
            raise measure.MeasurementError("the new fraction never reached the loop")
        later = np.nonzero(self.reference > changed[0, 0])[0]
        if later.size == 0:
            raise measure.MeasurementError("no reference edge after the new fraction")
        return self.placed_cycle + int(later[0])

    def phases(self):
        """Placed reference edges inside the clock record, their indices and the ring's phase."""
        inside = (self.reference > self.clock[0]) & (self.reference < self.clock[-1])
        indices = self.placed_cycle + np.nonzero(inside)[0]
        return indices, ring_phase(self.clock, self.reference[inside])


def ratios_from(indices, before, after, step_cycle):
    """The ratio in force over each cycle between successive indexed edges."""
    indices = np.asarray(indices)
    return np.where(indices[:-1] >= step_cycle, after, before)


# ------------------------------------------------------------------------------
# the bench at one corner
# ------------------------------------------------------------------------------
class LoopBench:
    """Fits on the core netlist, the model's runs and the transistor run of one corner."""

    def __init__(self, base, corner, report):
        self.base = Path(base)
        self.corner = corner
        self.report = report
        self.step = STEPS.get(corner["name"], STEP)
        self.half = corner["vdd"] / 2
        self.target = TARGET_RATIO / REF_PERIOD
        self.ratio_step = 0.0
        self.hold_gear = True
        self.releases = []
        self.shift = odd_femtoseconds(STEP_PHASE / self.target) * 1e-15
        self.change = 0.0
        self.record = None
        self.point = None
        self.library = None
        self.built = None

    @staticmethod
    def kdco_at(local, code):
        return local["k1"] + 2 * local["k2"] * code

    def settled_code(self):
        return (self.settled["fine_full"] & 0xFFFF) / 64

    # --------------------------------------------------------------------------
    # fits
    # --------------------------------------------------------------------------
    def fit(self):
        """Tuning of the core at this corner and the block figures the model takes."""
        def tuned():
            self.point = tuning.operating_point(self.base / "point", self.corner)
            bands = tuning.band_table(self.base / "bands", self.corner, self.step, parts=BAND_PARTS, guess=self.point)
            band, estimate = osc.code_for(bands, self.target)
            codes = [min(max(estimate + offset, 0), decks.FINE_FULL_SCALE) for offset in LOCAL_OFFSETS]
            local = tuning.local_fit(self.base / "local", self.corner, band, self.step, codes=codes, guess=self.point)
            return bands, band, local

        def blocks():
            return block_fits.measure_blocks(self.base / "blocks", self.corner, self.report)

        def builds():
            return model_loop.build(self.base / "model"), build_transistor_model(self.base / "logic")

        # the tuning, the block figures and the builds side by side, each part in its own runs
        (bands, band, local), blocks, (self.built, self.library) = spice.side_by_side(tuned, blocks, builds)
        code = fine_for(local, self.target)
        self.report("fit_band", band)
        self.report("fit_fine_code", code)
        self.report("fit_kdco_mhz", self.kdco_at(local, code) / 1e6)
        self.fits = dict(blocks, bands=bands, local=local)
        self.local, self.band, self.code = local, band, code
        (self.base / "fits.json").write_text(json.dumps(self.fits, indent=1, default=lambda value: value.tolist()) + "\n")
        self.loop_model = self.model_for()
        return self.fits

    def model_for(self, scale=1.0):
        """A model loop of this corner, its K_DCO scaled at the settled code.

        Runs side by side each take their own instance, because an instance
        keeps the placing of its run until the run is read.
        """
        fits = self.fits
        if scale != 1.0:
            fits = dict(fits, local=scaled_local(self.local, self.settled_code(), scale))
        return TrackModel(self.base / "model", self.corner, fits, built=self.built)

    # --------------------------------------------------------------------------
    # model runs
    # --------------------------------------------------------------------------
    def preset(self):
        """Codes near lock, the fine code off by FREQUENCY_ERROR, in the widest gear."""
        kdco = self.kdco_at(self.local, self.code)
        fine = self.code + FREQUENCY_ERROR * self.target / kdco
        return {"band": self.band, "fine_full": int(round(fine * 64)), "gear": 3,
                "norm": nominal_norm(kdco), "phase": 0, "error": 0}

    def settle(self):
        """The model from preset codes with a phase and frequency error, to its settled state."""
        lines, _ = track_script(self.preset(), TARGET_RATIO)
        last = int((SETTLE_SPAN - REF_START) / REF_PERIOD) - HOST_LAG - len(STATE) - 4
        script = lines + ["# state at the end"] + read_lines(last)
        reference = {"first_offset": REF_PERIOD + PHASE_ERROR / self.target}
        result = self.loop_model.run("settle", script, SETTLE_SPAN, reference=reference, ring_preset=True)
        _, edges, differences = running(result)
        lock = measure.lock_time(edges, edges + differences, WINDOW, start=edges[0], hold_cycles=HOLD_CYCLES)
        holding = float(np.max(np.abs(differences[-HOLD_CYCLES:])))
        self.settled = state_from_host([f"host {round(moment * 1e15)} {words}"
                                        for moment, words in result.host_lines])
        self.balance = float(np.median(differences[-HOLD_CYCLES:]))
        self.write_settling(edges, differences, result.fine_trace)
        return lock, holding

    def write_settling(self, edges, differences, fine_trace):
        with open(self.base / "settling_edges.csv", "w") as handle:
            handle.write("reference_s,difference_s\n")
            for edge, difference in zip(edges, differences):
                handle.write(f"{edge - edges[0]:.6e},{difference:.6e}\n")
        with open(self.base / "settling_code.csv", "w") as handle:
            handle.write("time_s,fine_code\n")
            for moment, code in fine_trace:
                handle.write(f"{moment - edges[0]:.6e},{code:.4f}\n")

    def script(self, ratio_write=True):
        """TRACK from the settled state, and the plain step's fraction write when it has one."""
        lines, _ = track_script(self.settled, TARGET_RATIO, hold_gear=self.hold_gear)
        if self.ratio_step and ratio_write:
            lines += ["# frequency step, taken once the loop runs"]
            lines += ratio_lines(RATIO_WRITE, TARGET_RATIO + self.ratio_step)
        return lines

    def aim(self):
        """First offset that puts the first compared divider edge at the model's settled difference."""
        lines = self.script(ratio_write=False)
        offset = REF_PERIOD
        stop = 2.5e-7
        for _ in range(AIM_ROUNDS):
            result = self.loop_model.run("aim", lines, stop, reference={"first_offset": offset}, ring_preset=True)
            placed, edges, differences = running(result)
            offset += differences[0] - self.balance
            stop = edges[0] + (AIM_CYCLES + 1) * REF_PERIOD
        if len(result.releases) < RELEASES:
            raise measure.MeasurementError("the model's divider was never released")
        self.first_offset = offset
        self.placed = placed
        self.releases = result.releases[:RELEASES]
        return offset

    def model_run(self, name, first_offset, last, step=None, offset=0.0, model=None):
        """The model on the bench's script from the settled state, through reference edge last.

        step: (edge, shift, period change) of the reference, or None. offset:
        the model ring's relative frequency error from the start. Returns the
        result, and the edges and ring phases from the placed edge on.
        """
        model = model or self.loop_model
        reference = {"first_offset": first_offset}
        if step is not None:
            edge, shift, change = step
            reference["phase_steps"] = [(edge, shift)]
            reference["period_steps"] = [(edge, change)]
        stop = REF_START + (last + 4) * REF_PERIOD
        drift = [(0.0, offset)] if offset else None
        result = model.run(name, self.script(), stop, reference=reference, drift=drift, ring_preset=True)
        placed, edges, _ = running(result)
        if placed != self.placed:
            raise measure.MeasurementError(f"{name}: the model placed edge {placed}, not {self.placed} as when aimed")
        count = last + 1 - placed
        if edges.size < count:
            raise measure.MeasurementError(f"{name}: {edges.size} placed reference edges, {count} needed")
        return result, edges[:count], np.asarray(result.phase, dtype=float)[placed:placed + count]

    def model_turn(self, name, first_offset, offset=0.0, model=None):
        """The model's step edge: the first from the planned one that follows a turn of D, from a run without the step."""
        planned = self.placed + STEP_AFTER_PLACED
        result, _, _ = self.model_run(name, first_offset, planned + TURN_WAIT, offset=offset, model=model)
        return planned - 2 + turn_edge(result.decisions[planned - 2:planned + TURN_WAIT], 2)

    def model_step(self, name, first_offset, edge, change, offset=0.0, model=None, record=PLAN_CYCLES):
        """The model's response to the step on edge, with its gear changes after the placed edge."""
        result, edges, phases = self.model_run(name, first_offset, edge + record, (edge, self.shift, change),
                                               offset, model)
        figures = step_response(edges, phases, np.full(edges.size - 1, TARGET_RATIO), edge - self.placed,
                                self.shift, self.target)
        figures.update(step_cycle=edge - self.placed, edges=edges,
                       gear_changes=gear_changes(result.gear_trace, edges[0]))
        self.write_response(name, edges, figures)
        return figures

    def write_response(self, name, edges, figures):
        """NAME_response.csv in the bench folder, cycles and time counted from the step."""
        step = figures["step_cycle"]
        with open(self.base / f"{name}_response.csv", "w") as handle:
            handle.write("cycle,time_s,deviation_s\n")
            for index, (edge, value) in enumerate(zip(edges, figures["deviation"])):
                handle.write(f"{index - step},{edge - edges[step]:.6e},{value:.6e}\n")

    def plan(self):
        """The period change set against the phase step, its sign taken on the model, and the record.

        Both signs run from the aimed state. The one that cancels the slow
        mode leaves the smaller tail at the end of the record; the other can
        pass through the settling band sooner on its way to a slow tail of the
        other sign. Returns the figures of both, the kept first.
        """
        slow, _ = loop_poles(self.kdco_at(self.local, self.settled_code()), self.settled["norm"])
        change = period_change(self.shift, slow)
        edge = self.model_turn("plan_rest", self.first_offset)

        def one(sign):
            try:
                return self.model_step(f"plan_{'longer' if sign > 0 else 'shorter'}", self.first_offset, edge,
                                       sign * change, model=self.model_for())
            except measure.MeasurementError as error:
                return {"settle": None, "unsettled": str(error)}

        longer, shorter = spice.parallel(one, (1, -1))
        self.change, self.record = change, UNPLANNED_RECORD
        found = [(sign, figures) for sign, figures in ((1, longer), (-1, shorter)) if "deviation" in figures]
        if not found:
            raise measure.MeasurementError(f"no plan run of either sign: {longer['unsettled']}; "
                                           f"{shorter['unsettled']}")
        sign, kept = min(found, key=lambda item: tail(item[1]["deviation"]))
        self.change = sign * change
        if kept["settle"] is None:
            raise measure.MeasurementError(f"the kept sign does not settle in the model: {kept.get('unsettled')}")
        self.record = record_cycles(kept["settle"])
        return (longer, shorter) if sign > 0 else (shorter, longer)

    # --------------------------------------------------------------------------
    # transistor runs
    # --------------------------------------------------------------------------
    def transistor_stop(self, cycles):
        """Latest end of a transistor run whose reference runs cycles after the placed edge.

        The bench's Verilog ends the run earlier, once the last cycle is in.
        The bound takes the model's time between the releases, which ran at
        the full reference period, or RELEASE_SPAN without a model run.
        """
        between = self.releases[-1] - self.releases[0] if self.releases else RELEASE_SPAN
        return REF_START + FIRST_RELEASE * 2 * SETUP_HALF + between + (cycles + 3) * REF_PERIOD

    def transistor(self, name, script, first_offset, done_after, step_after=-1, fraction=-1, shift=0.0,
                   change=0.0, turn=0, record_after=0):
        """Every analog block on transistors from a host script, with the reference's plan.

        The run ends half a cycle after placed edge done_after, or after edge
        record_after past the step; see transistor_model.v for the step.
        """
        folder = spice.prepare_folder(self.base / name, self.corner)
        (folder / "host_script.txt").write_text("\n".join(script) + "\n")
        plan = {"setup_half_fs": odd_femtoseconds(SETUP_HALF), "link_half_fs": odd_femtoseconds(LINK_HALF),
                "first_offset_fs": odd_femtoseconds(first_offset - PLACING_LATENCY),
                "step_after": step_after, "step_fraction": fraction, "step_shift_fs": odd_femtoseconds(shift),
                "step_half_fs": int(round(change * 1e15 / 2)), "step_turn": turn, "record_after": record_after,
                "done_after": done_after}
        (folder / "transistor_plan.hex").write_text(plan_text(plan))
        library = self.library or build_transistor_model(folder / "logic")
        save = ["v(ref_in)", RECEIVED, "v(div)", "v(d)", "v(divout)", "v(c0)"]
        save += [f"v(m{index})" for index in range(5)]
        deck = transistor_deck(library, self.transistor_stop(done_after), self.step, save, self.half,
                               self.point)
        text = spice.run(folder, deck, name=name)
        if "plan: error" in text:
            raise spice.SimulationError(f"{folder / 'transistor_plan.hex'} was not read as written")
        finished(printed(text), self.half)
        time, data = measure.read_wrdata(folder / "waves.txt", save)
        return TransistorRun(time, data, text, self.half)

    def compared_run(self):
        """Ten compared cycles from the settled state, then the planned step to settling."""
        return self.transistor("transistor", self.script(), self.first_offset,
                               STEP_AFTER_PLACED + TURN_WAIT + self.record, step_after=STEP_AFTER_PLACED,
                               shift=self.shift, change=self.change, turn=1, record_after=self.record)

    def full(self):
        """The whole loop on transistors from preset codes with a phase and frequency error."""
        lines, _ = track_script(self.preset(), TARGET_RATIO)
        run = self.transistor("full", lines, REF_PERIOD + PHASE_ERROR / self.target, int(FULL_SPAN / REF_PERIOD))
        edges = run.received
        lock = measure.lock_time(edges, run.divider, WINDOW, start=edges[0], hold_cycles=HOLD_CYCLES)
        return lock, measure.hold(edges, run.divider, HOLD_CYCLES)

    # --------------------------------------------------------------------------
    # figures
    # --------------------------------------------------------------------------
    def ten_cycles(self, run):
        """Count, sign and largest quantizer input difference over the first ten placed edges."""
        differences = run.differences(TRANSISTOR_CYCLES)
        decisions = run.decisions(TRANSISTOR_CYCLES)
        signs = measure.sign_errors(differences, decisions, SIGN_THRESHOLD)
        counts, cycles = run.count_errors(TRANSISTOR_CYCLES)
        return {"count_errors": counts, "division_cycles": cycles, "sign_errors": signs,
                "judged": int(np.count_nonzero(np.abs(differences) > SIGN_THRESHOLD)),
                "worst": worst_difference(differences), "first": float(differences[0])}

    def transistor_response(self, run):
        """Deviation, settling, peaks and gear changes of the transistor run's step.

        The decisions read from the record must show the turn of D before the
        step edge, as the bench's Verilog saw it.
        """
        if run.stepped_cycle is None:
            raise measure.MeasurementError("the transistor run never took the step")
        indices, phases = run.phases()
        edges = run.reference[:indices.size]
        step = run.stepped_cycle - run.placed_cycle
        figures = step_response(edges, phases, np.full(edges.size - 1, TARGET_RATIO), step, self.shift,
                                self.target)
        turned = decisions_at(run.time, run.data["v(d)"], self.half, edges[step - 2:step], 0.75 * REF_PERIOD)
        figures.update(step_cycle=step, edges=edges, turned=turned == [0, 1],
                       gear_changes=gear_changes([(row[0], int(row[2])) for row in run.trace], run.placed))
        self.write_response("transistor", edges, figures)
        return figures

    def ring_offset(self, run):
        """The transistor ring's relative frequency error against the model's fit, over the compared cycles.

        It is measured on the transistor run alone, from the placed edge to
        the planned step, against the local fit at the codes the run applied.
        """
        if self.settled["band"] != self.local["band"]:
            raise measure.MeasurementError(f"settled in band {self.settled['band']}, fitted in {self.local['band']}")
        if run.reference.size <= STEP_AFTER_PLACED or (run.stepped_cycle is not None
                                                       and run.stepped_cycle < run.placed_cycle + STEP_AFTER_PLACED):
            raise measure.MeasurementError("no compared cycles before the step")
        return ring_error(run.clock, run.fine, self.local, self.fits["rail_pole"], run.reference[0],
                          run.reference[STEP_AFTER_PLACED])

    def compared_models(self, run, offset):
        """The model and its gain scales on the transistor run's state, script, reference and ring error.

        Each finds its own step edge by the rule of the transistor run. Returns
        the nominal figures, and the figures or the failure of each scale.
        """
        record = max(PLAN_CYCLES, 2 * self.record)

        def one(scale):
            name = "model" if scale == 1.0 else f"model_gain_{scale:g}"
            try:
                model = self.model_for(scale)
                edge = self.model_turn(f"{name}_rest", run.first_offset, offset, model)
                return self.model_step(name, run.first_offset, edge, self.change, offset, model, record)
            except measure.MeasurementError as error:
                return str(error)

        found = spice.parallel(one, (1.0,) + GAIN_SCALES)
        return found[0], dict(zip(GAIN_SCALES, found[1:]))

    def plain_step(self):
        """A frequency write alone from the settled state, on transistors and in the model."""
        kdco = self.kdco_at(self.local, self.settled_code())
        self.ratio_step = step_plan(kdco, self.settled["norm"], STEP_PHASE)[0]
        fraction = ratio_words(TARGET_RATIO + self.ratio_step)[1]
        cycles = int(PLAIN_SPAN / REF_PERIOD)
        run = self.transistor("plain", self.script(), self.first_offset, cycles, fraction=fraction)
        if run.stepped_cycle is None:
            raise measure.MeasurementError("the transistor run never took the new fraction")
        applied = run.applied_cycle(fraction) - run.placed_cycle
        step = run.stepped_cycle - run.placed_cycle
        indices, phases = run.phases()
        edges = run.reference[:indices.size]
        before, after = TARGET_RATIO, TARGET_RATIO + self.ratio_step
        transistor = step_response(edges, phases, ratios_from(np.arange(edges.size), before, after, applied),
                                   step, 0.0, self.target)
        _, model_edges, model_phases = self.model_run("plain", run.first_offset, self.placed + edges.size - 1)
        model = step_response(model_edges, model_phases,
                              ratios_from(np.arange(model_edges.size), before, after, applied), step, 0.0,
                              self.target)
        band = SETTLE_SHARE * max(transistor["peak"], model["peak"])
        if band <= 0:
            raise measure.MeasurementError("the frequency step moved neither loop")
        for figures, found in ((transistor, edges), (model, model_edges)):
            figures["settle"] = settling_time(found, figures["deviation"], band, figures["start"])
        return transistor, model
