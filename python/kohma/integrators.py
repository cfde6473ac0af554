"""The four integrators: capacitors on each summing node, loads, feedback factor and finite gain."""

import math
from dataclasses import dataclass

from kohma import ota, switches
from kohma.capacitors import TRIM_MID, a_capacitor
from kohma.ota import SUMMING_WIRING_FF
from kohma.plan import DesignError
from kohma.switches import SWITCH_REFERENCE_UM, switch_width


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


def summing_parasitic(integrator, corner="tt"):
    """OTA input and wiring, plus the on and off switch of every branch on the node."""
    per_um = (switches.SWITCH_ON_FF[corner] + switches.SWITCH_OFF_FF[corner]) / SWITCH_REFERENCE_UM
    switch_ff = per_um * sum(switch_width(c) for c in integrator.inputs)
    return ota.OTA_INPUT_FF[corner] + SUMMING_WIRING_FF + switch_ff


def output_load(integrator, beta, corner="tt"):
    """Load on each OTA output in its integrating phase."""
    switch = switches.SWITCH_ON_FF[corner] / SWITCH_REFERENCE_UM * switch_width(integrator.load)
    return integrator.load + switch + ota.OTA_OUTPUT_FF[corner] + integrator.feedback * (1 - beta)


def feedback_factor(integrator, corner="tt"):
    total = integrator.feedback + sum(integrator.inputs) + summing_parasitic(integrator, corner)
    return integrator.feedback / total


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
