import subprocess
import sys
from pathlib import Path

import pytest

from kohma import merge_check
from kohma.merge_check import CheckError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def values(gain=69.0, margin=56.0, overshoot=2.3, settling=0.08):
    table = {}
    for corner in merge_check.CORNERS:
        table[("ota_dc_gain", corner)] = gain
        table[("ota_phase_margin", corner)] = margin
        table[("ota_cm_overshoot", corner)] = overshoot
        table[("integrator_settling", corner)] = settling
    return table


def misses(**changed):
    _, found = merge_check.compare(values(), values(**changed))
    return found


def test_equal_runs_hold():
    assert misses() == []


@pytest.mark.parametrize("row, inside, outside", [
    ("gain", 0.099, 0.101),
    ("margin", 0.99, 1.01),
    ("overshoot", 0.49, 0.51),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_absolute_tolerance_just_inside_and_just_past(row, inside, outside, sign):
    base = values()
    key = {"gain": "ota_dc_gain", "margin": "ota_phase_margin", "overshoot": "ota_cm_overshoot"}[row]
    start = base[(key, "tt")]
    assert misses(**{row: start + sign * inside}) == []
    assert len(misses(**{row: start + sign * outside})) == 3


@pytest.mark.parametrize("sign", [1, -1])
def test_relative_tolerance_on_settling(sign):
    assert misses(settling=0.08 * (1 + sign * 0.099)) == []
    assert len(misses(settling=0.08 * (1 + sign * 0.101))) == 3


def test_one_corner_off_is_named():
    merged = values()
    merged[("ota_phase_margin", "ss_hot")] = 54.0
    _, found = merge_check.compare(values(), merged)
    assert found == ["ota_phase_margin at ss_hot: 54 against 56"]


def test_missing_corner_fails():
    merged = values()
    del merged[("ota_dc_gain", "ff_cold")]
    with pytest.raises(CheckError, match="ff_cold is missing from the merged run"):
        merge_check.compare(values(), merged)


def test_values_file_read():
    table = merge_check.read_values(CASES / "merge_check_magic.csv")
    assert table[("ota_dc_gain", "ss_hot")] == pytest.approx(68.78)
    assert table[("ota_phase_margin", "ff_cold")] == pytest.approx(56.30)


@pytest.mark.parametrize("name", ["merge_check_garbled.csv", "absent.csv", "spectrum_empty.txt"])
def test_garbled_or_missing_file_fails(name):
    with pytest.raises(CheckError):
        merge_check.read_values(CASES / name)


def test_command_fails_when_a_row_is_missing():
    # the case file has no overshoot or settling rows
    result = subprocess.run(
        [sys.executable, "-m", "kohma.merge_check", str(CASES / "merge_check_magic.csv"),
         str(CASES / "merge_check_magic.csv")],
        cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python")}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_command_passes_on_the_rows_asked_for():
    result = subprocess.run(
        [sys.executable, "-m", "kohma.merge_check", str(CASES / "merge_check_magic.csv"),
         str(CASES / "merge_check_magic.csv"), "--rows", "ota_dc_gain", "ota_phase_margin"],
        cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python")}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("ota_dc_gain") == 3
