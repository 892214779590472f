"""Model bench helper tests, with stand-in noise figures"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from model import bands, fractional, jitter
from model.loop import Loop, ModelError
from pll import spice
from pll.benches import model as bench

LOOP = Loop(kvco=300e6, icp=30e-6, r=12e3, c1=33e-12, c2=2.2e-12, n_eff=10.2)
PUMP = {"lo": {"vctrl": 0.5, "icp": 28e-6, "mismatch": 0.01, "overlap": 0.4e-9},
        "hi": {"vctrl": 1.3, "icp": 32e-6, "mismatch": -0.02, "overlap": 0.6e-9}}


def stand_in(ring_1mhz=-95.0, pump=1e-24, resistor=1e-16, sigma=0.5e-12, ramp=0.9e-9):
    """Noise figures of the shape that the noise extraction returns, made up for the test.

    The DTC's delay density is white up to 1 GHz with variance sigma squared.
    """
    offsets = np.logspace(4, 8, 41)
    freq = np.logspace(2, 9, 71)
    return {"ring": {"offsets_hz": offsets, "l_dbc_hz": ring_1mhz - 20 * np.log10(offsets / 1e6), "f_osc_hz": 1.02e9},
            "pump": {"freq_hz": freq, "i_a2_hz": np.full(freq.size, pump)},
            "filter": {"freq_hz": freq, "v_v2_hz": np.full(freq.size, resistor)},
            "dtc": {"jitter_s": sigma, "ramp_s": ramp, "freq_hz": freq, "delay_s2_hz": np.full(freq.size, sigma ** 2 / 1e9)}}


def calibration():
    dtc = fractional.Dtc(lsb=11.5e-12, inl=tuple(np.zeros(128)))
    return dtc, fractional.calibrate(LOOP, dtc, 0x3333, 20000, seed=1, gain=dtc.ideal_gain(1 / LOOP.f_out))


def test_pump_figures_between_the_window_ends():
    print("Icp and the lock offset are interpolated between the window ends, the offset with the sign that cancels")
    icp, offset = bench.pump_at(PUMP, 0.9)
    assert icp == pytest.approx(30e-6)
    assert offset == pytest.approx(-(0.01 * 0.4e-9 - 0.02 * 0.6e-9) / 2)
    icp, offset = bench.pump_at(PUMP, 0.5)
    assert offset == pytest.approx(-4e-12)


@pytest.mark.parametrize("lock", [-3e-12, 12e-12])
def test_centring_picks_the_nearest_trim(lock):
    print(f"the centring loop takes the trim code whose decision point lies nearest {lock * 1e12:.0f} ps")
    points = {0: -100e-12, 32: 0.0, 63: 100e-12}
    found = bench.centred_decision(points, lock)
    assert abs(found - lock) <= 100e-12 / 31 / 2 + 1e-15


def test_ring_share_of_a_known_spectrum():
    print("a 1/f^2 ring at -95 dBc/Hz at 1 MHz: its share lies below the free-running jitter and above its part "
          "outside three bandwidths")
    dtc, cal = calibration()
    _, shares = bench.jitter_budget(LOOP, stand_in(), 0.04, dtc.lsb, cal)
    level = 10 ** (-95 / 10) * 1e12
    free = math.sqrt(2 * level * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * LOOP.f_out)
    outside = math.sqrt(2 * level * (1 / (3 * LOOP.bandwidth_hz()) - 1 / 50e6)) / (2 * math.pi * LOOP.f_out)
    assert outside < shares["ring"] < free
    assert shares["total"] >= shares["ring"]


def test_dtc_noise_share():
    print("a white 1 ps delay noise up to 1 GHz folds below 50 MHz with its variance kept, then passes the loop's "
          "noise bandwidth weighted by the ramps of the codes in use")
    dtc, cal = calibration()
    _, shares = bench.jitter_budget(LOOP, stand_in(sigma=1e-12), 0.04, dtc.lsb, cal)
    grid = bench.GRID
    enbw = jitter.integrate(grid, np.abs(LOOP.closed_loop(grid)) ** 2)
    top = math.floor(1 / (LOOP.f_out * dtc.lsb))
    weight = np.mean((0.9e-9 + (np.arange(top + 1) - 64) * dtc.lsb) ** 2) / 0.9e-9 ** 2
    assert shares["dtc_noise"] == pytest.approx(1e-12 * math.sqrt(weight * enbw / 50e6), rel=0.02)
    doubled = bench.jitter_budget(LOOP, stand_in(sigma=2e-12), 0.04, dtc.lsb, cal)[1]
    assert doubled["dtc_noise"] == pytest.approx(2 * shares["dtc_noise"])


def test_dtc_flicker_share():
    print("a 1/f delay noise A / f: its share is the integral of A / f and its aliases through the loop, weighted "
          "by the ramps of the codes in use")
    dtc, cal = calibration()
    measured = stand_in()
    freq = measured["dtc"]["freq_hz"]
    measured["dtc"]["delay_s2_hz"] = 1e-30 / freq
    found = bench.jitter_budget(LOOP, measured, 0.04, dtc.lsb, cal)[1]["dtc_noise"]
    grid = bench.GRID
    folded = 1e-30 / grid
    for k in range(1, 11):
        folded += 1e-30 / (k * 100e6 - grid) + (1e-30 / (k * 100e6 + grid) if k < 10 else 0)
    top = math.floor(1 / (LOOP.f_out * dtc.lsb))
    weight = np.mean((0.9e-9 + (np.arange(top + 1) - 64) * dtc.lsb) ** 2) / 0.9e-9 ** 2
    expected = math.sqrt(weight * jitter.integrate(grid, folded * np.abs(LOOP.closed_loop(grid)) ** 2))
    assert found == pytest.approx(expected, rel=0.01)


def test_pump_share_scales_with_duty():
    print("pump noise counts only while the pump conducts: four times the duty doubles its share")
    dtc, cal = calibration()
    one = bench.jitter_budget(LOOP, stand_in(), 0.04, dtc.lsb, cal)[1]["pump"]
    four = bench.jitter_budget(LOOP, stand_in(), 0.16, dtc.lsb, cal)[1]["pump"]
    assert four == pytest.approx(2 * one)


@pytest.mark.parametrize("broken", ["ring", "pump", "dtc"])
def test_missing_noise_figure_fails(broken):
    print(f"noise figures without {broken} must be refused")
    dtc, cal = calibration()
    measured = stand_in()
    del measured[broken]
    with pytest.raises(ModelError):
        bench.jitter_budget(LOOP, measured, 0.04, dtc.lsb, cal)


def test_garbled_noise_figure_fails():
    dtc, cal = calibration()
    measured = stand_in(sigma=float("nan"))
    with pytest.raises(ModelError):
        bench.jitter_budget(LOOP, measured, 0.04, dtc.lsb, cal)
    measured = stand_in()
    measured["pump"]["i_a2_hz"] = measured["pump"]["i_a2_hz"][:-1]
    with pytest.raises(ModelError):
        bench.jitter_budget(LOOP, measured, 0.04, dtc.lsb, cal)


@pytest.mark.parametrize("reverse", [False, True])
def test_extremes_in_both_orders(reverse):
    print("least and greatest bandwidth and least margin are found whichever row comes first")
    rows = [("a", None, 1.6e6, 62.0), ("b", None, 4.2e6, 51.0), ("c", None, 2.5e6, 58.0)]
    if reverse:
        rows = rows[::-1]
    low, high, least = bench.extremes(rows)
    assert (low[0], high[0], least[0]) == ("a", "b", "b")


def test_extremes_refuse_nan():
    with pytest.raises(ModelError):
        bench.extremes([("a", None, float("nan"), 60.0), ("b", None, 2e6, 55.0)])
    with pytest.raises(ModelError):
        bench.extremes([])


# Argument handling and the loop-gain part, on stand-in block figures

RC = (12e3, 33e-12, 2.2e-12)
LOADS = [0.21e-12, 0.19e-12, 0.25e-12]
DRIFTS = {-40.0: -0.04, 125.0: 0.06}
LOOP_NAMES = ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "bw_min_at_ghz", "bw_max_at_ghz", "pm_min_at_ghz",
              "lock_points", "lock_misses", "drift_min_pct", "drift_max_pct", "filter_r_kohm", "filter_c1_pf",
              "filter_c2_pf", "vctrl_load_pf"]


class Stop(Exception):
    pass


def stand_in_ring(vdd=1.8):
    """Three overlapping bands over 0.77 to 1.24 GHz, each rising 35 % of its centre a volt."""
    low, high = bands.bracket_levels(vdd)
    levels = (0.5, low, vdd / 2, high, vdd - 0.5)
    brackets, curves = {}, {}
    for band, centre in enumerate((1.12e9, 0.98e9, 0.86e9)):
        freq = tuple(centre * (1 + 0.35 * (v - vdd / 2)) for v in levels)
        brackets[band] = (freq[1], freq[3])
        curves[band] = bands.Curve(band, levels, freq)
    return brackets, curves


@pytest.fixture
def blocks(monkeypatch, tmp_path):
    """The model bench at tt with stand-in filter, ring and pump figures, and every later block refused."""
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)

    asked = {}
    brackets, curves = stand_in_ring()

    def ring_curves(header, netlist, folder, vdd, targets):
        asked["ring_targets"] = targets
        return brackets, curves

    def refused(*args, **kwargs):
        raise AssertionError("the loop-gain part must not measure this block")

    monkeypatch.setattr(bench, "filter_values", lambda *args: RC)
    monkeypatch.setattr(bench, "vctrl_load", lambda *args: LOADS)
    monkeypatch.setattr(bench.divider_delays, "load", lambda corner: {(8, 9): 480e-12, (9, 8): 470e-12})
    monkeypatch.setattr(bench, "ring_curves", ring_curves)
    monkeypatch.setattr(bench, "pump_figures", lambda *args: PUMP)
    monkeypatch.setattr(bench, "range_drifts", lambda *args: DRIFTS)
    for name in ("dtc_figures", "bbpd_points", "noise_sources"):
        monkeypatch.setattr(bench, name, refused)
    return asked, brackets, curves


@pytest.mark.parametrize("argv", [["--fast"], ["--loop-gain", "extra"], ["--loop"]])
def test_unknown_argument_is_refused(argv, blocks, capsys):
    print(f"the model bench must stop with a usage error on {' '.join(argv)}")
    with pytest.raises(SystemExit) as stopped:
        bench.main(argv)
    assert stopped.value.code == 2
    assert "usage" in capsys.readouterr().err


def test_arguments():
    assert not bench.arguments([]).loop_gain
    assert bench.arguments(["--loop-gain"]).loop_gain


def test_loop_gain_part_prints_the_loop_figures(blocks, capsys):
    print("the loop-gain part prints the loop figures and its CPU, and measures nothing past the pump")
    asked, brackets, curves = blocks
    bench.main(["--loop-gain"])
    found = spice.values(capsys.readouterr().out)
    assert list(found) == LOOP_NAMES + ["cpu_filter_s", "cpu_ring_s", "cpu_pump_s", "cpu_model_s", "cpu_s"]

    # take the ring curves over the same targets as the full bench
    targets = bands.targets(0.8e9, 1.2e9, 9)
    assert asked["ring_targets"] == targets + bench.word_frequencies()

    # check the figures against the loop rows of the same lock points
    points, misses = bands.lock_points(curves, brackets, targets, tuple(DRIFTS.values()))
    low, high, least = bench.extremes(bench.loop_rows(points, PUMP, *RC[:2], RC[2] + max(LOADS)))
    assert found["bw_min_mhz"] == round(low[2] / 1e6, 4)
    assert found["bw_max_mhz"] == round(high[2] / 1e6, 4)
    assert found["pm_min_deg"] == round(least[3], 3)
    assert found["pm_min_at_ghz"] == round(least[0].target / 1e9, 4)
    assert found["lock_points"] == len(points) == 27
    assert found["lock_misses"] == len(misses) == 0
    assert (found["drift_min_pct"], found["drift_max_pct"]) == (-4.0, 6.0)
    assert found["filter_r_kohm"] == 12.0
    assert found["filter_c2_pf"] == 2.2
    assert found["vctrl_load_pf"] == 0.25
    assert 0 < found["bw_min_mhz"] <= found["bw_max_mhz"]


def test_both_parts_share_the_loop_figures(blocks, monkeypatch, capsys):
    print("the full bench reaches the loop figures with the same block figures as the loop-gain part")
    calls = []

    def loop_figures(*args):
        calls.append(args)
        raise Stop()

    monkeypatch.setattr(bench, "loop_figures", loop_figures)
    with pytest.raises(Stop):
        bench.main(["--loop-gain"])

    # let the full bench measure stand-in DTC, bbpd and drift figures, then stop at the loop figures
    transfer = SimpleNamespace(lsb=11.5e-12, residual_lsb=np.zeros(128), inl_lsb=0.2)
    monkeypatch.setattr(bench, "dtc_figures", lambda *args: (3, transfer))
    monkeypatch.setattr(bench, "bbpd_points", lambda *args: {0: -100e-12, 32: 0.0, 63: 100e-12})
    with pytest.raises(Stop):
        bench.main([])
    assert len(calls) == 2
    assert calls[0] == calls[1]
    found = spice.values(capsys.readouterr().out)
    assert found["ring_tc_pct_per_c"] == pytest.approx(6.0 / 98, abs=1e-4)


# Load on vctrl beside the filter

def filter_admittance(freq, r=12e3, c1=33e-12, c2=2.2e-12):
    s = 2j * math.pi * np.asarray(freq)
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_vctrl_load_of_a_known_capacitor():
    print("200 fF and a 1 MOhm leak beside the filter read as 200 fF, and twice the capacitor as twice")
    freq = np.array([5e6, 10e6, 20e6])
    alone = filter_admittance(freq)
    extra = 1e-6 + 2j * math.pi * freq * 200e-15
    assert bench.load_capacitance(freq, alone + extra, alone) == pytest.approx(200e-15, rel=1e-9)
    doubled = 1e-6 + 2j * math.pi * freq * 400e-15
    assert bench.load_capacitance(freq, alone + doubled, alone) == pytest.approx(400e-15, rel=1e-9)


def test_vctrl_load_refuses_the_admittances_reversed():
    print("the filter alone given as the whole node gives a negative load, which is refused")
    freq = np.array([5e6, 10e6, 20e6])
    alone = filter_admittance(freq)
    whole = alone + 2j * math.pi * freq * 200e-15
    with pytest.raises(ModelError):
        bench.load_capacitance(freq, alone, whole)


@pytest.mark.parametrize("case", ["inductive", "nan", "short", "shape", "zero_frequency"])
def test_vctrl_load_refuses_bad_input(case):
    print(f"a {case} admittance record must fail")
    freq = np.array([5e6, 10e6, 20e6])
    alone = filter_admittance(freq)
    whole = alone + 2j * math.pi * freq * 200e-15
    if case == "inductive":
        whole = alone + 2j * math.pi * freq * 200e-15 * (freq / 5e6)
    elif case == "nan":
        whole = whole.copy()
        whole[1] = complex("nan")
    elif case == "short":
        freq, whole, alone = freq[:1], whole[:1], alone[:1]
    elif case == "shape":
        whole = whole[:2]
    else:
        freq = np.array([0.0, 10e6, 20e6])
    with pytest.raises(ModelError):
        bench.load_capacitance(freq, whole, alone)


def test_top_with_vctrl_brings_the_node_out():
    print("pll_analog gains vctrl as its last pin and its PFD outputs held at rest, and keeps every device")
    text = (spice.ROOT / "circuits/pll_analog.spice").read_text()
    top, pins = bench.top_with_vctrl(text)
    assert pins[:2] == ["vdd", "vss"] and pins[-1] == "clk"
    head = [line for line in top.splitlines() if line.lower().startswith(".subckt pll_analog")]
    assert head == [f".subckt pll_analog {' '.join(pins)} vctrl"]
    rest = top.splitlines()[-5:-1]
    assert rest == ["vrest_up up vss 0", "vrest_upb upb vdd 0", "vrest_dn dn vss 0", "vrest_dnb dnb vdd 0"]
    assert top.splitlines()[-1].startswith(".ends pll_analog")
    assert len(top.splitlines()) == len(text.rstrip("\n").splitlines()) + 4


@pytest.mark.parametrize("garble", ["no_subckt", "filter_moved", "pfd_renamed"])
def test_top_with_vctrl_refuses_another_netlist(garble):
    print(f"a pll_analog with {garble.replace('_', ' ')} must fail rather than load the wrong node")
    text = (spice.ROOT / "circuits/pll_analog.spice").read_text()
    if garble == "no_subckt":
        text = text.replace(".subckt pll_analog", "* pll_analog")
    elif garble == "filter_moved":
        text = text.replace("xfilter vdd vss vctrl loop_filter", "xfilter vdd vss vtune loop_filter")
    else:
        text = text.replace("up upb dn dnb pfd", "up_x upb dn dnb pfd")
    with pytest.raises(ModelError):
        bench.top_with_vctrl(text)
