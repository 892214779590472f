"""Spur measurement on a sampled phase record"""

import math

import numpy as np
from scipy.signal import windows

from model.loop import ModelError

# a flat-top window keeps the level of a tone between bins within 0.01 dB, and its main lobe is 5 bins wide
LOBE_BINS = 6


def tones(phase_rad, f_sample):
    """Frequencies (Hz) and single-sideband levels (dBc) of every bin of a phase record in radians."""
    try:
        phase = np.asarray(phase_rad, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("phase record is not numeric") from None
    if phase.ndim != 1 or phase.size < 8 * LOBE_BINS:
        raise ModelError(f"phase record needs {8 * LOBE_BINS} or more samples")
    if not np.all(np.isfinite(phase)):
        raise ModelError("phase record holds a missing or infinite value")
    if not (math.isfinite(f_sample) and f_sample > 0):
        raise ModelError("sample rate must be positive")

    # remove the mean and weight
    window = windows.flattop(phase.size, sym=False)
    spectrum = np.fft.rfft((phase - phase.mean()) * window)
    amplitude = 2 * np.abs(spectrum) / window.sum()

    # a phase tone of peak A gives two sidebands at A/2 each
    level = 20 * np.log10(np.maximum(amplitude / 2, 1e-30))
    return np.fft.rfftfreq(phase.size, 1 / f_sample), level


def worst_spur(phase_rad, f_sample, lowest=0.0):
    """Largest tone above the window's DC lobe and above lowest (Hz): (level dBc, frequency Hz)."""
    freq, level = tones(phase_rad, f_sample)
    keep = (np.arange(freq.size) >= LOBE_BINS) & (freq >= lowest)
    if not np.any(keep):
        raise ModelError("no bin lies above the DC lobe")
    k = np.nonzero(keep)[0][np.argmax(level[keep])]
    return float(level[k]), float(freq[k])


def time_to_phase(time_s, f_out):
    """Output time deviation to output phase in radians."""
    return 2 * math.pi * f_out * np.asarray(time_s, dtype=float)
