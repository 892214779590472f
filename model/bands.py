"""Band search and lock points"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import interpolate, optimize

from model.loop import ModelError


def bracket_levels(vdd):
    """The two held vctrl levels at which band search counts each band."""
    return vdd / 3, 2 * vdd / 3


@dataclass(frozen=True)
class Curve:
    """One band's measured tuning curve, frequency (Hz) against vctrl (V)."""

    band: int
    vctrl: tuple
    freq: tuple

    def __post_init__(self):
        try:
            vctrl = np.asarray(self.vctrl, dtype=float)
            freq = np.asarray(self.freq, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"band {self.band}: tuning curve is not numeric") from None
        if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 2:
            raise ModelError(f"band {self.band}: need matching vctrl and frequency lists, two or more points")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))) or np.any(freq <= 0):
            raise ModelError(f"band {self.band}: tuning curve holds a missing or non-positive value")
        order = np.argsort(vctrl)
        vctrl, freq = vctrl[order], freq[order]
        if np.any(np.diff(vctrl) <= 0):
            raise ModelError(f"band {self.band}: a vctrl level is repeated")
        if np.any(np.diff(freq) <= 0):
            raise ModelError(f"band {self.band}: frequency does not rise with vctrl")
        object.__setattr__(self, "vctrl", tuple(vctrl))
        object.__setattr__(self, "freq", tuple(freq))

    def frequency(self, vctrl):
        return float(interpolate.PchipInterpolator(self.vctrl, self.freq)(vctrl))

    def gain(self, vctrl):
        """Local slope in Hz/V, from a monotone cubic through the measured points."""
        return float(interpolate.PchipInterpolator(self.vctrl, self.freq).derivative()(vctrl))

    def control_for(self, target):
        """The vctrl that gives the target, or None when the band can't reach it."""
        if not self.freq[0] <= target <= self.freq[-1]:
            return None
        curve = interpolate.PchipInterpolator(self.vctrl, self.freq)
        return float(optimize.brentq(lambda v: float(curve(v)) - target, self.vctrl[0], self.vctrl[-1], xtol=1e-7))


def search(brackets, target):
    """The band that band search keeps for a target frequency, or None.

    brackets maps band to its frequencies at the two held levels (low, high). A band whose two counts
    bracket the target is kept, and of several the one whose bracket centre lies nearest the target.
    """
    if not brackets:
        raise ModelError("no band measured")
    kept = []
    for band, pair in brackets.items():
        low, high = (float(x) for x in pair)
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
            raise ModelError(f"band {band}: bracket ({low}, {high}) is not a rising pair of frequencies")
        if low <= target <= high:
            kept.append((abs(target - (low + high) / 2), band))
    if not kept:
        return None
    return min(kept)[1]


@dataclass(frozen=True)
class LockPoint:
    target: float
    band: int
    vctrl: float
    kvco: float
    drift: float = 0.0


def lock_points(curves, brackets, targets, drift):
    """Lock points for each target, and those that a ring drift after lock reaches.

    drift is a fraction taken both ways, or a list of the fractional shifts the ring makes. Returns
    the points and the targets that no band brackets or whose drifted lock leaves the curve.
    """
    shifts = (-drift, drift) if np.isscalar(drift) else tuple(float(shift) for shift in drift)
    points, misses = [], []
    for target in targets:
        band = search(brackets, target)
        if band is None or band not in curves:
            misses.append((target, "no band brackets the target" if band is None else f"band {band} has no curve"))
            continue
        curve = curves[band]
        vctrl = curve.control_for(target)
        if vctrl is None:
            misses.append((target, f"band {band} does not reach the target inside its curve"))
            continue
        points.append(LockPoint(target, band, vctrl, curve.gain(vctrl)))

        # the ring drifts by a fraction after lock and the loop moves vctrl to hold the target
        for shift in shifts:
            moved = curve.control_for(target / (1 + shift))
            if moved is None:
                misses.append((target, f"a {shift * 100:+.1f} % drift takes band {band} out of its curve"))
            else:
                points.append(LockPoint(target, band, moved, curve.gain(moved), shift))
    return points, misses


def targets(low=0.8e9, high=1.2e9, count=9, fine=()):
    """Evenly spaced targets plus any extra ones, in Hz, sorted and without repeats."""
    found = set(np.round(np.linspace(low, high, count), 3)) | set(np.round(np.asarray(fine, dtype=float), 3))
    return sorted(float(f) for f in found)
