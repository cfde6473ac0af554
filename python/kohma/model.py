"""Behavioural model of the bandpass loop, one clock per step, states in volts."""

import math
from numbers import Integral, Real

import numpy as np

from kohma.loop import realised_loop
from kohma.noise import integrator_noise
from kohma.plan import FS_HZ, FULL_SCALE
from kohma.tuning import capacitors


class ModelError(ValueError):
    pass


def tone_frequency(cycles, tone_bin, frequency_hz):
    if tone_bin is not None and frequency_hz is not None:
        raise ModelError("give tone_bin or frequency_hz, not both")
    if tone_bin is None and frequency_hz is None:
        from kohma import spectrum
        tone_bin = spectrum.coherent_bin(cycles, 2.505e6)
    if tone_bin is not None:
        if isinstance(tone_bin, bool) or not isinstance(tone_bin, Integral):
            raise ModelError(f"tone_bin must be an integer, got {tone_bin!r}")
        if not 0 < tone_bin < cycles / 2:
            raise ModelError(f"tone_bin {tone_bin} lies outside 1..{cycles // 2 - 1}")
        return tone_bin * FS_HZ / cycles
    if not (isinstance(frequency_hz, Real) and 0 < frequency_hz < FS_HZ / 2):
        raise ModelError(f"frequency {frequency_hz!r} Hz lies outside 0..fs/2")
    return float(frequency_hz)


def simulate(cycles, amplitude_dbfs, tone_bin=None, frequency_hz=None, phase=0.0, codes=(16, 16),
             cap_errors=None, ota_gain=None, seed=0, return_states=False, clip=None,
             open_bits=((), ()), noise_corner=None):
    """Bitstream (+1/-1) of the loop driven by a sine, and the states A1, B1, A2, B2 when asked.

    ota_gain is the OTA's DC gain in V/V (None is ideal), codes=None the ideal
    resonators with a*b = 2 and no trim, clip the swing limit in volts applied
    to every state, and noise_corner adds the kT/C and OTA noise of that
    corner drawn with seed.
    """
    if isinstance(cycles, bool) or not isinstance(cycles, Integral) or cycles < 1:
        raise ModelError(f"cycles must be a positive integer, got {cycles!r}")
    if not (isinstance(amplitude_dbfs, Real) and math.isfinite(amplitude_dbfs)):
        raise ModelError(f"amplitude {amplitude_dbfs!r} dBFS is not a finite number")
    if amplitude_dbfs > 0:
        raise ModelError(f"amplitude {amplitude_dbfs} dBFS lies above full scale")
    if clip is not None and not (isinstance(clip, Real) and clip > 0):
        raise ModelError(f"clip must be a positive voltage, got {clip!r}")
    frequency = tone_frequency(cycles, tone_bin, frequency_hz)
    loop = realised_loop(codes, cap_errors, ota_gain, open_bits)

    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    drive = (amplitude * np.cos(2 * np.pi * frequency / FS_HZ * np.arange(cycles) + phase)).tolist()
    if noise_corner is None:
        noise = None
    else:
        caps = capacitors(noise_corner, cap_errors)
        sigmas = integrator_noise(caps, noise_corner, codes or (16, 16))
        noise = (np.random.default_rng(seed).standard_normal((cycles, 4)) * sigmas).tolist()

    a1c, b1c, inc, dac1 = loop.a1, loop.b1, loop.input1, loop.dac1
    cpl, a2c, b2c, dac2 = loop.coupling, loop.a2, loop.b2, loop.dac2
    la1, lb1, la2, lb2 = loop.leak
    ga1, gb1, ga2, gb2 = loop.gain
    full = loop.full_scale
    limit = math.inf if clip is None else float(clip)

    a1 = b1 = a2 = b2 = 0.0
    last = before_last = 0.0
    bits = [0.0] * cycles
    states = [None] * cycles if return_states else None
    for n in range(cycles):
        d = full * before_last
        n1 = n2 = n3 = n4 = 0.0
        if noise is not None:
            n1, n2, n3, n4 = noise[n]

        # B1 and A2 integrate in phase 1, A1 and B2 in phase 2, and A2 takes B1 and B2 from before the clock
        b1_new = lb1 * b1 + gb1 * b1c * a1 + n2
        a2_new = la2 * a2 + ga2 * (cpl * b1 - a2c * b2 + dac2 * d) + n3
        b1_new = min(max(b1_new, -limit), limit)
        a2_new = min(max(a2_new, -limit), limit)
        a1_new = la1 * a1 + ga1 * (inc * drive[n] - a1c * b1_new - dac1 * d) + n1
        b2_new = lb2 * b2 + gb2 * b2c * a2_new + n4
        a1 = min(max(a1_new, -limit), limit)
        b2 = min(max(b2_new, -limit), limit)
        b1, a2 = b1_new, a2_new

        v = 1.0 if b2 >= 0 else -1.0
        before_last, last = last, v
        bits[n] = v
        if states is not None:
            states[n] = (a1, b1, a2, b2)

    bits = np.array(bits)
    if return_states:
        return bits, np.array(states)
    return bits
