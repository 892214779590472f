"""Sign-LMS calibration tests"""

import numpy as np
import pytest

from model import fractional, spur
from model.loop import Loop, ModelError

LOOP = Loop(kvco=300e6, icp=30e-6, r=12e3, c1=33e-12, c2=2.2e-12, n_eff=10.2)
LINEAR = fractional.Dtc(lsb=11.5e-12, inl=tuple(np.zeros(128)))
BOWED = fractional.Dtc(lsb=11.5e-12, inl=tuple(0.4 * np.sin(np.pi * np.arange(128) / 127)))


@pytest.mark.parametrize("start", [64.0, 110.0])
def test_gain_converges_from_either_side(start):
    print(f"from g = {start} the gain reaches its ideal within 0.5 % in 20,000 cycles")
    result = fractional.calibrate(LOOP, LINEAR, 0x2345, 20000, seed=1, gain=start)
    assert result.ideal == pytest.approx(1 / LOOP.f_out / LINEAR.lsb, rel=1e-6)
    assert abs(result.gain_error) < 0.005
    # the coarse step does most of the work
    assert abs(result.gains[4095] / result.ideal - 1) < 0.02


def test_bowed_dtc_converges_to_its_local_slope():
    print("with a bowed INL the ideal is the slope over the codes a period uses")
    result = fractional.calibrate(LOOP, BOWED, 0x2345, 20000, seed=2, jitter=1e-12)
    assert result.ideal != pytest.approx(1 / LOOP.f_out / BOWED.lsb, rel=1e-3)
    assert abs(result.gain_error) < 0.005


def test_lms_holds_at_integer_words():
    print("at F = 0 the gain word does not move")
    result = fractional.calibrate(LOOP, LINEAR, 0, 2000, seed=1, gain=70.0)
    assert np.all(result.gains == 70.0)


def test_gain_is_capped():
    print("a DTC too fine for one period drives g to 127.0 and no further")
    fine = fractional.Dtc(lsb=5e-12, inl=tuple(np.zeros(128)))
    result = fractional.calibrate(LOOP, fine, 0x2345, 8000, seed=1)
    assert result.gains.max() == fractional.GAIN_CAP


def test_decision_offset_needs_centring():
    print("a 20 ps bbpd offset stalls the LMS, and the centring loop with a 3.4 ps trim step clears it")
    stalled = fractional.calibrate(LOOP, LINEAR, 0x2345, 20000, seed=3, decision=20e-12, jitter=2e-12)
    centred = fractional.calibrate(LOOP, LINEAR, 0x2345, 20000, seed=3, decision=20e-12, jitter=2e-12,
                                   trim_step=3.4e-12)
    assert abs(stalled.gain_error) > 0.01
    assert abs(centred.gain_error) < 0.005


@pytest.mark.parametrize("word", [0x8000, 0x5555])
def test_few_residue_words_with_centring(word):
    print(f"F = {word:#06x} has few residues; with centring and 2 ps of edge noise it still calibrates within 0.5 %")
    result = fractional.calibrate(LOOP, BOWED, word, 20000, seed=1, decision=1.7e-12, jitter=2e-12, trim_step=3.4e-12)
    assert abs(result.gain_error) < 0.005


def test_near_integer_word_tracks_a_gain_drift():
    print("at F = 600 the high-passed regressor follows a 5 % DTC gain drift over 2 ms, and the spur stays below "
          "-30 dBc")
    ideal = LINEAR.ideal_gain(1 / LOOP.f_out)
    held = fractional.calibrate(LOOP, LINEAR, 600, 200000, seed=1, gain=ideal, updates_done=10 ** 6, jitter=5e-12,
                                lsb_scale=lambda cycle: 1 + 0.05 * min(1.0, cycle / 200000))
    level, _ = spur.worst_spur(spur.time_to_phase(held.deviation[-16384:], LOOP.f_out), LOOP.f_ref)
    assert abs(held.gains[-1] / (ideal / 1.05) - 1) < 0.01
    assert level < -30


def test_stale_gain_gives_the_s2_spur():
    print("with the LMS frozen the same drift leaves a 5 % gain error and a spur near -27 dBc")
    frozen = fractional.Dtc(lsb=LINEAR.lsb * 1.05, inl=LINEAR.inl)
    level, _ = fractional.fractional_spur(LOOP, frozen, 600, 1.05 - 1)
    assert -31 < level < -22


def test_cycles_must_be_positive():
    with pytest.raises(ModelError):
        fractional.calibrate(LOOP, LINEAR, 0x2345, 0, seed=1)


def test_ideal_gain_at_a_word_sees_only_its_codes():
    print("at F = 0x8000 only codes 0 and about g/2 are used, so a bowed DTC's ideal there is its chord")
    t_vco = 1 / LOOP.f_out
    line = BOWED.ideal_gain(t_vco)
    chord = BOWED.ideal_gain(t_vco, 0x8000)
    half = int(round(line / 2))
    expected = t_vco / ((BOWED.delay(half) - BOWED.delay(0)) / half)
    assert chord == pytest.approx(expected, rel=0.003)
    assert abs(chord / line - 1) > 0.003
    assert LINEAR.ideal_gain(t_vco, 0x8000) == pytest.approx(LINEAR.ideal_gain(t_vco), rel=1e-9)
    with pytest.raises(ModelError):
        BOWED.ideal_gain(t_vco, 0)
