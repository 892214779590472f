"""DTC code timing measurement tests"""

import numpy as np
import pytest

from pll.benches import dtc_timing
from pll.benches.dtc_timing import TimingError

VDD = 1.8
PERIOD = 10e-9
WIDTH = 3.33e-9
LSB = 12e-12


def trapezoid(time, starts, stops, rise=40e-12):
    """0 to VDD pulses with linear edges centred on the given times."""
    wave = np.zeros_like(time)
    for up, down in zip(starts, stops):
        wave = np.maximum(wave, np.clip((time - up) / rise + 0.5, 0, 1) * np.clip((down - time) / rise + 0.5, 0, 1))
    return VDD * wave


def pair(delays, count=None, width=WIDTH, out_width=2e-9, step=2e-12):
    """A divider pulse train and the DTC output that rises the given delays after each pulse."""
    count = len(delays) if count is None else count
    starts = 1e-9 + PERIOD * np.arange(count)
    time = np.arange(0.0, starts[-1] + PERIOD, step)
    v_in = trapezoid(time, starts, starts + width)
    live = [(s + d, s + d + out_width) for s, d in zip(starts, delays) if np.isfinite(d)]
    v_out = trapezoid(time, [a for a, _ in live], [b for _, b in live])
    return time, v_in, v_out, starts


# pulse table

def test_cycles_known_delay_and_margin():
    print("pulse table: known delays 2.0 to 2.9 ns, margin is the width less the delay")
    delays = np.array([2.0e-9, 2.5e-9, 2.9e-9])
    time, v_in, v_out, starts = pair(delays)
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    np.testing.assert_allclose(table[:, 0], starts, atol=0.1e-12)
    np.testing.assert_allclose(table[:, 1], starts + WIDTH, atol=0.1e-12)
    np.testing.assert_allclose(table[:, 2] - table[:, 0], delays, atol=0.1e-12)
    np.testing.assert_allclose(table[:, 1] - table[:, 2], WIDTH - delays, atol=0.1e-12)
    np.testing.assert_allclose(table[:, 3] - table[:, 2], 2e-9, atol=0.1e-12)


def test_cycles_swallowed_edge_is_nan():
    print("a pulse whose output never rises reads NaN, the others keep their delays")
    time, v_in, v_out, _ = pair([2.0e-9, np.nan, 2.2e-9])
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    assert np.isnan(table[1, 2])
    assert table[2, 2] - table[2, 0] == pytest.approx(2.2e-9, abs=0.1e-12)


def test_cycles_late_output_has_negative_margin():
    print("an output that rises after the input falls gives a negative margin, not a swap")
    time, v_in, v_out, _ = pair([2.0e-9, 3.6e-9], out_width=1e-9)
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    assert table[1, 1] - table[1, 2] == pytest.approx(WIDTH - 3.6e-9, abs=0.1e-12)


def test_cycles_false_edge_fails():
    print("two output rises in one pulse must raise")
    time, v_in, v_out, starts = pair([2.0e-9, 2.0e-9], out_width=0.5e-9)
    v_out = np.maximum(v_out, trapezoid(time, [starts[0] + 3e-9], [starts[0] + 3.5e-9]))
    with pytest.raises(TimingError):
        dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)


def test_cycles_missing_or_garbled_fails():
    print("a flat input, a short record or NaN samples must raise")
    time, v_in, v_out, _ = pair([2.0e-9, 2.0e-9])
    with pytest.raises(ValueError):
        dtc_timing.cycles(time, np.zeros_like(v_in), v_out, VDD / 2, 0.0)
    with pytest.raises(ValueError):
        dtc_timing.cycles(time[:1], v_in[:1], v_out[:1], VDD / 2, 0.0)
    bad = v_out.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        dtc_timing.cycles(time, v_in, bad, VDD / 2, 0.0)
    with pytest.raises(TimingError):
        dtc_timing.cycles(time, v_in, v_out, VDD / 2, time[-1])


# step errors

def test_step_errors_known_answer():
    print("a step 1.5 LSB late and one 0.5 LSB early against the held delays")
    codes = [0, 0, 70, 70, 0]
    delays = np.array([2.0e-9, 2.0e-9, 2.84e-9 + 1.5 * LSB, 2.84e-9, 2.0e-9 - 0.5 * LSB])
    errors = dtc_timing.step_errors(delays, codes, {0: 1, 70: 3}, LSB)
    np.testing.assert_allclose(errors, [0, 0, 1.5, 0, -0.5], atol=1e-9)


def test_step_errors_lsb_scales():
    print("twice the LSB halves the error, so a factor of two is caught")
    codes = [0, 70, 70]
    delays = np.array([2.0e-9, 2.84e-9 + 24e-12, 2.84e-9])
    assert dtc_timing.step_errors(delays, codes, {0: 0, 70: 2}, 24e-12)[1] == pytest.approx(1.0)
    assert dtc_timing.step_errors(delays, codes, {0: 0, 70: 2}, 12e-12)[1] == pytest.approx(2.0)


def test_step_errors_garbled_fails():
    print("a missing edge, a wrong reference, an unheld code or a bad LSB must raise")
    codes = [0, 70, 70]
    good = np.array([2.0e-9, 2.9e-9, 2.84e-9])
    with pytest.raises(TimingError):
        dtc_timing.step_errors(np.array([2.0e-9, np.nan, 2.84e-9]), codes, {0: 0, 70: 2}, LSB)
    with pytest.raises(TimingError):
        dtc_timing.step_errors(good, codes, {0: 0, 70: 0}, LSB)
    with pytest.raises(TimingError):
        dtc_timing.step_errors(good, codes, {0: 0}, LSB)
    with pytest.raises(TimingError):
        dtc_timing.step_errors(good[:2], codes, {0: 0, 70: 2}, LSB)
    with pytest.raises(TimingError):
        dtc_timing.step_errors(good, codes, {0: 0, 70: 2}, 0.0)
    with pytest.raises(TimingError):
        dtc_timing.step_errors(good, codes, {0: -3, 70: 2}, LSB)


# worst of several

def test_worst_in_both_orders():
    print("the largest magnitude wins whatever its sign or place")
    assert dtc_timing.worst([0.1, -0.4, 0.3]) == pytest.approx(-0.4)
    assert dtc_timing.worst([0.3, -0.4, 0.1][::-1]) == pytest.approx(-0.4)
    assert dtc_timing.worst([0.2, 0.45]) == pytest.approx(0.45)
    assert dtc_timing.worst([0.45, 0.2]) == pytest.approx(0.45)


def test_worst_garbled_fails():
    with pytest.raises(TimingError):
        dtc_timing.worst([])
    with pytest.raises(TimingError):
        dtc_timing.worst([0.1, np.nan])


def test_least_margin_over_steps():
    print("the least margin is taken over every pulse, in both orders")
    for delays in ([2.0e-9, 3.0e-9, 2.5e-9], [2.5e-9, 3.0e-9, 2.0e-9]):
        time, v_in, v_out, _ = pair(delays)
        table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
        assert np.min(table[:, 1] - table[:, 2]) == pytest.approx(WIDTH - 3.0e-9, abs=0.1e-12)


# narrowest output pulse

def test_narrowest_high_over_steps():
    print("the narrowest fb high time is taken over every pulse, in both orders")
    for widths in ([2.0e-9, 0.6e-9, 1.2e-9], [0.6e-9, 1.2e-9, 2.0e-9]):
        time, v_in, v_out, _ = pair([2.0e-9] * 3)
        v_out = np.zeros_like(time)
        for start, width in zip(1e-9 + PERIOD * np.arange(3) + 2.0e-9, widths):
            v_out = np.maximum(v_out, trapezoid(time, [start], [start + width]))
        table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
        assert dtc_timing.narrowest_high(table) == pytest.approx(0.6e-9, abs=0.1e-12)


def test_narrowest_high_garbled_fails():
    print("a missing output fall or an empty table must raise")
    time, v_in, v_out, _ = pair([2.0e-9, np.nan])
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    with pytest.raises(TimingError):
        dtc_timing.narrowest_high(table)
    with pytest.raises(TimingError):
        dtc_timing.narrowest_high(np.zeros((0, 4)))


# largest passing code

def test_largest_passing_code():
    print("delays of 2 ns + code x 12 ps in a 3.33 ns pulse: code 110 is the last to pass")
    sweep = list(range(104, 118))
    delays = [2.0e-9 + code * LSB for code in sweep]
    delays = [d if d < WIDTH else np.nan for d in delays]
    time, v_in, v_out, _ = pair(delays)
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    largest, miss = dtc_timing.largest_passing(sweep, table)
    assert largest == 110 and miss == 7


def test_largest_passing_every_code_to_the_top():
    print("a long pulse that passes codes 121 to 127 gives 127 and no miss")
    sweep = list(range(121, 128))
    time, v_in, v_out, _ = pair([1.8e-9 + code * LSB for code in sweep])
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    assert dtc_timing.largest_passing(sweep, table) == (127, None)


def test_largest_passing_stops_at_first_miss():
    print("a pass after the first miss, with the register cleared, is left out")
    time, v_in, v_out, _ = pair([2.0e-9, 3.0e-9, np.nan, 2.0e-9])
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    assert dtc_timing.largest_passing([50, 60, 70, 80], table) == (60, 2)


def test_largest_passing_late_edge_is_a_miss():
    print("an output that rises after the input falls counts as a miss")
    time, v_in, v_out, _ = pair([2.0e-9, 3.5e-9, np.nan], out_width=1e-9)
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    assert dtc_timing.largest_passing([50, 60, 70], table) == (50, 1)


def test_largest_passing_undecided_fails():
    print("a sweep with no miss, a first miss, or codes out of order is undecided and must raise")
    time, v_in, v_out, _ = pair([2.0e-9, 2.1e-9, 2.2e-9])
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    with pytest.raises(TimingError):
        dtc_timing.largest_passing([50, 60, 70], table)
    with pytest.raises(TimingError):
        dtc_timing.largest_passing([70, 60, 50], table)
    with pytest.raises(TimingError):
        dtc_timing.largest_passing([50, 60], table)
    time, v_in, v_out, _ = pair([np.nan, 2.1e-9])
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    with pytest.raises(TimingError):
        dtc_timing.largest_passing([50, 60], table)


def test_fast_codes_coarse_then_fine():
    print("the fast-band sweep steps 16 codes below 80, then 4 to the top; from 0 it is every 4th code")
    codes = dtc_timing.fast_codes(80)
    assert codes[:6] == [0, 16, 32, 48, 64, 80] and codes[-3:] == [120, 124, 127]
    assert np.all(np.diff(codes[5:-1]) == 4) and len(codes) == 18
    assert dtc_timing.fast_codes(0) == sorted(set(range(0, 128, 4)) | {127})


def test_clear_below_needs_the_guard_up_to_the_fine_codes():
    print("codes up to the fine part must each rise 150 ps or more ahead of the input fall")
    codes = [0, 16, 32, 48]
    time, v_in, v_out, _ = pair([2.0e-9, 2.2e-9, 2.4e-9, 3.3e-9])
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    assert dtc_timing.clear_below(codes, table, 32)
    assert not dtc_timing.clear_below(codes, table, 48)
    print("a code that comes within the guard or misses fails it")
    time, v_in, v_out, _ = pair([2.0e-9, WIDTH - 0.1e-9, np.nan, 2.0e-9])
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    assert not dtc_timing.clear_below(codes, table, 16)
    time, v_in, v_out, _ = pair([2.0e-9, 2.0e-9, np.nan, 2.0e-9])
    table = dtc_timing.cycles(time, v_in, v_out, VDD / 2, 0.0)
    assert dtc_timing.clear_below(codes, table, 16) and not dtc_timing.clear_below(codes, table, 32)
    with pytest.raises(TimingError):
        dtc_timing.clear_below(codes[:3], table, 16)


def test_no_code_passes():
    print("an output that never rises reads NaN everywhere, and code 0 missing gives -1")
    time, v_in, _, _ = pair([2.0e-9, 2.0e-9, 2.0e-9])
    table = dtc_timing.cycles(time, v_in, np.zeros_like(v_in), VDD / 2, 0.0)
    assert np.all(np.isnan(table[:, 2]))
    assert dtc_timing.largest_passing([0, 1, 2], table) == (-1, 0)
    print("an output high from the operating point that falls once and never rises reads the same")
    stuck = np.where(time < 0.5e-9, VDD, 0.0)
    table = dtc_timing.cycles(time, v_in, stuck, VDD / 2, 0.0)
    assert np.all(np.isnan(table[:, 2]))


# top code and code schedule

def test_top_code():
    print("T_vco / LSB at 1.2 and 0.8 GHz with an 11.4 ps LSB, capped at 127")
    assert dtc_timing.top_code(1 / 1.2e9, 11.4e-12) == 74
    assert dtc_timing.top_code(1 / 0.8e9, 11.4e-12) == 110
    assert dtc_timing.top_code(1 / 0.8e9, 8e-12) == 127


def test_schedule_one_cycle_ahead():
    print("the code of cycle s moves 1 ns after divider pulse s-2 ends")
    changes = dtc_timing.schedule(5e-9, PERIOD, WIDTH, [0, 0, 0, 70, 70, 0])
    assert changes[0] == (0.0, 0)
    assert changes[1][1] == 70 and changes[1][0] == pytest.approx(5e-9 + PERIOD + WIDTH + 1e-9)
    assert changes[2][1] == 0 and changes[2][0] == pytest.approx(5e-9 + 3 * PERIOD + WIDTH + 1e-9)
    assert len(changes) == 3


# anchor pulse

def test_steady_pulse_skips_the_first():
    print("the anchor is the second pulse of nominal width, not the one out of the operating point")
    starts = np.array([1.0e-9, 1.0e-9 + PERIOD + 74e-12, 1.0e-9 + 2 * PERIOD + 74e-12])
    time = np.arange(0.0, starts[-1] + PERIOD, 2e-12)
    wave = trapezoid(time, starts, starts + WIDTH)
    rise, width = dtc_timing.steady_pulse(time, wave, VDD / 2, WIDTH)
    assert rise == pytest.approx(starts[1], abs=0.1e-12)
    assert width == pytest.approx(WIDTH, abs=0.1e-12)


def test_steady_pulse_ignores_runts():
    print("pulses far from the nominal width do not count, and one good pulse is not enough")
    starts = np.array([1.0e-9, 1.0e-9 + PERIOD, 1.0e-9 + 2 * PERIOD])
    time = np.arange(0.0, starts[-1] + PERIOD, 2e-12)
    wave = trapezoid(time, starts, starts + np.array([0.5e-9, WIDTH, WIDTH]))
    rise, _ = dtc_timing.steady_pulse(time, wave, VDD / 2, WIDTH)
    assert rise == pytest.approx(starts[2], abs=0.1e-12)
    assert dtc_timing.steady_pulse(time[time < starts[2]], wave[time < starts[2]], VDD / 2, WIDTH) is None


# held references

def test_settled_accepts_a_still_delay():
    print("a held code whose delay moved 0.05 LSB from the cycle before is static")
    delays = np.array([1.80e-9, 1.8006e-9, 2.6e-9, 2.6006e-9])
    dtc_timing.settled(delays, [1, 3], LSB, "case")


def test_settled_rejects_drift_and_garbage():
    print("a held delay still drifting 0.25 LSB a cycle, a NaN or a first cycle must raise")
    delays = np.array([1.800e-9, 1.803e-9, 2.6e-9, 2.6e-9])
    with pytest.raises(TimingError):
        dtc_timing.settled(delays, [1, 3], LSB, "case")
    with pytest.raises(TimingError):
        dtc_timing.settled(np.array([1.8e-9, np.nan]), [1], LSB, "case")
    with pytest.raises(TimingError):
        dtc_timing.settled(delays, [0], LSB, "case")


# run walk of the span trim

def test_walked_trim_down_from_ff_hot():
    print("ff_hot's trim 15 at -40 C: 22.95 ps, gain 36.3 at 1.2 GHz, walks down to trim 11")
    trim, gain = dtc_timing.walked_trim(1 / (1.2e9 * 22.95e-12), 15)
    assert trim == 11
    assert gain == pytest.approx(1 / (1.2e9 * 22.95e-12) * 24.2 / 13)
    assert dtc_timing.WALK_LOW <= gain < dtc_timing.WALK_HIGH


def test_walked_trim_up_from_ss_cold():
    print("ss_cold's trim 1 at 125 C: gain 115 at 1.2 GHz, walks up to trim 8")
    trim, gain = dtc_timing.walked_trim(115.1, 1)
    assert trim == 8
    assert dtc_timing.WALK_LOW <= gain < dtc_timing.WALK_HIGH


def test_walked_trim_stays_inside_the_band():
    for gain in (64.0, 70.0, 77.0):
        assert dtc_timing.walked_trim(gain, 9) == (9, gain)


def test_walked_trim_stops_at_the_ends():
    assert dtc_timing.walked_trim(30.0, 0) == (0, 30.0)
    assert dtc_timing.walked_trim(200.0, 15) == (15, 200.0)
    trim, gain = dtc_timing.walked_trim(500.0, 14)
    assert trim == 15 and gain == pytest.approx(500.0 * 13 / 15.8)


def test_walked_trim_refuses_a_swing():
    print("at trim 15 a gain of 63.9 would step to 77.7, past the high limit, so it stays")
    assert dtc_timing.walked_trim(63.9, 15) == (15, 63.9)
    trim, gain = dtc_timing.walked_trim(63.0, 15)
    assert trim == 14 and gain == pytest.approx(63.0 * 15.8 / 13)


def test_walked_trim_garbled_fails():
    for gain, trim in ((float("nan"), 9), (0.0, 9), (-70.0, 9), (70.0, 16), (70.0, -1)):
        with pytest.raises(TimingError):
            dtc_timing.walked_trim(gain, trim)


def test_drift_end_pairs_one_process_and_supply():
    from pll import spice
    for corner, (temp, pair) in dtc_timing.DRIFT_END.items():
        here = spice.CORNERS[corner]
        assert temp in (-40, 125) and temp != here["temp"]
        if pair is not None:
            there = spice.CORNERS[pair]
            assert there["temp"] == temp
            assert {k: there[k] for k in ("process", "vdd", "res", "cap")} == \
                {k: here[k] for k in ("process", "vdd", "res", "cap")}


# drift run figures

def drift_table(delays, width=WIDTH, high=1.5e-9):
    starts = PERIOD * np.arange(len(delays))
    delays = np.asarray(delays, dtype=float)
    return np.column_stack([starts, starts + width, starts + delays, starts + delays + high])


def test_drift_figures_known_answer():
    print("code 0 at 2.0 ns, code 60 at 2.0 + 60 x 12 ps: margin 3.33 - 2.72 ns, LSB 12 ps")
    delays = [2.0e-9] * 3 + [2.0e-9 + 60 * LSB] * 2
    found = dtc_timing.drift_figures(drift_table(delays), 60)
    assert found["margin"] == pytest.approx(WIDTH - 2.0e-9 - 60 * LSB, abs=1e-15)
    assert found["lsb"] == pytest.approx(LSB, rel=1e-9)
    assert found["high"] == pytest.approx(1.5e-9, abs=1e-15)


def test_drift_figures_least_over_the_top_cycles_in_both_orders():
    base = [2.0e-9] * 3
    for top_delays in ([2.7e-9, 2.8e-9], [2.8e-9, 2.7e-9]):
        found = dtc_timing.drift_figures(drift_table(base + top_delays), 60)
        assert found["margin"] == pytest.approx(WIDTH - 2.8e-9, abs=1e-15)


def test_drift_figures_lost_edge_fails():
    delays = [2.0e-9] * 3 + [2.7e-9, np.nan]
    with pytest.raises(TimingError):
        dtc_timing.drift_figures(drift_table(delays), 60)


def test_drift_figures_garbled_fails():
    with pytest.raises(TimingError):
        dtc_timing.drift_figures(drift_table([2.0e-9] * 4), 60)
    with pytest.raises(TimingError):
        dtc_timing.drift_figures(drift_table([2.0e-9] * 5), 0)
    with pytest.raises(TimingError):
        dtc_timing.drift_figures(np.zeros((5, 2)), 60)
