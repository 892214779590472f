"""Frequency sweep and launch delay of the divider bench"""

import numpy as np
import pytest

from pll.benches.divider import F_IN, F_TOP, SWEEP_STEPS, highest_passing, launch_delays
from pll.measure import MeasureError

PERIOD = 1e-9
RESOLUTION = (F_TOP - F_IN) / 2 ** SWEEP_STEPS


def below(threshold):
    return lambda frequency: frequency <= threshold


def test_sweep_resolution():
    print(f"sweep resolution {RESOLUTION / 1e6:.1f} MHz in {SWEEP_STEPS} steps")
    assert RESOLUTION <= 26e6


def test_threshold_inside_the_range():
    figure, tried, bound = highest_passing(below(2.113e9), F_IN, F_TOP, SWEEP_STEPS)
    print("tried:", [(round(f / 1e6, 1), ok) for f, ok in tried])
    assert bound == "bracketed"
    assert figure == pytest.approx(2.1e9)
    assert len(tried) == SWEEP_STEPS + 1
    assert tried[0] == (F_IN, True)
    assert F_TOP not in [f for f, _ in tried]


def test_threshold_just_under_the_top():
    figure, tried, bound = highest_passing(below(2.94e9), F_IN, F_TOP, SWEEP_STEPS)
    assert bound == "bracketed"
    assert figure == pytest.approx(F_TOP - RESOLUTION)
    assert tried[-1] == (F_TOP, False)
    assert len(tried) == SWEEP_STEPS + 2


def test_threshold_at_the_low_end():
    figure, tried, bound = highest_passing(below(F_IN), F_IN, F_TOP, SWEEP_STEPS)
    assert bound == "bracketed"
    assert figure == F_IN
    assert [ok for _, ok in tried] == [True] + [False] * SWEEP_STEPS


def test_threshold_under_the_low_end():
    figure, tried, bound = highest_passing(below(1.3e9), F_IN, F_TOP, SWEEP_STEPS)
    assert (figure, bound) == (0.0, "low fails")
    assert tried == [(F_IN, False)]


def test_threshold_above_the_top():
    figure, tried, bound = highest_passing(below(3.5e9), F_IN, F_TOP, SWEEP_STEPS)
    assert (figure, bound) == (F_TOP, "high passes")
    assert len(tried) == SWEEP_STEPS + 2
    assert all(ok for _, ok in tried)


def test_figure_never_exceeds_the_threshold():
    for threshold in np.linspace(1.36e9, 2.94e9, 23):
        figure, _, bound = highest_passing(below(threshold), F_IN, F_TOP, SWEEP_STEPS)
        assert bound == "bracketed"
        assert threshold - RESOLUTION < figure <= threshold


def test_undecided_trial_fails():
    with pytest.raises(MeasureError):
        highest_passing(lambda frequency: None, F_IN, F_TOP, SWEEP_STEPS)
    with pytest.raises(MeasureError):
        highest_passing(lambda frequency: 1, F_IN, F_TOP, SWEEP_STEPS)


def test_bad_bounds_fail():
    with pytest.raises(ValueError):
        highest_passing(below(2e9), F_TOP, F_IN, SWEEP_STEPS)
    with pytest.raises(ValueError):
        highest_passing(below(2e9), F_IN, float("nan"), SWEEP_STEPS)
    with pytest.raises(ValueError):
        highest_passing(below(2e9), F_IN, F_TOP, 0)
    with pytest.raises(ValueError):
        highest_passing(below(2e9), F_IN, F_TOP, 2.5)


def divided(delay, modulus=9, cycles=6, start=3):
    """Input edges every period, and output edges a fixed delay after every modulus-th of them."""
    fin = np.arange(80) * PERIOD + 0.2e-9
    out = fin[start::modulus][:cycles] + delay
    return fin, out


def test_delay_under_one_period():
    fin, out = divided(0.61e-9)
    delays = launch_delays(fin, out, 0.5 * PERIOD, 0.4 * PERIOD)
    print("delays (ns):", np.round(delays * 1e9, 4))
    assert np.allclose(delays, 0.61e-9, atol=1e-15)


def test_delay_over_one_period():
    fin, out = divided(1.23e-9)
    delays = launch_delays(fin, out, 1.2e-9, 0.25 * PERIOD)
    assert np.allclose(delays, 1.23e-9, atol=1e-15)
    assert not np.allclose(delays, 0.23e-9, atol=0.1e-9)


def test_delay_is_not_halved_or_doubled():
    fin, out = divided(0.3e-9)
    with pytest.raises(MeasureError):
        launch_delays(fin, out, 0.6e-9, 0.25 * PERIOD)
    fin, out = divided(1.2e-9)
    with pytest.raises(MeasureError):
        launch_delays(fin, out, 0.6e-9, 0.25 * PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_delay_spread_over_edges(order):
    fin, out = divided(0.6e-9)
    out = out + np.array([0, 20e-12, -30e-12, 10e-12, 0, 5e-12])[::order]
    delays = launch_delays(fin, out, 0.6e-9, 0.25 * PERIOD)
    print("delays (ns):", np.round(delays * 1e9, 4))
    assert delays.min() == pytest.approx(0.57e-9)
    assert delays.max() == pytest.approx(0.62e-9)


def test_delay_from_a_falling_input_is_caught():
    # a delay measured from the input's falling edges is half a period off
    fin, out = divided(0.6e-9)
    with pytest.raises(MeasureError):
        launch_delays(fin + 0.5 * PERIOD, out, 0.6e-9, 0.25 * PERIOD)


def test_delay_ambiguous_spread_fails():
    fin, out = divided(0.6e-9)
    with pytest.raises(MeasureError):
        launch_delays(fin, out, 0.6e-9, 0.5 * PERIOD)
    with pytest.raises(MeasureError):
        launch_delays(fin, out, 0.6e-9, 0)
    with pytest.raises(MeasureError):
        launch_delays(fin, out, float("nan"), 0.25 * PERIOD)


def test_delay_garbled_edges_fail():
    fin, out = divided(0.6e-9)
    swapped = out.copy()
    swapped[[1, 2]] = swapped[[2, 1]]
    with pytest.raises(MeasureError):
        launch_delays(fin, swapped, 0.6e-9, 0.25 * PERIOD)
    holed = fin.copy()
    holed[5] = np.nan
    with pytest.raises(MeasureError):
        launch_delays(holed, out, 0.6e-9, 0.25 * PERIOD)
    with pytest.raises(MeasureError):
        launch_delays(fin, [], 0.6e-9, 0.25 * PERIOD)
    with pytest.raises(MeasureError):
        launch_delays(fin[:1], out, 0.6e-9, 0.25 * PERIOD)


def test_delay_outside_the_input_record_fails():
    fin, out = divided(0.6e-9)
    with pytest.raises(MeasureError):
        launch_delays(fin[10:], out, 0.6e-9, 0.25 * PERIOD)
