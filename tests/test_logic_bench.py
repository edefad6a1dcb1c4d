# ------------------------------------------------------------------------------
# test_logic_bench.py: reading the logic bench and the reset test
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402

BENCH = """case startup_lock
PASS startup_lock.locks
PASS startup_lock.cold_start_within_20_us 12.93 us
case startup_lock: 2 passed, 0 failed
case gain_trim
PASS gain_trim.kdco_200_khz measured 199 kHz/LSB against 200.0
FAIL gain_trim.kdco_1300_khz measured 649 kHz/LSB against 1300.0
FAIL gain_trim.norm_1300_khz NORM 158 against 78.8
case gain_trim: 1 passed, 2 failed
failures = 2
cases = 2
"""

RESET = """PASS values_in_reset
reset_unknowns = 7
FAIL no_unknown_after_reset: 7 unknown output bits
tb_reset: 2 passed, 1 failed
"""


def test_bench_counts_failed_checks_and_cases():
    found = logic.parse_bench(BENCH)
    assert found["failures"] == 2
    assert found["cases"] == 2
    assert found["misses"] == ["gain_trim.kdco_1300_khz measured 649 kHz/LSB against 1300.0",
                               "gain_trim.norm_1300_khz NORM 158 against 78.8"]


def test_bench_with_no_failure():
    text = BENCH.replace("FAIL", "PASS").replace("1 passed, 2 failed", "3 passed, 0 failed")
    text = text.replace("failures = 2", "failures = 0")
    assert logic.parse_bench(text)["failures"] == 0


@pytest.mark.parametrize("broken", [
    BENCH.replace("failures = 2\n", ""),
    BENCH.replace("cases = 2\n", ""),
    BENCH.replace("failures = 2", "failures = 1"),
    BENCH.replace("cases = 2", "cases = 3"),
    BENCH.replace("case gain_trim: 1 passed, 2 failed\n", ""),
    BENCH.replace("FAIL gain_trim.norm_1300_khz NORM 158 against 78.8\n", ""),
    BENCH + "failures = 2\n",
    BENCH.replace("case startup_lock: 2 passed, 0 failed", "case startup_lock: 0 passed, 0 failed"),
    "",
])
def test_bench_output_cut_short_or_garbled_fails(broken):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(broken)


def test_reset_count():
    assert logic.parse_reset(RESET) == 7
    assert logic.parse_reset(RESET.replace("= 7", "= 0")) == 0


@pytest.mark.parametrize("broken", [
    RESET.replace("reset_unknowns = 7\n", ""),
    RESET.replace("tb_reset: 2 passed, 1 failed\n", ""),
    RESET + "reset_unknowns = 0\n",
    RESET.replace("= 7", "= seven"),
])
def test_reset_output_missing_or_garbled_fails(broken):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(broken)


def test_missing_tuning_table_fails(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / f"tuning_{corner}.txt").write_text("0 1 2\n")
    with pytest.raises(logic.BenchError, match="tuning_ff"):
        logic.check_tables(tmp_path)
    (tmp_path / "tuning_ff.txt").write_text("0 1 2\n")
    logic.check_tables(tmp_path)
