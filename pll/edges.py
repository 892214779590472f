"""Edge times and frequency"""

import numpy as np

from pll import measure

MeasurementError = measure.MeasureError


def rising_edges(time, signal, low, high):
    """Times at which the signal rises through the middle of low and high.

    An edge counts only when the signal has been below low since the last edge
    and goes on above high, so ringing about the middle is never counted twice.
    """
    if not low < high:
        raise MeasurementError("low threshold must lie below high threshold")
    middle = 0.5 * (low + high)

    # list the crossings of all three levels in time order
    events = [(t, "low") for t in measure.crossings(time, signal, low, "falling")]
    events += [(t, "middle") for t in measure.crossings(time, signal, middle, "rising")]
    events += [(t, "high") for t in measure.crossings(time, signal, high, "rising")]
    events.sort()

    # arm below low, take the middle crossing, confirm above high
    armed = float(np.asarray(signal, dtype=float)[0]) < low
    pending = None
    found = []
    for moment, level in events:
        if level == "low":
            armed, pending = True, None
        elif level == "middle" and armed:
            armed, pending = False, moment
        elif level == "high" and pending is not None:
            found.append(pending)
            pending = None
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


def transitions(time, signal, low, high, start=None, stop=None):
    """Mean rise and fall times in seconds between the low and high levels."""
    if not low < high:
        raise MeasurementError("low threshold must lie below high threshold")
    result = []
    for edge in ("rising", "falling"):
        first = measure.crossings(time, signal, low if edge == "rising" else high, edge)
        last = measure.crossings(time, signal, high if edge == "rising" else low, edge)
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
            raise MeasurementError(f"found {len(durations)} full {edge} transitions")
        result.append(float(np.mean(durations)))
    return tuple(result)
