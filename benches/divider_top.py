# ------------------------------------------------------------------------------
# divider_top.py: divider counting above the ring's top frequency
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

import block_fits
import decks
import measure
import spice

from measure import MeasurementError

CLOCK_MARGIN     = 1.05
CLOCK_START      = block_fits.CLOCK_START
CLOCK_IMPEDANCE  = block_fits.CLOCK_IMPEDANCE
PHASES           = ("c0", "c180")
STEP             = 2e-12

# Every modulus from 8 to 31 once, in four runs side by side, each from its
# own reset. The words of the first two alternate between the short and long
# ranges.
RUNS             = ((17, 15, 18, 10, 21, 8, 31),
                    (13, 20, 11, 19, 9, 30),
                    (12, 29, 14, 28, 16, 22),
                    (27, 23, 26, 24, 25))
RESET_MODULUS    = 16
RELEASE_PERIODS  = 8
RELEASE_AFTER    = 20e-12
FIRST_EDGE       = 7

# Each word comes 1.2 and 2.0 periods in turn after the output edge that
# starts its cycle, as in the divider's block decks. That edge is taken 30 ps
# after its clock edge, whatever the corner's delay.
WORD_DELAY       = 30e-12
WORD_CHANGES     = (1.2, 2.0)


# ------------------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------------------
def first_edge(clock, rising, release):
    """Clock edges after the release up to the first output edge, the one that launches it included."""
    clock = np.asarray(clock, dtype=float)
    rising = np.asarray(rising, dtype=float)
    later = rising[rising > release]
    if later.size == 0:
        raise MeasurementError("no divider edge after the release")
    counted = int(np.count_nonzero((clock > release) & (clock < later[0])))
    if counted == 0:
        raise MeasurementError("no clock edge between the release and the first divider edge")
    return counted


def cycle_counts(clock, rising, cycles):
    """Clock edges in each of the first cycles between successive output edges."""
    clock = np.asarray(clock, dtype=float)
    rising = np.asarray(rising, dtype=float)
    if rising.size < cycles + 1:
        raise MeasurementError(f"{rising.size} divider edges for {cycles} division cycles")
    if np.any(np.diff(rising) <= 0):
        raise MeasurementError("divider edges out of order")
    return [int(np.count_nonzero((clock > start) & (clock <= stop)))
            for start, stop in zip(rising[:cycles], rising[1:cycles + 1])]


def miscounts(counts, moduli):
    """(cycle, counted, commanded) of every cycle that did not count its modulus."""
    if len(counts) != len(moduli):
        raise MeasurementError(f"{len(counts)} counted cycles for {len(moduli)} moduli")
    return [(index, counted, int(modulus)) for index, (counted, modulus) in enumerate(zip(counts, moduli))
            if counted != modulus]


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def schedule(period, moduli):
    """Release time, (time, word) changes and stop time for the moduli in turn."""
    release = CLOCK_START + RELEASE_PERIODS * period + RELEASE_AFTER
    launches = CLOCK_START + period * (RELEASE_PERIODS + FIRST_EDGE + np.concatenate(([0], np.cumsum(moduli))))
    words = [(launch + WORD_DELAY + WORD_CHANGES[index % len(WORD_CHANGES)] * period, int(modulus))
             for index, (launch, modulus) in enumerate(zip(launches[:-1], moduli))]
    return release, words, float(launches[-1] + 1.5 * period)


def body(frequency, release, words):
    """The divider on c0 with the retimer's pins, as in the core, its word and reset from the logic."""
    period = 1.0 / frequency
    clocks = "\n".join(block_fits.clock_source(name, name, CLOCK_START + index * period / 2, period, CLOCK_IMPEDANCE)
                       + f"\nCw_{name} {name} 0 {{4f*wscale}}" for index, name in enumerate(PHASES))
    title = f"divider at {frequency / 1e9:.4f} GHz, moduli {' '.join(str(word) for _, word in words)}"
    return block_fits.deck_head(title) + f"""* c0 and c180 behind the clock buffers' impedance
{clocks}
{block_fits.level_source("rst", "rst", [(release, 0)], initial=1)}
{block_fits.bit_sources("m", words, RESET_MODULUS, 5)}
{decks.logic_drivers(decks.DIVIDER_PINS)}
{decks.through_drivers("Xdiv vdd 0 c0 rst m0 m1 m2 m3 m4 divout divider")}
Cw_divout divout 0 {{2f*wscale}}
* The retimer's pins only: its three flops on c0 and its first hop on divout.
* Its other phases would add their edges to the time steps of the run.
Xrc0 vdd 0 c0 0 vdd rc0 retimer_flop
Xrc1 vdd 0 c0 0 vdd rc1 retimer_flop
Xrc2 vdd 0 c0 0 vdd rc2 retimer_flop
Xra vdd 0 c180 divout vdd ra retimer_flop
"""


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------
def count_run(folder, corner, frequency, moduli):
    """Clock frequency at the divider's pin and the (cycle, counted, commanded) of every miscounted cycle."""
    period = 1.0 / frequency
    release, words, stop = schedule(period, moduli)
    vectors = ["v(c0)", "v(divout)"]
    folder = spice.prepare_folder(Path(folder), corner)
    text = body(frequency, release, words) + block_fits.deck_tail(vectors, "method=trap", STEP, stop)
    spice.run(folder, text, name="divider_top", stop_ns=stop * 1e9)
    time, data = measure.read_wrdata(folder / "waves.txt", vectors)

    half = corner["vdd"] / 2
    clock = measure.crossings(time, data["v(c0)"], half)
    rising = measure.crossings(time, data["v(divout)"], half)
    try:
        found = first_edge(clock, rising, release)
        if found != FIRST_EDGE:
            raise MeasurementError(f"the first divider edge came on clock edge {found} after the release, "
                                   f"the words were timed for {FIRST_EDGE}")
        counts = cycle_counts(clock, rising[rising > release], len(moduli))
    except MeasurementError as error:
        raise MeasurementError(f"{folder.name}: {error}") from error
    return measure.frequency(clock), miscounts(counts, moduli)


def count(base, corner, frequency, runs=RUNS):
    """Every run's moduli counted with the clock at frequency, the runs side by side.

    Returns the lowest clock frequency measured at the divider's pin and
    (modulus, counted) for every cycle that miscounted.
    """
    def one(index):
        return count_run(Path(base) / f"run{index}", corner, frequency, runs[index])

    found = spice.parallel(one, range(len(runs)))
    wrong = [(commanded, counted) for _, cycles in found for _, counted, commanded in cycles]
    return min(clock for clock, _ in found), wrong
