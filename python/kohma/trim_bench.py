"""Trim bench: free ringing of both resonators at every trim code.

Each resonator is kicked once through its input branch and then rings on its
own for RECORD_CYCLES clocks. The B outputs are sampled at every clock
boundary, where all four integrators hold, and python/kohma/trim.py fits the
frequency of each record. Run by signoff as the command bench "trim" on the
cell "resonators", or by hand with --netlist and --header. The codes are
dealt to WORKERS ngspice runs, each on one thread in a folder of its own.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from kohma import plan, trim
from kohma.supply import OTA_IBIAS_UA

CELL = "resonators"
PERIOD = 1 / trim.FS_HZ
VCM = 1.65
# each OTA at its design bias (python/kohma/supply.py)
IBIAS = {(r, side): OTA_IBIAS_UA[f"{side}{r}"] * 1e-6 for r in (1, 2) for side in "AB"}

# clock, as in python/kohma/scloop.py
EDGE = 0.5e-9
PHI1_RISE = 2.5e-9
WINDOW = 45e-9
# the early phase, which ends the transfer, spends the transfer window above the
# switches' turn-off level, as in the integrator_settling bench
EARLY = WINDOW - (EDGE * (2 * plan.SWITCH_LEVEL - 1) + plan.TRANSFER_WINDOW_S)
PHI2_RISE = PERIOD / 2 + PHI1_RISE

# The kick is sampled in clock 1 and the record starts two clocks after the
# kick has moved through both integrators.
KICK_CLOCK = 1
FIRST_SAMPLE = 4
RECORD_CYCLES = 64
# differential kick on each resonator's input, about 0.19 V on its A output
KICK_V = {1: 1.0, 2: 0.6}

STEP_MAX = 5e-9
RESET_S = 1e-9
TIMEOUT_S = 3600
# parallel ngspice runs, each on one thread in a folder of its own
WORKERS = 3
OUTPUTS = ("A1", "B1", "A2", "B2")
RECORDED = {1: "B1", 2: "B2"}


class BenchError(RuntimeError):
    pass


def subckt_ports(text, cell=CELL):
    """Port names of .subckt CELL, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"the netlist has no .subckt {cell}")


def port_nodes():
    nodes = {"AVDD": "avdd", "VSS": "0", "VCM": "vcm"}
    for r in trim.RESONATORS:
        nodes[f"IBIASA{r}"] = f"iba{r}"
        nodes[f"IBIASB{r}"] = f"ibb{r}"
        nodes[f"VIN{r}P"] = f"vin{r}p"
        nodes[f"VIN{r}N"] = f"vin{r}n"
        nodes[f"DAC{r}P"] = f"dac{r}p" if r == 1 else "vcm"
        nodes[f"DAC{r}N"] = f"dac{r}n" if r == 1 else "vcm"
        for k in range(5):
            nodes[f"TRIM{r}_{k}"] = f"t{r}_{k}"
            nodes[f"TRIM{r}B_{k}"] = f"t{r}b_{k}"
    for phase in ("PHI1", "PHI1E", "PHI1B", "PHI2", "PHI2E", "PHI2B"):
        nodes[phase] = phase.lower()
    for name in OUTPUTS:
        nodes[name + "P"] = name.lower() + "p"
        nodes[name + "N"] = name.lower() + "n"
    return nodes


def instance_line(ports, nodes=None, cell=CELL):
    """The cell's instance with each port on the bench's node, every port known and none missing."""
    nodes = port_nodes() if nodes is None else nodes
    unknown = [port for port in ports if port.upper() not in nodes]
    missing = sorted(set(nodes) - {port.upper() for port in ports})
    if unknown or missing:
        raise BenchError(f"ports of {cell} do not match the bench: unknown {unknown}, missing {missing}")
    return "Xdut " + " ".join(nodes[port.upper()] for port in ports) + f" {cell}"


def clock(name, rise, fall, vdd, cycles, inverted=False):
    """PWL phase over the whole run. Every phase starts high, which closes every
    switch and resets each integrator to VCM, so the operating point is defined.
    phi2 leaves the reset after RESET_S; phi1 stays high into its first window."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    points = [(0.0, high)]
    if rise > PERIOD / 2:
        points += [(RESET_S, high), (RESET_S + EDGE, low)]
    for cycle in range(cycles):
        start = cycle * PERIOD
        if cycle or rise > PERIOD / 2:
            points += [(start + rise, low), (start + rise + EDGE, high)]
        points += [(start + fall, high), (start + fall + EDGE, low)]
    text = " ".join(f"{t:.5e} {v:g}" for t, v in points)
    return f"V{name} {name} 0 PWL({text})"


def code_bits(code):
    if not 0 <= code < trim.TRIM_CODES:
        raise BenchError(f"code {code} is outside 0 to {trim.TRIM_CODES - 1}")
    return [(code >> k) & 1 for k in range(5)]


def stop_time():
    return (FIRST_SAMPLE + RECORD_CYCLES) * PERIOD


def deck(header, netlist, ports, vdd=3.3, codes=range(trim.TRIM_CODES), options="", step_max=STEP_MAX):
    codes = list(codes)
    lines = ["* trim bench: free ringing of resonators 1 and 2 at every code", f".include {header}",
             f".include {netlist}", "", instance_line(ports), ""]

    # supplies, references and bias
    lines += [f"Vavdd avdd 0 {vdd:g}", f"Vvcm vcm 0 {VCM:g}"]
    for r in trim.RESONATORS:
        lines += [f"Iba{r} 0 iba{r} {IBIAS[r, 'A']:g}", f"Ibb{r} 0 ibb{r} {IBIAS[r, 'B']:g}"]
    lines.append("")

    # clock phases and complements
    phi1_fall, phi2_fall = PHI1_RISE + WINDOW, PHI2_RISE + WINDOW
    cycles = FIRST_SAMPLE + RECORD_CYCLES
    lines += [clock("phi1", PHI1_RISE, phi1_fall, vdd, cycles),
              clock("phi1e", PHI1_RISE, phi1_fall - EARLY, vdd, cycles),
              clock("phi1b", PHI1_RISE, phi1_fall, vdd, cycles, inverted=True),
              clock("phi2", PHI2_RISE, phi2_fall, vdd, cycles),
              clock("phi2e", PHI2_RISE, phi2_fall - EARLY, vdd, cycles),
              clock("phi2b", PHI2_RISE, phi2_fall, vdd, cycles, inverted=True), ""]

    # One kick through each input branch, in the clock where that branch samples.
    # Resonator 1 samples on phi1, resonator 2 on phi2.
    for r, rise in ((1, PHI1_RISE), (2, PHI2_RISE)):
        start = KICK_CLOCK * PERIOD + rise - 2e-9
        end = KICK_CLOCK * PERIOD + rise + WINDOW + 2e-9
        for side, sign in (("p", 1), ("n", -1)):
            level = VCM + sign * KICK_V[r] / 2
            lines.append(f"Vin{r}{side} vin{r}{side} 0 PWL(0 {VCM:g} {start:.4e} {VCM:g} {start + EDGE:.4e} "
                         f"{level:.6g} {end:.4e} {level:.6g} {end + EDGE:.4e} {VCM:g})")
    lines.append("")

    # Cin1's bottom plates go to VCM in phi2, where the DAC would drive them. Cd2's are held at VCM.
    lines += ["Sdac1p dac1p vcm phi2 0 dacswitch", "Sdac1n dac1n vcm phi2 0 dacswitch",
              f".model dacswitch sw vt={vdd / 2:g} vh=0.1 ron=100 roff=1e12", ""]

    # trim codes, set in the control block
    for r in trim.RESONATORS:
        for k in range(5):
            lines += [f"Vt{r}_{k} t{r}_{k} 0 0", f"Vt{r}b_{k} t{r}b_{k} 0 {vdd:g}"]
    lines.append("")

    # The trim arrays' middle nodes have no DC path. 1e12 ohm leaks a summing
    # node by less than 1e-5 of its charge over the run.
    lines.append(".options rshunt=1e12" + (f" {options}" if options else ""))
    save = " ".join(f"v({name.lower()}{side})" for name in OUTPUTS for side in "pn")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {save}"]
    for code in codes:
        for k, bit in enumerate(code_bits(code)):
            for r in trim.RESONATORS:
                lines.append(f"alter vt{r}_{k} dc = {vdd * bit:g}")
                lines.append(f"alter vt{r}b_{k} dc = {vdd * (1 - bit):g}")
        lines.append(f"tran {PERIOD:.4e} {stop_time():.4e} 0 {step_max:.2e}")
        lines.append(f"let end_c{code:02d} = time[length(time) - 1]")
        lines.append(f"print end_c{code:02d}")
        lines.append(f"linearize {save}")
        for name in OUTPUTS:
            lines.append(f"let {name.lower()} = v({name.lower()}p) - v({name.lower()}n)")
        lines.append(f"wrdata ringing_c{code:02d}.txt " + " ".join(name.lower() for name in OUTPUTS))
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(log, codes):
    """Every transient must print its end time, and reach the stop time."""
    ends = {}
    for match in re.finditer(r"^end_c(\d\d)\s*=\s*(\S+)", log, flags=re.MULTILINE):
        try:
            ends[int(match.group(1))] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable end time: {match.group(0)!r}") from None
    for code in codes:
        if code not in ends:
            raise BenchError(f"code {code}: ngspice printed no end time, the transient did not run")
        if ends[code] < stop_time() * (1 - 1e-9):
            raise BenchError(f"code {code}: the transient stopped at {ends[code]:.4e} s of {stop_time():.4e} s")
    return ends


def read_ringing(path):
    """Clock-boundary samples of the four outputs from one wrdata file."""
    path = Path(path)
    try:
        rows = path.read_text().split("\n")
    except FileNotFoundError:
        raise BenchError(f"{path}: ngspice wrote no record") from None
    rows = [row for row in rows if row.strip()]
    if not rows:
        raise BenchError(f"{path}: empty record")
    names = rows[0].split()
    wanted = [name.lower() for name in OUTPUTS]
    if any(name not in names for name in wanted) or names[0] != "time":
        raise BenchError(f"{path}: columns {names}, expected time and {wanted}")
    try:
        table = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: garbled record ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: garbled record, shape {table.shape} against {len(names)} columns")
    last = FIRST_SAMPLE + RECORD_CYCLES
    if table.shape[0] < last + 1:
        raise BenchError(f"{path}: {table.shape[0]} samples, {last + 1} needed")
    times = table[:last + 1, 0]
    if np.max(np.abs(times - np.arange(last + 1) * PERIOD)) > 1e-3 * PERIOD:
        raise BenchError(f"{path}: samples are not on the clock grid")
    return {name.upper(): table[FIRST_SAMPLE:last, names.index(name)] for name in wanted}


def write_records(work, codes):
    """Per-resonator records r1_cNN.txt and r2_cNN.txt, as python/kohma/trim.py reads them."""
    for code in codes:
        outputs = read_ringing(Path(work) / f"ringing_c{code:02d}.txt")
        for resonator, name in RECORDED.items():
            samples = outputs[name]
            times = (FIRST_SAMPLE + np.arange(samples.size)) * PERIOD
            text = "".join(f"{t:.9e} {value:.9e}\n" for t, value in zip(times, samples))
            trim.record_path(work, resonator, code).write_text(text)


def parse_codes(text):
    """"FIRST-LAST" or one code, for a run that finishes another one's codes."""
    try:
        first, _, last = text.partition("-")
        codes = list(range(int(first), int(last or first) + 1))
    except ValueError:
        raise BenchError(f"codes must be FIRST-LAST or one code, got {text!r}") from None
    if not codes or codes[0] < 0 or codes[-1] >= trim.TRIM_CODES:
        raise BenchError(f"codes {text!r} are not within 0 to {trim.TRIM_CODES - 1}")
    return codes


def split_codes(codes, workers):
    """Codes dealt to the workers in turn, so each gets low and high codes."""
    if not isinstance(workers, int) or isinstance(workers, bool) or workers < 1:
        raise BenchError(f"workers must be a whole number of at least 1, got {workers!r}")
    codes = list(codes)
    return [chunk for chunk in (codes[k::workers] for k in range(workers)) if chunk]


def run(header, netlist, work, vdd=3.3, options="", timeout=TIMEOUT_S, codes=None, step_max=STEP_MAX,
        workers=WORKERS):
    """Simulate the codes in parallel ngspice runs, one folder and one thread each,
    and leave every code's ringing file in work."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    header = Path(header).resolve()
    ports = subckt_ports(netlist.read_text())
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.exists():
        raise BenchError(f"{kit} is missing")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the PATH")
    # A run of some codes keeps the other codes' records, which it completes.
    partial = codes is not None
    codes = list(range(trim.TRIM_CODES)) if codes is None else list(codes)
    for code in codes:
        (work / f"ringing_c{code:02d}.txt").unlink(missing_ok=True)
    if not partial:
        for stale in work.glob("ringing_c*.txt"):
            stale.unlink()

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    jobs = []
    for index, chunk in enumerate(split_codes(codes, workers)):
        folder = work / f"worker{index}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir()
        shutil.copy(kit, folder / ".spiceinit")
        (folder / "trim.spice").write_text(deck(header, netlist, ports, vdd, chunk, options, step_max))
        log = open(folder / "trim.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "trim.spice"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT, text=True)
        jobs.append((folder, chunk, process, log))
    started = time.time()
    failures = []
    for folder, chunk, process, log in jobs:
        try:
            status = process.wait(timeout=max(1.0, timeout - (time.time() - started)))
        except subprocess.TimeoutExpired:
            for _, _, other, _ in jobs:
                other.kill()
            raise BenchError(f"ngspice did not finish within {timeout} s") from None
        finally:
            log.close()
        if status != 0:
            failures.append(f"ngspice failed (exit {status}), see {folder / 'trim.log'}")
            continue
        try:
            check_log((folder / "trim.log").read_text(), chunk)
        except BenchError as error:
            failures.append(f"{folder.name}: {error}")
            continue
        for code in chunk:
            source = folder / f"ringing_c{code:02d}.txt"
            if source.exists():
                shutil.move(source, work / source.name)
    seconds = time.time() - started
    if failures:
        raise BenchError("; ".join(failures))
    write_records(work, range(trim.TRIM_CODES))
    return seconds, len(codes) * (FIRST_SAMPLE + RECORD_CYCLES), len(jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim bench on the resonators cell.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or 3.3))
    parser.add_argument("--options", default="", help="ngspice .options, for the tolerance check")
    parser.add_argument("--step-max", type=float, default=STEP_MAX, help="largest transient step (s)")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"parallel ngspice runs, one thread and one folder each (default {WORKERS})")
    parser.add_argument("--codes", help="FIRST-LAST: simulate these codes only and keep the records "
                                        "of the others in the folder")
    args = parser.parse_args(argv)
    missing = [name for name in ("netlist", "header", "dir") if not getattr(args, name)]
    if missing:
        print(f"trim bench: no {', '.join(missing)} (set SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR)",
              file=sys.stderr)
        return 1
    try:
        codes = parse_codes(args.codes) if args.codes else None
        seconds, cycles, used = run(args.header, args.netlist, args.dir, args.vdd, args.options, codes=codes,
                              step_max=args.step_max, workers=args.workers)
    except (BenchError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    status = trim.main([args.dir])
    if status != 0:
        return status
    print(f"run_seconds = {seconds:.1f}")
    # wall time over cycles, times the workers: about the cost of one cycle on one thread
    print(f"seconds_per_cycle = {seconds * used / cycles:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
