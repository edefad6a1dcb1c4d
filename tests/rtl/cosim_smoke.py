# ------------------------------------------------------------------------------
# cosim_smoke.py: builds the d_cosim library and checks its bit mapping
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

BUILD = ROOT / "build" / "rtl" / "cosim"
RUN = ROOT / "build" / "runs" / "rtl-cosim-tt"
DECK = ROOT / "tests" / "rtl" / "cosim_smoke.sp"
STOP_NS = 25

# presets away from every default, so a -G that is lost shows
PARAMS = {
    "N_INT": 15,
    "N_FRAC": 262144,
    "PHASE_PRESET": 5,
    "GEAR_PRESET": 1,
    "FINE_PRESET": 330 * 64 + 17,
    "BAND_PRESET": 6,
    "NORM": 4095,
}

# ------------------------------------------------------------------------------
# hand computation
# ------------------------------------------------------------------------------
# Fraction 0.25 gives 16 steps a cycle and a zero MASH input, K_FB is 2:
# phase = code + 15*64 + 16 +- 2, modulus = phase // 64, code = phase % 64.
# Sample 0 is in reset; d at the six edges is 1 0 1 1 0 0. Moduli 15 and 16
# set every modulus bit both ways, and the codes do the same for q and w.
HAND = [(15, 5), (15, 23), (15, 37), (15, 55), (16, 9), (15, 23), (15, 37)]
PRESET_THERM = 0x001F
PRESET_BINARY = 10

results = []


def check(name, ok, detail=""):
    results.append(ok)
    print(f"PASS {name}" if ok else f"FAIL {name}: {detail}")


def fields(word):
    return {
        "modulus": word >> 27,
        "code": (word >> 21) & 0x3F,
        "therm": (word >> 6) & 0x7FFF,
        "binary": word & 0x3F,
    }


def build():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    sources = [ROOT / "rtl" / "quadclock_cosim.v"] + sorted((ROOT / "rtl").glob("*.sv"))
    command = ["ngspice", "vlnggen", "--"]
    command += [f"-G{key}={value}" for key, value in PARAMS.items()]
    command += [str(path) for path in sources]
    start = time.monotonic()
    result = subprocess.run(command, cwd=BUILD, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    (BUILD / "vlnggen.log").write_text(result.stdout + result.stderr)
    library = BUILD / "quadclock_cosim.so"
    check("vlnggen_builds", result.returncode == 0 and library.exists(),
          f"see {BUILD / 'vlnggen.log'}")
    print(f"compile_s = {elapsed:.1f}")
    print("build: cd build/rtl/cosim && " + " ".join(command[:2]) + " " +
          " ".join(command[2:]).replace(str(ROOT) + "/", "../../../"))
    return library if library.exists() else None


def cosim_words(library):
    spice.prepare_folder(RUN, spice.corners()["tt"])
    shutil.copy(library, RUN / library.name)
    start = time.monotonic()
    try:
        text = spice.run(RUN, DECK.read_text(), name="cosim_smoke", stop_ns=STOP_NS)
    except spice.SimulationError as error:
        check("deck_runs", False, str(error))
        return None
    print(f"deck_s = {time.monotonic() - start:.1f}")
    found = spice.values(text)
    words = []
    for k in range(len(HAND)):
        high, low = found.get(f"word_high_{k}"), found.get(f"word_low_{k}")
        if high is None or low is None:
            check("deck_prints_words", False, f"word {k} missing")
            return None
        words.append((int(high) << 16) | int(low))
    return words


def icarus_words():
    vvp = BUILD / "reference.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp)]
    command += [f"-Ptb_cosim_reference.{key}={value}" for key, value in PARAMS.items()]
    command += [str(ROOT / "tests" / "rtl" / "tb_cosim_reference.sv"), str(ROOT / "rtl" / "quadclock_cosim.v")]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(command, check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    return [int(value) for value in re.findall(r"^word_\d+ = (\d+)", text, re.MULTILINE)]


def main():
    library = build()
    words = cosim_words(library) if library else None
    if words:
        for k, (word, (modulus, code)) in enumerate(zip(words, HAND)):
            got = fields(word)
            check(f"cosim_hand_sample_{k}", got["modulus"] == modulus and got["code"] == code,
                  f"modulus {got['modulus']} code {got['code']}, expected {modulus} and {code}")
            print(f"  sample {k}: word {word:08x} modulus {got['modulus']} q {got['code'] >> 4} "
                  f"w {got['code'] & 15} therm {got['therm']:04x} binary {got['binary']}")
        preset = fields(words[0])
        check("cosim_preset_segments", preset["therm"] == PRESET_THERM and preset["binary"] == PRESET_BINARY,
              f"therm {preset['therm']:04x} binary {preset['binary']}")
        reference = icarus_words()
        check("cosim_matches_icarus", reference == words,
              "ngspice " + " ".join(f"{w:08x}" for w in words)
              + " against Icarus " + " ".join(f"{w:08x}" for w in reference))
    passed = sum(results)
    print(f"cosim_smoke: {passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
