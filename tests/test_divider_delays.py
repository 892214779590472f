"""Out edge delay after each modulus change"""

import math

import numpy as np
import pytest

from pll.benches.divider import CHANGES, SEQUENCE, change_delays, delay_spread, launch_delays
from pll.measure import MeasureError

PERIOD = 1 / 1.35e9
BASE = 480e-12


def planted(sequence, shifts):
    """Launch delays whose out edge after each change lands by a known shift off BASE."""
    launch = [BASE, BASE]
    for k in range(1, len(sequence)):
        launch.append(BASE + shifts.get((sequence[k - 1], sequence[k]), 0.0))
    return np.array(launch)


def test_each_change_gets_its_own_edge():
    print("a 9 after an 8 ends 30 ps early and an 8 after a 9 ends 12 ps late; nothing else moves")
    sequence = [8, 8, 9, 9, 8, 8]
    table = change_delays(sequence, planted(sequence, {(8, 9): -30e-12, (9, 8): 12e-12}))
    assert table[(8, 9)] == pytest.approx(BASE - 30e-12)
    assert table[(9, 8)] == pytest.approx(BASE + 12e-12)
    assert table[(8, 8)] == table[(9, 9)] == pytest.approx(BASE)
    assert set(table) == {(8, 8), (8, 9), (9, 9), (9, 8)}


def test_edges_from_a_simulated_train():
    print("out edges built from fin edges and the counts of the bench's sequence give back the planted shifts")
    shifts = {(10, 11): -20e-12, (11, 10): 6e-12, (15, 8): 9e-12}
    wanted = planted(SEQUENCE, shifts)
    starts = 20e-9 + PERIOD * np.concatenate([[0], np.cumsum(SEQUENCE)])
    fin = 20e-9 - 5 * PERIOD + PERIOD * np.arange(sum(SEQUENCE) + 12)
    out = starts + wanted
    table = change_delays(SEQUENCE, launch_delays(fin, out, BASE, 0.3 * PERIOD))
    assert table[(10, 11)] == pytest.approx(BASE - 20e-12)
    assert table[(11, 10)] == pytest.approx(BASE + 6e-12)
    assert table[(15, 8)] == pytest.approx(BASE + 9e-12)
    spread, least, most = delay_spread(table, CHANGES)
    assert spread == pytest.approx(29e-12)
    assert (least, most) == ((10, 11), (15, 8))


def test_repeated_changes_are_averaged():
    print("an 8 after a 15 seen twice, at 470 and 490 ps, reads 480 ps")
    sequence = [8, 15, 8, 15, 8]
    launch = np.array([BASE, BASE, BASE, 470e-12, BASE, 490e-12])
    assert change_delays(sequence, launch)[(15, 8)] == pytest.approx(480e-12)


@pytest.mark.parametrize("order", ["early_first", "late_first"])
def test_spread_in_either_order(order):
    print(f"a spread of 12 ps is found with the changes listed {order.replace('_', ' ')}")
    table = {(8, 9): 470e-12, (9, 8): 482e-12, (9, 9): 476e-12}
    changes = [(8, 9), (9, 9), (9, 8)]
    if order == "late_first":
        changes = changes[::-1]
    spread, least, most = delay_spread(table, changes)
    assert spread == pytest.approx(12e-12)
    assert (least, most) == ((8, 9), (9, 8))


def test_bench_sequence_holds_every_change():
    print("the bench's sequence steps through every change the spread is taken over")
    seen = {(SEQUENCE[k - 1], SEQUENCE[k]) for k in range(1, len(SEQUENCE))}
    assert set(CHANGES) <= seen
    assert {(8, 15), (15, 8), (12, 13), (13, 12)} <= set(CHANGES)


@pytest.mark.parametrize("case", ["short", "long", "nan", "flat"])
def test_garbled_delays_fail(case):
    print(f"a {case} record of delays must fail")
    sequence = [8, 9, 8]
    launch = np.full(len(sequence) + 1, BASE)
    if case == "short":
        launch = launch[:-1]
    elif case == "long":
        launch = np.append(launch, BASE)
    elif case == "nan":
        launch[2] = math.nan
    else:
        launch = launch.reshape(2, 2)
    with pytest.raises(MeasureError):
        change_delays(sequence, launch)


@pytest.mark.parametrize("case", ["missing", "nan", "empty"])
def test_spread_refuses_an_incomplete_table(case):
    print(f"a spread over a {case} table must fail")
    table = {(8, 9): 470e-12, (9, 8): 482e-12}
    changes = [(8, 9), (9, 8)]
    if case == "missing":
        changes.append((9, 10))
    elif case == "nan":
        table[(9, 8)] = math.nan
    else:
        changes = []
    with pytest.raises(MeasureError):
        delay_spread(table, changes)
