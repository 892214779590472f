"""Flow bench report readers"""

from pathlib import Path

import pytest

from pll.benches import flow
from pll.benches.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks((CASES / "flow_corners.rpt").read_text())
    print(slacks)
    assert slacks == {
        "setup_slack_slow_ns": -0.681,
        "hold_slack_slow_ns": 0.243,
        "setup_slack_fast_ns": 2.450,
        "hold_slack_fast_ns": 0.090,
    }


def test_corner_slacks_take_the_worst_in_either_order():
    block = "corner {corner} {check}\nGroup  Slack\n-----\n{rows}\n"
    for rows, worst in (("fb  -0.20\nref_clk  0.30", -0.20), ("fb  0.30\nref_clk  -0.20", -0.20),
                        ("ref_clk  1.5\nfb  0.25", 0.25)):
        text = "".join(block.format(corner=corner, check=check, rows=rows)
                       for corner in ("slow", "fast") for check in ("setup", "hold"))
        slacks = flow.corner_slacks(text)
        print(rows.replace("\n", "; "), slacks)
        assert set(slacks.values()) == {worst}


def test_corner_slacks_fail_on_a_missing_corner():
    text = (CASES / "flow_corners.rpt").read_text()
    with pytest.raises(FlowError, match="no hold at fast"):
        flow.corner_slacks(text.split("corner fast hold")[0])


def test_corner_slacks_fail_on_a_missing_clock():
    text = (CASES / "flow_corners.rpt").read_text().replace("ref_clk                                0.120\n", "")
    with pytest.raises(FlowError, match="no setup paths of ref_clk at slow"):
        flow.corner_slacks(text)


def test_corner_slacks_fail_on_a_garbled_line():
    for damaged in ("-0.681", "-0.68x"), ("corner fast hold\n", "corner fast hold\nNo paths found.\n"):
        text = (CASES / "flow_corners.rpt").read_text().replace(*damaged, 1)
        with pytest.raises(FlowError, match="not read"):
            flow.corner_slacks(text)
    with pytest.raises(FlowError):
        flow.corner_slacks("")


def test_route_counts_take_the_last_pass():
    counts = flow.route_counts((CASES / "flow_route.log").read_text())
    print(counts)
    assert counts == {"drc_violations": 0, "antenna_violations": 0}
    reordered = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n" \
                "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 2 net violations.\n"
    assert flow.route_counts(reordered) == {"drc_violations": 7, "antenna_violations": 2}


def test_route_counts_fail_without_their_lines():
    text = (CASES / "flow_route.log").read_text()
    with pytest.raises(FlowError, match="DRC count"):
        flow.route_counts(text.replace("Number of violations", "Number of faults"))
    with pytest.raises(FlowError, match="antenna count"):
        flow.route_counts(text.replace("net violations", "nets"))


def test_design_size():
    assert flow.design_size({"finish__design__instance__count__stdcell": 13734,
                             "finish__design__core__area": 240756.0}) == {"cells": 13734, "core_area_um2": 240756.0}
    with pytest.raises(FlowError, match="no 'finish__design__core__area'"):
        flow.design_size({"finish__design__instance__count__stdcell": 13734})
    with pytest.raises(FlowError):
        flow.design_size({"finish__design__instance__count__stdcell": "N/A", "finish__design__core__area": 1.0})


def test_stage_times():
    wall, cpu = flow.stage_times([(CASES / "flow_route.log").read_text(),
                                  "Elapsed time: 1:00:01.50[h:]min:sec. CPU time: user 10.00 sys 0.50 (1%). Peak"])
    print(wall, cpu)
    assert wall == pytest.approx(802.63 + 3601.5)
    assert cpu == pytest.approx(1609.62 + 10.5)
