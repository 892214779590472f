"""Time-domain loop model of the logic bench"""

import dataclasses
import math
from pathlib import Path

import pytest

from model import timeloop

REFERENCE = timeloop.REFERENCE_PERIOD


def quiet_corner(name="tt", **changes):
    """A committed corner with the DTC noise off, so edge times have exact answers."""
    return dataclasses.replace(timeloop.load_corner(name), dtc_noise=0.0, **changes)


def held_loop(corner, band, modulus, hsel=0):
    """A loop on hold whose vctrl already sits at the hold level, so the ring runs at one frequency."""
    level = corner.vdd * (2 if hsel else 1) / 3
    return timeloop.Loop(corner, vctrl=level, band=band, modulus=modulus, hsel=hsel, hold=True)


def test_divider_edge_known_answer():
    corner = quiet_corner()
    for band, modulus, hsel in [(4, 10, 0), (9, 13, 1), (2, 8, 1)]:
        loop = held_loop(corner, band, modulus, hsel)
        period = 1 / corner.ring.frequency(band, loop.v2)
        edges = loop.run_for(6 * modulus * period)
        print(f"band {band}, modulus {modulus}: first fb edge at {edges[0].time * 1e9:.4f} ns")
        delay = corner.dtc_delay(0, 0)
        assert edges[0].time == pytest.approx(modulus * period + delay, abs=1e-15)
        spacing = [b.time - a.time for a, b in zip(edges, edges[1:])]
        assert spacing == pytest.approx([modulus * period] * len(spacing), abs=1e-15)


def test_dtc_code_delays_next_edge():
    corner = quiet_corner()
    loop = held_loop(corner, 6, 10)
    period = 1 / corner.ring.frequency(6, loop.v2)
    while loop.run_until(1e-6).kind != "rise":
        pass
    loop.load_dtc(100, 8)
    while loop.run_until(1e-6).kind != "rise":
        pass
    expected = 2 * 10 * period + corner.dtc_delay(100, 8)
    assert loop.time == pytest.approx(expected, abs=1e-15)
    assert corner.dtc_delay(100, 8) - corner.dtc_delay(0, 8) > 100 * corner.lsb(0) * 1.4


def test_lsb_follows_span_trim():
    corner = quiet_corner()
    assert corner.lsb(0) == pytest.approx(corner.dtc_span0 / 127)
    assert corner.lsb(3) / corner.lsb(0) == pytest.approx(55 / 46.6)
    assert corner.lsb(15) / corner.lsb(0) == pytest.approx(55 / 13)
    assert corner.dtc_delay(127, 1) - corner.dtc_delay(0, 1) == pytest.approx(127 * corner.lsb(1))


def test_drifted_delay_known_answer():
    corner = quiet_corner("ff_cold")
    for code in (0, 64, 127):
        assert timeloop.drifted_delay(corner, code, 10, 10) == pytest.approx(corner.dtc_delay(code, 10), abs=1e-16)

    # the ff_cold DTC at trim 15 measured 3.195 ns at code 0 against 1.625 ns at its own trim 10
    print(f"ff_cold code 0 at trim 15: {timeloop.drifted_delay(corner, 0, 15, 10) * 1e9:.3f} ns")
    assert timeloop.drifted_delay(corner, 0, 15, 10) == pytest.approx(3.195e-9, rel=0.01)
    assert timeloop.drifted_delay(corner, 0, 5, 10) < corner.dtc_delay0
    assert timeloop.drifted_delay(corner, 90, 12, 10, 1.84) == pytest.approx(
        1.84 * timeloop.drifted_delay(corner, 90, 12, 10), rel=1e-12)
    assert timeloop.drifted_delay(corner, 90, 12, 10, 0.5) < timeloop.drifted_delay(corner, 90, 12, 10)


def test_drifted_delay_refuses_bad_input():
    corner = quiet_corner()
    for trims, slowdown in (((16, 9), 1.0), ((9, -1), 1.0), ((9, 9), 0.0), ((9, 9), -1.84)):
        with pytest.raises(ValueError):
            timeloop.drifted_delay(corner, 10, trims[0], trims[1], slowdown)


def test_loop_follows_drift_only_when_asked():
    corner = quiet_corner()
    plain = held_loop(corner, 6, 10)
    drifted = held_loop(corner, 6, 10)
    drifted.delay0_trim, drifted.dtc_slowdown = 9, 1.5
    for loop in (plain, drifted):
        loop.load_dtc(40, 4)
    assert plain.dtc_delay() == pytest.approx(corner.dtc_delay(40, 4), abs=1e-16)
    assert drifted.dtc_delay() == pytest.approx(timeloop.drifted_delay(corner, 40, 4, 9, 1.5), abs=1e-16)
    assert drifted.dtc_delay() > plain.dtc_delay()


def test_short_pulse_dropped():
    corner = quiet_corner(dtc_delay0=5e-9)
    loop = held_loop(corner, 0, 10)
    assert loop.run_for(200e-9) == []
    assert loop.dropped > 10

    kept = timeloop.Loop(corner, vctrl=loop.v2, band=0, modulus=10, drop_short_pulses=False)
    assert len(kept.run_for(200e-9)) > 10


def test_filter_step_against_closed_form():
    corner = quiet_corner()
    loop = timeloop.Loop(corner, vctrl=0.9, hold=False)
    loop.up = True
    current, c1, c2, r = corner.icp, corner.c1, corner.c2, corner.resistance
    total = c1 + c2
    tau = r * c1 * c2 / total
    for elapsed in (1e-9, 25e-9, 80e-9):
        v1, v2 = loop.voltages(elapsed)
        closed = 0.9 + current * elapsed / total + current * r * (c1 / total) ** 2 * (1 - math.exp(-elapsed / tau))
        print(f"after {elapsed * 1e9:.0f} ns: vctrl {v2:.6f} V, closed form {closed:.6f} V")
        assert v2 == pytest.approx(closed, abs=1e-9)
        assert c1 * v1 + c2 * v2 == pytest.approx(total * 0.9 + current * elapsed, rel=1e-12)

    # steps in pieces land where one step does
    whole = loop.voltages(50e-9)
    for _ in range(5):
        loop.settle(10e-9)
    assert (loop.v1, loop.v2) == pytest.approx(whole, abs=1e-12)


def test_hold_settles_to_bracket_level():
    corner = quiet_corner()
    for hsel, level in ((0, corner.vdd / 3), (1, 2 * corner.vdd / 3)):
        loop = timeloop.Loop(corner, vctrl=0.9, hsel=hsel, hold=True)
        loop.settle(corner.hold_tau)
        assert loop.v2 - level == pytest.approx((0.9 - level) * math.exp(-1), abs=1e-12)
        loop.settle(20 * corner.hold_tau)
        assert loop.v2 == pytest.approx(level, abs=1e-6)


def test_pump_sign():
    corner = quiet_corner()

    # fb late: the reference edge turns the pump up until the fb edge, and vctrl rises
    loop = timeloop.Loop(corner, vctrl=0.9, hold=False)
    loop.reference_edge()
    loop.settle(200e-12)
    loop.feedback_edge()
    loop.settle(1e-6)
    charge = corner.icp * 200e-12
    assert loop.v2 - 0.9 == pytest.approx(charge / (corner.c1 + corner.c2), rel=1e-6)

    # fb early: the pump goes down
    loop = timeloop.Loop(corner, vctrl=0.9, hold=False)
    loop.time = 3e-9
    loop.feedback_edge()
    loop.settle(200e-12)
    loop.reference_edge()
    loop.settle(200e-9)
    assert loop.v2 < 0.9


def integer_lock(pump_sign):
    corner = quiet_corner()
    target = 10 * timeloop.REFERENCE_HZ

    # start 80 mV below the lock point of the band that holds 1 GHz nearest mid-window
    reach = [(abs(v - corner.vdd / 2), band) for band in range(timeloop.BANDS)
             if (v := corner.ring.vctrl_for(band, target)) is not None]
    band = min(reach)[1]
    loop = timeloop.Loop(corner, band=band, modulus=10, hold=False, pump_sign=pump_sign,
                         vctrl=corner.ring.vctrl_for(band, target) - 0.08)
    edges = loop.run_for(3e-6)
    return loop, target, edges


def test_loop_locks_and_swapped_pump_is_caught():
    loop, target, edges = integer_lock(1)
    last = edges[-20:]
    print(f"last advance {last[-1].advance * 1e12:.2f} ps, f {last[-1].frequency / 1e9:.5f} GHz")
    assert max(abs(e.advance) for e in last) < 5e-12
    assert last[-1].frequency == pytest.approx(target, rel=1e-4)

    swapped, target, edges = integer_lock(-1)
    print(f"swapped pump: vctrl {swapped.v2:.3f} V, f {edges[-1].frequency / 1e9:.4f} GHz")
    assert abs(edges[-1].frequency / target - 1) > 0.01


def test_bbpd_decision_threshold():
    corner = quiet_corner()
    step = corner.trim_step
    print(f"trim step {step * 1e12:.2f} ps")
    for trim, advance, expected in [(32, 44e-12, 0), (32, 46e-12, 1), (22, 45e-12 - 10 * step + 1e-12, 1),
                                 (22, 45e-12 - 10 * step - 1e-12, 0), (42, 45e-12 + 10 * step - 1e-12, 0),
                                 (42, 45e-12 + 10 * step + 1e-12, 1)]:
        loop = timeloop.Loop(corner, bbpd_offset=45e-12, bbpd_trim=trim)
        loop.last_reference = 0.0
        loop.time = advance
        assert loop.feedback_edge() == expected, (trim, advance)


def test_ring_table_values():
    corner = quiet_corner()
    ring = corner.ring
    for band in (0, 7, 15):
        for k, level in enumerate(ring.vctrl):
            assert ring.frequency(band, level) == pytest.approx(ring.freq[band, k])
        middle = 0.5 * (ring.vctrl[1] + ring.vctrl[2])
        assert ring.frequency(band, middle) == pytest.approx(0.5 * (ring.freq[band, 1] + ring.freq[band, 2]))


def write_table(path, rows, header="band,vctrl_v,f_hz"):
    path.write_text("# test table\n" + header + "\n" + "\n".join(rows) + "\n")
    return path


def good_rows():
    return [f"{band},{v},{(2.0 - 0.1 * band) * (1 + 0.3 * v) * 1e9:.6e}" for band in range(16) for v in (0.5, 0.9, 1.3)]


def test_ring_table_read(tmp_path):
    ring = timeloop.read_ring(write_table(tmp_path / "ring.csv", good_rows()))
    assert ring.freq.shape == (16, 3)
    assert ring.frequency(3, 0.9) == pytest.approx(1.7e9 * 1.27)


@pytest.mark.parametrize("garble", ["missing", "header", "text", "band", "grid", "negative", "order"])
def test_bad_ring_table_fails(tmp_path, garble):
    rows = good_rows()
    header = "band,vctrl_v,f_hz"
    path = tmp_path / "ring.csv"
    if garble == "header":
        header = "band,v,f"
    elif garble == "text":
        rows[5] = "1,0.9,fast"
    elif garble == "band":
        rows = [row for row in rows if not row.startswith("7,")]
    elif garble == "grid":
        rows[4] = "1,0.8,1.5e9"
    elif garble == "negative":
        rows[4] = rows[4].split(",")[0] + ",0.9,-1e9"
    elif garble == "order":
        rows = [row.split(",")[0] + "," + row.split(",")[1] + ",1e8" if row.startswith("0,") else row for row in rows]
    if garble != "missing":
        write_table(path, rows, header)
    with pytest.raises(timeloop.TableError):
        timeloop.read_ring(path)


def test_corner_file_checked(tmp_path):
    text = (timeloop.DATA / "corner_tt.toml").read_text()
    (tmp_path / "ring_tt.csv").write_text((timeloop.DATA / "ring_tt.csv").read_text())
    (tmp_path / "corner_tt.toml").write_text(text)
    assert timeloop.load_corner("tt", tmp_path).icp > 0

    (tmp_path / "corner_tt.toml").write_text("\n".join(line for line in text.splitlines()
                                                       if not line.startswith("icp")))
    with pytest.raises(timeloop.TableError, match="icp"):
        timeloop.load_corner("tt", tmp_path)

    (tmp_path / "corner_tt.toml").write_text(text.replace("icp =", "icp = \"thirty\" #"))
    with pytest.raises(timeloop.TableError):
        timeloop.load_corner("tt", tmp_path)

    with pytest.raises(timeloop.TableError):
        timeloop.load_corner("nocorner", tmp_path)


@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold"])
def test_committed_corners_load(name):
    corner = timeloop.load_corner(name)
    assert corner.ring.freq.shape[0] == 16
    assert "generated" in corner.ring.source
    assert 1.4e-9 <= corner.lsb(len(timeloop.TRIM_UNITS) - 1) * 127 and corner.lsb(0) * 127 <= 1.8e-9


def test_bench_tally():
    from pll.benches import logic

    names = ["test_a", "test_b", "test_c", "test_d"]
    records = {"test_a": {"case": "test_a", "checks": 5, "failed": []},
               "test_b": {"case": "test_b", "checks": 4, "failed": ["x", "y"]},
               "test_c": {"case": "test_c", "checks": 3, "failed": ["z"]}}
    verdicts = {"test_a": True, "test_b": True, "test_c": False}

    # b fails two checks, c crashed after recording one failure, d never ran
    failures, completed = logic.tally(names, records, verdicts)
    assert completed == 2
    assert failures == 2 + (1 + 1) + 1
    assert logic.tally(["test_a"], records, verdicts) == (0, 1)
    assert logic.tally(["test_a"], {}, {}) == (1, 0)


def test_bench_lists_cases():
    from pll.benches import logic

    names = logic.case_names()
    print(f"{len(names)} logic cases")
    assert len(names) >= 6 and len(set(names)) == len(names)


def test_fault_commands_name_real_cases():
    import shlex
    import tomllib

    from pll.benches import logic

    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "pll.toml").read_text())
    commands = [fault["command"] for fault in config.get("fault", []) if "pll.benches.logic" in fault.get("command", "")]
    print(f"{len(commands)} fault commands run the logic bench")
    assert commands
    for command in commands:
        words = shlex.split(command)
        named = words[words.index("--cases") + 1].split(",")
        assert "--strict" in words
        assert set(named) <= set(logic.case_names()), command


def test_bench_refuses_an_unknown_case(tmp_path, monkeypatch, capsys):
    from pll.benches import logic

    print("the logic bench stops on a case name that the testbench lacks")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda name: f"/usr/bin/{name}")
    with pytest.raises(SystemExit) as stop:
        logic.main(["--cases", "test_no_such_case", "--strict"])
    assert stop.value.code == 1
    assert "no case named test_no_such_case" in capsys.readouterr().err


def test_ring_data_conversion(tmp_path):
    from model.data import ringdata

    source = tmp_path / "ring_table.csv"
    source.write_text("# written by the ring bench at tt\nband,vctrl_v,f_hz\n" + "\n".join(good_rows()) + "\n")
    rows = ringdata.from_table(source)
    assert len(rows) == 48 and rows[0] == (0, 0.5, pytest.approx(2.0e9 * 1.15))
    ringdata.write(rows, "tt", "a test table", folder=tmp_path)
    ring = timeloop.read_ring(tmp_path / "ring_tt.csv")
    assert "generated" in ring.source
    assert ring.frequency(2, 1.3) == pytest.approx(1.8e9 * 1.39)

    source.write_text("band,v,f\n0,0.5,1e9\n")
    with pytest.raises(ringdata.RingDataError):
        ringdata.from_table(source)
    with pytest.raises(ringdata.RingDataError):
        ringdata.write(rows[:30], "tt", "a short table", folder=tmp_path)


STAND_IN = """
module pll_ctrl (
    input  logic ref_clk, fb, rst_n, sign,
    input  logic [3:0] addr,
    input  logic [15:0] wdata,
    input  logic we,
    output logic [15:0] rdata,
    output logic [3:0] band,
    output logic hold, hsel,
    output logic [2:0] p,
    output logic [6:0] code,
    output logic [3:0] span_trim,
    output logic [5:0] bbpd_trim,
    output logic locked, cal_fail
);
    logic [6:0] count;
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) count <= '0;
        else count <= count + 7'd1;
    always_ff @(posedge ref_clk) hold <= RESET_HOLD;
    assign code = count;
    assign rdata = {12'd0, addr};
    assign {band, hsel, p, span_trim, bbpd_trim, locked, cal_fail} = '0;
endmodule
"""


@pytest.mark.parametrize("hold_reset, expected", [(True, 0), (False, 6)])
def test_reset_testbench_counts_unknowns(tmp_path, hold_reset, expected):
    from pll.benches import logic

    # a stand-in whose hold flop has no reset is unknown after every one of the six resets
    design = tmp_path / "pll_ctrl.sv"
    design.write_text(STAND_IN.replace("RESET_HOLD", "rst_n ? 1'b1 : 1'b1" if hold_reset else "hold"))
    assert logic.run_reset_test(tmp_path, [design]) == expected
