import math
from pathlib import Path

import numpy as np
import pytest

from kohma import loop, plan, scaling, swing
from kohma.swing import SwingError

CASES = Path(__file__).resolve().parent / "cases"


def tanh_sweep(gain, limit, span=2e-3, points=40001):
    vin = np.linspace(-span, span, points)
    return vin, limit * np.tanh(gain * vin / limit)


# hand case: the incremental gain of L tanh(A x / L) is A (1 - (y / L)^2), so it
# falls to 1000 at y = L sqrt(1 - 1000 / A)
def test_tanh_amplifier_by_hand():
    vin, vout = tanh_sweep(3000.0, 2.0)
    low, high = swing.linear_range(vin, vout)
    expected = 2.0 * math.sqrt(1 - 1000 / 3000)
    assert high == pytest.approx(expected, abs=2e-3)
    assert low == pytest.approx(-expected, abs=2e-3)
    assert swing.swing_figures(vin, vout)["swing_v"] == pytest.approx(expected, abs=2e-3)


def test_asymmetric_amplifier_takes_the_smaller_side():
    vin, vout = tanh_sweep(3000.0, 2.0)
    vout = np.where(vout > 0, vout, 0.5 * vout)
    figures = swing.swing_figures(vin, vout)
    assert figures["high_v"] == pytest.approx(1.633, abs=3e-3)
    assert figures["low_v"] > -1.0
    assert figures["swing_v"] == pytest.approx(-figures["low_v"])


def test_gain_just_above_the_limit_passes_and_just_below_fails():
    vin, vout = tanh_sweep(10 ** (60.05 / 20), 2.0)
    low, high = swing.linear_range(vin, vout)
    assert 0 < high < 0.2 and -0.2 < low < 0
    vin, vout = tanh_sweep(10 ** (59.95 / 20), 2.0)
    with pytest.raises(SwingError, match="below 60 dB"):
        swing.linear_range(vin, vout)


def test_edge_outside_the_sweep_fails():
    vin = np.linspace(-1e-4, 1e-4, 201)
    with pytest.raises(SwingError, match="outside"):
        swing.linear_range(vin, 3000.0 * vin)


def test_output_that_never_crosses_zero_fails():
    vin, vout = tanh_sweep(3000.0, 2.0)
    with pytest.raises(SwingError, match="cross zero"):
        swing.linear_range(vin, vout + 5.0)


def test_input_that_does_not_rise_fails():
    vin, vout = tanh_sweep(3000.0, 2.0)
    with pytest.raises(SwingError, match="monotonically"):
        swing.linear_range(vin[::-1], vout)


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_worst_corner_in_both_orders(order):
    values = {"tt": 1.684, "ff_cold": 1.489}
    figures = {corner: {"swing_v": values[corner]} for corner in order}
    assert swing.worst_corner(figures) == "ff_cold"
    swings = {corner: values[corner] for corner in order}
    corner, usable = swing.usable_swing(swings, 0.029)
    assert corner == "ff_cold"
    assert usable == pytest.approx(1.489 - 6 * 0.029)


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_least_usable_under_mismatch_in_both_orders(order):
    samples = {"tt": [1.4, 1.6, 1.5], "ff_cold": [1.2, 1.25, 1.3]}
    statistics = {corner: swing.mismatch_statistics([{"swing_v": v} for v in samples[corner]])
                  for corner in order}
    corner, usable = swing.least_usable(statistics)
    assert corner == "ff_cold"
    assert usable == pytest.approx(1.25 - 3 * 0.05)


def test_mismatch_statistics_need_two_samples():
    with pytest.raises(SwingError, match="at least two"):
        swing.mismatch_statistics([{"swing_v": 1.3}])


def test_usable_swing_rejects_bad_figures():
    with pytest.raises(plan.DesignError):
        swing.usable_swing({}, 0.029)
    with pytest.raises(plan.DesignError, match="positive"):
        swing.usable_swing({"tt": float("nan")}, 0.029)
    with pytest.raises(plan.DesignError, match="no swing"):
        swing.usable_swing({"tt": 0.1}, 0.02)


def test_read_sweep_of_a_short_wrdata_file():
    vin, vout, common = swing.read_sweep(CASES / "swing_tanh_short.txt")
    assert vin.size == 41 and common[20] == pytest.approx(1.65)
    figures = swing.swing_figures(vin, vout)
    assert figures["swing_v"] == pytest.approx(1.633, abs=0.05)


@pytest.mark.parametrize("name, message", [
    ("swing_garbled_token.txt", "unreadable"),
    ("swing_empty.txt", "too few"),
    ("swing_two_columns.txt", "6 columns"),
    ("swing_missing.txt", "missing"),
])
def test_missing_or_garbled_sweep_fails(name, message):
    with pytest.raises(SwingError, match=message):
        swing.read_sweep(CASES / name)


def test_deck_holds_the_corner_and_the_mismatch_seed():
    deck = swing.swing_deck("ff_cold", "/some/ota.spice", "out.txt")
    assert ".lib cornerMOShv.lib mos_ff\n" in deck and ".temp -40" in deck
    assert "dc vd -0.01 0.01 4e-06" in deck and "wrdata out.txt v(outp,outn)" in deck
    deck = swing.swing_deck("ss_hot", "/some/ota.spice", "out.txt", seed=7)
    assert ".lib cornerMOShv.lib mos_ss_mismatch" in deck and "seed=7" in deck
    with pytest.raises(plan.DesignError):
        swing.swing_deck("nokit", "/some/ota.spice", "out.txt")


def test_design_scale_follows_the_recorded_swing():
    corner, usable = swing.usable_swing(scaling.OTA_SWING_MEASURED, scaling.OTA_CM_OFFSET_SIGMA_V)
    assert corner == "ff_cold"
    assert scaling.OTA_SWING == pytest.approx(usable)
    assert loop.nominal_loop().input1 == pytest.approx(3 / 16 * scaling.RESONATOR1_SCALE)
    assert loop.nominal_loop().coupling == pytest.approx(5 / 16 / scaling.RESONATOR1_SCALE)
