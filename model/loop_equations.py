# ------------------------------------------------------------------------------
# loop_equations.py: FDC loop gain, closed loop and noise transfers
# ------------------------------------------------------------------------------
"""Reference-rate model of the loop of Talegaonkar et al., "A 5 GHz Digital
Fractional-N PLL Using a 1-bit Delta-Sigma Frequency-to-Digital Converter in
65 nm CMOS" (Section II, equations 3 to 9, and Section III-A, equations 10 to
15), with the gains, delays and word lengths of this design.

The design departs from the paper in five places, and each is written into
the equations below. A decision moves the edge compared two reference edges
later instead of one, so the FDC's denominator is 1 - z^-1 + K_PQ T_PQ z^-2.
The phase error counts 2^gear interpolator steps of T/64 for each decision and
the filter's gains are in DAC LSB per step, so K_FB drops out of the loop
gain. The integral path adds the phase error of the same cycle, with no z^-1.
A decision reaches the filter's registers one cycle after it is made and the
DAC one cycle later again. The ring's rail puts a first-order pole between
the DAC and the frequency.
"""
import math

import numpy as np

FREF = 250e6
STEPS = 64

# The quantizer retimes D on the falling REF edge, loop_filter takes it at the
# next CK_DIV edge and dco_control registers the code one edge later, so the
# DAC moves two reference cycles after the decision.
DELAY_CYCLES = 2

# 148/256 (0.578) in the arithmetic of loop_filter.sv, 3.0 MHz after trim
K_P = 148 / 256
K_I = 2.0 ** -8
NORM_UNITY = 256


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# FDC (Section II)
# ------------------------------------------------------------------------------
def feedback_gain(gear):
    """K_FB in periods of the oscillator: 2^gear interpolator steps."""
    if int(gear) != gear or not 0 <= gear <= 3:
        raise LoopError(f"gear {gear} outside 0..3")
    return 2.0 ** gear / STEPS


def fdc_denominator(z, k_pq, t_pq, latency=2):
    """1 - z^-1 + K_PQ T_PQ z^-L; L = 1 gives the paper's 1 - (1 - K_PQ T_PQ) z^-1."""
    return 1 - 1 / z + k_pq * t_pq * z ** (-latency)


def stf(z, k_pq, t_pq, latency=2):
    """Equation 3: decision per second of period error."""
    return k_pq / z / fdc_denominator(z, k_pq, t_pq, latency)


def ntf(z, k_pq, t_pq, latency=2):
    """Equation 4: decision per unit of quantization error."""
    return (1 - 1 / z) / fdc_denominator(z, k_pq, t_pq, latency)


def quantizer_gain(differences):
    """Equation 6: K_PQ = E{sgn(dt) dt} / E{dt^2} from quantizer input samples."""
    samples = np.asarray(differences, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise LoopError("quantizer gain needs at least two finite samples")
    power = float(np.mean(samples ** 2))
    if power <= 0:
        raise LoopError("quantizer input is zero throughout")
    return float(np.mean(np.abs(samples))) / power


def stf_pole(k_pq, k_fb, t_dco, t_ref=1 / FREF):
    """Equation 8: the FDC's -3 dB pole, rad/s."""
    return k_pq * k_fb * t_dco / t_ref


def interpolator_quantizer_gain(bits, t_dco):
    """Equation 9: upper bound of K_PQ with an interpolator of the given bits."""
    return 2.0 ** (bits + 1) / t_dco


def fdc_stable(k_pq, t_pq, latency=2):
    """Whether the FDC's own loop has every pole inside the unit circle."""
    coefficients = np.zeros(latency + 1)
    coefficients[0] = 1.0
    coefficients[1] -= 1.0
    coefficients[latency] += k_pq * t_pq
    return bool(np.all(np.abs(np.roots(coefficients)) < 1.0))


# ------------------------------------------------------------------------------
# loop gain (Section III-A)
# ------------------------------------------------------------------------------
def filter_gains(norm):
    """K_P and K_I in DAC LSB per interpolator step, scaled by the trim's NORM/256."""
    if norm <= 0:
        raise LoopError(f"norm {norm} must be positive")
    scale = norm / NORM_UNITY
    return K_P * scale, K_I * scale


def rail_response(z, rail_pole, t_ref=1 / FREF):
    """Mean frequency over a reference cycle for a code held through the cycle.

    The DAC step reaches the frequency through the rail's first-order pole, so
    the cycle's mean is (1 - c + (c - a) z^-1) / (1 - a z^-1), with
    a = exp(-T_REF / tau) and c = tau (1 - a) / T_REF.
    """
    if rail_pole is None or math.isinf(rail_pole):
        return np.ones_like(z)
    if rail_pole <= 0:
        raise LoopError(f"rail pole {rail_pole} must be positive")
    tau = 1 / (2 * math.pi * rail_pole)
    a = math.exp(-t_ref / tau)
    c = tau * (1 - a) / t_ref
    return ((1 - c) + (c - a) / z) / (1 - a / z)


def loop_gain(z, k_dco, norm, k_pq, gear, delay_cycles, rail_pole, ratio, fref=FREF):
    """Equations 10 and 11 with this design's blocks.

    LG(z) = T_REF^2 K_DCO / N * P(z) z^-d * 2^gear / (1 - z^-1) * STF(z) * H(z),
    H(z) = K_P + K_I / (1 - z^-1), where d is the delay from a decision to the DAC
    and STF carries the cycle over which the new frequency acts.
    """
    if k_dco <= 0 or k_pq <= 0 or ratio <= 0:
        raise LoopError("K_DCO, K_PQ and the ratio must be positive")
    if int(delay_cycles) != delay_cycles or delay_cycles < 0:
        raise LoopError(f"delay {delay_cycles} must be a whole number of cycles")
    t_ref = 1 / fref
    t_dco = t_ref / ratio
    k_fb = feedback_gain(gear)
    k_p, k_i = filter_gains(norm)
    accumulator = 2.0 ** gear / (1 - 1 / z)
    dlf = k_p + k_i / (1 - 1 / z)
    dco = t_ref ** 2 * k_dco / ratio * rail_response(z, rail_pole, t_ref) * z ** (-delay_cycles)
    return dco * accumulator * stf(z, k_pq, k_fb * t_dco) * dlf


def loop_gain_continuous(s, k_dco, norm, k_pq, gear, ratio, fref=FREF):
    """Equation 12 with this design's gains (no delay and no rail pole)."""
    t_ref = 1 / fref
    k_fb = feedback_gain(gear)
    k_p, k_i = filter_gains(norm)
    k_i_paper, k_p_paper = k_i * 2.0 ** gear, k_p * 2.0 ** gear
    zero = 1 + s * t_ref * k_p_paper / k_i_paper
    pole = 1 + s * t_ref / (k_pq * k_fb * t_ref / ratio)
    return k_dco * k_i_paper / (t_ref * k_fb) * zero / (s ** 2 * pole)


def unity_gain(k_dco, norm, gear=0):
    """Equation 13: omega_u = K_DCO K_P / K_FB, rad/s, with K_P acting on the sum of D."""
    k_p, _ = filter_gains(norm)
    return k_dco * k_p * 2.0 ** gear / feedback_gain(gear)


# ------------------------------------------------------------------------------
# closed loop and noise transfers
# ------------------------------------------------------------------------------
def frequency_grid(fref=FREF, low=1e3, points=4000):
    return np.geomspace(low, fref / 2, points)


def minus_3db(frequencies, magnitude):
    """First frequency where |G| falls through 1/sqrt(2), interpolated in log f.

    The first crossing is taken because the FDC's own resonance can lift |G|
    above the level again near K_PQ T_PQ = 1, far above the loop's bandwidth.
    """
    level = 1 / math.sqrt(2)
    above = magnitude >= level
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise LoopError("the closed loop never falls 3 dB inside the grid")
    index = crossings[0]
    low, high = magnitude[index], magnitude[index + 1]
    share = (low - level) / (low - high)
    return float(np.exp(np.log(frequencies[index])
                        + share * (np.log(frequencies[index + 1]) - np.log(frequencies[index]))))


def phase_margin(frequencies, gain):
    """180 degrees plus the loop gain's phase where its magnitude first falls through 1."""
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise LoopError("the loop gain never falls through unity inside the grid")
    index = below[0]
    share = (math.log(magnitude[index])) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
    phase = np.unwrap(np.angle(gain))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    crossing = math.exp(math.log(frequencies[index])
                        + share * (math.log(frequencies[index + 1]) - math.log(frequencies[index])))
    margin = 180.0 + math.degrees(crossing_phase)
    margin = (margin + 180.0) % 360.0 - 180.0
    return margin, crossing


def response(k_dco, norm, k_pq, gear, delay_cycles, rail_pole, ratio, fref=FREF, frequencies=None):
    """Closed-loop figures and the transfer of every noise source to the output phase.

    Transfers (equation 15, with this design's blocks), each to the oscillator's
    phase in rad:
      reference        from reference phase in rad at fref          N G
      quantizer_time   from time at the quantizer's inputs, s        w0 G
      interpolator     from interpolator steps (T/64)                2 pi / 64 G
      oscillator       from the free-running oscillator's phase      1 - G
      fine_code        from fine-code error in LSB                   2 pi K_DCO T_REF P / (1 - z^-1) (1 - G)
    """
    grid = frequency_grid(fref)
    frequencies = grid if frequencies is None else np.asarray(frequencies, dtype=float)
    if np.any(frequencies <= 0) or np.any(frequencies >= fref / 2 * (1 + 1e-12)):
        raise LoopError("frequencies must lie between 0 and fref/2")
    t_ref = 1 / fref
    t_dco = t_ref / ratio
    k_fb = feedback_gain(gear)
    if not fdc_stable(k_pq, k_fb * t_dco):
        raise LoopError(f"the FDC loop is unstable with K_PQ T_PQ = {k_pq * k_fb * t_dco:.3g}")

    # figures on the dense grid, transfers at the frequencies asked for
    dense = loop_gain(np.exp(2j * math.pi * grid * t_ref), k_dco, norm, k_pq, gear, delay_cycles,
                      rail_pole, ratio, fref)
    magnitude = np.abs(dense / (1 + dense))
    margin, crossing = phase_margin(grid, dense)
    z = np.exp(2j * math.pi * frequencies * t_ref)
    gain = loop_gain(z, k_dco, norm, k_pq, gear, delay_cycles, rail_pole, ratio, fref)
    closed = gain / (1 + gain)
    omega = 2 * math.pi * ratio * fref
    return {
        "bandwidth_hz": minus_3db(grid, magnitude),
        "peaking_db": float(max(20 * np.log10(np.max(magnitude)), 0.0)),
        "phase_margin_deg": margin,
        "unity_gain_hz": crossing,
        "stf_pole_hz": stf_pole(k_pq, k_fb, t_dco, t_ref) / (2 * math.pi),
        "frequencies": frequencies,
        "loop_gain": gain,
        "closed_loop": closed,
        "transfers": {
            "reference": ratio * closed,
            "quantizer_time": omega * closed,
            "interpolator": 2 * math.pi / STEPS * closed,
            "oscillator": 1 - closed,
            "fine_code": 2 * math.pi * k_dco * t_ref * rail_response(z, rail_pole, t_ref)
                         / (1 - 1 / z) * (1 - closed),
        },
        "fref": fref,
        "ratio": ratio,
        "k_dco": k_dco,
        "norm": norm,
        "k_pq": k_pq,
        "gear": gear,
        "delay_cycles": delay_cycles,
        "rail_pole": rail_pole,
    }


def nominal_norm(k_dco, target=0.4e6):
    """The trim's whole-number multiplier that brings K_DCO to the gains' reference."""
    if k_dco <= 0:
        raise LoopError("K_DCO must be positive")
    return int(round(NORM_UNITY * target / k_dco))
