# ------------------------------------------------------------------------------
# cosim_smoke.py: builds the d_cosim library, checks ports and host
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import loop   # noqa: E402
import spice  # noqa: E402

BUILD = ROOT / "build" / "rtl" / "cosim"
RUN = ROOT / "build" / "runs" / "rtl-cosim-tt"
DECK = ROOT / "tests" / "rtl" / "cosim_smoke.sp"
SCRIPT = ROOT / "tests" / "cases" / "host_track.txt"
SAMPLES = 45
STOP_NS = 182
D_BITS = 0x9E3779B97F4A7C15

# values that the script writes before TRACK
BAND_SET = 5
N_INT = 15
PHASE_SET = 17
TRACK_STATE = 6
LOAD_STATE = 11

OUT_BITS = (["m4", "m3", "m2", "m1", "m0", "q1", "q0", "w3", "w2", "w1", "w0"]
            + [f"t{index}" for index in range(14, -1, -1)]
            + [f"b{index}" for index in range(5, -1, -1)])
CONTROL_BITS = ["band3", "band2", "band1", "band0", "bias_en", "ring_en", "oe", "buffer_hold", "div_rst", "lock"]
VECTORS = {"out_vec": OUT_BITS, "control_vec": CONTROL_BITS}

results = []


def check(name, ok, detail=""):
    results.append(ok)
    print(f"PASS {name}" if ok else f"FAIL {name}: {detail}")


def sources():
    return ([ROOT / "rtl" / "quadclock_cosim.v", ROOT / "model" / "blocks" / "host.v"]
            + sorted((ROOT / "rtl").glob("*.sv")))


def build():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    command = ["ngspice", "vlnggen", "--", "--timing"] + [str(path) for path in sources()]
    start = time.monotonic()
    result = subprocess.run(command, cwd=BUILD, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    (BUILD / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = BUILD / "quadclock_cosim.so"
    check("vlnggen_builds", result.returncode == 0 and library.exists(),
          f"see {BUILD / 'vlnggen.log'}")
    print(f"compile_s = {elapsed:.1f}")
    return library if library.exists() else None


# ------------------------------------------------------------------------------
# deck, filled in from the library's own port order
# ------------------------------------------------------------------------------
def d_points():
    points = [f"0 {{vdd*{D_BITS & 1}}}"]
    for k in range(1, 64):
        at = 2 + 4 * (k - 1)
        before, after = (D_BITS >> (k - 1)) & 1, (D_BITS >> k) & 1
        points.append(f"{at}n {{vdd*{before}}} {at + 0.015:.3f}n {{vdd*{after}}}")
    return " ".join(points)


def deck_text(order):
    # d_cosim takes one output list, the library's vectors one after another
    digital, analog = [], []
    for name, msb, lsb in order:
        bits = VECTORS[name]
        if msb - lsb + 1 != len(bits):
            raise spice.SimulationError(f"{name}: {msb - lsb + 1} bits in the library, {len(bits)} expected")
        digital += [f"{bit}_d" for bit in bits]
        analog += bits
    loads = "\n".join(f"Cl_{bit:8s} {bit:8s} 0  1f" for bit in analog)
    samples = []
    for k in range(SAMPLES):
        at = 3.5 + 4 * k
        samples.append(f"let at = floor({at}e-9 / grid + 0.5)")
        for name, bits in VECTORS.items():
            for piece in range(0, len(bits), 16):
                part = bits[piece:piece + 16]
                terms = " + ".join(f"(v({bit})[at] gt 0.35) * {1 << (len(part) - 1 - i)}"
                                   for i, bit in enumerate(part))
                samples.append(f"let value = {terms}")
                samples.append(f'echo "{name}_{k}_{piece} = $&value"')
    text = DECK.read_text()
    for marker, value in (("@D_POINTS@", d_points()), ("@OUTPUT_VECTORS@", "[" + " ".join(digital) + "]"),
                          ("@DIGITAL_OUTPUTS@", " ".join(digital)), ("@ANALOG_OUTPUTS@", " ".join(analog)),
                          ("@LOADS@", loads), ("@STOP_NS@", str(STOP_NS)), ("@SAMPLES@", "\n".join(samples))):
        text = text.replace(marker, value)
    return text


def cosim_samples(library):
    try:
        order = loop.port_order(library, "outputs")
        print("output vectors in library order: " + " ".join(name for name, _, _ in order))
        text = deck_text(order)
    except spice.SimulationError as error:
        check("library_ports", False, str(error))
        return None, ""
    check("library_ports", True)
    spice.prepare_folder(RUN, spice.corners()["tt"])
    shutil.copy(library, RUN / library.name)
    shutil.copy(SCRIPT, RUN / "host_script.txt")
    start = time.monotonic()
    try:
        log = spice.run(RUN, text, name="cosim_smoke", stop_ns=STOP_NS)
    except spice.SimulationError as error:
        check("deck_runs", False, str(error))
        return None, ""
    print(f"deck_s = {time.monotonic() - start:.1f}")
    found = spice.values(log)
    samples = []
    for k in range(SAMPLES):
        words = []
        for name, bits in VECTORS.items():
            word = 0
            for piece in range(0, len(bits), 16):
                key = f"{name}_{k}_{piece}"
                if key not in found:
                    check("deck_prints_samples", False, f"{key} missing")
                    return None, log
                width = len(bits[piece:piece + 16])
                word = (word << width) | int(found[key])
            words.append(word)
        samples.append(tuple(words))
    return samples, log


def icarus_samples():
    folder = BUILD / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SCRIPT, folder / "host_script.txt")
    vvp = folder / "reference.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), f"-Ptb_cosim_reference.SAMPLES={SAMPLES}",
               f"-Ptb_cosim_reference.D_BITS=64'h{D_BITS:016x}",
               str(ROOT / "tests" / "rtl" / "tb_cosim_reference.sv")] + [str(path) for path in sources()]
    subprocess.run(command, check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, check=True, capture_output=True,
                          text=True).stdout
    return [(int(out), int(control)) for out, control in
            re.findall(r"^sample_\d+ = (\d+) (\d+)", text, re.MULTILINE)]


def main():
    library = build()
    samples, log = cosim_samples(library) if library else (None, "")
    if samples:
        reference = icarus_samples()
        mismatched = [k for k, (ours, theirs) in enumerate(zip(samples, reference)) if ours != theirs]
        check("cosim_matches_icarus", len(reference) == SAMPLES and not mismatched,
              f"{len(reference)} Icarus samples, differing at {mismatched[:5]}")

        # hand checks: the armed presets, then the TRACK outputs
        armed = [k for k, (out, control) in enumerate(samples)
                 if out >> 27 == N_INT and (out >> 21) & 0x3F == PHASE_SET and control & 0x2]
        check("presets_during_divider_reset", bool(armed), "no sample with the loaded modulus and code")
        out, control = samples[-1]
        check("track_controls", control >> 6 == BAND_SET and control & 0x36 == 0x30,
              f"control {control:010b}")

        # the decisions are a fixed pattern, so the loop never locks and the outputs stay gated
        gated = [k for k, (_, control) in enumerate(samples) if control & 0x9]
        check("outputs_gated_without_lock", not gated, f"oe or lock set in samples {gated}")
        for k in (0, SAMPLES - 1):
            out, control = samples[k]
            print(f"  sample {k}: modulus {out >> 27} code {(out >> 21) & 0x3F} therm {(out >> 6) & 0x7FFF:04x} "
                  f"binary {out & 0x3F} band {control >> 6} bias {control >> 5 & 1} ring {control >> 4 & 1} "
                  f"oe {control >> 3 & 1} hold {control >> 2 & 1} div_rst {control >> 1 & 1} lock {control & 1}")

        # the host's status lines, in femtoseconds, LOAD then TRACK
        states = [(int(at), int(value, 16) >> 1 & 0xF)
                  for at, value in re.findall(r"^host (\d+) status ([0-9a-f]{4})$", log, re.MULTILINE)]
        order = [state for _, state in states]
        check("host_status_lines", LOAD_STATE in order and TRACK_STATE in order
              and order.index(LOAD_STATE) < order.index(TRACK_STATE)
              and all(10e6 < at < STOP_NS * 1e6 for at, _ in states),
              f"states {states}")
    passed = sum(results)
    print(f"cosim_smoke: {passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
