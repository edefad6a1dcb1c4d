# ------------------------------------------------------------------------------
# test_decks.py: codes, mismatch and band choice of the benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decks    # noqa: E402
import measure  # noqa: E402
import osc      # noqa: E402


def test_fine_bits_split_thermometer_and_binary():
    thermometer, binary = decks.fine_bits(0)
    assert sum(thermometer) == 0 and sum(binary) == 0
    thermometer, binary = decks.fine_bits(64)
    assert thermometer[0] == 1 and sum(thermometer) == 1 and sum(binary) == 0
    thermometer, binary = decks.fine_bits(63)
    assert sum(thermometer) == 0 and binary == [1, 1, 1, 1, 1, 1]
    thermometer, binary = decks.fine_bits(1023)
    assert sum(thermometer) == 15 and binary == [1, 1, 1, 1, 1, 1]
    thermometer, binary = decks.fine_bits(2 * 64 + 5)
    assert sum(thermometer) == 2 and binary == [1, 0, 1, 0, 0, 0]


def test_codes_outside_range_fail():
    with pytest.raises(ValueError):
        decks.fine_bits(1024)
    with pytest.raises(ValueError):
        decks.band_bits(16)


def test_band_bits_least_significant_first():
    assert decks.band_bits(6) == [0, 1, 1, 0]


def test_mismatch_scales_with_fin_count():
    cells = ".subckt x a b\nNn1 a b 0 0 nmos_rvt nfin=4\nNp1 a b 1 1 pmos_rvt nfin=1 l=42n\n.ends\n"
    result = decks.with_mismatch(cells)
    assert "agauss(0, sigma_vt1/sqrt(4), 1)" in result
    assert "agauss(0, sigma_vt1/sqrt(1), 1)" in result
    assert "l=42n" in result


def test_mismatch_takes_a_fin_expression():
    result = decks.with_mismatch(".subckt x a f=1\nNn1 a a 0 0 nmos_rvt nfin={2*f}\n.ends\n")
    assert "sigma_vt1/sqrt(2*f)" in result


def test_mismatch_refuses_a_device_without_fins():
    with pytest.raises(ValueError):
        decks.with_mismatch(".subckt x a\nNn1 a a 0 0 nmos_rvt\n.ends\n")
    with pytest.raises(ValueError):
        decks.with_mismatch(".subckt x a\nR1 a 0 1k\n.ends\n")


def test_code_for_takes_the_band_with_most_margin():
    table = [(2.6e9, 3.0e9), (2.9e9, 3.3e9), (3.2e9, 3.6e9)]
    band, fine = osc.code_for(table, 2.95e9)
    assert band == 0
    assert fine == round(1023 * 0.35 / 0.4)
    band, fine = osc.code_for(table, 3.1e9)
    assert band == 1 and fine == round(1023 * 0.5)


def test_code_for_fails_out_of_range():
    with pytest.raises(measure.MeasurementError):
        osc.code_for([(2.6e9, 3.0e9)], 3.5e9)


def test_without_seed_leaves_the_run_its_own_seed():
    header = "* tt\n.include models.pm\n.option seed=1 \n.temp 25\n.OPTIONS SEED = 4\n"
    result = decks.without_seed(header)
    assert "seed" not in result.lower()
    assert ".temp 25" in result and ".include models.pm" in result
