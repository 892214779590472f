"""Phase-step response and its comparison with the transistor loop"""

import math

import numpy as np
from scipy import interpolate

from model.loop import Loop, ModelError, Stepper

SETTLE_BAND = 50e-12
PERIOD_EDGES = 5
STEP_FEATURES = ("zero_crossing_s", "undershoot_s", "undershoot_time_s")


def loop_from(kvco, icp, r, c1, c2, n_eff, offset=0.0, f_ref=100e6):
    """Loop parameters in SI units (Kvco in Hz/V)."""
    return Loop(kvco=kvco, icp=icp, r=r, c1=c1, c2=c2, n_eff=n_eff, f_ref=f_ref, offset=offset)


def response(loop, start_error_s, cycles, frequency_error=0.0):
    """PFD phase error (fb minus ref, s) at each reference edge after a preset at the lock vctrl.

    The first value is the start error. frequency_error is the ring's fractional error at the
    preset vctrl, for a lock transient that starts off frequency.
    """
    if cycles < 2:
        raise ModelError("need two or more cycles")
    if not (math.isfinite(start_error_s) and math.isfinite(frequency_error)):
        raise ModelError("start error and frequency error must be finite")

    # a ring off frequency is the same as a vctrl offset of that much frequency
    vctrl = frequency_error * loop.f_out / loop.kvco
    stepper = Stepper(loop, (vctrl, vctrl, start_error_s))
    errors = [start_error_s]
    for _ in range(cycles - 1):
        errors.append(stepper.step(errors[-1]))
    return np.array(errors)


def times(loop, cycles):
    return np.arange(cycles) * loop.t_ref


def features(times_s, errors_s, band=SETTLE_BAND):
    """Zero crossing, undershoot peak and its time, and the last exit from +-band (all in s)."""
    try:
        t = np.asarray(times_s, dtype=float)
        e = np.asarray(errors_s, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("step record is not numeric") from None
    if t.ndim != 1 or t.shape != e.shape or t.size < 3:
        raise ModelError("need matching times and errors, three or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))) or np.any(np.diff(t) <= 0):
        raise ModelError("step record holds a missing value or time does not rise")
    if abs(e[0]) <= band:
        raise ModelError(f"start error {e[0] * 1e12:.1f} ps lies inside the +-{band * 1e12:.0f} ps band")

    # first crossing of zero, interpolated
    sense = math.copysign(1.0, e[0])
    crossed = np.nonzero(sense * e <= 0)[0]
    if crossed.size == 0:
        raise ModelError("the error never crosses zero")
    k = crossed[0]
    zero = t[k - 1] + (t[k] - t[k - 1]) * e[k - 1] / (e[k - 1] - e[k])

    # undershoot: the largest excursion past zero after the crossing
    after = np.arange(k, t.size)
    peak = after[np.argmax(-sense * e[after])]

    # last sample outside the band, then the time it comes inside
    outside = np.nonzero(np.abs(e) > band)[0]
    last = outside[-1]
    if last == t.size - 1:
        raise ModelError("the error is still outside the band at the end of the record")
    edge = math.copysign(band, e[last])
    settle = t[last] + (t[last + 1] - t[last]) * (e[last] - edge) / (e[last] - e[last + 1])
    return {"zero_crossing_s": float(zero), "undershoot_s": float(-sense * e[peak]),
            "undershoot_time_s": float(t[peak]), "settle_s": float(settle)}


def period_average(errors_s, edges=PERIOD_EDGES, times_s=None):
    """Mean of each run of consecutive edges, placed at the run's middle edge.

    A residue that repeats every `edges` edges averages to its own mean, so a record taken from its
    settled mean carries none of it.
    """
    try:
        e = np.asarray(errors_s, dtype=float)
        t = np.arange(e.size, dtype=float) if times_s is None else np.asarray(times_s, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("step record is not numeric") from None
    if e.ndim != 1 or t.shape != e.shape or e.size < edges + 2:
        raise ModelError(f"need matching times and errors, {edges + 2} or more")
    window = np.ones(edges) / edges
    return np.convolve(t, window, "valid"), np.convolve(e, window, "valid")


def step_features(times_s, errors_s, edges=PERIOD_EDGES):
    """Zero crossing, undershoot and its time of a step response averaged over `edges` edges (all in s).

    The undershoot's peak is read from a parabola through the averaged edge at the peak and its two
    neighbours, so that it does not snap to whole reference periods.
    """
    t, e = period_average(errors_s, edges, times_s)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))) or np.any(np.diff(t) <= 0):
        raise ModelError("step record holds a missing value or time does not rise")
    if e[0] == 0:
        raise ModelError("the averaged record starts at zero, so it holds no step")

    # first crossing of zero, interpolated
    sense = math.copysign(1.0, e[0])
    crossed = np.nonzero(sense * e <= 0)[0]
    if crossed.size == 0:
        raise ModelError("the error never crosses zero")
    k = crossed[0]
    zero = t[k - 1] + (t[k] - t[k - 1]) * e[k - 1] / (e[k - 1] - e[k])

    # undershoot: the largest excursion past zero after the crossing, which must have turned
    after = np.arange(k, t.size)
    peak = after[np.argmax(-sense * e[after])]
    if peak == t.size - 1:
        raise ModelError("the undershoot is still growing at the end of the record")
    if peak == k:
        peak_time, depth = t[peak], -sense * e[peak]
    else:
        low, mid, high = -sense * e[peak - 1:peak + 2]
        curve = low - 2 * mid + high
        shift = 0.5 * (low - high) / curve if curve < 0 else 0.0
        peak_time = t[peak] + shift * (t[peak + 1] - t[peak])
        depth = mid - 0.25 * (low - high) * shift
    return {"zero_crossing_s": float(zero), "undershoot_s": float(depth), "undershoot_time_s": float(peak_time)}


def agreement(model_features, transistor_features, keys=STEP_FEATURES):
    """Largest difference of the features, each as a percentage of the transistor figure."""
    worst = 0.0
    for key in keys:
        try:
            model, transistor = float(model_features[key]), float(transistor_features[key])
        except (KeyError, TypeError, ValueError):
            raise ModelError(f"feature {key} is missing or not a number") from None
        if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
            raise ModelError(f"feature {key} is not finite, or is zero on transistors")
        worst = max(worst, 100 * abs(model - transistor) / abs(transistor))
    return worst


def rms_difference_pct(model_errors, transistor_errors, start_error_s):
    """Rms difference of two responses on the same reference edges, as a share of the step."""
    model = np.asarray(model_errors, dtype=float)
    transistor = np.asarray(transistor_errors, dtype=float)
    if model.shape != transistor.shape or model.ndim != 1 or model.size < 2:
        raise ModelError("responses must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))) or start_error_s == 0:
        raise ModelError("a response holds a missing value, or the step is zero")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / abs(start_error_s))


def cold_start(loop, curve, hold_vctrl, cycles, substeps=8):
    """PFD error (s) and vctrl (V) at each reference edge after the loop closes from a held vctrl.

    The ring follows its measured curve rather than a fixed gain, and the PFD saturates: an error
    beyond one reference period slips a cycle, as a tristate PFD does.
    """
    if cycles < 2 or substeps < 1:
        raise ModelError("need two or more cycles and one or more substeps")
    if not curve.vctrl[0] <= hold_vctrl <= curve.vctrl[-1]:
        raise ModelError(f"held vctrl {hold_vctrl:.3f} V lies outside the band's curve")
    target = loop.f_out
    dt = loop.t_ref / substeps

    # the filter alone over one substep: C2 shares its charge with C1 through R
    rate = 1 / (loop.r * loop.c1) + 1 / (loop.r * loop.c2)
    decay = math.exp(-rate * dt)
    total = loop.c1 + loop.c2
    ring = interpolate.PchipInterpolator(curve.vctrl, curve.freq)
    low, high = curve.vctrl[0], curve.vctrl[-1]
    v1 = v2 = float(hold_vctrl)
    tau = 0.0
    errors, controls = [], []
    for _ in range(cycles):
        errors.append(tau)
        controls.append(v2)

        # pump charge, one slip at most a period
        v2 += loop.icp * (tau - loop.offset) / loop.c2

        # run the filter and count the ring's time over the period
        elapsed = 0.0
        for _ in range(substeps):
            mean = (loop.c1 * v1 + loop.c2 * v2) / total
            v2 = mean + (v2 - mean) * decay
            v1 = mean - (loop.c2 / loop.c1) * (v2 - mean)
            frequency = float(ring(min(max(v2, low), high)))
            elapsed += dt * target / frequency
        tau += elapsed - loop.t_ref
        while tau > loop.t_ref:
            tau -= loop.t_ref
        while tau < -loop.t_ref:
            tau += loop.t_ref
    return np.array(errors), np.array(controls)


def settle_time(times_s, errors_s, band=SETTLE_BAND):
    """Time at which the error last leaves +-band; a record that ends outside it raises."""
    t = np.asarray(times_s, dtype=float)
    e = np.asarray(errors_s, dtype=float)
    if t.shape != e.shape or t.size < 2 or not np.all(np.isfinite(e)):
        raise ModelError("need matching, finite times and errors")
    outside = np.nonzero(np.abs(e) > band)[0]
    if outside.size and outside[-1] == t.size - 1:
        raise ModelError("the error is still outside the band at the end of the record")
    return float(t[outside[-1] + 1]) if outside.size else float(t[0])
