"""Trim array bench: the capacitance from BP to TOP at each of the 32 codes, by an AC run at 1 MHz."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kohma.capacitors import TRIM_SERIES_UNITS, TRIM_UNIT_SIDE_UM, mim_capacitance, trim_capacitance
from kohma.plan import DesignError

CODES = 32
BITS = 5
FREQUENCY_HZ = 1e6
VCM = 1.65
VDD = 3.3
PORTS = "BP TOP VCM VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4"

RESULT = re.compile(r"^TRIM\s+(\S+)\s+(\S+)\s*$")


class BenchError(ValueError):
    pass


def deck(netlist, header=None):
    """One ngspice deck that runs the AC at every code in turn and echoes TRIM code capacitance."""
    lines = ["* trim_array: BP to TOP capacitance against code"]
    if header:
        lines.append(f".include {header}")
    lines += [
        f".include {netlist}",
        "xdut bp top vcm 0 code0 code1 code2 code3 code4 codeb0 codeb1 codeb2 codeb3 codeb4 trim_array",
        f"vbp bp 0 dc {VCM} ac 1",
        f"vvcm vcm 0 {VCM}",
        f"vtop top 0 {VCM}",
    ]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(BITS)]
    lines += [f"vcodeb{bit} codeb{bit} 0 {VDD}" for bit in range(BITS)]

    # MID has no DC path, so every node gets a weak shunt for the operating point
    lines += [".option rshunt=1e12", ".control", "set num_threads=1"]
    for code in range(CODES):
        for bit in range(BITS):
            on = code >> bit & 1
            lines.append(f"alter vcode{bit} dc = {VDD if on else 0}")
            lines.append(f"alter vcodeb{bit} dc = {0 if on else VDD}")
        lines += [
            f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
            f"let cap = imag(i(vtop)) / (2 * pi * {FREQUENCY_HZ:g})",
            f"echo TRIM {code} $&cap",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output):
    """Capacitance in fF for each code from the TRIM lines of an ngspice log."""
    values = {}
    for line in output.splitlines():
        if not line.startswith("TRIM"):
            continue
        found = RESULT.match(line.strip())
        if not found:
            raise BenchError(f"unreadable result line: {line!r}")
        try:
            code = int(found.group(1))
            farads = float(found.group(2))
        except ValueError:
            raise BenchError(f"unreadable result line: {line!r}") from None
        if not 0 <= code < CODES:
            raise BenchError(f"code {code} lies outside 0..{CODES - 1}")
        if code in values:
            raise BenchError(f"code {code} appears twice")
        if not math.isfinite(farads):
            raise BenchError(f"code {code} reads {farads}")
        values[code] = farads * 1e15
    missing = [code for code in range(CODES) if code not in values]
    if missing:
        raise BenchError(f"no result for code {', '.join(map(str, missing))}")
    return [values[code] for code in range(CODES)]


def steps(capacitances):
    """Steps between neighbouring codes, the mean step and the extremes over the mean."""
    if len(capacitances) != CODES:
        raise BenchError(f"{len(capacitances)} capacitances, expected {CODES}")
    differences = [capacitances[code + 1] - capacitances[code] for code in range(CODES - 1)]
    mean = (capacitances[-1] - capacitances[0]) / (CODES - 1)
    if not mean > 0:
        raise BenchError(f"the capacitance does not rise with code (mean step {mean:.4g} fF)")
    return {
        "steps": differences,
        "mean_step_ff": mean,
        "min_step_ratio": min(differences) / mean,
        "max_step_ratio": max(differences) / mean,
        "min_step_code": differences.index(min(differences)),
        "max_step_code": differences.index(max(differences)),
    }


def design_step(corner):
    """Step of the drawn attenuator in fF, from the design's trim unit and series capacitor."""
    try:
        unit = mim_capacitance(TRIM_UNIT_SIDE_UM, TRIM_UNIT_SIDE_UM, corner)
    except DesignError as error:
        raise BenchError(str(error)) from None
    return trim_capacitance(1, unit, TRIM_SERIES_UNITS * unit)


def simulate(netlist, header, folder):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} is missing")
    if header:
        header = Path(header).resolve()
        if not header.is_file():
            raise BenchError(f"header {header} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trim_array_ac.spice").write_text(deck(netlist, header))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "trim_array_ac.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError("ngspice did not finish in 600 s") from None
    output = result.stdout + result.stderr
    (folder / "trim_array_ac.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'trim_array_ac.log'}")
    return parse(output)


def report(capacitances, expected):
    figures = steps(capacitances)
    lines = [
        f"mean_step_ff = {figures['mean_step_ff']:.4f}",
        f"design_step_ff = {expected:.4f}",
        f"mean_step_ratio = {figures['mean_step_ff'] / expected:.4f}",
        f"min_step_ratio = {figures['min_step_ratio']:.4f}",
        f"max_step_ratio = {figures['max_step_ratio']:.4f}",
        "",
        "code  capacitance fF  step to next fF  step / mean",
    ]
    for code, value in enumerate(capacitances):
        if code < CODES - 1:
            step = figures["steps"][code]
            lines.append(f"{code:4d}  {value:14.3f}  {step:15.3f}  {step / figures['mean_step_ff']:11.3f}")
        else:
            lines.append(f"{code:4d}  {value:14.3f}")
    return "\n".join(lines)


def main(argv=None):
    """Run the trim array AC on $SIGNOFF_NETLIST at $SIGNOFF_CORNER and print the step figures."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.netlist:
            raise BenchError("no netlist: set SIGNOFF_NETLIST or give --netlist")
        if not arguments.folder:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --folder")
        expected = design_step(arguments.corner)
        capacitances = simulate(arguments.netlist, arguments.header, arguments.folder)
        print(report(capacitances, expected))
    except BenchError as error:
        print(f"trim_array_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
