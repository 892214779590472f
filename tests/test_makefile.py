"""Make targets on a fresh clone"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["ring", "ring_hold", "divider", "p_window", "dtc", "dtc_timing", "bbpd", "pfd", "pump", "power", "bias", "model",
           "loop_gain", "loop"]
LAYOUT = "layout/divider.py build/layout/divider.gds"


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    """The files make reads, with no build folder, as a fresh clone has them."""
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    folder = tmp_path_factory.mktemp("clone")
    for name in ("Makefile", "requirements.txt", "layout/divider.py", "circuits/divider.spice"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    return folder


def planned(folder, target=None):
    """Commands that make -n would run, one a line."""
    command = ["make", "-n", "-C", str(folder)] + ([target] if target else [])
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def position(lines, text):
    found = [k for k, line in enumerate(lines) if text in line]
    assert found, f"no command holds {text!r}"
    return found[0]


def test_first_command_draws_the_layout_before_the_loop(clone):
    print("make with no target draws the divider before the loop bench runs")
    lines = planned(clone)
    assert position(lines, "-m venv") < position(lines, LAYOUT) < position(lines, "signoff sim signoff/pll.toml loop")


@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_target_draws_the_layout(clone, bench):
    print(f"make {bench} draws the divider before its run")
    lines = planned(clone, bench)
    assert position(lines, LAYOUT) < position(lines, f"signoff sim signoff/pll.toml {bench} ")


def test_signoff_target_draws_the_layout(clone):
    print("make signoff draws the divider before the first configuration runs")
    lines = planned(clone, "signoff")
    assert position(lines, LAYOUT) < position(lines, "signoff run")
