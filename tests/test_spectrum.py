from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, signal

from kohma import model, spectrum
from kohma.spectrum import SpectrumError

CASES = Path(__file__).parent / "cases"
FS = 10e6
MINUS_6_DBFS = 10 ** (-6 / 20)


def tone(points, tone_bin, amplitude, phase=0.0, length=None):
    n = np.arange(points if length is None else length)
    return amplitude * np.cos(2 * np.pi * tone_bin * n / points + phase)


def ideal_loop(drive):
    """1-bit loop with NTF (1 + z^-2)^2 and unit STF, in error-feedback form."""
    bits = []
    e1 = e2 = e3 = e4 = 0.0
    for u in drive.tolist():
        w = u + 2 * e2 + e4
        v = 1.0 if w >= 0 else -1.0
        bits.append(v)
        e4, e3, e2, e1 = e3, e2, e1, v - w
    return np.array(bits)


# second method: band-pass FIR and a three-parameter sine fit

def kaiser_lowpass(cutoff_hz, taps):
    n = np.arange(taps) - (taps - 1) / 2
    window = np.kaiser(taps, signal.kaiser_beta(120))
    return 2 * cutoff_hz / FS * np.sinc(2 * cutoff_hz / FS * n) * window, n


def band_fir(low_hz, high_hz, taps):
    half = (high_hz - low_hz) / 2

    # Move the cutoff so that |H|^2 is 1/2 at the band edge. A windowed sinc
    # is at amplitude 1/2 there, which drops about 0.3 dB of the edge noise.
    def edge_error(cutoff):
        h, n = kaiser_lowpass(cutoff, taps)
        return np.sum(h * np.cos(2 * np.pi * half / FS * n)) ** 2 - 0.5

    cutoff = optimize.brentq(edge_error, half - 5e3, half + 5e3)
    h, n = kaiser_lowpass(cutoff, taps)
    return 2 * h * np.cos(np.pi * (low_hz + high_hz) / FS * n)


def sine_fit_sndr(record, points, tone_bin, taps):
    """SNDR of the middle `points` samples of a record that is taps - 1 longer."""
    low, high = spectrum.band_bins(points)
    resolution = FS / points

    # The filter passes what the band bins span, half a bin beyond the first and
    # last. The nominal 2.475 to 2.525 MHz would read about 0.2 dB more noise.
    fir = band_fir((low - 0.5) * resolution, (high + 0.5) * resolution, taps)
    filtered = signal.oaconvolve(record, fir, mode="valid")
    assert filtered.size == points

    t = np.arange(points)
    omega = 2 * np.pi * tone_bin / points
    basis = np.column_stack([np.cos(omega * t), -np.sin(omega * t), np.ones(points)])
    theta, *_ = np.linalg.lstsq(basis, filtered, rcond=None)
    residual = filtered - basis @ theta

    # Weight the residual with the same Hann window the FFT sees. Most of the
    # in-band noise sits in a few edge bins, so uniform weighting differs from
    # the windowed FFT by about 0.7 dB rms per 16,384-point record.
    weight = signal.windows.hann(points, sym=False) ** 2
    noise = np.sum(weight * residual ** 2) / np.sum(weight)
    return 10 * np.log10((theta[0] ** 2 + theta[1] ** 2) / 2 / noise)


# bin choice

def test_short_form_bin():
    assert spectrum.coherent_bin(2048, 2.5049e6, FS) == 513
    assert spectrum.band_bins(2048) == (507, 517)


def test_short_form_bins():
    signal_bins, noise_bins = spectrum.split_bins(2048, 513, FS, 2.5e6, 50e3)
    assert signal_bins.tolist() == [511, 512, 513, 514, 515]
    assert noise_bins.tolist() == [507, 508, 509, 510, 516, 517]


def test_nearest_odd_bin():
    # 2.5049 MHz is bin 4104.03 of 16,384, 2.4990 and 2.5010 MHz are bins 511.8
    # and 512.2 of 2,048, and 2.5 MHz is bin 512 exactly
    assert spectrum.coherent_bin(16384, 2.5049e6, FS) == 4105
    assert spectrum.coherent_bin(2048, 2.5e6, FS) == 513
    assert spectrum.coherent_bin(2048, 2.4990e6, FS) == 511
    assert spectrum.coherent_bin(2048, 2.5010e6, FS) == 513
    assert spectrum.coherent_bin(2048, 2.476e6, FS) == 507


def test_coherent_bin_rejects():
    with pytest.raises(SpectrumError, match="power of two"):
        spectrum.coherent_bin(2000, 2.5049e6, FS)
    with pytest.raises(SpectrumError, match="outside the band"):
        spectrum.coherent_bin(2048, 2.5251e6, FS)
    with pytest.raises(SpectrumError, match="no odd bin"):
        spectrum.coherent_bin(64, 2.5e6, FS)
    assert spectrum.coherent_bin(2048, 2.5249e6, FS) == 517


# scale against hand calculations

def test_tone_power_and_lobe():
    power = spectrum.spectrum(tone(2048, 513, 0.5, phase=0.7))
    assert np.sum(power[512:515]) == pytest.approx(0.125, rel=1e-12)
    assert power[512] / power[513] == pytest.approx(0.25, rel=1e-9)
    assert np.sum(power) - np.sum(power[512:515]) < 1e-20


def test_snr_hand_calculation():
    # With coherent-gain scaling a tone reads A^2/2 in its bin and 1.5 times
    # that over the lobe. White noise reads 2 sigma^2 / N per bin times the
    # noise bandwidth of 1.5 bins, so the 1.5 cancels and
    # SNR = (A^2 / 2) / (M * 2 sigma^2 / N).
    # 262,144 points with a 1 MHz band give M = 26,215 - 5 noise bins, which keeps
    # the estimate's spread near 0.03 dB.
    points, amplitude, sigma = 2 ** 18, 0.5, 0.01
    band = 1e6
    tone_bin = spectrum.coherent_bin(points, 2.5049e6, FS, band_hz=band)
    low, high = spectrum.band_bins(points, FS, band_hz=band)
    noise_bins = high - low + 1 - 5
    assert noise_bins == 26210

    expected_noise = noise_bins * 2 * sigma ** 2 / points
    expected_snr = 10 * np.log10(amplitude ** 2 / 2 / expected_noise)
    assert expected_snr == pytest.approx(37.96, abs=0.01)

    rng = np.random.default_rng(11)
    record = tone(points, tone_bin, amplitude, phase=1.3) + rng.normal(0, sigma, points)
    noise = spectrum.inband_noise(record, tone_bin, band_hz=band)
    snr = spectrum.sndr_db(record, tone_bin, band_hz=band)
    assert 10 * np.log10(noise / expected_noise) == pytest.approx(0, abs=0.2)
    assert snr == pytest.approx(expected_snr, abs=0.2)


def test_noise_bins_at_band_edge():
    # A coherent spur puts 1/1.5 of its power in its own bin and 1/6 in each
    # neighbour. On the last band bin, 5/6 of it is in band, one bin further 1/6.
    points, tone_bin, amplitude = 2048, 513, 1e-3
    power = amplitude ** 2 / 2
    inside = tone(points, 517, amplitude)
    outside = tone(points, 518, amplitude)
    assert spectrum.inband_noise(inside + tone(points, tone_bin, 0.5), tone_bin) == \
        pytest.approx(power * 5 / 6, rel=1e-9)
    assert spectrum.inband_noise(outside + tone(points, tone_bin, 0.5), tone_bin) == \
        pytest.approx(power / 6, rel=1e-9)


# second method

def check_against_sine_fit(record, points, tone_bin, taps):
    middle = record[(taps - 1) // 2:][:points]
    fft_figure = spectrum.sndr_db(middle, tone_bin)
    fit_figure = sine_fit_sndr(record, points, tone_bin, taps)
    assert 70 < fft_figure < 90
    assert fft_figure == pytest.approx(fit_figure, abs=0.5)


def test_sndr_against_sine_fit_ideal_loop():
    points, taps = 16384, 16385
    tone_bin = spectrum.coherent_bin(points, 2.5049e6, FS)
    record = ideal_loop(tone(points, tone_bin, MINUS_6_DBFS, phase=0.4, length=points + taps - 1))
    check_against_sine_fit(record, points, tone_bin, taps)


def test_sndr_against_sine_fit_model():
    points, taps = 16384, 16385
    tone_bin = spectrum.coherent_bin(points, 2.5049e6, FS)
    record = model.simulate(points + taps - 1, -6.0, frequency_hz=tone_bin * FS / points,
                            phase=0.4, seed=3)
    check_against_sine_fit(record, points, tone_bin, taps)


def test_short_form_against_long_form():
    # The short form has 6 noise bins, so it reads low and spreads more. The
    # gated figure keeps 5 dB of margin, which must cover the mean offset.
    phases = 2 * np.pi * np.arange(20) / 20 + 0.05
    means = {}
    for points in (2048, 16384):
        tone_bin = spectrum.coherent_bin(points, 2.5049e6, FS)
        figures = []
        for seed, phase in enumerate(phases):
            bits = model.simulate(points + 128, -6.0, frequency_hz=tone_bin * FS / points,
                                  phase=phase, seed=seed)
            figures.append(spectrum.sndr_db(bits[128:], tone_bin))
        means[points] = np.mean(figures)
    assert 75 < means[16384] < 85
    assert abs(means[16384] - means[2048]) < 5


# SFDR

@pytest.mark.parametrize("below, above", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_sfdr_picks_larger_spur(below, above):
    points = 16384
    tone_bin = spectrum.coherent_bin(points, 2.5049e6, FS)
    rng = np.random.default_rng(5)
    record = (tone(points, tone_bin, 0.5, phase=0.2)
              + tone(points, tone_bin - 20, below, phase=1.1)
              + tone(points, tone_bin + 15, above, phase=2.3)
              + rng.normal(0, 1e-5, points))
    assert spectrum.sfdr_dbc(record, tone_bin) == pytest.approx(20 * np.log10(0.5 / 1e-3), abs=0.05)


def test_sfdr_spur_at_band_edge():
    # Past the band edge a spur still leaks half its amplitude into the last
    # band bin through its main lobe, and two bins out it leaks nothing.
    points, tone_bin = 2048, 513
    base = tone(points, tone_bin, 0.5) + tone(points, 508, 1e-4)
    expected = {517: 0.5 / 1e-3, 518: 0.5 / 5e-4, 519: 0.5 / 1e-4}
    for spur_bin, ratio in expected.items():
        record = base + tone(points, spur_bin, 1e-3)
        assert spectrum.sfdr_dbc(record, tone_bin) == pytest.approx(20 * np.log10(ratio), abs=1e-6)


# bad inputs

def test_tone_bin_at_band_edges():
    record = ideal_loop(tone(2048, 513, MINUS_6_DBFS))
    for inside in (507, 517):
        assert np.isfinite(spectrum.sndr_db(record, inside))
    for outside in (506, 518):
        with pytest.raises(SpectrumError, match="outside the band"):
            spectrum.sndr_db(record, outside)
        with pytest.raises(SpectrumError, match="outside the band"):
            spectrum.sfdr_dbc(record, outside)
    with pytest.raises(SpectrumError, match="integer"):
        spectrum.sndr_db(record, 513.0)


def test_bad_records():
    with pytest.raises(SpectrumError, match="not a power of two"):
        spectrum.sndr_db(np.ones(2047), 513)
    with pytest.raises(SpectrumError, match="not a power of two"):
        spectrum.spectrum(np.ones(3000))
    with pytest.raises(SpectrumError, match="empty"):
        spectrum.sndr_db(np.array([]), 513)
    with pytest.raises(SpectrumError, match="NaN"):
        spectrum.sndr_db(np.full(2048, np.nan), 513)
    with pytest.raises(SpectrumError, match="one-dimensional"):
        spectrum.spectrum(np.ones((2, 1024)))
    with pytest.raises(SpectrumError, match="no noise"):
        spectrum.sndr_db(np.zeros(2048), 513)


def test_load_bitstream():
    lines = spectrum.load_bitstream(CASES / "spectrum_plus_minus_lines.txt")
    assert lines.tolist() == [1, -1, -1, 1]
    assert spectrum.load_bitstream(CASES / "spectrum_one_zero_words.txt").tolist() == \
        [1, -1, -1, 1, 1, 1, -1, -1]


@pytest.mark.parametrize("name, message", [
    ("spectrum_missing.txt", "no such"),
    ("spectrum_empty.txt", "empty"),
    ("spectrum_garbled_token.txt", r":2: 'x1' is not a number"),
    ("spectrum_half_value.txt", r":3: value 0.5"),
    ("spectrum_mixed_low.txt", "mixes 0 and -1"),
])
def test_load_bitstream_rejects(name, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.load_bitstream(CASES / name)
