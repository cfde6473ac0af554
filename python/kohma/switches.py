"""Sampling switches: sizing rule, R_on and node capacitance from ngspice."""

import functools
import shutil
import subprocess
import tempfile
from pathlib import Path

from kohma import results
from kohma.plan import CORNERS, VCM, DesignError
from kohma.spice import MOS_LIBRARIES, kit_environment, parse_results


SWITCH_FILE = "switches.csv"
SWITCH_COLUMNS = ("corner", "ron_ohm", "on_ff", "off_ff")


def read_switches(folder=None):
    """R_on, and node capacitance with the gate high and low, of the reference switch by corner."""
    rows = results.by_key(results.read(SWITCH_FILE, SWITCH_COLUMNS, SWITCH_COLUMNS[1:], folder), "corner", CORNERS)
    return ({corner: rows[corner]["ron_ohm"] for corner in CORNERS},
            {corner: rows[corner]["off_ff"] for corner in CORNERS},
            {corner: rows[corner]["on_ff"] for corner in CORNERS})


@functools.lru_cache(maxsize=None)
def recorded():
    return read_switches()


# the figures are read on first use, so that the measurement runs without the file
def __getattr__(name):
    figures = dict(zip(("SWITCH_RON_OHM", "SWITCH_OFF_FF", "SWITCH_ON_FF"), recorded()))
    if name not in figures:
        raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
    return figures[name]


# switches are hv nmos, l = 0.45 um, 16 um wide per pF of the capacitor they
# serve; R_on and node capacitance of an 8 um switch at VCM come from ngspice
# operating-point and 1 MHz AC runs (python3 -m kohma.design --switches)
SWITCH_UM_PER_PF = 16.0
SWITCH_REFERENCE_UM = 8.0


def switch_width(capacitance_ff):
    return SWITCH_UM_PER_PF * capacitance_ff / 1000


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


def write_switches(figures, generator, folder=None):
    """results/switches.csv at the resolution of the printed table."""
    rows = [(corner, round(f["ron_ohm"], 1), round(f["on_ff"], 2), round(f["off_ff"], 2))
            for corner, f in figures.items()]
    return results.write(SWITCH_FILE, generator, SWITCH_COLUMNS, rows, folder)
