"""Ring frequency measurement tests"""

import numpy as np
import pytest

from pll import edges
from pll.benches import ring
from pll.edges import MeasurementError

VDD = 1.8
LOW, HIGH = 0.2 * VDD, 0.8 * VDD


def clock(frequency, stop, points_per_cycle=50, phase=0.3):
    """A 0 to 1.8 V clock with soft edges on a slightly uneven time grid."""
    count = int(stop * frequency * points_per_cycle)
    time = np.linspace(0.0, stop, count)
    time[1:-1] += np.random.default_rng(1).uniform(-0.2, 0.2, count - 2) * (time[1] - time[0])
    wave = 0.5 * VDD * (1 + np.tanh(4 * np.sin(2 * np.pi * frequency * time + phase)))
    return time, wave


def trapezoid(period, rise, fall, stop, step=1e-12):
    """A 0 to 1.8 V pulse train with linear edges, high for half the period."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    high = period / 2
    wave = np.where(phase < rise, phase / rise,
                    np.where(phase < high, 1.0,
                             np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    return time, VDD * wave


def test_frequency_of_a_clean_clock():
    print("measuring a 1.234 GHz clock")
    time, wave = clock(1.234e9, 20e-9)
    assert edges.frequency(time, wave, LOW, HIGH) == pytest.approx(1.234e9, rel=1e-3)


def test_frequency_tells_a_clock_from_its_double():
    print("measuring 0.55 and 1.1 GHz clocks")
    slow = edges.frequency(*clock(0.55e9, 30e-9), LOW, HIGH)
    fast = edges.frequency(*clock(1.1e9, 30e-9), LOW, HIGH)
    assert slow == pytest.approx(0.55e9, rel=1e-3)
    assert fast == pytest.approx(1.1e9, rel=1e-3)


def test_window_skips_start_up():
    print("measuring after a start-up at another rate")
    early_time, early = clock(0.7e9, 10e-9)
    late_time, late = clock(1.5e9, 20e-9)
    time = np.concatenate([early_time, 10e-9 + late_time[1:]])
    wave = np.concatenate([early, late[1:]])
    assert edges.frequency(time, wave, LOW, HIGH, start=11e-9) == pytest.approx(1.5e9, rel=1e-3)


def test_ringing_at_the_middle_counts_once():
    print("measuring a clock whose rising edge rings about mid-supply")
    time, wave = trapezoid(1e-9, 100e-12, 100e-12, 20e-9)
    phase = np.mod(time, 1e-9)
    notch = (phase > 60e-12) & (phase < 80e-12)
    wave[notch] = 0.4 * VDD
    assert edges.frequency(time, wave, LOW, HIGH) == pytest.approx(1e9, rel=1e-3)


def test_missing_waveform_fails():
    print("checking that an empty or mismatched waveform fails")
    with pytest.raises(MeasurementError):
        edges.frequency([], [], LOW, HIGH)
    time, wave = clock(1e9, 10e-9)
    with pytest.raises(MeasurementError):
        edges.frequency(time, wave[:-5], LOW, HIGH)


def test_flat_or_short_waveform_fails():
    print("checking that a stopped ring and a short run fail")
    time = np.linspace(0, 20e-9, 2000)
    with pytest.raises(MeasurementError):
        edges.frequency(time, np.full_like(time, 0.9), LOW, HIGH)
    time, wave = clock(1e9, 3e-9)
    with pytest.raises(MeasurementError):
        edges.frequency(time, wave, LOW, HIGH)


def test_garbled_waveform_fails():
    print("checking that noise, a missing pulse, NaN and a bad time column fail")
    time = np.linspace(0, 20e-9, 4000)
    noise = np.random.default_rng(2).uniform(0, VDD, time.size)
    with pytest.raises(MeasurementError):
        edges.frequency(time, noise, LOW, HIGH)

    time, wave = trapezoid(1e-9, 50e-12, 50e-12, 20e-9)
    gap = (time > 8e-9) & (time < 9e-9)
    wave[gap] = 0.0
    with pytest.raises(MeasurementError):
        edges.frequency(time, wave, LOW, HIGH)

    time, wave = clock(1e9, 10e-9)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        edges.frequency(time, broken, LOW, HIGH)
    with pytest.raises(MeasurementError):
        edges.frequency(time[::-1], wave, LOW, HIGH)


def test_rise_and_fall_are_not_swapped():
    print("measuring 20 to 80 % edges of 100 ps rise and 50 ps fall")
    time, wave = trapezoid(1e-9, 100e-12, 50e-12, 10e-9)
    rise, fall = edges.transitions(time, wave, LOW, HIGH)
    assert rise == pytest.approx(60e-12, rel=0.02)
    assert fall == pytest.approx(30e-12, rel=0.02)


def test_overlap_of_bands():
    print("checking band overlap in both orders")
    assert ring.overlap_pct((1.0, 1.3), (0.9, 1.1)) == pytest.approx(50.0)
    assert ring.overlap_pct((0.9, 1.1), (1.0, 1.3)) == pytest.approx(50.0)
    assert ring.overlap_pct((1.2, 1.5), (0.9, 1.1)) < 0
    spans = [(1.0, 1.3), (0.9, 1.1), (0.85, 0.92)]
    assert ring.overlap_min_pct(spans) == pytest.approx(100 * 0.02 / 0.07)
    assert ring.overlap_min_pct(spans[::-1]) == pytest.approx(100 * 0.02 / 0.07)
    with pytest.raises(ValueError):
        ring.overlap_min_pct(spans[:1])


def test_control_for_target():
    print("interpolating vctrl for a target frequency")
    levels = [0.5, 0.7, 0.9, 1.1, 1.3]
    found = [1.0e9, 1.05e9, 1.15e9, 1.25e9, 1.3e9]
    assert ring.control_for(levels, found, 1.2e9) == pytest.approx(1.0)
    assert ring.control_for(levels, found, 1.0e9) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        ring.control_for(levels, found, 1.4e9)
    with pytest.raises(ValueError):
        ring.control_for(levels, found[::-1], 1.2e9)
