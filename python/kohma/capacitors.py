"""Capacitor array of the resonators: MIM units, unit counts, the trim branch, a*b and the notch."""

import math

import numpy as np

from kohma.plan import FS_HZ, DesignError, check_corner
from kohma.scaling import RESONATOR1_SCALE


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


def fractional_split(name):
    unit = mim_capacitance(MAIN_UNIT_SIDE_UM, MAIN_UNIT_SIDE_UM)
    return unit_split(UNITS[name] * unit)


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
