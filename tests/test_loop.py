import numpy as np
import pytest

from kohma import loop
from kohma.plan import DesignError


# mapping and the realised NTF

def test_prototype_maps_to_double_zero_pair_at_fs_over_4():
    numerator, denominator = loop.target_ntf()
    assert numerator.tolist() == [1.0, 0.0, 2.0, 0.0, 1.0]
    assert denominator.tolist() == [1.0]
    assert loop.lowpass_to_bandpass([1.0, -0.5]).tolist() == [1.0, 0.0, 0.5]


def test_realised_ntf_has_zeros_at_j_and_poles_at_origin():
    numerator, denominator = loop.ntf()
    zeros, poles = loop.ntf_zeros_poles()
    assert np.sum(np.abs(zeros - 1j) < 1e-6) == 2
    assert np.sum(np.abs(zeros + 1j) < 1e-6) == 2
    assert np.max(np.abs(poles)) < 0.1
    loop.check_ntf(numerator, denominator)
    np.testing.assert_allclose(numerator, [1, 0, 2, 0, 1], atol=1e-9)


def test_realised_stf_is_two_clocks_of_delay():
    numerator, denominator = loop.stf()
    np.testing.assert_allclose(numerator, [0, 0, 1], atol=1e-9)
    np.testing.assert_allclose(denominator, [1], atol=1e-9)


def test_third_tap_timing_also_reaches_the_target():
    loop.check_ntf(*loop.loop_ntf(loop.normalised_loop(loop.TIMINGS["third_tap"])))


def test_inputs_only_with_late_resonator_2_is_never_stable():
    timing = loop.TIMINGS["inputs_only"]
    with pytest.raises(DesignError):
        loop.normalised_loop(timing)

    loops = loop.random_loops(timing, 3000, seed=7)
    radii = np.array([loop.max_pole_radius(candidate) for candidate in loops])
    print(f"\ninputs-only timing: smallest largest-pole radius over 3,000 sets {radii.min():.6f}")
    assert radii.min() >= 1 - 1e-6
    for candidate in loops[:200]:
        with pytest.raises(DesignError):
            loop.check_ntf(*loop.loop_ntf(candidate))


def test_same_search_finds_stable_loops_in_the_chosen_timing():
    loops = loop.random_loops(loop.CHOSEN_TIMING, 3000, seed=7)
    radii = np.array([loop.max_pole_radius(candidate) for candidate in loops])
    assert np.sum(radii < 1) > 10


def test_check_ntf_pole_limit_both_sides():
    zeros = [1.0, 0.0, 2.0, 0.0, 1.0]
    loop.check_ntf(zeros, [1.0, -0.0999])
    with pytest.raises(DesignError, match="radius"):
        loop.check_ntf(zeros, [1.0, -0.1001])


def test_check_ntf_zero_tolerance_both_sides():
    for shift, passes in ((5e-7, True), (2e-6, False)):
        root = 1j * (1 + shift)
        numerator = np.real(np.poly([root, root.conjugate(), 1j, -1j]))
        if passes:
            loop.check_ntf(numerator, [1.0])
        else:
            with pytest.raises(DesignError, match="zeros"):
                loop.check_ntf(numerator, [1.0])


def test_check_ntf_rejects_lowpass_zeros():
    with pytest.raises(DesignError, match="zeros"):
        loop.check_ntf([1.0, -2.0, 1.0], [1.0])


def test_coefficients_keep_a_times_b_at_2():
    coefficients = loop.nominal_loop()
    assert coefficients.a1 * coefficients.b1 == pytest.approx(2.0)
    assert coefficients.a2 * coefficients.b2 == pytest.approx(2.0)
