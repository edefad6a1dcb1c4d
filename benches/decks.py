# ------------------------------------------------------------------------------
# decks.py: ngspice decks for the oscillator and the core
# ------------------------------------------------------------------------------
import re

import spice

CORE = spice.ROOT / "cells" / "core.sp"
FINE_FULL_SCALE = 1023

# reference source ahead of the core's pin, also taken by the quantizer's fit
REFERENCE_EDGE = 20.011e-12
REFERENCE_IMPEDANCE = 200

# Load of each of the logic's clock roots, CK_DIV and CK_REF: until the flow
# reports its clock-root input, the input of the kit's largest clock buffer
# (BUFx24_ASAP7_75t_R, 2.35 fF in its typical Liberty), doubled.
LOGIC_CLOCK_LOAD = "4.7f"
# the pin of the logic's decision flop and its wire
DECISION_LOAD = "5f"


# ------------------------------------------------------------------------------
# codes
# ------------------------------------------------------------------------------
def fine_bits(code):
    """Thermometer and binary bits of a 10-bit fine code."""
    if not 0 <= code <= FINE_FULL_SCALE:
        raise ValueError(f"fine code {code} outside 0..{FINE_FULL_SCALE}")
    upper, lower = code >> 6, code & 63
    thermometer = [1 if index < upper else 0 for index in range(15)]
    binary = [(lower >> index) & 1 for index in range(6)]
    return thermometer, binary


def band_bits(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} outside 0..15")
    return [(band >> index) & 1 for index in range(4)]


def code_levels(band, fine):
    """Source name, node and bit of every band and fine input."""
    thermometer, binary = fine_bits(fine)
    levels = [(f"Vband{index}", f"band{index}", bit) for index, bit in enumerate(band_bits(band))]
    levels += [(f"Vt{index}", f"t{index}", bit) for index, bit in enumerate(thermometer)]
    levels += [(f"Vb{index}", f"b{index}", bit) for index, bit in enumerate(binary)]
    return levels


def static_code_sources(band, fine):
    """DC levels on the band and fine inputs; each block takes them through its own inverter."""
    return "\n".join(f"{name} {node} 0 {{{bit}*vdd}}" for name, node, bit in code_levels(band, fine))


def code_sources(band, fine, previous=None):
    """The band and fine inputs, stepped from a previous code with 20 ps edges after 5 ps."""
    if previous is None:
        return static_code_sources(band, fine)
    lines = []
    for (name, node, bit), (_, _, before) in zip(code_levels(band, fine), code_levels(*previous)):
        if bit == before:
            lines.append(f"{name} {node} 0 {{{bit}*vdd}}")
        else:
            lines.append(f"{name} {node} 0 pwl(0 {{{before}*vdd}} 5p {{{before}*vdd}} 25p {{{bit}*vdd}})")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# logic's outputs
# ------------------------------------------------------------------------------
BAND_PINS         = tuple(f"band{index}" for index in range(4))
FINE_PINS         = tuple(f"t{index}" for index in range(15)) + tuple(f"b{index}" for index in range(6))
DIVIDER_PINS      = ("rst",) + tuple(f"m{index}" for index in range(5))
INTERPOLATOR_PINS = ("q0", "q1") + tuple(f"w{index}" for index in range(4))
LOGIC_PINS        = BAND_PINS + FINE_PINS + DIVIDER_PINS + INTERPOLATOR_PINS


def driven(pin):
    """The block's side of a logic output whose driver the deck's source or bridge feeds on PIN."""
    return f"{pin}_pin" if pin in LOGIC_PINS else pin


def through_drivers(line):
    """An instance line with every logic output replaced by its driven node."""
    return " ".join(driven(word) for word in line.split(" "))


def logic_drivers(pins):
    """The logic's own supply and a copy of its output flop's last two stages on each pin.

    The driver's current stays off the blocks' supplies, as the logic's power
    is not part of theirs.
    """
    lines = ["Vdd_logic vdd_logic 0 {vdd}"]
    lines += [f"Xld_{pin} vdd_logic 0 {pin} {driven(pin)} logic_driver" for pin in pins]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# mismatch
# ------------------------------------------------------------------------------
SEED_OPTION = re.compile(r"^\s*\.options?\s+seed\s*=.*$", re.IGNORECASE | re.MULTILINE)


def without_seed(header):
    """The corner header less its seed option.

    ngspice keeps the first seed option it reads, so a run's own seed must be
    the only one.
    """
    return SEED_OPTION.sub("", header)

DEVICE = re.compile(r"^(N\S*\s.*?\bnfin\s*=\s*(\d+|\{[^}]+\}))(.*)$", re.IGNORECASE)


def with_mismatch(cells):
    """Give every transistor a threshold offset of sigma_vt1 / sqrt(nfin).

    ngspice draws agauss once per expanded device, so each instance of a cell
    gets its own offsets; the run's seed option fixes them.
    """
    lines = []
    count = 0
    for line in cells.splitlines():
        match = DEVICE.match(line)
        if match and "delvtrand" not in line.lower():
            fins = match.group(2).strip("{}")
            line = f"{match.group(1)} delvtrand={{agauss(0, sigma_vt1/sqrt({fins}), 1)}}{match.group(3)}"
            count += 1
        elif line[:1] in ("N", "n") and "delvtrand" not in line.lower():
            raise ValueError(f"a transistor with no plain nfin: {line}")
        lines.append(line)
    if count == 0:
        raise ValueError("no transistor found for mismatch")
    return "\n".join(lines) + "\n"


def buffer_nodesets(prefix, gate_open=True):
    """Start every self-biased buffer at mid-supply.

    Sixteen self-biased stages in one deck can keep the operating point from
    converging; a nodeset at vdd/2 on each bias and restore node gets it there.
    """
    lines = []
    for kind in ("cb", "ob"):
        for index in range(8):
            name = f"{prefix}x{kind}{index}"
            lines.append(f".nodeset v({name}.bias)={{vdd/2}} v({name}.restore)={{vdd/2}}")
    return "\n".join(lines) + "\n" + gate_holds(prefix, gate_open)


def gate_holds(prefix, gate_open=True):
    """.ic lines for the output gate of every driven output buffer (see gate_nodesets).

    gate_open: the level of oe at the operating point. The dummies on the odd
    nodes have no gate.
    """
    return "\n".join(gate_nodesets(f"{prefix}xob{index}", gate_open) for index in OUTPUT_NODES)


def gate_nodesets(name, open_):
    """The output gate's latch and gate held at the level of their oe for the operating point.

    With the restorer at its trip point, restore and drive1 sit mid-supply, so
    the latch's pass pair and keeper are both half on and its loop adds gain to
    the restorer's chain; the synchroniser flops that the gate replaced failed
    the operating point at every corner that way. Held, the loop is open.
    early, restore's own inverter, adds a gain stage at mid-supply too: left
    free, the oscillator's start from rest failed its operating point at ff.
    """
    high, low = ("{vdd}", "0") if open_ else ("0", "{vdd}")
    levels = [("latch", high), ("latchb", low), ("g", high), ("early", "0"), ("lp", high)]
    return " ".join([".ic"] + [f"v({name}.{node})={value}" for node, value in levels])


# ------------------------------------------------------------------------------
# run state
# ------------------------------------------------------------------------------
OUTPUT_NODES = {0: "out0", 2: "out90", 4: "out180", 6: "out270"}
PHASE_NODES = ("c0", "c45", "c90", "c135", "c180", "c225", "c270", "c315")
CLOCK_BUFFER_NODES = ("bias", "restore", "amplify", "square")
OUTPUT_BUFFER_NODES = ("bias", "restore", "drive1", "drive2", "n3", "early", "lp", "latch", "latchb", "kp", "kn", "g")
# the dummies on the odd nodes end at drive1
DUMMY_NODES = ("bias", "restore", "drive1")


def state_nodes():
    """Every node of the oscillator deck that moves while the ring runs, and the output gates' latches.

    A run started from a recorded state holds these at their recorded values
    for its operating point; every other node is solved there.
    """
    nodes = [f"xosc.p{index}" for index in range(8)] + ["rail"]
    for index in range(8):
        nodes += [f"xosc.xcb{index}.{name}" for name in CLOCK_BUFFER_NODES] + [PHASE_NODES[index]]
        if index in OUTPUT_NODES:
            nodes += [f"xosc.xob{index}.{name}" for name in OUTPUT_BUFFER_NODES] + [OUTPUT_NODES[index]]
        else:
            nodes += [f"xosc.xob{index}.{name}" for name in DUMMY_NODES]
    return nodes


def bias_nodes():
    """The self-biased input node of every buffer, the slowest states of the oscillator."""
    return [f"xosc.x{kind}{index}.bias" for kind in ("cb", "ob") for index in range(8)]


def operating_point(log):
    """Node voltages of the operating point that ngspice prints before a transient."""
    if "Initial Transient Solution" not in log:
        raise ValueError("no operating point in the log")
    table = log.split("Initial Transient Solution", 1)[1]
    voltages = {}
    started = False
    for line in table.splitlines():
        fields = line.split()
        if not started:
            started = fields[:2] == ["Node", "Voltage"]
            continue
        if not fields or fields[0].startswith("-"):
            if voltages:
                break
            continue
        if len(fields) != 2:
            break
        if "#" in fields[0]:
            continue
        voltages[fields[0]] = float(fields[1])
    if not voltages:
        raise ValueError("an empty operating point table")
    return voltages


def start_lines(held, guessed):
    """.ic lines that hold the recorded nodes and .nodeset lines for the rest."""
    lines = [f".ic v({node})={value:.7g}" for node, value in held.items()]
    lines += [f".nodeset v({node})={value:.7g}" for node, value in guessed.items() if node not in held]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# oscillator deck
# ------------------------------------------------------------------------------
SUPPLIES_OSC = ("bias", "ring", "dac", "cbuf", "obuf")
SUPPLIES_CORE = SUPPLIES_OSC + ("div", "ret", "int", "qnt")


def supplies(names, offset=0.0):
    """One source a supply pin at vdd plus an offset in volts, for every pin or by pin name."""
    moved = offset if isinstance(offset, dict) else dict.fromkeys(names, offset)
    unknown = set(moved) - set(names)
    if unknown:
        raise ValueError(f"no supply pin {', '.join(sorted(unknown))}")
    lines = []
    for name in names:
        step = moved.get(name, 0.0)
        level = f"vdd{step:+.6g}" if step else "vdd"
        lines.append(f"Vdd_{name} vdd_{name} 0 {{{level}}}")
    return "\n".join(lines)


def osc_deck(band, fine, stop_ns, step_ps=1.0, save=("out0", "out90", "out180", "out270", "c0"),
             seed=None, title="oscillator", start=None, output_load=False, previous=None,
             enable=None, gate=None, hold=None, supply=0.0, gate_open=True, launch=None):
    """The oscillator alone, its clock buffers loaded like the divider and retimer.

    With start=(held, guessed) the ring runs from the operating point through
    those node voltages (see start_lines) instead of starting from its clamp.
    output_load puts the pins' 20 fF on the four outputs. previous=(band, fine) steps the code from there (see code_sources).
    enable, gate and hold: source values for en, oe and sleep in place of the
    usual ones (ring enabled, outputs open, buffers not held). gate_open: the
    level of oe at the operating point of a run from rest, at which the output
    gates' latches are held for it (see gate_holds). launch: oe from the
    logic's flop on CK_DIV (see oe_launch) in place of a source.
    supply moves the supply pins from vdd by that many volts, every pin or
    by name (see supplies). The enables and code inputs stay at vdd, as the
    logic drives them. The band and fine inputs come through logic
    drivers (see logic_drivers), the deck's sources on their inputs.
    """
    seed_line = f".option seed={seed}" if seed is not None else ""
    currents = " ".join(f"i(Vdd_{name})" for name in SUPPLIES_OSC)
    vectors = " ".join(f"v({name})" for name in dict.fromkeys(list(save) + ["rail"]))
    if start is None:
        enable = f"Ven en 0 {enable or 'pwl(0 0 20p 0 35p {vdd})'}"
        initial = buffer_nodesets("xosc.", gate_open)
    else:
        enable = f"Ven en 0 {enable or '{vdd}'}"
        initial = start_lines(*start)
    gate = launch or f"Voe oe 0 {gate or '{vdd}'}"
    gate += f"\nVsleep sleep 0 {hold or '0'}"
    loads = "".join(f"\nCload_{name} {name} 0 20f" for name in OUTPUT_NODES.values()) if output_load else ""
    return f"""* {title}, band {band}, fine {fine}
.include header.sp
.include cells.sp
.include {CORE}
{seed_line}
.options method=trap rshunt=1e9
{supplies(SUPPLIES_OSC, supply)}
Ven_bias en_bias 0 {{vdd}}
{enable}
{code_sources(band, fine, previous)}
{logic_drivers(BAND_PINS + FINE_PINS)}
Xosc vdd_bias vdd_ring vdd_dac vdd_cbuf vdd_obuf 0 en_bias en {through_drivers("band0 band1 band2 band3")}
+ {through_drivers("t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5")}
+ c0 c45 c90 c135 c180 c225 c270 c315 out0 out90 out180 out270 rail pbias oe sleep quadclock_osc
{gate}
{initial}
* clock phases loaded as in the core: the divider or its clock-pin dummy and
* three retimer flops with 4 fF of wire on c0 to c270, a dummy flop and 2 fF
* of wire on the odd phases
Cc0   c0   0 6f
Cc45  c45  0 3f
Cc90  c90  0 6f
Cc135 c135 0 3f
Cc180 c180 0 6f
Cc225 c225 0 3f
Cc270 c270 0 6f
Cc315 c315 0 3f{loads}
.save {vectors} {currents}
.tran {step_ps}p {stop_ns}n 0 {step_ps}p
{spice.control(f"wrdata waves.txt {vectors} {currents}")}
.end
"""


# ------------------------------------------------------------------------------
# oe as the logic launches it
# ------------------------------------------------------------------------------
# Clock to QN of the logic's flop (DFFHQNx1_ASAP7_75t_R) at 0.72 fF and a
# 10 ps clock edge, mean of both edges, from the kit's RVT Liberty at TT, SS
# and FF. The flop's output stage is simulated on top, so the figure errs late
# by that stage's own delay.
OE_CLOCK_TO_Q_PS = {"tt": 47.9, "ss": 70.7, "ff": 34.5}
# oe runs to the four output buffers, about 20 um
OE_LINE_LOAD = "4f"


def oe_launch(request_ns, opening, vdd, process):
    """oe from the logic's flop on CK_DIV, for an oscillator deck.

    The divider's output rises once, 50 ps after the request, and a retimer
    flop on c0 and the core's CK_DIV driver make CK_DIV's edge from it, so oe
    keeps the phase to the ring that the logic gives it. The flop itself is
    digital, with its clock to Q from the kit's Liberty, and drives oe through
    the kit cell's three-fin output stage. The clock tree between CK_DIV and
    the flop is not built, so its insertion delay is left out. The deck's
    logic drivers (see logic_drivers) bring the supply vdd_logic.
    """
    before, after = (0, 1) if opening else (1, 0)
    level = vdd / 2
    return f"""* oe from the logic's flop on CK_DIV, on the logic's supply of the code drivers
Vrequest  oe_request 0 pwl(0 {before * vdd:g} {request_ns:g}n {before * vdd:g} {request_ns + 0.015:g}n {after * vdd:g})
Vdivider  oe_divider 0 pwl(0 0 {request_ns + 0.05:g}n 0 {request_ns + 0.065:g}n {{vdd}})
Xoe_x0    vdd_logic 0 c0 oe_divider vdd_logic oe_x0 retimer_flop
Xoe_ck    vdd_logic 0 oe_x0 ck_div clock_driver
Cw_oe_x0  oe_x0 0 {{1f*wscale}}
Cck_div   ck_div 0 {LOGIC_CLOCK_LOAD}
Aoe_in    [ck_div oe_request] [oe_clock oe_data] oe_adc
Aoe_flop  oe_data oe_clock NULL NULL oe_q oe_qn oe_flop
Aoe_out   [oe_qn] [oe_stage] oe_dac
.model oe_adc  adc_bridge(in_low={level:g} in_high={level:g} rise_delay=1e-13 fall_delay=1e-13)
.model oe_flop d_dff(clk_delay={OE_CLOCK_TO_Q_PS[process] * 1e-12:g} set_delay=1e-13 reset_delay=1e-13
+ ic={before} rise_delay=1e-13 fall_delay=1e-13)
.model oe_dac  dac_bridge(out_low=0 out_high={vdd:g} t_rise=5e-12 t_fall=5e-12)
Noe_n     oe oe_stage 0 0 nmos_rvt nfin=3
Noe_p     oe oe_stage vdd_logic vdd_logic pmos_rvt nfin=3
Cw_oe     oe 0 {{{OE_LINE_LOAD}*wscale}}"""


# ------------------------------------------------------------------------------
# whole core with static logic inputs, for power
# ------------------------------------------------------------------------------
def core_instance(guess=None, output_enable=True, hold=False, gate_open=None):
    """The whole core on its supplies, with the loads of the outputs and the logic.

    Every code input and the divider's reset come through a logic driver
    (see logic_drivers), the deck's sources and bridges on its input.

    The tuning fits and the transistor loop run take the core from here, so
    that the fit sees the same loads as the run it serves. guess: node
    voltages of a solved operating point to start from, in place of the
    buffers' mid-supply nodesets. output_enable: the outputs' gate held open
    by a source; without it the deck drives oe itself. hold: the buffers held
    as in sleep (True) or not (False) by a source; None, the deck drives sleep.
    gate_open: the level of oe at the operating point, where the deck drives
    it; by default that of output_enable.
    """
    ports = " ".join(f"vdd_{name}" for name in SUPPLIES_CORE)
    gate_open = output_enable if gate_open is None else gate_open
    if guess:
        # a solved point still needs the output gate held for Newton to converge
        holds = gate_holds("xcore.xosc.", gate_open)
        held = set(re.findall(r"v\(([^)]+)\)", holds))
        start = start_lines({}, {node: value for node, value in guess.items() if node not in held}) + "\n" + holds
    else:
        start = buffer_nodesets("xcore.xosc.", gate_open)
    enable = "\nVoe oe 0 {vdd}" if output_enable else ""
    if hold is not None:
        enable += f"\nVsleep sleep 0 {'{vdd}' if hold else '0'}"
    return f"""{logic_drivers(LOGIC_PINS)}
Xcore {ports} 0 en_bias en {through_drivers("band0 band1 band2 band3")}
+ {through_drivers("t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5")}
+ {through_drivers("rst m0 m1 m2 m3 m4 q0 q1 w0 w1 w2 w3")} ref_in
+ out0 out90 out180 out270 x0 div d clk_ref divout c0 oe sleep ck_div quadclock_core
{start}{enable}
Cout0 out0 0 20f
Cout90 out90 0 20f
Cout180 out180 0 20f
Cout270 out270 0 20f
* the logic's two clock roots and the pin of its decision flop
Cck_div ck_div 0 {LOGIC_CLOCK_LOAD}
Cclk_ref clk_ref 0 {LOGIC_CLOCK_LOAD}
Cd d 0 {DECISION_LOAD}"""


def core_mode_deck(band, fine, ring, stop_ns, step_ps=1.0, guess=None):
    """The core in sleep (ring False) or standby (ring True) at one code.

    Like the power deck it starts at code zero, the code of the core's solved
    point, and steps to its code at 5 ps.

    The divider and retimer are held in reset, the outputs gated, and the
    reference keeps running, as the logic leaves them in these modes. In
    sleep the buffers are held as well.
    """
    levels = modulus_sources(16)
    levels += [f"Vq{index} q{index} 0 0" for index in range(2)]
    levels += [f"Vw{index} w{index} 0 0" for index in range(4)]
    currents = " ".join(f"i(Vdd_{name})" for name in SUPPLIES_CORE)
    enable = "pwl(0 0 20p 0 35p {vdd})" if ring else "0"
    mode = "standby" if ring else "sleep"
    # In standby Newton failed at tt with 1 GOhm node shunts and converged with
    # 100 MOhm, as in the tuning decks; sleep keeps 1 GOhm, whose 0.7 nA a node
    # at the rail stays small against its current.
    shunt = "1e8" if ring else "1e9"
    return f"""* core in {mode}, band {band}, fine {fine}
.include header.sp
.include cells.sp
.include {CORE}
.options method=trap rshunt={shunt} itl4=100
{supplies(SUPPLIES_CORE)}
Ven_bias en_bias 0 {{vdd}}
Ven en 0 {enable}
{code_sources(band, fine, previous=(0, 0))}
{chr(10).join(levels)}
Vrst rst 0 pwl(0 0 5p 0 25p {{vdd}})
Voe oe 0 0
Vref refsrc 0 pulse(0 {{vdd}} 0.5n 20p 20p 1.98n 4n)
Rref refsrc ref_in {REFERENCE_IMPEDANCE}
{core_instance(guess, output_enable=False, hold=not ring)}
.save v(out0) v(c0) {currents}
.tran {step_ps:g}p {stop_ns}n 0 {step_ps:g}p
{spice.control(f"wrdata waves.txt v(out0) v(c0) {currents}")}
.end
"""


def modulus_sources(modulus):
    """The modulus bits, from zero as at the core's solved point, stepped at 5 ps.

    At other levels the divider's nodes lie away from the point's nodesets,
    and the operating point failed at tt under signoff's netlist.
    """
    return [f"Vm{index} m{index} 0 pwl(0 0 5p 0 25p {{{(modulus >> index) & 1}*vdd}})"
            if (modulus >> index) & 1 else f"Vm{index} m{index} 0 0" for index in range(5)]


def core_power_deck(band, fine, modulus, stop_ns, step_ps=1.0, guess=None):
    """Every block running at one code, divider at a fixed modulus, reference on.

    guess: node voltages of the core's solved operating point, as nodesets.
    The codes, the modulus and the reset start at zero, as in that point, and
    step at 5 ps: from the point's nodesets at other levels Newton failed at
    tt. The nodes carry the 100 MOhm shunt of the core's other decks, with
    which the operating point converged where 1 GOhm did not.
    """
    levels = modulus_sources(modulus)
    levels += [f"Vq{index} q{index} 0 0" for index in range(2)]
    levels += [f"Vw{index} w{index} 0 0" for index in range(4)]
    ports = " ".join(f"vdd_{name}" for name in SUPPLIES_CORE)
    currents = " ".join(f"i(Vdd_{name})" for name in SUPPLIES_CORE)
    return f"""* core power, band {band}, fine {fine}, modulus {modulus}
.include header.sp
.include cells.sp
.include {CORE}
.options method=trap rshunt=1e8 itl4=100
{supplies(SUPPLIES_CORE)}
Ven_bias en_bias 0 {{vdd}}
Ven en 0 pwl(0 0 20p 0 35p {{vdd}})
{code_sources(band, fine, previous=(0, 0))}
{chr(10).join(levels)}
Vrst rst 0 pwl(0 0 5p 0 25p {{vdd}} 1n {{vdd}} 1.015n 0)
Vref refsrc 0 pulse(0 {{vdd}} 0.5n 20p 20p 1.98n 4n)
Rref refsrc ref_in {REFERENCE_IMPEDANCE}
{core_instance(guess)}
.save v(out0) v(divout) {currents}
.tran {step_ps:g}p {stop_ns}n 0 {step_ps:g}p
{spice.control(f"wrdata waves.txt v(out0) v(divout) {currents}")}
.end
"""
