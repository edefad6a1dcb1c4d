# ------------------------------------------------------------------------------
# spice.py: corners, run folders and ngspice runs
# ------------------------------------------------------------------------------
"""Runs plain ngspice decks in their own folders at one corner.

A deck includes header.sp (models, temperature, corner parameters) and
cells.sp (every leaf block). Under signoff both come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; outside it they are written here from the locked corners.
"""

import fcntl
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "quadclock.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


CONTROL = """.control
set wr_singlescale
set wr_vecnames
run
let reached_ns = time[length(time)-1]*1e9
echo "reached_ns = $&reached_ns"
{writes}
.endc"""


def control(writes):
    """Control block that runs the transient, prints how far it got and writes the waves."""
    return CONTROL.format(writes=writes)


def children_cpu():
    """CPU seconds of every finished child process (ngspice, builds)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CPU of the ngspice runs that each thread started, for the parts of a bench
# that run side by side (children_cpu counts every thread's runs).
_THREAD = threading.local()


def thread_cpu():
    """CPU seconds of the ngspice runs that this thread has finished."""
    return getattr(_THREAD, "cpu", 0.0)


def _add_thread_cpu(seconds):
    _THREAD.cpu = thread_cpu() + seconds


# ------------------------------------------------------------------------------
# ngspice slots
# ------------------------------------------------------------------------------
# signoff runs the benches side by side, and each bench may run several
# decks at once. Every ngspice process takes one of as many slots
# as the machine has cores, a lock file shared by every bench on the machine,
# and waits for one to come free, so no more ngspice processes run than cores.
#
# signoff runs at most as many bench jobs as cores, in the order of the
# specification's rows: the osc bench at three corners, the model bench at
# three, the loop bench at tt and ss, and only then the loop bench at ff,
# whose transistor run (at the 2.9 ps step of ff) is the longest of the
# sign-off. So the loop bench's runs at ff take free slots first, then the
# osc bench's at ff and then at the other corners (while the loop bench at
# ff is queued, the end of an osc job lets it start, and the osc bench at ff
# is the shortest), then the loop bench's at the other corners, then the
# others. While a run of a bench with a higher level waits, it holds a shared
# lock on the file 'levelN', and a bench of a lower level takes no free slot.
# Locks go with the process that holds them, so a killed bench leaves none.
SLOTS = Path(tempfile.gettempdir()) / f"quadclock-ngspice-slots-{os.getuid()}"
SLOT_POLL = 0.2
WAITED = [0.0]
LEVEL = [0]
LEVELS = {"loop-ff": 4, "osc-ff": 3, "osc": 2, "loop": 1}


def slot_count():
    return os.cpu_count() or 1


def runs_first(bench, corner=None):
    """This process's ngspice runs take free slots at the level of the bench (at the corner) named."""
    LEVEL[0] = LEVELS.get(f"{bench}-{corner}", LEVELS.get(bench, 0))


def _higher_waiting(level):
    """Whether a run of a bench with a higher level is waiting for a slot."""
    for above in range(level + 1, max(LEVELS.values()) + 1):
        with open(SLOTS / f"level{above}", "w") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            fcntl.flock(handle, fcntl.LOCK_UN)
    return False


def _take_free_slot():
    """A held lock on a free slot, or None."""
    for index in range(slot_count()):
        handle = open(SLOTS / f"slot{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


# A bench's parts run side by side and each may run its decks side by side,
# so the pools nest; this bound holds the bench's own ngspice processes to its
# workers whatever the nesting.
_OWN = []
_OWN_LOCK = threading.Lock()


def _own_runs():
    with _OWN_LOCK:
        if not _OWN:
            _OWN.append(threading.BoundedSemaphore(workers()))
        return _OWN[0]


@contextmanager
def slot():
    """Hold one of the bench's workers and one ngspice slot of the machine for the block's duration."""
    with _own_runs(), _machine_slot():
        yield


@contextmanager
def _machine_slot():
    SLOTS.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    level = LEVEL[0]
    waiting = None
    if level:
        waiting = open(SLOTS / f"level{level}", "w")
        fcntl.flock(waiting, fcntl.LOCK_SH)
    try:
        while True:
            handle = None if _higher_waiting(level) else _take_free_slot()
            if handle is not None:
                break
            time.sleep(SLOT_POLL)
    finally:
        if waiting is not None:
            fcntl.flock(waiting, fcntl.LOCK_UN)
            waiting.close()
    WAITED[0] += time.monotonic() - began
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------
def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_from_environment():
    """The corner that signoff sets, or QUADCLOCK_CORNER (default tt) outside it."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        return corners()[os.environ.get("QUADCLOCK_CORNER") or "tt"]
    params = {}
    for key in ("rscale", "cscale", "wscale", "sigma_vt1"):
        value = os.environ.get("SIGNOFF_" + key.upper())
        if value is None:
            raise SimulationError(f"SIGNOFF_{key.upper()} is not set")
        params[key] = float(value)
    return {
        "name": name,
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "params": params,
    }


def header_text(corner):
    lines = [
        f"* corner {corner['name']}",
        f".include {PDK_ROOT / 'asap7' / 'models' / 'ngspice' / MODEL_FILES[corner['process']]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner["params"].items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def cells_text(names=None):
    files = sorted((ROOT / "cells").glob("*.sp"))
    parts = []
    for path in files:
        if path.name == "core.sp":
            continue
        if names is not None and path.stem not in names:
            continue
        parts.append(path.read_text())
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# workers
# ------------------------------------------------------------------------------
# The one setting of a bench's workers: QUADCLOCK_WORKERS, by default the
# machine's cores. Whatever the workers, the slots above hold every ngspice
# process of every bench on the machine to the cores.
def workers():
    return max(1, min(int(os.environ.get("QUADCLOCK_WORKERS", str(slot_count()))), slot_count()))


def parallel(function, items):
    """Run function over items, one ngspice run a worker; any failure is raised.

    The workers' ngspice CPU is added to the calling thread's.
    """
    def counted(item):
        started = thread_cpu()
        result = function(item)
        return result, thread_cpu() - started

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        done = list(pool.map(counted, items))
    _add_thread_cpu(sum(seconds for _, seconds in done))
    return [result for result, _ in done]


def side_by_side(*functions):
    """Run each function (no arguments) in its own worker and return their results in order."""
    return parallel(lambda function: function(), list(functions))


# ------------------------------------------------------------------------------
# run folders
# ------------------------------------------------------------------------------
SPICEINIT = """set num_threads=1
osdi {osdi}
"""


def prepare_folder(folder, corner=None, header=None, netlist=None, extra_osdi=()):
    """Write header.sp, cells.sp and .spiceinit into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if header:
        (folder / "header.sp").write_text(Path(header).read_text())
    else:
        (folder / "header.sp").write_text(header_text(corner or corners()["tt"]))
    if netlist:
        (folder / "cells.sp").write_text(Path(netlist).read_text())
    else:
        (folder / "cells.sp").write_text(cells_text())
    init = SPICEINIT.format(osdi=OSDI)
    for path in extra_osdi:
        init += f"osdi {path}\n"
    (folder / ".spiceinit").write_text(init)
    return folder


def run(folder, deck_text, name="deck", stop_ns=None):
    """Run one deck in folder; return the log text.

    Fails on a non-zero exit, an error line, or a transient that stopped short:
    ngspice can abort a transient on a too-small step and still exit 0. A
    transient that stopped on a collapsed step or a NaN is rerun once, in the
    same folder as NAME_half, at half its largest step (see half_step), and
    one whose operating point failed is rerun once as NAME_shunt with lower
    node shunts (see shunted).
    """
    folder = Path(folder)
    text, returncode = _ngspice(folder, name, deck_text)
    problem = judge_log(text, returncode, stop_ns)
    if not problem:
        return text
    if OPERATING_POINT_FAILED.search(text):
        suffix, why, change = "shunt", "failed its operating point", _with_lower_shunts
    else:
        stopped = stopped_at(text, returncode, stop_ns)
        if stopped is None:
            raise SimulationError(f"{folder / (name + '.sp')}: {problem}, see {folder / (name + '.log')}")
        suffix, why, change = "half", f"stopped at {_time_text(stopped)}", _at_half_step

    try:
        rerun, how = change(deck_text)
    except SimulationError as error:
        raise SimulationError(f"{folder / (name + '.sp')}: {problem}, and no rerun: {error}") from None
    retry = f"{name}_{suffix}"
    _count_retry()
    print(f"# rerun: {folder / name}.sp {why} ({problem}), rerun as {retry}.sp {how}", flush=True)
    text, returncode = _ngspice(folder, retry, rerun)
    problem = judge_log(text, returncode, stop_ns)
    if not problem:
        return text
    stopped = stopped_at(text, returncode, stop_ns)
    failed = stopped is None or OPERATING_POINT_FAILED.search(text)
    where = "failed" if failed else f"stopped at {_time_text(stopped)}"
    raise SimulationError(f"{folder / retry}.sp, the rerun of {name} {how}, also {where}: "
                          f"{problem}, see {folder / retry}.log")


def _at_half_step(deck_text):
    rerun, step = half_step(deck_text)
    return rerun, f"at a {step} largest step"


def _with_lower_shunts(deck_text):
    return shunted(deck_text), f"with {RERUN_SHUNT:g} Ohm node shunts"


# An operating point of the self-biased buffers that fails gmin and source
# stepping at ff converged with 100 MOhm node shunts, the shunt the loop and
# tuning decks use, so such a run is rerun once with them.
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|Transient op failed", re.IGNORECASE)
SHUNT_OPTION = re.compile(r"(?im)^(\.options?\b.*?\brshunt\s*=\s*)(\S+)")
RERUN_SHUNT = 1e8


def shunted(deck_text):
    """The deck with its node shunts lowered to RERUN_SHUNT."""
    match = SHUNT_OPTION.search(deck_text)
    if not match:
        raise SimulationError("the deck sets no rshunt to lower")
    try:
        shunt = spice_number(match.group(2))
    except ValueError as error:
        raise SimulationError(f"no shunt to lower in {match.group(0).strip()!r}: {error}")
    if shunt <= RERUN_SHUNT:
        raise SimulationError(f"its shunt {match.group(2)} is already at most {RERUN_SHUNT:g} Ohm")
    return SHUNT_OPTION.sub(lambda found: found.group(1) + f"{RERUN_SHUNT:g}", deck_text, count=1)


def _ngspice(folder, name, deck_text):
    """Write NAME.sp, run it into NAME.log and return the log and the exit code."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    # the log is written as the run goes, so a long run shows how far it got
    with slot(), open(log, "w") as handle:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name],
            cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
        _, status, usage = os.wait4(process.pid, 0)
        returncode = os.waitstatus_to_exitcode(status)
    _add_thread_cpu(usage.ru_utime + usage.ru_stime)
    try:
        return log.read_text(errors="replace"), returncode
    except OSError as error:
        raise SimulationError(f"{deck}: no log after the run ({error})")


def judge_log(text, returncode, stop_ns=None):
    """What is wrong with a finished run, or None.

    ngspice can report a too-small step on the very last point, call the run
    aborted and exit 1 with every point written; a run whose abort time is its
    stop time is complete and is taken as such.
    """
    checked = text
    if stop_ns is not None:
        at_stop = re.compile(r"doAnalyses: TRAN:\s+Timestep too small; time = ([-+0-9.eE]+),[^\n]*")
        found = [match for match in at_stop.finditer(text)
                 if float(match.group(1)) >= stop_ns * 1e-9 * (1 - 1e-6)]
        for match in found:
            checked = checked.replace(match.group(0), "")
        if found:
            for line in ("run simulation(s) aborted", "Error: incomplete or empty netlist",
                         'or no ".plot", ".print", or ".fourier" lines in batch mode;', "no simulations run!"):
                checked = checked.replace(line, "")
    for pattern in (r"doAnalyses: TRAN:", r"^\s*Error", r"timestep too small", r"simulation\(s\) aborted"):
        match = re.search(pattern, checked, re.MULTILINE | re.IGNORECASE)
        if match:
            return f"'{match.group(0).strip()}'"
    if returncode != 0 and checked == text:
        return f"ngspice exit {returncode}"
    if stop_ns is not None:
        reached = re.findall(r"^reached_ns\s*=\s*(\S+)", text, re.MULTILINE)
        try:
            last = float(reached[-1]) if reached else None
        except ValueError:
            last = None
        if last is None or math.isnan(last) or last < stop_ns * 0.999:
            return f"transient stopped short of {stop_ns} ns"
    return None


# ------------------------------------------------------------------------------
# reruns at half the step
# ------------------------------------------------------------------------------
RETRIES = [0]
_RETRIES_LOCK = threading.Lock()


def _count_retry():
    with _RETRIES_LOCK:
        RETRIES[0] += 1


def step_retries():
    """Reruns at half the step that this process has started."""
    with _RETRIES_LOCK:
        return RETRIES[0]


def _time_text(stopped):
    return "an unknown time" if math.isnan(stopped) else f"{stopped:.6g} ns"


STEP_MESSAGE = re.compile(r"^[^\n]*timestep too small(?:; time = ([-+0-9.eE]+))?[^\n]*$",
                          re.IGNORECASE | re.MULTILINE)
NAN_MESSAGE = re.compile(r"^reached_ns\s*=\s*[-+]?nan\b|\bis nan\b", re.IGNORECASE | re.MULTILINE)
ABORT_LINES = ("run simulation(s) aborted", "Error: incomplete or empty netlist",
               'or no ".plot", ".print", or ".fourier" lines in batch mode;', "no simulations run!")


def stopped_at(text, returncode, stop_ns=None):
    """Simulated time in ns at which a transient stopped on a collapsed step or a NaN, or None.

    None for a complete run and for any other failure (an error line, a
    non-zero exit with no step message, a log that says nothing of the
    transient). A NaN with no time in the log gives nan.
    """
    if judge_log(text, returncode, stop_ns) is None:
        return None
    messages = list(STEP_MESSAGE.finditer(text))
    nan = NAN_MESSAGE.search(text)
    reached = None
    for value in re.findall(r"^reached_ns\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            reached = float(value)
        except ValueError:
            continue
    if reached is not None and not math.isfinite(reached):
        reached = None

    rest = text
    for match in messages:
        rest = rest.replace(match.group(0), "")
    for line in ABORT_LINES:
        rest = rest.replace(line, "")
    if re.search(r"^\s*Error", rest, re.MULTILINE | re.IGNORECASE):
        return None
    if messages or nan:
        times = [float(match.group(1)) * 1e9 for match in messages if match.group(1)]
        if times:
            return times[-1]
        return reached if reached is not None else math.nan

    # ngspice can also end a collapsed transient with exit 0 and no message
    if returncode == 0 and stop_ns is not None and reached is not None and reached < stop_ns * 0.999:
        return reached
    return None


TRAN_LINE = re.compile(r"^(\s*\.?tran\s+)([^\n]*)$", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?s?$", re.IGNORECASE)
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE number with an optional scale suffix, in base units; ValueError otherwise."""
    match = NUMBER.match(word.strip())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[scale]


def half_step(deck_text):
    """The deck with every transient at half its largest step, and that step as text.

    The largest step is the .tran line's tmax, or its tstep where it has no
    tmax. tstep is kept unless it is above the new largest step. Transient
    commands in a .control block are rewritten alike.
    """
    steps = []

    def halved(match):
        words = match.group(2).split()
        numbers = [word for word in words if word.lower() != "uic"]
        if len(numbers) < 2:
            raise SimulationError(f"a transient line without a step and a stop: {match.group(0).strip()}")
        try:
            if len(numbers) >= 4:
                largest = spice_number(numbers[3]) / 2
                numbers[3] = f"{largest:.6g}"
                if spice_number(numbers[0]) > largest:
                    numbers[0] = f"{largest:.6g}"
            else:
                largest = spice_number(numbers[0]) / 2
                numbers[0] = f"{largest:.6g}"
        except ValueError as error:
            raise SimulationError(f"no step to halve in {match.group(0).strip()!r}: {error}")
        steps.append(largest)
        tail = " uic" if any(word.lower() == "uic" for word in words) else ""
        return match.group(1) + " ".join(numbers) + tail

    text = TRAN_LINE.sub(halved, deck_text)
    if not steps:
        raise SimulationError("the deck has no transient to rerun at half its step")
    return text, f"{max(steps) * 1e12:.4g} ps"


def values(text):
    """Every 'name = number' line of a log, the last one of each name."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


# ------------------------------------------------------------------------------
# command line: run one block deck at one corner
# ------------------------------------------------------------------------------
def main(argv):
    if len(argv) < 2 or argv[0] != "run":
        print("usage: spice.py run benches/DECK.sp [--corner tt] [--temp C]", file=sys.stderr)
        return 2
    deck = Path(argv[1])
    corner_name = "tt"
    if "--corner" in argv:
        corner_name = argv[argv.index("--corner") + 1]
    corner = dict(corners()[corner_name])
    name = f"{deck.stem}-{corner_name}"
    if "--temp" in argv:
        corner["temp"] = float(argv[argv.index("--temp") + 1])
        name += f"-{corner['temp']:g}C"
    folder = ROOT / "build" / "runs" / name
    prepare_folder(folder, corner)
    text = run(folder, deck.read_text(), name=deck.stem)
    for key, value in values(text).items():
        print(f"{key} = {value:g}")
    print(f"step_retries = {step_retries()}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
