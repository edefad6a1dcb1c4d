# ------------------------------------------------------------------------------
# test_spice.py: judging a finished ngspice run
# ------------------------------------------------------------------------------
import sys
import time
from pathlib import Path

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
