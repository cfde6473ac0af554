"""Loop of the bandpass modulator: NTF mapping, clock timing, state space and coefficients."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal as scipy_signal

from kohma.capacitors import TRIM_MID, UNITS, a_capacitor, check_code, nominal_capacitors
from kohma.integrators import finite_gain_factors, integrators
from kohma.plan import FULL_SCALE, INTEGRATORS, DesignError
from kohma.tuning import capacitors


def prototype_ntf():
    """Second-order lowpass NTF (1 - z^-1)^2 as (numerator, denominator) in z^-1."""
    return np.array([1.0, -2.0, 1.0]), np.array([1.0])


def lowpass_to_bandpass(coefficients):
    """Substitute -z^-2 for z^-1 in a polynomial in z^-1."""
    coefficients = np.asarray(coefficients, dtype=float)
    mapped = np.zeros(2 * coefficients.size - 1)
    mapped[::2] = coefficients * (-1.0) ** np.arange(coefficients.size)
    return mapped


def target_ntf():
    numerator, denominator = prototype_ntf()
    return lowpass_to_bandpass(numerator), lowpass_to_bandpass(denominator)


@dataclass(frozen=True)
class Timing:
    name: str
    coupling_delay: int
    dac_delay: int
    third_tap: bool
    description: str


TIMINGS = {
    "late_dac": Timing(
        "late_dac", 1, 2, False,
        "resonator 2 samples resonator 1 in the same clock, DAC one clock late"),
    "third_tap": Timing(
        "third_tap", 2, 1, True,
        "resonator 2 samples resonator 1 a clock late, DAC at once, third tap into B2"),
    "inputs_only": Timing(
        "inputs_only", 2, 1, False,
        "resonator 2 samples resonator 1 a clock late, DAC at once, taps at the inputs only"),
}


CHOSEN_TIMING = TIMINGS["late_dac"]


@dataclass(frozen=True)
class Loop:
    """Per-clock coefficients. States are volts, the DAC gives +/- full_scale volts."""
    timing: Timing
    a1: float
    b1: float
    input1: float
    dac1: float
    coupling: float
    a2: float
    b2: float
    dac2: float
    dac3: float = 0.0
    quantizer_scale: float = 1.0
    full_scale: float = 1.0
    leak: tuple = (1.0, 1.0, 1.0, 1.0)
    gain: tuple = (1.0, 1.0, 1.0, 1.0)


def state_names(timing):
    names = list(INTEGRATORS)
    if timing.coupling_delay == 2:
        names.append("B1 held")
    if timing.dac_delay == 2:
        names.append("v held")
    return names


def cycle(loop, state, u, v, noise=(0.0, 0.0, 0.0, 0.0)):
    """One clock: the state after it, from the state before, the input and the last decision."""
    timing = loop.timing
    a1, b1, a2, b2 = state[:4]
    held = list(state[4:])
    b1_source = b1 if timing.coupling_delay == 1 else held.pop(0)
    decision = v if timing.dac_delay == 1 else held.pop(0)
    d = loop.full_scale * decision
    leak_a1, leak_b1, leak_a2, leak_b2 = loop.leak
    gain_a1, gain_b1, gain_a2, gain_b2 = loop.gain

    # B1 and A2 integrate in phase 1, A1 and B2 in phase 2
    b1_new = leak_b1 * b1 + gain_b1 * loop.b1 * a1 + noise[1]
    a2_new = leak_a2 * a2 + gain_a2 * (loop.coupling * b1_source - loop.a2 * b2 + loop.dac2 * d) + noise[2]
    a1_new = leak_a1 * a1 + gain_a1 * (loop.input1 * u - loop.a1 * b1_new - loop.dac1 * d) + noise[0]
    b2_new = leak_b2 * b2 + gain_b2 * (loop.b2 * a2_new + loop.dac3 * d) + noise[3]

    new = [a1_new, b1_new, a2_new, b2_new]
    if timing.coupling_delay == 2:
        new.append(b1)
    if timing.dac_delay == 2:
        new.append(v)
    return np.array(new, dtype=float)


def loop_matrices(loop):
    """s[n] = A s[n-1] + Bu u[n] + Bv v[n-1] + Bn noise[n], v[n] = C s[n] + e[n]."""
    size = len(state_names(loop.timing))
    zero = np.zeros(size)
    a = np.column_stack([cycle(loop, unit, 0.0, 0.0) for unit in np.eye(size)])
    bu = cycle(loop, zero, 1.0, 0.0)
    bv = cycle(loop, zero, 0.0, 1.0)
    bn = np.column_stack([cycle(loop, zero, 0.0, 0.0, noise=unit) for unit in np.eye(4)])
    c = np.zeros(size)
    c[3] = 1.0 / loop.quantizer_scale
    return a, bu, bv, bn, c


def tidy(numerator, denominator, tolerance=1e-12):
    """Drop rounding residue and common z^-1 factors, and make the denominator monic."""
    numerator = np.array(numerator, dtype=float)
    denominator = np.array(denominator, dtype=float)
    scale = max(np.max(np.abs(numerator)), np.max(np.abs(denominator)))
    numerator[np.abs(numerator) < tolerance * scale] = 0.0
    denominator[np.abs(denominator) < tolerance * scale] = 0.0
    if denominator[0] == 0:
        raise DesignError("the loop has no direct path from e to v, the NTF is not proper")
    numerator, denominator = numerator / denominator[0], denominator / denominator[0]
    while numerator.size > 1 and denominator.size > 1 and numerator[-1] == 0 and denominator[-1] == 0:
        numerator, denominator = numerator[:-1], denominator[:-1]
    while denominator.size > 1 and denominator[-1] == 0:
        denominator = denominator[:-1]
    while numerator.size > 1 and numerator[-1] == 0:
        numerator = numerator[:-1]
    return numerator, denominator


def loop_ntf(loop):
    """NTF of a loop as (numerator, denominator) in z^-1, with the quantizer taken as unit gain."""
    a, _, bv, _, c = loop_matrices(loop)
    loop_num, loop_den = scipy_signal.ss2tf(a, bv.reshape(-1, 1), c.reshape(1, -1), np.zeros((1, 1)))

    # both polynomials have the state count as degree in z, so they read as z^-1 polynomials as they stand
    return tidy(loop_den, loop_den - loop_num[0])


def loop_stf(loop):
    """STF for an input in units of full scale, as (numerator, denominator) in z^-1."""
    a, bu, bv, _, c = loop_matrices(loop)
    loop_num, loop_den = scipy_signal.ss2tf(a, bv.reshape(-1, 1), c.reshape(1, -1), np.zeros((1, 1)))
    input_num, _ = scipy_signal.ss2tf(a, bu.reshape(-1, 1) * loop.full_scale, c.reshape(1, -1),
                                      np.zeros((1, 1)))

    # the input enters in the same clock, one z ahead of the decision
    shifted = np.append(input_num[0][1:], 0.0)
    return tidy(shifted, loop_den - loop_num[0])


def zeros_poles(numerator, denominator):
    length = max(numerator.size, denominator.size)
    numerator = np.pad(numerator, (0, length - numerator.size))
    denominator = np.pad(denominator, (0, length - denominator.size))
    return np.roots(numerator) if np.any(numerator[1:]) else np.zeros(length - 1), \
        np.roots(denominator) if np.any(denominator[1:]) else np.zeros(length - 1)


def max_pole_radius(loop):
    _, poles = zeros_poles(*loop_ntf(loop))
    return float(np.max(np.abs(poles))) if poles.size else 0.0


def check_ntf(numerator, denominator, zero_tolerance=1e-6, pole_radius=0.1):
    """Raise DesignError unless the NTF has its zeros at +/- j and every pole within pole_radius."""
    zeros, poles = zeros_poles(np.asarray(numerator, float), np.asarray(denominator, float))
    if poles.size and np.max(np.abs(poles)) > pole_radius:
        raise DesignError(
            f"NTF pole at radius {np.max(np.abs(poles)):.4f}, above {pole_radius}"
            + (" (unstable)" if np.max(np.abs(poles)) >= 1 - 1e-9 else ""))
    near_j = np.sum(np.abs(zeros - 1j) < zero_tolerance)
    near_minus_j = np.sum(np.abs(zeros + 1j) < zero_tolerance)
    if zeros.size != 4 or near_j != 2 or near_minus_j != 2:
        raise DesignError(f"NTF zeros {np.round(zeros, 6).tolist()} are not a double pair at +/- j")
    return zeros, poles


def normalised_loop(timing):
    """Unscaled coefficients (a = 1, b = 2, g = 1) that place every NTF pole at the origin."""
    if timing.name == "late_dac":
        return Loop(timing, a1=1.0, b1=2.0, input1=0.25, dac1=0.25, coupling=1.0,
                    a2=1.0, b2=2.0, dac2=1.0)
    if timing.name == "third_tap":
        return Loop(timing, a1=1.0, b1=2.0, input1=0.25, dac1=0.25, coupling=1.0,
                    a2=1.0, b2=2.0, dac2=1.0, dac3=-2.0)
    raise DesignError(f"timing {timing.name} has no coefficients that reach (1 + z^-2)^2")


def random_loops(timing, count, seed=0, span=4.0):
    """Loops with random taps, a and b (a*b = 2 kept), for a search over coefficient space."""
    rng = np.random.default_rng(seed)
    loops = []
    for _ in range(count):
        a1, a2 = np.exp(rng.uniform(-math.log(span), math.log(span), 2))
        input1, dac1, coupling, dac2 = rng.uniform(-span, span, 4)
        dac3 = rng.uniform(-span, span) if timing.third_tap else 0.0
        loops.append(Loop(timing, a1=a1, b1=2 / a1, input1=input1, dac1=dac1, coupling=coupling,
                          a2=a2, b2=2 / a2, dac2=dac2, dac3=dac3))
    return loops


def realised_loop(codes=(TRIM_MID, TRIM_MID), cap_errors=None, ota_gain=None, open_bits=((), ()),
                  corner="tt"):
    """Loop coefficients of the circuit; codes=None gives the ideal ratios with a*b = 2 exactly."""
    if codes is None:
        if cap_errors or any(open_bits):
            raise DesignError("codes=None means the ideal loop, which takes no capacitor errors or open bits")
        return nominal_loop(ota_gain, corner)
    if len(codes) != 2 or len(open_bits) != 2:
        raise DesignError("codes and open_bits need one entry for each resonator")
    codes = tuple(check_code(c) for c in codes)
    caps = capacitors(corner, cap_errors)
    a1 = a_capacitor(caps, 1, codes[0], open_bits[0])
    a2 = a_capacitor(caps, 2, codes[1], open_bits[1])
    parts = integrators(caps, codes)
    factors = [finite_gain_factors(i, ota_gain, corner) for i in parts]
    nominal = nominal_loop()
    return Loop(
        CHOSEN_TIMING,
        a1=a1 / caps["Cfa1"], b1=caps["Cb1"] / caps["Cfb1"],
        input1=caps["Cin1"] / caps["Cfa1"], dac1=caps["Cin1"] / caps["Cfa1"],
        coupling=caps["Cc2"] / caps["Cfa2"], a2=a2 / caps["Cfa2"], b2=caps["Cb2"] / caps["Cfb2"],
        dac2=caps["Cd2"] / caps["Cfa2"],
        quantizer_scale=nominal.quantizer_scale, full_scale=FULL_SCALE,
        leak=tuple(f[0] for f in factors), gain=tuple(f[1] for f in factors))


def nominal_loop(ota_gain=None, corner="tt"):
    """The chosen loop with the ideal unit-count ratios, so a*b = 2 in both resonators."""
    u = UNITS
    a2, dac2 = u["Ca2"] / u["Cfa2"], u["Cd2"] / u["Cfa2"]
    factors = [(1.0, 1.0)] * 4
    if ota_gain is not None:
        factors = [finite_gain_factors(i, ota_gain, corner) for i in integrators(nominal_capacitors(corner))]
    return Loop(
        CHOSEN_TIMING,
        a1=u["Ca1"] / u["Cfa1"], b1=u["Cb1"] / u["Cfb1"],
        input1=u["Cin1"] / u["Cfa1"], dac1=u["Cin1"] / u["Cfa1"],
        coupling=u["Cc2"] / u["Cfa2"], a2=a2, b2=u["Cb2"] / u["Cfb2"], dac2=dac2,
        # B2 per unit of the bitstream, the scale at which the NTF is (1 + z^-2)^2
        quantizer_scale=FULL_SCALE * dac2 / a2, full_scale=FULL_SCALE,
        leak=tuple(f[0] for f in factors), gain=tuple(f[1] for f in factors))


def ntf():
    """NTF of the realised loop as (numerator, denominator) in z^-1."""
    return loop_ntf(nominal_loop())


def stf():
    return loop_stf(nominal_loop())


def ntf_zeros_poles():
    return zeros_poles(*ntf())
