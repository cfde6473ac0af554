"""Deck, ngspice run and records shared by the benches on the top cell bandpass_modulator."""

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from kohma import plan, trim, trim_bench
from kohma.capacitors import TRIM_MID
from kohma.supply import IBIAS_INPUT_UA
from kohma.trim_bench import BenchError, code_bits, subckt_ports

CELL = "bandpass_modulator"
PERIOD = 1 / plan.FS_HZ
# clock edges as in the trim bench and python/kohma/scloop.py
EDGE = 0.5e-9
STEP_MAX = 5e-9
TIMEOUT_S = 3600
OUTPUTS = ("A1", "B1", "A2", "B2")
DEFAULT_CODES = (TRIM_MID, TRIM_MID)
CODES_VARIABLE = "KOHMA_TRIM_CODES"
RECORD = "record.txt"

# Every source is a voltage source whose current ngspice reports from its
# positive node through the source, so the current into the block's pin is
# -i(source) for each of them. IBIAS is measured by a 0 V source in series
# with the current source, turned the same way.
SOURCES = {"avdd": "vavdd", "dvdd": "vdvdd", "vrefp": "vvrefp", "vrefn": "vvrefn", "vcm": "vvcm",
           "ibias": "vibias"}


def port_nodes():
    nodes = {"AVDD": "avdd", "DVDD": "dvdd", "VSS": "0", "INP": "inp", "INN": "inn", "VREFP": "vrefp",
             "VREFN": "vrefn", "VCM": "vcm", "IBIAS": "ibias", "CLK": "clk", "OUT": "out"}
    for r in trim.RESONATORS:
        for k in range(5):
            nodes[f"TRIM{r}_{k}"] = f"t{r}_{k}"
    return nodes


def instance_line(ports):
    return trim_bench.instance_line(ports, port_nodes(), CELL)


def parse_codes(text):
    """"R1,R2", the trim codes of resonators 1 and 2."""
    words = [word.strip() for word in str(text).split(",")]
    try:
        codes = tuple(int(word) for word in words)
    except ValueError:
        raise BenchError(f"trim codes must be R1,R2, got {text!r}") from None
    if len(codes) != 2:
        raise BenchError(f"trim codes must be R1,R2, got {text!r}")
    for code in codes:
        code_bits(code)
    return codes


def chosen_codes(argument=None, environment=None):
    """Codes from the command line, else from KOHMA_TRIM_CODES, else mid code."""
    environment = os.environ if environment is None else environment
    if argument:
        return parse_codes(argument)
    if environment.get(CODES_VARIABLE):
        return parse_codes(environment[CODES_VARIABLE])
    return DEFAULT_CODES


def amplitude_v(dbfs):
    """Differential peak input for an amplitude in dBFS."""
    return plan.FULL_SCALE * 10 ** (dbfs / 20)


def stop_time(clocks):
    return clocks * PERIOD


def clock_source(vdd):
    """CLK crosses half of vdd rising at every clock boundary from the first on.

    CLK is high in the first half of each clock, which is phi2, so the DAC
    register loads in the middle of the clock and OUT is settled at the
    boundary, where the record samples it."""
    delay = PERIOD - EDGE / 2
    width = PERIOD / 2 - EDGE
    return f"Vclk clk 0 PULSE(0 {vdd:g} {delay:.5e} {EDGE:.5e} {EDGE:.5e} {width:.5e} {PERIOD:.5e})"


def deck(header, netlist, ports, clocks, amplitude_dbfs, tone_hz, codes=DEFAULT_CODES, vdd=3.3, title="",
         options="", step_max=STEP_MAX):
    swing = amplitude_v(amplitude_dbfs) / 2
    lines = [f"* {title or 'bandpass_modulator bench'}", f".include {header}", f".include {netlist}", "",
             instance_line(ports), ""]

    # supplies, references and bias
    lines += [f"Vavdd avdd 0 {vdd:g}", f"Vdvdd dvdd 0 {vdd:g}", f"Vvrefp vrefp 0 {plan.VREFP:g}",
              f"Vvrefn vrefn 0 {plan.VREFN:g}", f"Vvcm vcm 0 {plan.VCM:g}",
              f"Iibias 0 ibias_source {IBIAS_INPUT_UA * 1e-6:g}", "Vibias ibias ibias_source 0", ""]

    # clock and input tone
    lines += [clock_source(vdd),
              f"Vinp inp 0 SIN({plan.VCM:g} {swing:.6e} {tone_hz:.12g} 0 0 0)",
              f"Vinn inn 0 SIN({plan.VCM:g} {-swing:.6e} {tone_hz:.12g} 0 0 0)", ""]

    # trim codes, offset binary, bit 4 the MSB
    for r, code in zip(trim.RESONATORS, codes):
        for k, bit in enumerate(code_bits(code)):
            lines.append(f"Vt{r}_{k} t{r}_{k} 0 {vdd * bit:g}")
    lines.append("")

    # The integrators have no DC feedback, so their outputs are held at VCM
    # for the operating point and every state starts from zero. The trim
    # arrays' middle nodes have no DC path, hence rshunt.
    held = " ".join(f"v(xdut.{name.lower()}{side})={plan.VCM:g}" for name in OUTPUTS for side in "pn")
    lines += [f".ic {held}", ".options rshunt=1e12" + (f" {options}" if options else ""), ""]

    probes = " ".join(f"v(xdut.{name.lower()}{side})" for name in OUTPUTS for side in "pn")
    currents = " ".join(f"i({source})" for source in SOURCES.values())
    charges = " ".join(f"q_{name}" for name in SOURCES)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save v(out) {probes} {currents}",
              f"tran {PERIOD:.5e} {stop_time(clocks):.5e} 0 {step_max:.2e}",
              "let end_time = time[length(time) - 1]", "print end_time"]

    # Charges are integrated on ngspice's own time points, before the record
    # is resampled once a clock.
    lines += [f"let q_{name} = integ(i({source}))" for name, source in SOURCES.items()]
    lines.append(f"linearize v(out) {probes} {charges}")
    lines += [f"let {name.lower()} = v(xdut.{name.lower()}p) - v(xdut.{name.lower()}n)" for name in OUTPUTS]
    lines += [f"wrdata {RECORD} v(out) " + " ".join(name.lower() for name in OUTPUTS) + f" {charges}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(log, clocks):
    """The transient must print its end time and reach the stop time.

    linearize fills the whole clock grid even after an aborted transient, so
    the record alone cannot show it."""
    found = re.findall(r"^end_time\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
    if not found:
        raise BenchError("ngspice printed no end time, the transient did not run")
    try:
        end = float(found[-1])
    except ValueError:
        raise BenchError(f"unreadable end time {found[-1]!r}") from None
    if not end >= stop_time(clocks) * (1 - 1e-9):
        raise BenchError(f"the transient stopped at {end:.4e} s of {stop_time(clocks):.4e} s")
    return end


def read_record(path, clocks, vdd=3.3):
    """Bitstream (+1/-1), states (V, differential) and charges (C) from the record.

    Row k of the record is the clock boundary k periods in. The bits and
    states of clock k are taken at its end, row k, and the charges keep row 0.
    """
    path = Path(path)
    try:
        rows = [row for row in path.read_text().splitlines() if row.strip()]
    except FileNotFoundError:
        raise BenchError(f"{path}: ngspice wrote no record") from None
    if not rows:
        raise BenchError(f"{path}: empty record")
    names = rows[0].split()
    wanted = ["v(out)"] + [name.lower() for name in OUTPUTS] + [f"q_{name}" for name in SOURCES]
    if not names or names[0] != "time" or any(name not in names for name in wanted):
        raise BenchError(f"{path}: columns {names}, expected time and {wanted}")
    try:
        table = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: garbled record ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: garbled record, shape {table.shape} against {len(names)} columns")
    if table.shape[0] < clocks + 1:
        raise BenchError(f"{path}: {table.shape[0]} rows, {clocks + 1} needed")
    table = table[:clocks + 1]
    if np.max(np.abs(table[:, 0] - np.arange(clocks + 1) * PERIOD)) > 1e-3 * PERIOD:
        raise BenchError(f"{path}: rows are not on the clock grid")

    column = {name: table[:, names.index(name)] for name in wanted}
    level = column["v(out)"][1:]
    if np.any(np.abs(level - vdd / 2) < vdd / 4):
        clock = int(np.flatnonzero(np.abs(level - vdd / 2) < vdd / 4)[0]) + 1
        raise BenchError(f"{path}: OUT is {level[clock - 1]:.3f} V at the end of clock {clock}, not settled")
    return {
        "bits": np.where(level > vdd / 2, 1.0, -1.0),
        "states": {name: column[name.lower()][1:] for name in OUTPUTS},
        "charges": {name: column[f"q_{name}"] for name in SOURCES},
    }


def mean_currents(charges, first, last):
    """Mean current into each pin (A) over clocks first to last, counted from 1.

    The current into a pin is -i(source) for every source of the deck."""
    if not 1 <= first <= last:
        raise BenchError(f"clocks {first} to {last} are not a range")
    duration = (last - first + 1) * PERIOD
    means = {}
    for name, charge in charges.items():
        if last >= len(charge):
            raise BenchError(f"charge of {name} ends at clock {len(charge) - 1}, {last} needed")
        means[name] = -(charge[last] - charge[first - 1]) / duration
    return means


def kit_init():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.exists():
        raise BenchError(f"{kit} is missing")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    return kit


def run_deck(folder, name, text, clocks, vdd=3.3, timeout=TIMEOUT_S):
    """Run one deck in a fresh folder of its own on one thread, check its log and read its record.

    Returns the record and the wall time in seconds."""
    kit = kit_init()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit, folder / ".spiceinit")
    (folder / f"{name}.spice").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    started = time.time()
    with open(folder / f"{name}.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, text=True, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{folder.name}: ngspice did not finish within {timeout} s") from None
    seconds = time.time() - started
    if status != 0:
        raise BenchError(f"{folder.name}: ngspice failed (exit {status}), see {folder / (name + '.log')}")
    check_log((folder / f"{name}.log").read_text(errors="replace"), clocks)
    return read_record(folder / RECORD, clocks, vdd), seconds


def figure_line(name, value, digits=4):
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return f"{name} = {value:.{digits}f}"
