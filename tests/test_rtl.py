"""pll_ctrl RTL in Icarus and Yosys"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests/cases"

# testbench, RTL modules it needs, least number of checks it makes
BENCHES = [
    ("lock_detect_tb", ["lock_detect"], 200),
    ("band_search_tb", ["band_search"], 100),
    ("lms_tb", ["lms"], 40),
    ("regs_tb", ["regs"], 350),
    ("pll_ctrl_tb", [path.stem for path in RTL], 450),
]


def counts(text):
    found = dict(re.findall(r"(?m)^(checks|errors) = (\d+)$", text))
    assert set(found) == {"checks", "errors"}, "the testbench did not finish"
    return int(found["checks"]), int(found["errors"])


def test_counts_parse():
    assert counts("a\nchecks = 12\nerrors = 0\n") == (12, 0)
    with pytest.raises(AssertionError):
        counts("checks = 12\n")
    with pytest.raises(AssertionError):
        counts("checks = 12\nerrors = x\n")


@pytest.mark.parametrize("bench, modules, least", BENCHES, ids=[bench for bench, _, _ in BENCHES])
def test_bench(tmp_path, bench, modules, least):
    image = tmp_path / f"{bench}.vvp"
    sources = [CASES / f"{bench}.sv"] + [ROOT / "rtl" / f"{module}.sv" for module in modules]
    command = ["iverilog", "-g2012", "-s", bench, "-o", str(image), *map(str, sources)]
    print("compiling:", " ".join(command))
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr

    print(f"running {bench}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    checks, errors = counts(done.stdout)
    assert checks >= least
    assert errors == 0


def test_rtl_compiles_clean(tmp_path):
    command = ["iverilog", "-g2012", "-Wall", "-s", "pll_ctrl", "-o", str(tmp_path / "pll_ctrl.vvp"), *map(str, RTL)]
    print("compiling:", " ".join(command))
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    assert not (built.stdout + built.stderr).strip()


def test_rtl_has_no_simulation_constructs():
    assert [path.stem for path in RTL] == [
        "band_search", "fracn", "lms", "lock_detect", "pll_ctrl", "regs", "sequencer"]
    for path in RTL:
        code = re.sub(r"//.*", "", path.read_text())
        print(f"reading {path.name}")
        assert not re.search(r"\binitial\b|\$(display|write|finish|stop|random|urandom)\b", code), path.name
        assert not re.search(r"#\s*\d", code), f"{path.name} has a delay"
        assert len(re.findall(r"^\s*module\b", code, re.M)) == 1, f"{path.name} must hold one module"


def test_yosys_synthesis(tmp_path):
    script = "read_slang " + " ".join(map(str, RTL)) + "; hierarchy -top pll_ctrl; synth -top pll_ctrl; stat"
    print("yosys -p", script)
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert done.returncode == 0, done.stderr[-2000:]
    log = done.stdout
    assert "Found and reported 0 problems" in log
    warnings = [line for line in log.splitlines() if "warning" in line.lower()
                and not line.startswith("ABC:") and "0 warnings" not in line]
    assert not warnings, warnings
    cells = [int(found) for found in re.findall(r"(?m)^\s+(\d+) cells$", log)]
    flops = sum(int(found) for found in re.findall(r"(?m)^\s+(\d+)\s+\$_DFFE?_\w+_$", log.split("=== pll_ctrl ===")[-1]))
    print(f"pll_ctrl: {cells[-1]} cells, {flops} flip-flops")
    assert cells and 2000 < cells[-1] < 30000
    assert 500 < flops < 3000
