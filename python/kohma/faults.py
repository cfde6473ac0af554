"""Planted faults as model settings, and their predicted SNDR."""

import math

from kohma.capacitors import TRIM_BITS, TRIM_CODES, TRIM_MID
from kohma.model_figures import sndr_runs
from kohma.tuning import best_code, trim_curve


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
