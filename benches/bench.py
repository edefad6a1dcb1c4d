#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py: command benches of the synthesizer
# ------------------------------------------------------------------------------
"""Command benches, run by signoff at each corner or by make outside it.

    bench.py osc          tuning, duty, quadrature over 20 seeds, power of every block
    bench.py modes        pushing, sleep and standby currents, a stop and a start, the
                          divider counting 5 % above the top band
    bench.py inl          the interpolator's INL in the whole core beside its block figure (long)
    bench.py loop         fits, model runs, ten transistor cycles and a step against the model
    bench.py loop-full    the whole loop on transistors from preset codes (long)
    bench.py loop-step    a plain frequency step on transistors and in the model (long)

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


def run_modes():
    corner = spice.corner_from_environment()
    report = reporter()
    note(f"modes bench at {corner['name']}: transistors (schematic with wire-load estimates)")
    return osc.modes_bench(work_folder("modes"), corner, report)


def run_inl():
    """The interpolator's INL in the whole core beside its block figure (long, outside signoff)."""
    import interpolator_core
    import model_bench
    corner = spice.corner_from_environment()
    report = reporter()
    started = cpu_minutes()
    step = model_bench.TUNING_STEPS.get(corner["name"], model_bench.TUNING_STEP)
    interpolator_core.bench(work_folder("inl"), corner, report, note, step, model_bench.BAND_PARTS)
    report("inl_cpu_minutes", cpu_minutes() - started)
    return []


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------
def cpu_minutes():
    """CPU minutes of this process and of every finished child (ngspice, builds)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run_loop():
    """The loop bench: fits, the model's runs, the transistor run and its step against the model."""
    corner = spice.corner_from_environment()
    report = reporter()
    # its transistor run is the longest of the sign-off (see spice.LEVELS)
    spice.runs_first("loop", corner["name"])
    bench = loop.LoopBench(work_folder("loop"), corner, report)
    note(f"loop bench at {corner['name']}, transistor runs with a {bench.step} largest step")
    failures = []

    started = cpu_minutes()
    bench.fit()
    report("fits_cpu_minutes", cpu_minutes() - started)
    note("fits: operating point, band table, local fit of the settled ring and block figures on transistors at "
         "this corner, with the builds of the model and of the transistor run's logic")

    # model: settling, aim and the step's plan
    started = cpu_minutes()
    lock, holding = bench.settle()
    report("lock_ns", lock * 1e9)
    report("hold_ps", holding * 1e12)
    report("settled_gear", bench.settled["gear"])
    note("lock_ns, hold_ps: model, from preset codes with a phase and frequency error")
    bench.aim()
    try:
        kept, other = bench.plan()
        report("model_plan_settle_ns", kept["settle"] * 1e9)
        if other["settle"] is not None:
            report("model_plan_other_settle_ns", other["settle"] * 1e9)
    except measure.MeasurementError as error:
        failures.append(f"step plan: {error}")
    report("step_phase_ps", bench.shift * 1e12)
    report("step_period_fs", bench.change * 1e15)
    report("transistor_record_cycles", bench.record)
    report("model_runs_cpu_minutes", cpu_minutes() - started)
    note("step_*: the reference's phase step and the change of its period, whose sign the model's plan took "
         "(model_plan_settle_ns, the other sign model_plan_other_settle_ns); transistor_record_cycles: "
         "reference cycles kept after the step")

    # transistors; a failed simulation ends the bench with a non-zero exit
    started = cpu_minutes()
    run = bench.compared_run()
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

    transistor = None
    try:
        transistor = bench.transistor_response(run)
        report_response("transistor", transistor, report, failures)
        if not transistor["turned"]:
            failures.append("transistor step: the record shows no turn of D before the step edge")
    except measure.MeasurementError as error:
        failures.append(f"transistor step: {error}")

    started = cpu_minutes()
    offset = 0.0
    try:
        offset = bench.ring_offset(run)
        report("ring_offset_ppm", offset * 1e6)
        report("ring_offset_abs_ppm", abs(offset) * 1e6)
        note("ring_offset_*: the transistor ring's frequency error against the model's local fit over the "
             f"{loop.STEP_AFTER_PLACED} compared cycles, at the fine codes the run applied, through the model's "
             "rail pole; the model's step runs take it")
    except measure.MeasurementError as error:
        failures.append(f"ring offset: {error}")
    model, scaled = bench.compared_models(run, offset)
    if isinstance(model, str):
        failures.append(f"model step: {model}")
        model = None
    else:
        report_response("model", model, report, failures)
    report("compare_cpu_minutes", cpu_minutes() - started)
    note("transistor_*, model_* of the step: ring phase against the reference and ring frequency over "
         f"{loop.FREQUENCY_SPAN} cycles, transistors and model from the same state, script and reference, each "
         "stepped on the first edge from the planned one that follows a turn of D from -1 to +1 (step_cycle, "
         "counted from the placed edge); wander: peak to peak before the step; *_left_pct: share of the step "
         "left at the end of the record")

    try:
        if transistor and model:
            compare(transistor, model, report, failures)
        else:
            note("settle_error_pct, peak_error_pct: no comparison, because " + "; ".join(failures))
        if model:
            sensitivity(model, scaled, report, failures)
    except measure.MeasurementError as error:
        failures.append(f"comparison: {error}")
    for failure in failures:
        print(f"bench loop: {failure}", file=sys.stderr)
    return []


def report_response(name, figures, report, failures):
    """The figures of one run's step, and its gear changes and wander as failures of the comparison."""
    report(f"{name}_step_cycle", figures["step_cycle"])
    report(f"{name}_wander_ps", figures["wander"] * 1e12)
    report(f"{name}_frequency_wander_ppm", figures["frequency_wander"] * 1e6)
    report(f"{name}_phase_peak_ps", figures["peak"] * 1e12)
    report(f"{name}_frequency_peak_ppm", figures["frequency_peak"] * 1e6)
    report(f"{name}_left_pct", figures["left_pct"])
    report(f"{name}_gear_changes", len(figures["gear_changes"]))
    for moment, before, after in figures["gear_changes"]:
        failures.append(f"{name} step: gear {before} to {after} at {moment * 1e9:.2f} ns")
    if figures["settle"] is None:
        failures.append(f"{name} step: {figures['unsettled']}")
    else:
        report(f"{name}_settle_ns", figures["settle"] * 1e9)
    if figures["peak"] < loop.WANDER_RATIO * figures["wander"]:
        failures.append(f"{name} step: deviation {figures['peak'] * 1e12:.2f} ps is under {loop.WANDER_RATIO:g} "
                        f"times the wander of {figures['wander'] * 1e12:.2f} ps before it")


def compare(transistor, model, report, failures):
    """settle_error_pct and peak_error_pct, the larger error of the phase and frequency peaks."""
    phase = loop.disagreement_pct(model["peak"], transistor["peak"])
    frequency = loop.disagreement_pct(model["frequency_peak"], transistor["frequency_peak"])
    report("phase_peak_error_pct", phase)
    report("frequency_peak_error_pct", frequency)
    report("peak_error_pct", max(phase, frequency))
    if transistor["settle"] is not None and model["settle"] is not None:
        report("settle_error_pct", loop.disagreement_pct(model["settle"], transistor["settle"]))
    else:
        note("settle_error_pct: no comparison, because " + "; ".join(failures))


def sensitivity(model, scaled, report, failures):
    """The compared figures of the model at each gain scale, and how far the scales move them."""
    found = []
    for scale, figures in scaled.items():
        label = f"model_gain_{round(10 * scale):02d}"
        if isinstance(figures, str):
            failures.append(f"{label}: {figures}")
            continue
        report(f"{label}_step_cycle", figures["step_cycle"])
        report(f"{label}_phase_peak_ps", figures["peak"] * 1e12)
        report(f"{label}_frequency_peak_ppm", figures["frequency_peak"] * 1e6)
        report(f"{label}_gear_changes", len(figures["gear_changes"]))
        if figures["settle"] is None:
            failures.append(f"{label}: {figures['unsettled']}")
            continue
        report(f"{label}_settle_ns", figures["settle"] * 1e9)
        found.append(figures)
        if model["settle"] is not None:
            report(f"{label}_move_pct", loop.sensitivity_pct(model, [figures]))
    if len(found) == len(scaled) and model["settle"] is not None:
        report("agree_sensitivity_pct", loop.sensitivity_pct(model, found))
        note("agree_sensitivity_pct: the model with K_DCO scaled by "
             f"{' and '.join(f'{scale:g}' for scale in scaled)} at the settled code, from the same state; for "
             "each scale the largest relative move of settling, phase peak and frequency peak against the "
             "nominal model, and the smaller of the two")
    else:
        note("agree_sensitivity_pct: not every model run settled, see the failures")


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
    # the fraction write needs the gears free, as in operation
    bench.hold_gear = False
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


BENCHES = {"osc": run_osc, "modes": run_modes, "inl": run_inl, "loop": run_loop, "loop-full": run_loop_full, "loop-step": run_loop_step}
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
        print(f"step_retries = {spice.step_retries()}")
        return 1
    print(f"{argv[0].replace('-', '_')}_run_minutes = {(clock.time() - started) / 60:.3f}")
    # the time its ngspice runs waited for a slot, summed over runs side by side
    print(f"{argv[0].replace('-', '_')}_slot_wait_minutes = {spice.WAITED[0] / 60:.3f}")
    # decks rerun at half their step after a collapsed step or a NaN
    print(f"step_retries = {spice.step_retries()}")
    for failure in failures:
        print(f"bench {argv[0]}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
