import numpy as np
import pytest

from kohma import capacitors, headroom, tuning
from kohma.plan import DesignError


# capacitors and trim

def test_mim_capacitance_against_hand_calculation():
    # 7 um x 7 um: 49 um2 at 1.5 fF/um2 and 28 um at 0.04 fF/um
    assert capacitors.mim_capacitance(7, 7) == pytest.approx(73.5 + 1.12)
    assert capacitors.mim_capacitance(7, 7, "ss_hot") == pytest.approx(1.1 * 73.5 + 1.12)
    with pytest.raises(DesignError):
        capacitors.mim_capacitance(0, 7)
    with pytest.raises(DesignError):
        capacitors.mim_capacitance(7, -1)
    with pytest.raises(DesignError):
        capacitors.mim_capacitance(7, 7, "nokit_corner")


def test_smallest_trim_unit_meets_the_mim_rules_and_no_smaller_does():
    side = capacitors.smallest_mim_side()
    assert side == pytest.approx(1.145)
    assert side >= capacitors.MIM_MIN_WIDTH_UM and side ** 2 >= capacitors.MIM_MIN_AREA_UM2
    smaller = side - capacitors.GRID_UM
    assert smaller ** 2 < capacitors.MIM_MIN_AREA_UM2


def test_mismatch_sigma_of_100_um2_is_a_tenth_of_a_percent():
    assert capacitors.mismatch_sigma(100.0) == pytest.approx(1e-3)


def test_trim_branch_halves_every_unit_and_steps_evenly():
    unit = 2.0
    series = 31 * unit
    values = [capacitors.trim_capacitance(code, unit, series) for code in range(32)]
    assert values[0] == 0.0
    assert values[31] == pytest.approx(15.5 * unit)
    np.testing.assert_allclose(np.diff(values), unit / 2)


def test_open_msb_makes_upper_codes_repeat_lower_ones():
    unit, series = 2.0, 62.0
    for code in range(16, 32):
        assert capacitors.trim_capacitance(code, unit, series, open_bits=(4,)) == \
            pytest.approx(capacitors.trim_capacitance(code - 16, unit, series, open_bits=(4,)))


@pytest.mark.parametrize("code", [-1, 32, 1.5, True, "16", None])
def test_trim_code_outside_range_fails(code):
    with pytest.raises(DesignError, match="trim code"):
        capacitors.trim_capacitance(code, 2.0, 62.0)


def test_trim_code_limits_pass():
    capacitors.trim_capacitance(0, 2.0, 62.0)
    capacitors.trim_capacitance(31, 2.0, 62.0)


@pytest.mark.parametrize("unit, series", [(0.0, 62.0), (-2.0, 62.0), (2.0, 0.0), (2.0, -62.0)])
def test_trim_branch_rejects_capacitors_that_are_not_positive(unit, series):
    with pytest.raises(DesignError, match="positive"):
        capacitors.trim_capacitance(16, unit, series)


@pytest.mark.parametrize("errors, message", [
    ({"Cb1": -1.0}, "zero or negative"),
    ({"Cb1": -1.5}, "zero or negative"),
    ({"Cbogus": 0.1}, "unknown capacitor"),
    ({"Cb1": float("nan")}, "finite"),
    ({"Cb1": "large"}, "finite"),
    ({"Cb1": True}, "finite"),
])
def test_capacitor_errors_that_leave_no_capacitor_fail(errors, message):
    with pytest.raises(DesignError, match=message):
        tuning.capacitors(errors=errors)


def test_capacitor_error_just_above_minus_one_is_accepted():
    caps = tuning.capacitors(errors={"Cb1": -0.999})
    assert caps["Cb1"] > 0


def test_notch_moves_about_16_khz_per_percent_of_a_times_b():
    # e * fs / (2 pi) = 15.9 kHz for 1 %, and a larger a*b raises the notch
    assert capacitors.notch_hz(2.0) == pytest.approx(2.5e6)
    assert capacitors.notch_hz(2.02) - 2.5e6 == pytest.approx(15.9e3, rel=0.01)
    assert capacitors.notch_hz(1.98) - 2.5e6 == pytest.approx(-15.9e3, rel=0.01)


def test_trim_covers_plus_minus_3_percent_and_keeps_4_steps_at_every_corner():
    curve = tuning.trim_curve(1)
    assert curve[0] / 2 - 1 == pytest.approx(-0.033, abs=0.003)
    assert curve[-1] / 2 - 1 == pytest.approx(0.033, abs=0.003)
    for row in headroom.trim_budget():
        assert row["headroom"] >= 4, row


def test_8_percent_capacitor_lies_beyond_the_trim_range():
    curve = tuning.trim_curve(1, errors={"Cb1": 0.08})
    assert tuning.needed_code(curve) < 0
    assert tuning.best_code(curve) == 0
    curve = tuning.trim_curve(1, errors={"Cb1": -0.08})
    assert tuning.needed_code(curve) > 31
    assert tuning.best_code(curve) == 31
