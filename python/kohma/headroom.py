"""Trim headroom at every corner, with the pull of finite gain and settling at the largest steps."""


from kohma.capacitors import TRIM_CODES, TRIM_MID
from kohma.integrators import integrators
from kohma.model_figures import state_figures
from kohma.plan import CORNERS, SETTLING_WINDOW_S
from kohma.settling import as_built_gm, as_built_slew, settling_error
from kohma.tuning import (
    ab_mismatch_sigma, capacitors, corner_pull_sources, needed_code, resonator_pull, trim_curve)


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
