"""Trim bench figures: resonator ringing frequency per code, headroom and step evenness."""

import argparse
import math
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

import numpy as np
from scipy import optimize

FS_HZ = 10e6
TARGET_HZ = 2.5e6
TRIM_CODES = 32
RESONATORS = (1, 2)

# Four periods at fs/4. The fit has five unknowns (amplitude, phase, damping,
# frequency and offset), and below this a noisy record has too few spare samples.
MIN_SAMPLES = 16

# The ringing must explain most of the record, so a noise record or a step
# fails here rather than returning some frequency.
RESIDUAL_LIMIT = 0.5

# a wrdata time column must step by 1/fs to within this fraction
TIME_STEP_TOLERANCE = 1e-3


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Ringing:
    frequency_hz: float
    radius: float
    amplitude: float
    offset: float
    residual_rms: float


@dataclass(frozen=True)
class TrimFigures:
    headroom_steps: float
    min_step_ratio: float
    mean_step_hz: float
    nearest_code: int
    direction: int


def check_samples(samples):
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("ringing record must hold real numbers") from None
    if record.ndim != 1:
        raise TrimError(f"ringing record must be one-dimensional, got shape {record.shape}")
    if record.size < MIN_SAMPLES:
        raise TrimError(f"ringing record has {record.size} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(record)):
        raise TrimError("ringing record holds NaN or infinite values")
    span = np.ptp(record)
    if span == 0 or span <= 1e-9 * np.max(np.abs(record)):
        raise TrimError("ringing record is flat")
    return record


def recursion_estimate(record):
    """Pole pair from x[n] = c1 x[n-1] + c2 x[n-2] + c0 by linear least squares.

    The recursion holds exactly for a sampled damped sinusoid on a constant
    offset, so a clean record gives the pole to rounding error. Under noise
    the estimate is biased, which the sine fit below removes.
    """
    rows = np.column_stack([record[1:-1], record[:-2], np.ones(record.size - 2)])
    (c1, c2, _), *_ = np.linalg.lstsq(rows, record[2:], rcond=None)
    if not c2 < 0:
        raise TrimError(f"record does not ring (recursion gives r^2 = {-c2:.4g})")
    radius = math.sqrt(-c2)
    cosine = c1 / (2 * radius)
    if not -1 < cosine < 1:
        raise TrimError(f"record does not ring (recursion gives cos(w) = {cosine:.4g})")
    return math.acos(cosine), radius


def basis(omega, radius, points):
    n = np.arange(points)
    envelope = radius ** n
    return np.column_stack([envelope * np.cos(omega * n), envelope * np.sin(omega * n), np.ones(points)])


def projection_residual(params, record):
    omega, log_radius = params
    columns = basis(omega, math.exp(log_radius), record.size)
    weights, *_ = np.linalg.lstsq(columns, record, rcond=None)
    return record - columns @ weights


def fit_ringing(samples, fs_hz=FS_HZ):
    """Damped sine fit of one clock-rate record of a resonator ringing near fs/4.

    The recursion estimate starts a nonlinear least-squares fit of
    A r^n cos(w n + phi) + c, in which amplitude, phase and offset are solved
    linearly at every (w, r). Without noise 64 samples give the frequency to
    well below 1 Hz. With white noise of rms sigma on an undamped ringing of
    amplitude A, the spread is the Cramer-Rao bound fs / (2 pi) *
    sqrt(24 / (N (N^2 - 1))) * sigma / A, which is 15.2 kHz * sigma / A at
    N = 64 (152 Hz at 1 % noise, a twentieth of a trim step). Damping
    shortens the useful record and widens the spread, about twice at
    r = 0.98 per clock.
    """
    if isinstance(fs_hz, bool) or not (isinstance(fs_hz, Real) and math.isfinite(fs_hz) and fs_hz > 0):
        raise TrimError(f"fs_hz must be a positive number, got {fs_hz!r}")
    record = check_samples(samples)
    omega, radius = recursion_estimate(record)

    result = optimize.least_squares(projection_residual, [omega, math.log(radius)], args=(record,),
                                    x_scale=[1e-3, 1e-3], xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise TrimError(f"sine fit did not converge: {result.message}")
    omega, log_radius = result.x
    radius = math.exp(log_radius)
    frequency = abs(omega) * fs_hz / (2 * math.pi)

    columns = basis(omega, radius, record.size)
    weights, *_ = np.linalg.lstsq(columns, record, rcond=None)
    ringing = columns[:, :2] @ weights[:2]
    residual = record - columns @ weights
    ringing_rms = math.sqrt(np.mean(ringing ** 2))
    residual_rms = math.sqrt(np.mean(residual ** 2))
    if not residual_rms <= RESIDUAL_LIMIT * ringing_rms:
        raise TrimError(f"record does not ring cleanly (residual {residual_rms:.3g} rms "
                        f"against {ringing_rms:.3g} rms of ringing)")

    if not fs_hz / 8 < frequency < 3 * fs_hz / 8:
        raise TrimError(f"record rings at {frequency:.6g} Hz, outside {fs_hz / 8:.6g} to {3 * fs_hz / 8:.6g} Hz")
    return Ringing(frequency, radius, float(math.hypot(weights[0], weights[1])), float(weights[2]), residual_rms)


def ringing_frequency(samples, fs_hz=FS_HZ):
    return fit_ringing(samples, fs_hz).frequency_hz


def load_ringing(path, fs_hz=None):
    """Read one sample a line, or the "time value" pairs of ngspice wrdata (without wr_vecnames).

    With a time column the steps must be even, and equal to 1/fs_hz when fs_hz is given.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TrimError(f"{path}: no such ringing record") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read ({error})") from None

    rows = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise TrimError(f"{path}:{line_number}: '{line.strip()}' is not a number or a pair") from None
        if len(values) not in (1, 2):
            raise TrimError(f"{path}:{line_number}: {len(values)} columns, expected 1 or 2")
        if rows and len(values) != len(rows[0]):
            raise TrimError(f"{path}:{line_number}: {len(values)} columns after {len(rows[0])} on line 1")
        rows.append(values)

    if not rows:
        raise TrimError(f"{path}: empty ringing record")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TrimError(f"{path}: holds NaN or infinite values")
    if table.shape[1] == 1:
        return table[:, 0]

    times = table[:, 0]
    if times.size >= 2:
        steps = np.diff(times)
        step = (times[-1] - times[0]) / (times.size - 1)
        if not step > 0 or np.max(np.abs(steps - step)) > TIME_STEP_TOLERANCE * step:
            raise TrimError(f"{path}: time column is not evenly spaced, so it is not a clock-rate record")
        if fs_hz is not None and abs(step * fs_hz - 1) > TIME_STEP_TOLERANCE:
            raise TrimError(f"{path}: time step {step:.6g} s is not one clock at {fs_hz:g} Hz")
    return table[:, 1]


def check_notches(notch_by_code):
    try:
        notches = np.asarray(notch_by_code, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("notch table must hold real numbers") from None
    if notches.ndim != 1 or notches.size != TRIM_CODES:
        raise TrimError(f"notch table must hold exactly {TRIM_CODES} values, got shape {notches.shape}")
    if not np.all(np.isfinite(notches)):
        raise TrimError("notch table holds NaN or infinite values")
    return notches


def trim_figures(notch_by_code, target_hz=TARGET_HZ):
    """Headroom, step evenness, mean step and nearest code of one resonator.

    The direction comes from the ends: in this design the notch rises with
    the code, but a table that falls is measured the same way. Every step is
    signed along that direction, so a step backwards gives a negative ratio.
    The tuning range runs from code 0 to code 31. Ties for the nearest code
    go to the lower code.
    """
    notches = check_notches(notch_by_code)
    if not math.isfinite(target_hz):
        raise TrimError(f"target must be finite, got {target_hz!r}")

    span = notches[-1] - notches[0]
    if span == 0:
        raise TrimError("codes 0 and 31 give the same notch, so the trim has no direction")
    direction = 1 if span > 0 else -1

    # A least-squares slope against the ends catches a table that mostly runs
    # the other way, which has no meaningful headroom.
    codes = np.arange(TRIM_CODES)
    slope = np.polyfit(codes, notches, 1)[0]
    if not slope * direction > 0:
        raise TrimError(f"notch is not monotonic in the mean (ends move {span:+.6g} Hz, "
                        f"fitted slope {slope:+.6g} Hz per code)")

    mean_step = abs(span) / (TRIM_CODES - 1)
    low, high = sorted((notches[0], notches[-1]))
    headroom = min(target_hz - low, high - target_hz) / mean_step
    steps = np.diff(notches) * direction
    return TrimFigures(
        headroom_steps=float(headroom),
        min_step_ratio=float(np.min(steps) / mean_step),
        mean_step_hz=float(mean_step),
        nearest_code=int(np.argmin(np.abs(notches - target_hz))),
        direction=direction,
    )


def combine(resonator_figures):
    """Worst of the two resonators for each row."""
    figures = list(resonator_figures)
    if len(figures) != len(RESONATORS):
        raise TrimError(f"expected figures of {len(RESONATORS)} resonators, got {len(figures)}")
    for figure in figures:
        if not isinstance(figure, TrimFigures):
            raise TrimError(f"expected TrimFigures, got {figure!r}")
        if not (math.isfinite(figure.headroom_steps) and math.isfinite(figure.min_step_ratio)):
            raise TrimError(f"figures are not finite: {figure}")
    return {
        "headroom_steps": min(figure.headroom_steps for figure in figures),
        "min_step_ratio": min(figure.min_step_ratio for figure in figures),
    }


def record_path(folder, resonator, code):
    return Path(folder) / f"r{resonator}_c{code:02d}.txt"


def measure_folder(folder, fs_hz=FS_HZ, target_hz=TARGET_HZ):
    folder = Path(folder)
    if not folder.is_dir():
        raise TrimError(f"{folder}: no such folder")
    notches = {}
    for resonator in RESONATORS:
        notches[resonator] = []
        for code in range(TRIM_CODES):
            path = record_path(folder, resonator, code)
            try:
                notches[resonator].append(ringing_frequency(load_ringing(path, fs_hz), fs_hz))
            except TrimError as error:
                raise TrimError(f"{path}: {error}") from None
    figures = [trim_figures(notches[resonator], target_hz) for resonator in RESONATORS]
    return notches, figures, combine(figures)


def main(argv=None):
    """Print trim figures from the records r1_c00.txt to r2_c31.txt (resonator, code) in a folder."""
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("folder")
    parser.add_argument("--fs-hz", type=float, default=FS_HZ)
    parser.add_argument("--target-hz", type=float, default=TARGET_HZ)
    args = parser.parse_args(argv)

    try:
        notches, figures, worst = measure_folder(args.folder, args.fs_hz, args.target_hz)
    except TrimError as error:
        print(f"trim measurement failed: {error}", file=sys.stderr)
        return 1

    print(f"headroom_steps = {worst['headroom_steps']:.3f}")
    print(f"min_step_ratio = {worst['min_step_ratio']:.4f}")
    for resonator, figure in zip(RESONATORS, figures):
        print(f"headroom_steps_r{resonator} = {figure.headroom_steps:.3f}")
        print(f"min_step_ratio_r{resonator} = {figure.min_step_ratio:.4f}")
        print(f"mean_step_hz_r{resonator} = {figure.mean_step_hz:.1f}")
        print(f"nearest_code_r{resonator} = {figure.nearest_code}")
    for resonator in RESONATORS:
        for code, notch in enumerate(notches[resonator]):
            print(f"notch_r{resonator}_c{code:02d} = {notch:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
