"""Bias start-up judgement tests"""

import math

import numpy as np
import pytest

from pll.benches import bias

RAMP_END = 1.1e-6
TAU = 0.2e-6


def record(start, tau=TAU, final=10e-6, stop=6e-6, points=60001):
    """A current that rises from zero at start towards final with one time constant."""
    time = np.linspace(0.0, stop, points)
    current = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, current


def test_start_after_the_ramp():
    print("core starting 0.3 us after the ramp with a 0.2 us time constant")
    time, current = record(RAMP_END + 0.3e-6)
    settle, final = bias.settling(time, current, RAMP_END)
    assert final == pytest.approx(10e-6, rel=1e-6)
    assert settle == pytest.approx(0.3e-6 + TAU * math.log(10), abs=2e-9)


def test_sign_of_the_current_does_not_matter():
    print("the same start with the probe reading negative current")
    time, current = record(RAMP_END + 0.3e-6)
    settle, final = bias.settling(time, -current, RAMP_END)
    assert final == pytest.approx(10e-6, rel=1e-6)
    assert settle == pytest.approx(0.3e-6 + TAU * math.log(10), abs=2e-9)


def test_start_during_the_ramp():
    print("core settled before the ramp ends: zero settling time")
    time, current = record(0.1e-6, tau=0.05e-6)
    settle, _ = bias.settling(time, current, RAMP_END)
    assert settle == 0.0


def test_overshoot_is_judged_at_the_last_entry():
    print("overshoot of 30 % that returns 1 us after the ramp")
    time, current = record(RAMP_END + 0.1e-6, tau=0.02e-6)
    bump = (time > RAMP_END + 0.5e-6) & (time < RAMP_END + 1.0e-6)
    current = np.where(bump, 13e-6, current)
    settle, _ = bias.settling(time, current, RAMP_END)
    assert settle == pytest.approx(1.0e-6, abs=2e-9)


def test_core_that_never_starts():
    print("core left in its zero-current state: 2 nA of leakage")
    time = np.linspace(0.0, 6e-6, 6001)
    current = 2e-9 * (1 - np.exp(-time / 1e-6))
    settle, final = bias.settling(time, current, RAMP_END)
    assert math.isinf(settle)
    assert final < bias.FLOOR


def test_worst_output_in_both_orders():
    print("two outputs settling 0.5 and 1.5 us after the ramp, given in both orders")
    time, early = record(RAMP_END + 0.5e-6 - TAU * math.log(10))
    _, late = record(RAMP_END + 1.5e-6 - TAU * math.log(10))
    for currents in ({"a": early, "b": late}, {"b": late, "a": early}):
        worst, finals = bias.judge(time, currents, RAMP_END)
        assert worst == pytest.approx(1.5e-6, abs=2e-9)
        assert set(finals) == {"a", "b"}


def test_one_dead_output_fails_the_start():
    print("one output dead, one started")
    time, good = record(RAMP_END)
    worst, _ = bias.judge(time, {"good": good, "dead": np.zeros_like(good)}, RAMP_END)
    assert math.isinf(worst)


@pytest.mark.parametrize("case", ["nan", "short", "unequal", "backwards", "ramp_outside", "empty"])
def test_garbled_records_fail(case):
    print(f"garbled record: {case}")
    time, current = record(RAMP_END)
    if case == "nan":
        current = current.copy()
        current[100] = np.nan
    elif case == "short":
        time, current = time[:1], current[:1]
    elif case == "unequal":
        current = current[:-5]
    elif case == "backwards":
        time = time[::-1]
    with pytest.raises(ValueError):
        if case == "ramp_outside":
            bias.settling(time, current, 10e-6)
        elif case == "empty":
            bias.judge(time, {}, RAMP_END)
        else:
            bias.settling(time, current, RAMP_END)
