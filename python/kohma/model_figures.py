"""Figures from the behavioural model: state peaks and steps, SNDR and the stability ladder."""

import functools

import numpy as np

from kohma import model, spectrum
from kohma.scaling import OTA_SWING


MODEL_PHASES = (0.0, 1.1, 2.3, 3.7)


def model_runs(amplitude_dbfs=-6.0, points=16384, phases=MODEL_PHASES, **options):
    tone = spectrum.coherent_bin(points, 2.505e6)
    runs = []
    for index, phase in enumerate(phases):
        bits, states = model.simulate(points, amplitude_dbfs, tone_bin=tone, phase=phase, seed=index,
                                      return_states=True, **options)
        runs.append((bits, states, tone))
    return runs


@functools.lru_cache(maxsize=None)
def state_figures(amplitude_dbfs=-6.0):
    runs = model_runs(amplitude_dbfs)
    states = np.concatenate([s for _, s, _ in runs])
    steps = np.concatenate([np.abs(np.diff(s, axis=0)) for _, s, _ in runs])
    return np.max(np.abs(states), axis=0), np.max(steps, axis=0)


def sndr_runs(points, phases, amplitude_dbfs=-6.0, **options):
    values = [spectrum.sndr_db(bits, tone) for bits, _, tone in
              model_runs(amplitude_dbfs, points, phases, **options)]
    return float(np.mean(values)), float(np.std(values))


def clipped_fraction(states, limit=OTA_SWING):
    """Fraction of cycles in which either resonator output (B1 or B2) lies beyond the swing."""
    outputs = states[:, [1, 3]]
    return float(np.mean(np.any(np.abs(outputs) > limit, axis=1)))


def max_stable_dbfs(points=512, tone_bin=129, ladder=range(-7, 2), limit_fraction=0.05):
    """The stability ladder on the model: highest rung below the first that clips in over 5 % of cycles."""
    passed = None
    for dbfs in ladder:
        _, states = model.simulate(points, float(dbfs), tone_bin=tone_bin, return_states=True,
                                   clip=1.5 * OTA_SWING)
        if clipped_fraction(states) > limit_fraction:
            break
        passed = dbfs
    return passed
