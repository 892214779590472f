"""Span walk and drift after calibration in the model"""

import math

import numpy as np
import pytest

from model import fractional, spur
from model.loop import Loop, ModelError

RATE_LOOP = Loop(kvco=300e6, icp=30e-6, r=12e3, c1=33e-12, c2=2.2e-12, n_eff=8 + 0x0800 / 65536)
LINEAR = fractional.Dtc(lsb=10.2e-12, inl=tuple(np.zeros(128)))


def test_walk_step_known_answers():
    print("a gain at the N = 8 limit steps up one trim, one under 64 steps down")
    trim, gain = fractional.walk_step(112.0, 8, 8)
    assert trim == 9 and gain == pytest.approx(112.0 * 29.8 / 32.6)
    trim, gain = fractional.walk_step(60.0, 8, 10)
    assert trim == 7 and gain == pytest.approx(60.0 * 35.4 / 32.6)
    assert fractional.walk_step(80.0, 8, 10) == (8, 80.0)
    assert fractional.walk_step(111.9, 8, 8) == (8, 111.9)


def test_walk_step_stops_at_the_ends_and_refuses_a_swing():
    assert fractional.walk_step(126.0, 15, 8) == (15, 126.0)
    assert fractional.walk_step(50.0, 0, 8) == (0, 50.0)
    print("at trim 15 and N = 12, 63.9 would step to 77.7, past 77.5, so it stays")
    assert fractional.walk_step(63.9, 15, 12) == (15, 63.9)


def test_walk_step_garbled_fails():
    for gain, trim, n in ((math.nan, 8, 8), (-1.0, 8, 8), (90.0, 16, 8), (90.0, 8, 7)):
        with pytest.raises(ModelError):
            fractional.walk_step(gain, trim, n)


def test_calibration_trim_is_the_first_under_the_limit():
    t_vco = 1 / (10.97 * 100e6)
    print("at 1.097 GHz, 10.2 ps at trim 8 is a gain of 89.4, and trim 7 would be 97.0")
    assert fractional.calibration_trim(LINEAR, 8, t_vco, 10) == 8
    assert fractional.calibration_trim(fractional.at_trim(LINEAR, 8, 3), 3, t_vco, 10) == 8
    assert fractional.at_trim(LINEAR, 8, 15).lsb == pytest.approx(10.2e-12 * 32.6 / 13)


@pytest.mark.parametrize("scale", [1 / 1.15, 1.15])
def test_walked_drift_keeps_the_gain_off_the_cap(scale):
    start = 121.7
    print(f"gain {start} after a rate change, the DTC LSB scaled by {scale:.3f}")
    trim, result = fractional.walked_drift(RATE_LOOP, LINEAR, 8, 0x0800, 8, start, scale, 20 * 1024, 70000, seed=1,
                                           trim_step=7e-12, decision=5e-12)
    error = result.gain_error
    level, _ = spur.worst_spur(spur.time_to_phase(result.deviation[-fractional.MODULUS:], RATE_LOOP.f_out),
                               RATE_LOOP.f_ref)
    print(f"trim {trim}, gain {result.gains[-1]:.2f}, error {error * 100:+.3f} %, spur {level:.1f} dBc")
    assert trim > 8
    assert max(result.gains) < fractional.WALK_HIGH[8]
    assert abs(error) < 0.005
    assert level < -30


def test_walked_drift_fits_the_drifted_codes():
    codes = np.arange(128)
    bowed = fractional.Dtc(lsb=10.2e-12, inl=tuple(0.6 * ((codes - 63.5) / 63.5) ** 2 - 0.2))
    scale = 1 / 1.15
    trim, result = fractional.walked_drift(RATE_LOOP, bowed, 8, 0x0800, 8, 121.7, scale, 20 * 1024, 70000, seed=1)
    drifted = fractional.at_trim(bowed, 8, trim)
    wanted = fractional.Dtc(lsb=drifted.lsb * scale, inl=bowed.inl).ideal_gain(1 / RATE_LOOP.f_out, 0x0800)
    scaled = drifted.ideal_gain(1 / RATE_LOOP.f_out, 0x0800) / scale
    print(f"trim {trim}: drifted line {wanted:.3f}, undrifted line scaled {scaled:.3f}")
    assert result.ideal == pytest.approx(wanted, rel=1e-12)
    assert trim > 8 and abs(wanted / scaled - 1) > 1e-3


def test_unwalked_drift_reaches_the_cap():
    print("without the walk the gain for a 15 % faster DTC lies above 127 and the LMS stops at the cap")
    result = fractional.calibrate(RATE_LOOP, LINEAR, 0x0800, 20000, 1, gain=121.7,
                                  updates_done=fractional.COARSE_UPDATES, lsb_scale=lambda c: 1 / 1.15)
    assert result.ideal * 1.15 > fractional.GAIN_CAP
    assert result.gains[-1] == pytest.approx(fractional.GAIN_CAP)


def test_walked_drift_refuses_bad_input():
    for ramp, settle, scale in ((100, 70000, 1.1), (2048, 1000, 1.1), (2048, 70000, 0.0)):
        with pytest.raises(ModelError):
            fractional.walked_drift(RATE_LOOP, LINEAR, 8, 0x0800, 8, 100.0, scale, ramp, settle, seed=1)


def test_centring_is_returned_and_follows_the_offset():
    print("a decision point 20 ps late leaves the centring about 20 ps back")
    result = fractional.calibrate(RATE_LOOP, LINEAR, 0x3333, 20000, 1, decision=20e-12, trim_step=7e-12)
    assert result.centring == pytest.approx(-20e-12, abs=7e-12)
    assert fractional.calibrate(RATE_LOOP, LINEAR, 0x3333, 2000, 1).centring == 0.0
