#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py: ring sensitivity and device noise on transistors
# ------------------------------------------------------------------------------
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import decks         # noqa: E402
import measure       # noqa: E402
import noise_budget  # noqa: E402
import spice         # noqa: E402

ISF_DECK = Path(__file__).resolve().parent / "noise_isf.sp"
HOLD_DECK = Path(__file__).resolve().parent / "noise_hold.sp"

TARGET = 4.0e9
FINE_FULL_SCALE = 1023
SEARCH_FINE = 256
SEARCH_SPAN_NS = (1.4, 2.5)
SEARCH_STEP_PS = 2.0
TARGET_TOLERANCE = 0.03

STEPS_PER_CYCLE = 200
SETTLE_NS = 2.0
KICKS = 20
REPEATS = 2
KICK_CHARGE = 1e-15
KICK_HALF_WIDTH = 1e-12
KICK_SPACING = 1.3
GUARD = 0.5
LEAD = 0.1
LEAD_IN = 2.5
TREND_ORDER = 3

STATES = 10
NOISE_SWEEP = "dec 3 1k 1g"
VECTORS_A_LINE = 24

RING_NODES = tuple(f"p{index}" for index in range(8))
GROUPS = ("ring", "bias", "legs", "dac")
ESTIMATE = ("estimate from simulated sensitivities (charge kicks) and device noise "
            "(.noise at held states of the cycle), transistors")


# ------------------------------------------------------------------------------
# deck filling
# ------------------------------------------------------------------------------
def set_param(deck, name, value):
    pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+(.*)$", re.MULTILINE)
    if not pattern.search(deck):
        raise spice.SimulationError(f"deck has no parameter {name}")
    return pattern.sub(lambda match: f"{match.group(1)}{value}{match.group(2)}", deck, count=1)


def set_block(deck, start, end, text):
    """Replace everything from the line that begins with start up to the line end."""
    first = re.search(rf"^{re.escape(start)}.*$", deck, re.MULTILINE)
    if not first:
        raise spice.SimulationError(f"deck has no line starting {start!r}")
    last = deck.find(end, first.start())
    if last < 0:
        raise spice.SimulationError(f"deck has no {end!r} after {start!r}")
    return deck[:first.start()] + text + deck[last:]


def set_element(deck, name, text):
    """Replace one element line and its continuation lines."""
    lines = deck.split("\n")
    for index, line in enumerate(lines):
        if line.lower().split()[:1] == [name.lower()]:
            stop = index + 1
            while stop < len(lines) and lines[stop].startswith("+"):
                stop += 1
            return "\n".join(lines[:index] + [text] + lines[stop:])
    raise spice.SimulationError(f"deck has no element {name}")


def kick_source(times, charges, half_width=KICK_HALF_WIDTH):
    """A PWL current into p0: one triangle of the given charge at each time."""
    points = ["0 0"]
    for time, charge in sorted(zip(times, charges)):
        peak = charge / half_width
        points += [f"{(time - half_width) * 1e12:.3f}p 0", f"{time * 1e12:.3f}p {peak:.6g}",
                   f"{(time + half_width) * 1e12:.3f}p 0"]
    lines = ["Ikick 0 p0 pwl(" + " ".join(points[:4])]
    for start in range(4, len(points), 6):
        lines.append("+ " + " ".join(points[start:start + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def kick_plan(period, settle=SETTLE_NS * 1e-9, kicks=KICKS, repeats=REPEATS, charge=KICK_CHARGE):
    """Kick times and charges: the plain kicks, then a few of twice the charge.

    The plain kicks are spaced 1.3 periods plus 1/kicks; with twenty of them
    each lands 7/20 of a period further on in the cycle, so together they fall
    on every twentieth of it once. Each double kick comes a whole number of
    periods after one of the last plain kicks and so lands at its phase.
    """
    spacing = (KICK_SPACING + 1.0 / kicks) * period
    times = [settle + index * spacing for index in range(kicks)]
    charges = [charge] * kicks
    for repeat in range(repeats):
        partner = times[kicks - 1 - repeat]
        earliest = times[-1] + KICK_SPACING * period
        times.append(partner + math.ceil((earliest - partner) / period - 1e-9) * period)
        charges.append(2 * charge)
    stop = times[-1] + 2.5 * period
    return times, charges, stop


# ------------------------------------------------------------------------------
# netlist reading
# ------------------------------------------------------------------------------
def subckt(text, name):
    """Ports and noisy elements of one subcircuit: (name, one end, other end).

    A transistor's ends are its drain and source, a resistor's its two nodes.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, elements, inside = None, [], False
    for line in lines:
        words = [word.lower() for word in line.split()]
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and words[0].startswith(".ends"):
            break
        elif inside and words[0][0] == "n":
            if len(words) < 6:
                raise measure.MeasurementError(f"transistor line too short: {line}")
            elements.append((words[0], words[1], words[3]))
        elif inside and words[0][0] == "r":
            if len(words) < 4:
                raise measure.MeasurementError(f"resistor line too short: {line}")
            elements.append((words[0], words[1], words[2]))
    if ports is None:
        raise measure.MeasurementError(f"no subcircuit {name} in the netlist")
    if not any(element[0].startswith("n") for element in elements):
        raise measure.MeasurementError(f"subcircuit {name} has no transistor")
    return ports, elements


RING_INSTANCE = ("vdd_ring ring_vss en pbias band0 band1 band2 band3 rail "
                 "p0 p1 p2 p3 p4 p5 p6 p7").split()


def classify(text):
    """Each transistor and resistor of the ring, DAC and bias, its group and how its noise reaches the ring.

    Returns (vector name, group, node, output): node is the ring node its
    channel drives or None, output is 'rail' or 'vss', the held source whose
    current carries the device's noise.
    """
    ports, devices = subckt(text, "ring")
    if len(ports) != len(RING_INSTANCE):
        raise measure.MeasurementError(f"ring has {len(ports)} ports, the deck wires {len(RING_INSTANCE)}")
    mapping = dict(zip(ports, RING_INSTANCE))
    found = []
    for name, one, other in devices:
        one, other = mapping.get(one, one), mapping.get(other, other)
        nodes = [node for node in (one, other) if node in RING_NODES]
        if len(nodes) == 2:
            raise measure.MeasurementError(f"{name} joins two ring nodes")
        if nodes:
            far = other if one in RING_NODES else one
            if far not in ("rail", "ring_vss"):
                raise measure.MeasurementError(f"{name} joins {nodes[0]} to {far}")
            found.append((f"{name[0]}.xring.{name}", "ring", nodes[0], "rail" if far == "rail" else "vss"))
        else:
            found.append((f"{name[0]}.xring.{name}", "legs", None, "rail"))
    for cell, group, instance in (("fine_dac", "dac", "xdac"), ("bias", "bias", "xbias")):
        _, devices = subckt(text, cell)
        found += [(f"{name[0]}.{instance}.{name}", group, None, "rail") for name, *_ in devices]
    return found


# ------------------------------------------------------------------------------
# oscillator runs
# ------------------------------------------------------------------------------
class Runs:
    def __init__(self, base, corner):
        self.base = Path(base)
        self.corner = corner
        self.vdd = corner["vdd"]

    def folder(self, name):
        return spice.prepare_folder(self.base / name, self.corner)

    def frequency(self, band, fine, name):
        """Frequency and mean rail voltage on the oscillator deck, after its start."""
        start, stop = SEARCH_SPAN_NS
        folder = self.folder(name)
        deck = decks.osc_deck(band=band, fine=fine, stop_ns=stop, step_ps=SEARCH_STEP_PS, save=("c0",))
        spice.run(folder, deck, name="osc", stop_ns=stop, retry_step=("0 2.0p\n", "0 1.94p\n"))
        time, data = measure.read_wrdata(folder / "waves.txt", ["v(c0)", "v(rail)"])
        keep = time >= start * 1e-9
        edges = measure.crossings(time[keep], data["v(c0)"][keep], self.vdd / 2)
        return measure.frequency(edges, skip=1), float(np.mean(data["v(rail)"][keep]))

    def hold_deck(self, band, fine, rail, nodes, control):
        deck = HOLD_DECK.read_text()
        deck = set_param(deck, "band", band)
        deck = set_param(deck, "fine", fine)
        deck = set_param(deck, "rail_v", f"{rail:.6f}")
        for name, value in zip(RING_NODES, nodes):
            deck = set_param(deck, f"{name}_v", f"{value:.6f}")
        return set_block(deck, ".control", ".endc", ".control\n" + control + "\n")

    def currents(self, rail):
        """Tuning current into the held rail for each band bit and the DAC's full scale.

        The ring nodes sit at the rail voltage, so the ring draws nothing from
        the rail and the holding source carries the legs and DAC alone.
        """
        settings = {"base": ({}, 0)}
        for bit in range(4):
            settings[f"band{bit}"] = ({f"vband{bit}": self.vdd}, 0)
        settings["dac"] = ({}, FINE_FULL_SCALE)
        control = []
        for name, (bands, fine) in settings.items():
            for bit in range(4):
                control.append(f"alter vband{bit} = {bands.get(f'vband{bit}', 0.0)}")
            thermometer, binary = decks.fine_bits(fine)
            for index, bit in enumerate(thermometer):
                control.append(f"alter vt{index} = {bit * self.vdd}")
            for index, bit in enumerate(binary):
                control.append(f"alter vb{index} = {bit * self.vdd}")
            control += ["op", "let current = i(vhold_rail)", f'echo "current_{name} = $&current"']
        folder = self.folder("currents")
        deck = self.hold_deck(0, 0, rail, [rail] * 8, "\n".join(control))
        text = spice.run(folder, deck, name="currents")
        found = spice.values(text)
        table = {}
        for name in settings:
            key = f"current_{name}"
            if key not in found:
                raise measure.MeasurementError(f"current run printed no {key}")
            table[name] = found[key]
        return TuningCurrents(table)


class TuningCurrents:
    """Legs and DAC current into the rail at one rail voltage, additive by bit."""

    def __init__(self, table):
        self.base = table["base"]
        self.bits = [table[f"band{bit}"] - table["base"] for bit in range(4)]
        self.lsb = (table["dac"] - table["base"]) / FINE_FULL_SCALE
        if self.lsb <= 0 or min(self.bits) <= 0:
            raise measure.MeasurementError("a band leg or the DAC adds no current")

    def current(self, band, fine):
        legs = sum(step for bit, step in enumerate(self.bits) if (band >> bit) & 1)
        return self.base + legs + fine * self.lsb

    def code(self, current):
        """Band as the band search picks it (a quarter of the fine range), then the fine code."""
        band = 0
        for trial in range(16):
            if self.current(trial, SEARCH_FINE) <= current:
                band = trial
        fine = int(round((current - self.current(band, 0)) / self.lsb))
        return band, min(max(fine, 0), FINE_FULL_SCALE)


def search(runs, report):
    """Band and fine code for 4 GHz, and the ring's current-to-frequency gain there.

    The frequency is taken as a power of the tuning current, fitted through
    two runs of the oscillator deck.
    """
    first = (8, SEARCH_FINE)
    f_first, rail = runs.frequency(*first, name="search_1")
    table = runs.currents(rail)
    i_first = table.current(*first)

    # 0.6 only aims the second run: the exponent is fitted from both runs
    aim = TARGET
    if abs(math.log(f_first / TARGET)) < 0.1:
        aim = TARGET * (0.9 if f_first > TARGET else 1.1)
    second = table.code(i_first * (aim / f_first) ** (1 / 0.6))
    if second == first:
        raise measure.MeasurementError("the search could not move off its first code")
    f_second, _ = runs.frequency(*second, name="search_2")
    i_second = table.current(*second)
    if abs(math.log(i_second / i_first)) < 0.02:
        raise measure.MeasurementError("search runs too close in current to fit the tuning")
    exponent = math.log(f_second / f_first) / math.log(i_second / i_first)
    if not 0.05 < exponent < 3:
        raise measure.MeasurementError(f"tuning exponent {exponent:.3g} is not plausible")
    current = i_second * (TARGET / f_second) ** (1 / exponent)
    band, fine = table.code(current)
    current = table.current(band, fine)
    expected = f_second * (current / i_second) ** exponent
    rail_gain = exponent * expected / current

    report("noise_search_first_ghz", f_first / 1e9)
    report("noise_search_second_ghz", f_second / 1e9)
    report("noise_tuning_exponent", exponent)
    return {"band": band, "fine": fine, "expected_hz": expected, "rail_hz_per_amp": rail_gain,
            "k_dco_hz_per_lsb": rail_gain * table.lsb}


# ------------------------------------------------------------------------------
# impulse sensitivity
# ------------------------------------------------------------------------------
def node_edges(time, data, names, start):
    """Rising and falling mid-swing crossings of each node after start."""
    series = {}
    keep = time >= start
    for name in names:
        value = data[f"v({name})"]
        level = 0.5 * (np.max(value[keep]) + np.min(value[keep]))
        for direction in ("rise", "fall"):
            series[f"{name}_{direction}"] = measure.crossings(time[keep], value[keep], level, direction)
    return series


def kick_steps(series, kicks, period, order=TREND_ORDER, guard=GUARD):
    """Edge-time step caused by each kick, fitted jointly over every edge series.

    Each series (one edge of one node a cycle) is a smooth trend in its cycle
    index plus the sum of the steps of the kicks before it. Edges from LEAD
    periods before a kick to guard periods after it are left out, since the
    kick lands on them part way or the ring is still settling. Returns the
    steps (s) and the rms residual (s).
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0:
        raise measure.MeasurementError("no kicks")
    rows, targets = [], []
    columns = len(series) * (order + 1) + kicks.size
    for number, edges in enumerate(series.values()):
        edges = np.asarray(edges, dtype=float)
        if edges.size < order + 3:
            raise measure.MeasurementError("an edge series is too short for its trend")
        index = np.arange(edges.size, dtype=float)
        scaled = 2 * index / max(edges.size - 1, 1) - 1
        for position, edge in enumerate(edges):
            since = edge - kicks
            if np.any((since > -LEAD * period) & (since <= guard * period)):
                continue
            row = np.zeros(columns)
            row[number * (order + 1):(number + 1) * (order + 1)] = scaled[position] ** np.arange(order + 1)
            row[len(series) * (order + 1):] = since > 0
            rows.append(row)
            targets.append(edge)
    matrix = np.array(rows)
    if matrix.shape[0] < columns + 10:
        raise measure.MeasurementError("too few edges to fit the kicks")
    for column in range(len(series) * (order + 1), columns):
        observed = matrix[:, column]
        if observed.all() or not observed.any():
            raise measure.MeasurementError("a kick has no edges on one side of it")
    solution, *_ = np.linalg.lstsq(matrix, np.array(targets), rcond=None)
    residual = np.array(targets) - matrix @ solution
    return solution[len(series) * (order + 1):], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, rising, period):
    """Phase of each kick in the cycle, from the last rising edge of p0 before it."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in kicks:
        before = rising[rising <= kick]
        if before.size == 0:
            raise measure.MeasurementError("a kick before the first rising edge of p0")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def node_lags(series, period, start, stop):
    """Delay of each node's rising edge after p0's, in periods, over start..stop."""
    reference = np.asarray(series["p0_rise"])
    reference = reference[(reference >= start) & (reference <= stop)]
    if reference.size < 2:
        raise measure.MeasurementError("too few p0 edges before the first kick")
    lags = []
    for name in RING_NODES:
        edges = np.asarray(series[f"{name}_rise"])
        shares = []
        for edge in reference:
            later = edges[edges >= edge]
            if later.size:
                shares.append(((later[0] - edge) / period) % 1.0)
        if not shares:
            raise measure.MeasurementError(f"no rising edge of {name} after p0")
        lags.append(float(np.median(shares)))
    return np.array(lags)


def isf(runs, band, fine, expected, report):
    period = 1.0 / expected
    step = period / STEPS_PER_CYCLE
    times, charges, stop = kick_plan(period)
    deck = ISF_DECK.read_text()
    deck = set_param(deck, "band", band)
    deck = set_param(deck, "fine", fine)
    deck = set_param(deck, "step", f"{step * 1e12:.4f}p")
    deck = set_param(deck, "stop", f"{stop * 1e9:.4f}n")
    deck = set_element(deck, "Ikick", kick_source(times, charges))
    folder = runs.folder("isf")
    spice.run(folder, deck, name="isf", stop_ns=stop * 1e9)
    names = [f"v({name})" for name in RING_NODES] + ["v(rail)"]
    time, data = measure.read_wrdata(folder / "waves.txt", names)
    return analyse_isf(time, data, times, charges, report)


def analyse_isf(time, data, times, charges, report):
    """ISF of p0 from the kicked run, the node lags, and the held states from a cycle before the kicks."""
    times = np.asarray(times)
    charges = np.asarray(charges)
    first = times[0]
    rough = measure.frequency(measure.crossings(time, data["v(p0)"], np.mean(data["v(p0)"])), skip=2)
    period = 1.0 / rough
    series = node_edges(time, data, RING_NODES, first - LEAD_IN * period)
    for name, edges in series.items():
        spacing = np.diff(edges) / period
        if spacing.size < 4 or np.any(np.abs(spacing - 1) > 0.05):
            raise measure.MeasurementError(f"{name}: edges not one a period before the kicks")
    steps, residual = kick_steps(series, times, period)
    rising = series["p0_rise"]
    clean = rising[rising < first - 0.05 * period]
    if clean.size == 0:
        raise measure.MeasurementError("no rising edge of p0 before the first kick")
    period = float(np.median(np.diff(rising)))
    phases = kick_phases(times, rising, period)
    sensitivity = -2 * math.pi * steps / period / charges

    single = charges == charges.min()
    order = np.argsort(phases[single])
    phase, gain = phases[single][order], sensitivity[single][order]
    # a double kick against the plain ones at its phase, in parts of the ISF's rms
    rms = float(np.sqrt(np.mean(gain ** 2)))
    deviations = []
    for index in np.nonzero(~single)[0]:
        distance = np.abs((phase - phases[index] + 0.5) % 1.0 - 0.5)
        if distance.min() > 0.02:
            raise measure.MeasurementError("a double kick has no plain kick at its phase")
        expected = np.interp(phases[index], phase, gain, period=1.0)
        deviations.append(abs(sensitivity[index] - expected) / rms)
    if not deviations:
        raise measure.MeasurementError("no kick of a second size to check linearity")
    linearity = 100 * max(deviations)

    lags = node_lags(series, period, first - LEAD_IN * period, first)

    # held states from the last whole cycle before the kicks
    moments = clean[-1] - period + np.arange(STATES) / STATES * period
    states = [([float(np.interp(moment, time, data[f"v({name})"])) for name in RING_NODES],
               float(np.interp(moment, time, data["v(rail)"]))) for moment in moments]

    report("noise_isf_frequency_ghz", 1e-9 / period)
    report("noise_isf_kicks", int(times.size))
    report("noise_isf_fit_residual_fs", residual * 1e15)
    report("noise_isf_linearity_pct", linearity)
    report("noise_isf_rms_rad_per_fc", float(np.sqrt(np.mean(gain ** 2))) * 1e-15)
    report("noise_isf_dc_rad_per_fc", float(np.mean(gain)) * 1e-15)
    return {"period": period, "phase": phase, "sensitivity": gain, "lags": lags,
            "linearity_pct": linearity, "residual": residual, "states": states}


# ------------------------------------------------------------------------------
# device noise at held states
# ------------------------------------------------------------------------------
def read_noise(path):
    """Frequency and each vector of an ngspice wrdata file of a noise plot."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"{path}: no noise file")
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "frequency":
        raise measure.MeasurementError(f"{path}: no header of vector names")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: unreadable ({error})") from error
    if table.shape[1] != len(header) or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"{path}: table does not fit its names")
    return table[:, 0], {name.lower(): table[:, index] for index, name in enumerate(header)}


def noise_control(states, devices):
    """One op and two .noise runs for each held state, every device's share written out."""
    lines = []
    for number, (nodes, rail) in enumerate(states):
        lines.append(f"alter vhold_rail = {rail:.6f}")
        lines += [f"alter vhold_{name} = {value:.6f}" for name, value in zip(RING_NODES, nodes)]
        for output in ("rail", "vss"):
            lines.append(f"noise v({output}_sense) vnoise_in {NOISE_SWEEP} 1")
            lines.append("setplot noise1")
            wanted = [name for name, _, _, carried in devices if carried == output]
            vectors = []
            for name in wanted:
                vectors += [f"onoise_{name}", f"onoise_{name}_1overf"]
            for chunk in range(0, len(vectors), VECTORS_A_LINE):
                part = " ".join(vectors[chunk:chunk + VECTORS_A_LINE])
                lines.append(f"wrdata noise_{number:02d}_{output}_{chunk // VECTORS_A_LINE:02d}.txt {part}")
            lines.append("destroy all")
    return "\n".join(["set wr_singlescale", "set wr_vecnames"] + lines)


def device_noise(runs, band, fine, states):
    """Short-circuit noise of every device at each state: flicker and the rest, A^2/Hz."""
    folder = runs.folder("hold")
    for stale in folder.glob("noise_*.txt"):
        stale.unlink()
    devices = classify((folder / "cells.sp").read_text())
    control = noise_control(states, devices)
    nodes, rail = states[0]
    deck = runs.hold_deck(band, fine, rail, nodes, control)
    spice.run(folder, deck, name="hold")
    frequencies = None
    flicker = {name: [] for name, *_ in devices}
    white = {name: [] for name, *_ in devices}
    for number in range(len(states)):
        for output in ("rail", "vss"):
            columns = {}
            for path in sorted(folder.glob(f"noise_{number:02d}_{output}_*.txt")):
                found, table = read_noise(path)
                if frequencies is None:
                    frequencies = found
                elif found.shape != frequencies.shape or not np.allclose(found, frequencies):
                    raise measure.MeasurementError(f"{path}: frequencies differ between runs")
                columns.update(table)
            for name, _, _, carried in devices:
                if carried != output:
                    continue
                total = columns.get(f"onoise_{name}")
                slow = columns.get(f"onoise_{name}_1overf")
                if total is None or slow is None:
                    raise measure.MeasurementError(f"state {number}: no noise of {name}")
                flicker[name].append(slow ** 2)
                white[name].append(np.maximum(total ** 2 - slow ** 2, 0.0))
    return frequencies, devices, {name: np.array(value) for name, value in flicker.items()}, \
        {name: np.array(value) for name, value in white.items()}


# ------------------------------------------------------------------------------
# bench entry
# ------------------------------------------------------------------------------
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_sources(base, corner, report):
    """ISF of the ring nodes and device noise of ring, bias, band legs and DAC, on transistors."""
    started = children_cpu()
    runs = Runs(base, corner)

    # code for 4 GHz and the kicked run
    tuning = search(runs, report)
    band, fine = tuning["band"], tuning["fine"]
    report("noise_band", band)
    report("noise_fine_code", fine)
    sensitivity = isf(runs, band, fine, tuning["expected_hz"], report)
    frequency = 1.0 / sensitivity["period"]
    if abs(frequency / TARGET - 1) > TARGET_TOLERANCE:
        raise measure.MeasurementError(
            f"the kicked run ran at {frequency / 1e9:.3f} GHz, not within 3 % of 4 GHz")

    # device noise at the held states, weighted by the sensitivity of its node
    shares = np.arange(STATES) / STATES
    frequencies, devices, flicker, white = device_noise(runs, band, fine, sensitivity["states"])

    rail_gain = 2 * math.pi * tuning["rail_hz_per_amp"]
    groups = {group: noise_budget.empty_terms(frequencies) for group in GROUPS}
    currents = {group: np.zeros(frequencies.size) for group in GROUPS}
    for name, group, node, carried in devices:
        currents[group] += np.mean(flicker[name] + white[name], axis=0)
        if node is None:
            noise_budget.add_rail_source(groups[group], rail_gain, flicker[name] + white[name])
            continue
        lag = sensitivity["lags"][RING_NODES.index(node)]
        node_gain = np.interp((shares - lag) % 1.0, sensitivity["phase"], sensitivity["sensitivity"],
                              period=1.0)
        noise_budget.add_node_source(groups[group], node_gain, rail_gain if carried == "rail" else 0.0,
                                     flicker[name], white[name])

    # figures
    sources = {
        "corner": corner["name"],
        "band": band,
        "fine": fine,
        "frequency_hz": frequency,
        "k_dco_hz_per_lsb": tuning["k_dco_hz_per_lsb"],
        "rail_hz_per_amp": tuning["rail_hz_per_amp"],
        "kick_charge_c": KICK_CHARGE,
        "isf_phase": sensitivity["phase"].tolist(),
        "isf_rad_per_coulomb": sensitivity["sensitivity"].tolist(),
        "isf_linearity_pct": sensitivity["linearity_pct"],
        "node_lags": sensitivity["lags"].tolist(),
        "states": STATES,
        "frequencies": frequencies.tolist(),
        "groups": {group: {key: np.asarray(value).tolist() for key, value in terms.items()}
                   for group, terms in groups.items()},
        "current_density": {group: value.tolist() for group, value in currents.items()},
        "note": ESTIMATE,
    }
    at = int(np.argmin(np.abs(np.log(frequencies / 1e6))))
    for group, terms in groups.items():
        report(f"noise_{group}_current_1mhz_pa", math.sqrt(currents[group][at]) * 1e12)
        noise = noise_budget.free_running(terms, frequencies, 1e6, rail_pole=None)
        report(f"noise_{group}_1mhz_dbc_estimate", 10 * math.log10(noise / 2))
    report("noise_rail_mhz_per_ua", tuning["rail_hz_per_amp"] * 1e-12)
    report("noise_kdco_mhz_per_lsb", tuning["k_dco_hz_per_lsb"] / 1e6)
    sources["cpu_minutes"] = (children_cpu() - started) / 60
    report("noise_sources_cpu_minutes", sources["cpu_minutes"])
    with open(Path(base) / "sources.json", "w") as handle:
        json.dump(sources, handle, indent=1)
    return sources


# ------------------------------------------------------------------------------
# command line: one corner, outside signoff
# ------------------------------------------------------------------------------
def main(argv):
    corner_name = argv[0] if argv else "tt"
    if corner_name not in spice.corners():
        print(f"usage: noise.py [{'|'.join(spice.corners())}]", file=sys.stderr)
        return 2
    corner = spice.corners()[corner_name]
    base = spice.ROOT / "build" / "work" / "noise" / corner_name

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    print(f"# {ESTIMATE}, corner {corner_name}")
    try:
        measure_sources(base, corner, report)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"noise sources failed: {error}", file=sys.stderr)
        return 1
    print(f"# sources written to {base / 'sources.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
