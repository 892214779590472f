"""Band search and lock point tests"""

import pytest

from model import bands
from model.loop import ModelError

# three bands, 1.0 to 1.3 GHz at the low level and 1.2 to 1.5 GHz at the high one
BRACKETS = {0: (1.30e9, 1.50e9), 1: (1.15e9, 1.35e9), 2: (1.00e9, 1.20e9)}


def test_single_bracket_is_kept():
    print("1.05 GHz lies only in band 2's bracket")
    assert bands.search(BRACKETS, 1.05e9) == 2


@pytest.mark.parametrize("target,band", [(1.17e9, 2), (1.19e9, 1), (1.32e9, 1), (1.34e9, 0)])
def test_two_brackets_keep_the_better_centred(target, band):
    print(f"{target / 1e9:.2f} GHz lies in two brackets; band {band} centres it better")
    assert bands.search(BRACKETS, target) == band


def test_order_of_the_table_does_not_matter():
    print("the same choice from the table in reverse order")
    reverse = dict(reversed(list(BRACKETS.items())))
    for target in (1.17e9, 1.19e9, 1.32e9, 1.34e9):
        assert bands.search(reverse, target) == bands.search(BRACKETS, target)


def test_nearest_centre_is_not_enough():
    print("a band whose centre is nearer but whose bracket misses the target is not kept")
    brackets = {0: (1.10e9, 1.20e9), 1: (0.90e9, 1.211e9)}
    assert bands.search(brackets, 1.21e9) == 1


def test_no_bracket():
    print("a target outside every bracket gives no band")
    assert bands.search(BRACKETS, 1.6e9) is None


@pytest.mark.parametrize("brackets", [{}, {0: (1.2e9, 1.1e9)}, {0: (float("nan"), 1.1e9)}, {0: (0.0, 1e9)}])
def test_garbled_table_fails(brackets):
    print(f"band table {brackets} must be refused")
    with pytest.raises(ModelError):
        bands.search(brackets, 1.1e9)


def test_lock_point_and_local_gain():
    print("a straight curve of 0.5 GHz/V gives that gain and the vctrl that meets the target")
    curve = bands.Curve(3, (0.5, 0.6, 0.9, 1.2, 1.3), (0.95e9, 1.0e9, 1.15e9, 1.3e9, 1.35e9))
    assert curve.control_for(1.1e9) == pytest.approx(0.8, abs=1e-6)
    assert curve.gain(0.8) == pytest.approx(0.5e9, rel=1e-6)
    assert curve.control_for(1.4e9) is None


def test_steep_and_flat_segments_give_their_own_gain():
    print("a curve flat below 0.7 V gives a low gain there and a high one above")
    curve = bands.Curve(0, (0.5, 0.6, 0.9, 1.2, 1.3), (1.00e9, 1.01e9, 1.20e9, 1.40e9, 1.45e9))
    assert curve.gain(0.55) < 0.2 * curve.gain(1.0)


def test_drift_moves_the_lock_point():
    print("a 3 % drift moves vctrl by 3 % of the frequency over the gain, each way")
    curve = bands.Curve(2, (0.5, 0.6, 0.9, 1.2, 1.3), (0.95e9, 1.0e9, 1.15e9, 1.3e9, 1.35e9))
    points, misses = bands.lock_points({2: curve}, {2: (1.0e9, 1.3e9)}, [1.1e9], 0.03)
    assert not misses
    moved = sorted(p.vctrl for p in points if p.drift)
    assert moved[0] == pytest.approx(0.8 - 1.1e9 * 0.03 / 1.03 / 0.5e9, abs=2e-3)
    assert moved[1] == pytest.approx(0.8 + 1.1e9 * 0.03 / 0.97 / 0.5e9, abs=2e-3)


def test_measured_shifts_move_the_lock_point_one_way_each():
    print("a ring 6 % fast at one end of the range and 2 % slow at the other")
    curve = bands.Curve(2, (0.5, 0.6, 0.9, 1.2, 1.3), (0.95e9, 1.0e9, 1.15e9, 1.3e9, 1.35e9))
    points, misses = bands.lock_points({2: curve}, {2: (1.0e9, 1.3e9)}, [1.1e9], (0.06, -0.02))
    assert not misses
    moved = {p.drift: p.vctrl for p in points if p.drift}
    assert moved[0.06] == pytest.approx(0.8 - 1.1e9 * 0.06 / 1.06 / 0.5e9, abs=2e-3)
    assert moved[-0.02] == pytest.approx(0.8 + 1.1e9 * 0.02 / 0.98 / 0.5e9, abs=2e-3)


def test_drift_out_of_the_curve_is_listed():
    print("a drift that leaves the measured curve is listed as a miss, not dropped")
    curve = bands.Curve(2, (0.5, 1.3), (1.0e9, 1.1e9))
    points, misses = bands.lock_points({2: curve}, {2: (1.0e9, 1.1e9)}, [1.09e9], 0.03)
    assert len(points) == 2 and len(misses) == 1


@pytest.mark.parametrize("vctrl,freq", [((0.5,), (1e9,)), ((0.5, 0.5), (1e9, 1.1e9)), ((0.5, 1.0), (1.1e9, 1e9)),
                                        ((0.5, 1.0), (1e9, float("nan"))), ((0.5, "x"), (1e9, 1.1e9))])
def test_garbled_curve_fails(vctrl, freq):
    print(f"curve {vctrl} {freq} must be refused")
    with pytest.raises(ModelError):
        bands.Curve(0, vctrl, freq)


def test_targets_hold_the_fine_sweep():
    found = bands.targets(0.8e9, 1.2e9, 9, [1.10e9 + k * 1e6 for k in range(31)])
    assert len(found) == 9 + 31 - 1
    assert found[0] == 0.8e9 and found[-1] == 1.2e9
