# ------------------------------------------------------------------------------
# measure.py: edge, frequency, duty and loop measurements
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------
def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file, by name.

    The file is written with wr_singlescale and wr_vecnames: one header line of
    names, one time column, then one column for each vector.
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no header line of vector names")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable waveform ({error})") from error
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path}: {table.shape} does not fit {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not numbers")
    data = {name.lower(): table[:, index] for index, name in enumerate(header)}
    for name in names or ():
        if name.lower() not in data:
            raise MeasurementError(f"{path}: no vector {name}")
    return data["time"], data


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value differ in length or are too short")
    before, after = value[:-1], value[1:]
    if direction == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise MeasurementError(f"unknown direction {direction}")
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# oscillator figures
# ------------------------------------------------------------------------------
def frequency(rising, skip=2):
    """Mean frequency over the rising edges after the first few."""
    edges = np.asarray(rising, dtype=float)[skip:]
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} edges to measure a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(rising, falling):
    """Mean share of each period that the signal is high, in percent."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    shares = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if fall.size != 1:
            raise MeasurementError("a period without exactly one falling edge")
        shares.append((fall[0] - start) / (stop - start))
    if len(shares) < 2:
        raise MeasurementError("fewer than two whole periods")
    return 100.0 * float(np.mean(shares))


def quadrature_error(edges, period):
    """Worst spacing error in degrees of phases meant to lie 90 degrees apart.

    edges: rising-edge times of phases 0, 90, 180 and 270, one list each, from
    the same stretch of time. The spacing from each phase to the next is
    averaged over the periods present.
    """
    if len(edges) != 4:
        raise MeasurementError("four phases are needed")
    if period <= 0:
        raise MeasurementError("period must be positive")
    worst = 0.0
    for index in range(4):
        here = np.asarray(edges[index], dtype=float)
        there = np.asarray(edges[(index + 1) % 4], dtype=float)
        if here.size < 2 or there.size < 2:
            raise MeasurementError("a phase with fewer than two edges")
        spacing = []
        for start in here[:-1]:
            later = there[there > start]
            if later.size == 0:
                continue
            spacing.append(later[0] - start)
        if not spacing:
            raise MeasurementError("no following edge of the next phase")
        degrees = 360.0 * float(np.mean(spacing)) / period
        worst = max(worst, abs(degrees - 90.0))
    return worst


def band_overlap(table, low=2.8e9, high=4.8e9):
    """Least overlap of adjacent bands that matter over low..high, in percent.

    table: one (frequency at the lowest fine code, at the highest) pair per band,
    in band order. The overlap of bands k and k+1 is the part of band k's fine
    span that band k+1 also reaches, as a share of band k's span. Pairs wholly
    outside low..high are left out.
    """
    if len(table) < 2:
        raise MeasurementError("fewer than two bands")
    worst = None
    for (bottom, top), (next_bottom, next_top) in zip(table[:-1], table[1:]):
        if top <= bottom or next_top <= next_bottom:
            raise MeasurementError("a band whose top is not above its bottom")
        if top < low or next_bottom > high:
            continue
        share = 100.0 * (top - next_bottom) / (top - bottom)
        worst = share if worst is None else min(worst, share)
    if worst is None:
        raise MeasurementError("no adjacent bands inside the range")
    return worst


# ------------------------------------------------------------------------------
# loop figures
# ------------------------------------------------------------------------------
def pair_edges(reference, divider):
    """Divider-minus-reference time for each reference edge, nearest divider edge."""
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if reference.size == 0 or divider.size == 0:
        raise MeasurementError("no reference or no divider edges")
    differences = []
    for edge in reference:
        nearest = divider[np.argmin(np.abs(divider - edge))]
        differences.append(nearest - edge)
    return np.array(differences)


def lock_time(reference, divider, window, start=0.0, hold_cycles=50):
    """Time from start until every later difference stays within window.

    Returns the reference-edge time (less start) after which |difference| never
    leaves the window again, or raises when the last hold_cycles are not inside.
    """
    reference = np.asarray(reference, dtype=float)
    differences = pair_edges(reference, divider)
    if differences.size < hold_cycles:
        raise MeasurementError(f"only {differences.size} reference edges, {hold_cycles} needed")
    outside = np.nonzero(np.abs(differences) > window)[0]
    if outside.size == 0:
        return max(reference[0] - start, 0.0)
    last = outside[-1]
    if last >= differences.size - hold_cycles:
        raise MeasurementError("not settled within the run")
    return reference[last + 1] - start


def hold(reference, divider, cycles=50):
    """Largest |divider - reference| over the last cycles reference edges."""
    differences = pair_edges(reference, divider)
    if differences.size < cycles:
        raise MeasurementError(f"only {differences.size} reference edges, {cycles} needed")
    return float(np.max(np.abs(differences[-cycles:])))


def count_errors(clock, divider, moduli):
    """Division cycles whose counted clock periods differ from the modulus.

    clock: rising edges of the divider's clock; divider: rising edges of its
    output; moduli: the modulus commanded for each cycle between successive
    divider edges (one fewer than the edges, or more, extra ones unused).
    """
    clock = np.asarray(clock, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if divider.size < 2:
        raise MeasurementError("fewer than two divider edges")
    if len(moduli) < divider.size - 1:
        raise MeasurementError("fewer moduli than division cycles")
    errors = 0
    for index, (start, stop) in enumerate(zip(divider[:-1], divider[1:])):
        counted = int(np.count_nonzero((clock > start) & (clock <= stop)))
        if counted != int(moduli[index]):
            errors += 1
    return errors


def sign_errors(differences, decisions, threshold):
    """Decisions against the sign of a time difference beyond threshold.

    A difference below zero (divider edge first) must give 1, above zero 0.
    """
    if len(differences) != len(decisions):
        raise MeasurementError("differences and decisions differ in number")
    if len(differences) == 0:
        raise MeasurementError("no decisions")
    errors = 0
    for difference, decision in zip(differences, decisions):
        if decision not in (0, 1):
            raise MeasurementError(f"decision {decision} is not 0 or 1")
        if difference < -threshold and decision != 1:
            errors += 1
        elif difference > threshold and decision != 0:
            errors += 1
    return errors


def pulse_widths(time, value, level):
    """Width of every whole pulse, high and low alike, between crossings of level."""
    edges = np.sort(np.concatenate([crossings(time, value, level, "rise"),
                                    crossings(time, value, level, "fall")]))
    return np.diff(edges)


def average_current(time, current):
    """Mean of a supply current over the record, by trapezoid."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time[-1] <= time[0] or current.shape != time.shape:
        raise MeasurementError("no span of time")
    charge = np.trapezoid(current, time) if hasattr(np, "trapezoid") else np.trapz(current, time)
    return float(charge / (time[-1] - time[0]))


def average_power(time, current, vdd):
    """Mean supply power from the supply current, by trapezoid over the record."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasurementError("no span of time")
    charge = np.trapezoid(current, time) if hasattr(np, "trapezoid") else np.trapz(current, time)
    return abs(vdd * charge / (time[-1] - time[0]))


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a number")
    return value
