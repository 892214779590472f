"""Noise extraction tests"""

import math

import numpy as np
import pytest

from pll import noise, spice

PUMP = spice.ROOT / "circuits/charge_pump.spice"

PERIOD = 0.84e-9


def edge_train(kicks, shifts, cycles=200, ring_down=0.3e-12):
    """Rising edges of a clock that each kick moves by its shift, with a decaying disturbance after it."""
    edges = 0.1e-9 + PERIOD * np.arange(cycles)
    for time, shift in zip(kicks, shifts):
        after = edges > time
        edges[after] += shift
        first = np.nonzero(after)[0][0]
        edges[first] += ring_down
    return edges


def sine_isf(phase, dc=0.2, amplitude=0.6):
    return dc + amplitude * np.cos(2 * np.pi * phase)


def raw_text(names, rows):
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_phase_shifts_recover_each_kick():
    print("fitting edges around 12 kicks of known shift")
    kicks = 0.1e-9 + PERIOD * (8 + 12 * np.arange(12)) + 0.37 * PERIOD
    shifts = np.linspace(-3e-12, 5e-12, 12)
    found, period, residual = noise.phase_shifts(edge_train(kicks, shifts), kicks, 2 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16


def test_phase_shifts_keep_the_sign_of_a_delay():
    kicks = np.array([0.1e-9 + 20.5 * PERIOD, 0.1e-9 + 40.5 * PERIOD])
    found, _, _ = noise.phase_shifts(edge_train(kicks, [2e-12, -1e-12]), kicks, 2 * PERIOD)
    assert found[0] > 0 > found[1]


def test_phase_shifts_leave_out_edges_inside_a_kick():
    print("an edge that falls inside the kick's current is left out of both segments")
    kicks = 0.1e-9 + PERIOD * (8 + 12 * np.arange(6)) + 0.01 * PERIOD
    shifts = np.tile([2e-12, -2e-12], 3)
    edges = edge_train(kicks, shifts)
    inside = np.searchsorted(edges, kicks) - 1
    edges[inside] += 0.5e-12
    found, _, residual = noise.phase_shifts(edges, kicks, 2 * PERIOD, 0.03 * PERIOD)
    assert found == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16
    found, _, residual = noise.phase_shifts(edges, kicks, 2 * PERIOD)
    assert residual > 1e-14


def test_phase_shifts_refuse_a_missing_edge():
    kicks = np.array([0.1e-9 + 20.5 * PERIOD])
    edges = np.delete(edge_train(kicks, [1e-12]), 30)
    with pytest.raises(ValueError):
        noise.phase_shifts(edges, kicks, 2 * PERIOD)


def test_phase_shifts_refuse_a_segment_without_settled_edges():
    kicks = 0.1e-9 + PERIOD * np.array([20.5, 22.5])
    with pytest.raises(ValueError):
        noise.phase_shifts(edge_train(kicks, [1e-12, 1e-12]), kicks, 2 * PERIOD)


def test_isf_figures_of_a_sine():
    print("rms and dc of a sampled sinusoidal ISF")
    phases = (np.arange(45) + 0.3) / 45
    rms, dc = noise.isf_figures(phases, sine_isf(phases))
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.6 ** 2 / 2), rel=5e-3)
    assert dc == pytest.approx(0.2, abs=2e-3)


def test_isf_figures_do_not_depend_on_sample_order():
    phases = np.mod((np.arange(30) * 7) / 30 + 0.05, 1.0)
    assert noise.isf_figures(phases, sine_isf(phases)) == pytest.approx(
        noise.isf_figures(phases[::-1], sine_isf(phases[::-1])))


def test_hajimiri_white_noise():
    print("white noise current of known PSD through a sinusoidal ISF")
    charge_max = 100e-15
    psd = 1e-22
    shots = (np.arange(400) + 0.5) / 400
    sensitivity = [sine_isf(shots) / charge_max]
    sources = [[{"m1": (psd, np.zeros(1), 1.0)} for _ in shots]]
    white, flicker = noise.ring_terms(sensitivity, sources)
    gamma_rms = math.sqrt(0.2 ** 2 + 0.6 ** 2 / 2)
    expected = 10 * math.log10(gamma_rms ** 2 * psd / (2 * charge_max ** 2 * (2 * math.pi * 1e6) ** 2))
    assert noise.phase_noise([1e6], white, flicker)[0] == pytest.approx(expected, abs=0.01)
    assert noise.phase_noise([2e6], white, flicker)[0] == pytest.approx(expected - 20 * math.log10(2), abs=0.01)


def test_hajimiri_cyclostationary_noise():
    print("noise present for half of each cycle only")
    shots = (np.arange(400) + 0.5) / 400
    sensitivity = [np.cos(2 * np.pi * shots)]
    on = [{"m1": (1.0 if x < 0.5 else 0.0, np.zeros(1), 1.0)} for x in shots]
    white, _ = noise.ring_terms(sensitivity, [on])
    assert white == pytest.approx(0.25, rel=1e-3)


def test_hajimiri_flicker_follows_the_isf_mean():
    print("flicker weighted by the ISF mean, coherent over nodes that share a device")
    shots = (np.arange(200) + 0.5) / 200
    offsets = np.array([1e4, 1e5, 1e6])
    flicker_psd = 1e-18 / offsets
    one = [{"mb": (1e-24, flicker_psd, 1.0)} for _ in shots]
    white, flicker = noise.ring_terms([sine_isf(shots)], [one])
    assert flicker == pytest.approx(0.2 ** 2 * flicker_psd, rel=1e-6)
    shared_white, shared = noise.ring_terms([sine_isf(shots), sine_isf(shots)], [one, one])
    assert shared == pytest.approx(4 * flicker, rel=1e-6)
    assert shared_white == pytest.approx(4 * white, rel=1e-6)
    apart = [{"m1": (1e-24, flicker_psd, 1.0)} for _ in shots], [{"m2": (1e-24, flicker_psd, 1.0)} for _ in shots]
    _, separate = noise.ring_terms([sine_isf(shots), sine_isf(shots)], list(apart))
    assert separate == pytest.approx(2 * flicker, rel=1e-6)


def test_shared_bias_current_adds_over_rising_and_falling_phases():
    print("a bias current that feeds +1 into a node while it rises and -1 while it falls")
    shots = (np.arange(36) + 0.5) / 36
    rising = shots < 0.5
    isf = np.where(rising, 2e13, -2e13)
    transfer = np.where(rising, 1.0, -1.0)
    assert noise.current_shift([isf], [transfer]) == pytest.approx(2e13 / (2 * np.pi), rel=1e-9)
    assert noise.current_shift([isf], [-transfer]) == pytest.approx(-2e13 / (2 * np.pi), rel=1e-9)
    assert noise.current_shift([isf, isf], [transfer, transfer]) == pytest.approx(2 * 2e13 / (2 * np.pi), rel=1e-9)


def test_shared_bias_device_adds_where_transfer_and_isf_change_sign_together():
    print("a bias device that feeds +1 into a node while it rises and -1 while it falls, where the ISF changes sign")
    shots = (np.arange(36) + 0.5) / 36
    rising = shots < 0.5
    isf = np.where(rising, 2e13, -2e13)
    offsets = np.array([1e4, 1e6])
    flicker_psd = 1e-18 / offsets
    signed = [{"mbp": (1e-24, flicker_psd, 1.0 if up else -1.0)} for up in rising]
    white, flicker = noise.ring_terms([isf], [signed])
    assert white == pytest.approx(2e13 ** 2 * 1e-24, rel=1e-9)
    assert flicker == pytest.approx(2e13 ** 2 * flicker_psd, rel=1e-9)

    # one sign throughout cancels over the cycle, as such a device does at a single polarity
    same = [{"mbn": (1e-24, flicker_psd, 1.0)} for _ in rising]
    _, cancelled = noise.ring_terms([isf], [same])
    assert cancelled == pytest.approx(np.zeros(2), abs=1e-12 * flicker[0])

    # two nodes at one snapshot with opposite ISF and opposite transfer add in the white term
    up, down = [{"m": (1e-24, np.zeros(1), 1.0)}], [{"m": (1e-24, np.zeros(1), -1.0)}]
    white, _ = noise.ring_terms([[1e13], [-1e13]], [up, down])
    assert white == pytest.approx(4e26 * 1e-24, rel=1e-9)


def test_channel_nets_and_signs():
    print("drain and source of each MOSFET from a listing, and the sign of its channel current into a node")
    listing = ("  3060 : m.xring.xmbp.msky130_fd_pr__pfet_01v8_lvt xring.vbp xring.vbp vdd vdd xring.xmbp:plowvt_model l=1\n"
               "  3060 : m.xring.xs1.xmns.msky130_fd_pr__nfet_01v8 xring.xs1.sn xring.vbn vss vss xring.xs1.xmns:nshort l=1\n"
               "  3870 : r.xring.xrf.x0.rhead xring.vbp xring.xrf.x0.rb xring.xrf.x0:rhead_model w=1\n")
    nets = noise.channel_nets(listing)
    assert nets == {"m.xring.xmbp.msky130_fd_pr__pfet_01v8_lvt": ("xring.vbp", "vdd"),
                    "m.xring.xs1.xmns.msky130_fd_pr__nfet_01v8": ("xring.xs1.sn", "vss")}
    with pytest.raises(noise.NoiseError):
        noise.channel_nets("  3870 : r.xring.xrf.x0.rhead xring.vbp xring.xrf.x0.rb model w=1\n")

    # the channel current leaves the drain and enters the source
    transfers = {"xring.vbp": [[-0.3, 0.2]], "vdd": [[0.0, 0.0]], "xring.xs1.sn": [[0.0, -0.9]], "vss": [[0.0, 0.0]]}
    pfet = "m.xring.xmbp.msky130_fd_pr__pfet_01v8_lvt"
    nfet = "m.xring.xs1.xmns.msky130_fd_pr__nfet_01v8"
    assert noise.channel_sign(nets, transfers, pfet, 0, 0) == 1.0
    assert noise.channel_sign(nets, transfers, pfet, 0, 1) == -1.0
    assert noise.channel_sign(nets, transfers, nfet, 0, 1) == 1.0
    with pytest.raises(noise.NoiseError):
        noise.channel_sign(nets, transfers, "m.xring.xmv.msky130_fd_pr__nfet_01v8_lvt", 0, 0)


def test_bias_nets_of_the_ring(tmp_path):
    print("the ring's starving bias nets, and a ring without them")
    assert noise.bias_nets(spice.ROOT / "circuits/ring_osc.spice") == ["xring.vbp", "xring.vbn"]
    netlist = tmp_path / "ring.spice"
    netlist.write_text(".subckt ring_osc vdd vss vctrl b0 b1 b2 b3 osc\nxmbp vbp vbp vdd vdd pfet\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.bias_nets(netlist)


def test_transfers_read_every_snapshot_and_node():
    print("transfer lines of the frozen run, and a run with one line missing")
    lines = [f"transfer_{i}_{k}_{j} = {0.1 * k - 0.01 * j + 0.001 * i:.6e}"
             for i in range(noise.SNAPSHOTS) for k in range(2) for j in range(3)]
    found = noise._transfers("\n".join(lines), ["xring.vbp", "xring.vbn"], 3)
    assert found["xring.vbn"][2][5] == pytest.approx(0.1 - 0.02 + 0.005)
    assert found["xring.vbp"][0][0] == pytest.approx(0.0)
    with pytest.raises(spice.SimulationError):
        noise._transfers("\n".join(lines[:-1]), ["xring.vbp", "xring.vbn"], 3)


def test_flicker_corner():
    offsets = np.logspace(4, 8, 17)
    assert noise.flicker_corner(offsets, 2.0, 2.0 * 3e5 / offsets) == pytest.approx(3e5, rel=1e-6)
    with pytest.raises(ValueError):
        noise.flicker_corner(offsets, 2.0, np.full(offsets.shape, 0.1))


def test_integrate_white_and_flicker():
    print("integrating PSDs of known area")
    frequency = np.logspace(3, 9, 25)
    assert noise.integrate_psd(frequency, np.full(25, 4e-18), 1e4, 5e7) == pytest.approx(4e-18 * (5e7 - 1e4), rel=1e-9)
    assert noise.integrate_psd(frequency, 1e-12 / frequency, 1e4, 5e7) == pytest.approx(1e-12 * math.log(5e3), rel=1e-9)
    assert noise.integrate_psd(frequency, 1.0 / frequency ** 2, 1e4, 1e6) == pytest.approx(1e-4 - 1e-6, rel=1e-9)


def test_integrate_refuses_bad_grids():
    frequency = np.logspace(3, 9, 25)
    with pytest.raises(ValueError):
        noise.integrate_psd(frequency, np.full(25, 1e-18), 1e2, 1e6)
    with pytest.raises(ValueError):
        noise.integrate_psd(frequency[::-1], np.full(25, 1e-18), 1e4, 1e6)
    with pytest.raises(ValueError):
        noise.integrate_psd(frequency, np.full(25, np.nan), 1e4, 1e6)


def test_ramp_jitter_of_white_current():
    print("white current integrated over a 1 ns ramp")
    frequency = np.logspace(0, 13, 50)
    psd, ramp, current = 1e-22, 1e-9, 1e-3
    expected = math.sqrt(psd * ramp / 2) / current
    assert noise.ramp_jitter(frequency, np.full(50, psd), ramp, current, 1.0) == pytest.approx(expected, rel=0.01)


def test_ramp_jitter_needs_a_grid_past_the_ramp():
    with pytest.raises(ValueError):
        noise.ramp_jitter(np.logspace(3, 9, 20), np.full(20, 1e-22), 1e-9, 1e-3, 1e4)


def test_read_raw_and_device_noise(tmp_path):
    print("reading a noise plot with one device")
    path = tmp_path / "ok.raw"
    names = ["frequency", "onoise_spectrum", "onoise.m.xring.xs1.xmn.msky130_fd_pr__nfet_01v8",
             "onoise.m.xring.xs1.xmn.msky130_fd_pr__nfet_01v8.1overf"]
    path.write_text(raw_text(names, [(1e4, 5e-12, 5e-12, 4e-12), (1e7, 3e-12, 3e-12, 1e-13)]))
    frequency, devices = noise.device_noise(noise.read_raw(path))
    white, flicker = devices["m.xring.xs1.xmn.msky130_fd_pr__nfet_01v8"]
    assert frequency == pytest.approx([1e4, 1e7])
    assert flicker == pytest.approx([16e-24, 1e-26])
    assert white == pytest.approx([9e-24, 9e-24 - 1e-26])


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise.read_raw(tmp_path / "absent.raw")
    cut = tmp_path / "cut.raw"
    cut.write_text(raw_text(["frequency", "onoise_spectrum"], [(1e4, 1e-12), (1e5, 1e-12)])[:-12])
    with pytest.raises(spice.SimulationError):
        noise.read_raw(cut)
    text = tmp_path / "text.raw"
    text.write_text("Error: no such plot named noise5\n")
    with pytest.raises(spice.SimulationError):
        noise.read_raw(text)
    bad = tmp_path / "bad.raw"
    bad.write_text(raw_text(["frequency", "onoise_spectrum"], [(1e4, 1e-12)]).replace("1.000000e-12", "nan"))
    with pytest.raises(spice.SimulationError):
        noise.read_raw(bad)
    missing = tmp_path / "missing.raw"
    missing.write_text(raw_text(["frequency", "inoise_spectrum"], [(1e4, 1e-12)]))
    with pytest.raises(spice.SimulationError):
        noise.read_raw(missing)


def test_nan_in_a_device_fails_but_not_in_an_unused_part(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise.m.x1.mn", "onoise.m.x1.mn.1overf", "onoise.m.x1.mn.id"]
    path = tmp_path / "part.raw"
    path.write_text(raw_text(names, [(1e4, 2e-12, 2e-12, 1e-12, 0.0)]).replace("\t0.000000e+00", "\tnan"))
    _, devices = noise.device_noise(noise.read_raw(path))
    assert devices["m.x1.mn"][1] == pytest.approx([1e-24])
    path.write_text(raw_text(names, [(1e4, 2e-12, 2e-12, 1e-12, 0.0)]).replace("\t1.000000e-12", "\tnan"))
    with pytest.raises(spice.SimulationError):
        noise.device_noise(noise.read_raw(path))


def test_device_noise_needs_devices_and_flicker_parts(tmp_path):
    bare = tmp_path / "bare.raw"
    bare.write_text(raw_text(["frequency", "onoise_spectrum"], [(1e4, 1e-12)]))
    with pytest.raises(spice.SimulationError):
        noise.device_noise(noise.read_raw(bare))
    half = tmp_path / "half.raw"
    half.write_text(raw_text(["frequency", "onoise_spectrum", "onoise.m.x1.mn"], [(1e4, 1e-12, 1e-12)]))
    with pytest.raises(spice.SimulationError):
        noise.device_noise(noise.read_raw(half))


def test_ring_nodes_follow_the_ring(tmp_path):
    netlist = tmp_path / "ring.spice"
    netlist.write_text(".subckt ring_osc vdd vss vctrl b0 b1 b2 b3 osc\n"
                       "xs1 vdd vss vctrl vbp osc n1 b0 b1 b2 b3 ring_stage\n"
                       "xs3 vdd vss vctrl vbp n2 osc b0 b1 b2 b3 ring_stage\n"
                       "xs2 vdd vss vctrl vbp n1 n2 b0 b1 b2 b3 ring_stage\n"
                       ".ends ring_osc\n"
                       ".subckt ring_stage vdd vss vctrl vbp in out b0 b1 b2 b3\n.ends ring_stage\n")
    assert noise.ring_nodes(netlist) == ["osc", "xring.n1", "xring.n2"]
    netlist.write_text(netlist.read_text().replace("xs3 vdd vss vctrl vbp n2 osc", "xs3 vdd vss vctrl vbp n2 n3"))
    with pytest.raises(ValueError):
        noise.ring_nodes(netlist)


def test_filter_noise_of_a_plain_rc(tmp_path):
    print("ngspice .noise of a 10 kOhm, 33 pF and 2.2 pF filter")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt loop_filter vdd vss vctrl\nr1 vctrl vz 10k\nc1 vz vss 33p\nc2 vctrl vss 2.2p\n"
                       ".ends loop_filter\n")
    found = noise.filter_noise(header, netlist, tmp_path / "run", 1.8)
    kelvin = 300.15
    low = 4 * noise.BOLTZMANN * kelvin * 10e3 * (33 / 35.2) ** 2
    assert found["v_v2_hz"][0] == pytest.approx(low, rel=0.01)
    assert found["freq_hz"][0] == pytest.approx(1e3)

    # past the ripple pole the resistor's noise is shunted by 2.2 pF
    pole = 1 / (2 * math.pi * 10e3 * 33e-12 * 2.2e-12 / 35.2e-12)
    above = found["v_v2_hz"][found["freq_hz"] > 30 * pole]
    assert np.all(above < 0.01 * low)


def test_pump_noise_deck_feeds_both_pump_references(tmp_path, monkeypatch):
    print("the noise deck's pump takes ibias_cp and ibias_buf, and no other load sits on ibias_buf")
    monkeypatch.setattr(noise, "_with_kit_cells", lambda text, header, netlist: text)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    deck = noise.pump_deck(header, PUMP, 1.8, 0.9, "pump_noise")
    pump = next(line.split() for line in deck.splitlines() if line.startswith("xpump "))
    assert pump[3:5] == ["ibias_cp", "ibias_buf"]
    users = [line.split()[0] for line in deck.splitlines() if " ibias_buf " in f" {line} "]
    assert sorted(users) == ["xbias", "xpump"]
