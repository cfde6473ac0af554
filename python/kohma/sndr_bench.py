"""SNDR bench: one bitstream record of the top cell, its spectrum and the mean currents of its pins."""

import argparse
import math
import os
import sys
from pathlib import Path

from kohma import plan, spectrum, top_bench
from kohma.spectrum import SpectrumError
from kohma.top_bench import BenchError, figure_line

POINTS = 2048
SETTLE_CLOCKS = 128
AMPLITUDE_DBFS = -6.0
TONE_TARGET_HZ = 2.505e6


def tone_bin(points=POINTS):
    return spectrum.coherent_bin(points, TONE_TARGET_HZ)


def check_amplitude(dbfs):
    if not (isinstance(dbfs, (int, float)) and math.isfinite(dbfs) and dbfs <= 0):
        raise BenchError(f"amplitude {dbfs!r} dBFS must be a number at or below full scale")
    return float(dbfs)


def measure(record, points=POINTS, settle=SETTLE_CLOCKS):
    """Figures of a record: spectrum of the clocks after the settling ones, and mean pin currents over them."""
    bits = record["bits"][settle:settle + points]
    if bits.size != points:
        raise BenchError(f"the record holds {record['bits'].size} clocks, {settle + points} needed")
    tone = tone_bin(points)

    # Every current is the mean into its pin, so a reference that the block
    # charges back (VREFN, often VCM) reads negative.
    currents = top_bench.mean_currents(record["charges"], settle + 1, settle + points)
    return {
        "sndr_db": spectrum.sndr_db(bits, tone),
        "sfdr_dbc": spectrum.sfdr_dbc(bits, tone),
        "iavdd_ma": currents["avdd"] * 1e3,
        "idvdd_ma": currents["dvdd"] * 1e3,
        "ivrefp_ua": currents["vrefp"] * 1e6,
        "ivrefn_ua": currents["vrefn"] * 1e6,
        "ivcm_ua": currents["vcm"] * 1e6,
        "iibias_ua": currents["ibias"] * 1e6,
    }


def run(header, netlist, work, vdd=3.3, codes=top_bench.DEFAULT_CODES, dbfs=AMPLITUDE_DBFS, points=POINTS,
        options="", step_max=top_bench.STEP_MAX, timeout=top_bench.TIMEOUT_S):
    dbfs = check_amplitude(dbfs)
    tone = tone_bin(points)
    netlist = Path(netlist).resolve()
    header = Path(header).resolve()
    ports = top_bench.subckt_ports(netlist.read_text(), top_bench.CELL)
    clocks = SETTLE_CLOCKS + points
    title = (f"sndr bench: {points} + {SETTLE_CLOCKS} clocks at {dbfs:g} dBFS, tone in bin {tone}, "
             f"codes {codes[0]} and {codes[1]}")
    text = top_bench.deck(header, netlist, ports, clocks, dbfs, tone * plan.FS_HZ / points, codes, vdd, title,
                          options, step_max)
    record, seconds = top_bench.run_deck(Path(work) / "sndr", "sndr", text, clocks, vdd, timeout)
    return measure(record, points), seconds, clocks


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR bench on the top cell bandpass_modulator.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or 3.3))
    parser.add_argument("--codes", help=f"R1,R2: trim codes (default ${top_bench.CODES_VARIABLE}, else 16,16)")
    parser.add_argument("--dbfs", type=float, default=AMPLITUDE_DBFS, help="input amplitude (dBFS)")
    parser.add_argument("--points", type=int, default=POINTS, help="record length after the settling clocks")
    parser.add_argument("--options", default="", help="ngspice .options, for the tolerance check")
    parser.add_argument("--step-max", type=float, default=top_bench.STEP_MAX, help="largest transient step (s)")
    args = parser.parse_args(argv)
    missing = [name for name in ("netlist", "header", "dir") if not getattr(args, name)]
    if missing:
        print(f"sndr bench: no {', '.join(missing)} (set SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR)",
              file=sys.stderr)
        return 1
    try:
        codes = top_bench.chosen_codes(args.codes)
        figures, seconds, clocks = run(args.header, args.netlist, args.dir, args.vdd, codes, args.dbfs, args.points,
                                       args.options, args.step_max)
        lines = [figure_line(name, value, 2 if name.startswith(("sndr", "sfdr")) else 4)
                 for name, value in figures.items()]
    except (BenchError, SpectrumError, OSError) as error:
        print(f"sndr bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"code_r1 = {codes[0]}")
    print(f"code_r2 = {codes[1]}")
    print(f"run_seconds = {seconds:.1f}")
    print(f"seconds_per_cycle = {seconds / clocks:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
