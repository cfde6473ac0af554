import math

import pytest

from kohma import integrators, loop, noise, ota, plan, tuning
from kohma.plan import DesignError


# noise against a hand calculation

def test_integrator_noise_by_hand():
    caps = tuning.capacitors("tt")
    kelvin = 300.15
    expected_b1 = math.sqrt(4 * plan.BOLTZMANN * kelvin * caps["Cb1"] * 1e-15) / (caps["Cfb1"] * 1e-15)
    assert noise.ktc_noise(caps, "tt")[1] == pytest.approx(expected_b1)
    assert noise.integrator_noise(caps, "tt", ota=False)[1] == pytest.approx(expected_b1)
    ota_b1 = noise.OTA_NOISE_V["tt"]["B1"]
    assert noise.integrator_noise(caps, "tt")[1] == pytest.approx(math.hypot(expected_b1, ota_b1))


@pytest.mark.parametrize("corner", list(plan.CORNERS))
def test_recorded_ota_noise_against_a_one_pole_estimate(corner):
    # plateau density over pi/2 times the closed-loop bandwidth, against the ngspice integration
    for part in integrators.integrators(tuning.capacitors(corner)):
        density = noise.OTA_NOISE_DENSITY[corner][part.name]
        hand = noise.noise_hand_estimate(part, corner, density, ota.OTA_AS_BUILT[corner]["gbw_hz"])
        assert noise.OTA_NOISE_V[corner][part.name] == pytest.approx(hand, rel=0.1), part.name


def test_noise_hand_estimate_by_hand():
    part = integrators.Integrator("test", 250.0, (400.0,), 500.0)
    beta = integrators.feedback_factor(part, "tt")
    load = integrators.output_load(part, beta, "tt")
    bandwidth = beta * 100e6 * 710.0 / load
    assert noise.noise_hand_estimate(part, "tt", 40e-9, 100e6) == \
        pytest.approx(40e-9 * math.sqrt(math.pi / 2 * bandwidth))


def test_noise_budget_adds_ota_noise_and_scales_resonator_1():
    budget = noise.noise_budget("ss_hot")
    assert budget["total_v2"] == pytest.approx(budget["ktc_total_v2"] + sum(budget["ota_v2"].values()))
    assert budget["snr_db"] < budget["ktc_snr_db"]
    doubled = noise.noise_budget("ss_hot", resonator1_scale=2.0)
    for name in ("A1", "B1"):
        assert doubled["inband_v2"][name] == pytest.approx(budget["inband_v2"][name] / 2)
    for name in ("A2", "B2"):
        assert doubled["inband_v2"][name] == pytest.approx(budget["inband_v2"][name])
    with pytest.raises(DesignError):
        noise.noise_budget("ss_hot", resonator1_scale=0.0)


def test_closing_scale_reaches_the_target_and_no_more():
    scale = noise.closing_scale("ss_hot")
    assert noise.noise_budget("ss_hot", resonator1_scale=scale)["snr_db"] == pytest.approx(68.0, abs=1e-6)
    assert noise.noise_budget("ss_hot", resonator1_scale=scale * 0.99)["snr_db"] < 68.0
    assert noise.closing_scale("ss_hot", target_db=50.0) == 1.0
    with pytest.raises(DesignError, match="resonator 2"):
        noise.closing_scale("ss_hot", target_db=95.0)


def test_parse_ota_noise_reads_and_rejects():
    output = "RESULT_NOISE 3.27e-04\nRESULT_DENSITY 4.8e-08\nRESULT_AT 2.51e+06\n"
    assert noise.parse_ota_noise(output) == (3.27e-4, 4.8e-8, 2.51e6)
    with pytest.raises(DesignError, match="RESULT_DENSITY"):
        noise.parse_ota_noise("RESULT_NOISE 3.27e-04\nRESULT_AT 2.51e+06\n")
    with pytest.raises(DesignError, match="unreadable"):
        noise.parse_ota_noise("RESULT_NOISE volts\nRESULT_DENSITY 4.8e-08\nRESULT_AT 2.51e+06\n")
    with pytest.raises(DesignError, match="positive"):
        noise.parse_ota_noise("RESULT_NOISE 0\nRESULT_DENSITY 4.8e-08\nRESULT_AT 2.51e+06\n")


def test_ota_noise_deck_holds_the_integrator():
    part = integrators.integrators(tuning.capacitors("ss_hot"))[1]
    deck = noise.ota_noise_deck(part, "ss_hot", "/some/ota.spice", ibias_ua=13.0)
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp 85" in deck and "ib 0 ib 13u" in deck
    assert f"cfp sn op {part.feedback:.3f}f" in deck and f"csp bp sp {sum(part.inputs):.3f}f" in deck
    assert "onoise_spectrum[16]" in deck and "noise v(op,on) vs dec 40 1e+06 1e+10" in deck
    with pytest.raises(DesignError):
        noise.ota_noise_deck(part, "ss_hot", "/some/ota.spice", ibias_ua=0.0)

def test_noise_gains_by_hand_at_the_centre():
    coefficients = loop.nominal_loop()
    gains = noise.noise_gains(coefficients, frequencies=[plan.CENTRE_HZ])

    # A1 input refers back through input1, B1 through sqrt(2) / (b1 input1)
    assert gains[0] == pytest.approx((1 / coefficients.input1) ** 2, rel=1e-6)
    assert gains[1] == pytest.approx((math.sqrt(2) / (coefficients.b1 * coefficients.input1)) ** 2, rel=1e-6)
    assert gains[2] < 1e-6 and gains[3] < 1e-6


def test_noise_snr_by_hand_at_tt():
    budget = noise.noise_budget("tt")
    signal = (plan.FULL_SCALE * 10 ** (-6 / 20)) ** 2 / 2
    assert budget["snr_db"] == pytest.approx(10 * math.log10(signal / budget["total_v2"]))
    assert 60 < budget["snr_db"] < 70
