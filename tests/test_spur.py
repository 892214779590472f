"""Reference spur measurement"""

import math

import numpy as np
import pytest

from pll import spur

F_REF = 100e6


def ripple(levels, periods=16, start=3e-9, drift=0.0):
    """A ripple with the given peak levels at f_ref and its harmonics, on an uneven time grid."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(5e-12, 30e-12, size=int((start + periods / F_REF) / 5e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= start + periods / F_REF + 20e-12]
    wave = 0.9 + drift * time
    for h, level in enumerate(levels, start=1):
        wave = wave + level * np.cos(2 * np.pi * h * F_REF * time + 0.3 * h)
    return time, wave


def test_tone_reads_its_level():
    print("tone of 1 mV at f_ref and 0.25 mV at 2 f_ref")
    time, wave = ripple([1e-3, 0.25e-3])
    found = spur.ripple_amplitudes(time, wave, F_REF, 3e-9, harmonics=3)
    assert found[0] == pytest.approx(1e-3, rel=0.01)
    assert found[1] == pytest.approx(0.25e-3, rel=0.02)
    assert found[2] < 0.01e-3


def test_factor_of_two_and_wrong_harmonic_are_caught():
    time, wave = ripple([2e-3])
    found = spur.ripple_amplitudes(time, wave, F_REF, 3e-9)
    assert found[0] != pytest.approx(1e-3, rel=0.1)
    time, wave = ripple([0.0, 1e-3])
    found = spur.ripple_amplitudes(time, wave, F_REF, 3e-9)
    assert found[0] < 0.01e-3
    assert found[1] == pytest.approx(1e-3, rel=0.01)


def test_drift_stays_out_of_the_harmonics():
    print("1 mV tone on a 2 mV per 100 ns drift")
    time, wave = ripple([1e-3], drift=2e-3 / 100e-9)
    assert spur.ripple_amplitudes(time, wave, F_REF, 3e-9)[0] == pytest.approx(1e-3, rel=0.02)


def test_sideband_level():
    # 1 GHz/V and 3.56 mV at 100 MHz give 20 log10(0.0178) = -35 dBc
    assert spur.spur_dbc(1e9, 3.557e-3, F_REF) == pytest.approx(-35.0, abs=0.01)
    assert spur.spur_dbc(1e9, 2 * 3.557e-3, F_REF) == pytest.approx(-35.0 + 20 * math.log10(2), abs=0.01)
    assert spur.spur_dbc(1e9, 3.557e-3, 2 * F_REF) == pytest.approx(-35.0 - 20 * math.log10(2), abs=0.01)
    assert spur.spur_dbc(1e9, 0.0, F_REF) == -math.inf


def test_worst_over_harmonics_in_both_orders():
    level, harmonic = spur.worst_spur_dbc(1e9, [1e-3, 4e-3], F_REF)
    assert harmonic == 2
    assert level == pytest.approx(spur.spur_dbc(1e9, 4e-3, 2 * F_REF))
    level, harmonic = spur.worst_spur_dbc(1e9, [4e-3, 1e-3], F_REF)
    assert harmonic == 1
    assert level == pytest.approx(spur.spur_dbc(1e9, 4e-3, F_REF))


@pytest.mark.parametrize("case", ["nan", "short", "backwards", "mismatched", "late start"])
def test_garbled_ripple_fails(case):
    time, wave = ripple([1e-3])
    start = 3e-9
    if case == "nan":
        wave[100] = np.nan
    elif case == "short":
        time, wave = time[: len(time) // 8], wave[: len(wave) // 8]
    elif case == "backwards":
        time[50], time[51] = time[51], time[50]
    elif case == "mismatched":
        wave = wave[:-3]
    elif case == "late start":
        start = time[-1] - 2 / F_REF
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitudes(time, wave, F_REF, start)


def test_bad_gain_or_offset_fails():
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(0.0, 1e-3, F_REF)
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(1e9, -1e-3, F_REF)
    with pytest.raises(spur.SpurError):
        spur.worst_spur_dbc(1e9, [], F_REF)
