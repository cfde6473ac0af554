"""Noise budget: kT/C and OTA noise of every integrator, referred to the input in band."""

import functools
import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from kohma import ota, results, switches
from kohma.capacitors import TRIM_MID
from kohma.integrators import feedback_factor, integrators, output_load, summing_parasitic
from kohma.loop import loop_matrices, realised_loop
from kohma.ota import OTA_BENCH_LOAD_FF
from kohma.plan import (
    BAND_HZ, BOLTZMANN, CENTRE_HZ, CORNERS, FS_HZ, FULL_SCALE, INTEGRATORS, OSR, VCM, DesignError,
    check_corner)
from kohma.spice import MOS_LIBRARIES, kit_environment, parse_results
from kohma.switches import SWITCH_REFERENCE_UM, switch_width
from kohma.tuning import capacitors


# closed-loop output noise of the OTA in each integrator's transfer phase, V rms
# differential, 1 MHz to 10 GHz, and its density at 2.5 MHz in V/rtHz, from
# python3 -m kohma.design --ota-noise (schematic OTA, IBIAS 10 uA)
NOISE_FILE = "ota_noise.csv"
NOISE_IBIAS_UA = 10.0
NOISE_COLUMNS = ("corner", "integrator", "ibias_ua", "total_v", "density_v_per_rthz", "at_hz", "hand_v")


def read_ota_noise(folder=None):
    """Integrated noise and spot density by corner and integrator, as two nested dicts."""
    rows = results.read(NOISE_FILE, NOISE_COLUMNS, NOISE_COLUMNS[2:], folder)
    totals = {corner: {} for corner in CORNERS}
    densities = {corner: {} for corner in CORNERS}
    for row in rows:
        corner, name = row["corner"], row["integrator"]
        if row["ibias_ua"] != NOISE_IBIAS_UA:
            raise results.ResultError(f"{NOISE_FILE}: {corner} {name} was run at IBIAS {row['ibias_ua']:g} uA, "
                                      f"the budget takes {NOISE_IBIAS_UA:g} uA")
        if corner not in CORNERS or name not in INTEGRATORS:
            raise results.ResultError(f"{NOISE_FILE}: unknown corner or integrator {corner} {name}")
        if name in totals[corner]:
            raise results.ResultError(f"{NOISE_FILE}: {corner} {name} appears twice")
        totals[corner][name] = row["total_v"]
        densities[corner][name] = row["density_v_per_rthz"]
    for corner in CORNERS:
        missing = [name for name in INTEGRATORS if name not in totals[corner]]
        if missing:
            raise results.ResultError(f"{NOISE_FILE}: no row for {corner} {', '.join(missing)}")
    return totals, densities


@functools.lru_cache(maxsize=None)
def recorded():
    return read_ota_noise()


# the figures are read on first use, so that the measurement runs without the file
def __getattr__(name):
    figures = dict(zip(("OTA_NOISE_V", "OTA_NOISE_DENSITY"), recorded()))
    if name not in figures:
        raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
    return figures[name]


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
    return np.array([recorded()[0][corner][name] for name in INTEGRATORS])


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
        parasitic=summing_parasitic(integrator, corner) - ota.OTA_INPUT_FF[corner],
        feedback=integrator.feedback,
        load=integrator.load + switches.SWITCH_ON_FF[corner] / SWITCH_REFERENCE_UM * switch_width(integrator.load),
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
                                                  ota.OTA_AS_BUILT[corner]["gbw_hz"] * ibias_ua / 10.0)}
    return results


def write_ota_noise(measured, ibias_ua, generator, folder=None):
    # uV and nV/rtHz to one decimal, as printed
    rows = [(corner, name, ibias_ua, round(f["total_v"], 7), round(f["density"], 10), f["at_hz"],
             round(f["hand_v"], 7)) for (corner, name), f in measured.items()]
    return results.write(NOISE_FILE, generator, NOISE_COLUMNS, rows, folder)
