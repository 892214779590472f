"""Bookkeeping of the modulus window bench"""

import numpy as np
import pytest

from pll.benches import p_window
from pll.measure import MeasureError

PERIOD = 1 / p_window.F_IN


def test_changes_in_the_window_sequence():
    found = p_window.changes(p_window.FIRST, p_window.WINDOW_SEQUENCE)
    print("changed cycles:", found)
    assert found == [(0, 9, 8), (2, 8, 15), (4, 15, 8)]


def test_window_sequence_covers_the_required_changes():
    found = {(old, new) for _, old, new in p_window.changes(p_window.FIRST, p_window.WINDOW_SEQUENCE)}
    assert {(8, 15), (15, 8)} <= found
    assert any(p_window.moved_bits(old, new) == [(0, "falling")] for old, new in found)


def test_every_change_has_a_settling_cycle():
    cycles = [cycle for cycle, _, _ in p_window.changes(p_window.FIRST, p_window.WINDOW_SEQUENCE)]
    assert all(later - earlier >= 2 for earlier, later in zip(cycles, cycles[1:]))


def test_register_sequence_changes_every_cycle_and_holds_the_window_changes():
    sequence = p_window.REGISTER_SEQUENCE
    found = p_window.changes(p_window.FIRST, sequence)
    assert len(found) == len(sequence)
    assert {(old, new) for _, old, new in p_window.changes(p_window.FIRST, p_window.WINDOW_SEQUENCE)} <= \
        {(old, new) for _, old, new in found}


def test_moved_bits_and_their_senses():
    assert p_window.moved_bits(8, 15) == [(0, "rising"), (1, "rising"), (2, "rising")]
    assert p_window.moved_bits(15, 8) == [(0, "falling"), (1, "falling"), (2, "falling")]
    assert p_window.moved_bits(9, 8) == [(0, "falling")]
    assert p_window.moved_bits(12, 11) == [(0, "rising"), (1, "rising"), (2, "falling")]
    assert p_window.moved_bits(10, 10) == []


def test_modulus_outside_the_range_raises():
    with pytest.raises(ValueError):
        p_window.changes(8, [15, 16])


def test_expected_edges_follow_the_moduli():
    edges = p_window.expected_edges(10e-9, [8, 15], PERIOD)
    assert np.allclose(edges, [10e-9, 10e-9 + 8 * PERIOD, 10e-9 + 23 * PERIOD])


@pytest.mark.parametrize("counts, verdict, wrong", [
    ([8, 8, 15, 15, 8], True, None),
    ([8, 8, 8, 15, 8], False, 2),
    ([8, 8, 15, 15, 15], False, 4),
    ([9, 8, 15], False, 0),
    ([8, 8, 15, 8], False, 3),
])
def test_judge_takes_the_first_wrong_cycle(counts, verdict, wrong):
    assert p_window.judge(counts, p_window.WINDOW_SEQUENCE) == (verdict, wrong)


def test_judge_refuses_a_short_run_that_counted_right():
    print("four right counts of five cycles must not pass")
    with pytest.raises(MeasureError):
        p_window.judge([8, 8, 15, 15], p_window.WINDOW_SEQUENCE)


def test_judge_refuses_extra_counts():
    with pytest.raises(MeasureError):
        p_window.judge([8, 8, 15, 15, 8, 8], p_window.WINDOW_SEQUENCE)


def crossings_at(out_edges, first, sequence, lag, spread=0.0):
    """Synthetic p crossings lag after the out edge of each changed cycle, bit k later by k times spread."""
    found = {(bit, sense): [] for bit in range(3) for sense in ("rising", "falling")}
    for cycle, old, new in p_window.changes(first, sequence):
        for bit, sense in p_window.moved_bits(old, new):
            found[(bit, sense)].append(out_edges[cycle] + lag + bit * spread)
    return {key: np.array(value) for key, value in found.items()}


def test_change_lags_of_a_clean_run():
    sequence = p_window.WINDOW_SEQUENCE
    out_edges = p_window.expected_edges(13e-9, sequence, PERIOD)
    found = crossings_at(out_edges, p_window.FIRST, sequence, 3.1e-9, 40e-12)
    rows = p_window.change_lags(out_edges, found, p_window.FIRST, sequence)
    print("rows:", rows)
    assert len(rows) == 1 + 3 + 3
    assert min(row[4] for row in rows) == pytest.approx(3.1e-9)
    assert max(row[4] for row in rows) == pytest.approx(3.18e-9)
    assert [row[3] for row in rows if row[0] == 0] == [0]


def test_change_lags_refuse_a_missing_crossing():
    sequence = p_window.WINDOW_SEQUENCE
    out_edges = p_window.expected_edges(13e-9, sequence, PERIOD)
    found = crossings_at(out_edges, p_window.FIRST, sequence, 3.1e-9)
    found[(0, "falling")] = found[(0, "falling")][:-1]
    with pytest.raises(MeasureError):
        p_window.change_lags(out_edges, found, p_window.FIRST, sequence)


def test_change_lags_refuse_a_crossing_in_the_next_cycle():
    sequence = p_window.WINDOW_SEQUENCE
    out_edges = p_window.expected_edges(13e-9, sequence, PERIOD)
    print("a change 6.2 ns after out lands after the next out edge of a cycle of 8")
    with pytest.raises(MeasureError):
        p_window.change_lags(out_edges, crossings_at(out_edges, p_window.FIRST, sequence, 6.2e-9), p_window.FIRST,
                             sequence)


def test_change_lags_refuse_a_double_crossing():
    sequence = [15, 15]
    out_edges = p_window.expected_edges(13e-9, sequence, PERIOD)
    found = crossings_at(out_edges, 8, sequence, 1e-9)
    found[(2, "rising")] = np.append(found[(2, "rising")], out_edges[0] + 2e-9)
    with pytest.raises(MeasureError):
        p_window.change_lags(out_edges, found, 8, sequence)


def test_latest_after_out_takes_the_worst_crossing():
    out_edges = np.array([10e-9, 16e-9, 27e-9])
    times = np.array([10.7e-9, 10.75e-9, 16.82e-9, 27.6e-9])
    assert p_window.latest_after_out(out_edges, times) == pytest.approx(0.82e-9)


def test_latest_after_out_refuses_an_early_crossing():
    with pytest.raises(MeasureError):
        p_window.latest_after_out([10e-9, 16e-9], [9e-9, 10.7e-9])
    with pytest.raises(MeasureError):
        p_window.latest_after_out([10e-9, 16e-9], [])


def window_closing_at(edge):
    return lambda tau: tau <= edge


def test_bisection_brackets_the_window_edge():
    figure, tried, bound = p_window.latest_safe(window_closing_at(4.13e-9), 0.0, 6e-9, 6)
    print("tried:", [(round(t * 1e9, 4), v) for t, v in tried])
    assert bound == "bracketed"
    assert figure <= 4.13e-9 < figure + 6e-9 / 64
    assert len(tried) == 6
    assert tried[0] == (3e-9, True)


def test_bisection_tries_low_only_when_every_step_fails():
    figure, tried, bound = p_window.latest_safe(window_closing_at(0.05e-9), 0.0, 6e-9, 6)
    assert (figure, bound) == (0.0, "bracketed")
    assert len(tried) == 7 and tried[-1] == (0.0, True)
    figure, tried, bound = p_window.latest_safe(lambda tau: False, 0.0, 6e-9, 6)
    assert (figure, bound) == (None, "low fails")
    assert len(tried) == 7


def test_bisection_tries_high_only_when_every_step_passes():
    figure, tried, bound = p_window.latest_safe(lambda tau: True, 0.0, 6e-9, 6)
    assert (figure, bound) == (6e-9, "high passes")
    assert tried[-1] == (6e-9, True)
    figure, tried, bound = p_window.latest_safe(window_closing_at(5.95e-9), 0.0, 6e-9, 6)
    assert bound == "bracketed" and len(tried) == 7 and tried[-1] == (6e-9, False)


def test_bisection_refuses_a_verdict_that_is_not_a_flag():
    with pytest.raises(MeasureError):
        p_window.latest_safe(lambda tau: None, 0.0, 6e-9, 6)


@pytest.mark.parametrize("low, high, steps", [(6e-9, 0.0, 6), (0.0, float("nan"), 6), (0.0, 6e-9, 0), (0.0, 6e-9, 2.5)])
def test_bisection_refuses_bad_settings(low, high, steps):
    with pytest.raises(ValueError):
        p_window.latest_safe(lambda tau: True, low, high, steps)


def test_bit_crossings_of_a_synthetic_run():
    vdd = 1.8
    time = np.linspace(0, 20e-9, 2001)
    rising = np.clip((time - 5e-9) / 0.1e-9, 0, 1) * vdd
    falling = vdd - np.clip((time - 12e-9) / 0.1e-9, 0, 1) * vdd
    flat = np.zeros_like(time)
    found = p_window.bit_crossings(time, [rising, falling, flat], vdd, 1e-9)
    assert found[(0, "rising")] == pytest.approx([5.05e-9])
    assert found[(0, "falling")].size == 0
    assert found[(1, "falling")] == pytest.approx([12.05e-9])
    assert found[(2, "rising")].size == 0 and found[(2, "falling")].size == 0
    assert p_window.bit_crossings(time, [rising, falling, flat], vdd, 6e-9)[(0, "rising")].size == 0


def test_deck_places_the_register(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider vdd vss fin p0 p1 p2 out\n.ends\n"
                       ".subckt modulus_register vdd vss clk d0 d1 d2 q0 q1 q2\n.ends\n"
                       + "".join(f".subckt {name} a\n.ends\n" for name in
                                 ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")))
    register = p_window.deck("header.spice", netlist, 1.8, "d", [(0.0, 8), (5e-9, 15)], 20e-9, "run.dat")
    assert "xreg vdd_reg 0 out d0 d1 d2 p0 p1 p2 modulus_register" in register
    assert "xdut vdd_div 0 fin p0 p1 p2 out divider" in register
    assert "xd0 d0_r 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_2" in register
    window = p_window.deck("header.spice", netlist, 1.8, "p", [(0.0, 8)], 20e-9, "run.dat")
    assert "xreg vdd_reg 0 out 0 0 0 q0 q1 q2 modulus_register" in window
    assert "xp2 p2_r 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2" in window
    for text in (register, window):
        assert "save v(fin) v(out) v(p0) v(p1) v(p2)" in text
        assert text.startswith("* modulus window bench\n")
