"""Loop timing measurements"""

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, wave):
    try:
        time = np.asarray(time, dtype=float)
        wave = np.asarray(wave, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"waveform is not numeric: {error}") from None
    if time.ndim != 1 or wave.ndim != 1:
        raise MeasureError("time and waveform must be one-dimensional")
    if time.size != wave.size:
        raise MeasureError(f"time has {time.size} points but the waveform has {wave.size}")
    if time.size < 2:
        raise MeasureError(f"waveform has {time.size} points, too short to cross anything")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase strictly")
    if wave.max() == wave.min():
        raise MeasureError(f"waveform is flat at {wave[0]:g}")
    return time, wave


def _edges(edges, name, least=1):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} edges are not numeric: {error}") from None
    if edges.ndim != 1:
        raise MeasureError(f"{name} edges must be one-dimensional")
    if edges.size < least:
        raise MeasureError(f"{name} has {edges.size} edges, at least {least} needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges do not increase strictly")
    return edges


def crossings(time, wave, threshold, edge="rising"):
    """Times at which the waveform crosses the threshold, interpolated linearly."""
    time, wave = _waveform(time, wave)
    if not np.isfinite(threshold):
        raise MeasureError("threshold is not a finite number")
    if not wave.min() < threshold < wave.max():
        raise MeasureError(f"threshold {threshold:g} lies outside the swing {wave.min():g} to {wave.max():g}")

    # find the intervals that pass through the threshold
    before, after = wave[:-1], wave[1:]
    if edge == "rising":
        index = np.nonzero((before < threshold) & (after >= threshold))[0]
    elif edge == "falling":
        index = np.nonzero((before > threshold) & (after <= threshold))[0]
    else:
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    if index.size == 0:
        raise MeasureError(f"no {edge} crossing of {threshold:g}")

    # interpolate inside each interval
    share = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    """Paired ref edge times (s) and errors fb minus ref (ps, positive when fb is late).

    A ref edge with no fb edge within half a reference period (before fb starts, or at the end of
    the record) is left out.
    """
    ref = _edges(ref_edges, "ref", least=2)
    fb = _edges(fb_edges, "fb")
    period = np.median(np.diff(ref))

    # look up the nearest fb edge on either side
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), before, after)
    error = fb[nearest] - ref

    # keep pairs within half a reference period
    keep = np.abs(error) < period / 2
    if not np.any(keep):
        raise MeasureError("no fb edge lies within half a reference period of any ref edge")
    return ref[keep], error[keep] * 1e12


def start_error_ps(ref_edges, fb_edges):
    """Phase error of the first edge pair, in ps."""
    _, error = phase_errors(ref_edges, fb_edges)
    return float(error[0])


def lock_error_ps(ref_edges, fb_edges, cycles=20):
    """Largest |fb - ref| over the last reference cycles that have a pair, in ps."""
    ref = _edges(ref_edges, "ref", least=cycles + 1)
    paired, error = phase_errors(ref, fb_edges)
    if paired.size < cycles:
        raise MeasureError(f"only {paired.size} edge pairs, {cycles} needed")

    # insist on consecutive pairs reaching the end of the record
    last = np.searchsorted(ref, paired[-cycles:])
    if np.any(np.diff(last) != 1):
        raise MeasureError(f"fb edges are missing within the last {cycles} reference cycles")
    if last[-1] < ref.size - 2:
        raise MeasureError(f"fb stops {ref.size - 1 - last[-1]} reference cycles before the end")
    return float(np.max(np.abs(error[-cycles:])))


def frequency_hz(edges):
    """Mean frequency of a train of edges of one sense."""
    edges = _edges(edges, "edge train", least=2)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def event_edges(listing, node, edge="rising"):
    """Edge times of one digital node from an ngspice eprint listing."""
    lines = [line.split() for line in listing.splitlines() if line.strip()]
    try:
        start = next(k for k, words in enumerate(lines) if words == ["Time", "or", "Step"])
    except StopIteration:
        raise MeasureError("listing has no 'Time or Step' heading") from None

    # node names sit one a line under the heading
    names = []
    for words in lines[start + 1:]:
        if len(words) != 1:
            break
        names.append(words[0].lower())
    if node.lower() not in names:
        raise MeasureError(f"node {node!r} is not in the listing, which holds {names}")
    column = names.index(node.lower())

    # walk the logic levels
    times, levels = [], []
    for words in lines[start + 1 + len(names):]:
        if words[0].startswith("****"):
            break
        if len(words) != len(names) + 1 or words[column + 1][0] not in "01":
            raise MeasureError(f"garbled listing line {' '.join(words)!r}")
        try:
            times.append(float(words[0]))
        except ValueError:
            raise MeasureError(f"garbled time {words[0]!r}") from None
        levels.append(int(words[column + 1][0]))
    if len(times) < 2:
        raise MeasureError("listing holds fewer than two events")
    times = np.array(times)
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
        raise MeasureError("listing times are not finite and in order")

    # keep changes of the chosen sense
    levels = np.array(levels)
    change = np.diff(levels)
    if edge == "rising":
        found = times[1:][change > 0]
    elif edge == "falling":
        found = times[1:][change < 0]
    else:
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    if found.size == 0:
        raise MeasureError(f"node {node!r} has no {edge} edge")
    return found


def fractional_period(word, modulus=65536, longest=64, tolerance=1 / 1024):
    """Reference cycles after which the accumulator's residue comes back to within tolerance of a period.

    0x3333 gives 5, its residue slipping 1/65536 of a period each time round; a word with no such
    period up to longest cycles raises.
    """
    if not (isinstance(word, (int, np.integer)) and 0 <= word < modulus):
        raise MeasureError(f"fractional word {word!r} lies outside 0 to {modulus - 1}")
    for cycles in range(1, longest + 1):
        slip = (cycles * word) % modulus
        if min(slip, modulus - slip) <= tolerance * modulus:
            return cycles
    raise MeasureError(f"word {word} has no fractional period up to {longest} cycles")


def position_errors(ref_edges, fb_edges, period, cycles=40):
    """Mean phase error (ps, fb late positive) of each position in the fractional period.

    The last cycles reference edges that have a pair are taken, and each is placed by its count of
    reference cycles since the first paired edge of the record, modulo the period.
    """
    if not (isinstance(period, (int, np.integer)) and period >= 1):
        raise MeasureError(f"the fractional period must be a whole number of cycles, not {period!r}")
    if cycles < 2 * period:
        raise MeasureError(f"{cycles} cycles give fewer than two edges at each of {period} positions")
    ref = _edges(ref_edges, "ref", least=cycles + 1)
    paired, error = phase_errors(ref, fb_edges)
    if paired.size < cycles:
        raise MeasureError(f"only {paired.size} edge pairs, {cycles} needed")

    # count cycles from the first pair, and insist on consecutive pairs reaching the end
    index = np.searchsorted(ref, paired)
    last = index[-cycles:]
    if np.any(np.diff(last) != 1):
        raise MeasureError(f"fb edges are missing within the last {cycles} reference cycles")
    if last[-1] < ref.size - 2:
        raise MeasureError(f"fb stops {ref.size - 1 - last[-1]} reference cycles before the end")
    position = (last - index[0]) % period
    return np.array([float(np.mean(error[-cycles:][position == k])) for k in range(period)])
