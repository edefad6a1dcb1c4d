# ------------------------------------------------------------------------------
# osc.py: oscillator bench, tuning, duty, quadrature and power
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

import decks
import measure
import spice

BANDS = range(16)
# The buffers' self-bias follows the ring's mean with a 5 ns time constant
# after the ring starts, so duty and spacing are taken later than frequency.
TUNE_NS = (3.0, 6.5)
DUTY_NS = (8.0, 12.0)
SEED_NS = (6.0, 9.0)
OUTPUTS = ("out0", "out90", "out180", "out270")
SEEDS = range(1, 21)


parallel = spice.parallel


class Oscillator:
    """Runs the oscillator at one corner, in folders under base."""

    def __init__(self, base, corner):
        self.base = Path(base)
        self.corner = corner
        self.vdd = corner["vdd"]

    def folder(self, name):
        return spice.prepare_folder(self.base / name, self.corner)

    # --------------------------------------------------------------------------
    # one run
    # --------------------------------------------------------------------------
    def run(self, name, band, fine, span, seed=None, mismatch=False):
        settle_ns, stop_ns = span
        folder = self.folder(name)
        if mismatch:
            cells = (folder / "cells.sp").read_text()
            (folder / "cells.sp").write_text(decks.with_mismatch(cells))
        if seed is not None:
            header = (folder / "header.sp").read_text()
            (folder / "header.sp").write_text(decks.without_seed(header))
        deck = decks.osc_deck(band, fine, stop_ns, step_ps=2.0, seed=seed)
        spice.run(folder, deck, name="osc", stop_ns=stop_ns, retry_step=("0 2.0p\n", "0 1.94p\n"))
        time, data = measure.read_wrdata(folder / "waves.txt", [f"v({name})" for name in OUTPUTS])
        keep = time >= settle_ns * 1e-9
        return time[keep], {key: value[keep] for key, value in data.items()}

    def edges(self, time, data, name, direction="rise"):
        return measure.crossings(time, data[f"v({name})"], self.vdd / 2, direction)

    def frequency(self, band, fine, swing=False):
        time, data = self.run(f"tune_b{band:02d}_f{fine:04d}", band, fine, TUNE_NS)
        value = measure.frequency(self.edges(time, data, "out0"))
        if swing:
            return value, float(np.max(data["v(c0)"]) - np.min(data["v(c0)"]))
        return value

    # --------------------------------------------------------------------------
    # figures
    # --------------------------------------------------------------------------
    def tuning(self):
        points = [(band, fine) for band in BANDS for fine in (0, decks.FINE_FULL_SCALE)]
        found = parallel(lambda point: self.frequency(*point, swing=point == (0, 0)), points)
        self.lowest_band_swing = found[0][1]
        found[0] = found[0][0]
        table = {}
        for (band, fine), value in zip(points, found):
            table.setdefault(band, {})[fine] = value
        return [(table[band][0], table[band][decks.FINE_FULL_SCALE]) for band in BANDS]

    def duty(self, band, fine, name):
        time, data = self.run(name, band, fine, DUTY_NS)
        figures = {}
        for output in OUTPUTS:
            rising = self.edges(time, data, output, "rise")
            falling = self.edges(time, data, output, "fall")
            figures[output] = measure.duty(rising, falling)
        supply = {key: measure.average_power(time, -data[f"i(vdd_{key})"], self.vdd)
                  for key in decks.SUPPLIES_OSC}
        return figures, measure.frequency(self.edges(time, data, "out0")), supply

    def quadrature(self, band, fine):
        def one(seed):
            time, data = self.run(f"seed{seed:02d}", band, fine, SEED_NS, seed=seed, mismatch=True)
            edges = [self.edges(time, data, output) for output in OUTPUTS]
            period = 1.0 / measure.frequency(edges[0])
            return measure.quadrature_error(edges, period)
        return parallel(one, SEEDS)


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


def bench(base, corner, report):
    """The osc bench: every figure it can measure, then failure if any could not be."""
    oscillator = Oscillator(base, corner)
    failures = []

    table = oscillator.tuning()
    with open(Path(base) / "tuning.csv", "w") as handle:
        handle.write("band,low_hz,high_hz\n")
        for band, (bottom, top) in enumerate(table):
            handle.write(f"{band},{bottom:.6e},{top:.6e}\n")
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

    duties = []
    codes = {}
    for target in (2.8e9, 4.8e9):
        try:
            codes[target] = code_for(table, target)
        except measure.MeasurementError as error:
            failures.append(str(error))
            continue
        band, fine = codes[target]
        figures, actual, supply = oscillator.duty(band, fine, f"duty_{target / 1e9:.1f}")
        label = f"{target / 1e9:.1f}".replace(".", "p")
        report(f"duty_at_{label}_ghz", actual / 1e9)
        for output, value in figures.items():
            report(f"duty_{output}_{label}_pct", value)
        duties.extend(figures.values())
        if target == 4.8e9:
            for key, value in supply.items():
                report(f"osc_power_{key}_mw", value * 1e3)
    if duties:
        report("duty_min_pct", min(duties))
        report("duty_max_pct", max(duties))

    if 4.8e9 in codes:
        errors = oscillator.quadrature(*codes[4.8e9])
        report("quad_error_median_deg", float(np.median(errors)))
        report("quad_error_deg", max(errors))

    return table, codes, failures
