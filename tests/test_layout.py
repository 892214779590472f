"""Divider layout script"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import divider  # noqa: E402


@pytest.fixture(scope="module")
def subcircuits():
    return divider.read_subcircuits(divider.SCHEMATIC)


def test_flatten_keeps_every_transistor_and_drops_wires(subcircuits):
    cell = divider.flatten(subcircuits, "div23_cell")
    whole = divider.flatten(subcircuits, "divider")
    assert len(whole) == 3 * len(cell) + 4
    assert all(device.model.startswith("sky130_fd_pr__") for device in whole)
    names = {device.name for device in whole}
    assert "xcell1.xffb.xmaster.xpass_d" in names


def test_flatten_maps_ports_and_prefixes_inner_nets(subcircuits):
    cell = {device.name: device for device in divider.flatten(subcircuits, "div23_cell")}
    device = cell["xffa.xmaster.xpass_d"]
    assert (device.drain, device.gate, device.source) == ("xffa.xmaster.x", "clk_n", "xffa.y")
    assert cell["xffa.xmux_kn"].source == "vdd"


def test_every_device_is_placed_once(subcircuits):
    devices = divider.fingers(divider.flatten(subcircuits, "div23_cell"))
    lower, upper = divider.div23_rows(devices)
    placed = [member.name for _, members in lower + upper for member in members if member != "tie"]
    assert sorted(placed) == sorted(device.name for device in devices)


def test_an_unplaced_device_fails(subcircuits):
    devices = divider.flatten(subcircuits, "div23_cell")
    extra = divider.Device("xstray", "sky130_fd_pr__nfet_01v8", "a", "b", "c", 1.0, 0.15)
    with pytest.raises(ValueError):
        divider.div23_rows(divider.fingers(devices + [extra]))


def test_wide_devices_split_into_equal_fingers():
    wide = divider.Device("xw", "sky130_fd_pr__pfet_01v8", "d", "g", "s", 7.56, 0.15)
    split = divider.fingers([wide])
    assert [finger.width for finger in split] == [3.78, 3.78]
    assert {finger.name for finger in split} == {"xw.f0", "xw.f1"}
    narrow = divider.fingers([divider.Device("xn", "sky130_fd_pr__nfet_01v8", "d", "g", "s", 5.67, 0.15)])
    assert [finger.name for finger in narrow] == ["xn"]


def test_tracks_keep_spans_apart_and_lean_to_their_row():
    spans = {"a": (0.0, 5.0), "b": (5.2, 9.0), "c": (6.0, 8.0), "d": (0.0, 2.0)}
    lean = {"a": 0.0, "b": 0.0, "c": 1.0, "d": 1.0}
    tracks, count = divider.assign_tracks(spans, lean)
    assert tracks["a"] != tracks["b"]
    assert tracks["c"] == tracks["d"]
    assert max(tracks["a"], tracks["b"]) < tracks["c"]
    assert count == 3
