"""Loop measurement tests"""

import numpy as np
import pytest

from pll import measure
from pll.measure import MeasureError

PERIOD = 10e-9


def square(edges_high, edges_low, stop, step=1e-12, rise=50e-12):
    """A 0 to 1.8 V trapezoid train with linear edges centred on the given times."""
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for up, down in zip(edges_high, edges_low):
        wave = np.maximum(wave, np.clip((time - up) / rise + 0.5, 0, 1) * np.clip((down - time) / rise + 0.5, 0, 1))
    return time, 1.8 * wave


def reference(count, start=5e-9):
    return start + PERIOD * np.arange(count)


# crossings

def test_crossing_rising_and_falling():
    print("crossings of a known trapezoid")
    time, wave = square([2e-9, 12e-9], [7e-9, 17e-9], 20e-9)
    np.testing.assert_allclose(measure.crossings(time, wave, 0.9, "rising"), [2e-9, 12e-9], atol=0.05e-12)
    np.testing.assert_allclose(measure.crossings(time, wave, 0.9, "falling"), [7e-9, 17e-9], atol=0.05e-12)


def test_crossing_interpolates():
    print("interpolation between two samples")
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 0.0, 1.8])
    assert measure.crossings(time, wave, 0.45)[0] == pytest.approx(1.25e-9, abs=1e-15)
    assert measure.crossings(time, wave, 1.35)[0] == pytest.approx(1.75e-9, abs=1e-15)


def test_crossing_rejects_bad_waveforms():
    print("bad waveforms must raise")
    time = np.linspace(0, 1e-9, 11)
    ramp = np.linspace(0, 1.8, 11)
    cases = [
        (time[:1], ramp[:1], "too short"),
        (time, np.full(11, 0.9), "flat"),
        (time, np.where(np.arange(11) == 5, np.nan, ramp), "NaN"),
        (time[:10], ramp, "lengths differ"),
        (time[::-1], ramp, "time runs backwards"),
        ([], [], "empty"),
        (time, ["a"] * 11, "text"),
    ]
    for t, w, why in cases:
        with pytest.raises(MeasureError):
            measure.crossings(t, w, 0.9)
        print(f"  raised on {why}")


def test_crossing_rejects_missing_edge_and_threshold():
    time = np.linspace(0, 1e-9, 11)
    ramp = np.linspace(0, 1.8, 11)
    with pytest.raises(MeasureError):
        measure.crossings(time, ramp, 0.9, "falling")
    with pytest.raises(MeasureError):
        measure.crossings(time, ramp, 2.0)
    with pytest.raises(MeasureError):
        measure.crossings(time, ramp, 0.9, "up")


# phase errors and their summaries

def test_phase_error_sign_and_size():
    print("fb late by 1.5 ns reads +1500 ps, early reads -1500 ps")
    ref = reference(5)
    _, late = measure.phase_errors(ref, ref + 1.5e-9)
    _, early = measure.phase_errors(ref, ref - 1.5e-9)
    np.testing.assert_allclose(late, 1500.0, atol=1e-6)
    np.testing.assert_allclose(early, -1500.0, atol=1e-6)


def test_phase_error_skips_unpaired_edges():
    print("fb starting two cycles late pairs from the third ref edge on")
    ref = reference(6)
    times, error = measure.phase_errors(ref, ref[2:] + 0.2e-9)
    np.testing.assert_allclose(times, ref[2:])
    np.testing.assert_allclose(error, 200.0, atol=1e-6)


def test_start_error_is_first_pair():
    ref = reference(4)
    fb = ref + np.array([1.2e-9, 0.3e-9, -0.1e-9, 0.05e-9])
    assert measure.start_error_ps(ref, fb) == pytest.approx(1200.0, abs=1e-6)
    assert measure.start_error_ps(fb, ref) == pytest.approx(-1200.0, abs=1e-6)


def test_lock_error_takes_worst_of_last_cycles():
    print("worst |error| of the last 20 cycles, in either order and sign")
    ref = reference(40)
    offsets = np.zeros(40)
    offsets[:20] = 3e-9
    offsets[25], offsets[35] = 30e-12, -45e-12
    assert measure.lock_error_ps(ref, ref + offsets) == pytest.approx(45.0, abs=1e-6)
    offsets[25], offsets[35] = -45e-12, 30e-12
    assert measure.lock_error_ps(ref, ref + offsets) == pytest.approx(45.0, abs=1e-6)
    offsets[25], offsets[35] = 45e-12, -30e-12
    assert measure.lock_error_ps(ref, ref + offsets) == pytest.approx(45.0, abs=1e-6)


def test_lock_error_ignores_older_cycles():
    ref = reference(40)
    offsets = np.full(40, 10e-12)
    offsets[19] = 900e-12
    assert measure.lock_error_ps(ref, ref + offsets) == pytest.approx(10.0, abs=1e-6)


def test_lock_error_rejects_short_or_broken_records():
    print("too few cycles, lost fb and garbled edges must raise")
    ref = reference(40)
    with pytest.raises(MeasureError):
        measure.lock_error_ps(ref[:15], ref[:15])
    with pytest.raises(MeasureError):
        measure.lock_error_ps(ref, ref[:30])
    with pytest.raises(MeasureError):
        measure.lock_error_ps(ref, np.delete(ref, 30))
    with pytest.raises(MeasureError):
        measure.lock_error_ps(ref, ref[::-1])
    with pytest.raises(MeasureError):
        measure.lock_error_ps(ref, np.where(np.arange(40) == 3, np.nan, ref))
    with pytest.raises(MeasureError):
        measure.start_error_ps(ref, [])
    with pytest.raises(MeasureError):
        measure.start_error_ps(ref, np.stack([ref, ref]))


# frequency

def test_frequency_from_edges():
    print("1.02 GHz edge train")
    edges = 1e-9 + np.arange(101) / 1.02e9
    assert measure.frequency_hz(edges) == pytest.approx(1.02e9, rel=1e-9)


def test_frequency_from_waveform_edges():
    print("100 MHz trapezoid through crossings")
    rises = 1e-9 + PERIOD * np.arange(5)
    time, wave = square(rises, rises + PERIOD / 2, 50e-9)
    assert measure.frequency_hz(measure.crossings(time, wave, 0.9)) == pytest.approx(100e6, rel=1e-6)


def test_frequency_rejects_bad_edges():
    for edges in ([], [1e-9], [2e-9, 1e-9], [1e-9, 1e-9], [1e-9, np.inf]):
        with pytest.raises(MeasureError):
            measure.frequency_hz(edges)


# digital event listings

LISTING = """
**** Results Data ****

Time or Step
ref
fb


0.000000000e+00    0s    0s
2.500000000e-09    1s    0s
3.750000000e-09    1s    1s
7.500000000e-09    0s    1s
8.750000000e-09    0s    0s
1.250000000e-08    1s    0s
1.300000000e-08    1s    1s



**** Messages ****
"""


def test_event_edges_of_each_node():
    print("edges of ref and fb from an eprint listing")
    np.testing.assert_allclose(measure.event_edges(LISTING, "ref"), [2.5e-9, 12.5e-9])
    np.testing.assert_allclose(measure.event_edges(LISTING, "fb"), [3.75e-9, 13e-9])
    np.testing.assert_allclose(measure.event_edges(LISTING, "fb", "falling"), [8.75e-9])
    ref = measure.event_edges(LISTING, "ref")
    fb = measure.event_edges(LISTING, "fb")
    assert measure.start_error_ps(ref, fb) == pytest.approx(1250.0, abs=1e-6)


def test_event_edges_reject_bad_listings():
    print("missing node, heading or garbled lines must raise")
    with pytest.raises(MeasureError):
        measure.event_edges(LISTING, "up")
    with pytest.raises(MeasureError):
        measure.event_edges(LISTING.replace("Time or Step", "Time"), "ref")
    with pytest.raises(MeasureError):
        measure.event_edges(LISTING.replace("1.250000000e-08    1s", "1.250000000e-08    Us"), "ref")
    with pytest.raises(MeasureError):
        measure.event_edges(LISTING.replace("7.500000000e-09    0s    1s", "7.5e-09 0s"), "ref")
    with pytest.raises(MeasureError):
        measure.event_edges(LISTING.replace("2.500000000e-09", "2.5e-08"), "ref")
    with pytest.raises(MeasureError):
        measure.event_edges("", "ref")


# phase error at each position of the fractional period

def patterned(count, pattern, start_error=None, first=0):
    """ref edges and fb edges whose error repeats pattern (s), position 0 at the edge numbered first."""
    ref = reference(count)
    error = np.array([pattern[(n - first) % len(pattern)] for n in range(count)])
    if start_error is not None:
        error[:5] += start_error
    return ref, ref + error


@pytest.mark.parametrize("word, cycles", [(0x3333, 5), (0x8000, 2), (0x4000, 4), (0xC000, 4), (0, 1), (0x5555, 3)])
def test_fractional_period(word, cycles):
    print(f"F = {word:#06x} repeats after {cycles} reference cycles")
    assert measure.fractional_period(word) == cycles


@pytest.mark.parametrize("word", [600, 65536, -1, 0.5])
def test_fractional_period_refuses(word):
    print(f"F = {word} has no short period or is no word, so it must fail")
    with pytest.raises(MeasureError):
        measure.fractional_period(word)


def test_minority_edge_found_at_its_position():
    print("one edge in five at -30.5 ps against -10 ps for the rest reads back at its own position")
    pattern = [-10e-12, -10e-12, -30.5e-12, -10e-12, -10e-12]
    ref, fb = patterned(140, pattern, start_error=400e-12)
    found = measure.position_errors(ref, fb, 5)
    np.testing.assert_allclose(found, [-10, -10, -30.5, -10, -10], atol=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_late_and_early_positions_keep_their_sign(sign):
    print(f"a pattern of sign {sign:+d} and twice its size read back with that sign and size")
    pattern = [sign * 4e-12, sign * 20e-12, 0.0]
    ref, fb = patterned(90, pattern)
    np.testing.assert_allclose(measure.position_errors(ref, fb, 3, cycles=30), [sign * 4, sign * 20, 0], atol=1e-6)
    ref, fb = patterned(90, [2 * p for p in pattern])
    np.testing.assert_allclose(measure.position_errors(ref, fb, 3, cycles=30), [sign * 8, sign * 40, 0], atol=1e-6)


def test_positions_count_from_the_first_pair():
    print("fb edges that start three cycles late shift the positions by three")
    pattern = [0.0, 0.0, 0.0, 0.0, -25e-12]
    ref, fb = patterned(100, pattern)
    found = measure.position_errors(ref, fb[3:], 5)
    np.testing.assert_allclose(found, [0, -25, 0, 0, 0], atol=1e-6)


@pytest.mark.parametrize("case", ["gap", "stops_early", "too_few", "short_window", "period", "nan"])
def test_position_errors_refuse(case):
    print(f"a record with {case.replace('_', ' ')} must fail")
    ref, fb = patterned(100, [0.0, -20e-12, 0.0, 0.0, 0.0])
    period, cycles = 5, 40
    if case == "gap":
        fb = np.delete(fb, 80)
    elif case == "stops_early":
        fb = fb[:-5]
    elif case == "too_few":
        ref, fb = ref[:30], fb[:30]
    elif case == "short_window":
        cycles = 8
    elif case == "period":
        period = 0
    else:
        fb = fb.copy()
        fb[50] = np.nan
    with pytest.raises(MeasureError):
        measure.position_errors(ref, fb, period, cycles)
