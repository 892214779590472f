"""Flow bench: pll_ctrl through the stock OpenROAD flow on sky130hd"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "pll_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CLOCKS = ("ref_clk", "fb")
LIBRARIES = ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")
# Two threads route to the same result as four, with less CPU, and leave the cores to the
# single-threaded transistor loops that set the sign-off's wall time
MOST_CORES = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def corner_slacks(text, corners=CORNERS, clocks=CLOCKS):
    """Worst setup and hold slack of each corner, from the corner report's group tables."""
    blocks = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        header = re.fullmatch(r"corner (\S+) (setup|hold)", line)
        if header:
            current = (header.group(1), header.group(2))
            if current in blocks:
                raise FlowError(f"corner report lists {current[0]} {current[1]} twice")
            blocks[current] = {}
            continue
        if current is None:
            raise FlowError(f"corner report line before any corner: {line!r}")
        if line.startswith("Group") or set(line) == {"-"}:
            continue
        row = re.fullmatch(rf"(.+?)\s+({NUMBER})", line)
        if not row:
            raise FlowError(f"corner report line not read: {line!r}")
        blocks[current][row.group(1)] = float(row.group(2))

    slacks = {}
    for corner in corners:
        for check in ("setup", "hold"):
            groups = blocks.get((corner, check))
            if groups is None:
                raise FlowError(f"corner report has no {check} at {corner}")
            missing = [clock for clock in clocks if clock not in groups]
            if missing:
                raise FlowError(f"corner report has no {check} paths of {', '.join(missing)} at {corner}")
            slacks[f"{check}_slack_{corner}_ns"] = min(groups.values())
    return slacks


def last_count(text, pattern, what):
    """The last count that a log line gives, since the router and antenna checker report after each pass."""
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} line in the route log")
    return int(found[-1])


def route_counts(text):
    return {
        "drc_violations": last_count(text, r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "DRC count"),
        "antenna_violations": last_count(text, r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                                         "antenna count"),
    }


def design_size(metrics):
    """Standard cells (with taps, without fill) and core area from the final metrics."""
    try:
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__core__area"]
    except KeyError as missing:
        raise FlowError(f"final metrics have no {missing}") from None
    if not isinstance(cells, (int, float)) or not isinstance(area, (int, float)) or cells <= 0 or area <= 0:
        raise FlowError(f"final metrics give {cells!r} cells and {area!r} um2")
    return {"cells": int(cells), "core_area_um2": float(area)}


def stage_times(texts):
    """Wall and CPU seconds summed over the stage logs' closing time lines."""
    wall = 0.0
    cpu = 0.0
    for text in texts:
        for hours, minutes, seconds, user, system in re.findall(
                r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ",
                text):
            wall += int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
            cpu += float(user) + float(system)
    return wall, cpu


def cores():
    return max(1, min(len(os.sched_getaffinity(0)), MOST_CORES))


def check_setup():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} must be on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile} is missing")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for name in LIBRARIES:
        if not (library / name).is_file():
            raise FlowError(f"{library / name} is missing")
    return makefile


def run_flow(folder, makefile):
    """Run every stage in folder, echoing each stage as it starts."""
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(folder))
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={cores()}"]
    print(f"flow: {' '.join(command)} in {folder}", file=sys.stderr)
    with open(folder / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"flow: stage {stage.group(2)} ({stage.group(1)})", file=sys.stderr)
        process.wait()
    if process.returncode != 0:
        tail = (folder / "flow.log").read_text().splitlines()[-30:]
        raise FlowError(f"the flow exited with {process.returncode}:\n" + "\n".join(tail))


def read_results(folder):
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    try:
        figures = corner_slacks((reports / "6_corners.rpt").read_text())
        figures.update(route_counts((logs / "5_2_route.log").read_text()))
        figures.update(design_size(json.loads((logs / "6_report.json").read_text())))
        texts = [path.read_text() for path in sorted(logs.glob("*.log"))]
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"a flow report can't be read: {error}") from None
    wall, cpu = stage_times(texts)
    if wall <= 0:
        raise FlowError("the stage logs give no time")
    figures["flow_wall_s"] = wall
    figures["flow_cpu_s"] = cpu
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        makefile = check_setup()
        run_flow(folder, makefile)
        figures = read_results(folder)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    print(f"cells = {figures['cells']}")
    print(f"core_area_um2 = {figures['core_area_um2']:.0f}")
    print(f"flow_wall_s = {figures['flow_wall_s']:.0f}")
    print(f"flow_cpu_s = {figures['flow_cpu_s']:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
