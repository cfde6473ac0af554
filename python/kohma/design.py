"""Loop design of the 2.5 MHz bandpass modulator: NTF, coefficients, capacitors, trim, OTA targets and noise."""

import argparse
import functools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy import signal as scipy_signal

FS_HZ = 10e6
CENTRE_HZ = 2.5e6
BAND_HZ = 50e3
OSR = FS_HZ / (2 * BAND_HZ)

# references and swing, differential volts
VCM = 1.65
VREFP = 2.15
VREFN = 1.15
FULL_SCALE = VREFP - VREFN

SETTLING_WINDOW_S = 45e-9
SETTLING_ERROR = 1e-3
BOLTZMANN = 1.380649e-23

CORNERS = {
    "tt": {"temp_c": 27.0, "carea": 1.0},
    "ss_hot": {"temp_c": 85.0, "carea": 1.1},
    "ff_cold": {"temp_c": -40.0, "carea": 0.9},
}


class DesignError(ValueError):
    pass


# OTA swing: differential output range with more than 60 dB of incremental
# gain, from PDK=ihp-sg13g2 PYTHONPATH=python python3 -m kohma.swing --samples 40
# on build/xschem/ota.spice (schematic, input common mode at VCM)
OTA_SWING_MEASURED = {"tt": 1.684, "ss_hot": 1.691, "ff_cold": 1.489}
OTA_SWING_MISMATCH = {"tt": (1.292, 0.1413), "ss_hot": (1.382, 0.1528), "ff_cold": (1.217, 0.1464)}
OTA_CM_OFFSET_SIGMA_V = 0.029

# the unit counts below scale every state to this swing
REFERENCE_SWING = 1.0


def usable_swing(swings, cm_offset_sigma_v=OTA_CM_OFFSET_SIGMA_V, sigmas=3.0):
    """Least swing over the corners less the output common-mode offset, as (corner, volts).

    The offset moves both outputs the same way, so the output that moves
    towards its edge reaches it when the differential output is twice the
    offset short of the figure measured without mismatch.
    """
    if not swings:
        raise DesignError("no corner to compare")
    for corner, value in swings.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise DesignError(f"swing at {corner} must be a positive number, got {value!r}")
    if not (math.isfinite(cm_offset_sigma_v) and cm_offset_sigma_v >= 0):
        raise DesignError(f"common-mode offset sigma {cm_offset_sigma_v!r} V must be a non-negative number")
    corner = min(swings, key=lambda name: swings[name])
    usable = swings[corner] - 2 * sigmas * cm_offset_sigma_v
    if usable <= 0:
        raise DesignError(f"the offset leaves no swing at {corner}")
    return corner, usable


SWING_CORNER, OTA_SWING = usable_swing(OTA_SWING_MEASURED)
RESONATOR1_SCALE = OTA_SWING / REFERENCE_SWING

def check_corner(corner):
    if corner not in CORNERS:
        raise DesignError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return CORNERS[corner]


# prototype and mapping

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


# loop timing and state space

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


INTEGRATORS = ("A1", "B1", "A2", "B2")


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


# capacitors

# MIM figures from the PDK's ngspice capacitor models. The area density is
# cap_carea, which the capacitor corner library sets per corner, and the
# perimeter density is CJSW of the cmim_core model. Mismatch is agauss 1 %
# divided by the square root of the area in um2, for every cap_cmim instance.
MIM_AREA_FF_PER_UM2 = 1.5
MIM_PERIMETER_FF_PER_UM = 0.04
MIM_MISMATCH_PCT_UM = 1.0
MIM_MIN_WIDTH_UM = 1.14
MIM_MIN_AREA_UM2 = 1.30
GRID_UM = 0.005

MAIN_UNIT_SIDE_UM = 4.03
TRIM_BITS = 5
TRIM_CODES = 2 ** TRIM_BITS
TRIM_MID = 16


def mim_capacitance(width_um, length_um, corner="tt"):
    """cap_cmim in fF."""
    if not (width_um > 0 and length_um > 0):
        raise DesignError(f"MIM size {width_um} x {length_um} um is not positive")
    carea = MIM_AREA_FF_PER_UM2 * check_corner(corner)["carea"]
    return carea * width_um * length_um + MIM_PERIMETER_FF_PER_UM * 2 * (width_um + length_um)


def smallest_mim_side():
    """Smallest square on the grid that meets MIM.a (width) and MIM.f (area)."""
    steps = math.ceil(MIM_MIN_WIDTH_UM / GRID_UM - 1e-9)
    while (steps * GRID_UM) ** 2 < MIM_MIN_AREA_UM2 - 1e-12:
        steps += 1
    return round(steps * GRID_UM, 6)


TRIM_UNIT_SIDE_UM = smallest_mim_side()


def mim_side_for(capacitance_ff):
    """Side of a square cap_cmim of the given value at tt."""
    if not capacitance_ff > 0:
        raise DesignError(f"capacitor of {capacitance_ff} fF is not positive")
    a, b = MIM_AREA_FF_PER_UM2, 4 * MIM_PERIMETER_FF_PER_UM
    return (-b + math.sqrt(b * b + 4 * a * capacitance_ff)) / (2 * a)


def mismatch_sigma(area_um2):
    """Relative sigma of one cap_cmim instance."""
    return MIM_MISMATCH_PCT_UM / 100 / math.sqrt(area_um2)


# unit counts of the main array, with the unit at MAIN_UNIT_SIDE_UM; resonator 1's
# states are scaled up by RESONATOR1_SCALE with the same integrating capacitors,
# so its input and DAC capacitor grows and the coupling into A2 shrinks by it
UNITS = {
    "Cin1": 3 * RESONATOR1_SCALE, "Ca1": 20, "Cfa1": 16, "Cb1": 16, "Cfb1": 10,
    "Cc2": 5 / RESONATOR1_SCALE, "Cd2": 3, "Ca2": 20, "Cfa2": 16, "Cb2": 16, "Cfb2": 10,
}
SPLIT_CAPACITORS = ("Cin1", "Cc2")
ROLES = {
    "Cin1": "input and DAC into A1",
    "Ca1": "B1 into A1, sets a1 (fixed part)",
    "Cfa1": "A1 feedback",
    "Cb1": "A1 into B1, sets b1",
    "Cfb1": "B1 feedback",
    "Cser1": "trim series capacitor, resonator 1",
    "Ctrim1": "trim unit, resonator 1",
    "Cc2": "B1 into A2",
    "Cd2": "DAC into A2",
    "Ca2": "B2 into A2, sets a2 (fixed part)",
    "Cfa2": "A2 feedback",
    "Cb2": "A2 into B2, sets b2",
    "Cfb2": "B2 feedback",
    "Cser2": "trim series capacitor, resonator 2",
    "Ctrim2": "trim unit, resonator 2",
}
CAPACITOR_NAMES = tuple(ROLES)
TRIM_SERIES_UNITS = TRIM_CODES - 1


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise DesignError(f"trim code must be an integer, got {code!r}")
    if not 0 <= code < TRIM_CODES:
        raise DesignError(f"trim code {code} lies outside 0..{TRIM_CODES - 1}")
    return int(code)


def trim_capacitance(code, unit, series, open_bits=(), node_parasitic=0.0):
    """Capacitance that the trim branch adds to the a capacitor.

    Every unit of the array switches between the branch input (bit set) and
    VCM (bit clear), so the series capacitor sees the same total at every code
    and the steps stay even. An open bit is connected to neither.
    """
    code = check_code(code)
    if not (unit > 0 and series > 0):
        raise DesignError(f"trim unit {unit} fF and series capacitor {series} fF must be positive")
    if node_parasitic < 0:
        raise DesignError(f"trim node parasitic {node_parasitic} fF is negative")
    for bit in open_bits:
        if bit not in range(TRIM_BITS):
            raise DesignError(f"trim bit {bit} does not exist")
    on = sum(2 ** bit for bit in range(TRIM_BITS) if code >> bit & 1 and bit not in open_bits)
    connected = sum(2 ** bit for bit in range(TRIM_BITS) if bit not in open_bits)
    return series * on * unit / (series + connected * unit + node_parasitic)


def check_errors(errors):
    errors = dict(errors or {})
    for name, value in errors.items():
        if name not in CAPACITOR_NAMES:
            raise DesignError(f"unknown capacitor {name!r}, expected one of {', '.join(CAPACITOR_NAMES)}")
        if isinstance(value, bool) or not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise DesignError(f"error of {name} must be a finite number, got {value!r}")
        if value <= -1:
            raise DesignError(f"error {value:+.3f} leaves {name} zero or negative")
    return errors


def nominal_capacitors(corner="tt"):
    """Every capacitor in fF before the fixed part of a is centred."""
    unit = mim_capacitance(MAIN_UNIT_SIDE_UM, MAIN_UNIT_SIDE_UM, corner)
    trim = mim_capacitance(TRIM_UNIT_SIDE_UM, TRIM_UNIT_SIDE_UM, corner)
    caps = {name: count * unit for name, count in UNITS.items()}
    for r in (1, 2):
        caps[f"Ctrim{r}"] = trim
        caps[f"Cser{r}"] = TRIM_SERIES_UNITS * trim
    return caps


# trim centring: the fixed part of a is raised by the pull that finite gain and
# settling cause at tt, so that mid code is nominal there
@functools.lru_cache(maxsize=None)
def a_fixed_part():
    """Fixed part of each a capacitor in fF at tt."""
    caps = nominal_capacitors("tt")
    pull = resonator_pull(tt_pull_sources())
    parts = {}
    for r in (1, 2):
        at_mid = trim_capacitance(TRIM_MID, caps[f"Ctrim{r}"], caps[f"Cser{r}"])
        parts[r] = caps[f"Ca{r}"] / (1 + pull[r]) - at_mid
    return parts


def unit_split(capacitance_ff):
    """A capacitor at tt as whole main units and the side of one odd square capacitor (0 if none)."""
    unit = mim_capacitance(MAIN_UNIT_SIDE_UM, MAIN_UNIT_SIDE_UM)
    smallest = mim_capacitance(TRIM_UNIT_SIDE_UM, TRIM_UNIT_SIDE_UM)
    whole = math.floor(capacitance_ff / unit + 1e-9)
    rest = capacitance_ff - whole * unit
    if rest < 1e-6 * unit:
        return whole, 0.0
    if rest < smallest:
        whole -= 1
        rest += unit
    return whole, round(mim_side_for(rest) / GRID_UM) * GRID_UM


def split_capacitance(whole, side, corner="tt"):
    unit = mim_capacitance(MAIN_UNIT_SIDE_UM, MAIN_UNIT_SIDE_UM, corner)
    return whole * unit + (mim_capacitance(side, side, corner) if side else 0.0)


def a_fixed_split(resonator):
    """Fixed part of a as whole main units and the side of one odd square capacitor."""
    return unit_split(a_fixed_part()[resonator])


def fractional_split(name):
    unit = mim_capacitance(MAIN_UNIT_SIDE_UM, MAIN_UNIT_SIDE_UM)
    return unit_split(UNITS[name] * unit)


def capacitors(corner="tt", errors=None):
    """Every capacitor in fF at a corner, with relative errors applied by name."""
    errors = check_errors(errors)
    caps = nominal_capacitors(corner)
    for r in (1, 2):
        caps[f"Ca{r}"] = split_capacitance(*a_fixed_split(r), corner)
    for name in SPLIT_CAPACITORS:
        caps[name] = split_capacitance(*fractional_split(name), corner)
    for name, value in errors.items():
        caps[name] *= 1 + value
    for name, value in caps.items():
        if not value > 0:
            raise DesignError(f"capacitor {name} is {value} fF")
    return caps


def a_capacitor(caps, resonator, code, open_bits=(), node_parasitic=0.0):
    r = resonator
    return caps[f"Ca{r}"] + trim_capacitance(code, caps[f"Ctrim{r}"], caps[f"Cser{r}"],
                                             open_bits, node_parasitic)


def a_times_b(caps, resonator, code, open_bits=(), node_parasitic=0.0):
    r = resonator
    return (a_capacitor(caps, r, code, open_bits, node_parasitic) / caps[f"Cfa{r}"]
            * caps[f"Cb{r}"] / caps[f"Cfb{r}"])


def notch_hz(ab):
    cosine = 1 - ab / 2
    if not -1 <= cosine <= 1:
        raise DesignError(f"a*b = {ab} puts the resonator off the unit circle")
    return math.acos(cosine) * FS_HZ / (2 * math.pi)


# summing nodes, loads and finite gain

# switches are hv nmos, l = 0.45 um, 16 um wide per pF of the capacitor they
# serve; R_on and node capacitance of an 8 um switch at VCM come from ngspice
# operating-point and 1 MHz AC runs (python3 -m kohma.design --switches)
SWITCH_UM_PER_PF = 16.0
SWITCH_REFERENCE_UM = 8.0
SWITCH_RON_OHM = {"tt": 466.3, "ss_hot": 666.3, "ff_cold": 310.3}
SWITCH_OFF_FF = {"tt": 4.74, "ss_hot": 4.87, "ff_cold": 4.60}
SWITCH_ON_FF = {"tt": 10.20, "ss_hot": 10.04, "ff_cold": 10.39}

# the OTA as built after review finding C1 (23 devices); its bench load is 0.71 pF a side
OTA_BENCH_LOAD_FF = 710.0
OTA_TAIL_UA = 100.0

# gain and GBW from signoff sim signoff/modulator.toml ota --schematic --corner C
# (schematic) and from the same run without --schematic (extracted); AVDD current
# from the operating point of build/xschem/ota_tb.spice
OTA_AS_BUILT = {
    "tt": {"gain_db": 69.3, "gbw_hz": 114.1e6, "extracted_gain_db": 69.31, "extracted_gbw_hz": 107.5e6,
           "current_ua": 255.6},
    "ss_hot": {"gain_db": 68.8, "gbw_hz": 101.8e6, "extracted_gain_db": 68.78, "extracted_gbw_hz": 95.6e6,
               "current_ua": 254.5},
    "ff_cold": {"gain_db": 69.5, "gbw_hz": 129.8e6, "extracted_gain_db": 69.45, "extracted_gbw_hz": 122.6e6,
                "current_ua": 257.0},
}

# input and output capacitance a side and the slew rate of the schematic OTA,
# from python3 -m kohma.design --ota-figures --ota build/xschem/ota.spice
OTA_INPUT_FF = {"tt": 78.7, "ss_hot": 75.2, "ff_cold": 83.0}
OTA_OUTPUT_FF = {"tt": 33.1, "ss_hot": 33.2, "ff_cold": 33.4}
OTA_SLEW_V_PER_US = 105.7

# summing-node wiring, the same in the model and in the settling deck
SUMMING_WIRING_FF = 40.0

# Each output can take half the tail current, which predicts 141 V/us in the
# bench load. In closed loop the OTA averages 105.7 V/us over 10 to 90 % of a
# 2 V step at ss_hot, so we derate by that ratio.
SLEW_DERATING = OTA_SLEW_V_PER_US / (OTA_TAIL_UA * 1e-6 / (OTA_BENCH_LOAD_FF * 1e-15) / 1e6)


@dataclass(frozen=True)
class Integrator:
    name: str
    feedback: float
    inputs: tuple
    load: float


def integrators(caps, code=(TRIM_MID, TRIM_MID)):
    """Each integrator's feedback, summing-node inputs and the sampling load it drives, in fF."""
    a1 = a_capacitor(caps, 1, code[0])
    a2 = a_capacitor(caps, 2, code[1])
    return (
        Integrator("A1", caps["Cfa1"], (caps["Cin1"], a1), caps["Cb1"]),
        Integrator("B1", caps["Cfb1"], (caps["Cb1"],), a1),
        Integrator("A2", caps["Cfa2"], (caps["Cc2"], a2, caps["Cd2"]), caps["Cb2"]),
        Integrator("B2", caps["Cfb2"], (caps["Cb2"],), a2),
    )


def switch_width(capacitance_ff):
    return SWITCH_UM_PER_PF * capacitance_ff / 1000


def summing_parasitic(integrator, corner="tt"):
    """OTA input and wiring, plus the on and off switch of every branch on the node."""
    per_um = (SWITCH_ON_FF[corner] + SWITCH_OFF_FF[corner]) / SWITCH_REFERENCE_UM
    switches = per_um * sum(switch_width(c) for c in integrator.inputs)
    return OTA_INPUT_FF[corner] + SUMMING_WIRING_FF + switches


def output_load(integrator, beta, corner="tt"):
    """Load on each OTA output in its integrating phase."""
    switch = SWITCH_ON_FF[corner] / SWITCH_REFERENCE_UM * switch_width(integrator.load)
    return integrator.load + switch + OTA_OUTPUT_FF[corner] + integrator.feedback * (1 - beta)


def feedback_factor(integrator, corner="tt"):
    total = integrator.feedback + sum(integrator.inputs) + summing_parasitic(integrator, corner)
    return integrator.feedback / total


def switch_rc(corner):
    """R_on C of a branch through its two switches; the same for every branch because widths follow C."""
    ron_pf = SWITCH_RON_OHM[corner] * SWITCH_REFERENCE_UM / SWITCH_UM_PER_PF
    return 2 * ron_pf * 1e-12


def switch_tau(corner):
    """Switch pole that makes the two-pole model match the transistor-level settling runs.

    It is several times the switch R_on C, because the summing node kicks by a
    few hundred mV and the nmos switch loses most of its overdrive. It is
    scaled to other corners with R_on at VCM.
    """
    return fitted_switch_tau() * SWITCH_RON_OHM[corner] / SWITCH_RON_OHM["ss_hot"]


def finite_gain_factors(integrator, ota_gain, corner="tt"):
    """Leak and gain of a stray-insensitive integrator whose OTA has DC gain ota_gain (V/V)."""
    if ota_gain is None:
        return 1.0, 1.0
    if not (math.isfinite(ota_gain) and ota_gain > 1):
        raise DesignError(f"OTA gain {ota_gain!r} V/V must be a finite number above 1")
    cf = integrator.feedback
    held = 1 + (1 + summing_parasitic(integrator, corner) / cf) / ota_gain
    loaded = held + sum(integrator.inputs) / cf / ota_gain
    return held / loaded, 1 / loaded


# settling

def two_pole_error(time_s, tau_amp, tau_switch):
    """Remaining fraction of a step through two real poles."""
    if abs(tau_amp - tau_switch) < 1e-3 * tau_amp:
        tau_switch = tau_amp * 0.999
    return (tau_amp * math.exp(-time_s / tau_amp) - tau_switch * math.exp(-time_s / tau_switch)) \
        / (tau_amp - tau_switch)


def time_constants(error):
    """Single-pole time constants to settle within error."""
    if not 0 < error < 1:
        raise DesignError(f"settling error {error} must lie between 0 and 1")
    return math.log(1 / error)


def settling_tau(beta, gbw_hz):
    """Closed-loop time constant of an integrator, tau = 1 / (2 pi beta GBW)."""
    if not (0 < beta <= 1 and gbw_hz > 0):
        raise DesignError(f"feedback factor {beta} and GBW {gbw_hz} Hz are out of range")
    return 1 / (2 * math.pi * beta * gbw_hz)


def gbw_for_window(beta, window_s=SETTLING_WINDOW_S, error=SETTLING_ERROR):
    """Single-pole GBW that settles within error in the window, switches ignored."""
    return time_constants(error) / (2 * math.pi * beta * window_s)


def step_response(step_v, gm, slew, integrator, corner, tau_switch=None):
    """Amplifier and switch poles, the slewing time and the part of the step left to settle linearly."""
    beta = feedback_factor(integrator, corner)
    load = output_load(integrator, beta, corner) * 1e-15
    tau_amp = load / (beta * gm)
    tau_sw = switch_tau(corner) if tau_switch is None else tau_switch
    linear_span = slew * (tau_amp + tau_sw)
    slewing = max(0.0, step_v / slew - (tau_amp + tau_sw))
    start = min(step_v, linear_span)
    return tau_amp, tau_sw, slewing, start


def settling_time(step_v, gm, slew, integrator, corner, error=SETTLING_ERROR, tau_switch=None):
    """Slewing then two-pole linear settling of one output step to within error of it."""
    tau_amp, tau_sw, slewing, start = step_response(step_v, gm, slew, integrator, corner, tau_switch)
    target = error * step_v / start
    if two_pole_error(0.0, tau_amp, tau_sw) <= target:
        return slewing
    linear = optimize.brentq(lambda t: two_pole_error(t, tau_amp, tau_sw) - target, 0.0,
                             60 * (tau_amp + tau_sw))
    return slewing + linear


def settling_error(window_s, step_v, gm, slew, integrator, corner, tau_switch=None):
    """Error left at the end of the window, as a fraction of the step."""
    tau_amp, tau_sw, slewing, start = step_response(step_v, gm, slew, integrator, corner, tau_switch)
    remaining = window_s - slewing
    if remaining <= 0:
        return 1.0
    return start / step_v * two_pole_error(remaining, tau_amp, tau_sw)


def ota_drive(tail_ua, integrator, corner="ss_hot"):
    """gm and slew rate of the OTA as built with every current scaled to the given tail."""
    scale = tail_ua / OTA_TAIL_UA
    return as_built_gm(corner) * scale, as_built_slew(integrator, corner) * scale


def as_built_gm(corner):
    return 2 * math.pi * OTA_AS_BUILT[corner]["gbw_hz"] * OTA_BENCH_LOAD_FF * 1e-15


def as_built_slew(integrator, corner):
    beta = feedback_factor(integrator, corner)
    load = output_load(integrator, beta, corner) * 1e-15
    return SLEW_DERATING * OTA_TAIL_UA * 1e-6 / load


def required_tail(step_v, integrator, corner="ss_hot", window_s=SETTLING_WINDOW_S):
    """Least tail current (uA) whose OTA slews and settles the step within the window."""
    def margin(tail_ua):
        gm, slew = ota_drive(tail_ua, integrator, corner)
        return settling_time(step_v, gm, slew, integrator, corner) - window_s
    return optimize.brentq(margin, 5.0, 5000.0, xtol=0.01)


# transistor-level settling runs

@dataclass(frozen=True)
class SettlingCase:
    """One integrator, one branch, stepped by step V at its output; measured is the error at 45 ns."""
    label: str
    sampling: float
    feedback: float
    load: float
    step: float
    corner: str = "ss_hot"
    switch_um_per_pf: float = SWITCH_UM_PER_PF
    ideal_switches: bool = False
    ibias_ua: float = 10.0
    measured: float = None
    fit: bool = False


# errors at 45 ns from python3 -m kohma.design --settling --ota build/xschem/ota.spice
# (the scaled cases were run on their own with measure_settling),
# the schematic OTA after review finding C1 (197 s)
SETTLING_RUNS = (
    SettlingCase("A1, inputs lumped", 575, 400, 400, 1.218, measured=5.05e-4, fit=True),
    SettlingCase("B1", 400, 250, 500, 1.342, measured=1.160e-3, fit=True),
    SettlingCase("A2, inputs lumped", 700, 400, 400, 0.923, measured=9.39e-4, fit=True),
    SettlingCase("OTA bench integrator", 500, 250, 500, 2.0, measured=4.033e-3, fit=True),
    SettlingCase("B1, 100 ohm switches", 400, 250, 500, 1.342, ideal_switches=True, measured=2.55e-4),
    SettlingCase("OTA bench integrator, 100 ohm switches", 500, 250, 500, 2.0, ideal_switches=True,
                 measured=1.222e-3),
    SettlingCase("B1, switches 32 um/pF", 400, 250, 500, 1.342, switch_um_per_pf=32.0, measured=1.024e-3),
    SettlingCase("B1, IBIAS 13 uA", 400, 250, 500, 1.342, ibias_ua=13.0, measured=3.91e-4),
    SettlingCase("B1", 400, 250, 500, 1.342, corner="tt", measured=2.17e-4),
    SettlingCase("B1", 400, 250, 500, 1.342, corner="ff_cold", measured=2.0e-5),
    SettlingCase("A1 scaled, inputs lumped", 600, 400, 400, 1.594, measured=8.94e-4),
    SettlingCase("B1 scaled", 400, 250, 500, 1.785, measured=1.749e-3),
    SettlingCase("A1 scaled, IBIAS 12 uA", 600, 400, 400, 1.594, ibias_ua=12.0, measured=3.76e-4),
    SettlingCase("B1 scaled, IBIAS 12 uA", 400, 250, 500, 1.785, ibias_ua=12.0, measured=8.18e-4),
    SettlingCase("B1 scaled, IBIAS 13 uA", 400, 250, 500, 1.785, ibias_ua=13.0, measured=5.86e-4),
    SettlingCase("B1 scaled, IBIAS 14 uA", 400, 250, 500, 1.785, ibias_ua=14.0, measured=4.32e-4),
    SettlingCase("B1 scaled", 400, 250, 500, 1.785, corner="tt", measured=3.58e-4),
    SettlingCase("A2, inputs lumped, IBIAS 12 uA", 690, 400, 400, 0.936, ibias_ua=12.0, measured=4.22e-4),
    SettlingCase("A2, inputs lumped", 690, 400, 400, 0.936, measured=8.89e-4),
)


def case_integrator(case):
    scale = check_corner(case.corner)["carea"]
    return Integrator(case.label, case.feedback * scale, (case.sampling * scale,), case.load * scale)


def case_error(case, tau_switch=None):
    """Two-pole and slewing estimate of one settling case with the OTA as built."""
    part = case_integrator(case)
    drive = case.ibias_ua / 10.0
    if case.ideal_switches:
        tau_switch = 2 * 100.0 * case.sampling * 1e-15
    return settling_error(SETTLING_WINDOW_S, case.step, as_built_gm(case.corner) * drive,
                          as_built_slew(part, case.corner) * drive, part, case.corner, tau_switch)


@functools.lru_cache(maxsize=None)
def fitted_switch_tau():
    """Mean switch pole over the ss_hot runs with real switches, each fitted on its own."""
    fits = []
    for case in SETTLING_RUNS:
        if case.fit:
            fits.append(optimize.brentq(lambda tau: case_error(case, tau) - case.measured, 1e-12, 50e-9))
    return float(np.mean(fits))


MOS_LIBRARIES = {"tt": "mos_tt", "ss_hot": "mos_ss", "ff_cold": "mos_ff"}


def settling_deck(case, ota_netlist):
    """ngspice deck: one sampling branch, two clocks, the second transfer held for 600 ns."""
    corner = check_corner(case.corner)
    scale = corner["carea"]
    gain = case.sampling / case.feedback
    first, second = -case.step / 2 / gain, case.step / gain
    sampling_width = case.switch_um_per_pf * case.sampling / 1000
    load_width = case.switch_um_per_pf * case.load / 1000

    def switch(name, a, b, phase, width):
        if case.ideal_switches:
            return f"s{name} {a} {b} {phase} 0 ideal"
        return f"x{name} {a} {phase} {b} 0 sg13_hv_nmos w={max(width, 0.5):.2f}u l=0.45u ng=1"

    lines = [
        f"* integrator settling, {case.label}, {case.corner}",
        f".lib cornerMOShv.lib {MOS_LIBRARIES[case.corner]}",
        f".temp {corner['temp_c']:g}",
        f".include {ota_netlist}",
        "vdd avdd 0 3.3",
        f"vcm vcm 0 {VCM}",
        f"ib avdd ib {case.ibias_ua:g}u",
        "vph1 ph1 0 pwl(0 0 1n 3.3 46n 3.3 47n 0 100n 0 101n 3.3 146n 3.3 147n 0)",
        "vph2 ph2 0 pwl(0 0 50n 0 51n 3.3 96n 3.3 97n 0 150n 0 151n 3.3 800n 3.3)",
        f"vip inp 0 pwl(0 {VCM + first / 2} 99n {VCM + first / 2} 100n {VCM + second / 2})",
        f"vin inn 0 pwl(0 {VCM - first / 2} 99n {VCM - first / 2} 100n {VCM - second / 2})",
        "xota avdd 0 sp sn op on vcm ib ota",
    ]
    for side, source, summing, output in (("p", "inp", "sn", "op"), ("n", "inn", "sp", "on")):
        lines += [
            switch(f"1{side}", source, f"b{side}", "ph1", sampling_width),
            switch(f"2{side}", f"t{side}", "vcm", "ph1", sampling_width),
            switch(f"3{side}", f"b{side}", "vcm", "ph2", sampling_width),
            switch(f"4{side}", f"t{side}", summing, "ph2", sampling_width),
            f"cs{side} b{side} t{side} {case.sampling * scale:g}f",
            f"cf{side} {summing} {output} {case.feedback * scale:g}f",
            f"cw{side} {summing} 0 {SUMMING_WIRING_FF:g}f",
            switch(f"5{side}", output, f"lb{side}", "ph2", load_width),
            switch(f"6{side}", f"lt{side}", "vcm", "ph2", load_width),
            f"cl{side} lb{side} lt{side} {case.load * scale:g}f",
        ]

        # 1 G to VCM on floating nodes gives an operating point; it leaks nothing in 800 ns
        lines += [f"r{node}{side} {node}{side} vcm 1g" for node in ("b", "t", "lb", "lt")]
        lines.append(f"rs{side} {summing} vcm 1g")
    lines += [
        ".model ideal sw vt=1.65 vh=0.1 ron=100 roff=1e12",
        ".control",
        "set num_threads=1",
        "tran 0.02n 760n 0 0.02n",
        "let vo = v(op) - v(on)",
        "meas tran start find vo at=96n",
        "meas tran window find vo at=196n",
        "meas tran final find vo at=750n",
        "echo RESULT $&start $&window $&final",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_settling(output):
    """Error at the end of the window, as a fraction of the step, from the deck's RESULT line."""
    found = re.search(r"^RESULT\s+(\S+)\s+(\S+)\s+(\S+)\s*$", output, re.MULTILINE)
    if not found:
        raise DesignError("no RESULT line in the ngspice output")
    try:
        start, window, final = (float(value) for value in found.groups())
    except ValueError:
        raise DesignError(f"unreadable RESULT line: {found.group(0)!r}") from None
    if final == start:
        raise DesignError("the integrator did not step")
    return abs(window - final) / abs(final - start)


def kit_environment():
    if shutil.which("ngspice") is None:
        raise DesignError("ngspice is not on the PATH")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.exists():
        raise DesignError(f"{kit} is missing")
    return kit, dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root), OMP_NUM_THREADS="1")


def measure_settling(cases=SETTLING_RUNS, ota_netlist="build/xschem/ota.spice"):
    netlist = Path(ota_netlist).resolve()
    if not netlist.exists():
        raise DesignError(f"{netlist} is missing; make build/xschem/ota.spice first")
    kit, env = kit_environment()
    results = []
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, Path(work) / ".spiceinit")
        for case in cases:
            (Path(work) / "settling.spice").write_text(settling_deck(case, netlist))
            run = subprocess.run(["ngspice", "-b", "settling.spice"], cwd=work, env=env,
                                 capture_output=True, text=True, timeout=1800)
            if run.returncode != 0:
                raise DesignError(f"ngspice failed on {case.label}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
            results.append(parse_settling(run.stdout))
    return results


def linear_settling_pull(corner, caps=None):
    """Linear settling error of each integrator with the OTA as built, switches included."""
    caps = caps or nominal_capacitors(corner)
    gm = as_built_gm(corner)
    result = {}
    for integrator in integrators(caps):
        beta = feedback_factor(integrator, corner)
        load = output_load(integrator, beta, corner) * 1e-15
        result[integrator.name] = two_pole_error(SETTLING_WINDOW_S, load / (beta * gm), switch_tau(corner))
    return result


# resonance with finite gain and settling

def resonator_pull(sources, caps=None):
    """Relative change of the effective a*b of each resonator.

    sources holds the corner, the OTA gain in V/V (or None) and the settling
    error of each integrator.
    """
    corner = sources["corner"]
    caps = caps or nominal_capacitors(corner)
    parts = {i.name: i for i in integrators(caps)}
    pulls = {}
    for r, (first, second) in ((1, ("A1", "B1")), (2, ("A2", "B2"))):
        leak_a, gain_a = finite_gain_factors(parts[first], sources["ota_gain"], corner)
        leak_b, gain_b = finite_gain_factors(parts[second], sources["ota_gain"], corner)
        gain_a *= 1 - sources["settling"][first]
        gain_b *= 1 - sources["settling"][second]
        trace = leak_a + leak_b - gain_a * gain_b * 2.0
        ab_effective = 2 - trace / math.sqrt(leak_a * leak_b)
        pulls[r] = ab_effective / 2 - 1
    return pulls


def corner_pull_sources(corner, settling=None):
    gain = 10 ** (OTA_AS_BUILT[corner]["gain_db"] / 20)
    if settling is None:
        settling = linear_settling_pull(corner)
    return {"corner": corner, "ota_gain": gain, "settling": settling}


def tt_pull_sources():
    return corner_pull_sources("tt")


# loop from capacitors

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


# noise

# closed-loop output noise of the OTA in each integrator's transfer phase, V rms
# differential, 1 MHz to 10 GHz, from PDK=ihp-sg13g2 PYTHONPATH=python python3
# -m kohma.design --ota-noise (schematic OTA, IBIAS 10 uA); at 13 uA every
# figure is within 1 % of these
OTA_NOISE_V = {
    "tt": {"A1": 307.0e-6, "B1": 317.2e-6, "A2": 314.4e-6, "B2": 317.2e-6},
    "ss_hot": {"A1": 317.7e-6, "B1": 327.4e-6, "A2": 325.4e-6, "B2": 327.4e-6},
    "ff_cold": {"A1": 288.2e-6, "B1": 298.7e-6, "A2": 295.1e-6, "B2": 298.7e-6},
}


# output noise density at 2.5 MHz from the same runs, V/rtHz differential
OTA_NOISE_DENSITY = {
    "tt": {"A1": 39.0e-9, "B1": 42.8e-9, "A2": 41.6e-9, "B2": 42.8e-9},
    "ss_hot": {"A1": 44.4e-9, "B1": 48.4e-9, "A2": 47.3e-9, "B2": 48.4e-9},
    "ff_cold": {"A1": 33.1e-9, "B1": 36.5e-9, "A2": 35.2e-9, "B2": 36.5e-9},
}


def ktc_noise(caps, corner="tt", codes=(TRIM_MID, TRIM_MID)):
    """kT/C noise added to each integrator's state per clock, as a differential rms voltage.

    Each branch capacitor samples and transfers once a clock, 2kT/C a side.
    """
    kelvin = check_corner(corner)["temp_c"] + 273.15
    sigmas = []
    for integrator in integrators(caps, codes):
        charge = 4 * BOLTZMANN * kelvin * sum(c * 1e-15 for c in integrator.inputs)
        sigmas.append(math.sqrt(charge) / (integrator.feedback * 1e-15))
    return np.array(sigmas)


def ota_noise(corner="tt"):
    """The OTA's own noise added to each integrator's state per clock, V rms differential."""
    check_corner(corner)
    return np.array([OTA_NOISE_V[corner][name] for name in INTEGRATORS])


def integrator_noise(caps, corner="tt", codes=(TRIM_MID, TRIM_MID), ota=True):
    """kT/C noise and, unless ota is False, the OTA's own noise of each integrator, V rms differential."""
    sigmas = ktc_noise(caps, corner, codes)
    if ota:
        sigmas = np.sqrt(sigmas ** 2 + ota_noise(corner) ** 2)
    return sigmas


def noise_gains(loop, frequencies=None):
    """|noise-to-output / STF|^2 of each integrator averaged over frequencies (the band by default)."""
    if frequencies is None:
        frequencies = np.linspace(CENTRE_HZ - BAND_HZ / 2, CENTRE_HZ + BAND_HZ / 2, 201)
    a, bu, _, bn, c = loop_matrices(loop)
    size = a.shape[0]
    gains = np.zeros(4)
    for f in frequencies:
        z = np.exp(2j * np.pi * f / FS_HZ)
        solved = np.linalg.solve(z * np.eye(size) - a, np.column_stack([bu, bn]))
        response = c @ solved
        gains += np.abs(response[1:] / response[0]) ** 2
    return gains / len(frequencies)


NOISE_TARGET_DB = 68.0


def noise_budget(corner="tt", amplitude_dbfs=-6.0, resonator1_scale=1.0):
    """In-band input-referred noise of each integrator (kT/C and OTA apart) and the SNR it allows.

    resonator1_scale multiplies every capacitor of resonator 1, and its OTAs'
    currents with them, which divides both noise powers of A1 and B1 by it.
    """
    if not resonator1_scale > 0:
        raise DesignError(f"capacitor scale {resonator1_scale!r} must be positive")
    caps = capacitors(corner)
    gains = noise_gains(realised_loop(corner=corner)) / OSR
    divide = np.array([resonator1_scale, resonator1_scale, 1.0, 1.0])
    ktc = ktc_noise(caps, corner) ** 2 * gains / divide
    ota = ota_noise(corner) ** 2 * gains / divide
    total = float(np.sum(ktc) + np.sum(ota))
    signal_power = (FULL_SCALE * 10 ** (amplitude_dbfs / 20)) ** 2 / 2
    return {
        "ktc_v2": dict(zip(INTEGRATORS, ktc)),
        "ota_v2": dict(zip(INTEGRATORS, ota)),
        "inband_v2": dict(zip(INTEGRATORS, ktc + ota)),
        "ktc_total_v2": float(np.sum(ktc)),
        "total_v2": total,
        "ktc_snr_db": 10 * math.log10(signal_power / np.sum(ktc)),
        "snr_db": 10 * math.log10(signal_power / total),
        "sigma_v": dict(zip(INTEGRATORS, np.sqrt(ktc_noise(caps, corner) ** 2 + ota_noise(corner) ** 2))),
    }


def closing_scale(corner="ss_hot", target_db=NOISE_TARGET_DB, amplitude_dbfs=-6.0):
    """Scale of resonator 1's capacitors (and its OTAs' current) that reaches the target SNR."""
    budget = noise_budget(corner, amplitude_dbfs)
    signal_power = (FULL_SCALE * 10 ** (amplitude_dbfs / 20)) ** 2 / 2
    allowed = signal_power / 10 ** (target_db / 10)
    first = sum(budget["inband_v2"][name] for name in ("A1", "B1"))
    rest = budget["total_v2"] - first
    if allowed <= rest:
        raise DesignError(f"resonator 2 alone leaves no room for {target_db} dB at {corner}")
    return max(1.0, first / (allowed - rest))


# supply

SUPPLY_LIMIT_MA = 1.5
IBIAS_INPUT_UA = 10.0

# IBIAS of each OTA: the current into its IBIAS pin, which scales every
# current of the OTA as built (10 uA)
OTA_IBIAS_UA = {"A1": 13.0, "B1": 13.0, "A2": 12.0, "B2": 12.0}

# estimates until the cells exist: a StrongARM latch moves about 100 fF of
# internal nodes through AVDD once a decision, and the clock generator drives
# the switch gates (about 3 fF per um of hv nmos at l = 0.45 um, eight
# switches per branch capacitor) with buffers taking as much again
COMPARATOR_SWITCHED_FF = 100.0
SWITCH_GATE_FF_PER_UM = 3.0
CLOCK_BUFFER_FACTOR = 2.0
SUPPLY_V = 3.3


def ota_current_ua(name, ibias_ua, corner="ss_hot"):
    """AVDD current of one OTA at the given IBIAS, from the as-built current at 10 uA."""
    if not ibias_ua > 0:
        raise DesignError(f"IBIAS of {name} must be positive, got {ibias_ua!r}")
    return OTA_AS_BUILT[corner]["current_ua"] * ibias_ua / 10.0


def supply_budget(ibias=None, corner="ss_hot", resonator1_scale=1.0):
    """AVDD branches and the currents of the block's inputs, in uA.

    resonator1_scale multiplies resonator 1's capacitors and the current of
    its two OTAs.
    """
    ibias = dict(OTA_IBIAS_UA if ibias is None else ibias)
    if set(ibias) != set(INTEGRATORS):
        raise DesignError(f"IBIAS is needed for exactly {', '.join(INTEGRATORS)}")
    scale = {"A1": resonator1_scale, "B1": resonator1_scale, "A2": 1.0, "B2": 1.0}
    caps = capacitors(corner)
    avdd = [(f"OTA {name}, IBIAS {ibias[name] * scale[name]:g} uA",
             ota_current_ua(name, ibias[name] * scale[name], corner)) for name in INTEGRATORS]

    # bias cell: a pmos diode carries the block's IBIAS, and one pmos output pushes each OTA's IBIAS
    avdd.append(("bias mirrors (IBIAS diode and four outputs)",
                 IBIAS_INPUT_UA + sum(ibias[name] * scale[name] for name in INTEGRATORS)))
    avdd.append(("comparator, estimate", COMPARATOR_SWITCHED_FF * 1e-15 * SUPPLY_V * FS_HZ * 1e6))

    # each clock the DAC plate of a side moves from VCM (on average) to VREFP
    dac = (caps["Cin1"] * resonator1_scale + caps["Cd2"]) * 1e-15
    switches = 8 * SWITCH_UM_PER_PF * sum(sum(i.inputs) for i in integrators(caps)) / 1000
    inputs = [
        ("VREFP, out of the pin", dac * (VREFP - VCM) * FS_HZ * 1e6),
        ("VREFN, into the pin", dac * (VCM - VREFN) * FS_HZ * 1e6),
        ("VCM, mean", 0.0),
        ("IBIAS, into the pin", IBIAS_INPUT_UA),
        ("DVDD, clock generator, estimate",
         CLOCK_BUFFER_FACTOR * switches * SWITCH_GATE_FF_PER_UM * 1e-15 * SUPPLY_V * FS_HZ * 1e6),
    ]
    return {"avdd": avdd, "avdd_total_ua": sum(value for _, value in avdd), "inputs": inputs}


# mismatch of a*b

def ab_mismatch_sigma(resonator, code=TRIM_MID):
    """Relative sigma of a*b from the kit's mismatch model, by error propagation over every instance."""
    caps = capacitors("tt")
    r = resonator
    unit_area = MAIN_UNIT_SIDE_UM ** 2
    trim_area = TRIM_UNIT_SIDE_UM ** 2
    whole, odd_side = a_fixed_split(r)
    odd = mim_capacitance(odd_side, odd_side)

    # (capacitor, instances, area of one) for every group of identical instances
    groups = [
        (f"Cfa{r}", UNITS[f"Cfa{r}"], unit_area),
        (f"Cb{r}", UNITS[f"Cb{r}"], unit_area),
        (f"Cfb{r}", UNITS[f"Cfb{r}"], unit_area),
        (f"Cser{r}", TRIM_SERIES_UNITS, trim_area),
        (f"Ctrim{r}", TRIM_CODES - 1, trim_area),
    ]
    base = a_times_b(caps, r, code)
    variance = 0.0
    for name, count, area in groups:
        step = 1e-6
        shifted = dict(caps)
        shifted[name] *= 1 + step
        sensitivity = (a_times_b(shifted, r, code) / base - 1) / step
        variance += (sensitivity * mismatch_sigma(area)) ** 2 / count

    # the fixed part of a: whole units and one odd capacitor
    a_total = a_capacitor(caps, r, code)
    unit = mim_capacitance(MAIN_UNIT_SIDE_UM, MAIN_UNIT_SIDE_UM)
    variance += whole * (unit * mismatch_sigma(unit_area) / a_total) ** 2
    variance += (odd * mismatch_sigma(odd_side ** 2) / a_total) ** 2
    return math.sqrt(variance)


# trim range and budget

def trim_curve(resonator, corner="tt", errors=None, open_bits=()):
    """a*b of one resonator at every code."""
    caps = capacitors(corner, errors)
    return np.array([a_times_b(caps, resonator, code, open_bits) for code in range(TRIM_CODES)])


def needed_code(curve, factor=1.0):
    """Fractional code at which curve * factor reaches 2, extrapolated past the ends."""
    step = (curve[-1] - curve[0]) / (TRIM_CODES - 1)
    return TRIM_MID + (2 / factor - curve[TRIM_MID]) / step


def best_code(curve, factor=1.0):
    """Code whose a*b lies nearest 2, the choice a calibration that finds the notch makes."""
    return int(np.argmin(np.abs(curve * factor - 2)))


def step_settling_pull(corner):
    """Settling error of each integrator at its largest step with the OTA as built.

    Slewing makes part of it depend on the step, so taking all of it as a
    coefficient error is the pessimistic side.
    """
    caps = capacitors(corner)
    _, steps = state_figures(-6.0)
    gm = as_built_gm(corner)
    return {i.name: settling_error(SETTLING_WINDOW_S, step, gm, as_built_slew(i, corner), i, corner)
            for i, step in zip(integrators(caps), steps)}


def corner_pull(corner):
    return resonator_pull(corner_pull_sources(corner, step_settling_pull(corner)))


def trim_budget():
    """Needed code and headroom at every corner, with a*b mismatch at -4, 0 and +4 sigma."""
    rows = []
    for r in (1, 2):
        sigma4 = 4 * ab_mismatch_sigma(r)
        centre = trim_curve(r, "tt")[TRIM_MID]
        for corner in CORNERS:
            curve = trim_curve(r, corner)
            pull = corner_pull(corner)[r]
            codes = [needed_code(curve, (1 + pull) * (1 + x)) for x in (-sigma4, 0.0, sigma4)]
            rows.append({
                "resonator": r, "corner": corner, "mim_shift": curve[TRIM_MID] / centre - 1,
                "pull": pull, "sigma4": sigma4, "codes": codes,
                "headroom": min(min(codes), TRIM_CODES - 1 - max(codes)),
            })
    return rows


# figures from the behavioural model

MODEL_PHASES = (0.0, 1.1, 2.3, 3.7)


def model_runs(amplitude_dbfs=-6.0, points=16384, phases=MODEL_PHASES, **options):
    from kohma import model, spectrum
    tone = spectrum.coherent_bin(points, 2.505e6)
    runs = []
    for index, phase in enumerate(phases):
        bits, states = model.simulate(points, amplitude_dbfs, tone_bin=tone, phase=phase, seed=index,
                                      return_states=True, **options)
        runs.append((bits, states, tone))
    return runs


@functools.lru_cache(maxsize=None)
def state_figures(amplitude_dbfs=-6.0):
    runs = model_runs(amplitude_dbfs)
    states = np.concatenate([s for _, s, _ in runs])
    steps = np.concatenate([np.abs(np.diff(s, axis=0)) for _, s, _ in runs])
    return np.max(np.abs(states), axis=0), np.max(steps, axis=0)


def sndr_runs(points, phases, amplitude_dbfs=-6.0, **options):
    from kohma import spectrum
    values = [spectrum.sndr_db(bits, tone) for bits, _, tone in
              model_runs(amplitude_dbfs, points, phases, **options)]
    return float(np.mean(values)), float(np.std(values))


def clipped_fraction(states, limit=OTA_SWING):
    """Fraction of cycles in which either resonator output (B1 or B2) lies beyond the swing."""
    outputs = states[:, [1, 3]]
    return float(np.mean(np.any(np.abs(outputs) > limit, axis=1)))


def max_stable_dbfs(points=512, tone_bin=129, ladder=range(-7, 2), limit_fraction=0.05):
    """The stability ladder on the model: highest rung below the first that clips in over 5 % of cycles."""
    from kohma import model
    passed = None
    for dbfs in ladder:
        _, states = model.simulate(points, float(dbfs), tone_bin=tone_bin, return_states=True,
                                   clip=1.5 * OTA_SWING)
        if clipped_fraction(states) > limit_fraction:
            break
        passed = dbfs
    return passed


FAULT_PHASES = tuple(2 * math.pi * k / 20 + 0.05 for k in range(20))


def fault_cases():
    """Planted faults as model settings, each with the code the calibration would choose."""
    cases = [("nominal, codes 16/16", {"codes": (TRIM_MID, TRIM_MID)})]
    for name, label in (("Cb1", "b capacitor"), ("Ca1", "a capacitor, fixed part")):
        errors = {name: 0.08}
        curve = trim_curve(1, "tt", errors)
        code = best_code(curve)
        cases.append((f"{name} ({label}) +8 %, code {code}",
                      {"codes": (code, TRIM_MID), "cap_errors": errors}))

    # open MSB: the best code that remains, with nominal caps and with caps that need code 24
    step = (trim_curve(1)[-1] - trim_curve(1)[0]) / (TRIM_CODES - 1)
    for needed in (TRIM_MID, 24):
        errors = {"Cb1": 2 / (2 + (needed - TRIM_MID) * step) - 1} if needed != TRIM_MID else {}
        curve = trim_curve(1, "tt", errors, open_bits=(TRIM_BITS - 1,))
        code = best_code(curve[:TRIM_MID])
        cases.append((f"MSB open, needs {needed}, code {code}",
                      {"codes": (code, TRIM_MID), "cap_errors": errors,
                       "open_bits": ((TRIM_BITS - 1,), ())}))
    return cases


def fault_predictions(lengths=(2048, 16384), phases=FAULT_PHASES, noise_corner=None):
    rows = []
    for label, options in fault_cases():
        if noise_corner:
            options = dict(options, noise_corner=noise_corner)
        row = [label]
        for points in lengths:
            row.append(sndr_runs(points, phases, **options))
        rows.append(row)
    return rows


# switch measurement with ngspice

SWITCH_DECK = """* hv nmos switch at VCM, {corner}
.lib cornerMOShv.lib {library}
.temp {temp}
vg g 0 {gate}
vs s 0 dc {vcm} ac 1
vd d 0 {drain}
xn d g s 0 sg13_hv_nmos w={width}u l=0.45u ng=1
.control
op
let r = -0.001 / i(vd)
echo RESULT_R $&r
ac lin 1 1meg 1meg
let c = -imag(i(vs)) / (2 * 3.14159265 * 1e6)
echo RESULT_C $&c
.endc
.end
"""



def parse_results(output, keys):
    """One number from each of the deck's KEY value lines."""
    figures = []
    for key in keys:
        found = re.search(rf"^{key}\s+(\S+)\s*$", output, re.MULTILINE)
        if not found:
            raise DesignError(f"no {key} line in the ngspice output")
        try:
            figures.append(float(found.group(1)))
        except ValueError:
            raise DesignError(f"unreadable {key} line: {found.group(0)!r}") from None
    return tuple(figures)


def parse_switch(output):
    """R_on and node capacitance from the switch deck's RESULT_R and RESULT_C lines."""
    return parse_results(output, ("RESULT_R", "RESULT_C"))


def measure_switches():
    """R_on (gate high, 1 mV across) and node capacitance (gate low and high) of an 8 um switch."""
    kit, env = kit_environment()
    results = {}
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, Path(work) / ".spiceinit")
        for corner, library in MOS_LIBRARIES.items():
            figures = {}
            for gate in (3.3, 0.0):
                deck = SWITCH_DECK.format(corner=corner, library=library, temp=CORNERS[corner]["temp_c"],
                                          gate=gate, vcm=VCM, drain=VCM + 0.001, width=SWITCH_REFERENCE_UM)
                (Path(work) / "switch.spice").write_text(deck)
                run = subprocess.run(["ngspice", "-b", "switch.spice"], cwd=work, env=env,
                                     capture_output=True, text=True, timeout=120)
                if run.returncode != 0:
                    raise DesignError(f"ngspice failed on the {corner} switch deck:\n{run.stdout[-2000:]}")
                resistance, capacitance = parse_switch(run.stdout)
                if gate:
                    figures["ron_ohm"] = resistance
                    figures["on_ff"] = capacitance * 1e15
                else:
                    figures["off_ff"] = capacitance * 1e15
            results[corner] = figures
    return results


# OTA figures with ngspice

# open loop at 10 MHz, 1 G resistors close the operating point, and each AC run
# drives one port pair through 1 F while the other is held at VCM through 1 F
OTA_CAPACITANCE_DECK = """* OTA input and output capacitance, {corner}
.lib cornerMOShv.lib {library}
.temp {temp:g}
.include {ota}
xota avdd 0 inp inn outp outn vcm ib ota
vdd avdd 0 3.3
vcm vcm 0 {vcm}
ib 0 ib 10u
rfp outn inp 1g
rfn outp inn 1g
vdp dp vcm dc 0 ac 0.5
cdp dp inp 1
vdn dn vcm dc 0 ac -0.5
cdn dn inn 1
vtp tp vcm dc 0 ac 0
ctp tp outp 1
vtn tn vcm dc 0 ac 0
ctn tn outn 1
.control
set num_threads=1
op
let current = -i(vdd)
echo RESULT_I $&current
ac lin 1 10meg 10meg
let cin = imag(-i(vdp)) / (2 * pi * 10e6 * 0.5)
echo RESULT_CIN $&cin
alter vdp acmag = 0
alter vdn acmag = 0
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 180
ac lin 1 10meg 10meg
let cout = imag(-i(vtp)) / (2 * pi * 10e6 * 0.5)
echo RESULT_COUT $&cout
.endc
.end
"""

# the OTA bench's integrator: 0.5 pF sampling, 0.25 pF feedback, 0.5 pF next
# stage and the wiring of the settling deck, stepped by 2 V at the output
OTA_SLEW_DECK = """* OTA slew rate in closed loop, {corner}
.lib cornerMOShv.lib {library}
.temp {temp:g}
.include {ota}
xota avdd 0 sp sn op on vcm ib ota
vdd avdd 0 3.3
vcm vcm 0 {vcm}
ib 0 ib 10u
vip ip vcm pwl(0 0 10n 0 10.1n -0.5)
vin in vcm pwl(0 0 10n 0 10.1n 0.5)
csp ip sn 0.5p
csn in sp 0.5p
cwp sn vcm {wiring:g}f
cwn sp vcm {wiring:g}f
cfp sn op 0.25p
cfn sp on 0.25p
clp op vcm 0.5p
cln on vcm 0.5p
rsp sn vcm 1g
rsn sp vcm 1g
.control
set num_threads=1
tran 0.01n 80n 0 0.01n
let vo = v(op) - v(on)
meas tran low when vo=0.2 rise=1
meas tran high when vo=1.8 rise=1
let slew = 1.6 / (high - low)
echo RESULT_SLEW $&slew
.endc
.end
"""


# the integrator in its transfer phase: the OTA with the feedback capacitors
# across it, the branch capacitors and the summing-node parasitics on its
# inputs, and the next sampling capacitor on its outputs. The DC path is a
# 1 G conductance made of a controlled source, because a resistor would add
# its own noise below a few kHz. The switches are left out, which widens the
# noise bandwidth a little, and their noise is the kT/C of the branches.
OTA_NOISE_DECK = """* OTA noise in the integrator, {name}, {corner}
.lib cornerMOShv.lib {library}
.temp {temp:g}
.include {ota}
xota avdd 0 sp sn op on vcm ib ota
vdd avdd 0 3.3
vcm vcm 0 {vcm}
ib 0 ib {ibias:g}u
vs bp vcm dc 0 ac 1
csp bp sp {sampling:.3f}f
csn vcm sn {sampling:.3f}f
cpp sp vcm {parasitic:.3f}f
cpn sn vcm {parasitic:.3f}f
cfp sn op {feedback:.3f}f
cfn sp on {feedback:.3f}f
clp op vcm {load:.3f}f
cln on vcm {load:.3f}f
gdp op sn op sn 1e-9
gdn on sp on sp 1e-9
.control
set num_threads=1
noise v(op,on) vs dec 40 {low:g} {high:g}
print onoise_total
let total = onoise_total
echo RESULT_NOISE $&total
setplot noise1
let density = onoise_spectrum[{plateau_index}]
let at = frequency[{plateau_index}]
echo RESULT_DENSITY $&density
echo RESULT_AT $&at
.endc
.end
"""

# the sampled noise is counted from 1 MHz up: flicker noise below it stays
# near DC and its multiples of fs after sampling, far from fs/4
NOISE_LOW_HZ = 1e6
NOISE_HIGH_HZ = 1e10
NOISE_POINTS_PER_DECADE = 40
NOISE_PLATEAU_HZ = CENTRE_HZ


def ota_noise_deck(integrator, corner, ota_netlist, ibias_ua=10.0):
    """The .noise deck of one integrator in its transfer phase, capacitors in fF at the corner."""
    settings = check_corner(corner)
    if not ibias_ua > 0:
        raise DesignError(f"IBIAS {ibias_ua!r} uA must be positive")
    plateau_index = round(NOISE_POINTS_PER_DECADE * math.log10(NOISE_PLATEAU_HZ / NOISE_LOW_HZ))
    return OTA_NOISE_DECK.format(
        name=integrator.name, corner=corner, library=MOS_LIBRARIES[corner], temp=settings["temp_c"],
        ota=ota_netlist, vcm=VCM, ibias=ibias_ua, sampling=sum(integrator.inputs),
        parasitic=summing_parasitic(integrator, corner) - OTA_INPUT_FF[corner],
        feedback=integrator.feedback,
        load=integrator.load + SWITCH_ON_FF[corner] / SWITCH_REFERENCE_UM * switch_width(integrator.load),
        low=NOISE_LOW_HZ, high=NOISE_HIGH_HZ, plateau_index=plateau_index)


def parse_ota_noise(output):
    """Integrated output noise (V rms), the spot density (V/rtHz) and its frequency from the deck."""
    total, density, at = parse_results(output, ("RESULT_NOISE", "RESULT_DENSITY", "RESULT_AT"))
    if not (total > 0 and density > 0 and at > 0):
        raise DesignError(f"noise figures {total}, {density}, {at} are not all positive")
    return total, density, at


def noise_hand_estimate(integrator, corner, density, gbw_hz):
    """Output noise of a one-pole closed loop: the plateau density over pi/2 times its bandwidth.

    The bandwidth is beta times the GBW moved from the bench load to the
    integrator's load.
    """
    beta = feedback_factor(integrator, corner)
    load = output_load(integrator, beta, corner)
    bandwidth = beta * gbw_hz * OTA_BENCH_LOAD_FF / load
    return density * math.sqrt(math.pi / 2 * bandwidth)


def measure_ota_noise(ota_netlist="build/xschem/ota.spice", ibias_ua=10.0):
    """Integrated closed-loop output noise of every integrator at every corner, V rms differential."""
    netlist = Path(ota_netlist).resolve()
    if not netlist.exists():
        raise DesignError(f"{netlist} is missing; make build/xschem/ota.spice first")
    kit, env = kit_environment()
    results = {}
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, Path(work) / ".spiceinit")
        for corner in CORNERS:
            for integrator in integrators(capacitors(corner)):
                (Path(work) / "noise.spice").write_text(ota_noise_deck(integrator, corner, netlist, ibias_ua))
                run = subprocess.run(["ngspice", "-b", "noise.spice"], cwd=work, env=env,
                                     capture_output=True, text=True, timeout=300)
                if run.returncode != 0:
                    raise DesignError(f"ngspice failed on the {corner} {integrator.name} noise deck:\n"
                                      f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
                total, density, at = parse_ota_noise(run.stdout)
                results[(corner, integrator.name)] = {
                    "total_v": total, "density": density, "at_hz": at,
                    "hand_v": noise_hand_estimate(integrator, corner, density,
                                                  OTA_AS_BUILT[corner]["gbw_hz"] * ibias_ua / 10.0)}
    return results


def ota_decks(corner, ota_netlist):
    """The capacitance and slew decks of one corner, each with the result keys it prints."""
    temp = check_corner(corner)["temp_c"]
    fields = {"corner": corner, "library": MOS_LIBRARIES[corner], "temp": temp, "ota": ota_netlist,
              "vcm": VCM, "wiring": SUMMING_WIRING_FF}
    return ((OTA_CAPACITANCE_DECK.format(**fields), ("RESULT_I", "RESULT_CIN", "RESULT_COUT")),
            (OTA_SLEW_DECK.format(**fields), ("RESULT_SLEW",)))


def measure_ota(ota_netlist="build/xschem/ota.spice"):
    """AVDD current, input and output capacitance a side and closed-loop slew rate (10 to 90 %) by corner."""
    netlist = Path(ota_netlist).resolve()
    if not netlist.exists():
        raise DesignError(f"{netlist} is missing; make build/xschem/ota.spice first")
    kit, env = kit_environment()
    results = {}
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, Path(work) / ".spiceinit")
        for corner in CORNERS:
            figures = []
            for text, keys in ota_decks(corner, netlist):
                (Path(work) / "ota.spice").write_text(text)
                run = subprocess.run(["ngspice", "-b", "ota.spice"], cwd=work, env=env,
                                     capture_output=True, text=True, timeout=300)
                if run.returncode != 0:
                    raise DesignError(f"ngspice failed on the {corner} OTA deck:\n{run.stdout[-2000:]}")
                figures += parse_results(run.stdout, keys)
            current, input_c, output_c, slew = figures
            results[corner] = {"current_ua": current * 1e6, "input_ff": input_c * 1e15,
                               "output_ff": output_c * 1e15, "slew_v_per_us": slew / 1e6}
    return results


# printing

def table(headers, rows):
    """reStructuredText simple table."""
    cells = [[str(h) for h in headers]] + [[str(c) for c in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(headers))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def polynomial(coefficients):
    return "[" + ", ".join(f"{c:g}" for c in coefficients) + "]"


def section(title):
    return f"\n{title}\n{'-' * len(title)}\n"


def report_loop():
    proto = prototype_ntf()
    target = target_ntf()
    numerator, denominator = ntf()
    stf_num, stf_den = stf()
    zeros, poles = ntf_zeros_poles()
    rows = [
        ("prototype NTF", polynomial(proto[0]), polynomial(proto[1])),
        ("mapped NTF", polynomial(target[0]), polynomial(target[1])),
        ("realised NTF", polynomial(numerator), polynomial(denominator)),
        ("realised STF", polynomial(stf_num), polynomial(stf_den)),
    ]
    out = [section("NTF (coefficients in z^-1)"), table(("transfer", "numerator", "denominator"), rows)]
    out.append(f"\nzeros: {', '.join(f'{z.real:+.6f}{z.imag:+.6f}j' for z in zeros)}")
    out.append(f"largest pole radius: {np.max(np.abs(poles)):.2e}")
    out.append(f"timing: {CHOSEN_TIMING.description}")

    rows = []
    for timing in TIMINGS.values():
        try:
            loop = normalised_loop(timing)
            check_ntf(*loop_ntf(loop))
            taps = f"dac1 {loop.dac1:g}, dac2 {loop.dac2:g}, coupling {loop.coupling:g}, dac3 {loop.dac3:g}"
            result = "(1 + z^-2)^2, poles at 0"
        except DesignError:
            taps = "none"
            radii = [max_pole_radius(loop) for loop in random_loops(timing, 2000, seed=1)]
            result = f"smallest pole radius over 2,000 random sets {min(radii):.4f}"
        rows.append((timing.name, timing.description, taps, result))
    out.append("")
    out.append(table(("timing", "description", "normalised taps (a = 1, b = 2)", "NTF"), rows))
    return "\n".join(out)


def report_coefficients():
    loop = nominal_loop()
    rows = [
        ("a1", "B1 into A1", "Ca1 / Cfa1", f"{loop.a1:.4f}"),
        ("b1", "A1 into B1", "Cb1 / Cfb1", f"{loop.b1:.4f}"),
        ("input1, dac1", "input and DAC into A1", "Cin1 / Cfa1", f"{loop.input1:.4f}"),
        ("coupling", "B1 into A2", "Cc2 / Cfa2", f"{loop.coupling:.4f}"),
        ("a2", "B2 into A2", "Ca2 / Cfa2", f"{loop.a2:.4f}"),
        ("b2", "A2 into B2", "Cb2 / Cfb2", f"{loop.b2:.4f}"),
        ("dac2", "DAC into A2", "Cd2 / Cfa2", f"{loop.dac2:.4f}"),
        ("a1 b1, a2 b2", "resonator centres", "", f"{loop.a1 * loop.b1:.4f}, {loop.a2 * loop.b2:.4f}"),
        ("quantizer scale", "B2 volts per unit of v", "", f"{loop.quantizer_scale:.4f} V"),
    ]
    return section("Coefficients (nominal ratios)") + table(("coefficient", "path", "ratio", "value"), rows)


def report_scaling():
    peaks, steps = state_figures(-6.0)
    peaks_2, _ = state_figures(-2.0)
    rows = [(name, f"{peaks[i]:.3f}", f"{peaks_2[i]:.3f}", f"{steps[i]:.3f}") for i, name in enumerate(INTEGRATORS)]
    text = section("State scaling (model, 4 phases of 16,384 cycles, volts differential)")
    text += table(("state", "peak at -6 dBFS", "peak at -2 dBFS", "largest step at -6 dBFS"), rows)
    return text, steps


def report_capacitors():
    caps = capacitors("tt")
    unit = mim_capacitance(MAIN_UNIT_SIDE_UM, MAIN_UNIT_SIDE_UM)
    trim = mim_capacitance(TRIM_UNIT_SIDE_UM, TRIM_UNIT_SIDE_UM)
    rows = []
    for name in CAPACITOR_NAMES:
        if name.startswith("Ctrim"):
            drawn = f"{TRIM_CODES - 1} units of {TRIM_UNIT_SIDE_UM} um (1, 2, 4, 8, 16)"
        elif name.startswith("Cser"):
            drawn = f"{TRIM_SERIES_UNITS} trim units"
        elif name.startswith("Ca"):
            whole, side = a_fixed_split(int(name[-1]))
            drawn = f"{whole} units + one {side:.3f} um square"
        elif name in SPLIT_CAPACITORS:
            whole, side = fractional_split(name)
            drawn = f"{whole} units + one {side:.3f} um square" if side else f"{whole} units"
        else:
            drawn = f"{UNITS[name]} units"
        value = caps[name] if not name.startswith("Ctrim") else trim
        rows.append((name, ROLES[name], drawn, f"{value:.2f}"))
    text = section("Capacitors at tt")
    text += (f"main unit {MAIN_UNIT_SIDE_UM} um square = {unit:.2f} fF, "
             f"trim unit {TRIM_UNIT_SIDE_UM} um square = {trim:.3f} fF "
             f"(area {MIM_AREA_FF_PER_UM2} fF/um2, perimeter {MIM_PERIMETER_FF_PER_UM} fF/um)\n\n")
    return text + table(("name", "role", "drawn as", "fF"), rows)


def report_trim():
    rows = []
    for r in (1, 2):
        curve = trim_curve(r)
        step = (curve[-1] - curve[0]) / (TRIM_CODES - 1) / 2
        notch = [notch_hz(ab) for ab in curve]
        steps_khz = np.diff(notch) / 1e3
        rows.append((str(r), f"{(curve[0] / 2 - 1) * 100:+.2f} to {(curve[-1] / 2 - 1) * 100:+.2f}",
                     f"{step * 100:.4f}", f"{np.mean(steps_khz):.2f}",
                     f"{np.min(steps_khz) / np.mean(steps_khz):.3f}",
                     f"{(curve[TRIM_MID] / 2 - 1) * 100:+.3f}"))
    caps = capacitors("tt")
    clean = a_capacitor(caps, 1, TRIM_MID)
    loaded = a_capacitor(caps, 1, TRIM_MID, node_parasitic=1.0)
    step_clean = trim_capacitance(1, caps["Ctrim1"], caps["Cser1"])
    step_loaded = trim_capacitance(1, caps["Ctrim1"], caps["Cser1"], node_parasitic=1.0)
    text = section("Trim (code 0..31, offset binary, 2:1 series attenuator)")
    text += (f"1 fF on the trim's middle node: a*b at code 16 {(loaded / clean - 1) * 100:+.4f} %, "
             f"step {(step_loaded / step_clean - 1) * 100:+.2f} %\n\n")
    text += table(("resonator", "a*b range at tt (%)", "step (% of a*b)", "step (kHz)",
                   "smallest step / mean", "a*b - 2 at code 16, ideal OTA (%)"), rows)

    rows = []
    for row in trim_budget():
        low, centre, high = row["codes"]
        rows.append((str(row["resonator"]), row["corner"], f"{row['mim_shift'] * 100:+.3f}",
                     f"{row['pull'] * 100:+.3f}", f"{row['sigma4'] * 100:.3f}",
                     f"{high:.1f} / {centre:.1f} / {low:.1f}", f"{row['headroom']:.1f}"))
    text += "\n\n" + table(("resonator", "corner", "MIM shift (%)", "gain and settling (%)",
                            "4 sigma (%)", "code at -4/0/+4 sigma", "headroom (steps)"), rows)
    return text


def report_ota(steps):
    corner = "ss_hot"
    caps = capacitors(corner)
    rows = []
    tails = []
    for integrator, step in zip(integrators(caps), steps):
        beta = feedback_factor(integrator, corner)
        load = output_load(integrator, beta, corner)
        tail = required_tail(step, integrator, corner)
        tails.append(tail)
        gm, slew = ota_drive(tail, integrator, corner)
        error_built = settling_error(SETTLING_WINDOW_S, step, as_built_gm(corner),
                                     as_built_slew(integrator, corner), integrator, corner)
        rows.append((integrator.name, f"{summing_parasitic(integrator, corner):.0f}", f"{beta:.3f}",
                     f"{load:.0f}", f"{step:.3f}", f"{gbw_for_window(beta) / 1e6:.1f}",
                     f"{tail:.0f}", f"{gm / (2 * math.pi * OTA_BENCH_LOAD_FF * 1e-15) / 1e6:.1f}",
                     f"{slew / 1e6:.0f}", f"{error_built * 100:.3f}"))
    text = section("OTA targets at ss_hot (45 ns window, 0.1 %)")
    text += (f"switches {SWITCH_UM_PER_PF:g} um per pF: R_on C {switch_rc(corner) * 1e9:.2f} ns, "
             f"fitted switch pole {switch_tau(corner) * 1e9:.2f} ns; slew derating {SLEW_DERATING:.2f}\n\n")
    text += table(("integrator", "Cp (fF)", "beta", "load (fF)", "largest step (V)",
                   "GBW, one pole (MHz)", "tail (uA)", "GBW in bench load (MHz)", "slew (V/us)",
                   "error as built (%)"), rows)

    rows = [(case.label, case.corner, f"{case.measured * 100:.3f}", f"{case_error(case) * 100:.3f}")
            for case in SETTLING_RUNS]
    text += "\n\n" + table(("settling run", "corner", "ngspice (%)", "model (%)"), rows)

    tail = max(tails)
    built = OTA_AS_BUILT[corner]
    scale = tail / OTA_TAIL_UA
    rows = [
        ("DC gain, worst corner (dB)", "66",
         f"{built['gain_db']:.1f} (extracted {built['extracted_gain_db']:.1f})"),
        ("GBW in the bench load, ss_hot (MHz)", f"{built['gbw_hz'] * scale / 1e6:.1f}",
         f"{built['gbw_hz'] / 1e6:.1f} (extracted {built['extracted_gbw_hz'] / 1e6:.1f})"),
        ("tail current (uA)", f"{tail:.0f}", f"{OTA_TAIL_UA:.0f}"),
        ("slew rate in the bench load (V/us)", f"{OTA_SLEW_V_PER_US * scale:.0f}", f"{OTA_SLEW_V_PER_US:.0f}"),
        ("linear swing, differential (V)", f"+/- {OTA_SWING:.3f}",
         f"+/- {OTA_SWING_MEASURED[SWING_CORNER]:.3f} ({SWING_CORNER})"),
        ("current of one OTA (uA)", f"{built['current_ua'] * scale:.0f}", f"{built['current_ua']:.0f}"),
        ("four OTAs (mA)", f"{4 * built['current_ua'] * scale / 1000:.2f}",
         f"{4 * built['current_ua'] / 1000:.2f}"),
    ]
    text += "\n\n" + table(("figure", "target", "as built"), rows)
    return text


def report_noise():
    rows = []
    for corner in CORNERS:
        budget = noise_budget(corner)
        ktc, ota = budget["ktc_v2"], budget["ota_v2"]
        rows.append((corner, f"{CORNERS[corner]['temp_c']:g}",
                     *(f"{math.sqrt(ktc[name]) * 1e6:.1f}" for name in INTEGRATORS),
                     *(f"{math.sqrt(ota[name]) * 1e6:.1f}" for name in INTEGRATORS),
                     f"{math.sqrt(budget['total_v2']) * 1e6:.1f}", f"{budget['ktc_snr_db']:.1f}",
                     f"{budget['snr_db']:.1f}"))
    text = section("Noise, input-referred in band (uV rms), SNR at -6 dBFS")
    text += table(("corner", "temp (C)", "kT/C A1", "B1", "A2", "B2", "OTA A1", "B1", "A2", "B2", "total",
                   "SNR, kT/C (dB)", "SNR (dB)"), rows)
    rows = []
    for corner in CORNERS:
        budget = noise_budget(corner)
        scale = closing_scale(corner)
        rows.append((corner, f"{budget['snr_db']:.1f}", f"{NOISE_TARGET_DB - budget['snr_db']:+.1f}",
                     f"{scale:.2f}", f"{capacitors('tt')['Cfb1'] * scale:.0f}"))
    text += "\n\n" + table(("corner", "SNR (dB)", f"short of {NOISE_TARGET_DB:g} dB", "resonator 1 C and I scale",
                             "Cfb1 then, at tt (fF)"), rows)
    return text


def report_supply():
    budget = supply_budget()
    rows = [(label, f"{value:.1f}") for label, value in budget["avdd"]]
    rows.append(("AVDD total", f"{budget['avdd_total_ua']:.1f}"))
    text = section(f"Supply at ss_hot against the {SUPPLY_LIMIT_MA:g} mA row (uA)")
    text += table(("AVDD branch", "current (uA)"), rows)
    text += "\n\n" + table(("input", "mean current (uA)"), [(label, f"{value:.2f}")
                                                              for label, value in budget["inputs"]])
    scale = closing_scale("ss_hot")
    closing = supply_budget(resonator1_scale=scale)
    text += (f"\n\nresonator 1's capacitors and OTA current x {scale:.2f} reach {NOISE_TARGET_DB:g} dB at ss_hot "
             f"and draw {closing['avdd_total_ua'] / 1000:.2f} mA from AVDD")
    return text


def report_model():
    rows = []
    built = OTA_AS_BUILT["ss_hot"]["gain_db"]
    for label, options in (("ideal OTA", {}), ("66 dB", {"ota_gain": 10 ** (66 / 20)}),
                           (f"{built:g} dB (as built, ss_hot)", {"ota_gain": 10 ** (built / 20)}),
                           ("60 dB", {"ota_gain": 10 ** (60 / 20)}),
                           ("ideal OTA, kT/C and OTA noise at tt", {"noise_corner": "tt"})):
        mean, spread = sndr_runs(16384, MODEL_PHASES, **options)
        rows.append((label, f"{mean:.1f}", f"{spread:.1f}"))
    text = section("Model SNDR at -6 dBFS, 16,384 points, 4 phases")
    text += table(("OTA gain", "mean (dB)", "spread (dB)"), rows)
    text += (f"\n\nmodel stability ladder (clip at {1.5 * OTA_SWING:.2f} V, 5 % beyond {OTA_SWING:.3f} V): "
             f"{max_stable_dbfs()} dBFS")
    return text


def report_faults():
    rows = []
    for label, short, long in fault_predictions():
        rows.append((label, f"{short[0]:.1f} +/- {short[1]:.1f}", f"{long[0]:.1f} +/- {long[1]:.1f}"))
    for label, short, long in fault_predictions(noise_corner="tt"):
        rows.append((label + ", noise at tt", f"{short[0]:.1f} +/- {short[1]:.1f}",
                     f"{long[0]:.1f} +/- {long[1]:.1f}"))
    text = section("Planted faults, SNDR at -6 dBFS over 20 phases (mean +/- standard deviation)")
    return text + table(("case", "2,048 points (dB)", "16,384 points (dB)"), rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the loop design of the bandpass modulator.")
    parser.add_argument("--faults", action="store_true", help="also predict the planted faults (slower)")
    parser.add_argument("--switches", action="store_true", help="measure the switch figures with ngspice")
    parser.add_argument("--settling", action="store_true",
                        help="rerun the integrator settling cases with ngspice (about 4 minutes)")
    parser.add_argument("--ota-figures", action="store_true",
                        help="measure the OTA's current, capacitances and slew rate with ngspice")
    parser.add_argument("--ota-noise", action="store_true",
                        help="measure the OTA's noise in every integrator with ngspice .noise")
    parser.add_argument("--ibias", type=float, default=10.0, help="OTA bias current in uA for --ota-noise")
    parser.add_argument("--ota", default="build/xschem/ota.spice",
                        help="OTA netlist for --settling, --ota-figures and --ota-noise")
    args = parser.parse_args(argv)

    started = time.time()
    if args.settling:
        measured = measure_settling(ota_netlist=args.ota)
        rows = [(case.label, case.corner, f"{value * 100:.4f}", f"{case.measured * 100:.4f}",
                 f"{case_error(case) * 100:.4f}") for case, value in zip(SETTLING_RUNS, measured)]
        print(section("Integrator settling, error at 45 ns"))
        print(table(("case", "corner", "ngspice now (%)", "recorded (%)", "model (%)"), rows))
        print(f"\nrun time {time.time() - started:.0f} s")
        return 0
    if args.ota_figures:
        rows = [(corner, f"{f['current_ua']:.1f}", f"{f['input_ff']:.1f}", f"{f['output_ff']:.1f}",
                 f"{f['slew_v_per_us']:.1f}") for corner, f in measure_ota(args.ota).items()]
        print(section(f"OTA {args.ota}, 10 MHz capacitance a side, slew 10 to 90 % of a 2 V step"))
        print(table(("corner", "AVDD current (uA)", "input (fF)", "output (fF)", "slew (V/us)"), rows))
        return 0
    if args.ota_noise:
        measured = measure_ota_noise(args.ota, args.ibias)
        rows = [(corner, name, f"{f['total_v'] * 1e6:.1f}", f"{f['density'] * 1e9:.1f}",
                 f"{f['hand_v'] * 1e6:.1f}") for (corner, name), f in measured.items()]
        print(section(f"OTA {args.ota} at IBIAS {args.ibias:g} uA, closed-loop output noise, "
                      f"{NOISE_LOW_HZ / 1e6:g} MHz to {NOISE_HIGH_HZ / 1e9:g} GHz"))
        print(table(("corner", "integrator", "ngspice (uV rms)", f"density at {NOISE_PLATEAU_HZ / 1e6:g} MHz "
                     "(nV/rtHz)", "one-pole estimate (uV rms)"), rows))
        print(f"\nrun time {time.time() - started:.0f} s")
        return 0
    if args.switches:
        rows = [(corner, f"{f['ron_ohm']:.1f}", f"{f['on_ff']:.2f}", f"{f['off_ff']:.2f}")
                for corner, f in measure_switches().items()]
        print(section("hv nmos switch, w = 8 um, l = 0.45 um, at VCM"))
        print(table(("corner", "R_on (ohm)", "C on (fF)", "C off (fF)"), rows))
        return 0

    print(f"fs {FS_HZ / 1e6:g} MHz, centre {CENTRE_HZ / 1e6:g} MHz, band {BAND_HZ / 1e3:g} kHz, OSR {OSR:g}")
    print(f"VREFP {VREFP} V, VREFN {VREFN} V, VCM {VCM} V, full scale {FULL_SCALE:g} V differential")
    print(report_loop())
    print(report_coefficients())
    scaling, steps = report_scaling()
    print(scaling)
    print(report_capacitors())
    print(report_trim())
    print(report_ota(steps))
    print(report_noise())
    print(report_supply())
    print(report_model())
    if args.faults:
        print(report_faults())
    print(f"\nrun time {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
