"""pll_ctrl around the time-domain loop model"""

import json
import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import timeloop

PERIOD_PS = 10_000
SAMPLE_PS = 2_000
WINDOW = 256

CONTROL, N, F, BAND, GAIN, MU, BBPD_TRIM, SPAN_TRIM, STATUS, ACTIVE_N, ACTIVE_F = range(11)
LOAD, START, PRESET, CAL_OFF = 1, 2, 4, 8
LOCKED, CAL_FAIL, WRITE_ERROR, WATCHDOG, INTERNAL_LOCK, SEARCH_FAILED = 1, 2, 4, 8, 16, 32

WRONG_WORD = 5e-3
LOAD_GRACE = 16


def word_hz(n, f):
    return (n + f / 65536) * timeloop.REFERENCE_HZ


def word_for(target_hz):
    """The nearest (N, F) to a target frequency."""
    steps = round(target_hz / timeloop.REFERENCE_HZ * 65536)
    return steps >> 16, steps & 0xFFFF


class Case:
    """Named checks of one case, written to the results file when the case completes."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.failed = []
        self.figures = {}

    def check(self, condition, what):
        self.checks += 1
        if condition:
            self.dut._log.info(f"{self.name}: ok: {what}")
        else:
            self.failed.append(what)
            self.dut._log.error(f"{self.name}: FAILED: {what}")
        return bool(condition)

    def figure(self, name, value):
        self.figures[name] = value
        self.dut._log.info(f"{self.name}: {name} = {value}")

    def finish(self):
        path = os.environ.get("LOGIC_RESULTS")
        record = {"case": self.name, "checks": self.checks, "failed": self.failed, "figures": self.figures}
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(record) + "\n")
        self.dut._log.info(f"{self.name}: {self.checks} checks, {len(self.failed)} failed")


class Bench:
    """One run of pll_ctrl closed around a Loop, from reset."""

    def __init__(self, dut, case, corner="tt", trace=False, **options):
        self.dut = dut
        self.case = case
        self.corner = timeloop.load_corner(corner) if isinstance(corner, str) else corner
        self.loop = timeloop.Loop(self.corner, **options)
        self.programmed = None
        self.staged = None
        self.grace = 0
        self.cycle = 0
        self.wrong_word = 0
        self.locked_cycles = 0
        self.lock_drops = 0
        self.last_locked = 0
        self.hold_cycles = 0
        self.closed_at = None
        self.trial_bands = set()
        self.trace = [] if trace else None
        self.task = None
        self.start_ps = 0

    # start and stop
    async def start(self, reset_cycles=4):
        dut = self.dut
        for name in ("fb", "sign", "addr", "wdata", "we"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0

        # align model time zero with a rising reference edge
        now = get_sim_time("ps")
        self.start_ps = (now // PERIOD_PS + 2) * PERIOD_PS
        await Timer(self.start_ps - now, "ps")
        self.clock = cocotb.start_soon(Clock(dut.ref_clk, PERIOD_PS, "ps").start(start_high=True))
        self.task = cocotb.start_soon(self.drive())
        await Timer(reset_cycles * PERIOD_PS + PERIOD_PS // 2, "ps")
        dut.rst_n.value = 1
        await self.cycles(2)

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None
        self.clock.cancel()

    # analog side
    async def drive(self):
        dut, loop = self.dut, self.loop
        while True:
            stop = (self.cycle + 1) * PERIOD_PS + SAMPLE_PS
            event = loop.run_until(stop * 1e-12)
            wait = self.start_ps + round(loop.time * 1e12) - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, "ps")
            if event is None:
                self.sample()
            elif event.kind == "out":
                loop.modulus = 8 + int(dut.p.value)
            elif event.kind == "rise":
                loop.load_dtc(int(dut.code.value), int(dut.span_trim.value))
                dut.fb.value = 1
            elif event.kind == "sign":
                dut.sign.value = event.sign
            else:
                dut.fb.value = 0

    def sample(self):
        """Read the ref-domain outputs into the model once a reference cycle and watch `locked`."""
        dut, loop = self.dut, self.loop
        self.cycle += 1
        loop.band = int(dut.band.value)
        loop.hold = bool(int(dut.hold.value))
        loop.hsel = int(dut.hsel.value)
        loop.bbpd_trim = int(dut.bbpd_trim.value)
        locked = int(dut.locked.value)
        if loop.hold:
            self.closed_at = None
            self.trial_bands.add((loop.band, loop.v2))
        elif self.closed_at is None:
            self.closed_at = self.cycle
        self.hold_cycles += loop.hold

        # `locked` must never stand at a frequency other than the programmed word
        if self.grace:
            self.grace -= 1
        elif locked and self.programmed is not None:
            error = loop.frequency() / word_hz(*self.programmed) - 1
            if abs(error) > WRONG_WORD:
                self.wrong_word += 1
        self.locked_cycles += locked
        self.lock_drops += int(self.last_locked and not locked)
        self.last_locked = locked
        if self.trace is not None:
            self.trace.append((loop.time, loop.band, int(loop.hold), loop.v2, loop.frequency(), locked,
                               loop.dtc_code, loop.bbpd_trim))

    # register port
    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = addr
        dut.wdata.value = data & 0xFFFF
        dut.we.value = 1
        await RisingEdge(dut.ref_clk)
        if addr == CONTROL and data & LOAD:
            self.grace = LOAD_GRACE
            self.programmed = self.staged
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = addr
        dut.we.value = 0
        await Timer(1, "ns")
        return int(dut.rdata.value)

    async def status(self):
        return await self.read(STATUS)

    async def gain(self):
        return await self.read(GAIN) / 512

    async def program(self, n, f, control=LOAD | START, order=("n", "f")):
        """Stage N and F in the given order and apply them with one control write."""
        for name in order:
            await self.write(N if name == "n" else F, n if name == "n" else f)
        self.staged = (n, f)
        await self.write(CONTROL, control)

    async def preset(self, target_hz, gain_error=0.0, trim=None, bbpd_trim=timeloop.TRIM_MIDDLE):
        """Start in run from a band, gain and vctrl that put the loop at its lock point."""
        n, f = word_for(target_hz)
        band, vctrl = self.lock_point(target_hz)
        span_trim = self.span_trim_for(target_hz) if trim is None else trim
        gain = self.corner.ideal_gain(word_hz(n, f), span_trim) * (1 + gain_error)
        self.loop.band, self.loop.v1, self.loop.v2 = band, vctrl, vctrl
        await self.write(BAND, band)
        await self.write(GAIN, min(round(gain * 512), 0xFFFF))
        await self.write(BBPD_TRIM, bbpd_trim)
        await self.write(SPAN_TRIM, span_trim)

        # load the pair while idle, so that no rate change rescales the preset gain, then start
        await self.program(n, f, LOAD)
        await self.write(CONTROL, START | PRESET)
        return band

    def lock_point(self, target_hz):
        """The band whose vctrl for the target lies nearest mid-window, and that vctrl."""
        ring, middle = self.corner.ring, self.corner.vdd / 2
        found = [(abs(v - middle), band, v) for band in range(timeloop.BANDS)
                 if (v := ring.vctrl_for(band, target_hz)) is not None]
        if not found:
            raise ValueError(f"no band reaches {target_hz / 1e9:.4f} GHz at {self.corner.name}")
        _, band, vctrl = min(found)
        return band, vctrl

    def span_trim_for(self, target_hz):
        last = len(timeloop.TRIM_UNITS) - 1
        for trim in range(last):
            if self.corner.ideal_gain(target_hz, trim) < 120:
                return trim
        return last

    # waiting
    async def cycles(self, count):
        await Timer(count * PERIOD_PS, "ps")

    async def wait_locked(self, limit, step=64):
        """Reference cycles until `locked` rises, or None after limit cycles."""
        begin = self.cycle
        while self.cycle - begin < limit:
            if int(self.dut.locked.value):
                return self.cycle - begin
            await self.cycles(step)
        return None

    async def wait_unlocked(self, limit=LOAD_GRACE):
        """True once `locked` reads low, within limit cycles."""
        begin = self.cycle
        while self.cycle - begin < limit:
            if not int(self.dut.locked.value):
                return True
            await self.cycles(1)
        return False

    def excuse(self, cycles):
        """Let `locked` stand at a disturbed frequency for the detection time the case allows."""
        self.grace = max(self.grace, cycles)

    async def wait_status(self, mask, limit, step=64):
        begin = self.cycle
        while self.cycle - begin < limit:
            if await self.status() & mask:
                return self.cycle - begin
            await self.cycles(step)
        return None

    # judging
    def recent_edges(self, count):
        return self.loop.edges[-count:]

    def frequency_error(self, target_hz, count=WINDOW):
        """Mean ring frequency over the last fb edges against the target, as a fraction."""
        edges = self.recent_edges(count)
        if not edges:
            return math.inf
        return sum(e.frequency for e in edges) / len(edges) / target_hz - 1

    def phase_error(self, count=WINDOW):
        """Largest |fb - ref| at the PFD over the last fb edges."""
        edges = self.recent_edges(count)
        return max(abs(e.advance) for e in edges) if edges else math.inf

    async def check_lock(self, target_hz, hold_cycles=4 * WINDOW, label=""):
        """Lock held for some windows at the target, with the fractional error cancelled."""
        case, text = self.case, f"{label} " if label else ""
        drops = self.lock_drops
        await self.cycles(hold_cycles)
        case.check(int(self.dut.locked.value) == 1 and self.lock_drops == drops,
                   f"{text}locked held for {hold_cycles} cycles")
        error = self.frequency_error(target_hz)
        case.check(abs(error) < 1e-4, f"{text}model frequency within 100 ppm of "
                                      f"{target_hz / 1e9:.4f} GHz ({error * 1e6:.1f} ppm)")
        phase = self.phase_error()
        gain = await self.gain_error()
        case.check(phase < 50e-12, f"{text}largest phase error over the last window under 50 ps ({phase * 1e12:.1f} ps,"
                                   f" gain error {gain:+.2f} %)")
        return error, phase

    async def gain_error(self):
        """Gain word in use against the model DTC's ideal gain at the programmed word, in percent."""
        trim = await self.read(SPAN_TRIM) & 15
        ideal = self.corner.ideal_gain(word_hz(*self.programmed), trim) / self.loop.dtc_slowdown
        return 100 * ((await self.gain()) / ideal - 1)

    async def settled_gain_error(self, after=20_000, reads=8, spacing=256):
        """Mean and largest gain error over the last reads before `after` cycles from the last loop closure."""
        errors = []
        while self.closed_at is None or self.cycle - self.closed_at < after - reads * spacing:
            await self.cycles(spacing)
            if self.cycle > 200_000:
                return None, None
        for _ in range(reads):
            await self.cycles(spacing)
            errors.append(await self.gain_error())
        return sum(errors) / reads, max(errors, key=abs)

    def check_word_monitor(self):
        self.case.check(self.wrong_word == 0, f"`locked` never high away from the programmed word "
                                              f"({self.wrong_word} reference cycles)")
