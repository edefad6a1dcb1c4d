# ------------------------------------------------------------------------------
# model_loop.py: behavioural loop in ngspice, phase-domain oscillator
# ------------------------------------------------------------------------------
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import spice

REF_PERIOD = 4e-9
REF_START = 1.0e-9
REF_DROP = 400e-12
BRIDGE_EDGE = "200p"
STEP_EDGE = "1p"
OUTPUT_DELAY = "1p"
MAX_STEP = 400e-12
GRID = 0.25e-9
HOLD_READ = 1.0e-9
RELEASE_COUNT = 1

# Periods from the divider's release to its first output edge, when the fits
# do not give the number measured on the divider.
FIRST_COUNT = 16
STOP_CYCLES = 8
FINE_FULL_SCALE = 1023

# A gate line step of about half the supply, settled to 1 mV: ln(350).
BIAS_SETTLE_SPAN = math.log(350.0)

ROOT = spice.ROOT
OSCILLATOR = ROOT / "model" / "va" / "phase_osc.va"
BLOCKS = ROOT / "model" / "blocks"
RTL = ROOT / "rtl"
VERILOG = ("model_top.v", "phase_blocks.v", "host.v")

SETTINGS_CLOSE = 0x600D5E75

# Stand-in block figures for unit tests and the check of the largest step;
# the bench passes measured fits.
NOMINAL = {
    "bands": [(1.9e9 + 0.3e9 * band, 2.4e9 + 0.3e9 * band) for band in range(16)],
    "rail_pole": 40e6,
    "retimer_delay": 30e-12,
    "interpolator_delay": 40e-12,
    "interpolator_inl": [0.0] * 64,
    "quantizer_offset": 0.0,
    "receiver_delay": 25e-12,
    "bias_settle": 300e-9,
    "divider_high_min_pct": 50.0,
    "divider_high_max_pct": 50.0,
}
REQUIRED = ("bands", "rail_pole", "retimer_delay", "interpolator_delay", "interpolator_inl",
            "quantizer_offset", "receiver_delay", "bias_settle")


# ------------------------------------------------------------------------------
# host script
# ------------------------------------------------------------------------------
def script_lines(lines):
    """Check host script lines by the rules of host.v; return (cycle, write, address, data) for each.

    Each line is '<ref_cycle> W <addr hex> <data hex>' or '<ref_cycle> R <addr hex>';
    '#' starts a comment. The check runs here because host.v can only stop
    a model run with $fatal, which leaves ngspice waiting.
    """
    found = []
    last = -1
    for number, text in enumerate(lines, start=1):
        tokens = text.split("#", 1)[0].split()
        if not tokens:
            continue

        def bad():
            return ValueError(f"host: bad script line {number}: {text.strip()}")

        if len(tokens) not in (3, 4) or len(tokens[0]) > 8 or len(tokens[2]) > 8:
            raise bad()
        if not tokens[0].isdigit() or not re.fullmatch(r"[0-9a-fA-F]+", tokens[2]):
            raise bad()
        cycle, address = int(tokens[0]), int(tokens[2], 16)
        if address > 31 or cycle <= last:
            raise bad()
        if tokens[1] in ("W", "w") and len(tokens) == 4:
            if len(tokens[3]) > 8 or not re.fullmatch(r"[0-9a-fA-F]+", tokens[3]):
                raise bad()
            data = int(tokens[3], 16)
            if data > 0xFFFF:
                raise bad()
            write = 1
        elif tokens[1] in ("R", "r") and len(tokens) == 3:
            data, write = 0, 0
        else:
            raise bad()
        found.append((cycle, write, address, data))
        last = cycle
    return found


def settings_words(fits, stop_cycles=0, stop_after=0):
    """Block settings for phase_blocks.v, in the order phase_settings reads them."""
    inl = list(fits["interpolator_inl"])
    if len(inl) != 64:
        raise ValueError(f"interpolator_inl has {len(inl)} values, 64 needed")
    first = int(fits.get("divider_first_periods", FIRST_COUNT))
    words = [round(fits["retimer_delay"] * 1e15), round(fits["interpolator_delay"] * 1e15),
             first, round(REF_PERIOD * 1e15), round(1000 * divider_high_share(fits)), stop_cycles, stop_after]
    for value in inl:
        steps = round(float(value) * 64)
        if not -32768 <= steps <= 32767 or not math.isfinite(value):
            raise ValueError(f"interpolator INL {value} out of range")
        words.append(steps & 0xFFFF)
    words.append(SETTINGS_CLOSE)
    if min(words[:2]) < 0:
        raise ValueError("negative block delay")
    return words


# ------------------------------------------------------------------------------
# reference
# ------------------------------------------------------------------------------
def reference_edges(stop, start=REF_START, steps=(), period_steps=()):
    """Rising REF edges up to stop, each later cycle shifted by the steps given.

    period_steps: (cycle, change) pairs that lengthen every period from that
    edge on by change, so that edge cycle + k comes k times change later.
    """
    lengthened = sum(min(change, 0.0) for _, change in period_steps)
    count = int(math.floor((stop - start) / (REF_PERIOD + lengthened))) + 1
    edges = start + REF_PERIOD * np.arange(count)
    for cycle, shift in steps:
        if cycle < 0:
            raise ValueError(f"phase step at cycle {cycle}")
        edges[cycle:] += shift
    for cycle, change in period_steps:
        if cycle < 0 or abs(change) >= 0.01 * REF_PERIOD:
            raise ValueError(f"period step of {change} s at cycle {cycle}")
        edges[cycle:] += change * np.arange(max(count - cycle, 0))
    return edges[edges < stop]


def reference_source(edges, stop):
    """A 0/1 V sawtooth reference that is at zero only at each REF edge.

    Each corner of a source is a breakpoint, and every breakpoint costs the
    simulator a run of short steps, so the reference has three corners a
    cycle. The oscillator model takes its phase at the corner where the
    reference leaves zero and holds it for the whole cycle. The logic sees
    the reference rise at the corner placed at half its swing, a fixed time
    after each REF edge, where the quantizer retimes its decision on the
    falling REF edge. That corner makes the logic's clock edges exact rather
    than one step late, since its band and enables change the oscillator,
    and moving a later REF edge leaves it in place.
    """
    if edges.size == 0 or edges[0] <= REF_DROP:
        raise ValueError("the first REF edge must come after the drop time")
    middle = 0.5 * (REF_PERIOD - REF_DROP)
    points = ["0 0"]
    for edge, following in zip(edges, list(edges[1:]) + [edges[-1] + REF_PERIOD]):
        if following - edge <= middle + 2 * REF_DROP:
            raise ValueError("REF edges too close for the reference's shape")
        points.append(f"{edge:.12e} 0")
        points.append(f"{edge + middle:.12e} 0.5")
        points.append(f"{following - REF_DROP:.12e} 1")
    points.append(f"{edges[-1] + REF_PERIOD:.12e} 0")
    return "Vref ref 0 pwl(" + "\n+ ".join(points) + ")"


def periodic(edges, start=REF_START):
    """True when the edges are exactly those of an unshifted reference."""
    expected = start + REF_PERIOD * np.arange(edges.size)
    return edges.size > 0 and bool(np.all(edges == expected))


def periodic_reference_source(start=REF_START):
    """The reference of reference_source for unshifted edges, from two pulses and a step.

    A cold start with the PWL source of 15000 points took 1.6 times the CPU
    of the same run with this sum, whose corners are the same breakpoints.
    The first pulse rises to half the swing and returns in the drop. The
    second, lowered by half the swing from the first edge on by the step,
    adds the upper half of the rise.
    """
    if start <= REF_DROP:
        raise ValueError("the first REF edge must come after the drop time")
    middle = 0.5 * (REF_PERIOD - REF_DROP)
    return (f"Vref ref ref_upper pulse(0 0.5 {start:.12e} {middle:.12e} {REF_DROP:.12e} {middle:.12e} "
            f"{REF_PERIOD:.12e})\n"
            f"Vref_upper ref_upper ref_step pulse(0 -0.5 {start - REF_DROP:.12e} {REF_DROP:.12e} {middle:.12e} "
            f"{middle:.12e} {REF_PERIOD:.12e})\n"
            f"Vref_step ref_step 0 pwl(0 0 {start - REF_DROP:.12e} 0 {start:.12e} 0.5)")


# ------------------------------------------------------------------------------
# oscillator parameters
# ------------------------------------------------------------------------------
def oscillator_parameters(fits, phase_start):
    bands = fits["bands"]
    if len(bands) != 16:
        raise ValueError(f"{len(bands)} bands, 16 needed")
    values = {}
    for band, (low, high) in enumerate(bands):
        if not 0 < low < high:
            raise ValueError(f"band {band}: {low} to {high} Hz")
        values[f"low_{band}"] = low
        values[f"high_{band}"] = high
    local = fits.get("local") or []
    if isinstance(local, dict):
        local = [local]
    if len(local) > 4:
        raise ValueError("at most four local fits")
    for index, fit in enumerate(local):
        values[f"local_band_{index}"] = int(fit["band"])
        values[f"local_f0_{index}"] = fit["f0"]
        values[f"local_k1_{index}"] = fit["k1"]
        values[f"local_k2_{index}"] = fit["k2"]
    if fits["rail_pole"] <= 0 or fits["bias_settle"] <= 0:
        raise ValueError("rail pole and bias settling must be positive")
    values["fine_full"] = FINE_FULL_SCALE
    values["rail_pole"] = fits["rail_pole"]
    values["bias_time"] = fits["bias_settle"] / BIAS_SETTLE_SPAN
    # the quantizer sees the reference one receiver delay after its pin
    values["delay"] = (fits["retimer_delay"] + fits["interpolator_delay"] + fits["quantizer_offset"]
                       - fits["receiver_delay"])
    values["phase_start"] = phase_start
    values["release_count"] = RELEASE_COUNT
    return values


def divider_high_share(fits):
    low = fits.get("divider_high_min_pct")
    high = fits.get("divider_high_max_pct")
    if low is None or high is None:
        return 0.5
    share = (low + high) / 200.0
    if not 0.05 < share < 0.95:
        raise ValueError(f"divider high share {share}")
    return share


# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------
@dataclass
class Result:
    reference_edges: np.ndarray
    divider_edges: np.ndarray
    differences: np.ndarray
    decisions: np.ndarray
    frequency: np.ndarray
    phase: np.ndarray
    fine_trace: list
    host_lines: list
    lock_trace: list
    stop: float
    reset: float = None
    minutes: float = 0.0
    missed: int = 0
    gear_trace: list = None


# d_cosim prints these when the library makes an output at a time already past
COSIM_WARNINGS = ("output scheduled with impossible delay", "requested output in the past",
                  "simulated event is in the past", "time is behind vtime")
MODEL_REF = re.compile(r"^model ref (\d+) ([01]) (-?\d+) (\d+) ([01])\s*$", re.MULTILINE)
MODEL_FINE = re.compile(r"^model fine (\d+) (\d+)\s*$", re.MULTILINE)
MODEL_RELEASE = re.compile(r"^model release (\d+) (\d+)\s*$", re.MULTILINE)
MODEL_RESET = re.compile(r"^model reset (\d+)\s*$", re.MULTILINE)
QUIT = re.compile(r"^stopped by the lock", re.MULTILINE)
MODEL_LOCK = re.compile(r"^model lock (\d+) ([01])\s*$", re.MULTILINE)
MODEL_GEAR = re.compile(r"^model gear (\d+) ([0-3])\s*$", re.MULTILINE)
HOST = re.compile(r"^host (\d+) (status [0-9a-f]{4}|read [0-9a-f]{2} [0-9a-f]{4})\s*$", re.MULTILINE)
# The message starts with the one-digit number of the deck's only stop
# condition. A number of another width leaves a line that fails to parse or
# to align with its REF edge.
STOP_MESSAGE = re.compile(r"\d : condition met: stop[^\n]*\n(?:doAnalyses: pause requested\n)?\n?"
                          r"(?:run simulation interrupted\n)?")
MISSED_LIMIT = 2


def joined(text):
    """The log with ngspice's stop message taken out.

    The message can land inside one of the library's lines, which is joined
    again around it.
    """
    text = STOP_MESSAGE.sub("", text)
    return re.sub(r"^.*condition met: stop.*$", "", text, flags=re.MULTILINE)


def parse_log(text):
    """Decisions, fine codes, lock changes and host lines printed by the library."""
    text = joined(text)
    error = re.search(r"^model: error: (.*)$", text, re.MULTILINE)
    if error:
        raise measure.MeasurementError(f"model library: {error.group(1)}")
    for warning in COSIM_WARNINGS:
        if warning in text:
            raise measure.MeasurementError(f"d_cosim: '{warning}', so an output of the library was lost")
    decisions = [(int(time) * 1e-15, int(d), int(lead), int(window), int(run))
                 for time, d, lead, window, run in MODEL_REF.findall(text)]
    fine = [(int(time) * 1e-15, int(code)) for time, code in MODEL_FINE.findall(text)]
    lock = [(int(time) * 1e-15, int(level)) for time, level in MODEL_LOCK.findall(text)]
    host = [(int(time) * 1e-15, words) for time, words in HOST.findall(text)]
    for line in text.splitlines():
        if line.startswith("host ") and not HOST.match(line):
            raise measure.MeasurementError(f"unparsed host line: {line}")
        if line.startswith("model ref") and not MODEL_REF.match(line):
            raise measure.MeasurementError(f"unparsed model line: {line}")
        if line.startswith("model gear") and not MODEL_GEAR.match(line):
            raise measure.MeasurementError(f"unparsed model line: {line}")
    return decisions, fine, lock, host


def gear_trace(text):
    """(time, gear) of every gear change the library printed."""
    return [(int(time) * 1e-15, int(gear)) for time, gear in MODEL_GEAR.findall(joined(text))]


def align_decisions(edges, decisions):
    """Each REF edge's decision row, or None where the library printed none.

    A decision belongs to the last REF edge before it and must come within a
    REF period of it. Only the last edge may go without one, since the run
    can stop before its logic clock. d_cosim dropped the logic's clock edge
    in a run where a divider event reached the library 0.14 ps before it, so
    such edges are counted, and more than MISSED_LIMIT fail.
    Returns the rows and the count of edges missed before the last.
    """
    edges = np.asarray(edges, dtype=float)
    rows = [None] * edges.size
    for row in decisions:
        index = int(np.searchsorted(edges, row[0], side="right")) - 1
        if index < 0 or row[0] - edges[index] >= REF_PERIOD:
            raise measure.MeasurementError(f"a decision at {row[0] * 1e9:.3f} ns follows no REF edge")
        if rows[index] is not None:
            raise measure.MeasurementError(f"two decisions for the REF edge at {edges[index] * 1e9:.3f} ns")
        rows[index] = row
    missed = sum(row is None for row in rows[:-1])
    if missed > MISSED_LIMIT:
        raise measure.MeasurementError(f"{missed} REF edges without a decision")
    return rows, missed


def nearest_lead(lead, window):
    """Lead over the nearest divider edge, in steps of T/64, from a lead in 1/64 steps."""
    span = 4096.0 * np.asarray(window, dtype=float)
    lead = np.asarray(lead, dtype=float)
    return (lead - span * np.round(lead / span)) / 64.0


def sample_holds(time, data, edges, delay):
    """Frequency (Hz) and ring phase (cycles) held at each REF edge."""
    moments = edges + HOLD_READ
    if moments.size and moments[-1] > time[-1]:
        raise measure.MeasurementError("the run stopped before the last REF edge was read")
    frequency = np.interp(moments, time, data["v(frequency)"]) * 1e9
    phase = np.interp(moments, time, data["v(sample)"]) + frequency * delay
    return frequency, phase


# ------------------------------------------------------------------------------
# builds
# ------------------------------------------------------------------------------
def build_oscillator(folder):
    target = Path(folder) / "phase_osc.osdi"
    result = subprocess.run(["openvaf", str(OSCILLATOR), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


def build_library(folder):
    folder = Path(folder) / "library"
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(BLOCKS / name) for name in VERILOG] + [str(RTL / "quadclock_cosim.v")]
    sources += sorted(str(path) for path in RTL.glob("*.sv"))
    options = ["--timing", "-Wno-ZERODLY", "-Wno-WIDTHTRUNC", "-Wno-WIDTHEXPAND",
               "-Wno-PINCONNECTEMPTY", "-Wno-UNUSEDSIGNAL", "--top-module", "model_top"]
    with spice.slot():
        result = subprocess.run(["ngspice", "vlnggen", "--"] + options + sources, cwd=folder,
                                capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    target = folder / "model_top.so"
    if result.returncode != 0 or not target.exists() or "%Error" in result.stdout + result.stderr:
        raise spice.SimulationError(f"vlnggen failed in {folder}, see vlnggen.log")
    return target


def build(folder):
    """The oscillator model and the logic's Verilated library of a model loop, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return build_oscillator(folder), build_library(folder)


# ------------------------------------------------------------------------------
# the loop
# ------------------------------------------------------------------------------
class ModelLoop:
    """Behavioural loop at one corner: phase-domain oscillator, blocks and product logic."""

    def __init__(self, folder, corner, fits, nominal=False, built=None):
        """built: the (oscillator, library) of build(), made beforehand, or None to build them here."""
        self.folder = Path(folder)
        self.corner = corner
        fits = dict(fits)
        missing = [key for key in REQUIRED if key not in fits]
        if missing and not nominal:
            raise ValueError(f"fits without {', '.join(missing)}")
        for key in missing:
            fits[key] = NOMINAL[key]
        self.fits = fits
        self.missed = 0
        settings_words(fits)
        oscillator_parameters(fits, 0.0)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.osdi, self.library = built or build(self.folder)
        self.outputs = self.output_nodes()

    def output_nodes(self):
        """Digital output nodes in the order the Verilated library lists its ports."""
        folder = self.library.parent / "model_top_obj_dir"
        inputs = folder / "inputs.h"
        if not inputs.exists() or re.findall(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", inputs.read_text()) != [
                ("in_vec", "19", "0")]:
            raise spice.SimulationError(f"{inputs}: the library's input is not in_vec[19:0]")
        header = folder / "outputs.h"
        if not header.exists():
            raise spice.SimulationError(f"{header}: missing")
        ports = re.findall(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", header.read_text())
        widths = {"goal_vec": 6, "control_vec": 18}
        nodes = {"goal_vec": "g", "control_vec": "c"}
        order = []
        for name, msb, lsb in ports:
            if name not in widths or int(msb) - int(lsb) + 1 != widths[name] or int(lsb) != 0:
                raise spice.SimulationError(f"unexpected port {name}[{msb}:{lsb}] in {header}")
            order.extend(f"{nodes[name]}{bit}" for bit in range(int(msb), -1, -1))
        if len(order) != sum(widths.values()):
            raise spice.SimulationError(f"{header}: ports missing")
        return order

    # --------------------------------------------------------------------------
    # deck
    # --------------------------------------------------------------------------
    def deck(self, edges, stop, phase_start, drift, ring_preset, max_step, stop_on_lock=False):
        values = oscillator_parameters(self.fits, phase_start)
        values["settled"] = 1 if ring_preset else 0
        parameters = "\n".join(f"+ {name}={value!r}" if isinstance(value, int) else f"+ {name}={value:.12e}"
                               for name, value in values.items())
        digital = " ".join(f"d{node}" for node in self.outputs)
        held = " ".join(f"held{bit}" for bit in range(17, -1, -1))
        held_digital = " ".join(f"dheld{bit}" for bit in range(17, -1, -1))

        # XSPICE loads every port pair of an instance, so the bridges are kept
        # to a few ports each. The band and enables step in a picosecond, so
        # that the frequency they move settles from a breakpoint.
        bridges = []
        for name, nodes, model in (("goal", [f"g{bit}" for bit in range(5, -1, -1)], "dac"),
                                   ("fine", [f"c{bit}" for bit in range(9, -1, -1)], "dac"),
                                   ("control", [f"c{bit}" for bit in range(17, 9, -1)], "dac_step")):
            bridges.append(f"Adac_{name} [{' '.join('d' + node for node in nodes)}] [{' '.join(nodes)}] {model}")

        drift_points = " ".join(f"{moment:.9e} {value:.9e}" for moment, value in (drift or [(0.0, 0.0)]))
        bridge_lines = "\n".join(bridges)
        return f"""* behavioural loop, phase-domain oscillator
.options method=trap trtol=1e9 reltol=1e-10 vntol=1e-12 abstol=1e-15 interp
{periodic_reference_source() if periodic(edges) else reference_source(edges, stop)}
Vdrift drift 0 pwl({drift_points})
* The reference's threshold sits just under half its swing: the source can
* round to a hair below 0.5 at its middle corner, which put the logic's clock
* edge one time step late.
Aadc_ref [ref] [dref] adc_ref
Aadc [passed {held}] [dpassed {held_digital}] adc
.model adc adc_bridge in_low=0.4999 in_high=0.5 rise_delay=1p fall_delay=1p
.model adc_ref adc_bridge in_low=0.49998 in_high=0.49999 rise_delay=1p fall_delay=1p
Alogic [dref dpassed {held_digital}] [{digital}] logic
.model logic d_cosim simulation="{self.library}" delay={OUTPUT_DELAY}
{bridge_lines}
.model dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}
.model dac_step dac_bridge out_low=0 out_high=1 out_undef=0 t_rise={STEP_EDGE} t_fall={STEP_EDGE}
Nosc c14 c15 c16 ref drift c10 c11 c12 c13 {" ".join(f"c{bit}" for bit in range(10))}
+ {" ".join(f"g{bit}" for bit in range(6))} passed frequency phase sample origin
+ {" ".join(f"held{bit}" for bit in range(18))} oscillator
.model oscillator phase_osc
{parameters}
.save v(frequency) v(sample) v(phase) v(origin) v(c17)
.tran {GRID:.3e} {stop:.9e} 0 {max_step:.3e}
.control
set xtrtol=1e9
set numdgt=15
set wr_singlescale
set wr_vecnames
{"stop when v(c17) > 0.5" if stop_on_lock else ""}
run
let reached_ns = time[length(time)-1]*1e9
echo "reached_ns = $&reached_ns"
{"if v(c17)[length(time)-1] > 0.5" + chr(10) + "echo stopped by the lock" + chr(10) + "end" if stop_on_lock else ""}
wrdata grid.txt v(frequency) v(sample) v(phase) v(origin)
.endc
.end
"""

    # --------------------------------------------------------------------------
    # runs
    # --------------------------------------------------------------------------
    def run(self, name, script, stop, reference=None, drift=None, seed=0, ring_preset=False,
            stop_on_lock=False, stop_after=0, max_step=MAX_STEP):
        """Run the loop on a host script; see Result for what comes back.

        reference: optional dict with phase_steps [(ref_cycle, shift_s)],
        period_steps [(ref_cycle, change_s)] (see reference_edges) and
        first_offset (s after the first divider edge after the divider's
        release at which the first REF edge is placed; a short first run finds
        that edge). drift: [(time_s, relative frequency change)] points.
        seed fixes the ring's start phase. ring_preset starts the ring and
        bias settled. stop_on_lock ends the run once lock has held for
        STOP_CYCLES REF cycles, counted from REF cycle stop_after.
        """
        folder = spice.prepare_folder(self.folder / name, self.corner, extra_osdi=[self.osdi])
        script_lines(script)
        (folder / "host_script.txt").write_text("\n".join(script) + "\n")
        settings = settings_words(self.fits, STOP_CYCLES if stop_on_lock else 0, stop_after)
        (folder / "model_blocks.hex").write_text("".join(f"{word:08x}\n" for word in settings))
        phase_start = float(np.random.default_rng(seed).random())
        reference = reference or {}
        steps = list(reference.get("phase_steps", ()))
        started = spice.thread_cpu()
        if "first_offset" in reference:
            steps = self.placed_steps(folder, reference["first_offset"], steps, phase_start, drift,
                                      ring_preset, max_step)
        edges = reference_edges(stop, steps=steps, period_steps=reference.get("period_steps", ()))
        deck = self.deck(edges, stop, phase_start, drift, ring_preset, max_step, stop_on_lock)
        text = spice.run(folder, deck, name=name, stop_ns=None if stop_on_lock else stop * 1e9)
        reached = reached_time(text)
        if stop_on_lock:
            if reached < stop * (1 - 1e-9) and not QUIT.search(text):
                raise measure.MeasurementError(f"{name}: the run stopped at {reached * 1e9:.1f} ns "
                                               f"without lock")
        result = self.result(folder, text, edges[edges < reached], reached)
        result.minutes = (spice.thread_cpu() - started) / 60
        self.missed += result.missed
        return result

    def placed_steps(self, folder, first_offset, steps, phase_start, drift, ring_preset, max_step):
        """Phase steps that put a REF edge first_offset after the first divider edge."""
        probe = reference_edges(20e-6, steps=steps)
        text = ""
        stop = 0.4e-6
        while stop <= 20e-6:
            text = spice.run(folder, self.deck(probe[probe < stop], stop, phase_start, drift, ring_preset,
                                               max_step), name="placement", stop_ns=stop * 1e9)
            first = self.first_divider_edge(folder, text, phase_start)
            if first is not None:
                break
            stop *= 2
        else:
            raise measure.MeasurementError("no divider edge after release in the placement run")
        target = first + first_offset
        later = np.nonzero(probe >= first - 0.5 * REF_PERIOD)[0]
        if later.size == 0:
            raise measure.MeasurementError("no REF edge near the first divider edge")
        cycle = int(later[0])
        return list(steps) + [(cycle, target - probe[cycle])]

    def first_divider_edge(self, folder, text, phase_start):
        """Time of the first interpolated divider edge after the divider's last release."""
        releases = MODEL_RELEASE.findall(text)
        if not releases:
            return None
        moment, target = int(releases[-1][0]) * 1e-15, int(releases[-1][1])
        time, data = measure.read_wrdata(folder / "grid.txt", ["v(phase)", "v(origin)"])
        keep = time >= moment + GRID
        if np.count_nonzero(keep) < 2:
            return None
        origin = math.floor(data["v(origin)"][keep][0]) + RELEASE_COUNT
        level = origin + target / 4096.0 - phase_start
        crossing = measure.crossings(time[keep], data["v(phase)"][keep], level)
        if crossing.size == 0:
            return None
        return float(crossing[0]) + self.fits["retimer_delay"] + self.fits["interpolator_delay"]

    def result(self, folder, text, edges, stop):
        decisions, fine, lock, host = parse_log(text)
        time, data = measure.read_wrdata(folder / "grid.txt", ["v(frequency)", "v(sample)"])
        rows, missed = align_decisions(edges, decisions)
        if rows and rows[-1] is None:
            edges, rows = edges[:-1], rows[:-1]
        if edges.size and edges[-1] + HOLD_READ > time[-1]:
            edges, rows = edges[:-1], rows[:-1]
        values = oscillator_parameters(self.fits, 0.0)
        frequency, phase = sample_holds(time, data, edges, values["delay"])
        table = np.array([row[1:] if row is not None else (-1, 0, 16, 0) for row in rows],
                         dtype=float).reshape(-1, 4)
        steps = nearest_lead(table[:, 1], table[:, 2])
        running = table[:, 3] > 0.5
        with np.errstate(divide="ignore", invalid="ignore"):
            differences = -steps / (64.0 * frequency) - self.fits["quantizer_offset"]
        differences = np.where(running & (frequency > 0), differences, np.nan)
        reset = MODEL_RESET.search(text)
        return Result(
            reference_edges=edges,
            divider_edges=edges + differences,
            differences=differences,
            decisions=table[:, 0].astype(int),
            missed=missed,
            frequency=frequency,
            phase=phase,
            fine_trace=fine,
            host_lines=host,
            lock_trace=lock,
            stop=stop,
            reset=int(reset.group(1)) * 1e-15 if reset else None,
            gear_trace=gear_trace(text),
        )


def reached_time(text):
    found = re.findall(r"^reached_ns\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise measure.MeasurementError("the run did not say how far it got")
    return float(found[-1]) * 1e-9

