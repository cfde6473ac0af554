"""Resonator tuning: the fixed part of a centred at tt, the capacitors as drawn, a*b against code."""

import functools
import math

import numpy as np

from kohma import ota
from kohma.capacitors import (
    MAIN_UNIT_SIDE_UM, SPLIT_CAPACITORS, TRIM_CODES, TRIM_MID, TRIM_SERIES_UNITS, TRIM_UNIT_SIDE_UM, UNITS,
    a_capacitor, a_times_b, check_errors, fractional_split, mim_capacitance, mismatch_sigma,
    nominal_capacitors, split_capacitance, trim_capacitance, unit_split)
from kohma.integrators import finite_gain_factors, integrators
from kohma.plan import DesignError
from kohma.settling import linear_settling_pull
from kohma.trim_centring import correction_ff, read_centring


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
    gain = 10 ** (ota.OTA_AS_BUILT[corner]["gain_db"] / 20)
    if settling is None:
        settling = linear_settling_pull(corner)
    return {"corner": corner, "ota_gain": gain, "settling": settling}


def tt_pull_sources():
    return corner_pull_sources("tt")


# trim centring: the fixed part of a is raised by the pull that finite gain and
# settling cause at tt, so that mid code is nominal there
@functools.lru_cache(maxsize=None)
def a_fixed_part():
    """Fixed part of each a capacitor in fF at tt, centred by the model."""
    caps = nominal_capacitors("tt")
    pull = resonator_pull(tt_pull_sources())
    parts = {}
    for r in (1, 2):
        at_mid = trim_capacitance(TRIM_MID, caps[f"Ctrim{r}"], caps[f"Cser{r}"])
        parts[r] = caps[f"Ca{r}"] / (1 + pull[r]) - at_mid
    return parts


def a_fixed_split(resonator):
    """Fixed part of a as whole main units and the side of one odd square capacitor."""
    return unit_split(a_fixed_part()[resonator])


def trim_step_ff(resonator):
    """Mean change of Ca for one code at tt."""
    caps = nominal_capacitors("tt")
    unit, series = caps[f"Ctrim{resonator}"], caps[f"Cser{resonator}"]
    return (trim_capacitance(TRIM_CODES - 1, unit, series) - trim_capacitance(0, unit, series)) / (TRIM_CODES - 1)


# The extracted notch moves with the corner several times more than the model,
# mostly from settling at ss_hot, so the layout's fixed part is centred from the
# trim bench at the corners (python/kohma/trim_centring.py). The model keeps its
# own centring, because it does not hold that pull.
def drawn_fixed_part():
    """Fixed part of each a capacitor in fF at tt as drawn, centred on the extracted corners."""
    table = read_centring()
    return {r: fixed + correction_ff(codes, trim_step_ff(r)) for r, (fixed, codes) in table.items()}


def drawn_fixed_split(resonator):
    return unit_split(drawn_fixed_part()[resonator])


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
