"""Loop model tests"""

import math

import control
import numpy as np
import pytest

from model.loop import Loop, ModelError

NOMINAL = dict(kvco=300e6, icp=30e-6, r=12e3, c1=33e-12, c2=2.2e-12, n_eff=10)


def control_loop(loop, order=6):
    """The same open loop built from the control library, with a Pade delay."""
    s = control.tf("s")
    total = loop.c1 + loop.c2
    impedance = (1 + s * loop.r * loop.c1) / (s * total * (1 + s * loop.r * loop.c1 * loop.c2 / total))
    num, den = control.pade(loop.t_ref / 2, order)
    return loop.icp * impedance * loop.kvco / (s * loop.n_eff) * control.tf(num, den)


@pytest.mark.parametrize("kvco_over_n", [20e6, 30e6, 51e6])
def test_closed_loop_agrees_with_control(kvco_over_n):
    print(f"closed loop against the control library at Kvco/N {kvco_over_n / 1e6:.0f} MHz/V")
    loop = Loop(**{**NOMINAL, "kvco": kvco_over_n * 10})
    open_loop = control_loop(loop)
    closed = control.feedback(open_loop, 1)

    assert loop.bandwidth_hz() == pytest.approx(control.bandwidth(closed) / (2 * math.pi), rel=0.01)
    _, margin, _, crossover = control.margin(open_loop)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.5)
    assert loop.crossover_hz() == pytest.approx(crossover / (2 * math.pi), rel=0.01)

    # the response itself, point by point
    freq = np.logspace(4, 7, 30)
    reference = np.array([complex(closed(2j * math.pi * f)) for f in freq])
    assert np.allclose(np.abs(loop.closed_loop(freq)), np.abs(reference), rtol=0.01)


def test_design_table_of_the_plan():
    print("bandwidth and margin against the hand figures for Icp 30 uA, R 12 kOhm, C1 33 pF, C2 2.2 pF")
    for kvco_over_n, bandwidth, margin in ((20e6, 1.75e6, 58.4), (39.4e6, 3.48e6, 57.5), (51e6, 4.49e6, 54.7)):
        loop = Loop(**{**NOMINAL, "kvco": kvco_over_n * 10})
        assert loop.bandwidth_hz() == pytest.approx(bandwidth, rel=0.01)
        assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.2)


def test_double_pump_current_widens_the_loop():
    print("twice the pump current gives a wider loop, not the same one")
    base = Loop(**NOMINAL)
    double = Loop(**{**NOMINAL, "icp": 60e-6})
    assert double.bandwidth_hz() > 1.5 * base.bandwidth_hz()


def test_delay_costs_margin():
    print("the half-period sampling delay costs about 360 f_c T/2 degrees")
    loop = Loop(**NOMINAL)
    fast = Loop(**{**NOMINAL, "f_ref": 1e12})
    expected = 360 * loop.crossover_hz() * loop.t_ref / 2
    assert fast.phase_margin_deg() - loop.phase_margin_deg() == pytest.approx(expected, rel=0.1)


def test_sampled_loop_matches_continuous_in_band():
    print("sampled loop against the continuous one with its half-period delay")
    loop = Loop(**NOMINAL)
    freq = np.array([1e5, 3e5, 1e6])
    assert np.allclose(np.abs(loop.sampled_error_transfer(freq)), np.abs(loop.closed_loop(freq)), rtol=0.03)


def test_noise_transfers_have_their_limits():
    print("pump noise falls as 1/Icp in band, vctrl noise rises through the loop as Kvco/(N f_ref s) beyond it")
    loop = Loop(**NOMINAL)
    low = 1e4
    assert abs(loop.from_pump_current(low)) == pytest.approx(1 / (loop.icp * loop.f_ref), rel=0.02)
    high = 40e6
    expected = loop.kvco / (loop.n_eff * loop.f_ref * 2 * math.pi * high)
    assert abs(loop.from_vctrl(high)) == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("field,value", [("icp", 0.0), ("r", -1.0), ("c1", float("nan")), ("kvco", "fast"),
                                         ("n_eff", None)])
def test_bad_parameter_fails(field, value):
    print(f"loop with {field} = {value!r} must be refused")
    with pytest.raises(ModelError):
        Loop(**{**NOMINAL, field: value})
