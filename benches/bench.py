#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py: command benches of the synthesizer
# ------------------------------------------------------------------------------
"""Command benches, run by signoff at each corner or by make outside it.

    bench.py osc          tuning, duty, quadrature over 20 seeds, power of every block
    bench.py loop         fits, settling run, ten transistor cycles
    bench.py loop-full    the whole loop on transistors from preset codes (long)
    bench.py swap N       the model loop with its first N blocks on transistors

Each figure is printed as 'name = number'; a bench that cannot measure a figure
says why and exits non-zero.
"""
import os
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks    # noqa: E402
import loop     # noqa: E402
import measure  # noqa: E402
import osc      # noqa: E402
import spice    # noqa: E402


def reporter():
    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)
    return report


def note(text):
    print(f"# {text}", flush=True)


def work_folder(bench):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        return Path(folder)
    corner = spice.corner_from_environment()["name"]
    return spice.ROOT / "build" / "bench" / f"{bench}-{corner}"


# ------------------------------------------------------------------------------
# osc
# ------------------------------------------------------------------------------
def run_osc():
    corner = spice.corner_from_environment()
    base = work_folder("osc")
    report = reporter()
    note(f"osc bench at {corner['name']}: transistors (schematic with wire-load estimates)")
    table, codes, failures = osc.bench(base, corner, report)

    if 4.8e9 in codes:
        band, fine = codes[4.8e9]
        folder = spice.prepare_folder(base / "power", corner)
        spice.run(folder, decks.core_power_deck(band, fine, 19, stop_ns=6.0), name="power", stop_ns=6.0,
                  retry_step=("0 1p\n", "0 0.97p\n"))
        names = [f"i(vdd_{name})" for name in decks.SUPPLIES_CORE]
        time, data = measure.read_wrdata(folder / "waves.txt", names)
        keep = time >= 3e-9
        total = 0.0
        for name in decks.SUPPLIES_CORE:
            power = measure.average_power(time[keep], -data[f"i(vdd_{name})"][keep], corner["vdd"])
            report(f"power_{name}_mw", power * 1e3)
            total += power
        report("power_mw", total * 1e3)
        note("power_mw: every transistor block at 4.8 GHz, divider at modulus 19; logic not included")
    else:
        failures.append("no code for 4.8 GHz, so no power run")
    return failures


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------
def run_loop():
    corner = spice.corner_from_environment()
    base = work_folder("loop")
    report = reporter()
    bench = loop.LoopBench(base, corner, report)
    failures = []
    bench.tune()
    delay = bench.divider_delay()

    started = clock.time()
    try:
        lock, holding = bench.settling(delay)
        report("lock_ns", lock * 1e9)
        report("hold_ps", holding * 1e12)
        note("lock_ns, hold_ps: settling run, behavioural oscillator and blocks fitted at this corner, "
             "logic through d_cosim")
    except measure.MeasurementError as error:
        failures.append(f"settling run: {error}")
    report("settling_run_minutes", (clock.time() - started) / 60)

    started = clock.time()
    counts, signs = bench.transistor()
    report("count_errors", counts)
    report("sign_errors", signs)
    note("count_errors, sign_errors: transistor run, every analog block on transistors, "
         "logic through d_cosim, ten reference cycles started at the settled codes")
    report("transistor_run_minutes", (clock.time() - started) / 60)
    return failures


# ------------------------------------------------------------------------------
# long runs outside CI
# ------------------------------------------------------------------------------
FULL_SPAN = 0.8e-6
SWAP_SPAN = 0.4e-6
SWAPS = ("all behavioural", "quantizer", "interpolator", "retimer", "divider")


def run_loop_full():
    corner = spice.corner_from_environment()
    report = reporter()
    bench = loop.LoopBench(work_folder("loop-full"), corner, report)
    bench.tune()
    started = clock.time()
    lock, holding = bench.full(FULL_SPAN)
    report("lock_ns", lock * 1e9)
    report("hold_ps", holding * 1e12)
    note("lock_ns, hold_ps: whole loop on transistors, logic through d_cosim, from preset codes")
    report("full_run_minutes", (clock.time() - started) / 60)
    return []


def run_swap(level):
    corner = spice.corner_from_environment()
    report = reporter()
    bench = loop.LoopBench(work_folder(f"swap{level}"), corner, report)
    bench.tune()
    delay = bench.divider_delay()
    started = clock.time()
    lock, holding = bench.settling(delay, swap=level, span=SWAP_SPAN, name=f"swap{level}")
    report("lock_ns", lock * 1e9)
    report("hold_ps", holding * 1e12)
    on = ", ".join(SWAPS[1:level + 1]) or "none"
    note(f"swap {level}: blocks on transistors: {on}; oscillator behavioural, fitted at this corner")
    report("swap_run_minutes", (clock.time() - started) / 60)
    return []


BENCHES = {"osc": run_osc, "loop": run_loop, "loop-full": run_loop_full}


def main(argv):
    if argv[:1] == ["swap"] and len(argv) == 2 and argv[1] in ("0", "1", "2", "3", "4"):
        level = int(argv[1])
        name, function = "swap", lambda: run_swap(level)
    elif len(argv) == 1 and argv[0] in BENCHES:
        name, function = argv[0], BENCHES[argv[0]]
    else:
        print(f"usage: bench.py {{{'|'.join(BENCHES)}}} | bench.py swap 0..4", file=sys.stderr)
        return 2
    argv = [name]
    started = clock.time()
    try:
        failures = function()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"bench {argv[0]} failed: {error}", file=sys.stderr)
        print(f"{argv[0].replace('-', '_')}_run_minutes = {(clock.time() - started) / 60:.3f}")
        return 1
    print(f"{argv[0].replace('-', '_')}_run_minutes = {(clock.time() - started) / 60:.3f}")
    print(f"{argv[0].replace('-', '_')}_strong_shunt_runs = {len(spice.FALLBACKS)}")
    print(f"{argv[0].replace('-', '_')}_step_retries = {len(spice.RETRIES)}")
    for deck in spice.RETRIES:
        note(f"rerun with a 0.97 ps largest step after a mid-run abort: {deck}")
    for deck in spice.FALLBACKS:
        note(f"operating point with the 100 Mohm shunt: {deck}")
    for failure in failures:
        print(f"bench {argv[0]}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
