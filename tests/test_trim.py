import math
from pathlib import Path

import numpy as np
import pytest

from kohma import capacitors, trim, tuning
from kohma.trim import TrimError, TrimFigures

CASES = Path(__file__).parent / "cases"
FS = 10e6
TARGET = 2.5e6
STEP = 3420.0


def ringing(frequency, points=64, radius=1.0, amplitude=0.02, phase=0.7, offset=1.65):
    n = np.arange(points)
    return offset + amplitude * radius ** n * np.cos(2 * np.pi * frequency / FS * n + phase)


def even_table(zero_code, step=STEP, target=TARGET):
    """Notch against code with even steps, passing the target at zero_code."""
    return [target + (code - zero_code) * step for code in range(32)]


def figures(headroom, ratio):
    return TrimFigures(headroom_steps=headroom, min_step_ratio=ratio, mean_step_hz=STEP,
                       nearest_code=16, direction=1)


# ringing frequency

def test_fs_over_4_by_hand():
    # period 4 at a 10 MHz clock is exactly 2.5 MHz
    record = np.tile([1.0, 0.0, -1.0, 0.0], 16)
    assert trim.ringing_frequency(record) == pytest.approx(2.5e6, abs=1e-3)


@pytest.mark.parametrize("radius", [1.0, 0.98, 1.005])
@pytest.mark.parametrize("frequency", [2.5e6, 2.5e6 + STEP, 2.2e6, 2.8e6])
def test_clean_ringing(frequency, radius):
    fit = trim.fit_ringing(ringing(frequency, radius=radius))
    assert fit.frequency_hz == pytest.approx(frequency, abs=50)
    assert fit.radius == pytest.approx(radius, abs=1e-6)
    assert fit.amplitude == pytest.approx(0.02, rel=1e-6)
    assert fit.offset == pytest.approx(1.65, abs=1e-9)


def test_one_step_resolved():
    low = trim.ringing_frequency(ringing(2.5e6))
    high = trim.ringing_frequency(ringing(2.5e6 + STEP, phase=2.0))
    assert high - low == pytest.approx(STEP, abs=1.0)


def test_noise_meets_cramer_rao_bound():
    # 1 % noise on an undamped ringing: the bound is 15.2 kHz * 0.01 = 152 Hz rms
    rng = np.random.default_rng(7)
    sigma = 0.01
    bound = FS / (2 * math.pi) * math.sqrt(24 / (64 * (64 ** 2 - 1))) * sigma
    assert bound == pytest.approx(152.3, abs=0.1)
    errors = []
    for _ in range(100):
        record = ringing(2.5e6 + STEP, amplitude=1.0, phase=rng.uniform(0, 2 * np.pi))
        record += sigma * rng.standard_normal(64)
        errors.append(trim.ringing_frequency(record) - (2.5e6 + STEP))
    errors = np.array(errors)
    assert 0.8 * bound < np.std(errors) < 1.3 * bound
    assert abs(np.mean(errors)) < 3 * bound / math.sqrt(errors.size)
    assert np.max(np.abs(errors)) < STEP / 4


@pytest.mark.parametrize("points, fails", [(15, True), (16, False)])
def test_shortest_record(points, fails):
    record = ringing(2.5e6 + STEP, points=points)
    if fails:
        with pytest.raises(TrimError, match="at least 16"):
            trim.ringing_frequency(record)
    else:
        assert trim.ringing_frequency(record) == pytest.approx(2.5e6 + STEP, abs=50)


@pytest.mark.parametrize("frequency, fails", [
    (1.2e6, True), (1.3e6, False), (3.7e6, False), (3.8e6, True), (0.5e6, True)])
def test_band_limits(frequency, fails):
    record = ringing(frequency)
    if fails:
        with pytest.raises(TrimError, match="outside 1.25e\\+06 to 3.75e\\+06"):
            trim.ringing_frequency(record)
    else:
        assert trim.ringing_frequency(record) == pytest.approx(frequency, abs=50)


@pytest.mark.parametrize("record, message", [
    (np.full(64, 1.65), "flat"),
    (np.zeros(64), "flat"),
    (np.where(np.arange(64) == 9, np.nan, ringing(2.5e6)), "NaN"),
    (np.where(np.arange(64) == 9, np.inf, ringing(2.5e6)), "NaN or infinite"),
    (ringing(2.5e6).reshape(8, 8), "one-dimensional"),
    (["0.1"] * 30 + ["x"] * 34, "real numbers"),
    (1.65 + 0.5 ** np.arange(64), "does not ring"),
    (np.random.default_rng(3).standard_normal(64), "does not ring"),
])
def test_bad_records(record, message):
    with pytest.raises(TrimError, match=message):
        trim.ringing_frequency(record)


@pytest.mark.parametrize("sigma, fails", [(0.36, False), (0.40, True)])
def test_residual_limit(sigma, fails):
    # seed 11 puts the residual at 0.466 and 0.504 of the ringing rms
    record = ringing(2.5034e6, amplitude=1.0) + sigma * np.random.default_rng(11).standard_normal(64)
    if fails:
        with pytest.raises(TrimError, match="does not ring cleanly"):
            trim.fit_ringing(record)
    else:
        fit = trim.fit_ringing(record)
        assert fit.residual_rms / (fit.amplitude / math.sqrt(2)) == pytest.approx(0.466, abs=0.001)


@pytest.mark.parametrize("amplitude, fails", [(1e-6, False), (1e-10, True)])
def test_flat_limit(amplitude, fails):
    record = ringing(2.5034e6, amplitude=amplitude)
    if fails:
        with pytest.raises(TrimError, match="flat"):
            trim.ringing_frequency(record)
    else:
        assert trim.ringing_frequency(record) == pytest.approx(2.5034e6, abs=50)


def test_bad_clock():
    with pytest.raises(TrimError, match="fs_hz"):
        trim.ringing_frequency(ringing(2.5e6), fs_hz=0)


# records on disk

def test_load_one_column():
    record = trim.load_ringing(CASES / "trim_ringing_column.txt")
    assert record.size == 64
    assert record[0] == pytest.approx(1.65 + 0.02 * math.cos(0.7), abs=1e-12)
    assert trim.ringing_frequency(record) == pytest.approx(2.50342e6, abs=50)


def test_load_wrdata():
    record = trim.load_ringing(CASES / "trim_ringing_wrdata.txt", fs_hz=FS)
    assert np.array_equal(record, trim.load_ringing(CASES / "trim_ringing_column.txt"))


@pytest.mark.parametrize("name, fs_hz, message", [
    ("trim_missing.txt", None, "no such ringing record"),
    ("trim_empty.txt", None, "empty ringing record"),
    ("trim_garbled_token.txt", None, ":12: '1.65e\\+00x' is not a number"),
    ("trim_three_columns.txt", None, "3 columns"),
    ("trim_uneven_time.txt", None, "not evenly spaced"),
    ("trim_ringing_wrdata.txt", 20e6, "not one clock"),
])
def test_bad_files(name, fs_hz, message):
    with pytest.raises(TrimError, match=message):
        trim.load_ringing(CASES / name, fs_hz=fs_hz)


@pytest.mark.parametrize("jitter, fails", [(0.0005, False), (0.002, True)])
def test_time_step_evenness_limit(tmp_path, jitter, fails):
    times = np.arange(64) / FS
    times[30] += jitter / FS
    path = tmp_path / "jitter.txt"
    path.write_text("".join(f"{t:.15e} {v:.12e}\n" for t, v in zip(times, ringing(2.5e6))))
    if fails:
        with pytest.raises(TrimError, match="not evenly spaced"):
            trim.load_ringing(path)
    else:
        assert trim.load_ringing(path).size == 64


@pytest.mark.parametrize("clock, fails", [(1.0005, False), (1.002, True)])
def test_time_step_clock_limit(tmp_path, clock, fails):
    path = tmp_path / "clock.txt"
    path.write_text("".join(f"{n * clock / FS:.15e} {v:.12e}\n" for n, v in enumerate(ringing(2.5e6))))
    if fails:
        with pytest.raises(TrimError, match="not one clock"):
            trim.load_ringing(path, fs_hz=FS)
    else:
        assert trim.load_ringing(path, fs_hz=FS).size == 64


def test_mixed_columns(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text("0 1.6\n1e-7 1.7\n1.65\n")
    with pytest.raises(TrimError, match=":3: 1 columns after 2"):
        trim.load_ringing(path)


# figures of one resonator

def test_even_table_by_hand():
    # code 16 at 2.5 MHz: 16 steps down to code 0, 15 up to code 31
    result = trim.trim_figures(even_table(16))
    assert result.headroom_steps == pytest.approx(15.0, abs=1e-9)
    assert result.min_step_ratio == pytest.approx(1.0, abs=1e-9)
    assert result.mean_step_hz == pytest.approx(3420.0, abs=1e-6)
    assert result.nearest_code == 16
    assert result.direction == 1


def test_design_table():
    # the design's own notch against code at tt, then with the MSB open
    caps = tuning.capacitors("tt")
    notches = [capacitors.notch_hz(capacitors.a_times_b(caps, 1, code)) for code in range(32)]
    result = trim.trim_figures(notches)
    assert result.mean_step_hz == pytest.approx(3420, rel=0.01)
    assert result.min_step_ratio == pytest.approx(1.0, abs=0.01)
    assert 14 < result.headroom_steps < 16
    open_msb = [capacitors.notch_hz(capacitors.a_times_b(caps, 1, code, open_bits=(4,))) for code in range(32)]
    assert trim.trim_figures(open_msb).min_step_ratio < -10


@pytest.mark.parametrize("zero_code, headroom", [
    (3.9, 3.9), (4.1, 4.1), (27.1, 3.9), (26.9, 4.1), (-2.0, -2.0), (33.0, -2.0)])
def test_headroom_limits_both_ends(zero_code, headroom):
    result = trim.trim_figures(even_table(zero_code))
    assert result.headroom_steps == pytest.approx(headroom, abs=1e-9)
    assert (result.headroom_steps >= 4) == (headroom >= 4)


def test_falling_table():
    # code 3.9 at the target with the notch falling, so code 0 is the high end
    notches = [TARGET - (code - 3.9) * STEP for code in range(32)]
    result = trim.trim_figures(notches)
    assert result.direction == -1
    assert result.headroom_steps == pytest.approx(3.9, abs=1e-9)
    assert result.min_step_ratio == pytest.approx(1.0, abs=1e-9)
    assert result.nearest_code == 4


def shrunk_table(shrinks):
    steps = np.full(31, STEP)
    for code, factor in shrinks.items():
        steps[code] *= factor
    return TARGET - 16 * STEP + np.concatenate([[0.0], np.cumsum(steps)])


def test_half_step_by_hand():
    # the mean shrinks with the step: 0.5 * 31 / 30.5
    result = trim.trim_figures(shrunk_table({10: 0.5}))
    assert result.min_step_ratio == pytest.approx(15.5 / 30.5, abs=1e-9)
    assert result.mean_step_hz == pytest.approx(STEP * 30.5 / 31, abs=1e-6)


@pytest.mark.parametrize("ratio", [0.49, 0.51])
def test_step_ratio_limit(ratio):
    factor = 30 * ratio / (31 - ratio)
    result = trim.trim_figures(shrunk_table({20: factor}))
    assert result.min_step_ratio == pytest.approx(ratio, abs=1e-9)
    assert (result.min_step_ratio >= 0.5) == (ratio >= 0.5)


@pytest.mark.parametrize("shrinks", [{5: 0.3, 25: 0.6}, {5: 0.6, 25: 0.3}])
def test_smallest_step_either_order(shrinks):
    result = trim.trim_figures(shrunk_table(shrinks))
    assert result.min_step_ratio == pytest.approx(0.3 * 31 / 29.9, abs=1e-9)


def test_backward_step_is_negative():
    result = trim.trim_figures(shrunk_table({12: -0.2}))
    assert result.min_step_ratio == pytest.approx(-0.2 * 31 / 29.8, abs=1e-9)


def test_open_msb():
    # codes 16..31 repeat 0..15: the mean step is 15/31 of a step and the
    # 15 -> 16 step goes back 15 steps, so the ratio is -31. Code 16 acts as
    # code 0, so 2.5 MHz sits one step above the top of the range.
    notches = [TARGET + (code % 16 - 16) * STEP for code in range(32)]
    result = trim.trim_figures(notches)
    assert result.min_step_ratio == pytest.approx(-31.0, abs=1e-9)
    assert result.headroom_steps == pytest.approx(-31 / 15, abs=1e-9)
    assert result.mean_step_hz == pytest.approx(STEP * 15 / 31, abs=1e-6)


@pytest.mark.parametrize("zero_code, nearest", [(16.4, 16), (16.6, 17), (16.5, 16)])
def test_nearest_code(zero_code, nearest):
    assert trim.trim_figures(even_table(zero_code)).nearest_code == nearest


@pytest.mark.parametrize("notches, message", [
    (even_table(16)[:31], "exactly 32"),
    (even_table(16) + [TARGET], "exactly 32"),
    (even_table(16)[:5] + [math.nan] + even_table(16)[6:], "NaN"),
    ([TARGET] * 32, "no direction"),
    ([TARGET - code * STEP for code in range(31)] + [TARGET + STEP], "not monotonic in the mean"),
    (["2.5e6"] * 31 + ["x"], "real numbers"),
    (np.array(even_table(16)).reshape(2, 16), "exactly 32"),
])
def test_bad_tables(notches, message):
    with pytest.raises(TrimError, match=message):
        trim.trim_figures(notches)


# both resonators

@pytest.mark.parametrize("first, second", [
    (figures(3.9, 0.9), figures(12.0, 0.49)),
    (figures(12.0, 0.49), figures(3.9, 0.9)),
])
def test_combine_either_order(first, second):
    worst = trim.combine([first, second])
    assert worst == {"headroom_steps": 3.9, "min_step_ratio": 0.49}


@pytest.mark.parametrize("resonators, message", [
    ([figures(5.0, 1.0)], "2 resonators"),
    ([figures(5.0, 1.0)] * 3, "2 resonators"),
    ([figures(5.0, 1.0), {"headroom_steps": 5.0}], "expected TrimFigures"),
    ([figures(5.0, 1.0), figures(math.nan, 1.0)], "not finite"),
])
def test_combine_bad(resonators, message):
    with pytest.raises(TrimError, match=message):
        trim.combine(resonators)


# command

def write_records(folder, tables):
    for resonator, table in tables.items():
        for code, frequency in enumerate(table):
            record = ringing(frequency, phase=0.1 * code)
            trim.record_path(folder, resonator, code).write_text(
                "".join(f" {n / FS:.12e}  {value:.12e}\n" for n, value in enumerate(record)))


def read_figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


def test_main(tmp_path, capsys):
    write_records(tmp_path, {1: even_table(16), 2: shrunk_table({7: 0.49})})
    assert trim.main([str(tmp_path)]) == 0
    printed = read_figures(capsys.readouterr().out)

    # resonator 2 is worse in both: its top is 14.49 even steps above 2.5 MHz
    # and its mean step is 30.49/31 of one
    assert printed["headroom_steps"] == pytest.approx(14.49 * 31 / 30.49, abs=1e-3)
    assert printed["headroom_steps_r1"] == pytest.approx(15.0, abs=1e-3)
    assert printed["min_step_ratio"] == pytest.approx(0.49 * 31 / 30.49, abs=1e-4)
    assert printed["notch_r1_c07"] == pytest.approx(TARGET - 9 * STEP, abs=0.1)
    assert len([name for name in printed if name.startswith("notch_")]) == 64


def test_main_missing_record(tmp_path, capsys):
    write_records(tmp_path, {1: even_table(16), 2: even_table(16)})
    trim.record_path(tmp_path, 2, 31).unlink()
    assert trim.main([str(tmp_path)]) == 1
    assert "r2_c31.txt: no such ringing record" in capsys.readouterr().err


def test_main_missing_folder(tmp_path, capsys):
    assert trim.main([str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err
