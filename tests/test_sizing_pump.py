"""Charge pump bench arithmetic and decks"""

import numpy as np
import pytest

from pll.benches import pump


def test_mismatch_sign_and_scale():
    assert pump.mismatch_pct(30.3e-6, 29.7e-6) == pytest.approx(2.0)
    assert pump.mismatch_pct(29.7e-6, 30.3e-6) == pytest.approx(-2.0)
    assert pump.mismatch_pct(30e-6, 30e-6) == 0


def test_mismatch_rejects_signed_or_missing_currents():
    with pytest.raises(ValueError):
        pump.mismatch_pct(30e-6, -30e-6)
    with pytest.raises(ValueError):
        pump.mismatch_pct(0.0, 30e-6)


def test_offset_from_charge():
    # 0.3 fC a cycle at 30 uA is 10 ps, and the sign follows the charge
    assert pump.offset_ps(0.3e-15, 30e-6) == pytest.approx(10.0)
    assert pump.offset_ps(-0.6e-15, 30e-6) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        pump.offset_ps(1e-15, 0.0)


def test_train_edges_align_ref_and_fb():
    deck, names = pump.train_deck("header.sp", "netlist.sp", "", 1.8)
    ref = next(line for line in deck.splitlines() if line.startswith("vref "))
    fb = next(line for line in deck.splitlines() if line.startswith("vfb "))
    assert ref.split(" ", 1)[1].replace("ref_s", "x") == fb.split(" ", 1)[1].replace("fb_s", "x")
    assert {"q_lo", "q_hi", "wup_lo", "wdn_hi"} <= set(names)


def test_hold_run_has_ref_leading():
    ref, fb = None, None
    for line in pump.hold_deck("header.sp", "netlist.sp", "", 1.8)[0].splitlines():
        if line.startswith("vref "):
            ref = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()[0::2]]
        if line.startswith("vfb "):
            fb = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()[0::2]]
    rises_ref = ref[5::4]
    rises_fb = fb[5::4]
    assert rises_fb[3] - rises_ref[3] == pytest.approx(pump.HOLD_LEAD)


def test_static_deck_holds_each_window_end():
    deck, names = pump.static_deck("header.sp", "netlist.sp", "", 1.71)
    assert "vout_lo_up out_lo_up 0 0.5000" in deck
    assert "vout_hi_dn out_hi_dn 0 1.2100" in deck
    assert names == ["i_lo_up", "i_lo_dn", "i_hi_up", "i_hi_dn"]


def test_hold_deck_selects_each_tap_from_each_end():
    deck, names = pump.hold_deck("header.sp", "netlist.sp", "", 1.8)
    pumps = [line.split() for line in deck.splitlines() if line.startswith("xpump_")]
    assert len(pumps) == 4
    assert {p[0] for p in pumps} == {"xpump_lo_third", "xpump_lo_two_thirds", "xpump_hi_third", "xpump_hi_two_thirds"}
    assert all(p[10] == "hsel_" + p[0][len("xpump_"):] for p in pumps)
    assert "rds_lo_third low ds_lo_third_r 200" in deck
    assert "rds_hi_two_thirds high ds_hi_two_thirds_r 200" in deck
    assert "vtap_hi_third" in names and "vhold_lo_two_thirds" in names


@pytest.mark.parametrize("make", [pump.static_deck, pump.train_deck, pump.hold_deck])
def test_each_pump_takes_both_references_from_its_own_bias(make):
    print(f"{make.__name__}: ibias from ibias_cp and ibias_buf from ibias_buf of one bias block a pump")
    deck = make("header.sp", "netlist.sp", "", 1.8)[0]
    outputs = {}
    for words in (line.split() for line in deck.splitlines() if line.startswith("xbias_")):
        assert words[-1] == "bias"
        outputs[words[3]] = ("ibias_cp", words[0])
        outputs[words[4]] = ("ibias_buf", words[0])
    pumps = [line.split() for line in deck.splitlines() if line.startswith("xpump_")]
    assert pumps
    for words in pumps:
        assert words[-1] == "charge_pump"
        (cp, source), (buffer, other) = outputs[words[3]], outputs[words[4]]
        assert (cp, buffer) == ("ibias_cp", "ibias_buf")
        assert source == other
    assert len(outputs) == 2 * len(pumps)


def test_settle_time_of_a_decay():
    print("0.7 V decaying with 50 ns from 10 ns on, 5 mV band")
    time = np.linspace(0, 600e-9, 6001)
    wave = 0.6 + 0.7 * np.exp(-np.clip(time - 10e-9, 0, None) / 50e-9)
    expected = 50e-9 * np.log(0.7 / 5e-3)
    assert pump.settle_time(time, wave, 0.6, 5e-3, 10e-9) == pytest.approx(expected, abs=0.2e-9)
    assert pump.settle_time(time, 1.2 - wave, 0.6, 5e-3, 10e-9) == pytest.approx(expected, abs=0.2e-9)
    assert pump.settle_time(time, wave, 0.6, 10e-3, 10e-9) < expected


def test_settle_time_refuses_an_unsettled_or_garbled_wave():
    time = np.linspace(0, 600e-9, 601)
    wave = 0.6 + 0.7 * np.exp(-time / 500e-9)
    with pytest.raises(ValueError):
        pump.settle_time(time, wave, 0.6, 5e-3, 0)
    wave = np.full_like(time, 0.6)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        pump.settle_time(time, wave, 0.6, 5e-3, 0)
    with pytest.raises(ValueError):
        pump.settle_time(time, wave[:-1], 0.6, 5e-3, 0)


def test_spur_deck_moves_fb_by_each_ends_advance():
    advances = {"lo": 12e-12, "hi": -20e-12}
    deck, names = pump.spur_deck("header.sp", "netlist.sp", "", 1.8, bands={"lo": 2, "hi": 9}, advances=advances)
    sources = {}
    for line in deck.splitlines():
        if line.startswith(("vref ", "vfb_lo ", "vfb_hi ")):
            sources[line.split()[0]] = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()[0::2]]
    for end, advance in advances.items():
        assert sources["vref"][9] - sources[f"vfb_{end}"][9] == pytest.approx(advance, abs=1e-15)
    assert "rdb1_lo high db1_lo_r 200" in deck and "rdb0_lo low db0_lo_r 200" in deck
    assert "rdb0_hi high db0_hi_r 200" in deck and "rdb3_hi high db3_hi_r 200" in deck
    assert "xring_hi vdd_ring_hi 0 vctrl_hi b0_hi b1_hi b2_hi b3_hi osc_hi ring_osc" in deck
    assert names == ["qspur_lo", "qspur_hi"]


def test_spur_deck_ramps_only_the_rings():
    print("spur deck: rings and their buffers on ramped supplies, the pump on a constant vdd")
    deck, _ = pump.spur_deck("header.sp", "netlist.sp", "", 1.8, bands={"lo": 2, "hi": 9},
                             advances={"lo": 0.0, "hi": 0.0})
    lines = deck.splitlines()
    assert "vsup vdd 0 {vdd}" in lines
    for end in pump.ENDS:
        assert f"vring_{end} vdd_ring_{end} 0 pwl(0 0 0.5n {{vdd}})" in lines
        assert any(line.startswith(f"xbuf_{end} vdd_ring_{end} 0 ") for line in lines)
    assert ".options method=trap trtol=1" in lines


def test_spur_fb_edges_keep_a_femtosecond():
    print("fb advance of 12.3456 ps must reach the deck to 1 fs at the last edge")
    advances = {"lo": 12.3456e-12, "hi": -7.0011e-12}
    deck, _ = pump.spur_deck("header.sp", "netlist.sp", "", 1.8, bands={"lo": 2, "hi": 9}, advances=advances)
    sources = {}
    for line in deck.splitlines():
        if line.startswith(("vref ", "vfb_lo ", "vfb_hi ")):
            sources[line.split()[0]] = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()[0::2]]
    for end, advance in advances.items():
        assert sources["vref"][-4] - sources[f"vfb_{end}"][-4] == pytest.approx(advance, abs=1e-15)


def deck_stop(deck):
    words = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
    return float(words[2])


def test_trim_deck_is_short_and_writes_no_wave():
    print("trim run: shorter than the ripple run, its charge window inside the run, no waveform")
    kwargs = dict(bands={"lo": 2, "hi": 9}, advances={"lo": 0.0, "hi": 0.0})
    trim, names = pump.spur_deck("header.sp", "netlist.sp", "", 1.8, trim=True, **kwargs)
    full, _ = pump.spur_deck("header.sp", "netlist.sp", "", 1.8, **kwargs)
    assert deck_stop(trim) < deck_stop(full)
    assert "wrdata" not in trim and f"wrdata {pump.SPUR_DATA}" in full
    start, periods = pump.trim_window()
    assert periods >= 3 and start > pump.SPUR_START
    assert start + periods * pump.PERIOD < deck_stop(trim)
    assert names == ["qspur_lo", "qspur_hi"]


def test_later_spur_window_fits_the_longer_run():
    print(f"ripple run {pump.SPUR_LATER} periods longer holds the later window and no more")
    kwargs = dict(bands={"lo": 2, "hi": 9}, advances={"lo": 0.0, "hi": 0.0})
    start, periods = pump.spur_window()
    later, same = pump.spur_window(pump.SPUR_LATER)
    assert same == periods
    assert later - start == pytest.approx(pump.SPUR_LATER * pump.PERIOD)
    plain = deck_stop(pump.spur_deck("header.sp", "netlist.sp", "", 1.8, **kwargs)[0])
    longer = deck_stop(pump.spur_deck("header.sp", "netlist.sp", "", 1.8, later=pump.SPUR_LATER, **kwargs)[0])
    assert start + periods * pump.PERIOD < plain < start + (periods + 1) * pump.PERIOD
    assert later + periods * pump.PERIOD < longer == pytest.approx(plain + pump.SPUR_LATER * pump.PERIOD)


def test_hold_run_and_later_window_are_left_out_unless_asked():
    assert not pump.arguments([]).hold and not pump.arguments([]).later
    assert pump.arguments(["--hold"]).hold
    assert pump.arguments(["--later"]).later


def fake_ring(scale):
    """A ring whose bands follow the bank ratio, frequency falling as the code rises, and the bands it ran."""
    runs = []

    def frequency(band):
        runs.append(band)
        return scale / (1 + 2.0 * band / 15)

    return frequency, runs


@pytest.mark.parametrize("scale", [1.2e9, 1.77e9, 2.29e9, 2.9e9, 3.4e9])
def test_band_walk_finds_the_band_a_binary_search_finds(scale):
    print(f"band walk against the nearest band, band 0 at {scale / 1e9:.2f} GHz")
    frequency, runs = fake_ring(scale)
    band = pump.nearest_band(frequency, pump.SPUR_TARGET)
    every = [frequency(b) for b in range(16)]
    assert band == min(range(16), key=lambda b: abs(np.log(every[b] / pump.SPUR_TARGET)))
    assert len(set(runs[:-16])) <= 3


def test_band_walk_at_tt_runs_the_bands_of_the_log():
    print("band walk on the tt frequencies of CI-9: bands 7, 4, 3 at the lo end and 7, 6 at the hi end")
    lo = {3: 1.2535e9, 4: 1.1513e9, 5: 1.0622e9, 7: 0.9141e9}
    hi = {6: 1.2696e9, 7: 1.1853e9, 3: 1.5818e9, 5: 1.3615e9}
    for table, band, order in ((lo, 4, [7, 4, 3]), (hi, 7, [7, 6])):
        runs = []
        assert pump.nearest_band(lambda b: runs.append(b) or table[b], pump.SPUR_TARGET) == band
        assert runs == order


def test_band_walk_stops_at_either_end_of_the_bank():
    print("band walk with the target beyond the fastest and the slowest band")
    frequency, _ = fake_ring(1.0e9)
    assert pump.nearest_band(frequency, pump.SPUR_TARGET) == 0
    frequency, _ = fake_ring(10e9)
    assert pump.nearest_band(frequency, pump.SPUR_TARGET) == 15
