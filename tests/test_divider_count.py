"""Edge counting of the divider bench"""

import numpy as np
import pytest

from pll.benches.divider import count_between, high_times
from pll.measure import MeasureError, crossings

PERIOD = 1e-9


def square(edges, high, step=5e-12, stop=None, rise=40e-12):
    """A 0 to 1 V wave with rising edges at the given times, high for a given time."""
    stop = stop or edges[-1] + 2 * PERIOD
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for start in edges:
        wave = np.maximum(wave, np.clip((time - start) / rise + 0.5, 0, 1) * np.clip((start + high - time) / rise + 0.5, 0, 1))
    return time, wave


def test_crossings_find_rising_edges():
    edges = np.arange(5) * PERIOD + 0.3e-9
    time, wave = square(edges, PERIOD / 2)
    found = crossings(time, wave, 0.5)
    print("rising edges found:", np.round(found * 1e9, 3))
    assert np.allclose(found, edges, atol=2e-12)


def test_crossings_tell_rising_from_falling():
    edges = np.arange(5) * PERIOD + 0.3e-9
    time, wave = square(edges, 0.3 * PERIOD)
    falling = crossings(time, wave, 0.5, "falling")
    assert np.allclose(falling, edges + 0.3 * PERIOD, atol=2e-12)
    assert not np.allclose(falling, edges, atol=0.1 * PERIOD)


def test_count_nine():
    fin = np.arange(60) * PERIOD
    out = fin[3::9][:6] + 0.37 * PERIOD
    counts = count_between(fin, out, PERIOD)
    print("counts:", counts)
    assert counts == [9] * 5


def test_factor_of_two_is_caught():
    fin = np.arange(120) * PERIOD
    out = fin[3::18][:5] + 0.37 * PERIOD
    assert count_between(fin, out, PERIOD) != [9] * 4
    assert count_between(fin, out, PERIOD) == [18] * 4


def test_latency_near_an_input_edge():
    fin = np.arange(60) * PERIOD
    out = fin[3::9][:6] + 0.999 * PERIOD
    assert count_between(fin, out, PERIOD) == [9] * 5


def test_changing_moduli():
    moduli = [8, 15, 9, 14, 8]
    fin = np.arange(80) * PERIOD
    out = np.cumsum([2] + moduli) * PERIOD + 0.6 * PERIOD
    assert count_between(fin, out, PERIOD) == moduli


def test_swapped_edges_fail():
    fin = np.arange(60) * PERIOD
    out = fin[3::9][:6] + 0.37 * PERIOD
    out[[2, 3]] = out[[3, 2]]
    with pytest.raises(MeasureError):
        count_between(fin, out, PERIOD)


def test_missing_input_fails():
    with pytest.raises(MeasureError):
        count_between([], [1e-9, 10e-9], PERIOD)
    with pytest.raises(MeasureError):
        count_between(np.arange(60) * PERIOD, [5e-9], PERIOD)


def test_wrong_period_fails():
    fin = np.arange(60) * 2 * PERIOD
    out = fin[3::9][:6] + 0.37 * PERIOD
    with pytest.raises(MeasureError):
        count_between(fin, out, PERIOD)


def test_garbled_wave_fails():
    time, wave = square(np.arange(5) * PERIOD + 0.3e-9, PERIOD / 2)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        crossings(time, wave, 0.5)
    time[[10, 11]] = time[[11, 10]]
    with pytest.raises(MeasureError):
        crossings(time, np.nan_to_num(wave), 0.5)
    with pytest.raises(MeasureError):
        crossings(time[:2], wave[:2], 0.5)


def test_high_time():
    time, wave = square(np.arange(5) * 4 * PERIOD + 0.3e-9, 2.2 * PERIOD)
    widths = high_times(time, wave, 0.5)
    assert np.allclose(widths, 2.2 * PERIOD, atol=2e-12)


def test_flat_wave_has_no_pulse():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(MeasureError):
        high_times(time, np.zeros_like(time), 0.5)


def test_high_time_leaves_out_early_pulses():
    time, wave = square(np.arange(5) * 4 * PERIOD + 0.3e-9, 2.2 * PERIOD)
    runt = (time > 0.05e-9) & (time < 0.15e-9)
    wave[runt] = 1.0
    assert high_times(time, wave, 0.5).min() < 0.2 * PERIOD
    widths = high_times(time, wave, 0.5, 0.3e-9 - 0.1 * PERIOD)
    assert len(widths) == 4
    assert np.allclose(widths, 2.2 * PERIOD, atol=2e-12)


def test_high_time_after_the_last_pulse_fails():
    time, wave = square(np.arange(5) * 4 * PERIOD + 0.3e-9, 2.2 * PERIOD)
    with pytest.raises(MeasureError):
        high_times(time, wave, 0.5, 40 * PERIOD)
