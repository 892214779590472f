"""BBPD trim measurement tests"""

import numpy as np
import pytest

from pll.benches import bbpd

STEP = 5e-12


def ramp(low=-160e-12, count=64, step=STEP):
    return low + step * np.arange(count)


def test_even_trim():
    print("64 codes from -160 ps in 5 ps steps")
    low, high, step, rising = bbpd.trim_range(ramp())
    assert low == pytest.approx(-160e-12)
    assert high == pytest.approx(155e-12)
    assert step == pytest.approx(5e-12)
    assert rising == 1


@pytest.mark.parametrize("where", [3, 60])
def test_largest_step_found_anywhere(where):
    print(f"one 9 ps step at code {where}, the rest 5 ps")
    points = ramp()
    points[where:] += 4e-12
    _, high, step, rising = bbpd.trim_range(points)
    assert step == pytest.approx(9e-12)
    assert high == pytest.approx(159e-12)
    assert rising == 1


@pytest.mark.parametrize("where", [5, 58])
def test_falling_step(where):
    print(f"a step of -7 ps at code {where}: not monotonic, and the step counts by its size")
    points = ramp()
    points[where:] -= 12e-12
    _, _, step, rising = bbpd.trim_range(points)
    assert rising == 0
    assert step == pytest.approx(7e-12)


def test_flat_step_is_not_rising():
    print("two codes with the same decision point")
    points = ramp()
    points[10:] -= STEP
    assert bbpd.trim_range(points)[3] == 0


def test_range_about_the_lock_point_keeps_its_sign():
    print("trim shifted up by 40 ps: both ends move up")
    low, high, _, _ = bbpd.trim_range(ramp() + 40e-12)
    assert low == pytest.approx(-120e-12)
    assert high == pytest.approx(195e-12)


@pytest.mark.parametrize("points", [[1e-12], [], [0.0, np.nan, 2e-12], [[0.0, 1e-12], [2e-12, 3e-12]], ["a", "b"]])
def test_garbled_points_fail(points):
    print(f"garbled decision points: {points!r}")
    with pytest.raises(ValueError):
        bbpd.trim_range(points)


def test_crossover_with_fb_late():
    print("sign turns to 1 between 3 and 4 ps of fb lag")
    offsets = np.arange(-20, 21) * 1e-12
    signs = (offsets > 3.5e-12).astype(int)
    assert bbpd.crossover(offsets, signs) == pytest.approx(3.5e-12)
    order = np.random.default_rng(3).permutation(offsets.size)
    assert bbpd.crossover(offsets[order], signs[order]) == pytest.approx(3.5e-12)


def test_crossover_with_fb_early():
    print("sign turns to 1 between -12 and -11 ps")
    offsets = np.arange(-20, 21) * 1e-12
    assert bbpd.crossover(offsets, (offsets > -11.5e-12).astype(int)) == pytest.approx(-11.5e-12)


@pytest.mark.parametrize("case", ["swapped", "two_turns", "no_turn", "not_binary"])
def test_bad_sign_patterns_fail(case):
    print(f"sign pattern: {case}")
    offsets = np.arange(-20, 21) * 1e-12
    signs = (offsets > 0).astype(int)
    if case == "swapped":
        signs = 1 - signs
    elif case == "two_turns":
        signs[5] = 1
    elif case == "no_turn":
        signs[:] = 1
    elif case == "not_binary":
        signs = signs * 2
    with pytest.raises(ValueError):
        bbpd.crossover(offsets, signs)


def test_sweep_schedule_is_ref_minus_fb():
    print("a sweep about +10 ps of fb lag asks for ref minus fb of -8 to -12 ps")
    schedule, blocks = bbpd.sweep([7], [10e-12], 2e-12, 1e-12)
    codes = {code for code, _ in schedule}
    assert codes == {7}
    offsets = [offset for _, offset in schedule[blocks[0]]]
    assert offsets == pytest.approx([-8e-12, -9e-12, -10e-12, -11e-12, -12e-12])
    assert len(schedule) == bbpd.WARM + 5


def test_sweep_warms_up_with_fb_early():
    print("each block of a sweep starts with fb early, below its first point")
    schedule, blocks = bbpd.sweep([3, 40], [10e-12, -20e-12], 2e-12, 1e-12)
    for block, first in zip(blocks, (8e-12, -22e-12)):
        warm = schedule[block.start - bbpd.WARM:block.start]
        assert [offset for _, offset in warm] == pytest.approx([bbpd.APPROACH - first] * bbpd.WARM)
        assert all(offset > -first for _, offset in warm)


def test_stop_on_a_whole_step_away_from_edges():
    print("stop time of a 65-cycle run")
    stop = bbpd.stop_time(65)
    assert stop / bbpd.STEP == pytest.approx(round(stop / bbpd.STEP), abs=1e-6)
    last = bbpd.FIRST_EDGE + 64 * bbpd.PERIOD
    breakpoints = [last, last + bbpd.PERIOD / 2, last + bbpd.CODE_CHANGE]
    assert min(abs(stop - point) for point in breakpoints) > 1e-9
