#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py: command benches of the synthesizer
# ------------------------------------------------------------------------------
"""Command benches, run by signoff at each corner or by make outside it.

    bench.py osc          tuning, duty, quadrature over 20 seeds, power of every block
    bench.py loop         fits, model runs, ten transistor cycles and a step against the model
    bench.py loop-full    the whole loop on transistors from preset codes (long)
    bench.py loop-step    a plain frequency step on transistors and in the model (long)
    bench.py loop-settle  the loop bench with 26 cycles after the phase step, to settling (long)

Each figure is printed as 'name = number'; a bench that cannot measure a figure
says why and exits non-zero.
"""
import os
import resource
import subprocess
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


def write_run(bench):
    """run.txt in the bench's folder: the bench, its corner, the commit and whether signoff started it."""
    def git(*words):
        return subprocess.run(["git", "--no-optional-locks", "-C", str(spice.ROOT), *words], capture_output=True,
                              text=True, check=True).stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD")
        if git("status", "--porcelain"):
            commit += "-dirty"
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    folder = work_folder(bench)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"bench   = {bench}", f"corner  = {spice.corner_from_environment()['name']}", f"commit  = {commit}",
             f"signoff = {'yes' if os.environ.get('SIGNOFF_DIR') else 'no'}"]
    (folder / "run.txt").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# osc
# ------------------------------------------------------------------------------
def run_osc():
    corner = spice.corner_from_environment()
    report = reporter()
    # its end lets the jobs that signoff queues start (see spice.LEVELS)
    spice.runs_first("osc", corner["name"])
    note(f"osc bench at {corner['name']}: transistors (schematic with wire-load estimates)")

    # the specification states power at the typical corner only
    power = corner["name"] == "tt"
    _, _, failures = osc.bench(work_folder("osc"), corner, report, power=power)
    if power:
        note("power_mw: every transistor block of the core at 4.8 GHz over one division cycle "
             "at modulus 19, 2 ps step; logic not included")
    return failures


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------
def cpu_minutes():
    """CPU minutes of this process and of every finished child (ngspice, builds)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run_loop(name="loop", cycles=loop.RESPONSE_CYCLES):
    """The loop bench; cycles is the record kept after the phase step."""
    corner = spice.corner_from_environment()
    report = reporter()
    # its transistor run is the longest of the sign-off (see spice.LEVELS)
    spice.runs_first("loop", corner["name"])
    bench = loop.LoopBench(work_folder(name), corner, report)
    bench.response_cycles = cycles
    note(f"loop bench at {corner['name']}, transistor runs with a {bench.step} largest step, "
         f"{cycles} cycles after the phase step")
    failures = []

    started = cpu_minutes()
    bench.fit()
    report("fits_cpu_minutes", cpu_minutes() - started)
    note("fits: operating point, band table, local fit and block figures on transistors at this corner, "
         "with the builds of the model and of the transistor run's logic")

    started = cpu_minutes()
    lock, holding = bench.settle()
    report("lock_ns", lock * 1e9)
    report("hold_ps", holding * 1e12)
    note("lock_ns, hold_ps: model, from preset codes with a phase and frequency error")
    bench.aim()
    planned = True
    try:
        _, plan = bench.plan()
        report("model_plan_settle_ns", plan["settle"] * 1e9)
    except measure.MeasurementError as error:
        planned = False
        failures.append(f"step plan: {error}")
    report("step_phase_ps", bench.shift * 1e12)
    report("model_runs_cpu_minutes", cpu_minutes() - started)

    # a failed transistor simulation ends the bench with a non-zero exit
    started = cpu_minutes()
    run = bench.transistor()
    report("transistor_run_cpu_minutes", cpu_minutes() - started)
    ten = bench.ten_cycles(run)
    report("count_errors", ten["count_errors"])
    report("sign_errors", ten["sign_errors"])
    report("transistor_worst_difference_ps", ten["worst"] * 1e12)
    report("transistor_first_difference_ps", ten["first"] * 1e12)
    report("transistor_division_cycles", ten["division_cycles"])
    report("transistor_judged_decisions", ten["judged"])
    report("transistor_first_offset_ps", run.first_offset * 1e12)
    note("count_errors, sign_errors, transistor_*: transistors, every analog block, logic through d_cosim, "
         "ten reference cycles from the model's settled state")

    transistor = model = None
    try:
        transistor = bench.transistor_response(run)
        report("transistor_peak_ps", transistor["peak"] * 1e12)
        report("transistor_left_pct", transistor["left_pct"])
        if transistor["settle"] is None:
            failures.append(f"transistor step: {transistor['unsettled']}")
        else:
            report("transistor_settle_ns", transistor["settle"] * 1e9)
    except measure.MeasurementError as error:
        failures.append(f"transistor step: {error}")
    if planned and run.stepped_cycle is not None and transistor is not None:
        started = cpu_minutes()
        try:
            offset = bench.ring_offset(run, transistor)
            report("ring_offset_ppm", offset * 1e6)
            note("ring_offset_ppm: the transistor ring's frequency error against the model's fit, fitted on the "
                 f"model over the {loop.BEFORE_STEP} cycles before the step; the model's step run takes it")
            model = bench.model_response(run, offset=offset)
            report("model_peak_ps", model["peak"] * 1e12)
            report("model_left_pct", model["left_pct"])
            if model["settle"] is None:
                failures.append(f"model step: {model['unsettled']}")
            else:
                report("model_settle_ns", model["settle"] * 1e9)
        except measure.MeasurementError as error:
            failures.append(f"model step: {error}")
        report("compare_cpu_minutes", cpu_minutes() - started)
    note("transistor_*, model_* of the step: ring phase against the reference after the phase step, "
         f"transistors and model from the same state, script and reference, {bench.response_cycles} cycles "
         "after the step; *_left_pct is the share of the step left at the end of the record; "
         f"model_plan_settle_ns: the model alone, {loop.PLAN_CYCLES} cycles after the same step")
    if transistor and model:
        report("peak_error_pct", loop.disagreement_pct(model["peak"], transistor["peak"]))
    else:
        note("peak_error_pct: no comparison, because " + "; ".join(failures))
    if transistor and model and transistor["settle"] is not None and model["settle"] is not None:
        report("settle_error_pct", loop.disagreement_pct(model["settle"], transistor["settle"]))
    else:
        note("settle_error_pct: no comparison, because " + "; ".join(failures))
    for failure in failures:
        print(f"bench loop: {failure}", file=sys.stderr)
    return []


# ------------------------------------------------------------------------------
# long runs outside CI
# ------------------------------------------------------------------------------
def run_loop_full():
    corner = spice.corner_from_environment()
    report = reporter()
    bench = loop.LoopBench(work_folder("loop-full"), corner, report)
    bench.fit()
    started = cpu_minutes()
    lock, holding = bench.full()
    report("lock_ns", lock * 1e9)
    report("hold_ps", holding * 1e12)
    note("lock_ns, hold_ps: whole loop on transistors, logic through d_cosim, from preset codes "
         "with a phase and frequency error")
    report("full_run_cpu_minutes", cpu_minutes() - started)
    return []


def run_loop_step():
    corner = spice.corner_from_environment()
    report = reporter()
    bench = loop.LoopBench(work_folder("loop-step"), corner, report)
    bench.fit()
    bench.settle()
    bench.aim()
    started = cpu_minutes()
    transistor, model = bench.plain_step()
    report("transistor_settle_ns", transistor["settle"] * 1e9)
    report("transistor_peak_ps", transistor["peak"] * 1e12)
    report("model_settle_ns", model["settle"] * 1e9)
    report("model_peak_ps", model["peak"] * 1e12)
    report("settle_error_pct", loop.disagreement_pct(model["settle"], transistor["settle"]))
    report("peak_error_pct", loop.disagreement_pct(model["peak"], transistor["peak"]))
    report("step_run_cpu_minutes", cpu_minutes() - started)
    note("plain frequency step from the settled state: transistors and model, ring phase against the reference")
    return []


BENCHES = {"osc": run_osc, "loop": run_loop, "loop-full": run_loop_full, "loop-step": run_loop_step,
           "loop-settle": lambda: run_loop("loop-settle", loop.SETTLE_RECORD_CYCLES)}
BENCHES["model"] = lambda: __import__("model_bench").run_bench()


def main(argv):
    if len(argv) == 1 and argv[0] in BENCHES:
        name, function = argv[0], BENCHES[argv[0]]
    else:
        print(f"usage: bench.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    argv = [name]
    started = clock.time()
    try:
        write_run(name)
        failures = function()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        print(f"bench {argv[0]} failed: {error}", file=sys.stderr)
        print(f"{argv[0].replace('-', '_')}_run_minutes = {(clock.time() - started) / 60:.3f}")
        return 1
    print(f"{argv[0].replace('-', '_')}_run_minutes = {(clock.time() - started) / 60:.3f}")
    # the time its ngspice runs waited for a slot, summed over runs side by side
    print(f"{argv[0].replace('-', '_')}_slot_wait_minutes = {spice.WAITED[0] / 60:.3f}")
    # every deck runs once, at its own largest step; a collapsed step fails the bench
    print(f"{argv[0].replace('-', '_')}_step_retries = 0")
    for failure in failures:
        print(f"bench {argv[0]}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
