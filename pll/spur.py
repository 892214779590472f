"""Reference spur from control ripple"""

import math

import numpy as np

POINTS_PER_PERIOD = 256


class SpurError(ValueError):
    pass


def ripple_amplitudes(time, wave, f_ref, start, harmonics=3):
    """Peak amplitude (V) of a periodic ripple at f_ref and its first harmonics.

    The wave is taken over the whole reference periods that follow start, resampled onto a grid
    that holds an integer number of points a period, so every harmonic falls on its own bin.
    A linear drift is removed and a Hann window keeps the rest of it out of the harmonic bins.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 4:
        raise SpurError("need one time point for each sample, and at least four")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SpurError("the ripple holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time must rise from sample to sample")
    if not f_ref > 0 or harmonics < 1:
        raise SpurError("need a positive reference frequency and at least one harmonic")

    # take whole reference periods only
    period = 1 / f_ref
    periods = math.floor((time[-1] - start) / period + 1e-9)
    if start < time[0] or periods < 4:
        raise SpurError(f"need at least four whole reference periods after {start * 1e9:.2f} ns")
    if harmonics >= POINTS_PER_PERIOD // 2:
        raise SpurError("too many harmonics for the resampling grid")
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (period / POINTS_PER_PERIOD)
    samples = np.interp(grid, time, wave)

    # remove drift, window and transform
    samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)
    window = np.hanning(count + 1)[:count]
    spectrum = np.fft.rfft(samples * window)
    gain = window.sum() / 2
    return [float(abs(spectrum[h * periods]) / gain) for h in range(1, harmonics + 1)]


def spur_dbc(kvco, amplitude, offset):
    """Sideband of a sinusoidal control ripple: 20 log10(Kvco A / (2 f_m)), Kvco in Hz/V."""
    if not kvco > 0 or not offset > 0:
        raise SpurError("need a positive oscillator gain and offset frequency")
    if not amplitude >= 0:
        raise SpurError("need a ripple amplitude of zero or more")
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(kvco * amplitude / (2 * offset))


def worst_spur_dbc(kvco, amplitudes, f_ref):
    """Largest sideband over the harmonics, each at its own offset; amplitudes[0] is at f_ref."""
    if not amplitudes:
        raise SpurError("no ripple amplitudes")
    levels = [spur_dbc(kvco, a, (h + 1) * f_ref) for h, a in enumerate(amplitudes)]
    worst = max(range(len(levels)), key=lambda h: levels[h])
    return levels[worst], worst + 1
