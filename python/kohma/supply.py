"""AVDD current at ss_hot and the mean currents of the block's inputs."""
from kohma import ota


from kohma.integrators import integrators
from kohma.plan import FS_HZ, INTEGRATORS, VCM, VREFN, VREFP, DesignError
from kohma.switches import SWITCH_UM_PER_PF
from kohma.tuning import capacitors


SUPPLY_LIMIT_MA = 1.5
IBIAS_INPUT_UA = 10.0


# IBIAS of each OTA: the current into its IBIAS pin, which scales every
# current of the OTA as built (10 uA)
OTA_IBIAS_UA = {"A1": 13.0, "B1": 13.0, "A2": 13.0, "B2": 13.0}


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
    return ota.OTA_AS_BUILT[corner]["current_ua"] * ibias_ua / 10.0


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
