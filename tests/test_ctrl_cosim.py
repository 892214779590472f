"""pll_ctrl wrapper in ngspice"""

import numpy as np
import pytest

from pll import cosim, spice

VDD = 1.8
PERIOD = 10e-9
FIRST_EDGE = 20e-9
EDGES = 120
PRESET = {"n": 10, "f": 0x3333, "band": 5, "gain_word": 80 << 10, "bbpd_trim": 27, "s_trim": 11}


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ctrl_cosim")
    stop = FIRST_EDGE + EDGES * PERIOD
    deck = "\n".join([
        "pll_ctrl d_cosim check",
        f".param vdd={VDD}",
        "vdd vdd 0 {vdd}",
        f"vref ref 0 pulse(0 {{vdd}} {FIRST_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
        f"vfb fb 0 pulse(0 {{vdd}} {FIRST_EDGE + 0.2e-9} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
        "vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})",
        "vsign sign 0 0",
        *cosim.ctrl_harness(folder, PRESET),
        *(f"cl_{net} {net} 0 2f" for net in cosim.CTRL_OUTPUTS),
        ".options method=trap",
        ".control",
        f"tran 20p {stop:.4e}",
        "wrdata ctrl.txt " + " ".join(f"v({net})" for net in cosim.CTRL_OUTPUTS),
        ".endc",
        ".end",
    ]) + "\n"
    print(f"running ngspice in {folder}")
    spice.run(deck, folder, "ctrl_cosim")
    times, columns = spice.read_columns(folder / "ctrl.txt")
    assert len(columns) == len(cosim.CTRL_OUTPUTS)
    return times, dict(zip(cosim.CTRL_OUTPUTS, columns))


def word(times, nets, names, at):
    value = 0
    for weight, name in enumerate(reversed(names)):
        level = np.interp(at, times, nets[name])
        assert min(level, VDD - level) < 0.1 * VDD, f"{name} at {level:.2f} V at {at * 1e9:.1f} ns"
        value += int(level > VDD / 2) << weight
    return value


def test_preset_controls_hold_from_the_start(run):
    times, nets = run
    for at in np.arange(0.5e-9, FIRST_EDGE + EDGES * PERIOD - 1e-9, 1e-9):
        assert word(times, nets, ["b3", "b2", "b1", "b0"], at) == PRESET["band"]
        assert word(times, nets, ["hold"], at) == 0
        assert word(times, nets, ["s3", "s2", "s1", "s0"], at) == PRESET["s_trim"]
    assert word(times, nets, [f"t{bit}" for bit in range(5, -1, -1)], 5e-9) == PRESET["bbpd_trim"]


def test_run_counts_the_fraction(run):
    times, nets = run
    moduli = [word(times, nets, ["p2", "p1", "p0"], FIRST_EDGE + k * PERIOD + 5e-9) + 8 for k in range(EDGES)]
    codes = [word(times, nets, [f"c{bit}" for bit in range(6, -1, -1)], FIRST_EDGE + k * PERIOD + 5e-9) for k in range(EDGES)]
    print("moduli:", moduli[:30])
    print("codes:", codes[:30])
    assert set(moduli[10:]) == {10, 11}
    share = np.mean(np.array(moduli[10:]) == 11)
    assert abs(share - PRESET["f"] / 65536) < 0.02
    assert 0 < max(codes) <= 127 and len(set(codes[10:])) > 3
