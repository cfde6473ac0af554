"""Copy the OTA bench's gain, GBW and phase margin at each corner from a signoff sim run into results/."""

import argparse
import csv
import re
import sys
from pathlib import Path

from kohma import results
from kohma.ota import BENCH_COLUMNS
from kohma.plan import CORNERS, DesignError

GAIN_ROW = "ota_dc_gain"
FIGURES = ("dc_gain_db", "gbw_mhz", "phase_margin_deg")

# the row in values.csv is rounded to 1e-5 dB, the log to seven digits; the
# design reads every figure to 0.1, as the OTA's tables print it
GAIN_AGREEMENT_DB = 1e-3


def read_gain_rows(values_csv):
    """ota_dc_gain by corner, and the netlist kind (schematic or layout) it was measured on."""
    path = Path(values_csv)
    if not path.is_file():
        raise DesignError(f"{path} is missing; run signoff sim signoff/modulator.toml ota first")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise DesignError(f"{path} has no row, where, value and netlist columns")
    gains, kinds = {}, set()
    for row in rows:
        if row["row"] != GAIN_ROW:
            continue
        try:
            gains[row["where"]] = float(row["value"])
        except ValueError:
            raise DesignError(f"{path}: {GAIN_ROW} at {row['where']} reads {row['value']!r}") from None
        kinds.add(row["netlist"])
    missing = [corner for corner in CORNERS if corner not in gains]
    if missing:
        raise DesignError(f"{path}: no {GAIN_ROW} row at {', '.join(missing)}")
    if len(kinds) != 1:
        raise DesignError(f"{path}: {GAIN_ROW} rows come from netlists {sorted(kinds)}")
    return gains, kinds.pop()


def read_bench_log(run_log):
    """The ota bench's figures from one corner's ngspice log ("name = value" lines)."""
    path = Path(run_log)
    if not path.is_file():
        raise DesignError(f"{path} is missing")
    text = path.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise DesignError(f"{path}: {len(found)} lines of {name} where one is expected")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise DesignError(f"{path}: {name} reads {found[0]!r}") from None
    return figures


def collect(spec_folder):
    """Rows of results/ota_*.csv from a signoff sim folder (build/signoff/NAME/spec)."""
    spec = Path(spec_folder)
    gains, kind = read_gain_rows(spec / "values.csv")
    rows = []
    for corner in CORNERS:
        figures = read_bench_log(spec / "ota" / corner / "run.log")
        if abs(figures["dc_gain_db"] - gains[corner]) > GAIN_AGREEMENT_DB:
            raise DesignError(f"{corner}: the log's gain {figures['dc_gain_db']} dB is not the row's "
                              f"{gains[corner]} dB")
        rows.append((corner, round(gains[corner], 1), round(figures["gbw_mhz"], 1),
                     round(figures["phase_margin_deg"], 1)))
    return rows, kind


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of the run, for example build/signoff/ota_extracted/spec")
    parser.add_argument("--results", default=None, help="folder of the result files (default results/)")
    args = parser.parse_args(argv)

    rows, kind = collect(args.spec)
    name = "ota_schematic.csv" if kind == "schematic" else "ota_extracted.csv"
    out = Path(args.spec).parent
    simulated = f"signoff sim signoff/modulator.toml ota{' --schematic' if kind == 'schematic' else ''} --out {out}"
    command = results.command_line("kohma.ota_rows", sys.argv[1:] if argv is None else argv)
    results.write(name, f"{command}, after {simulated}", BENCH_COLUMNS, rows, args.results)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
