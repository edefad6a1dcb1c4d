# ------------------------------------------------------------------------------
# noise_budget.py: phase noise and jitter of the loop by source
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop_equations  # noqa: E402

LOW = 1e4
HIGH = 1e8
POINTS = 2000
REFERENCE_FLOOR_DBC = -150.0
INL_WINDOW = 4
OSCILLATOR_GROUPS = ("ring", "bias", "legs", "dac")
TERMS = ("aa", "ab", "bb", "ac")
ESTIMATE = ("estimate from simulated sensitivities and device noise, shaped by the loop's "
            "transfer functions")


class BudgetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# oscillator noise from the ISF and device noise
# ------------------------------------------------------------------------------
# A device's noise current i(t) = alpha(theta) n(t) moves the phase as
# dphi/dt = g(theta) i(t), with g the phase per unit charge at its node. The
# cycle's mean of g alpha carries low-frequency noise (flicker, and thermal
# near dc) and the rest of g alpha carries thermal noise folded from the
# harmonics. A source between a ring node and the rail acts through the
# node's g less the rail's, and the rail's part passes the rail pole P(f).
# Each group keeps four sums over its devices, in (rad/s)^2/Hz:
#   aa  node part squared   ab  node part times rail part   bb  rail part squared
#   ac  thermal noise from the harmonics
# so that the phase rate is aa - 2 Re(P) ab + |P|^2 bb + ac.
def empty_terms(frequencies):
    size = len(frequencies)
    return {term: np.zeros(size) for term in TERMS}


def _states(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 2 or not np.all(np.isfinite(array)) or np.any(array < 0):
        raise BudgetError(f"{name} must be a finite, non-negative table of states by frequency")
    return array


def add_node_source(terms, node_gain, rail_gain, flicker, white):
    """One device whose channel drives a ring node, at states spread evenly over a cycle.

    node_gain: phase per charge at the node in each state (rad/C); rail_gain:
    that of the rail when the device's other end is the rail, else 0;
    flicker, white: its noise current in each state, A^2/Hz by frequency.
    """
    node_gain = np.asarray(node_gain, dtype=float)
    flicker = _states(flicker, "flicker")
    white = _states(white, "white")
    if flicker.shape != white.shape or flicker.shape[0] != node_gain.size:
        raise BudgetError("gains, flicker and white noise differ in their number of states")
    slow, fast = np.sqrt(flicker), np.sqrt(white)
    node_slow = np.mean(node_gain[:, None] * slow, axis=0)
    rail_slow = rail_gain * np.mean(slow, axis=0)
    node_fast = np.mean(node_gain[:, None] * fast, axis=0)
    rail_fast = rail_gain * np.mean(fast, axis=0)
    terms["aa"] += node_slow ** 2 + node_fast ** 2
    terms["ab"] += node_slow * rail_slow + node_fast * rail_fast
    terms["bb"] += rail_slow ** 2 + rail_fast ** 2
    terms["ac"] += np.maximum(np.mean(node_gain[:, None] ** 2 * white, axis=0) - node_fast ** 2, 0.0)


def add_rail_source(terms, rail_gain, spectra):
    """One device whose noise current enters the rail (bias, band legs, DAC)."""
    spectra = _states(spectra, "rail noise")
    terms["bb"] += rail_gain ** 2 * np.mean(spectra, axis=0)


def _interpolate(frequencies, values, offsets):
    logs = np.log(frequencies)
    if np.all(values > 0):
        return np.exp(np.interp(np.log(offsets), logs, np.log(values)))
    return np.interp(np.log(offsets), logs, values)


def free_running(terms, frequencies, offsets, rail_pole):
    """One-sided phase noise S_phi (rad^2/Hz) of the free-running ring at the offsets."""
    frequencies = np.asarray(frequencies, dtype=float)
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise BudgetError("noise frequencies must rise")
    if offsets.min() < frequencies[0] * (1 - 1e-9) or offsets.max() > frequencies[-1] * (1 + 1e-9):
        raise BudgetError("offsets lie outside the simulated noise frequencies")
    for term in TERMS:
        if term not in terms:
            raise BudgetError(f"noise terms lack {term}")
        values = np.asarray(terms[term], dtype=float)
        if values.shape != frequencies.shape or not np.all(np.isfinite(values)):
            raise BudgetError(f"noise term {term} does not fit the frequencies")
    aa = _interpolate(frequencies, np.asarray(terms["aa"], dtype=float), offsets)
    bb = _interpolate(frequencies, np.asarray(terms["bb"], dtype=float), offsets)
    ac = _interpolate(frequencies, np.asarray(terms["ac"], dtype=float), offsets)
    scale = np.sqrt(np.asarray(terms["aa"], dtype=float) * np.asarray(terms["bb"], dtype=float))
    share = np.divide(np.asarray(terms["ab"], dtype=float), scale, out=np.zeros_like(scale),
                      where=scale > 0)
    ab = np.interp(np.log(offsets), np.log(frequencies), share) * np.sqrt(aa * bb)
    if rail_pole is None:
        pole = np.ones_like(offsets, dtype=complex)
    else:
        pole = 1 / (1 + 1j * offsets / rail_pole)
    rate = aa - 2 * pole.real * ab + np.abs(pole) ** 2 * bb + ac
    result = np.maximum(rate, 0.0) / (2 * math.pi * offsets) ** 2
    return result if result.size > 1 else float(result[0])


# ------------------------------------------------------------------------------
# loop-side sources
# ------------------------------------------------------------------------------
def quantization_variance(k_pq, input_rms=None):
    """Variance of the 1-bit quantizer's error for decisions of +-1.

    With K_PQ from equation 6 the error is uncorrelated with the input, so its
    variance is 1 - (K_PQ sigma)^2. Without the input's rms, a Gaussian input
    is taken, which gives 1 - 2/pi.
    """
    if input_rms is None:
        return 1 - 2 / math.pi
    value = 1 - (k_pq * input_rms) ** 2
    if not 0 <= value <= 1:
        raise BudgetError(f"K_PQ {k_pq:.4g} and input rms {input_rms:.4g} do not fit together")
    return value


def inl_variance(inl_steps, window=INL_WINDOW):
    """Worst variance of the INL over any window of adjacent codes, steps^2.

    In lock at an integer ratio the code dithers over a few neighbouring
    codes around an arbitrary point, so the worst window is taken.
    """
    inl = np.asarray(inl_steps, dtype=float)
    if inl.shape != (loop_equations.STEPS,) or not np.all(np.isfinite(inl)):
        raise BudgetError(f"INL must be {loop_equations.STEPS} finite values")
    padded = np.concatenate([inl, inl[:window - 1]])
    return float(max(np.var(padded[start:start + window]) for start in range(inl.size)))


def output_density(output, offsets, carrier):
    """Time error density (s^2/Hz, one-sided) of the output buffer's edges at the offsets.

    output: edge_jitter_s, the white rms jitter of its stages on each edge,
    which edges at the carrier spread as 2 sigma^2 / carrier; frequencies and
    coupled_s2_per_hz, the noise of its coupled input over the input's slew.
    """
    if output is None:
        raise BudgetError("the output buffer's jitter is needed")
    missing = [key for key in ("edge_jitter_s", "frequencies", "coupled_s2_per_hz") if key not in output]
    if missing:
        raise BudgetError(f"output buffer lacks {', '.join(missing)}")
    sigma = output["edge_jitter_s"]
    if sigma is None or not math.isfinite(sigma) or sigma < 0:
        raise BudgetError("the output buffer's edge jitter must be finite and not negative")
    if not math.isfinite(carrier) or carrier <= 0:
        raise BudgetError("the carrier must be positive")
    frequencies = np.asarray(output["frequencies"], dtype=float)
    density = np.asarray(output["coupled_s2_per_hz"], dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or density.shape != frequencies.shape:
        raise BudgetError("the coupled input's density does not fit its frequencies")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise BudgetError("the coupled input's frequencies must rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("the coupled input's density must be finite and not negative")
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if offsets.min() < frequencies[0] * (1 - 1e-9) or offsets.max() > frequencies[-1] * (1 + 1e-9):
        raise BudgetError("offsets lie outside the coupled input's frequencies")
    return 2 * sigma ** 2 / carrier + _interpolate(frequencies, density, offsets)


def integrate(values, frequencies):
    """Trapezoid integral over frequency."""
    if hasattr(np, "trapezoid"):
        return float(np.trapezoid(values, frequencies))
    return float(np.trapz(values, frequencies))


def _validate_sources(sources):
    for key in ("frequencies", "groups"):
        if key not in sources:
            raise BudgetError(f"sources lack {key}")
    for group in OSCILLATOR_GROUPS:
        if group not in sources["groups"]:
            raise BudgetError(f"sources lack the {group} group")
    return np.asarray(sources["frequencies"], dtype=float)


def _validate_loop(loop):
    needed = ("k_dco", "norm", "k_pq", "gear", "delay_cycles", "rail_pole", "ratio", "fref")
    missing = [key for key in needed if key not in loop]
    if missing:
        raise BudgetError(f"loop lacks {', '.join(missing)}")


# ------------------------------------------------------------------------------
# jitter
# ------------------------------------------------------------------------------
def jitter(sources, loop, k_pq, inl_steps, edge_jitter_s, output_buffer, pq_input_rms=None,
           reference_dbc=REFERENCE_FLOOR_DBC, low=LOW, high=HIGH, points=POINTS):
    """Integrated jitter from low to high, total and by source, in ps rms.

    sources: from noise.measure_sources; loop: a loop_equations.response
    result (its parameters are reused on the integration grid); k_pq: the
    quantizer gain, 1/s; inl_steps: 64 INL values in steps of T/64;
    edge_jitter_s: rms thermal jitter a reference cycle of the divider,
    retimer, interpolator and quantizer path at the quantizer's inputs;
    output_buffer: the output buffer's figures, as output_density takes them.
    """
    noise_frequencies = _validate_sources(sources)
    _validate_loop(loop)
    if k_pq <= 0 or not math.isfinite(k_pq):
        raise BudgetError("K_PQ must be positive")
    if abs(k_pq / loop["k_pq"] - 1) > 1e-9:
        raise BudgetError("K_PQ differs from the loop's")
    if edge_jitter_s is None or edge_jitter_s < 0 or not math.isfinite(edge_jitter_s):
        raise BudgetError("the edge path's thermal jitter is needed")
    if not 0 < low < high:
        raise BudgetError("the integration band must rise")

    offsets = np.geomspace(low, high, points)
    response = loop_equations.response(loop["k_dco"], loop["norm"], loop["k_pq"], loop["gear"],
                                       loop["delay_cycles"], loop["rail_pole"], loop["ratio"],
                                       loop["fref"], frequencies=offsets)
    transfers = response["transfers"]
    fref = loop["fref"]
    carrier = loop["ratio"] * fref
    z = np.exp(2j * math.pi * offsets / fref)
    differentiator = np.abs(1 - 1 / z) ** 2

    # oscillator groups
    spectra = {}
    leave = np.abs(transfers["oscillator"]) ** 2
    names = {"ring": "ring", "bias": "bias", "legs": "band_legs", "dac": "fine_dac"}
    for group, name in names.items():
        free = free_running(sources["groups"][group], noise_frequencies, offsets, loop["rail_pole"])
        spectra[name] = leave * free

    # time at the quantizer
    edge = np.abs(transfers["quantizer_time"]) ** 2
    spectra["fdc_quantization"] = edge * 2 * quantization_variance(k_pq, pq_input_rms) / (k_pq ** 2 * fref)
    spectra["edge_thermal"] = edge * 2 * edge_jitter_s ** 2 / fref
    # interpolator steps and code dither
    # Both modulators' errors are taken as white and uniform over one step. For
    # the MASH this bounds a fractional word; at an integer ratio its input is
    # only the LSB dither and it makes far less.
    steps = np.abs(transfers["interpolator"]) ** 2
    spectra["interpolator_inl"] = steps * 2 * inl_variance(inl_steps) / fref
    spectra["modulator"] = steps * 2 / 12 * differentiator / fref
    spectra["code_dither"] = np.abs(transfers["fine_code"]) ** 2 * 2 / 12 * differentiator / fref

    # reference
    spectra["reference"] = np.abs(transfers["reference"]) ** 2 * 2 * 10 ** (reference_dbc / 10)

    # output buffer
    # The buffer follows the ring, and the loop does not shape its noise. Its
    # time error is added at the output, outside every transfer.
    spectra["output_buffer"] = (2 * math.pi * carrier) ** 2 * output_density(output_buffer, offsets, carrier)

    # integrals
    by_source = {}
    for name, spectrum in spectra.items():
        by_source[name] = math.sqrt(integrate(spectrum, offsets)) / (2 * math.pi * carrier) * 1e12
    total = math.sqrt(sum(value ** 2 for value in by_source.values()))
    total_spectrum = sum(spectra.values())
    return {
        "total_ps": total,
        "by_source": by_source,
        "spectrum": {
            "frequencies": offsets,
            "by_source": {name: 10 * np.log10(np.maximum(value, 1e-300) / 2)
                          for name, value in spectra.items()},
            "total": 10 * np.log10(total_spectrum / 2),
        },
        "bandwidth_hz": response["bandwidth_hz"],
        "peaking_db": response["peaking_db"],
        "note": ESTIMATE,
    }


def integrate_jitter(frequencies, ssb_dbc, carrier):
    """Rms jitter in s of a single-sideband phase noise L(f) in dBc/Hz, by trapezoid."""
    frequencies = np.asarray(frequencies, dtype=float)
    ssb_dbc = np.asarray(ssb_dbc, dtype=float)
    if frequencies.shape != ssb_dbc.shape or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise BudgetError("frequencies must rise and match the spectrum")
    if not np.all(np.isfinite(ssb_dbc)):
        raise BudgetError("the spectrum has values that are not numbers")
    power = 2 * 10 ** (ssb_dbc / 10)
    return math.sqrt(integrate(power, frequencies)) / (2 * math.pi * carrier)


# ------------------------------------------------------------------------------
# supply noise
# ------------------------------------------------------------------------------
# White supply noise of density S (V/sqrt(Hz), one-sided) pushes the ring's
# frequency by K S, so S_phi(f) = (K S)^2 / f^2 in rad^2/Hz. Taken whole above
# the loop bandwidth f1 and removed below it, up to f2
#   sigma_t^2 = (K S)^2 (1/f1 - 1/f2) / (2 pi f0)^2
# Through the loop's own transfer from the oscillator (supply_jitter_in_loop)
# the trimmed 3 MHz loop passes about 2.3 times that power, because its high
# pass lets through part of the noise below f1 and peaks near it.
SUPPLY_LOW = 3e6
CARRIER = 4e9
JITTER_LIMIT = 5e-12

# the trimmed loop of the datasheet at ratio 16, with the slowest measured rail pole
DESIGN_LOOP = {"k_dco": 0.4e6, "norm": 256, "k_pq": 45 * CARRIER, "gear": 0, "delay_cycles": 2,
               "rail_pole": 15e9, "ratio": 16, "fref": loop_equations.FREF}


def _check_supply(pushing, density, carrier, low, high):
    if not math.isfinite(pushing) or pushing == 0:
        raise BudgetError("the pushing must be a non-zero number")
    if not 0 <= density < math.inf:
        raise BudgetError("the supply noise density must be a non-negative number")
    if not 0 < carrier < math.inf:
        raise BudgetError("the carrier must be positive")
    if not 0 < low < high < math.inf:
        raise BudgetError("the supply noise band must rise")


def supply_jitter(pushing, density, carrier=CARRIER, low=SUPPLY_LOW, high=HIGH):
    """Rms jitter in s from white supply noise of density V/sqrt(Hz) between low and high.

    pushing: frequency change per volt of the common supply, Hz/V, either sign.
    """
    _check_supply(pushing, density, carrier, low, high)
    return abs(pushing) * density * math.sqrt(1 / low - 1 / high) / (2 * math.pi * carrier)


def supply_jitter_in_loop(pushing, density, loop, low=LOW, high=HIGH, points=POINTS):
    """Rms jitter in s from white supply noise through the loop's transfer from the oscillator.

    loop: a loop_equations.response result, as jitter takes; the carrier is
    its ratio times its reference.
    """
    _validate_loop(loop)
    carrier = loop["ratio"] * loop["fref"]
    _check_supply(pushing, density, carrier, low, high)
    offsets = np.geomspace(low, high, points)
    response = loop_equations.response(loop["k_dco"], loop["norm"], loop["k_pq"], loop["gear"],
                                       loop["delay_cycles"], loop["rail_pole"], loop["ratio"],
                                       loop["fref"], frequencies=offsets)
    leave = np.abs(response["transfers"]["oscillator"]) ** 2
    spectrum = leave * (pushing * density / offsets) ** 2
    power = float(np.trapezoid(spectrum, offsets) if hasattr(np, "trapezoid") else np.trapz(spectrum, offsets))
    return math.sqrt(power) / (2 * math.pi * carrier)


def jitter_left(total, limit):
    """The jitter that a limit leaves beside a budget's sum, root-sum-square."""
    if not 0 <= total < math.inf or not 0 < limit < math.inf:
        raise BudgetError("the budget's sum and the limit must be non-negative numbers")
    if total >= limit:
        raise BudgetError(f"the budget's sum {total:.4g} leaves nothing of the limit {limit:.4g}")
    return math.sqrt(limit ** 2 - total ** 2)


def supply_noise_allowed(pushing, left, loop=None):
    """Density in V/sqrt(Hz) of white supply noise that takes up left seconds rms.

    Without loop the noise counts from SUPPLY_LOW to HIGH at CARRIER, with it
    through the loop's transfer (supply_jitter_in_loop).
    """
    if not 0 < left < math.inf:
        raise BudgetError("the jitter left must be positive")
    unit = supply_jitter(pushing, 1.0) if loop is None else supply_jitter_in_loop(pushing, 1.0, loop)
    return left / unit


# ------------------------------------------------------------------------------
# source names in plots
# ------------------------------------------------------------------------------
LABELS = {
    "ring": "ring devices", "bias": "bias reference", "band_legs": "band legs", "fine_dac": "fine DAC",
    "fdc_quantization": "FDC quantization", "interpolator_inl": "interpolator INL",
    "modulator": "modulator", "code_dither": "code dither", "edge_thermal": "edge path thermal",
    "reference": "reference", "output_buffer": "output buffer",
}


# ------------------------------------------------------------------------------
# command line: the supply noise that the jitter row leaves
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="noise_budget.py supply",
                                     description="white supply noise that the jitter row leaves room for")
    parser.add_argument("pushing", type=float, help="pushing of the common supply, MHz/mV")
    parser.add_argument("jitter", type=float, help="the jitter budget's sum, ps rms")
    if not argv or argv[0] != "supply":
        parser.print_usage(sys.stderr)
        return 2
    arguments = parser.parse_args(argv[1:])
    try:
        pushing = arguments.pushing * 1e9
        left = jitter_left(arguments.jitter * 1e-12, JITTER_LIMIT)
        through = supply_noise_allowed(pushing, left, DESIGN_LOOP)
        sharp = supply_noise_allowed(pushing, left)
    except BudgetError as error:
        print(f"noise_budget.py: {error}", file=sys.stderr)
        return 1
    print(f"jitter_left_ps = {left * 1e12:.4g}")
    print(f"supply_noise_nv_per_rthz = {through * 1e9:.4g}")
    print(f"supply_noise_sharp_cut_nv_per_rthz = {sharp * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
