"""Integrated jitter by source"""

import math

import numpy as np

from model.loop import ModelError

BAND = (10e3, 50e6)


def _spectrum(freq, psd, name):
    try:
        freq = np.asarray(freq, dtype=float)
        psd = np.asarray(psd, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: spectrum is not numeric") from None
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise ModelError(f"{name}: need matching frequency and density lists, two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise ModelError(f"{name}: spectrum holds a missing or infinite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ModelError(f"{name}: frequencies must be positive and rise strictly")
    if np.any(psd < 0):
        raise ModelError(f"{name}: a density is negative")
    return freq, psd


def integrate(freq, psd, low=BAND[0], high=BAND[1], name="spectrum"):
    """Integral of a one-sided density over [low, high], taking each segment as a power law."""
    freq, psd = _spectrum(freq, psd, name)
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or high <= low:
        raise ModelError(f"{name}: covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")

    # cut the grid at the band edges
    inside = (freq > low) & (freq < high)
    edges = np.concatenate([[low], freq[inside], [high]])
    values = np.exp(np.interp(np.log(edges), np.log(freq), np.log(np.maximum(psd, 1e-300))))

    # integrate each segment exactly for S = S1 (f / f1)^a
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if s1 <= 1e-299 or s2 <= 1e-299:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms(freq, psd, low=BAND[0], high=BAND[1], name="spectrum"):
    """Rms of a one-sided density over the band."""
    return math.sqrt(integrate(freq, psd, low, high, name))


def phase_to_time(l_dbc_hz, f_out):
    """Time-deviation density (s^2/Hz, one-sided) from single-sideband phase noise L(f)."""
    return 2 * 10 ** (np.asarray(l_dbc_hz, dtype=float) / 10) / (2 * math.pi * f_out) ** 2


def time_to_phase(time_psd, f_out):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided time-deviation density."""
    return 10 * np.log10(np.maximum(np.asarray(time_psd) * (2 * math.pi * f_out) ** 2 / 2, 1e-300))


def extend(offsets, l_dbc_hz, low, high):
    """L(f) carried past its measured offsets along its end slopes, for the integration band."""
    offsets, level = _spectrum(offsets, 10 ** (np.asarray(l_dbc_hz, dtype=float) / 10), "ring phase noise")
    level = 10 * np.log10(level)
    if offsets.size < 3:
        raise ModelError("ring phase noise needs three or more offsets")
    decades = np.log10(offsets)
    if low < offsets[0]:
        slope = (level[1] - level[0]) / (decades[1] - decades[0])
        decades = np.concatenate([[math.log10(low)], decades])
        level = np.concatenate([[level[0] + slope * (math.log10(low) - math.log10(offsets[0]))], level])
    if high > offsets[-1]:
        slope = (level[-1] - level[-2]) / (decades[-1] - decades[-2])
        level = np.concatenate([level, [level[-1] + slope * (math.log10(high) - decades[-1])]])
        decades = np.concatenate([decades, [math.log10(high)]])
    return 10 ** decades, level


def white_time(sigma, f_ref):
    """One-sided density of a white edge jitter of rms sigma, sampled once a reference period."""
    return sigma ** 2 / (f_ref / 2)


def sampled(freq, density, f_ref, grid):
    """A continuous one-sided density as seen once a reference period, folded onto grid below f_ref / 2.

    Every alias k f_ref -+ f that the measured band holds is added, so a white part keeps its variance.
    """
    freq, density = _spectrum(freq, density, "sampled density")
    grid = np.asarray(grid, dtype=float)
    if grid[-1] > f_ref / 2 * (1 + 1e-9):
        raise ModelError(f"sampled density: grid reaches {grid[-1]:.3g} Hz, past f_ref / 2")
    if grid[0] < freq[0] * (1 - 1e-9):
        raise ModelError(f"sampled density covers {freq[0]:.3g} Hz up, not {grid[0]:.3g} Hz")
    log_freq, log_density = np.log(freq), np.log(np.maximum(density, 1e-300))

    def at(points):
        inside = (points >= freq[0]) & (points <= freq[-1])
        values = np.zeros(points.size)
        values[inside] = np.exp(np.interp(np.log(points[inside]), log_freq, log_density))
        return values

    total = at(grid)
    for k in range(1, int(freq[-1] // f_ref) + 2):
        total += at(k * f_ref - grid) + at(k * f_ref + grid)
    return total


def code_weight(ramp, lsb, top_code, at_code=64):
    """Mean square of the ramp over codes 0 to top_code, against the ramp at the measured code.

    The slow bias noise moves the whole ramp by the same fraction, so the delay error grows with the
    ramp, and the codes in use are spread evenly by the accumulator's residue.
    """
    if not (ramp > 0 and lsb > 0 and top_code >= 0):
        raise ModelError(f"DTC ramp {ramp}, LSB {lsb} or top code {top_code} out of range")
    codes = np.arange(0, int(top_code) + 1)
    ramps = ramp + (codes - at_code) * lsb
    if np.any(ramps <= 0):
        raise ModelError(f"DTC ramp {ramp:.3g} s at code {at_code} leaves code 0 with no ramp")
    return float(np.mean(ramps ** 2) / ramp ** 2)


def rounding_density(lsb, f, f_ref):
    """DTC rounding with first-order error feedback: (LSB^2/12) |1 - z^-1|^2 spread over half f_ref."""
    return white_time(lsb / math.sqrt(12), f_ref) * (2 * np.sin(math.pi * np.asarray(f) / f_ref)) ** 2


def sources(loop, f, ring_l_dbc_hz, pump_a2_hz, pump_duty, filter_v2_hz, dtc_s2_hz, lsb, lms_time_psd):
    """Output time-deviation density of each source on the grid f (Hz), in s^2/Hz.

    dtc_s2_hz is the DTC's delay density on f as the PFD samples it, once a reference period.
    """
    h = np.abs(loop.closed_loop(f)) ** 2
    return {
        "ring": phase_to_time(ring_l_dbc_hz, loop.f_out) * np.abs(loop.error_response(f)) ** 2,
        "pump": pump_duty * np.asarray(pump_a2_hz) * np.abs(loop.from_pump_current(f)) ** 2,
        "filter": np.asarray(filter_v2_hz) * np.abs(loop.from_vctrl(f)) ** 2,
        "dtc_noise": np.asarray(dtc_s2_hz) * h,
        "dtc_rounding": rounding_density(lsb, f, loop.f_ref) * h,
        "lms": np.asarray(lms_time_psd) * h,
    }


def budget(f, densities, low=BAND[0], high=BAND[1]):
    """Rms jitter of each source and of their sum, in s."""
    shares = {name: rms(f, psd, low, high, name) for name, psd in densities.items()}
    shares["total"] = math.sqrt(sum(v ** 2 for v in shares.values()))
    return shares


def on_grid(freq, values, grid, log_values=True):
    """A measured density carried onto the model grid, in log-log; the grid must lie inside."""
    if log_values:
        freq, values = _spectrum(freq, values, "density")
    else:
        freq, shifted = _spectrum(freq, np.asarray(values, dtype=float) - np.min(values), "level")
        values = shifted + np.min(values)
    if grid[0] < freq[0] * (1 - 1e-9) or grid[-1] > freq[-1] * (1 + 1e-9):
        raise ModelError(f"density covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    if not log_values:
        return np.interp(np.log(grid), np.log(freq), values)
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(values, 1e-300))))
