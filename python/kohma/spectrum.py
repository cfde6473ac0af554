"""Coherent Hann-windowed spectra of a bitstream: SNDR, SFDR and in-band noise."""

import math
from numbers import Integral
from pathlib import Path

import numpy as np
from scipy.signal import windows

FS_HZ = 10e6
CENTRE_HZ = 2.5e6
BAND_HZ = 50e3

# The first nulls of the Hann window are 2 bins either side of the tone. A
# coherent tone only fills tone-1..tone+1, but we take the whole main lobe
# as signal so that a tone a little off its bin keeps its power out of the
# noise. The short form (2,048 points, tone in 513) then has 6 noise bins.
MAIN_LOBE_BINS = 2


class SpectrumError(ValueError):
    pass


def is_power_of_two(value):
    return value > 0 and value & (value - 1) == 0


def check_record(bitstream):
    samples = np.asarray(bitstream)
    if samples.ndim != 1:
        raise SpectrumError(f"bitstream must be one-dimensional, got shape {samples.shape}")
    if samples.size == 0:
        raise SpectrumError("empty bitstream")
    if not np.issubdtype(samples.dtype, np.number) or np.iscomplexobj(samples):
        raise SpectrumError(f"bitstream must hold real numbers, got dtype {samples.dtype}")
    samples = samples.astype(float)
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("bitstream holds NaN or infinite values")
    if not is_power_of_two(samples.size):
        raise SpectrumError(f"record length {samples.size} is not a power of two")
    return samples


def band_bins(points, fs_hz=FS_HZ, centre_hz=CENTRE_HZ, band_hz=BAND_HZ):
    """First and last bin whose centre frequency lies inside the band, edges included."""
    if not is_power_of_two(points):
        raise SpectrumError(f"record length {points} is not a power of two")
    if not (fs_hz > 0 and band_hz > 0):
        raise SpectrumError(f"fs_hz and band_hz must be positive, got {fs_hz} and {band_hz}")
    resolution = fs_hz / points
    low = math.ceil((centre_hz - band_hz / 2) / resolution - 1e-9)
    high = math.floor((centre_hz + band_hz / 2) / resolution + 1e-9)
    if low > high:
        raise SpectrumError(
            f"no bin of a {points}-point record lies in {centre_hz:g} +/- {band_hz / 2:g} Hz")

    # DC leaks into bin 1 through the window, so the band keeps clear of both ends
    if low < 2 or high > points // 2 - 2:
        raise SpectrumError(
            f"band {centre_hz:g} +/- {band_hz / 2:g} Hz reaches DC or fs/2 at fs = {fs_hz:g} Hz")
    return low, high


def coherent_bin(points, target_hz, fs_hz=FS_HZ, centre_hz=CENTRE_HZ, band_hz=BAND_HZ):
    """Odd bin nearest target_hz inside the band. Ties go to the upper bin."""
    if not isinstance(points, Integral):
        raise SpectrumError(f"record length must be an integer, got {points!r}")
    low, high = band_bins(points, fs_hz, centre_hz, band_hz)
    if abs(target_hz - centre_hz) > band_hz / 2:
        raise SpectrumError(
            f"target {target_hz:g} Hz lies outside the band {centre_hz:g} +/- {band_hz / 2:g} Hz")

    # an odd bin is coprime with a power-of-two length
    candidates = [k for k in range(low, high + 1) if k % 2 == 1]
    if not candidates:
        raise SpectrumError(f"no odd bin of a {points}-point record lies inside the band")
    exact = target_hz * points / fs_hz
    return min(candidates, key=lambda k: (abs(k - exact), -k))


def spectrum(bitstream):
    """One-sided power per bin. A sine of amplitude A sums to A**2/2 over its main lobe."""
    samples = check_record(bitstream)
    points = samples.size

    # the periodic (DFT-even) Hann puts a coherent tone into exactly three bins
    window = windows.hann(points, sym=False)
    transform = np.fft.rfft(samples * window)
    power = np.abs(transform) ** 2 / (points * np.sum(window ** 2))
    power[1:-1] *= 2
    return power


def split_bins(points, tone_bin, fs_hz, centre_hz, band_hz):
    """Signal bins (the tone's main lobe) and noise bins (the rest of the band)."""
    low, high = band_bins(points, fs_hz, centre_hz, band_hz)
    if isinstance(tone_bin, bool) or not isinstance(tone_bin, Integral):
        raise SpectrumError(f"tone bin must be an integer, got {tone_bin!r}")
    if not low <= tone_bin <= high:
        raise SpectrumError(
            f"tone bin {tone_bin} lies outside the band, bins {low} to {high} of {points}")
    signal = np.arange(tone_bin - MAIN_LOBE_BINS, tone_bin + MAIN_LOBE_BINS + 1)
    band = np.arange(low, high + 1)
    noise = band[np.abs(band - tone_bin) > MAIN_LOBE_BINS]
    if noise.size == 0:
        raise SpectrumError(f"the tone's main lobe covers the whole band, bins {low} to {high}")
    return signal, noise


def measure(bitstream, tone_bin, fs_hz, centre_hz, band_hz):
    power = spectrum(bitstream)
    signal, noise = split_bins(power.size * 2 - 2, tone_bin, fs_hz, centre_hz, band_hz)
    return power, signal, noise


def inband_noise(bitstream, tone_bin, fs_hz=FS_HZ, centre_hz=CENTRE_HZ, band_hz=BAND_HZ):
    """Noise and distortion power in the band, in the units of spectrum()."""
    power, _, noise = measure(bitstream, tone_bin, fs_hz, centre_hz, band_hz)
    return float(np.sum(power[noise]))


def sndr_db(bitstream, tone_bin, fs_hz=FS_HZ, centre_hz=CENTRE_HZ, band_hz=BAND_HZ):
    power, signal, noise = measure(bitstream, tone_bin, fs_hz, centre_hz, band_hz)
    noise_power = np.sum(power[noise])
    if noise_power <= 0:
        raise SpectrumError("no noise in the band, SNDR is unbounded")
    return float(10 * np.log10(np.sum(power[signal]) / noise_power))


def sfdr_dbc(bitstream, tone_bin, fs_hz=FS_HZ, centre_hz=CENTRE_HZ, band_hz=BAND_HZ):
    """Tone bin against the largest in-band bin outside the tone's main lobe.

    Peak bins are compared rather than lobe sums, which gives the same ratio
    for a coherent spur and does not depend on where its lobe meets the tone's.
    """
    power, _, noise = measure(bitstream, tone_bin, fs_hz, centre_hz, band_hz)
    spur = np.max(power[noise])
    if spur <= 0:
        raise SpectrumError("no spur or noise in the band, SFDR is unbounded")
    return float(10 * np.log10(power[tone_bin] / spur))


def load_bitstream(path):
    """Read +1/-1 (or 1/0) values separated by any whitespace; 1/0 comes back as +1/-1."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpectrumError(f"{path}: no such bitstream file") from None
    except UnicodeDecodeError as error:
        raise SpectrumError(f"{path}: not a text file ({error})") from None

    values = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        for token in line.split():
            try:
                value = float(token)
            except ValueError:
                raise SpectrumError(
                    f"{path}:{line_number}: '{token}' is not a number") from None
            if value not in (1.0, -1.0, 0.0):
                raise SpectrumError(
                    f"{path}:{line_number}: value {token} is neither +/-1 nor 1/0")
            values.append(value)

    if not values:
        raise SpectrumError(f"{path}: empty bitstream")
    bits = np.array(values)
    if np.any(bits == 0.0) and np.any(bits == -1.0):
        raise SpectrumError(f"{path}: mixes 0 and -1, so the code for a low bit is ambiguous")
    bits[bits == 0.0] = -1.0
    return bits
