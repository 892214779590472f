"""Phase-step response tests"""

import math

import numpy as np
import pytest

from model import step
from model.loop import ModelError

LOOP = step.loop_from(kvco=300e6, icp=30e-6, r=12e3, c1=33e-12, c2=2.2e-12, n_eff=10.2)


def test_first_cycle_follows_the_pump_charge():
    print("the first edge moves by Icp T_start / C2 times Kvco over N f_ref, less what C1 takes")
    errors = step.response(LOOP, 1.2e-9, 3)
    assert errors[0] == pytest.approx(1.2e-9)
    # charge on C2 alone, before it shares with C1, sets an upper bound on the first move
    bound = LOOP.icp * 1.2e-9 / LOOP.c2 * LOOP.kvco / LOOP.n_eff / LOOP.f_ref * LOOP.t_ref
    assert 0.2 * bound < errors[0] - errors[1] < bound


def test_step_undershoots_and_settles():
    print("a 1.2 ns step crosses zero, undershoots and settles within 50 ps in about a microsecond")
    errors = step.response(LOOP, 1.2e-9, 200)
    found = step.features(step.times(LOOP, 200), errors)
    assert 0.1e-6 < found["zero_crossing_s"] < found["undershoot_time_s"] < found["settle_s"] < 1.2e-6
    assert 50e-12 < found["undershoot_s"] < 600e-12


def test_sign_of_the_step_is_kept():
    print("a step of the other sign gives the mirrored response")
    plus = step.response(LOOP, 1.2e-9, 100)
    minus = step.response(LOOP, -1.2e-9, 100)
    assert np.allclose(plus, -minus)


def test_features_of_a_known_record():
    print("a made-up record with a known crossing, peak and last exit")
    times = np.arange(8) * 10e-9
    errors = np.array([400, 200, -100, -300, -120, 60, 40, 10]) * 1e-12
    found = step.features(times, errors)
    assert found["zero_crossing_s"] == pytest.approx(10e-9 + 10e-9 * 200 / 300)
    assert found["undershoot_s"] == pytest.approx(300e-12)
    assert found["undershoot_time_s"] == pytest.approx(30e-9)
    assert found["settle_s"] == pytest.approx(50e-9 + 10e-9 * 10 / 20)


def test_features_refuse_an_unsettled_record():
    with pytest.raises(ModelError):
        step.features(np.arange(4) * 1e-8, np.array([400, -100, -300, -120]) * 1e-12)
    with pytest.raises(ModelError):
        step.features(np.arange(3) * 1e-8, np.array([400, 300, 200]) * 1e-12)


@pytest.mark.parametrize("times,errors", [([0, 1e-8], [1e-9, 0]), ([0, 1e-8, 1e-8], [1e-9, 0, 0]),
                                          ([0, 1e-8, 2e-8], [1e-9, float("nan"), 0]), ("abc", [1, 2, 3])])
def test_garbled_record_fails(times, errors):
    with pytest.raises(ModelError):
        step.features(times, errors)


@pytest.mark.parametrize("model_first", [True, False])
def test_agreement_takes_the_largest_error(model_first):
    print("agreement is the largest difference as a share of the transistor figure, whichever side is larger")
    transistor = {"zero_crossing_s": 170e-9, "undershoot_s": 200e-12, "undershoot_time_s": 330e-9, "settle_s": 800e-9}
    model = dict(transistor, undershoot_s=230e-12, settle_s=840e-9)
    if model_first:
        assert step.agreement(model, transistor) == pytest.approx(15.0)
    else:
        assert step.agreement(transistor, model) == pytest.approx(100 * 30 / 230)


def test_agreement_refuses_a_missing_feature():
    transistor = {"zero_crossing_s": 170e-9, "undershoot_s": 200e-12}
    with pytest.raises(ModelError):
        step.agreement(transistor, transistor)


def test_model_against_a_shifted_copy():
    print("a response compared with itself agrees exactly, and with a loop of 20 % more pump current does not")
    errors = step.response(LOOP, 1.2e-9, 200)
    found = step.features(step.times(LOOP, 200), errors)
    assert step.agreement(found, found) == 0.0
    other = step.loop_from(kvco=300e6, icp=36e-6, r=12e3, c1=33e-12, c2=2.2e-12, n_eff=10.2)
    moved = step.features(step.times(other, 200), step.response(other, 1.2e-9, 200))
    assert step.agreement(moved, found) > 5
    assert step.rms_difference_pct(errors, errors, 1.2e-9) == 0.0
    assert step.rms_difference_pct(step.response(other, 1.2e-9, 200), errors, 1.2e-9) > 1


def test_frequency_error_start():
    print("a ring that starts 0.5 % fast pulls fb early before the loop turns it")
    errors = step.response(LOOP, 0.0, 50, frequency_error=0.005)
    assert errors[1] < 0
    assert errors[1] == pytest.approx(-0.005 * LOOP.t_ref, rel=0.1)
    assert math.isfinite(errors[-1])


def test_cold_start_settles_on_the_curve():
    print("from either held level the loop settles where the ring's curve gives the target")
    from model import bands
    curve = bands.Curve(3, (0.5, 0.6, 0.9, 1.2, 1.3), (1.08e9, 1.09e9, 1.17e9, 1.29e9, 1.31e9))
    target = 1.2e9
    vctrl = curve.control_for(target)
    loop = step.loop_from(curve.gain(vctrl), 30e-6, 12e3, 33e-12, 2.2e-12, target / 100e6)
    for held in (0.6, 1.2):
        errors, controls = step.cold_start(loop, curve, held, 2000)
        assert controls[-1] == pytest.approx(vctrl, abs=1e-4)
        assert np.max(np.abs(errors)) <= loop.t_ref
        assert 0.2e-6 < step.settle_time(step.times(loop, 2000), errors) < 10e-6


def test_cold_start_refuses_a_level_off_the_curve():
    from model import bands
    curve = bands.Curve(3, (0.6, 1.2), (1.09e9, 1.29e9))
    with pytest.raises(ModelError):
        step.cold_start(LOOP, curve, 0.4, 100)


# Step of the settled loop, averaged over the fractional period

DESIGN = step.loop_from(kvco=298e6, icp=40.7e-6, r=14.0e3, c1=36.9e-12, c2=2.2e-12, n_eff=10.2)
RESIDUE = np.array([18.0, -6.0, 11.0, -21.0, -2.0]) * 1e-12
CYCLES = 50


def stepped(loop, cycles=CYCLES, delay=1e-9):
    return step.times(loop, cycles), step.response(loop, -delay, cycles)


def test_period_average_removes_a_five_edge_residue():
    print("a residue repeating every five edges averages to its mean, and a ramp keeps its slope")
    times, averaged = step.period_average(np.tile(RESIDUE, 8) - RESIDUE.mean())
    assert np.allclose(averaged, 0.0, atol=1e-18)
    times, averaged = step.period_average(np.arange(12.0) * 3.0)
    assert np.allclose(times, np.arange(2.0, 10.0))
    assert np.allclose(averaged, times * 3.0)


def test_step_features_of_a_known_record():
    print("a made-up record: the crossing, and a parabola's peak between the averaged edges")
    errors = np.array([-10, -10, -10, -10, -10, 10, 10, 20, 30, 30, 30, 20, 0, 10]) * 1e-12
    times = np.arange(errors.size) * 10e-9
    centres, averaged = step.period_average(errors, times_s=times)
    found = step.step_features(times, errors)
    assert centres[:2] == pytest.approx([20e-9, 30e-9])
    assert averaged[:5] * 1e12 == pytest.approx([-10, -6, -2, 4, 12])
    assert found["zero_crossing_s"] == pytest.approx(40e-9 + 10e-9 * 2 / 6)
    # averaged edges of 24, 26 and 22 ps at 80, 90 and 100 ns put the vertex a sixth of a period early
    assert found["undershoot_s"] == pytest.approx(26e-12 + 1e-12 / 12)
    assert found["undershoot_time_s"] == pytest.approx(90e-9 - 10e-9 / 6)


def test_exact_model_with_a_residue_agrees():
    print("the exact model against itself plus a five-edge residue reads under 2 %")
    times, errors = stepped(DESIGN)
    for phase in range(5):
        residue = np.roll(np.tile(RESIDUE, CYCLES // 5), phase)
        found = step.step_features(times, errors + residue - RESIDUE.mean())
        figure = step.agreement(step.step_features(times, errors), found)
        print(f"  residue from position {phase}: {figure:.3f} %")
        assert figure < 2


def test_residue_read_edge_by_edge_would_not_agree():
    print("the same residue without the average moves the undershoot by more than 2 %")
    times, errors = stepped(DESIGN)
    residue = np.tile(RESIDUE, CYCLES // 5)
    ours = step.step_features(times, errors, edges=1)
    theirs = step.step_features(times, errors + residue, edges=1)
    assert step.agreement(ours, theirs) > 2


@pytest.mark.xfail(strict=True, reason="20 % more loop gain moves the features of the design's loop by only "
                   "16.4 % (zero crossing 103.0 against 120.2 ns), so the 20 % row passes a model with that error")
def test_loop_gain_20_percent_high_is_caught():
    times, errors = stepped(DESIGN)
    high = step.loop_from(kvco=298e6, icp=1.2 * 40.7e-6, r=14.0e3, c1=36.9e-12, c2=2.2e-12, n_eff=10.2)
    figure = step.agreement(step.step_features(*stepped(high)), step.step_features(times, errors))
    print(f"20 % more loop gain reads {figure:.2f} %")
    assert figure > 20


@pytest.mark.parametrize("factor,least", [(1.2, 12), (1 / 1.2, 12), (1.5, 30), (2.0, 40)])
def test_loop_gain_error_is_read(factor, least):
    print("a model with more or less loop gain reads a difference that grows with the error")
    times, errors = stepped(DESIGN)
    other = step.loop_from(kvco=298e6 * factor, icp=40.7e-6, r=14.0e3, c1=36.9e-12, c2=2.2e-12, n_eff=10.2)
    figure = step.agreement(step.step_features(*stepped(other)), step.step_features(times, errors))
    print(f"  loop gain times {factor:.3f}: {figure:.2f} %")
    assert figure > least


def test_step_sign_does_not_matter():
    print("a step of either sign gives the same features")
    times, errors = stepped(DESIGN)
    assert step.step_features(times, errors) == pytest.approx(step.step_features(times, -errors))


def test_step_features_refuse_a_record_too_short():
    print("a record that ends before the undershoot turns, or never crosses zero, fails")
    times, errors = stepped(DESIGN, cycles=22)
    with pytest.raises(ModelError):
        step.step_features(times, errors)
    with pytest.raises(ModelError):
        step.step_features(times[:8], errors[:8])


@pytest.mark.parametrize("times,errors", [([0, 1e-8], [1e-9, 0]), (np.arange(9) * 1e-8, [1e-9] * 8),
                                          (np.arange(9) * 1e-8, [-1e-9, 1e-9, float("nan"), 0, 0, 0, 0, 0, 0]),
                                          (np.zeros(9), np.linspace(-1e-9, 1e-9, 9)), ("abcdefghi", np.ones(9))])
def test_garbled_step_record_fails(times, errors):
    with pytest.raises(ModelError):
        step.step_features(times, errors)
