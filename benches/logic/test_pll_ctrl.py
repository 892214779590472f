"""pll_ctrl cases closed around the time-domain loop model"""

import csv
from dataclasses import replace
import math
from pathlib import Path

import cocotb

from benches.logic.harness import (ACTIVE_F, ACTIVE_N, BAND, CAL_FAIL, CONTROL, INTERNAL_LOCK, LOAD, LOCKED,
                                   MU, N, F, SPAN_TRIM, START, WATCHDOG, WINDOW, WRITE_ERROR, Bench, Case, word_for,
                                   word_hz)
from model import timeloop

COLD_LOCK_LIMIT = 40_000
RELOCK_LIMIT = 30_000
GAIN_LIMIT_PCT = 0.5
TRIM_SLACK = 4
LAST_TRIM = len(timeloop.TRIM_UNITS) - 1
SETTLE_CYCLES = 20_000


async def cold_start(bench, n, f, limit=COLD_LOCK_LIMIT):
    """Reset, program a word and wait for `locked`; returns the cycles taken or None."""
    await bench.start()
    await bench.program(n, f)
    taken = await bench.wait_locked(limit)
    bench.case.check(taken is not None, f"locked within {limit} reference cycles of programming ({n}, {f:#06x})")
    return taken


async def check_status(bench, expect_locked=True):
    status = await bench.status()
    case = bench.case
    case.check(bool(status & LOCKED) == expect_locked, f"status locked bit reads {int(expect_locked)}")
    case.check(not status & CAL_FAIL, "status shows no cal_fail")
    case.check(not status & WRITE_ERROR, "status shows no write error")
    return status


async def check_active(bench, n, f):
    active = (await bench.read(ACTIVE_N), await bench.read(ACTIVE_F))
    bench.case.check(active == (n, f), f"active word reads ({n}, {f:#06x}), found ({active[0]}, {active[1]:#06x})")


def trim_for(corner, offset):
    return timeloop.TRIM_MIDDLE - offset / corner.trim_step


@cocotb.test()
async def test_integer_lock(dut):
    case = Case(dut, "test_integer_lock")
    bench = Bench(dut, case)
    taken = await cold_start(bench, 9, 0)
    if taken is not None:
        case.figure("cycles_to_locked", bench.cycle)
        await bench.check_lock(word_hz(9, 0))
        await check_status(bench)
        await check_active(bench, 9, 0)
    bench.check_word_monitor()
    bench.stop()
    case.finish()


@cocotb.test()
async def test_fractional_lock(dut):
    """Cold start at 1.02 GHz, kept as the cold-start trace that the plot draws."""
    case = Case(dut, "test_fractional_lock")
    bench = Bench(dut, case, trace=True)
    n, f = 10, 0x3333
    await bench.start()
    await bench.program(n, f)

    # follow the gain word until 20,000 cycles after the last loop closure
    gains = []
    while bench.closed_at is None or bench.cycle - bench.closed_at < 20_000 - 2048:
        await bench.cycles(128)
        ideal = bench.corner.ideal_gain(word_hz(n, f), int(dut.span_trim.value))
        gains.append((bench.loop.time, await bench.gain(), ideal, await bench.status()))
        if bench.cycle > 100_000:
            break
    mean, worst = await bench.settled_gain_error()
    case.check(bool(int(dut.locked.value)), "locked within 20,000 cycles of loop closure")
    if case.check(mean is not None, "loop closed after band search"):
        case.figure("gain_error_pct", mean)
        case.check(abs(mean) <= GAIN_LIMIT_PCT, f"gain within {GAIN_LIMIT_PCT} % of ideal 20,000 cycles after "
                                                f"closure (mean {mean:+.3f} %, largest {worst:+.3f} %)")
    trim = int(dut.bbpd_trim.value)
    centre = trim_for(bench.corner, bench.loop.offset)
    case.check(abs(trim - centre) <= TRIM_SLACK, f"bbpd trim {trim} centred near {centre:.1f}")
    await bench.check_lock(word_hz(n, f))
    await check_status(bench)
    bench.check_word_monitor()
    bench.stop()

    # keep the trace for the cold-start plot
    with open(Path.cwd() / "cold_start.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "band", "hold", "vctrl_v", "f_hz", "locked", "code", "bbpd_trim"])
        writer.writerows(bench.trace)
    with open(Path.cwd() / "cold_start_gain.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "gain", "ideal_gain", "status"])
        writer.writerows(gains)
    case.figure("ideal_gain", bench.corner.ideal_gain(word_hz(n, f), int(dut.span_trim.value)))
    case.finish()


async def band_search_run(dut, case, corner, target, expected_band=None):
    """Cold start to the internal lock; checks the band and the lock point against the ring table."""
    bench = Bench(dut, case, corner)
    n, f = word_for(target)
    await bench.start()
    await bench.program(n, f)
    label = f"{bench.corner.name} {target / 1e9:.4f} GHz"

    # a near-integer word locks first at its balanced substitute, so wait for the word itself
    taken = None
    while bench.cycle < 40_000:
        await bench.cycles(128)
        if await bench.status() & INTERNAL_LOCK and abs(bench.frequency_error(word_hz(n, f), 64)) < 1e-3:
            taken = bench.cycle
            break
    ok = case.check(taken is not None, f"{label}: internal lock at the word within 40,000 cycles")
    if ok:
        await bench.cycles(WINDOW)
        band = bench.loop.band
        if expected_band is not None:
            case.check(band == expected_band, f"{label}: band search kept band {expected_band} (found {band})")
        low, high = bench.corner.vdd / 3, 2 * bench.corner.vdd / 3
        vctrl = bench.loop.v2
        case.check(low - 0.02 <= vctrl <= high + 0.02,
                   f"{label}: lock vctrl {vctrl:.3f} V inside the bracket {low:.2f} to {high:.2f} V")
        error = bench.frequency_error(word_hz(n, f))
        case.check(abs(error) < 1e-3, f"{label}: model frequency within 0.1 % ({error * 100:+.3f} %)")
    bench.check_word_monitor()
    bench.stop()


async def band_search_corner(dut, corner_name):
    case = Case(dut, f"test_band_search_{corner_name}")
    corner = timeloop.load_corner(corner_name)
    ring = corner.ring
    targets = []
    for band in range(timeloop.BANDS):
        target = 0.995 * ring.frequency(band, corner.vdd / 2)
        if 0.8e9 <= target <= 1.2e9:
            targets.append((band, target))
    case.check(len(targets) >= 3, f"{corner_name}: at least three band centres lie in 0.8 to 1.2 GHz ({len(targets)})")
    for band, target in targets:
        await band_search_run(dut, case, corner, target, band)
    case.finish()


@cocotb.test()
async def test_band_search_tt(dut):
    await band_search_corner(dut, "tt")


@cocotb.test()
async def test_band_search_ss_hot(dut):
    await band_search_corner(dut, "ss_hot")


@cocotb.test()
async def test_band_search_ff_cold(dut):
    await band_search_corner(dut, "ff_cold")


@cocotb.test()
async def test_band_search_steep_segment(dut):
    """1.10 to 1.13 GHz at ss_hot, where the first ring's steep segment barely overlapped."""
    case = Case(dut, "test_band_search_steep_segment")
    for target in (1.10e9, 1.11e9, 1.12e9, 1.13e9):
        await band_search_run(dut, case, "ss_hot", target)
    case.finish()


async def relock(bench, n, f, limit=RELOCK_LIMIT, order=("n", "f")):
    """Load a new word, see `locked` drop, and wait for it to rise again."""
    await bench.program(n, f, order=order)
    bench.case.check(await bench.wait_unlocked(), f"locked dropped within 16 cycles of loading ({n}, {f:#06x})")
    taken = await bench.wait_locked(limit)
    bench.case.check(taken is not None, f"locked again within {limit} cycles at ({n}, {f:#06x})")
    return taken


@cocotb.test()
async def test_rate_change_in_steep_segment(dut):
    case = Case(dut, "test_rate_change_in_steep_segment")
    bench = Bench(dut, case, "ss_hot")
    await bench.start()
    await bench.preset(1.125e9)
    taken = await bench.wait_locked(RELOCK_LIMIT)
    if case.check(taken is not None, "locked at 1.125 GHz from the preset"):
        n, f = word_for(1.105e9)
        if await relock(bench, n, f) is not None:
            await bench.check_lock(word_hz(n, f))
            low, high = bench.corner.vdd / 3, 2 * bench.corner.vdd / 3
            case.check(low - 0.02 <= bench.loop.v2 <= high + 0.02,
                       f"lock vctrl {bench.loop.v2:.3f} V inside the bracket after the change")
    bench.check_word_monitor()
    bench.stop()
    case.finish()


@cocotb.test()
async def test_fast_trial_band_drops_pulses(dut):
    """ff_cold, 0.9 to 1.195 GHz with a DTC that swallows edges longer than the divider pulse."""
    case = Case(dut, "test_fast_trial_band_drops_pulses")
    bench = Bench(dut, case, "ff_cold", drop_short_pulses=True)
    if await cold_start(bench, 9, 0) is not None:
        await bench.cycles(2000)
        bench.trial_bands.clear()
        n, f = word_for(1.195e9)
        if await relock(bench, n, f, limit=40_000) is not None:
            await bench.check_lock(word_hz(n, f))

        # count the trial points at which a live code of the new word would have swallowed every edge
        corner = bench.corner
        trim = int(dut.span_trim.value)
        live = min(127, round(corner.ideal_gain(word_hz(n, f), trim)))
        delay = corner.dtc_delay(live, trim)
        swallowing = sum(1 for band, vctrl in bench.trial_bands
                         if delay >= timeloop.PULSE_PERIODS / corner.ring.frequency(band, vctrl))
        case.figure("swallowing_trial_points", swallowing)
        case.figure("live_code", live)
    case.figure("dropped_edges", bench.loop.dropped)
    case.figure("watchdog", int(bool(await bench.status() & WATCHDOG)))
    bench.check_word_monitor()
    bench.stop()
    case.finish()


@cocotb.test()
async def test_staged_words(dut):
    """(10, 0xE666) to (11, 0x1999) and (11, 0xF333) to (12, 0), N first and F first."""
    case = Case(dut, "test_staged_words")
    for (start, end) in (((10, 0xE666), (11, 0x1999)), ((11, 0xF333), (12, 0x0000))):
        for order in (("n", "f"), ("f", "n")):
            label = f"({start[0]}, {start[1]:#06x}) to ({end[0]}, {end[1]:#06x}) {order[0].upper()} first"
            bench = Bench(dut, case)
            await bench.start()
            await bench.preset(word_hz(*start))
            if not case.check(await bench.wait_locked(RELOCK_LIMIT) is not None, f"{label}: locked at the start"):
                bench.stop()
                continue
            holds = bench.hold_cycles

            # stage both halves, one at a time, and see nothing move
            for name in order:
                await bench.write(N if name == "n" else F, end[0] if name == "n" else end[1])
                await bench.cycles(300)
                case.check((await bench.read(ACTIVE_N), await bench.read(ACTIVE_F)) == start,
                           f"{label}: active word unchanged after staging {name.upper()}")
                case.check(bool(int(dut.locked.value)) and bench.hold_cycles == holds,
                           f"{label}: still locked and no band search after staging {name.upper()}")
            bench.staged = end
            await bench.write(CONTROL, LOAD | START)
            case.check(await bench.wait_unlocked(), f"{label}: locked dropped on the load")
            taken = await bench.wait_locked(RELOCK_LIMIT)
            if case.check(taken is not None, f"{label}: locked at the new word"):
                await bench.check_lock(word_hz(*end), label=label)
                await check_active(bench, *end)
                case.check(not await bench.status() & WRITE_ERROR, f"{label}: no write error")
            bench.check_word_monitor()
            bench.stop()
    case.finish()


@cocotb.test()
async def test_load_during_rate_change(dut):
    """(10, 0x4000) and then (11, 0x0800) loaded 20 to 100 cycles apart, while the first rescales the gain."""
    case = Case(dut, "test_load_during_rate_change")
    first, second = (10, 0x4000), (11, 0x0800)
    for apart in (20, 40, 60, 100):
        label = f"loads {apart} cycles apart"
        bench = Bench(dut, case)
        await bench.start()
        await bench.preset(1.02e9)
        if not case.check(await bench.wait_locked(RELOCK_LIMIT) is not None, f"{label}: locked from the preset"):
            bench.stop()
            continue

        # load the first word, stage the second and load it the given cycles later
        await bench.program(*first)
        loaded = bench.cycle
        await bench.write(N, second[0])
        await bench.write(F, second[1])
        bench.staged = second
        while bench.cycle - loaded < apart - 1:
            await bench.cycles(1)
        await bench.write(CONTROL, LOAD | START)
        case.figure(f"cycles_apart_{apart}", bench.cycle - loaded)

        # judge the gain word against the word in use when `locked` rises
        taken = await bench.wait_locked(RELOCK_LIMIT, step=1)
        if case.check(taken is not None, f"{label}: locked again within {RELOCK_LIMIT} cycles"):
            active = (await bench.read(ACTIVE_N), await bench.read(ACTIVE_F))
            case.check(active == second, f"{label}: word in use ({active[0]}, {active[1]:#06x}) at the rise of locked")
            ideal = bench.corner.ideal_gain(word_hz(*active), int(dut.span_trim.value))
            gain = await bench.gain()
            error = 100 * (gain / ideal - 1)
            case.figure(f"gain_error_pct_{apart}", error)
            case.check(abs(error) <= GAIN_LIMIT_PCT, f"{label}: gain {gain:.3f} within {GAIN_LIMIT_PCT} % of "
                                                     f"{ideal:.3f} for the word in use ({error:+.2f} %)")
            await bench.check_lock(word_hz(*second), hold_cycles=2 * WINDOW, label=label)
        bench.check_word_monitor()
        bench.stop()
    case.finish()


@cocotb.test()
async def test_loss_of_lock(dut):
    case = Case(dut, "test_loss_of_lock")
    bench = Bench(dut, case)
    await bench.start()
    await bench.preset(1.04e9)
    if case.check(await bench.wait_locked(RELOCK_LIMIT) is not None, "locked from the preset"):
        await bench.cycles(1000)

        # Drift the ring 40 % slow, beyond what its band can follow. A band of the present ring
        # tunes about 25 % across the window, so the loop rides out a drift of 15 %.
        bench.loop.frequency_scale = 0.6
        bench.excuse(8 * WINDOW)
        begin = bench.cycle
        while int(dut.locked.value) and bench.cycle - begin < 8 * WINDOW:
            await bench.cycles(16)
        case.figure("cycles_to_loss", bench.cycle - begin)
        case.check(not int(dut.locked.value), "locked dropped within 8 windows of the drift")
        taken = await bench.wait_locked(RELOCK_LIMIT)
        if case.check(taken is not None, "locked again after the drift"):
            case.check(bench.hold_cycles > 0, "band search ran again")
            n, f = word_for(1.04e9)
            await bench.check_lock(word_hz(n, f))
    bench.check_word_monitor()
    bench.stop()
    case.finish()


@cocotb.test()
async def test_frequency_error(dut):
    """A ring that tops out 0.3 % short of 1.2 GHz must not hold `locked`."""
    case = Case(dut, "test_frequency_error")
    bench = Bench(dut, case)
    await bench.start()
    await bench.preset(1.2e9)
    if case.check(await bench.wait_locked(RELOCK_LIMIT) is not None, "locked at 1.2 GHz from the preset"):
        await bench.cycles(1000)
        bench.loop.frequency_cap = 0.997 * 1.2e9
        bench.excuse(5 * WINDOW)
        begin = bench.cycle
        while int(dut.locked.value) and bench.cycle - begin < 8 * WINDOW:
            await bench.cycles(16)
        dropped = bench.cycle - begin
        case.figure("cycles_to_loss", dropped)
        case.check(dropped <= 4 * WINDOW, f"locked dropped within four windows of the 0.3 % error ({dropped} cycles)")
        rises = bench.locked_cycles
        await bench.cycles(8000)
        case.check(bench.locked_cycles == rises, "locked stayed low for 8000 cycles while the error lasted")
    bench.check_word_monitor()
    bench.stop()
    case.finish()


@cocotb.test()
async def test_calibration_cannot_succeed(dut):
    """A DTC so short that the ideal gain exceeds 127 at every span trim.

    The residues of F = 0x9E37 fill the unit interval evenly, so some come within 1/256 of one,
    where a gain above 127 would wrap the code.
    """
    case = Case(dut, "test_calibration_cannot_succeed")
    corner = timeloop.with_dtc(timeloop.load_corner("tt"), span0=0.25e-9)
    bench = Bench(dut, case, corner)
    n, f = 8, 0x9E37
    period = 1 / word_hz(n, f)
    case.check(corner.ideal_gain(word_hz(n, f), LAST_TRIM) > 127,
               f"the model DTC needs a gain above 127 at span trim {LAST_TRIM}")
    await bench.start()
    await bench.program(n, f)

    # wait for the failure at the longest span
    failed = None
    while bench.cycle < 80_000:
        await bench.cycles(256)
        if await bench.status() & CAL_FAIL and int(dut.span_trim.value) == LAST_TRIM:
            failed = bench.cycle
            break
    case.figure("cycles_to_cal_fail", bench.cycle)
    if case.check(failed is not None, f"cal_fail set at span trim {LAST_TRIM} within 80,000 cycles"):
        await bench.cycles(4096)
        case.check(bool(int(dut.cal_fail.value)) and bool(await bench.status() & CAL_FAIL),
                   "cal_fail output and status bit still high 4096 cycles later")
        gain = await bench.gain()
        case.check(gain <= 127.0, f"gain word at most 127.0 ({gain:.3f})")

        # a wrapped code would pull an edge most of a period early
        tail = bench.recent_edges(8 * WINDOW)
        worst = max((abs(e.advance) for e in tail), default=float("inf"))
        top = max((e.code for e in tail), default=0)
        case.check(top == 127, f"the code reached 127 ({top})")
        case.check(worst < 0.5 * period, f"no wrapped code: last edges within half a period ({worst * 1e12:.0f} ps)")
    bench.stop()
    case.finish()


@cocotb.test()
async def test_refused_writes(dut):
    case = Case(dut, "test_refused_writes")
    bench = Bench(dut, case)
    await bench.start()
    await bench.preset(word_hz(10, 0x3333))
    if not case.check(await bench.wait_locked(RELOCK_LIMIT) is not None, "locked from the preset"):
        bench.stop()
        case.finish()
        return
    watched = (CONTROL, N, F, BAND, MU, SPAN_TRIM, ACTIVE_N, ACTIVE_F)

    async def snapshot():
        return {addr: await bench.read(addr) for addr in watched}

    for label, writes in (("N = 7", [(N, 7)]), ("N = 13", [(N, 13)]),
                          ("N = 12 with F = 1", [(N, 12), (F, 1), (CONTROL, LOAD | START)])):
        before = await snapshot()
        holds = bench.hold_cycles
        for addr, data in writes:
            await bench.write(addr, data)
        await bench.cycles(20)
        after = await snapshot()
        status = await bench.status()
        case.check(bool(status & WRITE_ERROR), f"{label}: refused with a write error")
        changed = [addr for addr in watched if before[addr] != after[addr] and (addr, after[addr]) not in writes[:2]]
        if label.startswith("N = 12"):
            changed = [addr for addr in changed if addr not in (N, F)]
        case.check(not changed, f"{label}: no other register changed (changed: {changed})")
        case.check(bool(int(dut.locked.value)) and bench.hold_cycles == holds, f"{label}: lock held, no band search")
        await bench.write(N, 10)
        await bench.write(F, 0x3333)
        await bench.write(8, WRITE_ERROR)
        case.check(not await bench.status() & WRITE_ERROR, f"{label}: write error clears")
    await bench.check_lock(word_hz(10, 0x3333))
    bench.stop()
    case.finish()


@cocotb.test()
async def test_write_while_locked(dut):
    """N and F written in lock, when fb and ref edges coincide; no count may come from a mixed word."""
    case = Case(dut, "test_write_while_locked")
    bench = Bench(dut, case)
    words = [(11, 0xE000), (12, 0x0000)]
    await bench.start()
    await bench.preset(word_hz(*words[0]))
    if case.check(await bench.wait_locked(RELOCK_LIMIT) is not None, "locked from the preset"):
        for step in range(4):
            old, new = words[step % 2], words[(step + 1) % 2]
            first = len(bench.loop.edges)
            taken = await relock(bench, *new)
            allowed = {old[0], old[0] + 1, new[0], new[0] + 1}
            seen = {e.modulus for e in bench.loop.edges[first:]}
            case.check(seen <= allowed, f"step {step}: moduli {sorted(seen)} all from the old or new word")
            # Count each fb cycle in VCO periods at the faster of the ring's rates at its two edges,
            # since band search runs trial bands well above 1.2 GHz. The DTC can take back at most
            # one period.
            periods = [(b.time - a.time) * max(a.frequency, b.frequency)
                       for a, b in zip(bench.loop.edges[first:], bench.loop.edges[first + 1:])]
            case.check(min(periods) > min(allowed) - 1,
                       f"step {step}: no short fb cycle ({min(periods):.2f} VCO periods, {min(allowed)} the least modulus)")
            if taken is not None:
                await bench.check_lock(word_hz(*new), hold_cycles=2 * WINDOW, label=f"step {step}")
    bench.check_word_monitor()
    bench.stop()
    case.finish()


@cocotb.test()
async def test_rate_change(dut):
    """800 to 1200 MHz and back, then a 1 % step that slews in its band."""
    case = Case(dut, "test_rate_change")
    bench = Bench(dut, case)
    if await cold_start(bench, 8, 0) is not None:
        for n, f in ((12, 0), (8, 0)):
            if await relock(bench, n, f, limit=40_000) is not None:
                await bench.check_lock(word_hz(n, f), label=f"({n}, {f})")
        holds = bench.hold_cycles
        n, f = word_for(0.808e9)
        if await relock(bench, n, f) is not None:
            await bench.check_lock(word_hz(n, f), label="1 % step")
            case.check(bench.hold_cycles == holds, "1 % step slewed without band search")
    bench.check_word_monitor()
    bench.stop()
    case.finish()


@cocotb.test()
async def test_near_integer_after_reset(dut):
    """(8, 600) after reset calibrates at a balanced word first; `locked` waits for (8, 600) itself."""
    case = Case(dut, "test_near_integer_after_reset")
    bench = Bench(dut, case)
    taken = await cold_start(bench, 8, 600, limit=60_000)
    if taken is not None:
        await check_active(bench, 8, 600)
        await bench.check_lock(word_hz(8, 600))
        await check_status(bench)
    bench.check_word_monitor()
    bench.stop()
    case.finish()


async def offset_run(dut, case, f, offset):
    bench = Bench(dut, case, bbpd_offset=offset, seed=f + 1)
    label = f"F = {f:#06x}, offset {offset * 1e12:.0f} ps"
    await bench.start()
    await bench.program(10, f)
    mean, worst = await bench.settled_gain_error()
    if case.check(mean is not None, f"{label}: loop closed"):
        case.check(abs(mean) <= GAIN_LIMIT_PCT, f"{label}: gain within {GAIN_LIMIT_PCT} % 20,000 cycles after "
                                                f"loop closure (mean {mean:+.3f} %, largest {worst:+.3f} %)")
        case.figure(f"gain_error_pct_{f}_{offset * 1e12:.0f}ps", mean)
        trim = int(dut.bbpd_trim.value)
        centre = trim_for(bench.corner, offset)
        case.check(abs(trim - centre) <= TRIM_SLACK, f"{label}: bbpd trim {trim} centred near {centre:.1f}")
        case.check(not int(dut.cal_fail.value), f"{label}: no cal_fail")
        case.check(bool(int(dut.locked.value)), f"{label}: locked")
        await bench.check_lock(word_hz(10, f), hold_cycles=2 * WINDOW, label=label)
    bench.check_word_monitor()
    bench.stop()


@cocotb.test()
async def test_bbpd_offset_45ps(dut):
    case = Case(dut, "test_bbpd_offset_45ps")
    for f in (0, 16, 600, 0x3333, 0x5555, 0xFFF0):
        await offset_run(dut, case, f, 45e-12)
    case.finish()


@cocotb.test()
async def test_bbpd_offset_100ps(dut):
    case = Case(dut, "test_bbpd_offset_100ps")
    for f in (0, 16, 600, 0x3333, 0x5555, 0xFFF0):
        await offset_run(dut, case, f, 100e-12)
    case.finish()


@cocotb.test()
async def test_half_word(dut):
    """F = 34079, where consecutive residues fall on opposite sides of one half."""
    case = Case(dut, "test_half_word")
    await offset_run(dut, case, 34079, 45e-12)
    case.finish()


# the filter, pump and DTC of the process's committed corner; only the ring drifts
DRIFT_PARAMETERS = {"ss": "ss_hot", "ff": "ff_cold"}


def blended_curves(cold, hot, share):
    """Every band's curve a share of the way from one ring table to another."""
    freq = cold.freq + share * (hot.freq - cold.freq)
    table = timeloop.RingTable(cold.vctrl, freq, "blend")
    return [table.curve(band) for band in range(timeloop.BANDS)]


async def ring_drift_run(dut, case, process, target, steps=64, dwell=256):
    """Lock at the cold corner's table, drift the ring to the hot corner's table and back."""
    cold = timeloop.read_ring(timeloop.DATA / f"ring_{process}_cold.csv")
    hot = timeloop.read_ring(timeloop.DATA / f"ring_{process}_hot.csv")
    if not (cold.vctrl.shape == hot.vctrl.shape and (cold.vctrl == hot.vctrl).all()):
        raise timeloop.TableError(f"{process}: the cold and hot ring tables are not on one vctrl grid")
    corner = replace(timeloop.load_corner(DRIFT_PARAMETERS[process]), ring=cold, name=f"{process}_cold")
    bench = Bench(dut, case, corner)
    n, f = word_for(target)
    label = f"{process} {target / 1e9:.3f} GHz"
    if await cold_start(bench, n, f) is not None:
        await bench.check_lock(word_hz(n, f), label=f"{label} cold")
        band, holds, drops = bench.loop.band, bench.hold_cycles, bench.lock_drops
        window = (float(cold.vctrl[0]), float(cold.vctrl[-1]))
        lowest = highest = bench.loop.v2

        # warm the die in small steps, then cool it again
        shares = [k / steps for k in range(1, steps + 1)]
        for share in shares + shares[::-1][1:] + [0.0]:
            bench.loop.curves = blended_curves(cold, hot, share)
            await bench.cycles(dwell)
            lowest, highest = min(lowest, bench.loop.v2), max(highest, bench.loop.v2)
            if share == 1.0:
                case.figure(f"vctrl_hot_{target / 1e6:.0f}", bench.loop.v2)
        case.figure(f"vctrl_low_{target / 1e6:.0f}", lowest)
        case.figure(f"vctrl_high_{target / 1e6:.0f}", highest)
        case.check(bench.lock_drops == drops and int(dut.locked.value), f"{label}: locked held through the drift")
        case.check(bench.hold_cycles == holds and bench.loop.band == band,
                   f"{label}: no band search, band {band} kept (now {bench.loop.band})")
        dut._log.info(f"{label}: vctrl ran {lowest:.3f} to {highest:.3f} V against the tables' {window[0]:.2f} to "
                      f"{window[1]:.2f} V")
        await bench.check_lock(word_hz(n, f), label=f"{label} back cold")
    bench.check_word_monitor()
    bench.stop()


@cocotb.test()
async def test_ring_drift_ss(dut):
    """Slow silicon warmed from -40 to 125 C after `locked` and cooled again."""
    case = Case(dut, "test_ring_drift_ss")
    for target in (0.8e9, 1.2e9):
        await ring_drift_run(dut, case, "ss", target)
    case.finish()


@cocotb.test()
async def test_ring_drift_ff(dut):
    """Fast silicon warmed from -40 to 125 C after `locked` and cooled again."""
    case = Case(dut, "test_ring_drift_ff")
    for target in (0.8e9, 1.2e9):
        await ring_drift_run(dut, case, "ff", target)
    case.finish()


async def ramp_dtc(bench, slowdown, cycles, steps=64):
    """Move the model DTC's slowdown linearly to a new value; returns the span trims seen in the closed loop."""
    start = bench.loop.dtc_slowdown
    trims = set()
    for step in range(1, steps + 1):
        bench.loop.dtc_slowdown = start + (slowdown - start) * step / steps
        await bench.cycles(cycles // steps)
        if not int(bench.dut.hold.value):
            trims.add(int(bench.dut.span_trim.value))
    return trims


async def check_drift(bench, label, drops, holds, dropped):
    """After a drift: lock held, no band search, no lost edge, cal_fail low and the gain settled."""
    case, dut = bench.case, bench.dut
    case.check(bench.lock_drops == drops and int(dut.locked.value) == 1, f"{label}: locked held throughout")
    case.check(bench.hold_cycles == holds, f"{label}: no band search")
    case.check(bench.loop.dropped == dropped, f"{label}: no fb edge lost ({bench.loop.dropped - dropped})")
    case.check(not int(dut.cal_fail.value) and not await bench.status() & CAL_FAIL, f"{label}: cal_fail low")
    errors = []
    for _ in range(8):
        await bench.cycles(256)
        errors.append(await bench.gain_error())
    mean = sum(errors) / len(errors)
    case.check(abs(mean) <= GAIN_LIMIT_PCT, f"{label}: gain within {GAIN_LIMIT_PCT} % of the drifted DTC's "
                                            f"(mean {mean:+.3f} %, largest {max(errors, key=abs):+.3f} %)")
    return mean


@cocotb.test()
async def test_dtc_temperature_drift(dut):
    """1.19 GHz at trim 8, the model DTC slowed 1.84 times over a ramp and sped back."""
    case = Case(dut, "test_dtc_temperature_drift")
    bench = Bench(dut, case)
    n, f = word_for(1.19e9)
    await bench.start()
    await bench.preset(word_hz(n, f), trim=8)
    if case.check(await bench.wait_locked(RELOCK_LIMIT) is not None, "locked from the preset at trim 8"):
        await bench.cycles(4 * WINDOW)
        bench.loop.delay0_trim = int(dut.span_trim.value)
        bench.loop.least_margin = math.inf
        drops, holds, dropped = bench.lock_drops, bench.hold_cycles, bench.loop.dropped
        first = len(bench.loop.edges)

        # slow the DTC, hold, and speed it back
        trims = await ramp_dtc(bench, 1.84, 60_000)
        await bench.cycles(SETTLE_CYCLES)
        case.figure("slow_span_trim", int(dut.span_trim.value))
        case.figure("slow_gain_error_pct", await check_drift(bench, "1.84 times slower", drops, holds, dropped))
        trims |= await ramp_dtc(bench, 1.0, 60_000)
        await bench.cycles(SETTLE_CYCLES)
        case.figure("back_span_trim", int(dut.span_trim.value))
        case.figure("back_gain_error_pct", await check_drift(bench, "back at speed", drops, holds, dropped))
        case.figure("span_trims_used", len(trims))
        case.figure("least_margin_ns", bench.loop.least_margin * 1e9)
        case.figure("largest_phase_error_ps", max(abs(e.advance) for e in bench.loop.edges[first:]) * 1e12)
        case.check(min(trims) < 8, f"span trim walked down from 8 while the DTC slowed (least {min(trims)})")
        await bench.check_lock(word_hz(n, f), hold_cycles=2 * WINDOW)
    bench.check_word_monitor()
    bench.stop()
    case.finish()


@cocotb.test()
async def test_bbpd_offset_step(dut):
    """An 18 ps step of the bbpd decision point in run, which the centring must follow."""
    case = Case(dut, "test_bbpd_offset_step")
    bench = Bench(dut, case)
    n, f = 10, 0x3333
    await bench.start()
    await bench.preset(word_hz(n, f))
    if case.check(await bench.wait_locked(RELOCK_LIMIT) is not None, "locked from the preset"):
        await bench.cycles(16 * WINDOW)
        drops, holds, dropped = bench.lock_drops, bench.hold_cycles, bench.loop.dropped
        before = int(dut.bbpd_trim.value)
        bench.loop.offset += 18e-12
        await bench.cycles(30_000)
        after = int(dut.bbpd_trim.value)
        moved = (after - before) * bench.corner.trim_step
        case.figure("trim_moved_ps", moved * 1e12)
        case.check(abs(moved + 18e-12) < 2 * bench.corner.trim_step,
                   f"bbpd trim {before} to {after} follows the 18 ps step ({moved * 1e12:.1f} ps)")
        case.figure("gain_error_pct", await check_drift(bench, "18 ps step", drops, holds, dropped))
        await bench.check_lock(word_hz(n, f), hold_cycles=2 * WINDOW)
    bench.check_word_monitor()
    bench.stop()
    case.finish()


@cocotb.test()
async def test_rate_change_dtc_drift(dut):
    """(10, 0xF8F8) at trim 8, LOAD (8, 0x0800), then the model DTC 15 % faster, and in a second run slower."""
    case = Case(dut, "test_rate_change_dtc_drift")
    first, second = (10, 0xF8F8), (8, 0x0800)
    for label, tag, slowdown in (("15 % faster", "faster", 1 / 1.15), ("15 % slower", "slower", 1.15)):
        bench = Bench(dut, case)
        await bench.start()
        await bench.preset(word_hz(*first), trim=8)
        if not case.check(await bench.wait_locked(RELOCK_LIMIT) is not None, f"{label}: locked from the preset"):
            bench.stop()
            continue
        await bench.cycles(4 * WINDOW)
        if not case.check(await relock(bench, *second, limit=40_000) is not None, f"{label}: locked at (8, 0x0800)"):
            bench.stop()
            continue
        await bench.cycles(16 * WINDOW)
        case.figure(f"gain_after_load_{tag}", await bench.gain())
        bench.loop.delay0_trim = int(dut.span_trim.value)
        drops, holds, dropped = bench.lock_drops, bench.hold_cycles, bench.loop.dropped
        await ramp_dtc(bench, slowdown, 40_000)
        await bench.cycles(SETTLE_CYCLES)
        case.figure(f"span_trim_{tag}", int(dut.span_trim.value))
        case.figure(f"gain_error_pct_{tag}", await check_drift(bench, label, drops, holds, dropped))
        gain = await bench.gain()
        case.check(gain < 126.0, f"{label}: gain {gain:.3f} clear of the cap")
        await bench.check_lock(word_hz(*second), hold_cycles=2 * WINDOW, label=label)
        bench.check_word_monitor()
        bench.stop()
    case.finish()
