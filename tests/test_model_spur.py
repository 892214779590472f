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


# divider delay after each modulus change

DIVIDER = {(10, 10): 480e-12, (10, 11): 450e-12, (11, 10): 495e-12, (11, 11): 470e-12}


def test_modulus_delays_follow_the_carry():
    print("at F = 0x3333 the residue wraps on edges 6 and 11, which end counts of 11, and the next edges the 10 after")
    delays = fractional.modulus_delays(DIVIDER, 10, 0x3333, count=65536)
    residue = fractional.residues(0x3333, 13)
    assert list(np.nonzero(residue[1:] < residue[:-1])[0] + 1) == [6, 11]
    assert delays[6] == delays[11] == 450e-12
    assert delays[7] == delays[12] == 495e-12
    assert set(delays[[2, 3, 4, 5, 8, 9, 10]]) == {480e-12}


def test_modulus_delays_with_the_changes_swapped():
    print("swapping the delays of 10 to 11 and 11 to 10 swaps them on the edges too")
    swapped = dict(DIVIDER)
    swapped[(10, 11)], swapped[(11, 10)] = DIVIDER[(11, 10)], DIVIDER[(10, 11)]
    delays = fractional.modulus_delays(swapped, 10, 0x3333)
    assert (delays[6], delays[7]) == (495e-12, 450e-12)


def test_modulus_delays_at_a_word_above_one_half():
    print("at F = 0xC000 three counts in four are 11, so 11 to 11 appears and 10 to 10 does not")
    delays = fractional.modulus_delays(DIVIDER, 10, 0xC000, count=64)
    assert sorted(set(delays)) == sorted({450e-12, 470e-12, 495e-12})


def test_modulus_delays_refuse_a_missing_change():
    print("a table without 11 to 10 must fail at a word that uses it")
    table = {k: v for k, v in DIVIDER.items() if k != (11, 10)}
    with pytest.raises(ModelError):
        fractional.modulus_delays(table, 10, 0x3333)


def test_divider_pattern_sets_the_spur():
    print("a 150 ps divider step at each wrap of a near-integer word sets the spur, and twice the step reads 6 dB more")
    dtc = fractional.Dtc(lsb=11.5e-12, inl=tuple(np.zeros(128)))
    word = 65536 // 33
    loop = Loop(kvco=300e6, icp=30e-6, r=12e3, c1=33e-12, c2=2.2e-12, n_eff=10 + word / 65536)
    alone, _ = fractional.fractional_spur(loop, dtc, word, 0.0)
    flat = fractional.fractional_spur(loop, dtc, word, 0.0, divider=np.full(65536, 480e-12))[0]
    assert flat == pytest.approx(alone, abs=1e-9)
    levels = []
    for step in (150e-12, 300e-12):
        table = {(10, 10): 480e-12, (10, 11): 480e-12 - step, (11, 10): 480e-12}
        delays = fractional.modulus_delays(table, 10, word)
        levels.append(fractional.fractional_spur(loop, dtc, word, 0.0, divider=delays)[0])
    assert levels[0] > alone + 10
    assert levels[1] - levels[0] == pytest.approx(6.0, abs=0.5)


@pytest.mark.parametrize("divider", [np.zeros(100), np.full(65536, np.nan)])
def test_fractional_spur_refuses_garbled_divider_delays(divider):
    print("a divider record of the wrong length or with NaN must fail")
    dtc = fractional.Dtc(lsb=11.5e-12, inl=tuple(np.zeros(128)))
    with pytest.raises(ModelError):
        fractional.fractional_spur(LOOP, dtc, 0x3333, 0.0, divider=divider)
