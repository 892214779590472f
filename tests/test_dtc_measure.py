"""DTC and BBPD measurement tests"""

import numpy as np
import pytest

from pll import inl

LSB = 12e-12
CODES = np.arange(128)


def line(delay0=0.5e-9, lsb=LSB):
    return delay0 + lsb * CODES


# transfer

def test_straight_line():
    print("straight line: span, lsb and delay at code 0")
    result = inl.transfer(line())
    assert result.span == pytest.approx(127 * LSB, rel=1e-9)
    assert result.lsb == pytest.approx(LSB, rel=1e-9)
    assert result.delay0 == pytest.approx(0.5e-9, rel=1e-9)
    assert result.inl_lsb < 1e-6 and result.dnl_lsb < 1e-6


def test_bow():
    print("parabolic bow of 1.5 LSB: best-fit INL is 0.6614 of the bow")
    bow = 1.5 * LSB * 4 * CODES * (127 - CODES) / 127 ** 2
    result = inl.transfer(line() + bow)
    assert result.lsb == pytest.approx(LSB, rel=1e-9)
    assert result.inl_lsb == pytest.approx(1.5 * 0.6614, rel=0.01)
    # the middle lies above the fitted line for an upward bow
    assert result.residual_lsb[64] > 0 > result.residual_lsb[0]


def test_downward_bow_sign():
    print("downward bow: same size, middle below the line")
    bow = -1.5 * LSB * 4 * CODES * (127 - CODES) / 127 ** 2
    result = inl.transfer(line() + bow)
    assert result.inl_lsb == pytest.approx(1.5 * 0.6614, rel=0.01)
    assert result.residual_lsb[64] < 0 < result.residual_lsb[0]


def test_step():
    print("step of 2 LSB at code 64: INL 0.988 / 1.0234 LSB, DNL 1.954")
    delays = line() + 2 * LSB * (CODES >= 64)
    result = inl.transfer(delays)
    slope = LSB * (1 + 2 * 16 / 1365.25)
    assert result.lsb == pytest.approx(slope, rel=1e-6)
    assert result.inl_lsb == pytest.approx(0.988 / 1.0234, rel=0.01)
    assert result.dnl_lsb == pytest.approx(3 * LSB / slope - 1, rel=1e-6)
    assert result.span == pytest.approx(129 * LSB, rel=1e-9)


def test_span_of_short_transfer():
    print("span is last minus first, not the fitted range")
    result = inl.transfer([1e-9, 2e-9, 2.5e-9, 4e-9])
    assert result.span == pytest.approx(3e-9)


@pytest.mark.parametrize("delays", [[], [1e-9, 2e-9], [1e-9, np.nan, 3e-9], [1e-9, None, 3e-9], [[1e-9, 2e-9, 3e-9]]])
def test_missing_or_garbled_delays_fail(delays):
    print(f"garbled delays {delays!r} must raise")
    with pytest.raises((ValueError, TypeError)):
        inl.transfer(delays)


def test_falling_transfer_fails():
    print("a delay that falls with code is a swapped sign and must raise")
    with pytest.raises(ValueError):
        inl.transfer(line()[::-1])


# edge pairing

def test_edge_delays():
    print("each start edge pairs with the next end edge")
    starts = np.array([1e-9, 11e-9, 21e-9])
    ends = starts + np.array([0.5e-9, 1.5e-9, 2.0e-9])
    np.testing.assert_allclose(inl.edge_delays(starts, ends), [0.5e-9, 1.5e-9, 2.0e-9])


def test_edge_delays_missing_or_extra_edge_fails():
    print("a missing or doubled output edge must raise")
    starts = np.array([1e-9, 11e-9, 21e-9])
    with pytest.raises(ValueError):
        inl.edge_delays(starts, starts[:2] + 1e-9)
    with pytest.raises(ValueError):
        inl.edge_delays(starts, np.sort(np.concatenate([starts + 1e-9, [12e-9]])))


def trapezoid(time, starts, stops, rise=40e-12):
    wave = np.zeros_like(time)
    for up, down in zip(starts, stops):
        wave = np.maximum(wave, np.clip((time - up) / rise + 0.5, 0, 1) * np.clip((down - time) / rise + 0.5, 0, 1))
    return 1.8 * wave


def test_wave_delays_rising_and_falling():
    print("delays read from waveforms: 0.5 and 1.5 ns on rising edges, 0.3 ns on falling edges")
    time = np.arange(0.0, 30e-9, 2e-12)
    starts = np.array([1e-9, 11e-9])
    v_in = trapezoid(time, starts, starts + 5e-9)
    v_out = trapezoid(time, starts + [0.5e-9, 1.5e-9], starts + 5.3e-9)
    np.testing.assert_allclose(inl.wave_delays(time, v_in, v_out, 0.9, "rising"), [0.5e-9, 1.5e-9], atol=0.1e-12)
    np.testing.assert_allclose(inl.wave_delays(time, v_in, v_out, 0.9, "falling"), [0.3e-9, 0.3e-9], atol=0.1e-12)


def test_wave_delays_flat_or_garbled_fails():
    print("a flat output, a swapped pair or NaN samples must raise")
    time = np.arange(0.0, 30e-9, 2e-12)
    starts = np.array([1e-9, 11e-9])
    v_in = trapezoid(time, starts, starts + 5e-9)
    v_out = trapezoid(time, starts + 0.5e-9, starts + 5.3e-9)
    with pytest.raises(ValueError):
        inl.wave_delays(time, v_in, np.zeros_like(v_in), 0.9)
    with pytest.raises(ValueError):
        inl.wave_delays(time, v_out, v_in, 0.9)
    bad = v_out.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        inl.wave_delays(time, v_in, bad, 0.9)


# trim choice

def test_choose_trim_lowest_that_reaches():
    print("lowest trim whose span reaches 1.4 ns, in both orders")
    spans = {0: 1.2e-9, 1: 1.45e-9, 2: 1.7e-9, 3: 2.0e-9}
    assert inl.choose_trim(spans, 1.4e-9) == 1
    assert inl.choose_trim(dict(reversed(spans.items())), 1.4e-9) == 1
    assert inl.choose_trim({0: 1.5e-9, 1: 1.8e-9}, 1.4e-9) == 0


def test_choose_trim_none_reaches():
    print("no trim reaches: the widest is taken")
    assert inl.choose_trim({0: 1.1e-9, 1: 1.3e-9, 2: 1.2e-9}, 1.4e-9) == 1


def test_choose_trim_garbled_fails():
    with pytest.raises(ValueError):
        inl.choose_trim({}, 1.4e-9)
    with pytest.raises(ValueError):
        inl.choose_trim({0: np.nan, 1: 1.5e-9}, 1.4e-9)


# decision point

def test_decision_point():
    print("sign high while ref leads, turning between -40 and -35 ps")
    offsets = np.arange(-100e-12, 101e-12, 5e-12)
    signs = (offsets < -37e-12).astype(int)
    assert inl.decision_point(offsets, signs) == pytest.approx(-37.5e-12)
    shuffled = np.random.default_rng(1).permutation(offsets.size)
    assert inl.decision_point(offsets[shuffled], signs[shuffled]) == pytest.approx(-37.5e-12)


def test_decision_point_swapped_sign_fails():
    print("a sign that turns from low to high is swapped and must raise")
    offsets = np.arange(-100e-12, 101e-12, 5e-12)
    with pytest.raises(ValueError):
        inl.decision_point(offsets, (offsets > 0).astype(int))


def test_decision_point_garbled_fails():
    offsets = np.arange(-20e-12, 21e-12, 5e-12)
    with pytest.raises(ValueError):
        inl.decision_point(offsets, np.ones(offsets.size, dtype=int))
    with pytest.raises(ValueError):
        inl.decision_point(offsets, np.array([1, 0, 1, 0, 1, 0, 0, 0, 0]))
    with pytest.raises(ValueError):
        inl.decision_point(offsets[:-1], (offsets < 0).astype(int))
    with pytest.raises(ValueError):
        inl.decision_point(offsets, np.full(offsets.size, 0.5))


# code timing of the dtc bench

def test_code_moves_one_cycle_ahead():
    print("the code of cycle k reaches the register inputs after output edge k-2 and before input edge k-1")
    from pll.benches import dtc
    for k in range(2, 12):
        latest_output_edge = dtc.FIRST_EDGE + (k - 2) * dtc.PERIOD + dtc.PERIOD / 2
        assert latest_output_edge < dtc.code_time(k) < dtc.FIRST_EDGE + (k - 1) * dtc.PERIOD
        assert dtc.FIRST_EDGE + (k - 1) * dtc.PERIOD < dtc.trim_time(k) < dtc.FIRST_EDGE + k * dtc.PERIOD


# fine time grid of the dtc sweep

def test_predicted_delay_follows_the_parabola():
    print("the expected delay passes through the three scanned codes and bends as they do")
    from pll.benches import dtc
    curve = dtc.predicted([1.8e-9, 2.5e-9, 3.3e-9])
    assert curve(0) == pytest.approx(1.8e-9)
    assert curve(64) == pytest.approx(2.5e-9)
    assert curve(127) == pytest.approx(3.3e-9)
    assert curve(32) < (1.8e-9 + 2.5e-9) / 2


def test_first_two_cycles_may_take_any_code():
    print("the two cycles after the operating point get a window over every code's delay")
    from pll.benches import dtc
    curve = dtc.predicted([1.8e-9, 2.5e-9, 3.3e-9])
    expected = dtc.expected_delays([(0, 5), (0, 127), (0, 0), (0, 127)], curve, 0.15e-9)
    assert expected[0] == pytest.approx((1.95e-9, 3.45e-9))
    assert expected[1] == pytest.approx((1.95e-9, 3.45e-9))
    assert expected[2] == pytest.approx((1.95e-9, 1.95e-9))
    assert expected[3] == pytest.approx((3.45e-9, 3.45e-9))


def fake_scan(monkeypatch, span_of, late=(), first=None):
    """Run dtc.scan on a stand-in for the transient that gives span_of(trim) and records the trims run."""
    from pll.benches import dtc
    tried = []

    def delays(header, netlist, folder, schedule, name, expected=None):
        trim = schedule[0][0]
        tried.append(trim)
        if trim in late:
            raise dtc.LateEdge(f"{name}: out rose after in fell in cycle 1")
        span = span_of(trim)
        rise = np.array([1.8e-9] * (len(schedule) - 3) + [1.8e-9, 1.8e-9 + span / 2, 1.8e-9 + span])
        return rise, None, 0.0, 0.1e-9

    monkeypatch.setattr(dtc, "delays", delays)
    points, lag = dtc.scan("header", "netlist", "folder", 1.4e-9, first=first)
    spans = {trim: d[2] - d[0] for trim, d in points.items()}
    return tried, spans, lag


@pytest.mark.parametrize("slope, offset", [(42e-9, 0.0), (39e-9, 0.05e-9), (21.5e-9, 0.0), (65e-9, 0.0),
                                           (18e-9, 0.09e-9), (36.7e-9, 0.1e-9), (27e-9, 0.2e-9)])
def test_scan_finds_the_lowest_trim_that_reaches(monkeypatch, slope, offset):
    from pll.benches import dtc

    def span_of(trim):
        return slope / dtc.leg_units(trim) + offset

    chosen = min(trim for trim in dtc.TRIMS if span_of(trim) >= 1.4e-9)
    tried, spans, lag = fake_scan(monkeypatch, span_of)
    print(f"span {slope * 1e9:.1f} ns unit / U + {offset * 1e9:.2f} ns: trims {tried}")
    assert inl.choose_trim(spans, 1.4e-9) == chosen
    assert chosen in tried and (chosen == 0 or chosen - 1 in tried)
    assert len(tried) <= 4 and lag == pytest.approx(0.1e-9)


@pytest.mark.parametrize("first, slope", [(9, 36.7e-9), (9, 39e-9), (9, 34e-9), (9, 52e-9), (0, 80e-9), (15, 27e-9),
                                          (15, 15e-9), (1, 72e-9), (5, 42e-9)])
def test_scan_from_the_recorded_trim(monkeypatch, first, slope):
    from pll.benches import dtc

    def span_of(trim):
        return slope / dtc.leg_units(trim)

    reaching = [trim for trim in dtc.TRIMS if span_of(trim) >= 1.4e-9]
    chosen = min(reaching) if reaching else None
    tried, spans, _ = fake_scan(monkeypatch, span_of, first=first)
    print(f"recorded trim {first}, span {slope * 1e9:.1f} ns unit / U: trims {tried}, lowest reaching {chosen}")
    assert tried[0] == first
    if chosen is None:
        assert max(spans) == 15 and inl.choose_trim(spans, 1.4e-9) == 15
    else:
        assert inl.choose_trim(spans, 1.4e-9) == chosen
        assert chosen == 0 or chosen - 1 in tried
    if chosen == first or (chosen is not None and chosen == first + 1):
        assert len(tried) == 2 or first in (0, 15)


def test_recorded_trim_by_corner_and_sample(monkeypatch):
    print("a mismatch sample at tt starts from its own recorded trim, a corner from the corner's")
    from pll.benches import dtc
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert dtc.recorded_trim("tt") == dtc.TRIM_IN_USE["tt"]
    assert dtc.recorded_trim("ff_hot") == dtc.TRIM_IN_USE["ff_hot"]
    assert dtc.recorded_trim("nowhere") is None
    monkeypatch.setenv("SIGNOFF_SEED", "8")
    assert dtc.recorded_trim("tt") == dtc.SAMPLE_TRIM[8]
    assert dtc.recorded_trim("ss_cold") == dtc.TRIM_IN_USE["ss_cold"]
    monkeypatch.setenv("SIGNOFF_SEED", "99")
    assert dtc.recorded_trim("tt") == dtc.TRIM_IN_USE["tt"]
    monkeypatch.delenv("SIGNOFF_SEED")
    assert dtc.recorded_trim("tt") == dtc.TRIM_IN_USE["tt"]


def test_scan_takes_a_missed_pulse_as_too_long(monkeypatch):
    from pll.benches import dtc
    tried, spans, _ = fake_scan(monkeypatch, lambda trim: 80e-9 / dtc.leg_units(trim), late=range(3, 16))
    print(f"trims {tried}, spans {spans}")
    assert tried[0] == dtc.FIRST_TRIM and inl.choose_trim(spans, 1.4e-9) == 0


def test_scan_fails_when_the_first_long_trim_misses(monkeypatch):
    from pll.benches import dtc
    with pytest.raises(dtc.LateEdge):
        fake_scan(monkeypatch, lambda trim: 42e-9 / dtc.leg_units(trim), late=range(7, 16))


def test_scan_keeps_the_widest_when_none_reaches(monkeypatch):
    from pll.benches import dtc
    tried, spans, _ = fake_scan(monkeypatch, lambda trim: 15e-9 / dtc.leg_units(trim))
    print(f"trims {tried}")
    assert max(spans) == 15 and inl.choose_trim(spans, 1.4e-9) == 15


def test_leg_units_follow_the_legs():
    from pll.benches import dtc
    units = [dtc.leg_units(trim) for trim in dtc.TRIMS]
    assert units[0] == pytest.approx(13 + 2.8 + 5.6 + 11.2 + 22.4) and units[-1] == pytest.approx(13)
    assert max(a / b for a, b in zip(units, units[1:])) < 1.22


def test_grid_breakpoints_lie_in_the_windows():
    print("the grid source puts a corner every grid step inside each window and none outside")
    from pll.benches import dtc
    windows = dtc.edge_windows([(2.0e-9, 2.0e-9), (2.5e-9, 3.0e-9)])
    assert windows[0] == pytest.approx((dtc.FIRST_EDGE - 0.05e-9, dtc.FIRST_EDGE + 0.45e-9))
    assert windows[3] == pytest.approx((dtc.FIRST_EDGE + dtc.PERIOD + 2.05e-9, dtc.FIRST_EDGE + dtc.PERIOD + 3.25e-9))
    text = dtc.grid_source(windows)
    words = text.split("pwl(")[1].split(")")[0].replace("+", " ").split()
    times = np.array([float(w) for w in words[0::2]])[1:]
    assert np.all(np.diff(times) > 0)
    inside = np.zeros(times.size, dtype=bool)
    for start, end in windows:
        inside |= (times >= start - 1e-15) & (times < end)
    assert inside.all()
    steps = np.diff(times)
    assert steps.min() == pytest.approx(dtc.GRID, rel=1e-3)
    assert np.sum(steps < 1.5 * dtc.GRID) >= times.size - len(windows)
