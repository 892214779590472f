"""Ring frequency measurement tests"""

import numpy as np
import pytest

from pll import edges
from pll.benches import ring
from pll.edges import MeasurementError

VDD = 1.8
LOW, HIGH = 0.2 * VDD, 0.8 * VDD


def clock(frequency, stop, points_per_cycle=50, phase=0.3):
    """A 0 to 1.8 V clock with soft edges on a slightly uneven time grid."""
    count = int(stop * frequency * points_per_cycle)
    time = np.linspace(0.0, stop, count)
    time[1:-1] += np.random.default_rng(1).uniform(-0.2, 0.2, count - 2) * (time[1] - time[0])
    wave = 0.5 * VDD * (1 + np.tanh(4 * np.sin(2 * np.pi * frequency * time + phase)))
    return time, wave


def trapezoid(period, rise, fall, stop, step=1e-12):
    """A 0 to 1.8 V pulse train with linear edges, high for half the period."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    high = period / 2
    wave = np.where(phase < rise, phase / rise,
                    np.where(phase < high, 1.0,
                             np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    return time, VDD * wave


def test_frequency_of_a_clean_clock():
    print("measuring a 1.234 GHz clock")
    time, wave = clock(1.234e9, 20e-9)
    assert edges.frequency(time, wave, LOW, HIGH) == pytest.approx(1.234e9, rel=1e-3)


def test_frequency_tells_a_clock_from_its_double():
    print("measuring 0.55 and 1.1 GHz clocks")
    slow = edges.frequency(*clock(0.55e9, 30e-9), LOW, HIGH)
    fast = edges.frequency(*clock(1.1e9, 30e-9), LOW, HIGH)
    assert slow == pytest.approx(0.55e9, rel=1e-3)
    assert fast == pytest.approx(1.1e9, rel=1e-3)


def test_window_skips_start_up():
    print("measuring after a start-up at another rate")
    early_time, early = clock(0.7e9, 10e-9)
    late_time, late = clock(1.5e9, 20e-9)
    time = np.concatenate([early_time, 10e-9 + late_time[1:]])
    wave = np.concatenate([early, late[1:]])
    assert edges.frequency(time, wave, LOW, HIGH, start=11e-9) == pytest.approx(1.5e9, rel=1e-3)


def test_ringing_at_the_middle_counts_once():
    print("measuring a clock whose rising edge rings about mid-supply")
    time, wave = trapezoid(1e-9, 100e-12, 100e-12, 20e-9)
    phase = np.mod(time, 1e-9)
    notch = (phase > 60e-12) & (phase < 80e-12)
    wave[notch] = 0.4 * VDD
    assert edges.frequency(time, wave, LOW, HIGH) == pytest.approx(1e9, rel=1e-3)


def test_missing_waveform_fails():
    print("checking that an empty or mismatched waveform fails")
    with pytest.raises(MeasurementError):
        edges.frequency([], [], LOW, HIGH)
    time, wave = clock(1e9, 10e-9)
    with pytest.raises(MeasurementError):
        edges.frequency(time, wave[:-5], LOW, HIGH)


def test_flat_or_short_waveform_fails():
    print("checking that a stopped ring and a short run fail")
    time = np.linspace(0, 20e-9, 2000)
    with pytest.raises(MeasurementError):
        edges.frequency(time, np.full_like(time, 0.9), LOW, HIGH)
    time, wave = clock(1e9, 3e-9)
    with pytest.raises(MeasurementError):
        edges.frequency(time, wave, LOW, HIGH)


def test_garbled_waveform_fails():
    print("checking that noise, a missing pulse, NaN and a bad time column fail")
    time = np.linspace(0, 20e-9, 4000)
    noise = np.random.default_rng(2).uniform(0, VDD, time.size)
    with pytest.raises(MeasurementError):
        edges.frequency(time, noise, LOW, HIGH)

    time, wave = trapezoid(1e-9, 50e-12, 50e-12, 20e-9)
    gap = (time > 8e-9) & (time < 9e-9)
    wave[gap] = 0.0
    with pytest.raises(MeasurementError):
        edges.frequency(time, wave, LOW, HIGH)

    time, wave = clock(1e9, 10e-9)
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        edges.frequency(time, broken, LOW, HIGH)
    with pytest.raises(MeasurementError):
        edges.frequency(time[::-1], wave, LOW, HIGH)


def test_rise_and_fall_are_not_swapped():
    print("measuring 20 to 80 % edges of 100 ps rise and 50 ps fall")
    time, wave = trapezoid(1e-9, 100e-12, 50e-12, 10e-9)
    rise, fall = edges.transitions(time, wave, LOW, HIGH)
    assert rise == pytest.approx(60e-12, rel=0.02)
    assert fall == pytest.approx(30e-12, rel=0.02)


def test_overlap_of_bands():
    print("checking band overlap in both orders")
    assert ring.overlap_pct((1.0, 1.3), (0.9, 1.1)) == pytest.approx(50.0)
    assert ring.overlap_pct((0.9, 1.1), (1.0, 1.3)) == pytest.approx(50.0)
    assert ring.overlap_pct((1.2, 1.5), (0.9, 1.1)) < 0
    spans = [(1.0, 1.3), (0.9, 1.1), (0.85, 0.92)]
    assert ring.overlap_min_pct(spans) == pytest.approx(100 * 0.02 / 0.07)
    assert ring.overlap_min_pct(spans[::-1]) == pytest.approx(100 * 0.02 / 0.07)
    with pytest.raises(ValueError):
        ring.overlap_min_pct(spans[:1])


def test_control_for_target():
    print("interpolating vctrl for a target frequency")
    levels = [0.5, 0.7, 0.9, 1.1, 1.3]
    found = [1.0e9, 1.05e9, 1.15e9, 1.25e9, 1.3e9]
    assert ring.control_for(levels, found, 1.2e9) == pytest.approx(1.0)
    assert ring.control_for(levels, found, 1.0e9) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        ring.control_for(levels, found, 1.4e9)
    with pytest.raises(ValueError):
        ring.control_for(levels, found[::-1], 1.2e9)


def test_overlap_inside_the_segment():
    print("checking band overlap between vdd/3 and 2*vdd/3 in both orders")
    levels = ring.window(VDD)
    assert levels[0] == pytest.approx(0.5) and levels[-1] == pytest.approx(1.3)
    assert any(abs(levels - 0.6) < 1e-9) and any(abs(levels - 1.2) < 1e-9)

    # points outside the segment are wide apart and must not count
    fast = np.array([0.50, 1.00, 1.05, 1.10, 1.20, 1.90]) * 1e9
    slow = np.array([0.40, 0.95, 1.01, 1.07, 1.15, 1.80]) * 1e9
    slower = np.array([0.30, 0.90, 0.92, 0.94, 0.96, 1.70]) * 1e9
    curves = [fast, slow, slower]
    assert ring.segment_spans(levels, curves, VDD)[0] == (pytest.approx(1.0e9), pytest.approx(1.2e9))
    first = 100 * (1.15 - 1.00) / 0.20
    second = 100 * (0.96 - 0.95) / 0.06
    assert ring.overlap_segment_min_pct(levels, curves, VDD) == pytest.approx(second)
    assert ring.overlap_segment_min_pct(levels, curves[::-1], VDD) == pytest.approx(second)
    assert ring.overlap_segment_min_pct(levels, curves[:2], VDD) == pytest.approx(first)
    assert ring.overlap_min_pct([(c.min(), c.max()) for c in curves]) > second

    # bracket ends missing from the control points
    with pytest.raises(ValueError):
        ring.overlap_segment_min_pct(np.linspace(0.5, 1.3, 6), curves, VDD)
    with pytest.raises(ValueError):
        ring.overlap_segment_min_pct(levels, [fast[:3], slow[:3]], VDD)


def test_local_gain():
    print("checking the local gain of an exponential tuning curve")
    levels = ring.window(VDD)
    found = 1e9 * np.exp(0.3 * levels)
    assert ring.local_gains(levels, found)[1:-1] == pytest.approx(np.full(4, 0.3), rel=0.02)


def test_table_round_trip(tmp_path):
    print("writing and reading a ring table")
    levels = ring.window(VDD)
    curves = [np.linspace(1.0e9, 1.3e9, levels.size), np.linspace(0.9e9, 1.2e9, levels.size)]
    path = tmp_path / "ring_table.csv"
    ring.write_table(path, "tt", levels, curves)
    text = path.read_text().splitlines()
    assert text[0] == "# written by the ring bench at tt"
    assert text[1] == "band,vctrl_v,f_hz"
    assert text[2] == "0,0.5000,1.000000e+09"
    assert len(text) == 2 + 2 * levels.size
    corner, read_levels, read_curves = ring.read_table(path)
    assert corner == "tt"
    assert read_levels == pytest.approx(levels, abs=1e-4)
    assert read_curves[1] == pytest.approx(curves[1])
    with pytest.raises(ValueError):
        ring.write_table(path, "tt", levels, [curves[0][:-1]])


@pytest.mark.parametrize("damage", ["no corner line", "bad header", "text value", "short row", "missing band",
                                    "missing point", "negative frequency", "empty"])
def test_garbled_table_fails(tmp_path, damage):
    print(f"reading a ring table with {damage}")
    levels = ring.window(VDD)
    curves = [np.linspace(1.0e9, 1.3e9, levels.size) / (1 + 0.1 * k) for k in range(3)]
    path = tmp_path / "ring_table.csv"
    ring.write_table(path, "ss_hot", levels, curves)
    rows = path.read_text().splitlines()
    if damage == "no corner line":
        rows = rows[1:]
    elif damage == "bad header":
        rows[1] = "band,vctrl,f"
    elif damage == "text value":
        rows[4] = "0,0.9000,fast"
    elif damage == "short row":
        rows[4] = "0,0.9000"
    elif damage == "missing band":
        rows = [r for r in rows if not r.startswith("1,")]
    elif damage == "missing point":
        del rows[-1]
    elif damage == "negative frequency":
        rows[4] = rows[4].split(",")[0] + "," + rows[4].split(",")[1] + ",-1e9"
    elif damage == "empty":
        rows = []
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        ring.read_table(path)
    path.unlink()
    with pytest.raises(FileNotFoundError):
        ring.read_table(path)


def test_tuning_plot_reads_every_table(tmp_path):
    print("drawing tuning curves from two tables, then from a garbled one")
    from pll import plot_tuning
    tables = []
    for corner, vdd in (("tt", 1.8), ("ss_hot", 1.71)):
        levels = ring.window(vdd)
        path = tmp_path / f"{corner}.csv"
        ring.write_table(path, corner, levels, [np.linspace(1.0e9, 1.3e9, levels.size) / (1 + 0.1 * k) for k in range(4)])
        tables.append(path)
    out = tmp_path / "tuning.png"
    plot_tuning.tuning_curves(tables, out, "test")
    assert out.stat().st_size > 1000

    tables[1].write_text(tables[1].read_text().replace("band,vctrl_v,f_hz", "band,f_hz,vctrl_v"))
    out.unlink()
    with pytest.raises(ValueError):
        plot_tuning.tuning_curves(tables, out, "test")
    assert not out.exists()


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_window_holds_the_bracket_ends(vdd):
    print(f"checking the control points at vdd {vdd} V")
    levels = ring.window(vdd)
    assert levels[0] == pytest.approx(0.5) and levels[-1] == pytest.approx(vdd - 0.5)
    assert np.all(np.diff(levels) > 0)
    for end in ring.segment(vdd):
        assert np.min(np.abs(levels - end)) < 1e-9


def test_a_band_above_its_bound_runs_again_at_the_widest_step():
    print("stepping a bank whose band 8 runs faster than band 7")
    calls = []

    def run(band, fastest, slowest):
        calls.append((band, fastest))
        frequency = 1.2e9 / (1 + band / 8) * (1.1 if band == 8 else 1.0)
        if frequency > fastest:
            raise ring.AboveBound(f"band {band} runs above its bound")
        return [(0.9 * frequency, 0, 0, 0, 0), (frequency, 0, 0, 0, 0)]

    table = ring.step_bands(run)
    assert sorted(table) == list(range(ring.BANDS))
    assert [c for c in calls if c[0] == 8] == [(8, calls[8][1]), (8, ring.FASTEST)]


def test_a_band_above_the_widest_bound_still_raises():
    print("stepping a bank whose band 3 runs above every bound")

    def run(band, fastest, slowest):
        if band == 3:
            raise ring.AboveBound("band 3 runs above its bound")
        return [(1e9 / (1 + band), 0, 0, 0, 0), (1.1e9 / (1 + band), 0, 0, 0, 0)]

    with pytest.raises(ring.AboveBound):
        ring.step_bands(run)


# Temperature drift of the band that band search keeps

def test_held_span_warming_runs_out_at_the_floor():
    print("warming from -40 C until the band's floor passes 0.85 GHz")
    ends = {-40.0: (0.8e9, 1.0e9), 125.0: (0.9e9, 1.1e9)}
    assert ring.held_span(ends, -40.0, 0.85e9) == pytest.approx((-40.0, 42.5))


def test_held_span_cooling_runs_out_at_the_ceiling():
    print("cooling from 125 C until the band's ceiling drops under 1.05 GHz")
    ends = {125.0: (0.9e9, 1.1e9), -40.0: (0.8e9, 1.0e9)}
    assert ring.held_span(ends, 125.0, 1.05e9) == pytest.approx((42.5, 125.0))


def test_held_span_covers_the_range_when_the_target_stays_inside():
    print("a target inside the band at both ends")
    ends = {-40.0: (0.8e9, 1.0e9), 125.0: (0.9e9, 1.1e9)}
    assert ring.held_span(ends, -40.0, 0.95e9) == pytest.approx((-40.0, 125.0))


def test_held_span_walks_both_ways_from_the_middle():
    print("from 27 C, the ceiling limits cooling and the floor limits warming")
    ends = {27.0: (0.8e9, 1.0e9), -40.0: (0.7e9, 0.9e9), 125.0: (1.0e9, 1.2e9)}
    coldest, hottest = ring.held_span(ends, 27.0, 0.95e9)
    assert coldest == pytest.approx(27.0 - 67.0 * 0.5)
    assert hottest == pytest.approx(27.0 + 98.0 * 0.75)


def test_held_span_of_a_band_at_twice_the_frequency_fails():
    print("a band twice as fast does not hold its half-rate target")
    ends = {-40.0: (1.6e9, 2.0e9), 125.0: (1.8e9, 2.2e9)}
    with pytest.raises(ValueError):
        ring.held_span(ends, -40.0, 0.95e9)


@pytest.mark.parametrize("ends", [
    {125.0: (0.9e9, 1.1e9)},
    {-40.0: (0.8e9, 1.0e9)},
    {-40.0: (0.8e9, 1.0e9), 125.0: (1.1e9, 0.9e9)},
    {-40.0: (0.8e9, 1.0e9), 125.0: (float("nan"), 1.1e9)},
])
def test_held_span_refuses_garbled_ends(ends):
    print(f"garbled window ends {ends}")
    with pytest.raises(ValueError):
        ring.held_span(ends, -40.0, 0.95e9)


def test_searched_band_keeps_the_nearest_bracket_centre():
    print("two bands bracket the target, in both orders")
    levels = ring.window(VDD)
    slow = np.array([0.70, 0.72, 0.80, 0.88, 0.96, 0.98]) * 1e9
    fast = np.array([0.85, 0.87, 0.95, 1.03, 1.11, 1.13]) * 1e9
    assert ring.searched_band(levels, [fast, slow], VDD, 0.92e9) == 0
    assert ring.searched_band(levels, [slow, fast], VDD, 0.92e9) == 1
    assert ring.searched_band(levels, [slow, fast], VDD, 0.88e9) == 0
    assert ring.searched_band(levels, [slow, fast], VDD, 1.5e9) is None


def test_drift_spans_needs_every_kept_band_at_the_other_end():
    print("a kept band with no figures at the other temperature")
    levels = ring.window(VDD)
    curve = np.array([0.70, 0.72, 0.80, 0.88, 0.96, 0.98]) * 1e9
    with pytest.raises(ValueError):
        ring.drift_spans(levels, [curve], VDD, {125.0: {1: (0.7e9, 1.0e9)}}, -40.0, [0.85e9])
    rows = ring.drift_spans(levels, [curve], VDD, {125.0: {0: (0.75e9, 1.03e9)}}, -40.0, [0.85e9])
    assert rows == [pytest.approx((0.85e9, 0, -40.0, 125.0))]


def test_other_temperatures_of_each_corner():
    print("the range ends other than each corner's own")
    assert ring.other_temperatures(27.0) == [-40.0, 125.0]
    assert ring.other_temperatures(-40.0) == [125.0]
    assert ring.other_temperatures(125.0) == [-40.0]
    with pytest.raises(ValueError):
        ring.other_temperatures(150.0)


def test_retemper_rewrites_the_one_temperature_line(tmp_path):
    print("a corner header moved to 125 C, and headers with no or two .temp lines")
    header = tmp_path / "corner.spice"
    header.write_text(".param vdd=1.71\n.temp -40\n")
    text = ring.retemper(header, 125.0, tmp_path / "hot.spice").read_text()
    assert ".temp 125\n" in text and ".temp -40" not in text
    for bad in (".param vdd=1.71\n", ".temp -40\n.temp 27\n"):
        header.write_text(bad)
        with pytest.raises(ValueError):
            ring.retemper(header, 125.0, tmp_path / "hot.spice")


def fake_hold_overlap(monkeypatch, capsys, spans, count):
    """Run the short hold-level bench on stand-in bands, each given as its (vdd/3, 2 vdd/3) frequencies."""
    seen = []

    def staircase(header, netlist, folder, band, levels, vdd, fastest=None, slowest=None):
        seen.append((band, tuple(levels)))
        return [(frequency, 0.0, 0.0, 0.0, 0.0) for frequency in spans[band]]

    monkeypatch.setattr(ring, "staircase", staircase)
    ring.hold_overlap("header", "netlist", "folder", VDD, count)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return seen, float(printed["overlap_segment_min_pct"])


def test_hold_overlap_runs_only_the_first_bands_at_the_hold_levels(monkeypatch, capsys):
    print("bands 0 to 2 at vdd/3 and 2 vdd/3 only; 1.5 to 1.8, 1.4 to 1.7 and 1.3 to 1.6 GHz overlap 2/3")
    spans = [(1.5e9, 1.8e9), (1.4e9, 1.7e9), (1.3e9, 1.6e9), (0.5e9, 0.6e9)]
    seen, overlap = fake_hold_overlap(monkeypatch, capsys, spans, 3)
    assert [band for band, _ in seen] == [0, 1, 2]
    assert all(levels == pytest.approx(ring.segment(VDD)) for _, levels in seen)
    assert overlap == pytest.approx(100 * 0.2 / 0.3, abs=0.01)


def test_hold_overlap_finds_a_doubled_first_step(monkeypatch, capsys):
    print("band 1 moved onto band 2: bands 0 and 1 share a third, then nothing once band 0 runs faster")
    spans = [(1.5e9, 1.8e9), (1.3e9, 1.6e9), (1.3e9, 1.6e9)]
    _, overlap = fake_hold_overlap(monkeypatch, capsys, spans, 3)
    assert overlap == pytest.approx(100 * 0.1 / 0.3, abs=0.01)
    spans = [(1.62e9, 1.92e9), (1.3e9, 1.6e9), (1.3e9, 1.6e9)]
    _, overlap = fake_hold_overlap(monkeypatch, capsys, spans, 3)
    assert overlap < 0


def test_band_count_is_checked():
    assert ring.arguments(["--bands", "3"]).bands == 3
    assert ring.arguments([]).bands is None
    for wrong in ("1", "17", "x"):
        with pytest.raises(SystemExit):
            ring.arguments(["--bands", wrong])
