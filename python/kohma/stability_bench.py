"""Stability bench: an amplitude ladder on the top cell, judged on the resonator outputs against the OTA's linear swing."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from numbers import Integral
from pathlib import Path

import numpy as np

from kohma import plan, swing, top_bench
from kohma.results import ResultError
from kohma.top_bench import OUTPUTS, BenchError, figure_line

FIRST_DBFS = -7
LAST_DBFS = 1
CI_LAST_DBFS = -5
STEP_DB = 1
CLOCKS = 512
TONE_BIN = 129
CLIP_LIMIT = 0.05
# rungs run at once, each its own ngspice on one thread in a folder of its own
WORKERS = 3


def ladder(to_dbfs=CI_LAST_DBFS):
    if isinstance(to_dbfs, bool) or not isinstance(to_dbfs, Integral) or not FIRST_DBFS <= to_dbfs <= LAST_DBFS:
        raise BenchError(f"the ladder ends at a whole dBFS from {FIRST_DBFS} to {LAST_DBFS}, got {to_dbfs!r}")
    return list(range(FIRST_DBFS, to_dbfs + 1, STEP_DB))


def rung_name(dbfs):
    return f"m{-dbfs}" if dbfs < 0 else f"p{dbfs}"


def swing_limit(corner, folder=None):
    """The OTA's measured linear swing (differential volts) at the corner, from swing.csv."""
    rows = swing.read_swing(folder)
    if corner not in rows:
        raise BenchError(f"no swing figure for corner {corner!r}, only {', '.join(rows)}")
    value = rows[corner]["swing_v"]
    if not value > 0:
        raise BenchError(f"swing at {corner} is {value} V")
    return value


def clip_fractions(states, limit):
    """Share of clocks in which each resonator output lies beyond the swing."""
    fractions = {}
    for name in OUTPUTS:
        values = np.asarray(states[name], dtype=float)
        if values.size == 0:
            raise BenchError(f"no samples of {name}")
        fractions[name] = float(np.mean(np.abs(values) > limit))
    return fractions


def rung_fails(fractions, limit=CLIP_LIMIT):
    return max(fractions.values()) > limit


def max_stable_dbfs(rungs):
    """Highest amplitude below the first failing rung, from (dBFS, clip fractions) in ladder order."""
    if not rungs:
        raise BenchError("no rung was run")
    expected = list(range(FIRST_DBFS, FIRST_DBFS + STEP_DB * len(rungs), STEP_DB))
    if [dbfs for dbfs, _ in rungs] != expected:
        raise BenchError(f"rungs {[dbfs for dbfs, _ in rungs]} are not the ladder from {FIRST_DBFS} dBFS")
    for dbfs, fractions in rungs:
        if rung_fails(fractions):
            return dbfs - STEP_DB
    return rungs[-1][0]


def batches(items, size):
    if isinstance(size, bool) or not isinstance(size, Integral) or size < 1:
        raise BenchError(f"workers must be a whole number of at least 1, got {size!r}")
    return [items[k:k + size] for k in range(0, len(items), size)]


def run(header, netlist, work, corner, vdd=3.3, codes=top_bench.DEFAULT_CODES, to_dbfs=CI_LAST_DBFS,
        swing_folder=None, workers=WORKERS, options="", step_max=top_bench.STEP_MAX, timeout=top_bench.TIMEOUT_S):
    """Run the ladder in batches of parallel rungs and stop after the batch that holds the first failure.

    Every rung is its own transient from the operating point, because the
    top has no reset. Returns the swing, the rungs run and the summed wall
    time of their ngspice runs."""
    limit = swing_limit(corner, swing_folder)
    netlist = Path(netlist).resolve()
    header = Path(header).resolve()
    ports = top_bench.subckt_ports(netlist.read_text(), top_bench.CELL)
    tone_hz = TONE_BIN * plan.FS_HZ / CLOCKS

    def rung(dbfs):
        title = f"stability rung: {dbfs} dBFS, {CLOCKS} clocks, tone in bin {TONE_BIN}"
        text = top_bench.deck(header, netlist, ports, CLOCKS, float(dbfs), tone_hz, codes, vdd, title, options,
                              step_max)
        return top_bench.run_deck(Path(work) / f"rung_{rung_name(dbfs)}", "stability", text, CLOCKS, vdd, timeout)

    rungs = []
    seconds = 0.0
    for batch in batches(ladder(to_dbfs), workers):
        with ThreadPoolExecutor(max_workers=len(batch)) as pool:
            outcomes = list(pool.map(rung, batch))
        for dbfs, (record, elapsed) in zip(batch, outcomes):
            rungs.append((dbfs, clip_fractions(record["states"], limit)))
            seconds += elapsed
        if any(rung_fails(fractions) for _, fractions in rungs):
            break
    return limit, rungs, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stability ladder on the top cell bandpass_modulator.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or 3.3))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner whose OTA swing judges the rungs (default $SIGNOFF_CORNER)")
    parser.add_argument("--swing", default=None, help="folder of swing.csv (default results/)")
    parser.add_argument("--codes", help=f"R1,R2: trim codes (default ${top_bench.CODES_VARIABLE}, else 16,16)")
    parser.add_argument("--to", type=int, default=CI_LAST_DBFS,
                        help=f"last rung in dBFS, up to {LAST_DBFS} (default {CI_LAST_DBFS})")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"rungs run at once (default {WORKERS})")
    parser.add_argument("--options", default="", help="ngspice .options, for the tolerance check")
    parser.add_argument("--step-max", type=float, default=top_bench.STEP_MAX, help="largest transient step (s)")
    args = parser.parse_args(argv)
    missing = [name for name in ("netlist", "header", "dir", "corner") if not getattr(args, name)]
    if missing:
        print(f"stability bench: no {', '.join(missing)} (set SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR and "
              "SIGNOFF_CORNER)", file=sys.stderr)
        return 1
    try:
        codes = top_bench.chosen_codes(args.codes)
        limit, rungs, seconds = run(args.header, args.netlist, args.dir, args.corner, args.vdd, codes, args.to,
                                    args.swing, args.workers, args.options, args.step_max)
        stable = max_stable_dbfs(rungs)
        lines = [figure_line(f"clip_pct_{name.lower()}_{rung_name(dbfs)}", 100 * fraction, 3)
                 for dbfs, fractions in rungs for name, fraction in fractions.items()]
    except (BenchError, ResultError, OSError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        return 1
    print(f"max_stable_dbfs = {stable}")
    print(f"swing_limit_v = {limit:.3f}")
    print("\n".join(lines))
    print(f"run_seconds = {seconds:.1f}")
    print(f"seconds_per_cycle = {seconds / (len(rungs) * CLOCKS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
