"""Linear output swing of the OTA from an open-loop DC sweep: where the incremental gain stays above 60 dB."""

import argparse
import math
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from kohma import report, results, spice
from kohma.plan import CORNERS, VCM, DesignError, check_corner

GAIN_LIMIT_DB = 60.0

# input differential sweep, volts; the gain of about 2,800 puts +/- 1.7 V of
# output inside +/- 0.7 mV, the span covers input offsets under mismatch (up
# to about 5 mV), and 4 uV steps keep the output step near 11 mV where the
# gain falls off
SWEEP_SPAN_V = 10e-3
SWEEP_STEP_V = 4e-6


SWING_FILE = "swing.csv"
SWING_COLUMNS = ("corner", "low_v", "high_v", "swing_v", "cm_offset_v", "mean_v", "sigma_v", "least_v",
                 "usable_v", "cm_offset_sigma_v")

# output common-mode offset under mismatch that the state scaling allows for
CM_OFFSET_FILE = "ota_cm_offset.csv"
CM_OFFSET_COLUMNS = ("corner", "samples", "cm_offset_sigma_v")


class SwingError(ValueError):
    pass


def usable_swing(swings, cm_offset_sigma_v, sigmas=3.0):
    """Least swing over the corners less the output common-mode offset, as (corner, volts).

    The offset moves both outputs the same way, so the output that moves
    towards its edge reaches it when the differential output is twice the
    offset short of the figure measured without mismatch.
    """
    if not swings:
        raise DesignError("no corner to compare")
    for corner, value in swings.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise DesignError(f"swing at {corner} must be a positive number, got {value!r}")
    if not (math.isfinite(cm_offset_sigma_v) and cm_offset_sigma_v >= 0):
        raise DesignError(f"common-mode offset sigma {cm_offset_sigma_v!r} V must be a non-negative number")
    corner = min(swings, key=lambda name: swings[name])
    usable = swings[corner] - 2 * sigmas * cm_offset_sigma_v
    if usable <= 0:
        raise DesignError(f"the offset leaves no swing at {corner}")
    return corner, usable


def read_swing(folder=None):
    """Rows of results/swing.csv by corner."""
    rows = results.read(SWING_FILE, SWING_COLUMNS, SWING_COLUMNS[1:], folder)
    return results.by_key(rows, "corner", CORNERS)


def read_cm_offset(folder=None):
    """Corner and sigma of the output common-mode offset that the design allows for."""
    rows = results.read(CM_OFFSET_FILE, CM_OFFSET_COLUMNS, CM_OFFSET_COLUMNS[1:], folder)
    if len(rows) != 1:
        raise results.ResultError(f"{CM_OFFSET_FILE} must hold one row, it holds {len(rows)}")
    row = rows[0]
    if row["corner"] not in CORNERS:
        raise results.ResultError(f"{CM_OFFSET_FILE}: unknown corner {row['corner']!r}")
    if not row["cm_offset_sigma_v"] >= 0:
        raise results.ResultError(f"{CM_OFFSET_FILE}: sigma {row['cm_offset_sigma_v']} V is negative")
    return row["corner"], row["cm_offset_sigma_v"]


def swing_deck(corner, ota_netlist, output_file, cm_current_ua=0.0, seed=None):
    """DC sweep of the differential input around VCM with the output common mode left to the CMFB.

    cm_current_ua pushes an equal current into both outputs, which moves the
    output common mode as a mismatch of the sink currents would. A seed runs
    the corner's mismatch library with that seed.
    """
    settings = check_corner(corner)
    library = spice.MOS_LIBRARIES[corner]
    options = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"
    if seed is not None:
        library += "_mismatch"
        options += f" seed={int(seed)}"
    return "\n".join([
        f"* OTA open-loop DC sweep, {corner}" + ("" if seed is None else f", mismatch seed {seed}"),
        f".lib cornerMOShv.lib {library}",
        f".temp {settings['temp_c']:g}",
        f".include {ota_netlist}",
        options,
        "xota avdd 0 inp inn outp outn vcm ib ota",
        "vdd avdd 0 3.3",
        f"vcm vcm 0 {VCM}",
        "ib 0 ib 10u",
        f"icmp 0 outp {cm_current_ua:g}u",
        f"icmn 0 outn {cm_current_ua:g}u",
        "vd d 0 0",
        "einp inp vcm d 0 0.5",
        "einn inn vcm d 0 -0.5",
        ".control",
        "set num_threads=1",
        f"dc vd {-SWEEP_SPAN_V:g} {SWEEP_SPAN_V:g} {SWEEP_STEP_V:g}",
        f"wrdata {output_file} v(outp,outn) v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


def read_sweep(path):
    """Input and output differential voltages, and the output common mode, from the deck's wrdata file."""
    path = Path(path)
    if not path.exists():
        raise SwingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(token) for token in line.split()]
        except ValueError:
            raise SwingError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if len(values) != 6:
            raise SwingError(f"{path}:{number}: expected 6 columns, found {len(values)}")
        rows.append(values)
    if len(rows) < 10:
        raise SwingError(f"{path} holds {len(rows)} points, too few for a sweep")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SwingError(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1], (data[:, 3] + data[:, 5]) / 2


def linear_range(vin, vout, limit_db=GAIN_LIMIT_DB):
    """Lowest and highest output of the stretch around the output's zero crossing where the gain stays above the limit.

    The gain is taken between neighbouring points and the edge is placed by
    linear interpolation of the gain against the output.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.shape != vout.shape or vin.size < 3:
        raise SwingError("the sweep needs at least three points with one output each")
    if np.any(np.diff(vin) <= 0):
        raise SwingError("the sweep's input does not rise monotonically")
    if not (vout[0] < 0 < vout[-1]):
        raise SwingError(f"the output does not cross zero in the sweep ({vout[0]:.3f} to {vout[-1]:.3f} V)")

    gain = np.diff(vout) / np.diff(vin)
    middle = (vout[:-1] + vout[1:]) / 2
    limit = 10 ** (limit_db / 20)
    start = int(np.argmin(np.abs(middle)))
    if gain[start] < limit:
        raise SwingError(f"the gain at zero output is {20 * math.log10(max(gain[start], 1e-30)):.2f} dB, "
                         f"below {limit_db:g} dB")

    def edge(direction):
        index = start
        while 0 <= index + direction < gain.size and gain[index + direction] >= limit:
            index += direction
        outer = index + direction
        if not 0 <= outer < gain.size:
            raise SwingError(f"the gain stays above {limit_db:g} dB to the {'upper' if direction > 0 else 'lower'} "
                             "end of the sweep, so its edge lies outside it")
        fraction = (gain[index] - limit) / (gain[index] - gain[outer])
        return middle[index] + fraction * (middle[outer] - middle[index])

    return edge(-1), edge(+1)


def swing_figures(vin, vout, limit_db=GAIN_LIMIT_DB):
    low, high = linear_range(vin, vout, limit_db)
    return {"low_v": low, "high_v": high, "swing_v": min(-low, high)}


def worst_corner(figures):
    """Corner with the least swing, from a mapping of corner to swing_figures."""
    if not figures:
        raise SwingError("no corner to compare")
    return min(figures, key=lambda corner: figures[corner]["swing_v"])


def run_sweep(corner, ota_netlist, cm_current_ua=0.0, seed=None):
    netlist = Path(ota_netlist).resolve()
    if not netlist.exists():
        raise SwingError(f"{netlist} is missing; make build/xschem/ota.spice first")
    kit, env = spice.kit_environment()
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(kit, Path(work) / ".spiceinit")
        (Path(work) / "swing.spice").write_text(swing_deck(corner, netlist, "swing.txt", cm_current_ua, seed))
        run = subprocess.run(["ngspice", "-b", "swing.spice"], cwd=work, env=env,
                             capture_output=True, text=True, timeout=300)
        if run.returncode != 0:
            raise SwingError(f"ngspice failed at {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        vin, vout, common = read_sweep(Path(work) / "swing.txt")
    figures = swing_figures(vin, vout)
    figures["cm_offset_v"] = float(np.interp(0.0, vout, common)) - VCM
    return figures


def mismatch_statistics(samples, sigmas=3.0):
    """Mean, standard deviation, least sample and mean less sigmas deviations of the swing over mismatch samples."""
    values = np.array([sample["swing_v"] for sample in samples], dtype=float)
    if values.size < 2:
        raise SwingError(f"{values.size} mismatch sample(s), at least two are needed for a spread")
    mean, spread = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"mean_v": mean, "sigma_v": spread, "least_v": float(np.min(values)),
            "usable_v": mean - sigmas * spread}


def least_usable(statistics):
    """Corner whose swing, less its mismatch spread, is the smallest, and that figure."""
    if not statistics:
        raise SwingError("no corner to compare")
    corner = min(statistics, key=lambda name: statistics[name]["usable_v"])
    return corner, statistics[corner]["usable_v"]


def run_mismatch(ota_netlist, samples, corners=tuple(CORNERS), jobs=4):
    """Swing of every corner over mismatch seeds 1..samples, one ngspice thread per run."""
    from concurrent.futures import ThreadPoolExecutor
    tasks = [(corner, seed) for corner in corners for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: run_sweep(task[0], ota_netlist, seed=task[1]), tasks))
    grouped = {corner: [] for corner in corners}
    for (corner, _), figures in zip(tasks, results):
        grouped[corner].append(figures)
    return grouped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the OTA's linear differential swing at every corner.")
    parser.add_argument("--ota", default="build/xschem/ota.spice", help="OTA netlist")
    parser.add_argument("--cm-current", type=float, default=0.0,
                        help="current in uA pushed into each output to move the output common mode")
    parser.add_argument("--cm-sigma", type=float, default=None,
                        help="output common-mode offset under mismatch, V rms "
                        "(default: results/ota_cm_offset.csv)")
    parser.add_argument("--samples", type=int, default=0,
                        help="also sweep this many mismatch seeds at every corner")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs in parallel for --samples")
    parser.add_argument("--results", default=None,
                        help="folder for swing.csv, written when --samples is given (default results/)")
    args = parser.parse_args(argv)

    figures = {corner: run_sweep(corner, args.ota, args.cm_current) for corner in CORNERS}
    rows = [(corner, f"{f['low_v']:+.3f}", f"{f['high_v']:+.3f}", f"{f['swing_v']:.3f}",
             f"{f['cm_offset_v'] * 1e3:+.1f}") for corner, f in figures.items()]
    print(f"OTA {args.ota}, gain above {GAIN_LIMIT_DB:g} dB, {args.cm_current:g} uA into each output")
    print(report.table(("corner", "lowest (V)", "highest (V)", "swing (V)", "output CM - VCM at 0 V (mV)"),
                       rows))
    if args.samples:
        grouped = run_mismatch(args.ota, args.samples, jobs=args.jobs)
        statistics = {corner: mismatch_statistics(samples) for corner, samples in grouped.items()}
        rows = []
        for corner, stats in statistics.items():
            offsets = np.array([sample["cm_offset_v"] for sample in grouped[corner]])
            rows.append((corner, f"{stats['mean_v']:.3f}", f"{stats['sigma_v'] * 1e3:.1f}",
                         f"{stats['least_v']:.3f}", f"{stats['usable_v']:.3f}",
                         f"{np.std(offsets, ddof=1) * 1e3:.1f}"))
        print(f"\nmismatch, seeds 1 to {args.samples}")
        print(report.table(("corner", "mean swing (V)", "sigma (mV)", "least (V)", "mean - 3 sigma (V)",
                            "output CM offset (mV rms)"), rows))
        corner, usable = least_usable(statistics)
        print(f"\nleast usable swing: +/- {usable:.3f} V at {corner}")

        # the design reads the figures as printed, 1 mV and 0.1 mV
        table = []
        for name, f in figures.items():
            stats = statistics[name]
            offsets = np.array([sample["cm_offset_v"] for sample in grouped[name]])
            table.append((name, round(f["low_v"], 3), round(f["high_v"], 3), round(f["swing_v"], 3),
                          round(f["cm_offset_v"], 4), round(stats["mean_v"], 3), round(stats["sigma_v"], 4),
                          round(stats["least_v"], 3), round(stats["usable_v"], 3),
                          round(float(np.std(offsets, ddof=1)), 4)))
        results.write(SWING_FILE, results.command_line("kohma.swing", argv if argv is not None
                                                               else sys.argv[1:]),
                      SWING_COLUMNS, table, args.results)

    # unless given, the offset sigma is the one the design reads
    if args.cm_sigma is None:
        args.cm_sigma = read_cm_offset()[1]
    corner, usable = usable_swing({name: f["swing_v"] for name, f in figures.items()}, args.cm_sigma)
    print(f"\nworst corner {corner}: +/- {figures[corner]['swing_v']:.3f} V, "
          f"less 2 x 3 x {args.cm_sigma * 1e3:g} mV of output common-mode offset: +/- {usable:.3f} V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SwingError, DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
