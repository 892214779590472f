"""Edge times and frequency"""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasurementError("waveform is empty or its time and value columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform time does not increase")
    return time, signal


def rising_edges(time, signal, low, high):
    """Times at which the signal rises through the middle of low and high.

    An edge counts only when the signal has been below low since the last edge
    and goes on above high, so ringing about the middle is never counted twice.
    """
    if not low < high:
        raise MeasurementError("low threshold must lie below high threshold")
    time, signal = _checked(time, signal)
    middle = 0.5 * (low + high)

    # find middle crossings
    above = signal >= middle
    starts = np.nonzero(~above[:-1] & above[1:])[0]

    # keep those with full swings on both sides
    below_low = np.nonzero(signal < low)[0]
    above_high = np.nonzero(signal > high)[0]
    found = []
    last = -1
    for k in starts:
        armed = below_low[(below_low > last) & (below_low <= k)]
        reached = above_high[above_high > k]
        if armed.size == 0 or reached.size == 0:
            continue
        falls = below_low[below_low > k]
        if falls.size and falls[0] < reached[0]:
            continue
        last = k
        fraction = (middle - signal[k]) / (signal[k + 1] - signal[k])
        found.append(time[k] + fraction * (time[k + 1] - time[k]))
    return np.array(found)


def frequency(time, signal, low, high, start=None, stop=None, cycles=4, spread=0.1):
    """Mean frequency in Hz from the rising edges between start and stop.

    Raises MeasurementError when fewer than `cycles` whole periods are found or
    when one period differs from the median by more than `spread` of it.
    """
    edges = rising_edges(time, signal, low, high)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < cycles + 1:
        raise MeasurementError(f"found {edges.size} rising edges, need {cycles + 1}")
    periods = np.diff(edges)
    median = np.median(periods)
    if np.max(np.abs(periods - median)) > spread * median:
        raise MeasurementError("periods are irregular, waveform is garbled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses a level in one direction, interpolated linearly."""
    time, signal = _checked(time, signal)
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transitions(time, signal, low, high, start=None, stop=None):
    """Mean rise and fall times in seconds between the low and high levels."""
    if not low < high:
        raise MeasurementError("low threshold must lie below high threshold")
    result = []
    for rising in (True, False):
        first = crossings(time, signal, low if rising else high, rising)
        last = crossings(time, signal, high if rising else low, rising)
        if start is not None:
            first, last = first[first >= start], last[last >= start]
        if stop is not None:
            first, last = first[first <= stop], last[last <= stop]

        # pair each finishing crossing with the latest start before it
        durations = []
        previous = -np.inf
        for end in last:
            begun = first[(first < end) & (first > previous)]
            previous = end
            if begun.size:
                durations.append(end - begun[-1])
        if len(durations) < 2:
            raise MeasurementError(f"found {len(durations)} full {'rising' if rising else 'falling'} transitions")
        result.append(float(np.mean(durations)))
    return tuple(result)
