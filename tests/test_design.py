import math

import numpy as np
import pytest

from kohma import design
from kohma.design import DesignError


# mapping and the realised NTF

def test_prototype_maps_to_double_zero_pair_at_fs_over_4():
    numerator, denominator = design.target_ntf()
    assert numerator.tolist() == [1.0, 0.0, 2.0, 0.0, 1.0]
    assert denominator.tolist() == [1.0]
    assert design.lowpass_to_bandpass([1.0, -0.5]).tolist() == [1.0, 0.0, 0.5]


def test_realised_ntf_has_zeros_at_j_and_poles_at_origin():
    numerator, denominator = design.ntf()
    zeros, poles = design.ntf_zeros_poles()
    assert np.sum(np.abs(zeros - 1j) < 1e-6) == 2
    assert np.sum(np.abs(zeros + 1j) < 1e-6) == 2
    assert np.max(np.abs(poles)) < 0.1
    design.check_ntf(numerator, denominator)
    np.testing.assert_allclose(numerator, [1, 0, 2, 0, 1], atol=1e-9)


def test_realised_stf_is_two_clocks_of_delay():
    numerator, denominator = design.stf()
    np.testing.assert_allclose(numerator, [0, 0, 1], atol=1e-9)
    np.testing.assert_allclose(denominator, [1], atol=1e-9)


def test_third_tap_timing_also_reaches_the_target():
    design.check_ntf(*design.loop_ntf(design.normalised_loop(design.TIMINGS["third_tap"])))


def test_inputs_only_with_late_resonator_2_is_never_stable():
    timing = design.TIMINGS["inputs_only"]
    with pytest.raises(DesignError):
        design.normalised_loop(timing)

    loops = design.random_loops(timing, 3000, seed=7)
    radii = np.array([design.max_pole_radius(loop) for loop in loops])
    print(f"\ninputs-only timing: smallest largest-pole radius over 3,000 sets {radii.min():.6f}")
    assert radii.min() >= 1 - 1e-6
    for loop in loops[:200]:
        with pytest.raises(DesignError):
            design.check_ntf(*design.loop_ntf(loop))


def test_same_search_finds_stable_loops_in_the_chosen_timing():
    loops = design.random_loops(design.CHOSEN_TIMING, 3000, seed=7)
    radii = np.array([design.max_pole_radius(loop) for loop in loops])
    assert np.sum(radii < 1) > 10


def test_check_ntf_pole_limit_both_sides():
    zeros = [1.0, 0.0, 2.0, 0.0, 1.0]
    design.check_ntf(zeros, [1.0, -0.0999])
    with pytest.raises(DesignError, match="radius"):
        design.check_ntf(zeros, [1.0, -0.1001])


def test_check_ntf_zero_tolerance_both_sides():
    for shift, passes in ((5e-7, True), (2e-6, False)):
        root = 1j * (1 + shift)
        numerator = np.real(np.poly([root, root.conjugate(), 1j, -1j]))
        if passes:
            design.check_ntf(numerator, [1.0])
        else:
            with pytest.raises(DesignError, match="zeros"):
                design.check_ntf(numerator, [1.0])


def test_check_ntf_rejects_lowpass_zeros():
    with pytest.raises(DesignError, match="zeros"):
        design.check_ntf([1.0, -2.0, 1.0], [1.0])


def test_coefficients_keep_a_times_b_at_2():
    loop = design.nominal_loop()
    assert loop.a1 * loop.b1 == pytest.approx(2.0)
    assert loop.a2 * loop.b2 == pytest.approx(2.0)


# capacitors and trim

def test_mim_capacitance_against_hand_calculation():
    # 7 um x 7 um: 49 um2 at 1.5 fF/um2 and 28 um at 0.04 fF/um
    assert design.mim_capacitance(7, 7) == pytest.approx(73.5 + 1.12)
    assert design.mim_capacitance(7, 7, "ss_hot") == pytest.approx(1.1 * 73.5 + 1.12)
    with pytest.raises(DesignError):
        design.mim_capacitance(0, 7)
    with pytest.raises(DesignError):
        design.mim_capacitance(7, -1)
    with pytest.raises(DesignError):
        design.mim_capacitance(7, 7, "nokit_corner")


def test_smallest_trim_unit_meets_the_mim_rules_and_no_smaller_does():
    side = design.smallest_mim_side()
    assert side == pytest.approx(1.145)
    assert side >= design.MIM_MIN_WIDTH_UM and side ** 2 >= design.MIM_MIN_AREA_UM2
    smaller = side - design.GRID_UM
    assert smaller ** 2 < design.MIM_MIN_AREA_UM2


def test_mismatch_sigma_of_100_um2_is_a_tenth_of_a_percent():
    assert design.mismatch_sigma(100.0) == pytest.approx(1e-3)


def test_trim_branch_halves_every_unit_and_steps_evenly():
    unit = 2.0
    series = 31 * unit
    values = [design.trim_capacitance(code, unit, series) for code in range(32)]
    assert values[0] == 0.0
    assert values[31] == pytest.approx(15.5 * unit)
    np.testing.assert_allclose(np.diff(values), unit / 2)


def test_open_msb_makes_upper_codes_repeat_lower_ones():
    unit, series = 2.0, 62.0
    for code in range(16, 32):
        assert design.trim_capacitance(code, unit, series, open_bits=(4,)) == \
            pytest.approx(design.trim_capacitance(code - 16, unit, series, open_bits=(4,)))


@pytest.mark.parametrize("code", [-1, 32, 1.5, True, "16", None])
def test_trim_code_outside_range_fails(code):
    with pytest.raises(DesignError, match="trim code"):
        design.trim_capacitance(code, 2.0, 62.0)


def test_trim_code_limits_pass():
    design.trim_capacitance(0, 2.0, 62.0)
    design.trim_capacitance(31, 2.0, 62.0)


@pytest.mark.parametrize("unit, series", [(0.0, 62.0), (-2.0, 62.0), (2.0, 0.0), (2.0, -62.0)])
def test_trim_branch_rejects_capacitors_that_are_not_positive(unit, series):
    with pytest.raises(DesignError, match="positive"):
        design.trim_capacitance(16, unit, series)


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
        design.capacitors(errors=errors)


def test_capacitor_error_just_above_minus_one_is_accepted():
    caps = design.capacitors(errors={"Cb1": -0.999})
    assert caps["Cb1"] > 0


def test_notch_moves_about_16_khz_per_percent_of_a_times_b():
    # e * fs / (2 pi) = 15.9 kHz for 1 %, and a larger a*b raises the notch
    assert design.notch_hz(2.0) == pytest.approx(2.5e6)
    assert design.notch_hz(2.02) - 2.5e6 == pytest.approx(15.9e3, rel=0.01)
    assert design.notch_hz(1.98) - 2.5e6 == pytest.approx(-15.9e3, rel=0.01)


def test_trim_covers_plus_minus_3_percent_and_keeps_4_steps_at_every_corner():
    curve = design.trim_curve(1)
    assert curve[0] / 2 - 1 == pytest.approx(-0.033, abs=0.003)
    assert curve[-1] / 2 - 1 == pytest.approx(0.033, abs=0.003)
    for row in design.trim_budget():
        assert row["headroom"] >= 4, row


def test_8_percent_capacitor_lies_beyond_the_trim_range():
    curve = design.trim_curve(1, errors={"Cb1": 0.08})
    assert design.needed_code(curve) < 0
    assert design.best_code(curve) == 0
    curve = design.trim_curve(1, errors={"Cb1": -0.08})
    assert design.needed_code(curve) > 31
    assert design.best_code(curve) == 31


# OTA targets against a hand calculation

def test_settling_time_constant_and_count_by_hand():
    beta, gbw = 0.3, 100e6
    assert design.settling_tau(beta, gbw) == pytest.approx(1 / (2 * math.pi * 0.3 * 100e6))
    assert design.settling_tau(beta, gbw) == pytest.approx(5.305e-9, rel=1e-3)
    assert design.time_constants(1e-3) == pytest.approx(6.908, rel=1e-3)

    # 6.9 time constants in 45 ns at beta 0.3 need 81.4 MHz
    assert design.gbw_for_window(0.3) == pytest.approx(81.4e6, rel=2e-3)


def test_settling_error_with_small_step_and_fast_switch_is_one_exponential():
    part = design.Integrator("test", 400.0, (400.0,), 400.0)
    beta = design.feedback_factor(part, "tt")
    load = design.output_load(part, beta, "tt") * 1e-15
    gm = 1e-3
    tau = load / (beta * gm)
    saved = design.switch_tau
    try:
        design.switch_tau = lambda corner: 1e-15
        error = design.settling_error(45e-9, 1e-3, gm, 1e9, part, "tt")
    finally:
        design.switch_tau = saved
    assert error == pytest.approx(math.exp(-45e-9 / tau), rel=1e-3)


def test_settling_time_and_error_agree_with_and_without_slewing():
    part = design.Integrator("test", 250.0, (400.0,), 500.0)
    gm, slew = design.as_built_gm("ss_hot"), design.as_built_slew(part, "ss_hot")
    for step in (0.05, 1.3):
        time = design.settling_time(step, gm, slew, part, "ss_hot")
        assert design.settling_error(time, step, gm, slew, part, "ss_hot") == pytest.approx(1e-3, rel=1e-4)
    _, _, slewing, _ = design.step_response(0.05, gm, slew, part, "ss_hot")
    assert slewing == 0.0
    _, _, slewing, _ = design.step_response(1.3, gm, slew, part, "ss_hot")
    assert slewing > 0.0


def test_summing_parasitic_by_hand():
    part = design.Integrator("test", 250.0, (400.0,), 500.0)

    # 6.4 um of switch at (10.04 + 4.87) fF per 8 um, on top of the OTA input and 40 fF of wiring
    expected = design.OTA_INPUT_FF["ss_hot"] + 40.0 + 6.4 * (10.04 + 4.87) / 8
    assert design.summing_parasitic(part, "ss_hot") == pytest.approx(expected)


@pytest.mark.parametrize("beta, gbw", [(0.0, 1e8), (1.2, 1e8), (0.3, 0.0), (0.3, -1e8)])
def test_settling_tau_rejects_bad_inputs(beta, gbw):
    with pytest.raises(DesignError):
        design.settling_tau(beta, gbw)


@pytest.mark.parametrize("error", [0.0, 1.0, -1e-3])
def test_time_constants_rejects_bad_error(error):
    with pytest.raises(DesignError):
        design.time_constants(error)


def test_finite_gain_factors_by_hand():
    part = design.Integrator("test", 1000.0, (1000.0,), 500.0)
    cp = design.summing_parasitic(part)
    gain = 1000.0
    held = 1 + (1 + cp / 1000) / gain
    loaded = held + 1 / gain
    leak, factor = design.finite_gain_factors(part, gain)
    assert leak == pytest.approx(held / loaded)
    assert factor == pytest.approx(1 / loaded)
    assert 1 - leak == pytest.approx(1e-3, rel=0.01)
    for bad in (0.5, float("inf"), float("nan")):
        with pytest.raises(DesignError):
            design.finite_gain_factors(part, bad)


# noise against a hand calculation

def test_integrator_noise_by_hand():
    caps = design.capacitors("tt")
    kelvin = 300.15
    expected_b1 = math.sqrt(4 * design.BOLTZMANN * kelvin * caps["Cb1"] * 1e-15) / (caps["Cfb1"] * 1e-15)
    assert design.ktc_noise(caps, "tt")[1] == pytest.approx(expected_b1)
    assert design.integrator_noise(caps, "tt", ota=False)[1] == pytest.approx(expected_b1)
    ota_b1 = design.OTA_NOISE_V["tt"]["B1"]
    assert design.integrator_noise(caps, "tt")[1] == pytest.approx(math.hypot(expected_b1, ota_b1))


@pytest.mark.parametrize("corner", list(design.CORNERS))
def test_recorded_ota_noise_against_a_one_pole_estimate(corner):
    # plateau density over pi/2 times the closed-loop bandwidth, against the ngspice integration
    for part in design.integrators(design.capacitors(corner)):
        density = design.OTA_NOISE_DENSITY[corner][part.name]
        hand = design.noise_hand_estimate(part, corner, density, design.OTA_AS_BUILT[corner]["gbw_hz"])
        assert design.OTA_NOISE_V[corner][part.name] == pytest.approx(hand, rel=0.1), part.name


def test_noise_hand_estimate_by_hand():
    part = design.Integrator("test", 250.0, (400.0,), 500.0)
    beta = design.feedback_factor(part, "tt")
    load = design.output_load(part, beta, "tt")
    bandwidth = beta * 100e6 * 710.0 / load
    assert design.noise_hand_estimate(part, "tt", 40e-9, 100e6) == \
        pytest.approx(40e-9 * math.sqrt(math.pi / 2 * bandwidth))


def test_noise_budget_adds_ota_noise_and_scales_resonator_1():
    budget = design.noise_budget("ss_hot")
    assert budget["total_v2"] == pytest.approx(budget["ktc_total_v2"] + sum(budget["ota_v2"].values()))
    assert budget["snr_db"] < budget["ktc_snr_db"]
    doubled = design.noise_budget("ss_hot", resonator1_scale=2.0)
    for name in ("A1", "B1"):
        assert doubled["inband_v2"][name] == pytest.approx(budget["inband_v2"][name] / 2)
    for name in ("A2", "B2"):
        assert doubled["inband_v2"][name] == pytest.approx(budget["inband_v2"][name])
    with pytest.raises(DesignError):
        design.noise_budget("ss_hot", resonator1_scale=0.0)


def test_closing_scale_reaches_the_target_and_no_more():
    scale = design.closing_scale("ss_hot")
    assert design.noise_budget("ss_hot", resonator1_scale=scale)["snr_db"] == pytest.approx(68.0, abs=1e-6)
    assert design.noise_budget("ss_hot", resonator1_scale=scale * 0.99)["snr_db"] < 68.0
    assert design.closing_scale("ss_hot", target_db=50.0) == 1.0
    with pytest.raises(DesignError, match="resonator 2"):
        design.closing_scale("ss_hot", target_db=95.0)


def test_parse_ota_noise_reads_and_rejects():
    output = "RESULT_NOISE 3.27e-04\nRESULT_DENSITY 4.8e-08\nRESULT_AT 2.51e+06\n"
    assert design.parse_ota_noise(output) == (3.27e-4, 4.8e-8, 2.51e6)
    with pytest.raises(DesignError, match="RESULT_DENSITY"):
        design.parse_ota_noise("RESULT_NOISE 3.27e-04\nRESULT_AT 2.51e+06\n")
    with pytest.raises(DesignError, match="unreadable"):
        design.parse_ota_noise("RESULT_NOISE volts\nRESULT_DENSITY 4.8e-08\nRESULT_AT 2.51e+06\n")
    with pytest.raises(DesignError, match="positive"):
        design.parse_ota_noise("RESULT_NOISE 0\nRESULT_DENSITY 4.8e-08\nRESULT_AT 2.51e+06\n")


def test_ota_noise_deck_holds_the_integrator():
    part = design.integrators(design.capacitors("ss_hot"))[1]
    deck = design.ota_noise_deck(part, "ss_hot", "/some/ota.spice", ibias_ua=13.0)
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp 85" in deck and "ib 0 ib 13u" in deck
    assert f"cfp sn op {part.feedback:.3f}f" in deck and f"csp bp sp {sum(part.inputs):.3f}f" in deck
    assert "onoise_spectrum[16]" in deck and "noise v(op,on) vs dec 40 1e+06 1e+10" in deck
    with pytest.raises(DesignError):
        design.ota_noise_deck(part, "ss_hot", "/some/ota.spice", ibias_ua=0.0)


# supply

def test_supply_budget_by_hand():
    budget = design.supply_budget({"A1": 13.0, "B1": 13.0, "A2": 10.0, "B2": 10.0})
    currents = dict(budget["avdd"])
    assert currents["OTA A1, IBIAS 13 uA"] == pytest.approx(254.5 * 1.3)
    assert currents["OTA A2, IBIAS 10 uA"] == pytest.approx(254.5)
    assert currents["bias mirrors (IBIAS diode and four outputs)"] == pytest.approx(10 + 46)
    assert budget["avdd_total_ua"] == pytest.approx(sum(currents.values()))
    inputs = dict(budget["inputs"])
    caps = design.capacitors("ss_hot")
    assert inputs["VREFP, out of the pin"] == pytest.approx((caps["Cin1"] + caps["Cd2"]) * 1e-15 * 0.5 * 1e7 * 1e6)
    scaled = design.supply_budget({"A1": 13.0, "B1": 13.0, "A2": 10.0, "B2": 10.0}, resonator1_scale=2.0)
    assert dict(scaled["avdd"])["OTA A1, IBIAS 26 uA"] == pytest.approx(2 * 254.5 * 1.3)


@pytest.mark.parametrize("ibias", [{"A1": 13.0, "B1": 13.0, "A2": 10.0}, {"A1": 0.0, "B1": 13.0, "A2": 10.0, "B2": 10.0}])
def test_supply_budget_rejects_missing_or_bad_bias(ibias):
    with pytest.raises(DesignError):
        design.supply_budget(ibias)


def test_chosen_bias_stays_inside_the_supply_row():
    assert design.supply_budget()["avdd_total_ua"] < design.SUPPLY_LIMIT_MA * 1000


def test_noise_gains_by_hand_at_the_centre():
    loop = design.nominal_loop()
    gains = design.noise_gains(loop, frequencies=[design.CENTRE_HZ])

    # A1 input refers back through input1, B1 through sqrt(2) / (b1 input1)
    assert gains[0] == pytest.approx((1 / loop.input1) ** 2, rel=1e-6)
    assert gains[1] == pytest.approx((math.sqrt(2) / (loop.b1 * loop.input1)) ** 2, rel=1e-6)
    assert gains[2] < 1e-6 and gains[3] < 1e-6


def test_noise_snr_by_hand_at_tt():
    budget = design.noise_budget("tt")
    signal = (design.FULL_SCALE * 10 ** (-6 / 20)) ** 2 / 2
    assert budget["snr_db"] == pytest.approx(10 * math.log10(signal / budget["total_v2"]))
    assert 60 < budget["snr_db"] < 70


# settling runs: parsing, deck and the model against ngspice

def test_parse_settling_reads_the_error():
    output = "noise\nRESULT -0.6 0.5994 0.6\nmore\n"
    assert design.parse_settling(output) == pytest.approx(0.0006 / 1.2)


@pytest.mark.parametrize("output, message", [
    ("", "no RESULT"),
    ("RESULT -0.6 0.59\n", "no RESULT"),
    ("RESULT -0.6 nan? 0.6\n", "unreadable"),
    ("RESULT 0.6 0.6 0.6\n", "did not step"),
])
def test_parse_settling_rejects_missing_or_garbled_output(output, message):
    with pytest.raises(DesignError, match=message):
        design.parse_settling(output)


def test_parse_switch_needs_both_lines():
    assert design.parse_switch("RESULT_R 666.3\nRESULT_C 4.87e-15\n") == (666.3, 4.87e-15)
    with pytest.raises(DesignError, match="RESULT_C"):
        design.parse_switch("RESULT_R 666.3\n")
    with pytest.raises(DesignError, match="unreadable"):
        design.parse_switch("RESULT_R ohm\nRESULT_C 1e-15\n")


def test_settling_deck_holds_the_case():
    case = design.SETTLING_RUNS[1]
    deck = design.settling_deck(case, "/some/ota.spice")
    assert deck.startswith("* integrator settling")
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp 85" in deck
    assert "cfp sn op 275f" in deck
    assert "w=6.40u" in deck and "w=8.00u" in deck
    assert "meas tran window find vo at=196n" in deck


def test_settling_deck_and_model_share_the_summing_wiring():
    deck = design.settling_deck(design.SETTLING_RUNS[1], "/some/ota.spice")
    assert f"cwp sn 0 {design.SUMMING_WIRING_FF:g}f" in deck
    _, slew = design.ota_decks("ss_hot", "/some/ota.spice")
    assert f"cwp sn vcm {design.SUMMING_WIRING_FF:g}f" in slew[0]


def test_ota_decks_hold_the_corner_and_print_every_key():
    for text, keys in design.ota_decks("ss_hot", "/some/ota.spice"):
        assert ".lib cornerMOShv.lib mos_ss" in text and ".temp 85" in text
        assert ".include /some/ota.spice" in text
        for key in keys:
            assert f"echo {key} " in text
    with pytest.raises(DesignError):
        design.ota_decks("slow", "/some/ota.spice")


@pytest.mark.xfail(strict=True, reason="the model reads the 100 ohm cases 1.5 and 1.7 times high "
                                       "(0.039 % against 0.026 %, 0.206 % against 0.122 %) and the "
                                       "cases at raised IBIAS up to 2 times low (B1 at 13 uA 0.021 % against "
                                       "0.039 %, B1 scaled at 14 uA 0.022 % against 0.043 %)")
def test_settling_model_follows_ngspice_within_a_third_at_ss_hot():
    for case in design.SETTLING_RUNS:
        if case.corner == "ss_hot" and case.measured > 1e-4:
            assert design.case_error(case) == pytest.approx(case.measured, rel=0.35), case.label


def test_settling_model_follows_ngspice_within_a_third_at_tt():
    for case in design.SETTLING_RUNS:
        if case.corner == "tt" and case.measured > 1e-4:
            assert design.case_error(case) == pytest.approx(case.measured, rel=0.35), case.label


def test_fitted_switch_pole_is_several_times_the_switch_rc():
    assert 3 * design.switch_rc("ss_hot") < design.switch_tau("ss_hot") < 10 * design.switch_rc("ss_hot")
    assert design.switch_tau("tt") < design.switch_tau("ss_hot")
