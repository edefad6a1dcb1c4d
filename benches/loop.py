# ------------------------------------------------------------------------------
# loop.py: loop bench, fits, settling run and transistor run
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
import time as clock
from pathlib import Path

import numpy as np

import decks
import measure
import osc
import spice

REF_PERIOD = 4e-9
TARGET_RATIO = 16.3
FINE_SEARCH = 170
FREQUENCY_ERROR = 1.0e-3
PHASE_ERROR = 0.3
WINDOW = 25e-12
HOLD_CYCLES = 50
SETTLE_SPAN = 1.5e-6
TRANSISTOR_CYCLES = 10
SIGN_THRESHOLD = 2e-12
OUTPUT_DELAY = "20p"
REF_LATENCY = 31e-12
BRIDGE_EDGE = "15p"

RTL = spice.ROOT / "rtl"
BLOCKS = spice.ROOT / "model" / "blocks"
RING_MODEL = spice.ROOT / "model" / "va" / "ring_model.va"

LOGIC_OUTPUTS = (["m4", "m3", "m2", "m1", "m0", "q1", "q0", "w3", "w2", "w1", "w0"]
                 + [f"t{index}" for index in range(14, -1, -1)]
                 + [f"b{index}" for index in range(5, -1, -1)])


# ------------------------------------------------------------------------------
# builds
# ------------------------------------------------------------------------------
def build_logic(folder, parameters):
    """Verilate the product logic with its presets into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(RTL / "quadclock_cosim.v")] + sorted(str(path) for path in RTL.glob("*.sv"))
    options = [f"-G{name}={value}" for name, value in parameters.items()]
    return vlnggen(folder, options + sources, "quadclock_cosim.so")


def build_settle_model(folder, parameters):
    """The product logic and the behavioural blocks in one Verilated library."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    options = ["--timing", "-Wno-ZERODLY", "-Wno-WIDTHTRUNC", "-Wno-WIDTHEXPAND", "-Wno-PINCONNECTEMPTY"]
    options += [f"-G{name}={value}" for name, value in parameters.items()]
    sources = [str(BLOCKS / "settle_model.v"), str(BLOCKS / "blocks_model.v")]
    sources += sorted(str(path) for path in RTL.glob("*.sv"))
    return vlnggen(folder, options + ["--top-module", "settle_model"] + sources, "settle_model.so")


def build_transistor_model(folder, parameters):
    """The product logic and the bench's reference in one Verilated library."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    options = ["--timing", "-Wno-ZERODLY", "-Wno-PINCONNECTEMPTY"]
    options += [f"-G{name}={value}" for name, value in parameters.items()]
    sources = [str(BLOCKS / "transistor_model.v")] + sorted(str(path) for path in RTL.glob("*.sv"))
    return vlnggen(folder, options + ["--top-module", "transistor_model"] + sources, "transistor_model.so")


def port_order(library, direction):
    """Ports of a Verilated library in the order the d_cosim instance lists them.

    Verilator groups ports by width class, so the order is read from the
    header that vlnggen wrote beside the library.
    """
    header = Path(library).parent / (Path(library).stem + "_obj_dir") / f"{direction}.h"
    if not header.exists():
        raise spice.SimulationError(f"{header}: missing")
    ports = re.findall(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", header.read_text())
    if not ports:
        raise spice.SimulationError(f"{header}: no ports")
    return [(name, int(msb), int(lsb)) for name, msb, lsb in ports]


def vlnggen(folder, arguments, library):
    result = subprocess.run(["ngspice", "vlnggen", "--"] + arguments, cwd=folder,
                            capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    target = folder / library
    if result.returncode != 0 or not target.exists() or "%Error" in result.stdout + result.stderr:
        raise spice.SimulationError(f"vlnggen failed in {folder}, see vlnggen.log")
    return target


def build_ring_model(folder):
    target = Path(folder) / "ring_model.osdi"
    result = subprocess.run(["openvaf", str(RING_MODEL), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"openvaf failed: {result.stdout}{result.stderr}")
    return target


# ------------------------------------------------------------------------------
# deck pieces
# ------------------------------------------------------------------------------
def reference_source(delay):
    """250 MHz reference with 20 ps edges behind 200 ohm."""
    if delay is None:
        return "Vref refsrc 0 0\nRref refsrc ref_in 200"
    high = REF_PERIOD / 2 - 20e-12
    return (f"Vref refsrc 0 pulse(0 {{vdd}} {delay:.6e} 20p 20p {high:.6e} {REF_PERIOD:.6e})\n"
            f"Rref refsrc ref_in 200")


def logic_instance(inputs, library):
    outputs = " ".join(f"l{name}" for name in LOGIC_OUTPUTS)
    return (f"Alogic [{' '.join(inputs)}] [{outputs}] logic_model\n"
            f".model logic_model d_cosim simulation=\"{library}\" delay={OUTPUT_DELAY}")


def logic_to_analog(names):
    """Bridges from the logic, 15 ps edges; each block takes them through its own inverter."""
    digital = " ".join(f"l{name}" for name in names)
    analog = " ".join(names)
    return (f"Adac_logic [{digital}] [{analog}] logic_bridge\n"
            f".model logic_bridge dac_bridge out_low=0 out_high={{vdd}} "
            f"t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}")


def code_voltage():
    """Fine code as a voltage for the behavioural oscillator."""
    terms = [f"64*v(t{index})" for index in range(15)] + [f"{1 << index}*v(b{index})" for index in range(6)]
    return f"Bcode code 0 V = ({' + '.join(terms)})/{{vdd}}"


def edges_from_log(text):
    reference = [float(value) * 1e-15 for value in re.findall(r"^edge ref (\d+)", text, re.MULTILINE)]
    divider = [float(value) * 1e-15 for value in re.findall(r"^edge div (\d+)", text, re.MULTILINE)]
    return np.array(reference), np.array(divider)


# ------------------------------------------------------------------------------
# the bench at one corner
# ------------------------------------------------------------------------------
class LoopBench:
    def __init__(self, base, corner, report, max_step="1p"):
        self.base = Path(base)
        self.max_step = max_step
        self.corner = corner
        self.vdd = corner["vdd"]
        self.report = report
        self.oscillator = osc.Oscillator(self.base / "tune", corner)
        self.target = TARGET_RATIO / REF_PERIOD

    # --------------------------------------------------------------------------
    # tuning measurement at this corner
    # --------------------------------------------------------------------------
    def tune(self):
        """Band search at one sixth of the fine range, then a fit of the chosen band."""
        # two rounds of three runs: which quarter, then which band in it
        def below(band):
            return self.oscillator.frequency(band, FINE_SEARCH) <= self.target
        quarter = 0
        for band, low in zip((4, 8, 12), osc.parallel(below, (4, 8, 12))):
            if low:
                quarter = band
        band = quarter
        trials = (quarter + 1, quarter + 2, quarter + 3)
        for trial, low in zip(trials, osc.parallel(below, trials)):
            if low:
                band = trial
        codes = (0, 512, decks.FINE_FULL_SCALE)
        found = osc.parallel(lambda code: self.oscillator.frequency(band, code), codes)
        fit = np.polyfit(np.array(codes, dtype=float), np.array(found), 2)
        k2, k1, f0 = (float(value) for value in fit)
        if not found[0] < self.target < found[-1]:
            raise measure.MeasurementError(
                f"band {band} spans {found[0] / 1e9:.3f} to {found[-1] / 1e9:.3f} GHz, "
                f"not {self.target / 1e9:.3f} GHz")
        roots = np.roots([k2, k1, f0 - self.target])
        real = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= 1023]
        if not real:
            raise measure.MeasurementError("no fine code reaches the target in the fit")
        fine = real[0]
        gain = k1 + 2 * k2 * fine
        self.fit = {"band": band, "f0": f0, "k1": k1, "k2": k2, "fine": fine, "kdco": gain}
        self.report("fit_band", band)
        self.report("fit_fine_code", fine)
        self.report("fit_kdco_mhz", gain / 1e6)
        return self.fit

    def divider_delay(self):
        """Clock-to-output delay of the transistor divider at this corner."""
        folder = spice.prepare_folder(self.base / "divider_fit", self.corner)
        period = 1.0 / self.target
        deck = f"""* divider fit
.include header.sp
.include cells.sp
.options method=trap rshunt=1e9 itl4=100
Vdd vdd 0 {{vdd}}
Vclk clksrc 0 pulse(0 {{vdd}} 20p 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})
Rclk clksrc clkin 100
Xbuf vdd 0 clkin clk clock_buffer
Vrst rst 0 pwl(0 {{vdd}} 300p {{vdd}} 315p 0)
Vm4 m4 0 {{vdd}}
Vm3 m3 0 0
Vm2 m2 0 0
Vm1 m1 0 0
Vm0 m0 0 0
Xdiv vdd 0 clk rst m0 m1 m2 m3 m4 out divider
Cout out 0 3f
.tran 1p 10.5n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
let reached_ns = time[length(time)-1]*1e9
echo "reached_ns = $&reached_ns"
wrdata waves.txt v(clk) v(out)
.endc
.end
"""
        spice.run(folder, deck, name="divider", stop_ns=10.5, retry_step=("0 1p\n", "0 0.97p\n"))
        time, data = measure.read_wrdata(folder / "waves.txt", ["v(clk)", "v(out)"])
        clock_edges = measure.crossings(time, data["v(clk)"], self.vdd / 2)
        out_edges = measure.crossings(time, data["v(out)"], self.vdd / 2)
        if out_edges.size < 2:
            raise measure.MeasurementError("the divider gave fewer than two edges")
        delays = []
        for edge in out_edges[1:]:
            before = clock_edges[clock_edges < edge]
            delays.append(edge - before[-1])
        delay = float(np.median(delays))
        self.report("fit_divider_delay_ps", delay * 1e12)
        return delay

    # --------------------------------------------------------------------------
    # settling run: behavioural oscillator and blocks, logic through d_cosim
    # --------------------------------------------------------------------------
    def presets(self, fine, gear):
        fraction = TARGET_RATIO - int(TARGET_RATIO)
        return {
            "N_INT": int(TARGET_RATIO),
            "N_FRAC": int(round(fraction * 2 ** 20)),
            "BAND_PRESET": self.fit["band"],
            "FINE_PRESET": int(round(fine * 64)),
            "PHASE_PRESET": 0,
            "GEAR_PRESET": gear,
            "NORM": int(round(256 * 0.4e6 / self.fit["kdco"])),
            "LOCK_WINDOW": 8,
        }

    def model_deck(self, swap, delay, stop, library):
        """The loop with the oscillator behavioural and the first swap blocks on transistors."""
        fit = self.fit
        fine_bits = " ".join(f"f{index}" for index in range(9, -1, -1))
        fine_nodes = " ".join(f"lf{index}" for index in range(9, -1, -1))
        terms = " + ".join(f"{1 << index}*v(f{index})" for index in range(10))
        sensed = {"d": "zero", "x0": "zero", "div": "zero"}
        blocks = []
        if swap >= 1:
            sensed["d"] = "d"
            blocks.append("Xqnt vdd 0 ref_in div d clk_ref quantizer\nCclk_ref clk_ref 0 2f")
            if swap == 1:
                blocks.append("Adac_div [bdiv] [div] logic_bridge")
        if swap >= 2:
            sensed["div"] = "div"
            blocks.append("Xint vdd 0 x0 x1 x2 x3 x4 x5 q0 q1 w0 w1 w2 w3 div interpolator")
            blocks.append("Adac_code [lq1 lq0 lw3 lw2 lw1 lw0] [q1 q0 w3 w2 w1 w0] logic_bridge")
            blocks.append("Cw_div div 0 {1f*wscale}")
            if swap == 2:
                blocks.append("Adac_x [bx0 bx1 bx2 bx3 bx4 bx5] [x0 x1 x2 x3 x4 x5] logic_bridge")
        if swap >= 3:
            sensed["x0"] = "x0"
            blocks.append("Xret vdd 0 rsta divout c0 c90 c180 c270 x0 x1 x2 x3 x4 x5 retimer")
            blocks.append("\n".join(f"Cw_x{index} x{index} 0 {{1f*wscale}}" for index in range(6)))
            if swap == 3:
                blocks.append("Adac_out [bout] [divout] logic_bridge")
        if swap >= 4:
            blocks.append("Xdiv vdd 0 c0 rsta m0 m1 m2 m3 m4 divout divider")
            blocks.append("Adac_m [lm4 lm3 lm2 lm1 lm0] [m4 m3 m2 m1 m0] logic_bridge")
            blocks.append("Cw_divout divout 0 {2f*wscale}")
        transistors = "\n".join(blocks)
        cells = ".include cells.sp" if swap >= 1 else ""
        reference_load = "Cref ref_in 0 1f" if swap == 0 else ""
        return f"""* loop model run, swap level {swap}
.include header.sp
{cells}
.options method=trap interp rshunt=1e9
.save v(code)
Vdd vdd 0 {{vdd}}
Vzero zero 0 0
{reference_source(delay)}
{reference_load}
Nosc code c0 c90 c180 c270 ring
.model ring ring_model f0={fit['f0']:.9e} k1={fit['k1']:.9e} k2={fit['k2']:.9e} f_rail=30e6 vhigh={{vdd}}
Adac_fine [{fine_nodes}] [{fine_bits}] logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}
Bcode code 0 V = ({terms})/{{vdd}}
Vrst rsta 0 pwl(0 {{vdd}} 5n {{vdd}} 5.015n 0)
Aadc [c0 ref_in rsta {sensed['d']} {sensed['x0']} {sensed['div']}] [dc0 dref drst dd dx0 ddiv] adc
.model adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
Asettle [dc0 dref drst dd dx0 ddiv]
+ [bx0 bd bdiv bout bx1 bx2 bx3 bx4 bx5 lm4 lm3 lm2 lm1 lm0 lq1 lq0 lw3 lw2 lw1 lw0 {fine_nodes}] settle
.model settle d_cosim simulation="{library}" delay={OUTPUT_DELAY}
{transistors}
.tran 0.5n {stop:.6e} 0 {self.max_step}
.control
set wr_singlescale
set wr_vecnames
run
let reached_ns = time[length(time)-1]*1e9
echo "reached_ns = $&reached_ns"
wrdata waves.txt v(code)
.endc
.end
"""

    def settling(self, divider_delay, swap=0, span=SETTLE_SPAN, name="settling"):
        folder = spice.prepare_folder(self.base / name, self.corner,
                                      extra_osdi=[self.base / name / "ring_model.osdi"])
        build_ring_model(folder)
        offset = FREQUENCY_ERROR * self.target / self.fit["kdco"]
        start_fine = self.fit["fine"] + offset
        self.report("settle_start_fine_code", start_fine)
        parameters = self.presets(start_fine, gear=3)
        parameters["DIV_DELAY_FS"] = int(round(divider_delay * 1e15))
        parameters["SWAP"] = swap
        library = build_settle_model(folder / "model", parameters)

        # a first run with the reference held low finds the divider's edges
        prerun_stop = 40e-9
        text = spice.run(folder, self.model_deck(swap, None, prerun_stop, library), name="prerun",
                         stop_ns=prerun_stop * 1e9)
        _, divider = edges_from_log(text)
        later = divider[divider > 20e-9]
        if later.size == 0:
            raise measure.MeasurementError("no divider edge in the first 40 ns")
        period = 1.0 / self.target
        first_reference = later[0] + PHASE_ERROR * period
        delay = first_reference - 10e-12

        stop = first_reference + span
        text = spice.run(folder, self.model_deck(swap, delay, stop, library), name="settling",
                         stop_ns=stop * 1e9, retry_step=(f"0 {self.max_step}\n", "0 0.97p\n"))
        reference, divider = edges_from_log(text)
        lock = measure.lock_time(reference, divider, WINDOW, start=first_reference, hold_cycles=HOLD_CYCLES)
        holding = measure.hold(reference, divider, HOLD_CYCLES)
        time, data = measure.read_wrdata(folder / "waves.txt", ["v(code)"])
        tail = data["v(code)"][time > stop - HOLD_CYCLES * REF_PERIOD]
        self.settled_fine = float(np.mean(tail))
        with open(self.base / "settling_edges.csv", "w") as handle:
            handle.write("reference_s,difference_s\n")
            for edge, difference in zip(reference, measure.pair_edges(reference, divider)):
                handle.write(f"{edge - first_reference:.6e},{difference:.6e}\n")
        with open(self.base / "settling_code.csv", "w") as handle:
            handle.write("time_s,fine_code\n")
            for moment, code in zip(time, data["v(code)"]):
                handle.write(f"{moment - first_reference:.6e},{code:.4f}\n")
        self.report("settle_final_fine_code", self.settled_fine)
        return lock, holding

    # --------------------------------------------------------------------------
    # transistor run: every analog block, logic through d_cosim, started in lock
    # --------------------------------------------------------------------------
    def transistor_deck(self, stop, library, release, save):
        names = ["m4", "m3", "m2", "m1", "m0", "q1", "q0", "w3", "w2", "w1", "w0"]
        names += [f"t{index}" for index in range(15)] + [f"b{index}" for index in range(6)]
        outputs = []
        for port, msb, lsb in port_order(library, "outputs"):
            if port == "ref_out":
                outputs.append("lref")
            elif port == "out_vec" and msb - lsb + 1 == len(names):
                outputs.extend(f"l{name}" for name in names)
            else:
                raise spice.SimulationError(f"unexpected port {port} in {library}")
        band = "\n".join(f"Vband{index} band{index} 0 {{{bit}*vdd}}"
                         for index, bit in enumerate(decks.band_bits(self.fit["band"])))
        supplies = decks.supplies(decks.SUPPLIES_CORE)
        ports = " ".join(f"vdd_{name}" for name in decks.SUPPLIES_CORE)
        vectors = " ".join(save)
        return f"""* loop transistor run, every analog block on transistors
.include header.sp
.include cells.sp
.include {decks.CORE}
.options method=trap rshunt=1e9 itl4=100
.save {vectors}
{supplies}
Ven_bias en_bias 0 {{vdd}}
Ven en 0 pwl(0 0 20p 0 35p {{vdd}})
{band}
* reference: 250 MHz, 20 ps edges behind 200 ohm, started by the bench model
Adac_ref [lref] [refsrc] ref_bridge
.model ref_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p
Rref refsrc ref_in 200
Xcore {ports} 0 en_bias en band0 band1 band2 band3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5
+ rst m0 m1 m2 m3 m4 q0 q1 w0 w1 w2 w3 ref_in
+ out0 out90 out180 out270 x0 div d clk_ref divout c0 quadclock_core
{decks.buffer_nodesets("xcore.xosc.")}
Cout0 out0 0 20f
Cout90 out90 0 20f
Cout180 out180 0 20f
Cout270 out270 0 20f
Cclk_ref clk_ref 0 2f
* reset from the bench, standing in for the sequencer
Vrst rst 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 15e-12:.6e} 0)
{logic_to_analog(names)}
Aadc [x0 d rst div] [dx0 dd drst ddiv] adc
.model adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
Alogic [dx0 dd drst ddiv] [{' '.join(outputs)}] logic_model
.model logic_model d_cosim simulation="{library}" delay={OUTPUT_DELAY}
.tran 1p {stop:.6e} 0 {self.max_step}
.control
set wr_singlescale
set wr_vecnames
run
let reached_ns = time[length(time)-1]*1e9
echo "reached_ns = $&reached_ns"
wrdata waves.txt {vectors}
.endc
.end
"""

    def transistor_loop(self, name, fine, gear, span, phase_error, save):
        """Every analog block on transistors, from the given codes.

        The reference starts phase_error periods after the second interpolator
        edge that follows the divider's release.
        """
        folder = spice.prepare_folder(self.base / name, self.corner)
        period = 1.0 / self.target
        parameters = self.presets(fine, gear=gear)
        # the model's output delay, half the 20 ps edge and the input's RC put
        # the crossing about 31 ps after the edge that started it, so the first
        # reference edge is aimed at the next interpolator edge, one cycle on
        parameters["REF_OFFSET_FS"] = int(round((REF_PERIOD - REF_LATENCY + phase_error * period) * 1e15))
        library = build_transistor_model(folder / "logic", parameters)
        release = 1.5e-9

        # the first interpolator edge comes about ten periods and the
        # interpolator's delay after the release
        first_estimate = release + 10 * period + 0.4e-9 + REF_PERIOD
        stop = first_estimate + phase_error * period + span
        spice.run(folder, self.transistor_deck(stop, library, release, save), name=name,
                  stop_ns=stop * 1e9, retry_step=(f"0 {self.max_step}\n", "0 0.97p\n"))
        time, data = measure.read_wrdata(folder / "waves.txt", save)
        reference = measure.crossings(time, data["v(ref_in)"], self.vdd / 2)
        if reference.size == 0:
            raise measure.MeasurementError("the reference never started")
        return time, data, reference[0], release

    def transistor(self):
        """Ten reference cycles started at the settled codes: count and sign."""
        fine = getattr(self, "settled_fine", self.fit["fine"])
        save = ["v(ref_in)", "v(div)", "v(d)", "v(divout)", "v(c0)"] + [f"v(m{index})" for index in range(5)]
        span = (TRANSISTOR_CYCLES + 0.6) * REF_PERIOD
        time, data, first_reference, release = self.transistor_loop("transistor", fine, 0, span, 0.0, save)
        period = 1.0 / self.target
        half = self.vdd / 2

        reference = measure.crossings(time, data["v(ref_in)"], half)
        reference = reference[reference >= first_reference - 20e-12]
        divider_edges = measure.crossings(time, data["v(div)"], half)
        differences = measure.pair_edges(reference, divider_edges)
        decisions = []
        for edge in reference:
            sample = edge + 0.75 * REF_PERIOD
            if sample > time[-1]:
                break
            decisions.append(1 if np.interp(sample, time, data["v(d)"]) > half else 0)
        differences = differences[:len(decisions)]
        signs = measure.sign_errors(differences, decisions, SIGN_THRESHOLD)

        clock_edges = measure.crossings(time, data["v(c0)"], half)
        out_edges = measure.crossings(time, data["v(divout)"], half)
        out_edges = out_edges[out_edges > release]
        moduli = []
        for edge in out_edges[:-1]:
            sample = edge + 2.0 * period
            bits = [np.interp(sample, time, data[f"v(m{index})"]) > half for index in range(5)]
            moduli.append(sum(int(bit) << index for index, bit in enumerate(bits)))
        counts = measure.count_errors(clock_edges, out_edges, moduli)
        self.report("transistor_cycles", len(decisions))
        self.report("transistor_judged_decisions", int(np.count_nonzero(np.abs(differences) > SIGN_THRESHOLD)))
        self.report("transistor_worst_difference_ps", float(np.max(np.abs(differences))) * 1e12)
        self.report("transistor_division_cycles", len(moduli))
        return counts, signs

    def full(self, span):
        """The whole loop on transistors from preset codes with a phase and frequency error."""
        start_fine = self.fit["fine"] + FREQUENCY_ERROR * self.target / self.fit["kdco"]
        self.report("full_start_fine_code", start_fine)
        save = ["v(ref_in)", "v(div)"]
        time, data, first_reference, _ = self.transistor_loop("full", start_fine, 3, span, PHASE_ERROR, save)
        half = self.vdd / 2
        reference = measure.crossings(time, data["v(ref_in)"], half)
        reference = reference[reference >= first_reference - 20e-12]
        divider_edges = measure.crossings(time, data["v(div)"], half)
        with open(self.base / "full_edges.csv", "w") as handle:
            handle.write("reference_s,difference_s\n")
            for edge, difference in zip(reference, measure.pair_edges(reference, divider_edges)):
                handle.write(f"{edge - first_reference:.6e},{difference:.6e}\n")
        lock = measure.lock_time(reference, divider_edges, WINDOW, start=first_reference, hold_cycles=HOLD_CYCLES)
        return lock, measure.hold(reference, divider_edges, HOLD_CYCLES)
