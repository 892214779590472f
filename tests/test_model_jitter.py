"""Jitter integration tests"""

import math

import numpy as np
import pytest

from model import jitter
from model.loop import Loop, ModelError


def test_flat_spectrum():
    print("a flat 1e-30 s^2/Hz from 10 kHz to 50 MHz integrates to 1e-30 times the width")
    freq = np.logspace(3, 8, 51)
    density = np.full(freq.size, 1e-30)
    assert jitter.integrate(freq, density) == pytest.approx(1e-30 * (50e6 - 10e3), rel=1e-9)
    assert jitter.rms(freq, density) == pytest.approx(math.sqrt(1e-30 * (50e6 - 10e3)), rel=1e-9)


def test_sloped_spectrum():
    print("a 1/f^2 spectrum integrates to A (1/f1 - 1/f2), and 1/f to A ln(f2/f1)")
    freq = np.logspace(3, 8, 11)
    assert jitter.integrate(freq, 1e-18 / freq ** 2) == pytest.approx(1e-18 * (1 / 10e3 - 1 / 50e6), rel=1e-9)
    assert jitter.integrate(freq, 1e-24 / freq) == pytest.approx(1e-24 * math.log(50e6 / 10e3), rel=1e-9)


def test_band_edges_count():
    print("a spectrum confined above 1 MHz integrates over what the band holds of it only")
    freq = np.array([1e3, 0.999e6, 1e6, 1e8])
    density = np.array([1e-40, 1e-40, 1e-30, 1e-30])
    assert jitter.integrate(freq, density, 10e3, 50e6) == pytest.approx(1e-30 * 49e6, rel=1e-3)


def test_phase_noise_to_jitter():
    print("L(f) = -100 dBc/Hz flat over 1 MHz at 1 GHz is sqrt(2e-10 * 1e6) / (2 pi 1e9) s")
    freq = np.array([1e6, 2e6])
    density = jitter.phase_to_time(np.array([-100.0, -100.0]), 1e9)
    expected = math.sqrt(2e-10 * 1e6) / (2 * math.pi * 1e9)
    assert jitter.rms(freq, density, 1e6, 2e6) == pytest.approx(expected, rel=1e-9)
    assert jitter.time_to_phase(density, 1e9) == pytest.approx(-100.0)


def test_rounding_with_error_feedback():
    print("first-order error feedback moves the rounding noise out of band: far less at 1 MHz than at 50 MHz")
    lsb = 14e-12
    assert jitter.rounding_density(lsb, 50e6, 100e6) == pytest.approx(4 * lsb ** 2 / 12 / 50e6)
    assert jitter.rounding_density(lsb, 1e6, 100e6) < jitter.rounding_density(lsb, 50e6, 100e6) / 100


def test_budget_sums_in_quadrature():
    print("the total is the root sum of squares of the sources, and the larger source stays the larger")
    freq = np.logspace(4, math.log10(50e6), 20)
    for first, second in ((1e-30, 4e-30), (4e-30, 1e-30)):
        shares = jitter.budget(freq, {"a": np.full(20, first), "b": np.full(20, second)})
        assert shares["total"] == pytest.approx(math.hypot(shares["a"], shares["b"]))
        assert (shares["a"] > shares["b"]) == (first > second)


def test_ring_noise_is_high_passed():
    print("the ring's noise is suppressed well inside the loop and passes well outside it")
    loop = Loop(kvco=300e6, icp=30e-6, r=12e3, c1=33e-12, c2=2.2e-12, n_eff=10)
    freq = np.array([1e4, 40e6])
    level = np.full(2, -100.0)
    shaped = jitter.sources(loop, freq, level, np.zeros(2), 0.04, np.zeros(2), 0.0, 10e-12, np.zeros(2))["ring"]
    free = jitter.phase_to_time(level, loop.f_out)
    assert shaped[0] < free[0] / 100
    assert shaped[1] == pytest.approx(free[1], rel=0.1)


def test_extend_carries_the_end_slopes():
    print("L(f) measured from 100 kHz to 10 MHz is carried down to 10 kHz and up to 50 MHz on its end slopes")
    offsets = np.array([1e5, 1e6, 1e7])
    level = np.array([-70.0, -90.0, -110.0])
    freq, extended = jitter.extend(offsets, level, 1e4, 5e7)
    assert freq[0] == pytest.approx(1e4) and extended[0] == pytest.approx(-50.0)
    assert freq[-1] == pytest.approx(5e7) and extended[-1] == pytest.approx(-110 - 20 * math.log10(5))


@pytest.mark.parametrize("freq,density", [
    ([1e3, 1e8], [1e-30]),
    ([1e3, float("nan")], [1e-30, 1e-30]),
    ([1e8, 1e3], [1e-30, 1e-30]),
    ([1e3, 1e8], [1e-30, -1e-30]),
    ([1e5, 1e8], [1e-30, 1e-30]),
    (["a", "b"], [1e-30, 1e-30]),
])
def test_garbled_spectrum_fails(freq, density):
    print(f"spectrum {freq} {density} must be refused")
    with pytest.raises(ModelError):
        jitter.integrate(freq, density)


def test_sampling_keeps_the_variance_of_white_noise():
    print("white delay noise to 1 GHz, sampled at 100 MHz: the folded density below 50 MHz holds the same variance")
    freq = np.logspace(3, 9, 61)
    grid = np.logspace(4, math.log10(50e6), 300)
    folded = jitter.sampled(freq, np.full(freq.size, 1e-33), 100e6, grid)
    assert folded[grid.size // 2] == pytest.approx(20e-33, rel=1e-6)
    assert jitter.integrate(grid, folded, 1e4, 50e6) == pytest.approx(1e-33 * 1e9 * (1 - 1e4 / 50e6), rel=1e-3)


def test_code_weight_of_a_known_ramp():
    print("a ramp of 65 LSB at code 64 and codes 0 to 127 in use: the weight is mean((k + 1)^2) / 65^2")
    assert jitter.code_weight(65e-12, 1e-12, 127) == pytest.approx((129 * 257 / 6) / 65 ** 2)
    with pytest.raises(ModelError):
        jitter.code_weight(10e-12, 1e-12, 127)
