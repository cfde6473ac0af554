import numpy as np
import pytest
from pydsm.delsig import evalTF, rmsGain, simulateDSM, synthesizeNTF
from scipy import signal

from kohma import loop, model, spectrum

FS = 10e6
POINTS = 16384
MINUS_6_DBFS = 10 ** (-6 / 20)


def pydsm_ntf():
    # opt=0 puts every zero at f0. synthesizeNTF then picks poles for
    # H_inf = 1.5, but our loop keeps all four at the origin (H_inf = 4),
    # so only its zeros are taken.
    zeros, _, _ = synthesizeNTF(order=4, osr=100, opt=0, H_inf=1.5, f0=0.25)
    return np.asarray(zeros), np.zeros(4), 1.0


def stf_delay():
    numerator, denominator = loop.stf()
    nonzero = np.flatnonzero(numerator)
    pure = nonzero.size == 1 and abs(numerator[nonzero[0]] - 1) < 1e-9 and list(denominator) == [1]
    assert pure, f"STF {numerator} / {denominator} is not a pure delay"
    return int(nonzero[0])


def drive(phase, delay=0):
    n = np.arange(POINTS) - delay
    tone_bin = spectrum.coherent_bin(POINTS, 2.5049e6, FS)
    u = MINUS_6_DBFS * np.cos(2 * np.pi * tone_bin * n / POINTS + phase)
    u[n < 0] = 0.0
    return u


def test_ntf_against_pydsm():
    reference = pydsm_ntf()
    assert np.allclose(np.sort_complex(reference[0]), [-1j, -1j, 1j, 1j], atol=1e-9)

    # 200 points leave out the notch itself, where both are -inf dB
    frequencies = np.linspace(2.475e6, 2.525e6, 200)
    numerator, denominator = loop.ntf()
    _, realised = signal.freqz(numerator, denominator, worN=frequencies, fs=FS)
    expected = evalTF(reference, np.exp(2j * np.pi * frequencies / FS))
    difference = 20 * np.log10(np.abs(realised) / np.abs(expected))
    assert np.max(np.abs(difference)) < 0.5

    # in-band rms gain: 16 d^4 averaged over |d| < pi / 200 gives 4 (pi/200)^2 / sqrt(5)
    hand = 20 * np.log10(4 * (np.pi / 200) ** 2 / np.sqrt(5))
    assert abs(hand + 67.10) < 0.01
    for transfer in ((numerator, denominator), reference):
        assert abs(20 * np.log10(rmsGain(transfer, 0.2475, 0.2525, 1000)) - hand) < 0.5


# With numpy 2.4.6 and pydsm 0.15.2 the two part at 6 of the first 20 clocks of each
# record and agree from there on; the last CI's packages agreed on every clock.
@pytest.mark.xfail(strict=False, reason="start-up decisions differ with numpy 2.4.6 (tests/misses.md)")
def test_model_matches_pydsm_bit_for_bit():
    # pydsm takes the STF as 1 and the model's is a pure delay, so a drive
    # delayed by that much must give exactly the model's bitstream
    zeros, poles = loop.ntf_zeros_poles()
    delay = stf_delay()
    tone_bin = spectrum.coherent_bin(POINTS, 2.5049e6, FS)
    for seed, phase in enumerate((0.4, 1.9)):
        bits = model.simulate(POINTS, -6.0, tone_bin=tone_bin, phase=phase, codes=None, seed=seed)
        reference = simulateDSM(drive(phase, delay), (zeros, poles, 1.0))[0]
        assert np.array_equal(bits, reference)


def test_sqnr_against_pydsm():
    # Undelayed drive, so the two bitstreams are separate runs. One record
    # spreads by about 1.1 dB, so 64 phases bring the gap's spread near 0.19 dB.
    zeros, poles = loop.ntf_zeros_poles()
    tone_bin = spectrum.coherent_bin(POINTS, 2.5049e6, FS)
    phases = np.pi * (np.arange(64) + 0.5) / 64
    model_figures, pydsm_figures = [], []
    for seed, phase in enumerate(phases):
        bits = model.simulate(POINTS, -6.0, tone_bin=tone_bin, phase=phase, codes=None, seed=seed)
        reference = simulateDSM(drive(phase), (zeros, poles, 1.0))[0]
        model_figures.append(spectrum.sndr_db(bits, tone_bin))
        pydsm_figures.append(spectrum.sndr_db(reference, tone_bin))

    model_mean, pydsm_mean = np.mean(model_figures), np.mean(pydsm_figures)
    assert 75 < pydsm_mean < 85
    assert abs(model_mean - pydsm_mean) < 0.5
