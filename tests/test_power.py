"""Power bench arithmetic and deck"""

import re

import numpy as np
import pytest

from pll import spice
from pll.benches import power


def test_mean_power_of_a_known_current():
    print("5 mA drawn for 100 ns with a 10 mA pulse in the first half")
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -10e-3, -5e-3)
    assert power.mean_power(time, current, 1.8, 0, 100e-9) == pytest.approx(1.8 * 7.5e-3, rel=1e-3)
    assert power.mean_power(time, current, 1.8, 60e-9, 100e-9) == pytest.approx(9e-3, rel=1e-3)
    assert power.mean_power(time, -current, 1.8, 60e-9, 100e-9) == pytest.approx(-9e-3, rel=1e-3)


@pytest.mark.parametrize("case", ["nan", "late", "reversed", "short"])
def test_garbled_supply_fails(case):
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, -5e-3)
    start, stop = 10e-9, 90e-9
    if case == "nan":
        current[40] = np.nan
    elif case == "late":
        stop = 120e-9
    elif case == "reversed":
        start, stop = stop, start
    elif case == "short":
        current = current[:-1]
    with pytest.raises(ValueError):
        power.mean_power(time, current, 1.8, start, stop)


def test_inputs_set_modulus_twelve_and_code_zero():
    levels = power.statics(5, 9)
    assert [levels[f"p{k}"] for k in range(3)] == [0, 0, 1]
    assert [levels[f"s{k}"] for k in range(4)] == [1, 0, 0, 1]
    assert [levels[f"b{k}"] for k in range(4)] == [1, 0, 1, 0]
    assert all(levels[f"c{k}"] == 0 for k in range(7))
    assert levels["hold"] == 0


def test_pins_follow_the_top_level():
    text = (spice.ROOT / "circuits/pll_analog.spice").read_text()
    ports = re.search(r"(?im)^\.subckt\s+pll_analog\s+(.*)$", text)[1].split()
    assert ports[:2] == ["vdd", "vss"]
    assert power.pins() == ports[2:]
    assert set(power.statics(0, 0)) | {"ref", "fb_out", "sign_out", "clk"} == set(ports[2:])
