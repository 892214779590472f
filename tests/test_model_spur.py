"""Spur measurement and DTC path tests"""

import math

import numpy as np
import pytest

from model import fractional, spur
from model.loop import Loop, ModelError

F_REF = 100e6
LOOP = Loop(kvco=300e6, icp=30e-6, r=12e3, c1=33e-12, c2=2.2e-12, n_eff=10.2)


def tone(level_dbc, freq, count=65536, phase=0.7):
    """Phase record holding one tone whose sidebands are level_dbc each."""
    peak = 2 * 10 ** (level_dbc / 20)
    return peak * np.sin(2 * math.pi * freq * np.arange(count) / F_REF + phase)


@pytest.mark.parametrize("freq", [1.0e6, 1.2345e6, 24.4140625e3 * 3.5])
def test_tone_of_known_level(freq):
    print(f"a -40 dBc tone at {freq / 1e3:.2f} kHz, on or between bins, reads -40 dBc there")
    level, found = spur.worst_spur(tone(-40, freq), F_REF)
    assert level == pytest.approx(-40, abs=0.05)
    assert found == pytest.approx(freq, abs=3 * F_REF / 65536)


def test_half_and_double_levels_are_told_apart():
    print("tones 6 dB apart read 6 dB apart")
    low, _ = spur.worst_spur(tone(-46, 2e6), F_REF)
    high, _ = spur.worst_spur(tone(-40, 2e6), F_REF)
    assert high - low == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("levels", [(-35, -50), (-50, -35)])
def test_worst_of_two_tones(levels):
    print(f"tones of {levels} dBc at 1 and 3 MHz: the louder one is picked")
    record = tone(levels[0], 1e6) + tone(levels[1], 3e6, phase=0.2)
    level, found = spur.worst_spur(record, F_REF)
    assert level == pytest.approx(max(levels), abs=0.05)
    assert found == pytest.approx(1e6 if levels[0] > levels[1] else 3e6, abs=5e3)


def test_dc_and_mean_are_not_spurs():
    print("an offset in the record is not a spur")
    level, _ = spur.worst_spur(tone(-60, 5e6) + 0.3, F_REF)
    assert level == pytest.approx(-60, abs=0.05)


@pytest.mark.parametrize("record", [np.zeros(10), np.array([0.0] * 100 + [float("nan")]), "phase", np.zeros((64, 2))])
def test_garbled_record_fails(record):
    print("a short, NaN, non-numeric or two-dimensional record must be refused")
    with pytest.raises(ModelError):
        spur.worst_spur(record, F_REF)


def test_residues_and_rounding():
    print("F = 0x4000 gives residues 0, 1/4, 1/2, 3/4, and error feedback keeps the mean code exact")
    assert np.allclose(fractional.residues(0x4000, 5), [0, 0.25, 0.5, 0.75, 0])
    codes = fractional.rounded_codes(10.3, np.full(1000, 0.5))
    assert codes.mean() == pytest.approx(5.15, abs=0.01)
    with pytest.raises(ModelError):
        fractional.residues(65536, 4)


def test_ideal_dtc_leaves_only_rounding():
    print("a linear DTC at its ideal gain leaves errors within one LSB, and a 5 % gain error leaves a sawtooth")
    dtc = fractional.Dtc(lsb=11e-12, inl=tuple(np.zeros(128)))
    t_vco = 1 / LOOP.f_out
    residue = fractional.residues(0x3333, 1000)
    errors = fractional.dtc_errors(dtc, dtc.ideal_gain(t_vco), residue, t_vco)
    assert np.max(np.abs(errors)) <= dtc.lsb * 1.0001
    wrong = fractional.dtc_errors(dtc, dtc.ideal_gain(t_vco) * 1.05, residue, t_vco)
    assert np.corrcoef(wrong, residue)[0, 1] > 0.9


def test_gain_error_raises_the_spur():
    print("a near-integer spur rises about 6 dB from a 1 % to a 2 % gain error")
    dtc = fractional.Dtc(lsb=11e-12, inl=tuple(np.zeros(128)))
    one, _ = fractional.fractional_spur(LOOP, dtc, 600, 0.01)
    two, _ = fractional.fractional_spur(LOOP, dtc, 600, 0.02)
    assert two - one == pytest.approx(6, abs=1.5)


def test_sawtooth_spur_of_known_level():
    print("a 3.3 % gain error at F = 600 gives about -30 dBc, the figure of the second reading's S2 case")
    dtc = fractional.Dtc(lsb=11e-12, inl=tuple(np.zeros(128)))
    level, freq = fractional.fractional_spur(LOOP, dtc, 600, 0.033)
    assert freq == pytest.approx(600 / 65536 * F_REF, rel=0.01)
    assert -33 < level < -26


def test_bad_dtc_fails():
    print("a DTC with a missing INL value or a negative LSB must be refused")
    with pytest.raises(ModelError):
        fractional.Dtc(lsb=11e-12, inl=tuple(np.zeros(127)))
    with pytest.raises(ModelError):
        fractional.Dtc(lsb=-1e-12, inl=tuple(np.zeros(128)))
    with pytest.raises(ModelError):
        fractional.Dtc(lsb=11e-12, inl=tuple([float("nan")] + [0.0] * 127))


@pytest.mark.parametrize("values", [(0.3, 0.1), (0.1, 0.3)])
def test_worst_in_both_orders(values):
    print(f"worst of {values} is 0.3")
    assert fractional.worst(values) == (0.3, values.index(0.3))


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        fractional.worst([])
    with pytest.raises(ModelError):
        fractional.worst([0.1, float("nan")])
