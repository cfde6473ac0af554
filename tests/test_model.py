import time

import numpy as np
import pytest
from scipy import signal

from kohma import loop, model, noise, plan, spectrum
from kohma.model import ModelError
from kohma.plan import DesignError

MINUS_6_DBFS = -6.0


def drive(cycles, tone_bin, amplitude_dbfs, phase=0.0):
    n = np.arange(cycles)
    return 10 ** (amplitude_dbfs / 20) * np.cos(2 * np.pi * tone_bin * n / cycles + phase)


def linear_prediction(bits, states, coefficients, u):
    """Bitstream rebuilt from the quantization error through the design's NTF and STF."""
    error = bits - states[:, 3] / coefficients.quantizer_scale
    ntf_num, ntf_den = loop.loop_ntf(coefficients)
    stf_num, stf_den = loop.loop_stf(coefficients)
    return signal.lfilter(ntf_num, ntf_den, error) + signal.lfilter(stf_num, stf_den, u)


# noise transfer of the model against the design's state space

def test_model_bitstream_is_ntf_of_its_own_quantization_error():
    cycles, tone = 4096, 1025
    bits, states = model.simulate(cycles, MINUS_6_DBFS, tone_bin=tone, codes=None, return_states=True)
    numerator, denominator = loop.ntf()
    error = bits - states[:, 3] / loop.nominal_loop().quantizer_scale
    rebuilt = signal.lfilter(numerator, denominator, error) + np.concatenate(
        [[0.0, 0.0], drive(cycles, tone, MINUS_6_DBFS)[:-2]])
    assert np.max(np.abs(rebuilt - bits)) < 1e-9


def test_model_matches_state_space_with_finite_gain_and_trim():
    cycles, tone = 4096, 1025
    options = {"codes": (5, 27), "cap_errors": {"Cb1": 0.01, "Cfa2": -0.02}, "ota_gain": 10 ** (50 / 20)}
    bits, states = model.simulate(cycles, -10.0, tone_bin=tone, return_states=True, **options)
    coefficients = loop.realised_loop(**options)
    rebuilt = linear_prediction(bits, states, coefficients, drive(cycles, tone, -10.0))
    assert np.max(np.abs(rebuilt - bits)) < 1e-6


def test_in_band_noise_shape_follows_the_ntf():
    # second method: the ratio of bitstream noise near the band to noise at fs/8 follows |NTF|^2
    cycles = 65536
    bits = model.simulate(cycles, -40.0, tone_bin=16385, codes=None)
    power = spectrum.spectrum(bits)
    frequencies = np.arange(power.size) * plan.FS_HZ / cycles
    numerator, denominator = loop.ntf()
    _, response = signal.freqz(numerator, denominator, worN=frequencies, fs=plan.FS_HZ)
    near = (np.abs(frequencies - 2.5e6) > 100e3) & (np.abs(frequencies - 2.5e6) < 300e3)
    far = np.abs(frequencies - 1.25e6) < 200e3
    measured = np.mean(power[near]) / np.mean(power[far])
    predicted = np.mean(np.abs(response[near]) ** 2) / np.mean(np.abs(response[far]) ** 2)
    print(f"\nnoise near the band over noise at fs/8: measured {10 * np.log10(measured):.1f} dB, "
          f"NTF {10 * np.log10(predicted):.1f} dB")
    assert abs(10 * np.log10(measured / predicted)) < 3


# R8: short and long records

def test_sndr_short_and_long_records():
    phases = [0.3 + 0.9 * k for k in range(6)]
    figures = {}
    for points in (2048, 16384):
        tone = spectrum.coherent_bin(points, 2.505e6)
        values = [spectrum.sndr_db(model.simulate(points, MINUS_6_DBFS, tone_bin=tone, phase=p), tone)
                  for p in phases]
        figures[points] = (np.mean(values), np.std(values))
        print(f"\n{points} points, tone bin {tone}: SNDR {np.mean(values):.1f} dB mean, "
              f"{np.std(values):.1f} dB spread over {len(phases)} phases")
    assert figures[16384][0] > 75
    assert figures[16384][1] < 2.5
    assert 68 < figures[2048][0] < figures[16384][0]


def test_finite_gain_costs_sndr_only_when_low():
    tone = spectrum.coherent_bin(16384, 2.505e6)
    ideal = spectrum.sndr_db(model.simulate(16384, MINUS_6_DBFS, tone_bin=tone), tone)
    poor = spectrum.sndr_db(model.simulate(16384, MINUS_6_DBFS, tone_bin=tone, ota_gain=100.0), tone)
    assert poor < ideal - 10


def test_trim_direction_in_both_orders():
    tone = spectrum.coherent_bin(16384, 2.505e6)

    def sndr(error, code):
        bits = model.simulate(16384, MINUS_6_DBFS, tone_bin=tone, codes=(code, 16), cap_errors={"Cb1": error})
        return spectrum.sndr_db(bits, tone)
    assert sndr(0.03, 0) > sndr(0.03, 31) + 3
    assert sndr(-0.03, 31) > sndr(-0.03, 0) + 3


def test_kt_c_noise_in_the_model_agrees_with_the_noise_budget():
    points = 16384
    tone = spectrum.coherent_bin(points, 2.505e6)
    noise_powers = []
    for seed in range(8):
        bits = model.simulate(points, MINUS_6_DBFS, tone_bin=tone, noise_corner="tt", seed=seed, phase=0.4 * seed)
        noise_powers.append(spectrum.inband_noise(bits, tone))
    quiet = spectrum.inband_noise(model.simulate(points, MINUS_6_DBFS, tone_bin=tone), tone)
    low, high = spectrum.band_bins(points)
    kept = (high - low + 1 - 2 * spectrum.MAIN_LOBE_BINS - 1) / (high - low + 1)
    predicted = noise.noise_budget("tt")["total_v2"] / plan.FULL_SCALE ** 2 * kept
    measured = np.mean(noise_powers) - quiet
    print(f"\nkT/C in band: model {measured:.3g}, budget {predicted:.3g} (full-scale units)")
    assert abs(10 * np.log10(measured / predicted)) < 1.5


def test_clip_holds_every_state():
    _, states = model.simulate(4096, -1.0, tone_bin=1025, return_states=True, clip=0.5)
    assert np.max(np.abs(states)) <= 0.5


def test_seed_repeats_the_noise():
    first = model.simulate(2048, MINUS_6_DBFS, tone_bin=513, noise_corner="tt", seed=3)
    again = model.simulate(2048, MINUS_6_DBFS, tone_bin=513, noise_corner="tt", seed=3)
    other = model.simulate(2048, MINUS_6_DBFS, tone_bin=513, noise_corner="tt", seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_65536_cycles_take_a_few_seconds():
    started = time.perf_counter()
    bits = model.simulate(65536, MINUS_6_DBFS)
    elapsed = time.perf_counter() - started
    print(f"\n65,536 cycles in {elapsed:.2f} s")
    assert set(np.unique(bits)) == {-1.0, 1.0}
    assert elapsed < 5


# bad inputs

def test_amplitude_limit_both_sides():
    model.simulate(64, 0.0, tone_bin=17)
    with pytest.raises(ModelError, match="above full scale"):
        model.simulate(64, 1e-6, tone_bin=17)


@pytest.mark.parametrize("amplitude", [float("nan"), float("inf"), "-6", None])
def test_garbled_amplitude_fails(amplitude):
    with pytest.raises(ModelError):
        model.simulate(64, amplitude, tone_bin=17)


@pytest.mark.parametrize("codes", [(32, 16), (16, -1), (16.5, 16), (16,)])
def test_trim_code_outside_range_fails(codes):
    with pytest.raises(DesignError):
        model.simulate(64, MINUS_6_DBFS, tone_bin=17, codes=codes)


def test_trim_codes_at_the_ends_pass():
    model.simulate(64, MINUS_6_DBFS, tone_bin=17, codes=(0, 31))


@pytest.mark.parametrize("errors", [{"Ca1": -1.0}, {"Cfb2": -2.0}, {"Cwrong": 0.01}])
def test_capacitor_that_is_not_positive_or_unknown_fails(errors):
    with pytest.raises(DesignError):
        model.simulate(64, MINUS_6_DBFS, tone_bin=17, cap_errors=errors)


@pytest.mark.parametrize("arguments, message", [
    ({"tone_bin": 17, "frequency_hz": 2.5e6}, "not both"),
    ({"tone_bin": 32}, "outside"),
    ({"tone_bin": 0}, "outside"),
    ({"frequency_hz": 6e6}, "outside"),
    ({"tone_bin": 17, "clip": 0.0}, "clip"),
    ({"tone_bin": 17, "ota_gain": 0.5}, "gain"),
])
def test_bad_tone_clip_or_gain_fails(arguments, message):
    with pytest.raises(ValueError, match=message):
        model.simulate(64, MINUS_6_DBFS, **arguments)


@pytest.mark.parametrize("cycles", [0, -5, 2.5, True])
def test_bad_cycle_count_fails(cycles):
    with pytest.raises(ModelError, match="cycles"):
        model.simulate(cycles, MINUS_6_DBFS, frequency_hz=2.5e6)
