#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py: logic bench around the core model, and reset test
# ------------------------------------------------------------------------------
"""Command bench of the loop logic, which no process corner bears on."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
TABLES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")


class BenchError(RuntimeError):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "bench" / "logic"


def run(command, folder, log):
    """Run a command in folder and keep its output in log; the text, or an error."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    Path(log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited {result.returncode}, see {log}")
    return text


# ------------------------------------------------------------------------------
# reading the simulators' output
# ------------------------------------------------------------------------------
def parse_bench(text):
    """Failures, cases and the failed checks of the logic bench's output.

    The totals must agree with the per-case lines, so a run cut short or a
    garbled log is an error and never a pass.
    """
    failures = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    cases = re.findall(r"^cases = (\d+)$", text, re.MULTILINE)
    if len(failures) != 1 or len(cases) != 1:
        raise BenchError("the bench printed no single 'failures =' and 'cases =' line")
    summaries = re.findall(r"^case (\S+): (\d+) passed, (\d+) failed$", text, re.MULTILINE)
    misses = re.findall(r"^FAIL (\S+)(.*)$", text, re.MULTILINE)
    failed = sum(int(count) for _, _, count in summaries)
    if len(summaries) != int(cases[0]) or failed != int(failures[0]) or len(misses) != failed:
        raise BenchError(f"{len(summaries)} case lines and {failed} failed checks against "
                         f"cases = {cases[0]} and failures = {failures[0]}")
    if any(int(passed) + int(count) == 0 for _, passed, count in summaries):
        raise BenchError("a case made no check")
    return {"failures": failed, "cases": len(summaries),
            "misses": [f"{name}{detail}" for name, detail in misses]}


def parse_reset(text):
    """The count of unknown output bits that the reset test printed."""
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    if len(found) != 1 or not re.search(r"^tb_reset: \d+ passed, \d+ failed$", text, re.MULTILINE):
        raise BenchError("the reset test printed no single 'reset_unknowns =' line or no summary")
    return int(found[0])


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


# ------------------------------------------------------------------------------
# builds and runs
# ------------------------------------------------------------------------------
def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {RTL}")
    return [str(path) for path in sources]


def bench_run(folder, tables, only=None):
    objects = folder / "obj"
    if objects.exists():
        shutil.rmtree(objects)
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "logic_bench", f"-I{BENCH}", "--Mdir", str(objects), "-o", "logic_bench",
               str(BENCH / "logic_bench.sv"), str(BENCH / "core_model.sv")] + rtl_sources()
    run(command, folder, folder / "build.log")
    arguments = [str(objects / "logic_bench"), f"+tables={tables}"]
    if only:
        arguments.append(f"+case={only}")
    return run(arguments, folder, folder / "bench.log")


def reset_run(folder):
    binary = folder / "reset.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-s", "tb_reset", "-o", str(binary),
               str(ROOT / "tests" / "rtl" / "tb_reset.sv")] + rtl_sources()
    run(command, folder, folder / "reset_build.log")
    return run(["vvp", "-n", str(binary)], folder, folder / "reset.log")


def check_tables(tables):
    missing = [f"tuning_{corner}.txt" for corner in CORNERS if not (Path(tables) / f"tuning_{corner}.txt").exists()]
    if missing:
        raise BenchError(f"{tables}: no {', '.join(missing)} (benches/tuning_tables.py writes them "
                         f"from the osc bench's tuning.csv)")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--case")
    options = parser.parse_args(argv)
    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    print("# logic bench: the product logic (rtl/) around the behavioural core model (tests/logic), "
          "Verilator; reset test in Icarus; no process corner", flush=True)
    try:
        check_tables(options.tables)
        bench = parse_bench(bench_run(folder, Path(options.tables).resolve(), options.case))
        unknowns = parse_reset(reset_run(folder))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        print(f"logic_run_minutes = {cpu_minutes():.3f}")
        return 1
    for miss in bench["misses"]:
        print(f"# miss: {miss}")
    print(f"failures = {bench['failures']}")
    print(f"cases = {bench['cases']}")
    print(f"reset_unknowns = {unknowns}")
    print(f"logic_run_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
