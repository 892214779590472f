"""Charge pump bench arithmetic and decks"""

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
