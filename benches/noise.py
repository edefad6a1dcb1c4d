#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py: ring sensitivity and device noise on transistors
# ------------------------------------------------------------------------------
import json
import math
import re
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

# kicked run: eighteen plain kicks and two double ones, the twenty that the
# impulse sensitivity needs at the least
STEPS_PER_CYCLE = 200
SETTLE_NS = 2.0
KICKS = 18
REPEATS = 2
KICK_CHARGE = 1e-15
KICK_HALF_WIDTH = 1e-12
KICK_SPACING = 1.25
GUARD = 0.5
LEAD = 0.1
LEAD_IN = 2.5
TREND_ORDER = 3

STATES = 10
CYCLE_POINTS = 32
NOISE_SWEEP = "dec 3 1k 1g"
VECTORS_A_LINE = 24

RING_NODES = tuple(f"p{index}" for index in range(8))
GROUPS = ("ring", "bias", "legs", "dac")
ESTIMATE = ("estimate from simulated sensitivities (charge kicks) and device noise "
            "(.noise at held states of the cycle), transistors")
EDGE_ESTIMATE = ("edge path thermal jitter: estimate from device noise at the switching points "
                 "(.noise with every node held) and the edges' slew, transistors")
OUTPUT_ESTIMATE = ("output buffer jitter: estimate from device noise at its switching points and its "
                   "coupled input's noise spectrum (.noise with every node held) and the edges' slew, transistors")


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

    The plain kicks are spaced one period and at least a quarter, by a whole
    number of kicks' shares that has no factor in common with their number.
    With eighteen of them each lands 5/18 of a period further on in the cycle,
    so together they fall on every eighteenth of it once. Each double kick
    comes a whole number of periods (three) after one of the last plain
    kicks and so lands at its phase. Few periods keep it there when the run's
    frequency is a little off the one expected.
    """
    share = math.ceil((KICK_SPACING - 1.0) * kicks)
    while math.gcd(share, kicks) != 1:
        share += 1
    spacing = (1.0 + share / kicks) * period
    times = [settle + index * spacing for index in range(kicks)]
    charges = [charge] * kicks
    for repeat in range(repeats):
        partner = times[kicks - repeats + repeat]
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
        spice.run(folder, deck, name="osc", stop_ns=stop)
        time, data = measure.read_wrdata(folder / "waves.txt", ["v(c0)", "v(rail)"])
        keep = time >= start * 1e-9
        edges = measure.crossings(time[keep], data["v(c0)"][keep], self.vdd / 2)
        return measure.frequency(edges, skip=1), float(np.mean(data["v(rail)"][keep]))

    def with_guesses(self, folder, deck):
        """The deck with every node's voltage from one op of it as nodesets.

        From a cold start every op of the held decks needs gmin stepping,
        which took most of their time; the nodesets let later ones converge at once.
        """
        found = Path(folder) / "operating_point.txt"
        found.unlink(missing_ok=True)
        probe = set_block(deck, ".control", ".endc", ".control\nop\nprint all > operating_point.txt\n")
        spice.run(folder, probe, name="operating_point")
        guesses = nodesets(read_print(found))
        return deck.replace(".control", guesses + "\n.control", 1)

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
        text = spice.run(folder, self.with_guesses(folder, deck), name="currents")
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
    shares = np.linspace(0.0, 1.0, CYCLE_POINTS + 1)
    cycle = np.interp(clean[-1] - period + shares * period, time, data["v(p0)"])
    cycle[-1] = cycle[0]

    report("noise_isf_frequency_ghz", 1e-9 / period)
    report("noise_isf_kicks", int(times.size))
    report("noise_isf_fit_residual_fs", residual * 1e15)
    report("noise_isf_linearity_pct", linearity)
    report("noise_isf_rms_rad_per_fc", float(np.sqrt(np.mean(gain ** 2))) * 1e-15)
    report("noise_isf_dc_rad_per_fc", float(np.mean(gain)) * 1e-15)
    return {"period": period, "phase": phase, "sensitivity": gain, "lags": lags,
            "linearity_pct": linearity, "residual": residual, "states": states,
            "cycle": (shares * period, cycle)}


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


def read_print(path):
    """Node voltages from an ngspice 'print all' of an operating point."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"{path}: no operating point")
    voltages = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            voltages[match.group(1).lower()] = float(match.group(2))
    if not voltages:
        raise measure.MeasurementError(f"{path}: no node voltages")
    return voltages


def nodesets(voltages, per_line=8):
    items = [f"v({node})={value:.6g}" for node, value in sorted(voltages.items())]
    return "\n".join(".nodeset " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line))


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
    spice.run(folder, runs.with_guesses(folder, deck), name="hold")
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
# edge path: thermal jitter from device noise at the switching points
# ------------------------------------------------------------------------------
EDGE_STEP = 2e-12
EDGE_RISE = 15e-12
SUPPLY_RAMP = 20e-12
LAUNCH = 150e-12
DIVIDER_CYCLES = 1.8
REFERENCE_EDGE = 150e-12
DIVIDER_LEAD = 5e-12
RECEIVER_ALLOWANCE = 60e-12
SLEW_SPAN = 2e-12
HOP_LIMIT = 1.0
WHITE_POINT = "lin 1 1g 1g"
SLOW_POINT = "lin 1 1meg 1meg"
RELEASED = 1e12
SUPPLY_NODES = ("0", "vdd")
BOLTZMANN = 1.380649e-23
PHASE_SHARES = {"c0": 0.0, "c90": 0.25, "c180": 0.5, "c270": 0.75}

# Each chain is followed from its start, one hop after the other. The divider
# is left out: the retimer samples its edge on c180 and again on c0, so the
# divider's jitter never reaches the compared edge.
CLOCK_CHAIN = (("clock buffer", "xcb.restore", "fall"), ("clock buffer", "xcb.amplify", "rise"),
               ("clock buffer", "xcb.square", "fall"), ("clock buffer", "cko", "rise"))
DIVIDER_CHAIN = (("retimer", "xret.xx0.qb", "fall"), ("retimer", "x0", "rise"),
                 ("interpolator", "xint.an", "fall"), ("interpolator", "xint.a", "rise"),
                 ("interpolator", "xint.mix", "fall"), ("interpolator", "xint.r1", "rise"),
                 ("interpolator", "xint.r2", "fall"), ("interpolator", "div", "rise"),
                 ("quantizer", "xqa.diva", "fall"), ("quantizer", "xqa.divs", "rise"))
REFERENCE_CHAIN = (("receiver", "xrb.in0", "fall"), ("receiver", "xrb.r1", "rise"), ("receiver", "xrb.r2", "fall"),
                   ("receiver", "refq_b", "rise"), ("quantizer", "xqb.refa", "fall"), ("quantizer", "xqb.refs", "rise"))
# The sense amplifier's outputs race, so the noise of both is taken at the
# winner's switching point and counted at unit gain back to its inputs. That
# overstates it, since regeneration only adds gain.
SENSE_NODES = ("xqb.o1", "xqb.o2")
# The clock buffer's input node is AC-coupled and held only by its feedback
# resistor, so its noise is slow; it is taken at 1 MHz and counted at the
# density it has inside the loop bandwidth.
COUPLED_NODE = ("clock buffer", "xcb.bias")
EDGE_GROUPS = ("clock buffer", "retimer", "interpolator", "receiver", "quantizer")

EDGE_INSTANCES = {
    "clock": "Xcb  vdd 0 ring cko 0 clock_buffer",
    "divider": """Xret vdd 0 rst in c0 c90 c180 c270 x0 x1 x2 x3 x4 x5 retimer
Xint vdd 0 x0 x1 x2 x3 x4 x5 q0 q1 w0 w1 w2 w3 div interpolator
Xqa  vdd 0 ref_a div d_a clk_a quantizer""",
    "reference": """Xrb  vdd 0 ref_b refq_b receiver
Xqb  vdd 0 refq_b div_b d_b clk_b quantizer""",
}


# ------------------------------------------------------------------------------
# netlist below the edge path's instances
# ------------------------------------------------------------------------------
def subcircuits(text):
    """Ports and element lines of every subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    table, current = {}, None
    for line in lines:
        words = [word.lower() for word in line.split("$")[0].split()]
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            table[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and words[0][0] in "nrcx":
            table[current][1].append([word for word in words if "=" not in word])
    return table


def flatten(text, instances):
    """Transistors (name, drain, gate, source) and resistors and capacitors (name, a, b)
    below the given top-level instance lines, with the node names ngspice gives them."""
    table = subcircuits(text)
    devices = []

    def expand(words, path, mapping):
        def node(name):
            if name in mapping:
                return mapping[name]
            return name if name == "0" or not path else f"{path}.{name}"

        name = words[0]
        full = f"{path}.{name}" if path else name
        if name[0] == "n":
            if len(words) < 6:
                raise measure.MeasurementError(f"transistor line too short: {' '.join(words)}")
            devices.append((f"n.{full}", node(words[1]), node(words[2]), node(words[3])))
        elif name[0] in "rc":
            if len(words) < 4:
                raise measure.MeasurementError(f"element line too short: {' '.join(words)}")
            devices.append((f"{name[0]}.{full}", node(words[1]), node(words[2])))
        else:
            cell = words[-1]
            if cell not in table:
                raise measure.MeasurementError(f"no subcircuit {cell}")
            ports, body = table[cell]
            if len(words) - 2 != len(ports):
                raise measure.MeasurementError(f"{full}: {len(words) - 2} nodes for {len(ports)} ports")
            inner = {port: node(outer) for port, outer in zip(ports, words[1:-1])}
            for line in body:
                expand(line, full, inner)

    for line in instances.strip().splitlines():
        expand([word for word in line.lower().split() if "=" not in word], "", {})
    return devices


def circuit_nodes(devices):
    nodes = set()
    for device in devices:
        nodes.update(device[1:])
    return sorted(nodes - set(SUPPLY_NODES))


def released_nodes(devices, node):
    """The nodes below and above a node through channels and resistors that drive no gate.

    A held state pins every other node; these are left to the operating
    point, so the noise of a stacked device still reaches the node it feeds.
    """
    gates = {device[2] for device in devices if device[0].startswith("n.")}
    links = {}
    for device in devices:
        if device[0].startswith("c."):
            continue
        ends = (device[1], device[3]) if device[0].startswith("n.") else (device[1], device[2])
        links.setdefault(ends[0], set()).add(ends[1])
        links.setdefault(ends[1], set()).add(ends[0])
    found, pending = set(), [node]
    while pending:
        for neighbour in links.get(pending.pop(), ()):
            if neighbour in gates or neighbour in SUPPLY_NODES or neighbour == node or neighbour in found:
                continue
            found.add(neighbour)
            pending.append(neighbour)
    return sorted(found)


# ------------------------------------------------------------------------------
# edge path decks
# ------------------------------------------------------------------------------
def pwl(name, node, points, impedance, repeat=False):
    """A piecewise-linear source behind a resistor."""
    text = [f"{time:.6e} {value}" for time, value in points]
    lines = [f"V{name} {node}_src 0 pwl(" + " ".join(text[:4])]
    for start in range(4, len(text), 6):
        lines.append("+ " + " ".join(text[start:start + 6]))
    lines[-1] += ")" + (" r=0" if repeat else "")
    lines.append(f"R{name} {node}_src {node} {impedance}")
    return "\n".join(lines)


def step_points(moment, rise=EDGE_RISE):
    return [(0.0, "0"), (moment - rise / 2, "0"), (moment + rise / 2, "{vdd}")]


def clock_points(first, period, stop, rise=EDGE_RISE):
    """A square clock with rising edges at first + n periods, from its level at zero."""
    edges = []
    for cycle in range(-1, int(stop / period) + 2):
        rising = first + cycle * period
        edges += [(rising - period / 2, "0"), (rising, "{vdd}")]
    edges = [(moment, level) for moment, level in edges if moment - rise / 2 > 0 and moment < stop]
    initial = "0" if edges[0][1] == "{vdd}" else "{vdd}"
    points = [(0.0, initial)]
    level = initial
    for moment, new in edges:
        points += [(moment - rise / 2, level), (moment + rise / 2, new)]
        level = new
    return points


def edge_timing(period):
    """Stop of the clock buffer, divider and reference runs."""
    return {"clock": 1.4 * period, "divider": LAUNCH + DIVIDER_CYCLES * period,
            "reference": REFERENCE_EDGE + RECEIVER_ALLOWANCE + 0.3 * period}


def initial_lines(states):
    items = [f"v({node})={value}" for node, value in states]
    return "\n".join(".ic " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8))


def quantizer_states(instance):
    """A quantizer at rest with both inputs low: buffers settled, amplifier precharged, latch reset."""
    return [(f"{instance}.{node}", level) for node, level in
            (("refa", "{vdd}"), ("refs", "0"), ("diva", "{vdd}"), ("divs", "0"), ("o1", "{vdd}"),
             ("o2", "{vdd}"), ("sq", "0"), ("sqb", "{vdd}"))]


def receiver_states(instance, output):
    """A receiver at rest with its input low."""
    return [(f"{instance}.in0", "{vdd}"), (f"{instance}.r1", "0"), (f"{instance}.r2", "{vdd}"), (output, "0")]


def clock_body(period, cycle):
    """One ring node's own waveform, cycle from a rising edge, into a clock buffer loaded like c0."""
    times, values = cycle
    ring = pwl("ring", "ring", [(time, f"{value:.5f}") for time, value in zip(times, values)], 200, repeat=True)
    return f"""* clock buffer on a ring node
{ring}
{EDGE_INSTANCES["clock"]}
Ccko cko 0 {{2f + 4f*wscale}}
"""


def divider_body(period, devices):
    """Retimer, interpolator at code 0 and the quantizer's div input, started just before x0.

    The run starts from zero with the supply ramping up; the divider's output
    and the retimer's first flop are already high, so x0 rises on the first c0 edge.
    """
    stop = edge_timing(period)["divider"]
    clocks = "\n".join(pwl(name, name, clock_points(LAUNCH + share * period, period, stop), 100)
                       + f"\nCw_{name} {name} 0 {{2f*wscale}}" for name, share in PHASE_SHARES.items())
    levels = "\n".join(f"V{name} {name}_src 0 {level}\nR{name} {name}_src {name} 200"
                       for name, level in (("in", "{vdd}"), ("rst", "0"), ("ref_a", "0"), ("q0", "0"),
                                           ("q1", "0"), ("w0", "0"), ("w1", "0"), ("w2", "0"), ("w3", "0")))
    wires = "\n".join(f"Cw_x{index} x{index} 0 {{1f*wscale}}" for index in range(6))
    nodes = circuit_nodes(devices)
    states = [(node, "{vdd}") for node in nodes if node.startswith("xret.x") and node.endswith(".qb")]
    states += [("xret.a", "{vdd}"), ("xret.xa.qb", "0"), ("xret.xa.y", "{vdd}"), ("in", "{vdd}")]
    states += [(node, "0") for node in nodes if node.startswith("xint.xf") and node.endswith(".slave")]
    states += [(node, "{vdd}") for node in nodes if node.startswith("xint.xf") and node.endswith(".slaveb")]
    states += [(f"x{index}", "0") for index in range(6)] + [("xret.rstb", "{vdd}")]
    states += [("xint.an", "{vdd}"), ("xint.bn", "{vdd}"), ("xint.a", "0"), ("xint.b", "0"), ("xint.mix", "{vdd}"),
               ("xint.r1", "0"), ("xint.r2", "{vdd}"), ("div", "0")]
    states += quantizer_states("xqa")
    return f"""* retimer, interpolator and the quantizer's div side
{clocks}
{levels}
Cw_in in 0 {{2f*wscale}}
{wires}
{EDGE_INSTANCES["divider"]}
Cw_div div 0 {{1f*wscale}}
Cd_a d_a 0 5f
Cclk_a clk_a 0 20f
{initial_lines(states)}
"""


def reference_body():
    """The receiver and a quantizer deciding on its edge, with the divider edge just ahead.

    div_b comes through a copy of the receiver, so that it leads the
    received edge as it leads the reference at the sources.
    """
    return f"""* quantizer decision
{pwl("ref_b", "ref_b", step_points(REFERENCE_EDGE), 200)}
{pwl("div_src_b", "div_src_b", step_points(REFERENCE_EDGE - DIVIDER_LEAD), 200)}
Xdb  vdd 0 div_src_b div_b receiver
{EDGE_INSTANCES["reference"]}
Cw_refq_b refq_b 0 {{1f*wscale}}
Cw_div_b div_b 0 {{1f*wscale}}
Cd_b d_b 0 5f
Cclk_b clk_b 0 20f
{initial_lines(quantizer_states("xqb") + receiver_states("xrb", "refq_b") + receiver_states("xdb", "div_b"))}
"""


def edge_transient(body, nodes, stop, ramp):
    """A transient of one edge deck; a ramped deck starts from zero with its supply rising."""
    vectors = [f"v({node})" for node in nodes]
    chunks = [vectors[start:start + VECTORS_A_LINE] for start in range(0, len(vectors), VECTORS_A_LINE)]
    saves = "\n".join(".save " + " ".join(chunk) for chunk in chunks)
    writes = "\n".join(f"wrdata edge_{number:02d}.txt " + " ".join(chunk) for number, chunk in enumerate(chunks))
    supply = f"pwl(0 0 {SUPPLY_RAMP:.4g} {{vdd}})" if ramp else "{vdd}"
    return f"""* edge path
.include header.sp
.include cells.sp
.options method=trap rshunt=1e9
Vdd vdd 0 {supply}
{body}
{saves}
.tran {EDGE_STEP:.4g} {stop:.6e} 0 {EDGE_STEP:.4g}{' uic' if ramp else ''}
{spice.control(writes)}
.end
"""


def read_edge_waves(folder):
    time, data = None, {}
    paths = sorted(Path(folder).glob("edge_*.txt"))
    if not paths:
        raise measure.MeasurementError(f"{folder}: no edge waveforms")
    for path in paths:
        found, table = measure.read_wrdata(path)
        if time is None:
            time = found
        elif found.shape != time.shape or not np.allclose(found, time, rtol=1e-9, atol=1e-18):
            raise measure.MeasurementError(f"{path}: time points differ between files")
        data.update({name[2:-1]: value for name, value in table.items() if name.startswith("v(")})
    return time, data


# ------------------------------------------------------------------------------
# switching points
# ------------------------------------------------------------------------------
def switching_point(time, value, direction, after, supply, span=SLEW_SPAN):
    """First crossing of half the supply after a moment, and the slew there."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= after
    if np.count_nonzero(keep) < 3:
        raise measure.MeasurementError("no record after the chain's start")
    found = measure.crossings(time[keep], value[keep], supply / 2, direction)
    if found.size == 0:
        raise measure.MeasurementError(f"no {direction} crossing of half the supply")
    moment = float(found[0])
    slew = (np.interp(moment + span, time, value) - np.interp(moment - span, time, value)) / (2 * span)
    if slew == 0 or (slew > 0) != (direction == "rise"):
        raise measure.MeasurementError(f"slew of a {direction} edge has the wrong sign")
    return moment, float(slew)


def follow_chain(time, data, chain, start, period, supply, limit=HOP_LIMIT):
    """Switching point of each stage in turn, each within a hop limit of the one before."""
    points = []
    previous = start
    for group, node, direction in chain:
        if node not in data:
            raise measure.MeasurementError(f"no waveform of {node}")
        moment, slew = switching_point(time, data[node], direction, previous, supply)
        if moment - previous > limit * period:
            raise measure.MeasurementError(f"{node} switches {(moment - previous) * 1e12:.0f} ps after the stage before")
        points.append({"group": group, "node": node, "direction": direction, "time": moment, "slew": slew})
        previous = moment
    return points


def decision_node(time, data, start, nodes=SENSE_NODES):
    """The sense amplifier output that falls through to ground after start, and the other one.

    Both outputs dip together before the latch takes over, so the decision
    is read from where they end, not from which dips first.
    """
    time = np.asarray(time, dtype=float)
    if np.count_nonzero(time >= start) < 3:
        raise measure.MeasurementError("no record after the reference edge")
    finals, swing = [], 0.0
    for node in nodes:
        if node not in data:
            raise measure.MeasurementError(f"no waveform of {node}")
        value = np.asarray(data[node], dtype=float)[time >= start]
        finals.append(float(value[-1]))
        swing = max(swing, float(np.max(value) - np.min(value)))
    if max(finals) - min(finals) < swing / 2:
        raise measure.MeasurementError("the sense amplifier outputs end too close to decide")
    winner = int(np.argmin(finals))
    return nodes[winner], nodes[1 - winner]


# ------------------------------------------------------------------------------
# jitter of one stage
# ------------------------------------------------------------------------------
def stage_jitter(noise, current, slew, swing, temperature):
    """Rms time error (s) that one switching stage adds to its edge.

    The node is taken as a capacitance C = I/slew charged by the current I
    it carries at its switching point. Its white noise current (S, A^2/Hz,
    one-sided) is integrated over the time the edge takes to reach
    mid-swing (half the swing over the slew), the kT/C noise it held before
    the edge is added, and the voltage error over the slew is the time error.
    Every node of the path swings rail to rail, so swing is the supply.
    """
    for name, value in (("noise", noise), ("current", current), ("slew", slew), ("swing", swing)):
        if not math.isfinite(value):
            raise measure.MeasurementError(f"stage {name} is not a number")
    if noise < 0 or swing <= 0 or slew == 0 or temperature <= -273.15:
        raise measure.MeasurementError("stage noise, swing, slew or temperature out of range")
    if current == 0 or (current > 0) != (slew > 0):
        raise measure.MeasurementError("the held current does not drive the node the way it moves")
    capacitance = current / slew
    window = swing / 2 / abs(slew)
    charge = noise * window / 2 + BOLTZMANN * (temperature + 273.15) * capacitance
    return math.sqrt(charge) / abs(current)


def coupled_jitter(density, slew, reference=noise_budget.loop_equations.FREF):
    """Rms time error a reference cycle, white, with the low-frequency density of a slow node.

    density: its voltage noise (V^2/Hz, one-sided) well below its corner;
    a white error of rms sigma a reference cycle has the density 2 sigma^2 / fref.
    """
    if not math.isfinite(density) or density < 0 or not math.isfinite(slew) or slew == 0:
        raise measure.MeasurementError("coupled node density or slew out of range")
    return math.sqrt(density * reference / 2) / abs(slew)


# ------------------------------------------------------------------------------
# held states
# ------------------------------------------------------------------------------
def hold_control(states, nodes, outputs, released, slow=(), spectra=()):
    """An op and the noise of each state's output nodes, with its released nodes let go.

    states: {node: voltage} for each state; outputs and released: node lists
    for each state. A node in slow is itself released and its noise voltage
    taken at SLOW_POINT; the others give their held current and white noise.
    A node in spectra is a slow node whose noise voltage is swept over
    SPECTRUM_SWEEP and written to edge_spectrum_STATE_NODE.txt.
    """
    index = {node: number for number, node in enumerate(nodes)}
    lines = ["set wr_singlescale", "set wr_vecnames"] if spectra else []
    for number, state in enumerate(states):
        lines += [f"alter vh{index[node]} = {state[node]:.6f}" for node in nodes]
        lines += [f"alter rh{index[node]} = {RELEASED:g}" for node in released[number]]
        lines.append("op")
        for output in outputs[number]:
            if output not in slow and output not in spectra:
                lines += [f"let held = i(vh{index[output]})",
                          f'echo "edge_current_{number}_{index[output]} = $&held"']
        for output in outputs[number]:
            key = f"{number}_{index[output]}"
            if output in spectra:
                lines += [f"noise v({output}) vnoise_in {SPECTRUM_SWEEP} 1", "setplot noise1",
                          f"wrdata edge_spectrum_{key}.txt onoise_spectrum"]
            elif output in slow:
                lines += [f"noise v({output}) vnoise_in {SLOW_POINT} 1", "setplot noise1",
                          "let density = onoise_spectrum^2", f'echo "edge_density_{key} = $&density"']
            else:
                lines += [f"noise v(hs{index[output]}) vnoise_in {WHITE_POINT} 1", "setplot noise1",
                          "let white = onoise_spectrum^2", f'echo "edge_noise_{key} = $&white"']
        lines.append("destroy all")
        lines += [f"alter rh{index[node]} = 1" for node in released[number]]
    return "\n".join(lines)


def edge_hold_deck(bodies, nodes, outputs, control):
    """Every edge deck together, each node held through 1 ohm, a current sensor on each output."""
    bodies = ["\n".join(line for line in body.splitlines() if not line.startswith(".ic")) for body in bodies]
    index = {node: number for number, node in enumerate(nodes)}
    holds = "\n".join(f"Rh{number} {node} h{number} 1\nVh{number} h{number} 0 0" for number, node in enumerate(nodes))
    sensors = "\n".join(f"Hs{index[node]} hs{index[node]} 0 Vh{index[node]} 1" for node in sorted(set(outputs)))
    return f"""* edge path held at its switching points
.include header.sp
.include cells.sp
.options method=trap rshunt=1e9
Vdd vdd 0 {{vdd}}
{chr(10).join(bodies)}
* every node held through 1 ohm; sensors turn the held currents into voltages
{holds}
{sensors}
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

* KLU breaks .noise, so this deck uses the sparse solver.
.options sparse
.control
{control}
.endc
.end
"""


def edge_path(runs, period, cycle, report):
    """Thermal jitter of the compared edge: clock buffer, retimer, interpolator, quantizer."""
    cells = spice.prepare_folder(runs.base / "edge_hold", runs.corner) / "cells.sp"
    devices = {deck: flatten(cells.read_text(), text) for deck, text in EDGE_INSTANCES.items()}
    bodies = {"clock": clock_body(period, cycle), "divider": divider_body(period, devices["divider"]),
              "reference": reference_body()}
    stops = edge_timing(period)
    waves = {}
    for deck in EDGE_INSTANCES:
        folder = runs.folder(f"edge_{deck}")
        for stale in folder.glob("edge_*.txt"):
            stale.unlink()
        nodes = circuit_nodes(devices[deck])
        spice.run(folder, edge_transient(bodies[deck], nodes, stops[deck], ramp=deck != "clock"),
                  name="edge", stop_ns=stops[deck] * 1e9)
        waves[deck] = read_edge_waves(folder)

    # switching points along each chain
    supply = runs.vdd
    points = [("clock", point) for point in follow_chain(*waves["clock"], CLOCK_CHAIN, period / 2, period, supply)]
    points += [("divider", point) for point in follow_chain(*waves["divider"], DIVIDER_CHAIN,
                                                            LAUNCH - period / 4, period, supply)]
    points += [("reference", point) for point in follow_chain(*waves["reference"], REFERENCE_CHAIN,
                                                              REFERENCE_EDGE - period / 4, period, supply)]
    winner, other = decision_node(*waves["reference"], points[-1][1]["time"])
    points += [("reference", point) for point in follow_chain(*waves["reference"], (("quantizer", winner, "fall"),),
                                                              points[-1][1]["time"], period, supply)]

    # the coupled input crosses the restorer's own threshold, not half the supply
    time, data = waves["clock"]
    level = float(np.interp(points[0][1]["time"], time, data[COUPLED_NODE[1]]))
    buffer_input = switching_point(time, data[COUPLED_NODE[1]], "rise", period / 2, 2 * level)

    # every node of every deck at each switching point, the other decks at their first one
    nodes = sorted(set(sum((circuit_nodes(found) for found in devices.values()), [])))
    first = {}
    for deck, point in points:
        first.setdefault(deck, point["time"])
    states, outputs, released = [], [], []
    for deck, point in points + [("clock", {"time": buffer_input[0], "node": COUPLED_NODE[1]})]:
        state = {}
        for other_deck, (time, data) in waves.items():
            moment = point["time"] if other_deck == deck else first[other_deck]
            state.update({node: float(np.interp(moment, time, data[node]))
                          for node in circuit_nodes(devices[other_deck])})
        states.append(state)
        wanted = [point["node"]] + ([other] if point["node"] == winner else [])
        outputs.append(wanted)
        if point["node"] == COUPLED_NODE[1]:
            released.append([COUPLED_NODE[1]])
        else:
            released.append(sorted(set(sum((released_nodes(devices[deck], node) for node in wanted), []))))

    # held operating points and noise
    control = hold_control(states, nodes, outputs, released, slow=(COUPLED_NODE[1],))
    sensed = [node for wanted in outputs[:-1] for node in wanted]
    text = spice.run(runs.folder("edge_hold"), edge_hold_deck(list(bodies.values()), nodes, sensed, control),
                     name="edge_hold")
    found = spice.values(text)
    index = {node: number for number, node in enumerate(nodes)}
    shares = {group: 0.0 for group in EDGE_GROUPS}
    stages = []
    for number, ((_, point), wanted) in enumerate(zip(points, outputs)):
        keys = [f"edge_noise_{number}_{index[node]}" for node in wanted]
        current_key = f"edge_current_{number}_{index[point['node']]}"
        if current_key not in found or any(key not in found for key in keys):
            raise measure.MeasurementError(f"held run printed no figures for {point['node']}")
        noise = sum(found[key] for key in keys)
        sigma = stage_jitter(noise, found[current_key], point["slew"], supply, runs.corner["temp"])
        shares[point["group"]] += sigma ** 2
        stages.append({**point, "current": found[current_key], "noise": noise, "jitter": sigma})
    key = f"edge_density_{len(points)}_{index[COUPLED_NODE[1]]}"
    if key not in found:
        raise measure.MeasurementError("held run printed no noise of the clock buffer's input")
    sigma = coupled_jitter(found[key], buffer_input[1])
    shares[COUPLED_NODE[0]] += sigma ** 2
    stages.append({"group": COUPLED_NODE[0], "node": COUPLED_NODE[1], "direction": "rise",
                   "time": buffer_input[0], "slew": buffer_input[1], "density": found[key], "jitter": sigma})

    total = math.sqrt(sum(shares.values()))
    for group, share in shares.items():
        report(f"noise_edge_{group.replace(' ', '_')}_fs", math.sqrt(share) * 1e15)
    report("noise_edge_jitter_fs", total * 1e15)
    return total, stages


# ------------------------------------------------------------------------------
# output buffer
# ------------------------------------------------------------------------------
# The output buffer follows the ring, and its jitter reaches the pin without
# passing the loop. Its stages are taken as the edge path's are. Its coupled
# input moves every output edge, not one a reference cycle, and is taken by its
# noise spectrum. With restore held, the duty's feedback through Rb is left
# out, which would lower that noise, so the figure errs high.
OUTPUT_INSTANCE = "Xob  vdd 0 ring out 0 vdd output_buffer"
OUTPUT_CHAIN = (("output buffer", "xob.restore", "fall"), ("output buffer", "xob.drive1", "rise"),
                ("output buffer", "xob.drive2", "fall"), ("output buffer", "out", "rise"))
OUTPUT_COUPLED = "xob.bias"
OUTPUT_PERIODS = 1.5
SPECTRUM_SWEEP = "dec 10 1k 1g"


def output_states():
    """The output gate open: the latch holds a one, so g is high, with early and lp as the decks hold them."""
    return [("xob.latch", "{vdd}"), ("xob.latchb", "0"), ("xob.g", "{vdd}"), ("xob.early", "0"), ("xob.lp", "{vdd}")]


def output_body(cycle):
    """One ring node's own waveform, cycle from a rising edge, into an output buffer with its pin load."""
    times, values = cycle
    ring = pwl("ring", "ring", [(time, f"{value:.5f}") for time, value in zip(times, values)], 200, repeat=True)
    return f"""* output buffer on a ring node, running with its gate open
{ring}
{OUTPUT_INSTANCE}
Cpin out 0 20f
{initial_lines(output_states())}
"""


def coupled_density(path, slew):
    """Time error density (s^2/Hz, one-sided) of a coupled node from its swept noise voltage."""
    frequencies, table = read_noise(path)
    if "onoise_spectrum" not in table:
        raise measure.MeasurementError(f"{path}: no onoise_spectrum")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise measure.MeasurementError(f"{path}: frequencies do not rise")
    if not math.isfinite(slew) or slew == 0:
        raise measure.MeasurementError("coupled node slew out of range")
    return frequencies, table["onoise_spectrum"] ** 2 / slew ** 2


def output_buffer(runs, period, cycle, report):
    """White jitter of each rising output edge and the coupled input's time error density."""
    started = spice.thread_cpu()
    folder = runs.folder("output_edge")
    for stale in folder.glob("edge_*.txt"):
        stale.unlink()
    devices = flatten((folder / "cells.sp").read_text(), OUTPUT_INSTANCE)
    nodes = circuit_nodes(devices)
    body = output_body(cycle)
    stop = OUTPUT_PERIODS * period
    spice.run(folder, edge_transient(body, nodes, stop, ramp=False), name="edge", stop_ns=stop * 1e9)
    time, data = read_edge_waves(folder)

    # switching points, the coupled input at the restorer's own threshold
    supply = runs.vdd
    points = follow_chain(time, data, OUTPUT_CHAIN, period / 2, period, supply)
    level = float(np.interp(points[0]["time"], time, data[OUTPUT_COUPLED]))
    coupled_time, coupled_slew = switching_point(time, data[OUTPUT_COUPLED], "rise", period / 2, 2 * level)

    # held operating points and noise
    moments = [point["time"] for point in points] + [coupled_time]
    states = [{node: float(np.interp(moment, time, data[node])) for node in nodes} for moment in moments]
    outputs = [[point["node"]] for point in points] + [[OUTPUT_COUPLED]]
    released = [released_nodes(devices, point["node"]) for point in points] + [[OUTPUT_COUPLED]]
    control = hold_control(states, nodes, outputs, released, spectra=(OUTPUT_COUPLED,))
    hold = runs.folder("output_hold")
    for stale in hold.glob("edge_spectrum_*.txt"):
        stale.unlink()
    text = spice.run(hold, edge_hold_deck([body], nodes, [point["node"] for point in points], control),
                     name="output_hold")
    found = spice.values(text)
    index = {node: number for number, node in enumerate(nodes)}
    stages, white = [], 0.0
    for number, point in enumerate(points):
        noise_key = f"edge_noise_{number}_{index[point['node']]}"
        current_key = f"edge_current_{number}_{index[point['node']]}"
        if noise_key not in found or current_key not in found:
            raise measure.MeasurementError(f"held run printed no figures for {point['node']}")
        sigma = stage_jitter(found[noise_key], found[current_key], point["slew"], supply, runs.corner["temp"])
        white += sigma ** 2
        stages.append({**point, "current": found[current_key], "noise": found[noise_key], "jitter": sigma})
        report(f"noise_output_{point['node'].split('.')[-1]}_fs", sigma * 1e15)
    frequencies, density = coupled_density(hold / f"edge_spectrum_{len(points)}_{index[OUTPUT_COUPLED]}.txt",
                                           coupled_slew)
    stages.append({"group": "output buffer", "node": OUTPUT_COUPLED, "direction": "rise", "time": coupled_time,
                   "slew": coupled_slew})
    figures = {"edge_jitter_s": math.sqrt(white), "frequencies": frequencies.tolist(),
               "coupled_s2_per_hz": density.tolist(), "stages": stages}

    # in the jitter row's band at the target frequency
    band = np.geomspace(noise_budget.LOW, noise_budget.HIGH, noise_budget.POINTS)
    coupled = noise_budget.output_density({**figures, "edge_jitter_s": 0.0}, band, TARGET)
    total = noise_budget.output_density(figures, band, TARGET)
    report("noise_output_edge_fs", figures["edge_jitter_s"] * 1e15)
    report("noise_output_coupled_band_fs", math.sqrt(noise_budget.integrate(coupled, band)) * 1e15)
    report("noise_output_band_fs", math.sqrt(noise_budget.integrate(total, band)) * 1e15)
    report("noise_output_cpu_minutes", (spice.thread_cpu() - started) / 60)
    return figures


# ------------------------------------------------------------------------------
# bench entry
# ------------------------------------------------------------------------------
def measure_sources(base, corner, report):
    """ISF of the ring nodes, device noise of ring, bias, band legs and DAC, the edge
    path's thermal jitter (edge_jitter_s) and the output buffer's (output_buffer), all
    on transistors."""
    started = spice.thread_cpu()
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

    rail_phase_gain = 2 * math.pi * tuning["rail_hz_per_amp"]
    groups = {group: noise_budget.empty_terms(frequencies) for group in GROUPS}
    currents = {group: np.zeros(frequencies.size) for group in GROUPS}
    for name, group, node, carried in devices:
        currents[group] += np.mean(flicker[name] + white[name], axis=0)
        if node is None:
            noise_budget.add_rail_source(groups[group], rail_phase_gain, flicker[name] + white[name])
            continue
        lag = sensitivity["lags"][RING_NODES.index(node)]
        node_gain = np.interp((shares - lag) % 1.0, sensitivity["phase"], sensitivity["sensitivity"],
                              period=1.0)
        noise_budget.add_node_source(groups[group], node_gain, rail_phase_gain if carried == "rail" else 0.0,
                                     flicker[name], white[name])

    # edge path and output buffer
    edge_jitter, edge_stages = edge_path(runs, sensitivity["period"], sensitivity["cycle"], report)
    output = output_buffer(runs, sensitivity["period"], sensitivity["cycle"], report)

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
        "edge_jitter_s": edge_jitter,
        "edge_stages": [{key: value for key, value in stage.items()} for stage in edge_stages],
        "output_buffer": output,
        "note": ESTIMATE,
        "edge_note": EDGE_ESTIMATE,
        "output_note": OUTPUT_ESTIMATE,
    }
    at = int(np.argmin(np.abs(np.log(frequencies / 1e6))))
    for group, terms in groups.items():
        report(f"noise_{group}_current_1mhz_pa", math.sqrt(currents[group][at]) * 1e12)
        noise = noise_budget.free_running(terms, frequencies, 1e6, rail_pole=None)
        report(f"noise_{group}_1mhz_dbc_estimate", 10 * math.log10(noise / 2))
    report("noise_rail_mhz_per_ua", tuning["rail_hz_per_amp"] * 1e-12)
    report("noise_kdco_mhz_per_lsb", tuning["k_dco_hz_per_lsb"] / 1e6)
    sources["cpu_minutes"] = (spice.thread_cpu() - started) / 60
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
    print(f"# {EDGE_ESTIMATE}")
    print(f"# {OUTPUT_ESTIMATE}")
    try:
        measure_sources(base, corner, report)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"noise sources failed: {error}", file=sys.stderr)
        report("step_retries", spice.step_retries())
        return 1
    report("step_retries", spice.step_retries())
    print(f"# sources written to {base / 'sources.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
