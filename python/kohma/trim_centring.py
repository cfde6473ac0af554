"""Centring of each resonator's trim range from the extracted trim bench at its two extreme corners.

The notch of the extracted resonators moves with the corner far more than
design.py's model predicts, mostly from settling at ss_hot. The fixed part of
Ca is therefore set from measurement: we find the fractional code where each
corner's notch crosses 2.5 MHz, and move the fixed part so that the middle of
the two extremes lands on the middle of the range.

    python3 -m kohma.trim_centring --drawn 1=19,2.350 --drawn 2=19,2.355 ss_hot=DIR ff_cold=DIR

reads the r1_cNN.txt and r2_cNN.txt records of two trim bench run folders,
made on cells whose Ca fixed parts were drawn as the given main units and odd
square side (um), and writes results/trim_centring.csv, which
python/kohma/tuning.py reads.
"""

import argparse
import math
import sys

import numpy as np

from kohma import results, trim
from kohma.capacitors import TRIM_CODES, split_capacitance
from kohma.plan import DesignError

CENTRING_FILE = "trim_centring.csv"
COLUMNS = ("resonator", "corner", "code_at_target", "fixed_part_ff")
# the middle of codes 0 to 31
RANGE_CENTRE = (TRIM_CODES - 1) / 2


class CentringError(DesignError):
    pass


def code_at_target(notches, target_hz=trim.TARGET_HZ):
    """Fractional code where the notch crosses the target, linear between codes.

    Beyond either end the outer step is extended, so a corner whose target
    lies outside the range still gives a finite code.
    """
    notches = trim.check_notches(notches)
    direction = 1 if notches[-1] > notches[0] else -1
    if notches[-1] == notches[0]:
        raise CentringError("codes 0 and 31 give the same notch")
    values = notches * direction
    target = target_hz * direction
    if np.any(np.diff(values) <= 0):
        raise CentringError("the notch is not monotonic, so the crossing is not unique")
    if target <= values[0]:
        return float((target - values[0]) / (values[1] - values[0]))
    if target >= values[-1]:
        return float(TRIM_CODES - 1 + (target - values[-1]) / (values[-1] - values[-2]))
    upper = int(np.searchsorted(values, target))
    lower = upper - 1
    return float(lower + (target - values[lower]) / (values[upper] - values[lower]))


def correction_ff(codes, step_ff):
    """Change of Ca's fixed part that moves the middle of the corners' codes to the range centre.

    A higher code at the target means a short Ca, so the fixed part grows.
    """
    codes = list(codes)
    if len(codes) < 2:
        raise CentringError(f"need the codes of at least two corners, got {len(codes)}")
    if not all(math.isfinite(code) for code in codes):
        raise CentringError(f"codes must be finite, got {codes}")
    if not (math.isfinite(step_ff) and step_ff > 0):
        raise CentringError(f"step must be a positive capacitance, got {step_ff!r}")
    middle = (min(codes) + max(codes)) / 2
    return (middle - RANGE_CENTRE) * step_ff


def read_centring(folder=None):
    """{resonator: (fixed part in fF as measured, [codes at target])} from results/trim_centring.csv."""
    rows = results.read(CENTRING_FILE, COLUMNS, numeric=("code_at_target", "fixed_part_ff"), folder=folder)
    table = {}
    for row in rows:
        try:
            resonator = int(row["resonator"])
        except ValueError:
            raise CentringError(f"{CENTRING_FILE}: resonator {row['resonator']!r} is not 1 or 2") from None
        if resonator not in trim.RESONATORS:
            raise CentringError(f"{CENTRING_FILE}: resonator {resonator} is not 1 or 2")
        fixed, codes = table.setdefault(resonator, (row["fixed_part_ff"], []))
        if fixed != row["fixed_part_ff"]:
            raise CentringError(f"{CENTRING_FILE}: resonator {resonator} has two fixed parts")
        codes.append(row["code_at_target"])
    missing = [r for r in trim.RESONATORS if r not in table or len(table[r][1]) < 2]
    if missing:
        raise CentringError(f"{CENTRING_FILE}: resonators {missing} lack two corners")
    return table


def parse_drawn(texts):
    """{resonator: fixed part in fF at tt} from R=UNITS,SIDE entries."""
    drawn = {}
    for text in texts:
        resonator, _, split = text.partition("=")
        units, _, side = split.partition(",")
        try:
            resonator, units, side = int(resonator), int(units), float(side)
        except ValueError:
            raise CentringError(f"--drawn {text!r} is not R=UNITS,SIDE") from None
        if resonator not in trim.RESONATORS or resonator in drawn or units < 1 or not side >= 0:
            raise CentringError(f"--drawn {text!r}: a resonator 1 or 2, once, with units and a side")
        drawn[resonator] = split_capacitance(units, side)
    if set(drawn) != set(trim.RESONATORS):
        raise CentringError("--drawn must give both resonators")
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", metavar="CORNER=DIR", help="trim bench run folders")
    parser.add_argument("--drawn", action="append", default=[], metavar="R=UNITS,SIDE",
                        help="Ca's fixed part as drawn in the runs: main units and odd square side in um")
    parser.add_argument("--results", help="folder for trim_centring.csv (default results/)")
    args = parser.parse_args(argv)
    rows = []
    try:
        drawn = parse_drawn(args.drawn)
        for run in args.runs:
            corner, _, folder = run.partition("=")
            if not corner or not folder:
                raise CentringError(f"{run!r} is not CORNER=DIR")
            notches, _, _ = trim.measure_folder(folder)
            for resonator in trim.RESONATORS:
                code = code_at_target(notches[resonator])
                rows.append([str(resonator), corner, code, drawn[resonator]])
                print(f"resonator {resonator} {corner}: 2.5 MHz at code {code:.2f}")
    except (DesignError, trim.TrimError, OSError) as error:
        print(f"trim centring failed: {error}", file=sys.stderr)
        return 1
    generator = results.command_line("kohma.trim_centring", argv if argv is not None else sys.argv[1:])
    results.write(CENTRING_FILE, generator, COLUMNS, rows, folder=args.results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
