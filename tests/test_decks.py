# ------------------------------------------------------------------------------
# test_decks.py: codes, mismatch, run state and band choice
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decks    # noqa: E402
import measure  # noqa: E402
import osc      # noqa: E402
import spice    # noqa: E402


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


# ------------------------------------------------------------------------------
# runs started from a recorded state
# ------------------------------------------------------------------------------
def test_code_sources_step_only_the_bits_that_change():
    lines = decks.code_sources(3, 64, previous=(2, 63)).splitlines()
    stepped = [line for line in lines if "pwl" in line]
    assert [line.split()[0] for line in stepped] == ["Vband0", "Vt0", "Vb0", "Vb1", "Vb2", "Vb3", "Vb4", "Vb5"]
    assert "Vband0 band0 0 pwl(0 {0*vdd} 5p {0*vdd} 25p {1*vdd})" in lines
    assert "Vb0 b0 0 pwl(0 {1*vdd} 5p {1*vdd} 25p {0*vdd})" in lines
    assert "Vband1 band1 0 {1*vdd}" in lines
    assert decks.code_sources(3, 64) == decks.static_code_sources(3, 64)


def test_state_nodes_cover_ring_buffers_and_every_output():
    nodes = decks.state_nodes()
    assert len(nodes) == len(set(nodes)) == 9 + 8 * 5 + 4 * 13 + 4 * 3
    for name in ("xosc.p7", "rail", "c315", "out270", "xosc.xob7.drive1", "xosc.xob6.drive2", "xosc.xcb1.square",
                 "xosc.xob2.latch", "xosc.xob0.g"):
        assert name in nodes
    # the dummies end at drive1 and have no gate
    for name in ("xosc.xob7.drive2", "xosc.xob3.g", "xosc.dummy7"):
        assert name not in nodes
    assert set(decks.bias_nodes()) <= set(nodes)
    assert len(decks.bias_nodes()) == 16


OPERATING_POINT = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd_ring                                   0.7
xosc.p0                            -0.00781538
pbias                                 0.28347
vdd_ring#branch                   -0.00108704

 Reference value :  0.00000e+00
"""


def test_operating_point_reads_node_voltages_only():
    assert decks.operating_point(OPERATING_POINT) == {"vdd_ring": 0.7, "xosc.p0": -0.00781538, "pbias": 0.28347}


def test_operating_point_fails_when_missing_or_garbled():
    with pytest.raises(ValueError):
        decks.operating_point("reached_ns = 2\n")
    with pytest.raises(ValueError):
        decks.operating_point(OPERATING_POINT.replace("0.28347", "0.2834x"))
    with pytest.raises(ValueError):
        decks.operating_point("Initial Transient Solution\n\nNode  Voltage\n----  -------\n\n")


def test_started_deck_holds_the_state_and_guesses_the_rest():
    held = {"xosc.p0": 0.1, "rail": 0.35}
    guessed = {"pbias": 0.28347, "rail": 0.2}
    deck = decks.osc_deck(7, 600, 1.0, step_ps=2.0, start=(held, guessed), output_load=True)
    assert ".ic v(xosc.p0)=0.1" in deck and ".ic v(rail)=0.35" in deck
    assert ".nodeset v(pbias)=0.28347" in deck and ".nodeset v(rail)" not in deck
    assert "Ven en 0 {vdd}" in deck and "xosc.xcb0.bias" not in deck
    assert deck.count(" 20f\n") == 4 and "Cload_out270 out270 0 20f" in deck
    plain = decks.osc_deck(7, 600, 1.0, step_ps=2.0)
    assert "Ven en 0 pwl(" in plain and ".ic v(xosc.p" not in plain and "Cload" not in plain
    assert ".ic v(xosc.xob0.latch)={vdd} v(xosc.xob0.latchb)=0 v(xosc.xob0.g)={vdd}" in plain
    assert "xosc.xob1." not in plain.split(".ic", 1)[1]
    assert "Voe oe 0 {vdd}" in plain and "Vsleep sleep 0 0" in plain
    assert ".tran 2.0p 1.0n 0 2.0p" in plain
    shut = decks.osc_deck(7, 600, 1.0, step_ps=2.0, gate="pwl(0 0 5n 0 5.02n {vdd})", gate_open=False)
    assert ".ic v(xosc.xob0.latch)=0" in shut and "v(xosc.xob6.g)=0" in shut
    assert "v(xosc.xob0.latchb)={vdd}" in shut and "Voe oe 0 pwl(0 0 5n" in shut


def test_core_power_deck_keeps_its_step_text():
    assert ".tran 1p 6.0n 0 1p\n" in decks.core_power_deck(7, 600, 19, 6.0)
    assert ".tran 2p 5.5n 0 2p\n" in decks.core_power_deck(7, 600, 19, 5.5, step_ps=2.0)


def test_supply_offset_moves_the_supply_pins_only():
    deck = decks.osc_deck(5, 0, 1.0, step_ps=2.0, supply=-0.01)
    for name in decks.SUPPLIES_OSC:
        assert f"Vdd_{name} vdd_{name} 0 {{vdd-0.01}}\n" in deck
    assert "Ven_bias en_bias 0 {vdd}" in deck and "Voe oe 0 {vdd}" in deck
    assert "Vband0 band0 0 {1*vdd}" in deck
    one = decks.osc_deck(5, 0, 1.0, step_ps=2.0, supply={"bias": 0.001})
    assert "Vdd_bias vdd_bias 0 {vdd+0.001}\n" in one and "Vdd_ring vdd_ring 0 {vdd}\n" in one
    assert decks.osc_deck(5, 0, 1.0, step_ps=2.0) == decks.osc_deck(5, 0, 1.0, step_ps=2.0, supply=0.0)
    with pytest.raises(ValueError):
        decks.supplies(decks.SUPPLIES_OSC, {"nokit": 0.01})


def test_modulus_sources_start_from_the_point():
    lines = decks.modulus_sources(19)
    assert lines[0] == "Vm0 m0 0 pwl(0 0 5p 0 25p {1*vdd})"
    assert lines[2] == "Vm2 m2 0 0" and lines[4].startswith("Vm4 m4 0 pwl(0 0 5p")
    deck = decks.core_power_deck(7, 600, 19, 5.5, step_ps=2.0)
    assert "Vrst rst 0 pwl(0 0 5p 0 25p {vdd} 1n {vdd} 1.015n 0)" in deck and "rshunt=1e8" in deck


# ------------------------------------------------------------------------------
# logic drivers
# ------------------------------------------------------------------------------
def instance_ports(text, name):
    """Ports of one instance line and its continuation lines."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    words = lines[start].split()[1:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_every_code_pin_of_the_core_comes_through_a_driver():
    text = decks.core_instance()
    ports = instance_ports(text, "Xcore")
    for pin in decks.LOGIC_PINS:
        assert pin not in ports and f"{pin}_pin" in ports
        assert f"Xld_{pin} vdd_logic 0 {pin} {pin}_pin logic_driver" in text
    assert "Vdd_logic vdd_logic 0 {vdd}" in text
    assert len(decks.LOGIC_PINS) == 4 + 15 + 6 + 6 + 6


def test_the_oscillator_deck_takes_its_static_codes_through_drivers():
    text = decks.osc_deck(5, 300, 1.0)
    ports = instance_ports(text, "Xosc")
    for pin in decks.BAND_PINS + decks.FINE_PINS:
        assert f"{pin}_pin" in ports and f"Xld_{pin} vdd_logic 0 {pin} {pin}_pin logic_driver" in text
    assert "Vband0 band0 0 {1*vdd}" in text
    assert "rst" not in ports


def test_the_driver_has_the_sizes_of_the_flops_output_stage():
    cell = (decks.spice.ROOT / "cells" / "logic_driver.sp").read_text()
    fins = {line.split()[0]: line.split("nfin=")[1].split()[0] for line in cell.splitlines() if line.startswith("N")}
    assert fins == {"Nn1": "1", "Np1": "1", "Nn2": "3", "Np2": "3"}
    assert ".subckt logic_driver vdd vss in out" in cell


def test_oe_launch_takes_the_corner_clock_to_q_and_replaces_the_source():
    launch = decks.oe_launch(0.3, False, 0.7, "ss")
    assert "Xoe_x0    vdd_logic 0 c0 oe_divider vdd_logic oe_x0 retimer_flop" in launch
    assert "Xoe_ck    vdd_logic 0 oe_x0 ck_div clock_driver" in launch
    assert "clk_delay=7.07e-11" in launch and "ic=1" in launch
    assert "pwl(0 0.7 0.3n 0.7 0.315n 0)" in launch and "Cw_oe     oe 0 {4f*wscale}" in launch
    opening = decks.oe_launch(30.0, True, 0.735, "ff")
    assert "ic=0" in opening and "clk_delay=3.45e-11" in opening and "in_low=0.3675" in opening
    deck = decks.osc_deck(7, 600, 1.0, step_ps=2.0, launch=launch, gate_open=False)
    assert "Voe oe" not in deck and "Aoe_flop" in deck and "Vsleep sleep 0 0" in deck
    assert deck.count("\nVdd_logic ") == 1
    assert set(decks.OE_CLOCK_TO_Q_PS) == set(spice.corners())
