# ------------------------------------------------------------------------------
# test_spice.py: judging a finished ngspice run
# ------------------------------------------------------------------------------
import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402

ABORT_AT = ('doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 2.5e-24: '
            'trouble with node "vb5#branch"\nrun simulation(s) aborted\n')
EPILOGUE = ('Error: incomplete or empty netlist\n       or no ".plot", ".print", or ".fourier" lines '
            'in batch mode;\nno simulations run!\n')


def test_clean_run_passes():
    assert spice.judge_log("reached_ns = 6.5\n", 0, 6.5) is None


def test_abort_on_the_last_point_is_complete():
    text = ABORT_AT.format(time="6.5e-09") + "reached_ns = 6.5\n" + EPILOGUE
    assert spice.judge_log(text, 1, 6.5) is None


def test_abort_before_the_stop_fails():
    text = ABORT_AT.format(time="3.2e-09") + "reached_ns = 3.2\n" + EPILOGUE
    assert spice.judge_log(text, 1, 6.5) is not None


def test_short_run_fails_even_with_exit_zero():
    assert "short" in spice.judge_log("reached_ns = 4.0\n", 0, 6.5)
    assert "short" in spice.judge_log("no time printed\n", 0, 6.5)


def test_error_line_or_exit_code_fails():
    assert spice.judge_log("Error: no such vector v(out0)\nreached_ns = 6.5\n", 0, 6.5) is not None
    assert spice.judge_log("reached_ns = 6.5\n", 139, 6.5) is not None


def test_values_take_the_last_of_each_name():
    text = "a = 1\nb = 2.5e-3\na = 3\nnot a value = x\n"
    assert spice.values(text) == {"a": 3.0, "b": 2.5e-3}


def test_mid_run_abort_fails_and_is_named():
    text = ABORT_AT.format(time="1.2153e-08") + "reached_ns = 12.153\n" + EPILOGUE
    assert "doAnalyses: TRAN:" in spice.judge_log(text, 1, 50)


# ------------------------------------------------------------------------------
# ngspice slots
# ------------------------------------------------------------------------------
def test_slots_hold_runs_to_the_count(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    monkeypatch.setattr(spice, "slot_count", lambda: 2)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    release = threading.Event()
    inside = []

    def hold():
        with spice.slot():
            inside.append(1)
            release.wait(5)

    holders = [threading.Thread(target=hold) for _ in range(3)]
    for holder in holders:
        holder.start()
    deadline = time.monotonic() + 5
    while len(inside) < 2 and time.monotonic() < deadline:
        time.sleep(0.01)
    time.sleep(0.1)
    assert len(inside) == 2
    release.set()
    for holder in holders:
        holder.join(5)
    assert len(inside) == 3


def test_nested_pools_hold_runs_to_the_workers(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    monkeypatch.setattr(spice, "slot_count", lambda: 8)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    monkeypatch.setattr(spice, "_OWN", [])
    monkeypatch.setenv("QUADCLOCK_WORKERS", "2")
    lock = threading.Lock()
    inside, most = [0], [0]

    def hold(_):
        with spice.slot():
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.05)
            with lock:
                inside[0] -= 1

    spice.side_by_side(lambda: spice.parallel(hold, range(3)), lambda: spice.parallel(hold, range(3)))
    assert most[0] == 2


def test_a_waiting_bench_of_a_higher_level_keeps_free_slots_from_the_lower(tmp_path, monkeypatch):
    import fcntl
    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    with open(tmp_path / f"level{spice.LEVELS['loop']}", "w") as waiting:
        fcntl.flock(waiting, fcntl.LOCK_SH)
        assert spice._higher_waiting(0)
        assert not spice._higher_waiting(spice.LEVELS["loop"])
        assert not spice._higher_waiting(spice.LEVELS["osc"])
    assert not spice._higher_waiting(0)


def test_the_loop_bench_at_ff_runs_before_the_loop_bench_elsewhere(monkeypatch):
    monkeypatch.setattr(spice, "LEVEL", [0])
    spice.runs_first("loop", "ff")
    at_ff = spice.LEVEL[0]
    spice.runs_first("loop", "tt")
    assert at_ff > spice.LEVEL[0] > 0
    spice.runs_first("osc", "ff")
    osc_at_ff = spice.LEVEL[0]
    spice.runs_first("osc", "ss")
    assert at_ff > osc_at_ff > spice.LEVEL[0] > spice.LEVELS["loop"]
    spice.runs_first("model", "tt")
    assert spice.LEVEL[0] == 0


def test_the_locked_corners_are_read():
    assert set(spice.corners()) >= {"tt", "ss", "ff"}


# ------------------------------------------------------------------------------
# reruns at half the step
# ------------------------------------------------------------------------------
DECK = """* test deck
V1 a 0 1
R1 a 0 1k
.tran 2p 6.5n 0 2p
.end
"""
# A stand-in for ngspice: prints the log and exits with the code kept under
# the deck's name in FAKE_LOGS, or removes its own log where none is kept.
FAKE_NGSPICE = """#!/bin/sh
name=$(basename "$2" .sp)
if [ ! -f "$FAKE_LOGS/$name.log" ]; then
    rm -f "$name.log"
    exit 0
fi
cat "$FAKE_LOGS/$name.log"
exit $(cat "$FAKE_LOGS/$name.rc")
"""


def fake_ngspice(tmp_path, monkeypatch, logs):
    """ngspice on PATH that answers each deck name with its (log, exit code)."""
    tools, kept = tmp_path / "tools", tmp_path / "logs"
    tools.mkdir()
    kept.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    for name, (text, code) in logs.items():
        (kept / f"{name}.log").write_text(text)
        (kept / f"{name}.rc").write_text(f"{code}\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOGS", str(kept))
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(spice, "RETRIES", [0])
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


STOPPED = ABORT_AT.format(time="3.2e-09") + "reached_ns = 3.2\n" + EPILOGUE


def test_a_stopped_run_is_rerun_once_at_half_its_step(tmp_path, monkeypatch, capsys):
    folder = fake_ngspice(tmp_path, monkeypatch, {"deck": (STOPPED, 1), "deck_half": ("reached_ns = 6.5\n", 0)})
    text = spice.run(folder, DECK, name="deck", stop_ns=6.5)
    assert text == "reached_ns = 6.5\n"
    assert spice.step_retries() == 1
    assert ".tran 1e-12 6.5n 0 1e-12\n" in (folder / "deck_half.sp").read_text()
    assert (folder / "deck.sp").read_text() == DECK
    assert "deck_half.sp at a 1 ps largest step" in capsys.readouterr().out


def test_a_rerun_that_also_stops_fails_with_its_name_and_time(tmp_path, monkeypatch):
    stopped = ABORT_AT.format(time="4.75e-09") + "reached_ns = 4.75\n" + EPILOGUE
    folder = fake_ngspice(tmp_path, monkeypatch, {"deck": (STOPPED, 1), "deck_half": (stopped, 1)})
    with pytest.raises(spice.SimulationError, match=r"deck_half\.sp.*also stopped at 4\.75 ns"):
        spice.run(folder, DECK, name="deck", stop_ns=6.5)
    assert spice.step_retries() == 1


def test_a_nan_is_rerun(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, {"deck": ("reached_ns = nan\n", 0),
                                                  "deck_half": ("reached_ns = 6.5\n", 0)})
    spice.run(folder, DECK, name="deck", stop_ns=6.5)
    assert spice.step_retries() == 1


def test_a_garbled_or_missing_log_fails_without_a_rerun(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, {"garbled": ("\x00\x17 no time here\n", 0)})
    with pytest.raises(spice.SimulationError, match="stopped short"):
        spice.run(folder, DECK, name="garbled", stop_ns=6.5)
    with pytest.raises(spice.SimulationError, match="no log"):
        spice.run(folder, DECK, name="missing", stop_ns=6.5)
    assert spice.step_retries() == 0
    assert not list(folder.glob("*_half.sp"))


def test_errors_of_other_kinds_are_not_rerun(tmp_path, monkeypatch):
    syntax = "Error on line 3 :\n  r1 a 0 1q\nreached_ns = 0\n"
    folder = fake_ngspice(tmp_path, monkeypatch, {"syntax": (syntax, 1), "crash": ("reached_ns = 6.5\n", 139)})
    with pytest.raises(spice.SimulationError, match="Error"):
        spice.run(folder, DECK, name="syntax", stop_ns=6.5)
    with pytest.raises(spice.SimulationError, match="exit 139"):
        spice.run(folder, DECK, name="crash", stop_ns=6.5)
    assert spice.step_retries() == 0


def test_where_a_run_stopped():
    assert spice.stopped_at(STOPPED, 1, 6.5) == 3.2
    assert spice.stopped_at(ABORT_AT.format(time="6.5e-09") + "reached_ns = 6.5\n" + EPILOGUE, 1, 6.5) is None
    assert spice.stopped_at("reached_ns = 4.0\n", 0, 6.5) == 4.0
    assert spice.stopped_at("reached_ns = 4.0\n", 1, 6.5) is None
    assert spice.stopped_at(STOPPED.replace("\nrun", "\nError: no such vector\nrun"), 1, 6.5) is None
    # a run with no stop of its own, such as one ended by its done signal
    assert spice.stopped_at(ABORT_AT.format(time="1.2e-08") + EPILOGUE, 1) == 12.0


def test_half_step_rewrites_every_transient():
    text, step = spice.half_step(".tran 0.5p 12n 0 1p\n.control\n  tran 2.9p 40n 0 2.9p uic\n.endc\n")
    assert text == ".tran 0.5p 12n 0 5e-13\n.control\n  tran 1.45e-12 40n 0 1.45e-12 uic\n.endc\n"
    assert step == "1.45 ps"
    assert spice.half_step(".tran 10p {t_stop} 0 20p uic\n")[0] == ".tran 10p {t_stop} 0 1e-11 uic\n"
    assert spice.half_step(".tran 4p 20n\n")[0] == ".tran 2e-12 20n\n"
    assert spice.half_step(".tran 2.000e-12 1.5e-08 0 2.000e-12\n")[1] == "1 ps"
    with pytest.raises(spice.SimulationError):
        spice.half_step(".tran {step} 20n 0 {step}\n")
    with pytest.raises(spice.SimulationError):
        spice.half_step(".op\n.end\n")


def test_a_stopped_run_whose_step_cannot_be_halved_fails_with_its_name(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, {"deck": (STOPPED, 1)})
    with pytest.raises(spice.SimulationError, match=r"deck\.sp.*no rerun"):
        spice.run(folder, DECK.replace(".tran 2p 6.5n 0 2p", ".tran {step} 6.5n 0 {step}"), name="deck", stop_ns=6.5)
    assert spice.step_retries() == 0


OP_FAILED = """Warning: source stepping failed
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "t7_pin"
Error: &reached_ns: no such variable.
"""
SHUNTED_DECK = DECK.replace("V1 a 0 1\n", ".options method=trap rshunt=1e9\nV1 a 0 1\n")


def test_a_failed_operating_point_is_rerun_once_with_lower_shunts(tmp_path, monkeypatch, capsys):
    folder = fake_ngspice(tmp_path, monkeypatch, {"deck": (OP_FAILED, 1), "deck_shunt": ("reached_ns = 6.5\n", 0)})
    assert spice.run(folder, SHUNTED_DECK, name="deck", stop_ns=6.5) == "reached_ns = 6.5\n"
    assert spice.step_retries() == 1
    rerun = (folder / "deck_shunt.sp").read_text()
    assert ".options method=trap rshunt=1e+08\n" in rerun and ".tran 2p 6.5n 0 2p\n" in rerun
    assert not list(folder.glob("*_half.sp"))
    assert "deck_shunt.sp with 1e+08 Ohm node shunts" in capsys.readouterr().out


def test_a_failed_operating_point_without_a_shunt_to_lower_fails(tmp_path, monkeypatch):
    already = SHUNTED_DECK.replace("rshunt=1e9", "rshunt=1e8")
    folder = fake_ngspice(tmp_path, monkeypatch, {"plain": (OP_FAILED, 1), "low": (OP_FAILED, 1)})
    with pytest.raises(spice.SimulationError, match="no rshunt to lower"):
        spice.run(folder, DECK, name="plain", stop_ns=6.5)
    with pytest.raises(spice.SimulationError, match="already at most"):
        spice.run(folder, already, name="low", stop_ns=6.5)
    assert spice.step_retries() == 0


def test_a_shunted_rerun_that_fails_names_itself(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, {"deck": (OP_FAILED, 1), "deck_shunt": (OP_FAILED, 1)})
    with pytest.raises(spice.SimulationError, match=r"deck_shunt\.sp, the rerun of deck .* also failed"):
        spice.run(folder, SHUNTED_DECK, name="deck", stop_ns=6.5)
    assert spice.step_retries() == 1
