"""Compare the cell benches on Magic's netlist and on the finger-merged one."""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")

# row: (kind, tolerance); abs in the row's unit, rel as a fraction of Magic's figure
TOLERANCES = {
    "ota_dc_gain": ("abs", 0.1),
    "ota_phase_margin": ("abs", 1.0),
    "ota_cm_overshoot": ("abs", 0.5),
    "integrator_settling": ("rel", 0.10),
}


class CheckError(ValueError):
    pass


def read_values(path):
    """Row and corner to value from signoff's spec/values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise CheckError(f"{path}: no header row,where,value")
    values = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) < 3:
            raise CheckError(f"{path}:{number}: short line {row}")
        name, where, value = row[:3]
        try:
            values[(name, where)] = float(value)
        except ValueError:
            raise CheckError(f"{path}:{number}: {value!r} is not a number") from None
    return values


def compare(magic, merged, rows=None, corners=CORNERS):
    """Lines of the comparison table and the list of misses."""
    rows = rows or list(TOLERANCES)
    table, misses = [], []
    for row in rows:
        kind, tolerance = TOLERANCES[row]
        for corner in corners:
            key = (row, corner)
            for name, values in (("Magic's", magic), ("merged", merged)):
                if key not in values:
                    raise CheckError(f"{row} at {corner} is missing from the {name} run")
            reference, value = magic[key], merged[key]
            difference = value - reference
            if kind == "abs":
                held = abs(difference) <= tolerance
                shown = f"{difference:+.3f}"
                limit = f"{tolerance:g}"
            else:
                if reference == 0:
                    raise CheckError(f"{row} at {corner} is zero on Magic's netlist")
                held = abs(difference / reference) <= tolerance
                shown = f"{100 * difference / reference:+.1f} %"
                limit = f"{100 * tolerance:g} %"
            table.append((row, corner, reference, value, shown, limit, held))
            if not held:
                misses.append(f"{row} at {corner}: {value:g} against {reference:g}")
    return table, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("magic", type=Path, help="values.csv of the run on Magic's netlists")
    parser.add_argument("merged", type=Path, help="values.csv of the run on the merged netlists")
    parser.add_argument("--rows", nargs="+", choices=sorted(TOLERANCES))
    args = parser.parse_args(argv)

    try:
        table, misses = compare(read_values(args.magic), read_values(args.merged), args.rows)
    except CheckError as error:
        print(f"merge check: {error}", file=sys.stderr)
        return 1

    print(f"{'row':22} {'corner':8} {'Magic':>10} {'merged':>10} {'change':>10} {'within':>8}")
    for row, corner, reference, value, shown, limit, held in table:
        print(f"{row:22} {corner:8} {reference:10.4g} {value:10.4g} {shown:>10} "
              f"{limit:>8}{'' if held else '  MISS'}")
    if misses:
        print("merge check: " + "; ".join(misses), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
