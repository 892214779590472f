"""DTC transfer measurements"""

from dataclasses import dataclass

import numpy as np

from pll import measure


@dataclass
class Transfer:
    span: float
    lsb: float
    delay0: float
    inl_lsb: float
    dnl_lsb: float
    residual_lsb: np.ndarray


def edge_delays(starts, ends):
    """For each start edge, the time to the first end edge after it and before the next start."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    delays = []
    for k, start in enumerate(starts):
        stop = starts[k + 1] if k + 1 < len(starts) else np.inf
        found = ends[(ends > start) & (ends < stop)]
        if found.size != 1:
            raise ValueError(f"edge {k} at {start:.4e} s is followed by {found.size} output edges, not one")
        delays.append(found[0] - start)
    return np.array(delays)


def wave_delays(time, start, end, level, edge="rising"):
    """Delay from each crossing of the start wave to the crossing of the end wave that follows it."""
    return edge_delays(measure.crossings(time, start, level, edge), measure.crossings(time, end, level, edge))


def transfer(delays):
    """Span, best-fit LSB, INL and DNL of one delay for each code, codes 0 up."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 3:
        raise ValueError("need one delay for each of three or more codes")
    if not np.all(np.isfinite(delays)):
        raise ValueError("a delay is missing or not finite")

    # fit the line by least squares, no endpoints
    codes = np.arange(delays.size)
    slope, offset = np.polyfit(codes, delays, 1)
    if slope <= 0:
        raise ValueError(f"delay falls with code (best-fit slope {slope:.3e} s)")

    residual = (delays - (offset + slope * codes)) / slope
    steps = np.diff(delays) / slope - 1
    return Transfer(span=delays[-1] - delays[0], lsb=slope, delay0=delays[0],
                    inl_lsb=float(np.max(np.abs(residual))), dnl_lsb=float(np.max(np.abs(steps))),
                    residual_lsb=residual)


def choose_trim(spans, minimum):
    """The lowest trim whose span reaches minimum, else the trim of the widest span."""
    if not spans:
        raise ValueError("no span measured")
    for trim in sorted(spans):
        if not np.isfinite(spans[trim]):
            raise ValueError(f"span at trim {trim} is not finite")
    for trim in sorted(spans):
        if spans[trim] >= minimum:
            return trim
    return max(spans, key=spans.get)


def decision_point(offsets, signs):
    """The offset at which a phase detector output turns from high (below) to low (above)."""
    offsets = np.asarray(offsets, dtype=float)
    signs = np.asarray(signs)
    if offsets.ndim != 1 or offsets.shape != signs.shape or offsets.size < 2:
        raise ValueError("need equal lists of two or more offsets and signs")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is missing or not finite")
    if not np.all((signs == 0) | (signs == 1)):
        raise ValueError("signs must be 0 or 1")

    # sort by offset and demand one clean turn
    order = np.argsort(offsets)
    offsets, signs = offsets[order], signs[order]
    turns = np.nonzero(np.diff(signs) != 0)[0]
    if turns.size != 1 or signs[0] != 1:
        raise ValueError(f"output does not turn once from high to low ({turns.size} turns, first sign {signs[0]})")
    return 0.5 * (offsets[turns[0]] + offsets[turns[0] + 1])
