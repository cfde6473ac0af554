import tomllib
from pathlib import Path

import pytest

from kohma import trim_array_bench as bench
from kohma.trim_array_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def limits():
    rows = tomllib.loads((ROOT / "signoff/modulator.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def ladder(steps):
    """Capacitance against code from 31 steps, code 0 at zero."""
    values = [0.0]
    for step in steps:
        values.append(values[-1] + step)
    return values


def with_step(transition, size, rest=1.0):
    steps = [rest] * 31
    steps[transition] = size
    return ladder(steps)


# hand calculation

def test_ideal_array_against_hand(tmp_path):
    # 2 fF units behind 62 fF: 1 fF a code, and bit 4's 0.25 fF bypass adds
    # 0.25 fF to every code from 16 up
    values = bench.simulate(CASES / "trim_array_ideal.spice", None, tmp_path)
    expected = [code + (0.25 if code >= 16 else 0.0) for code in range(32)]
    assert values == pytest.approx(expected, abs=1e-4)
    figures = bench.steps(values)
    assert figures["mean_step_ff"] == pytest.approx(31.25 / 31, rel=1e-5)
    assert figures["max_step_ratio"] == pytest.approx(1.25 / (31.25 / 31), rel=1e-5)
    assert figures["max_step_code"] == 15
    assert figures["min_step_ratio"] == pytest.approx(31 / 31.25, rel=1e-5)


def test_design_step_is_half_a_unit():
    # 1.5 fF/um2 x 1.145^2 + 0.04 fF/um x 4 x 1.145 = 2.1497 fF
    assert bench.design_step("tt") == pytest.approx(2.1497 / 2, abs=1e-4)
    assert bench.design_step("ss_hot") == pytest.approx((1.1 * 1.5 * 1.145 ** 2 + 0.04 * 4 * 1.145) / 2, rel=1e-9)
    assert bench.design_step("ff_cold") == pytest.approx((0.9 * 1.5 * 1.145 ** 2 + 0.04 * 4 * 1.145) / 2, rel=1e-9)


def test_unknown_corner_fails():
    with pytest.raises(BenchError):
        bench.design_step("nokit")


def test_even_log():
    values = bench.parse((CASES / "trim_array_even.txt").read_text())
    figures = bench.steps(values)
    assert figures["mean_step_ff"] == pytest.approx(1.075, rel=1e-6)
    assert figures["min_step_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["max_step_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_report_prints_figures():
    text = bench.report(bench.parse((CASES / "trim_array_even.txt").read_text()), 1.0)
    assert "mean_step_ratio = 1.0750" in text
    assert "min_step_ratio = 1.0000" in text
    assert "max_step_ratio = 1.0000" in text


# cases just past each limit

def test_min_step_just_past_limit():
    limit = limits()["trim_array_min_step"]["min"]
    # a step of s among thirty of 1: the mean is (30 + s) / 31
    for size, inside in ((0.792, False), (0.81, True)):
        ratio = bench.steps(with_step(7, size))["min_step_ratio"]
        assert ratio == pytest.approx(size * 31 / (30 + size), rel=1e-9)
        assert (ratio >= limit) == inside


def test_max_step_just_past_limit():
    limit = limits()["trim_array_max_step"]["max"]
    for size, inside in ((1.262, False), (1.24, True)):
        ratio = bench.steps(with_step(15, size))["max_step_ratio"]
        assert ratio == pytest.approx(size * 31 / (30 + size), rel=1e-9)
        assert (ratio <= limit) == inside


def test_mean_step_just_past_limits():
    row = limits()["trim_array_mean_step"]
    expected = bench.design_step("tt")
    for scale, inside in ((1.101, False), (1.099, True), (0.899, False), (0.901, True)):
        values = [code * expected * scale for code in range(32)]
        ratio = bench.steps(values)["mean_step_ff"] / expected
        assert (row["min"] <= ratio <= row["max"]) == inside


# the extremes picked right

@pytest.mark.parametrize("low, high", [(3, 24), (24, 3)])
def test_extremes_in_both_orders(low, high):
    steps = [1.0] * 31
    steps[low] = 0.7
    steps[high] = 1.4
    figures = bench.steps(ladder(steps))
    mean = 31.1 / 31
    assert figures["min_step_code"] == low
    assert figures["max_step_code"] == high
    assert figures["min_step_ratio"] == pytest.approx(0.7 / mean)
    assert figures["max_step_ratio"] == pytest.approx(1.4 / mean)


def test_falling_step_is_the_least():
    figures = bench.steps(with_step(15, -0.5))
    assert figures["min_step_ratio"] < 0
    assert figures["min_step_code"] == 15


# missing or garbled output

@pytest.mark.parametrize("name", [
    "trim_array_empty.txt",
    "trim_array_missing_code.txt",
    "trim_array_garbled.txt",
    "trim_array_nan.txt",
    "trim_array_twice.txt",
])
def test_bad_log_fails(name):
    with pytest.raises(BenchError):
        bench.parse((CASES / name).read_text())


def test_code_out_of_range_fails():
    text = (CASES / "trim_array_even.txt").read_text() + "TRIM 32 3.4e-14\n"
    with pytest.raises(BenchError):
        bench.parse(text)


def test_flat_or_falling_array_fails():
    with pytest.raises(BenchError):
        bench.steps([0.0] * 32)
    with pytest.raises(BenchError):
        bench.steps([-code for code in range(32)])
    with pytest.raises(BenchError):
        bench.steps([0.0] * 31)


def test_missing_netlist_fails(tmp_path, capsys):
    status = bench.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path), "--corner", "tt"])
    assert status != 0
    assert "missing" in capsys.readouterr().err


def test_broken_netlist_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt trim_array a b\nC1 a b\n.ends\n")
    assert bench.main(["--netlist", str(broken), "--folder", str(tmp_path), "--corner", "tt"]) != 0
