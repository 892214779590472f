"""Time-domain loop model"""

import csv
import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

DATA = Path(__file__).resolve().parent / "data"
BANDS = 16
REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
TRIM_UNITS = tuple(55 - 2.8 * trim for trim in range(16))
TOP_CODE = 127
PULSE_PERIODS = 4
TRIM_MIDDLE = 32
SIGN_DELAY = 0.3e-9
MAX_SUBSTEP = 2e-9
RAIL_MARGIN = 0.1
DELAY0_FIXED = 0.17e-9


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class RingTable:
    """Ring frequency (Hz) on a grid of vctrl levels (V), one row a band."""

    vctrl: np.ndarray
    freq: np.ndarray
    source: str = ""

    def __post_init__(self):
        if self.freq.shape != (BANDS, self.vctrl.size) or self.vctrl.size < 2:
            raise TableError(f"ring table must hold {BANDS} bands on one vctrl grid of at least two levels")
        if not (np.all(np.isfinite(self.freq)) and np.all(self.freq > 0)):
            raise TableError("ring table holds a frequency that is not a positive number")
        if np.any(np.diff(self.vctrl) <= 0):
            raise TableError("ring table vctrl levels must rise")
        middle = self.freq[:, self.vctrl.size // 2]
        if np.any(np.diff(middle) >= 0):
            raise TableError("ring table frequency must fall as the band code rises")

    def frequency(self, band, vctrl):
        """f(band, vctrl), linear between levels and along the end segments outside them."""
        volts, freq, slopes = self.curve(band)
        segment = 0
        while segment < len(slopes) - 1 and vctrl > volts[segment + 1]:
            segment += 1
        return max(freq[segment] + slopes[segment] * (vctrl - volts[segment]), 0.1 * freq[0])

    def curve(self, band):
        """Levels, frequencies and slopes of one band as plain lists, for fast scalar use."""
        volts = [float(v) for v in self.vctrl]
        freq = [float(f) for f in self.freq[band]]
        slopes = [(freq[k + 1] - freq[k]) / (volts[k + 1] - volts[k]) for k in range(len(volts) - 1)]
        return volts, freq, slopes

    def vctrl_for(self, band, target):
        """The vctrl at which one band runs at target, None when the window misses it."""
        freq = self.freq[band]
        if not freq[0] <= target <= freq[-1] or np.any(np.diff(freq) <= 0):
            return None
        return float(np.interp(target, freq, self.vctrl))


def read_ring(path):
    """A ring table from its CSV file (comment lines, then band,vctrl_v,f_hz)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or [cell.strip() for cell in rows[0]] != ["band", "vctrl_v", "f_hz"]:
        raise TableError(f"{path}: header must be band,vctrl_v,f_hz")
    points = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            band, vctrl, freq = int(row[0]), float(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise TableError(f"{path}: row {number} is not band,vctrl_v,f_hz: {row}") from None
        if len(row) != 3 or not 0 <= band < BANDS:
            raise TableError(f"{path}: row {number} is not band,vctrl_v,f_hz: {row}")
        points.setdefault(band, {})[vctrl] = freq
    if sorted(points) != list(range(BANDS)):
        raise TableError(f"{path}: bands {sorted(points)} found, {BANDS} needed")
    grids = {tuple(sorted(levels)) for levels in points.values()}
    if len(grids) != 1:
        raise TableError(f"{path}: bands are not on one vctrl grid")
    volts = np.array(sorted(points[0]))
    freq = np.array([[points[band][v] for v in volts] for band in range(BANDS)])
    return RingTable(volts, freq, " ".join(comments))


@dataclass(frozen=True)
class Corner:
    """Model parameters at one corner (SI units)."""

    name: str
    vdd: float
    ring: RingTable
    icp: float
    resistance: float
    c1: float
    c2: float
    dtc_delay0: float
    dtc_span0: float
    dtc_inl_lsb: float
    dtc_noise: float
    bbpd_offset: float
    trim_step: float
    hold_tau: float
    fall_delay: float
    source: str = ""

    def lsb(self, span_trim):
        return self.dtc_span0 * TRIM_UNITS[0] / TRIM_UNITS[span_trim] / TOP_CODE

    def dtc_delay(self, code, span_trim):
        """Mean DTC delay: intrinsic delay, code steps, and a bow that is zero at both ends."""
        lsb = self.lsb(span_trim)
        x = code / TOP_CODE
        return self.dtc_delay0 + code * lsb + self.dtc_inl_lsb * lsb * 4 * x * (1 - x)

    def ideal_gain(self, target_hz, span_trim):
        return 1 / (target_hz * self.lsb(span_trim))


def load_corner(name, folder=DATA):
    """Parameters and ring table of one corner from the committed files."""
    folder = Path(folder)
    path = folder / f"corner_{name}.toml"
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    try:
        values = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    names = {f.name for f in Corner.__dataclass_fields__.values()} - {"name", "ring", "source"}
    missing = names - set(values)
    if missing:
        raise TableError(f"{path}: missing {', '.join(sorted(missing))}")
    numbers = {}
    for key in names:
        if not isinstance(values[key], (int, float)) or not math.isfinite(values[key]):
            raise TableError(f"{path}: {key} must be a finite number")
        # a decision offset may lie either side of the lock point
        if values[key] < 0 and key != "bbpd_offset":
            raise TableError(f"{path}: {key} must be a number not below zero")
        numbers[key] = float(values[key])
    ring = read_ring(folder / f"ring_{name}.csv")
    return Corner(name=name, ring=ring, source=str(values.get("source", "")), **numbers)


@dataclass
class Edge:
    """One feedback edge as the loop saw it."""

    time: float
    advance: float
    sign: int
    modulus: int
    code: int
    span_trim: int
    band: int
    vctrl: float
    frequency: float


@dataclass
class Event:
    time: float
    kind: str
    sign: int = 0


@dataclass
class Loop:
    """Ring, divider, DTC, PFD, pump, filter and bbpd between logic events.

    Times are in seconds from the first reference edge. Call run_until() to the next
    time of interest, act on the event it returns, and change the inputs in between.
    """

    corner: Corner
    seed: int = 1
    vctrl: float = None
    bbpd_offset: float = None
    drop_short_pulses: bool = True
    frequency_scale: float = 1.0
    frequency_cap: float = math.inf
    pump_sign: int = 1

    band: int = 8
    hold: bool = True
    hsel: int = 0
    modulus: int = 10
    bbpd_trim: int = TRIM_MIDDLE
    dtc_code: int = 0
    dtc_trim: int = 0
    dtc_slowdown: float = 1.0
    delay0_trim: int = None
    least_margin: float = math.inf

    time: float = 0.0
    phase: float = 0.0
    edges: list = field(default_factory=list)
    dropped: int = 0

    def __post_init__(self):
        c = self.corner
        start = c.vdd / 2 if self.vctrl is None else self.vctrl
        self.v1 = self.v2 = start
        self.up = self.down = False
        self.offset = c.bbpd_offset if self.bbpd_offset is None else self.bbpd_offset
        self.next_reference = 0.0
        self.last_reference = -REFERENCE_PERIOD
        self.rise_at = None
        self.fall_at = None
        self.sign_at = None
        self.pending_sign = 0
        self.rng = np.random.default_rng(self.seed)
        self.total = c.c1 + c.c2
        self.tau = c.resistance * c.c1 * c.c2 / self.total
        self.curves = [c.ring.curve(band) for band in range(BANDS)]
        self.low_rail = RAIL_MARGIN
        self.high_rail = c.vdd - RAIL_MARGIN

    # ring
    def ring_frequency(self, vctrl):
        """f(band, vctrl) from the ring table, linear between levels and along the end segments."""
        volts, freq, slopes = self.curves[self.band]
        segment = 0
        while segment < len(slopes) - 1 and vctrl > volts[segment + 1]:
            segment += 1
        f = max(freq[segment] + slopes[segment] * (vctrl - volts[segment]), 0.1 * freq[0])
        return min(f * self.frequency_scale, self.frequency_cap)

    def frequency(self):
        return self.ring_frequency(self.v2)

    # filter and hold
    def current(self):
        if self.hold:
            return 0.0
        return self.pump_sign * self.corner.icp * (int(self.up) - int(self.down))

    def hold_level(self):
        return self.corner.vdd * (2 if self.hsel else 1) / 3

    def voltages(self, elapsed):
        """Capacitor voltages (v1, v2) after elapsed seconds of the present segment."""
        if self.hold:
            level = self.hold_level()
            decay = math.exp(-elapsed / self.corner.hold_tau)
            return level + (self.v1 - level) * decay, level + (self.v2 - level) * decay

        # the mean ramps with the pump charge, the difference relaxes through R
        current = self.current()
        c1, c2 = self.corner.c1, self.corner.c2
        mean = (c1 * self.v1 + c2 * self.v2 + current * elapsed) / self.total
        final = current * self.tau / c2
        difference = final + (self.v2 - self.v1 - final) * math.exp(-elapsed / self.tau)
        return mean - difference * c2 / self.total, mean + difference * c1 / self.total

    def vctrl_after(self, elapsed):
        return min(max(self.voltages(elapsed)[1], self.low_rail), self.high_rail)

    def phase_gain(self, elapsed):
        """Ring cycles over the first elapsed seconds of the segment, by Simpson's rule."""
        if elapsed <= 0:
            return 0.0
        steps = max(1, math.ceil(elapsed / MAX_SUBSTEP))
        h = elapsed / (2 * steps)
        total = self.ring_frequency(self.vctrl_after(0.0)) + self.ring_frequency(self.vctrl_after(elapsed))
        for k in range(1, 2 * steps):
            total += (4 if k % 2 else 2) * self.ring_frequency(self.vctrl_after(k * h))
        return total * h / 3

    def settle(self, elapsed):
        if elapsed > 0:
            v1, v2 = self.voltages(elapsed)
            self.v1, self.v2 = v1, min(max(v2, self.low_rail), self.high_rail)
            self.time += elapsed

    # divider and DTC
    def divider_edge(self):
        """Schedule the DTC output for the divider edge that ends the present count."""
        period = 1 / self.frequency()
        delay = self.dtc_delay() + self.rng.normal(0, self.corner.dtc_noise)
        pulse = PULSE_PERIODS * period
        self.least_margin = min(self.least_margin, pulse - delay)
        if self.drop_short_pulses and delay >= pulse:
            self.dropped += 1
            return
        self.rise_at = self.time + delay
        self.fall_at = self.time + pulse + self.corner.fall_delay

    def dtc_delay(self):
        """Mean delay of the loaded code, drifted when a case sets delay0_trim."""
        if self.delay0_trim is None:
            return self.corner.dtc_delay(self.dtc_code, self.dtc_trim)
        return drifted_delay(self.corner, self.dtc_code, self.dtc_trim, self.delay0_trim, self.dtc_slowdown)

    def load_dtc(self, code, span_trim):
        """The DTC's own register, loaded on its output edge."""
        self.dtc_code, self.dtc_trim = int(code), int(span_trim)

    def reference_advance(self):
        """Time by which the nearest reference edge leads this instant."""
        advance = self.time - self.last_reference
        return advance if advance <= REFERENCE_PERIOD / 2 else advance - REFERENCE_PERIOD

    def feedback_edge(self):
        advance = self.reference_advance()
        threshold = self.offset + (self.bbpd_trim - TRIM_MIDDLE) * self.corner.trim_step
        sign = int(advance > threshold)
        self.edges.append(Edge(self.time, advance, sign, self.modulus, self.dtc_code, self.dtc_trim, self.band,
                               self.v2, self.frequency()))

        # the PFD resets as soon as both inputs have risen
        self.down = True
        if self.up:
            self.up = self.down = False
        return sign

    def reference_edge(self):
        self.up = True
        if self.down:
            self.up = self.down = False
        self.last_reference = self.time
        self.next_reference = self.time + REFERENCE_PERIOD

    # event loop
    def run_until(self, stop):
        """Advance to the next logic event (divider out, fb rise, sign valid, fb fall) or to stop."""
        while True:
            kind, at = "stop", stop
            for name, when in (("reference", self.next_reference), ("rise", self.rise_at),
                               ("sign", self.sign_at), ("fall", self.fall_at)):
                if when is not None and when < at:
                    kind, at = name, when
            elapsed = max(at - self.time, 0.0)

            # end the count first if the ring gets there sooner
            gained = self.phase_gain(elapsed)
            if self.phase + gained >= self.modulus:
                self.settle(self.count_end(elapsed))
                self.phase = 0.0
                self.divider_edge()
                return Event(self.time, "out")
            self.phase += gained
            self.settle(elapsed)
            self.time = max(at, self.time)

            if kind == "stop":
                return None
            if kind == "reference":
                self.reference_edge()
            elif kind == "rise":
                self.rise_at = None
                self.pending_sign = self.feedback_edge()
                self.sign_at = self.time + SIGN_DELAY
                return Event(self.time, "rise")
            elif kind == "sign":
                self.sign_at = None
                return Event(self.time, "sign", self.pending_sign)
            else:
                self.fall_at = None
                return Event(self.time, "fall")

    def count_end(self, limit):
        """Time into the segment at which the ring completes the present count (Newton)."""
        needed = self.modulus - self.phase
        elapsed = min(limit, needed / self.frequency())
        for _ in range(8):
            step = (self.phase_gain(elapsed) - needed) / self.ring_frequency(self.vctrl_after(elapsed))
            elapsed = min(max(elapsed - step, 0.0), limit)
            if abs(step) < 1e-16:
                break
        return elapsed

    def run_for(self, duration):
        """Free-run with no logic attached (fixed inputs), returning the edges seen."""
        stop = self.time + duration
        while self.run_until(stop) is not None:
            pass
        return self.edges


def with_dtc(corner, span0=None, inl_lsb=None, delay0=None):
    """A corner with another DTC, for cases that need one."""
    return replace(corner, dtc_span0=corner.dtc_span0 if span0 is None else span0,
                   dtc_inl_lsb=corner.dtc_inl_lsb if inl_lsb is None else inl_lsb,
                   dtc_delay0=corner.dtc_delay0 if delay0 is None else delay0)


def drifted_delay(corner, code, span_trim, delay0_trim, slowdown=1.0):
    """DTC delay with every current scaled by 1 / slowdown, as temperature does.

    The corner's code-0 delay was measured at delay0_trim. Its trimmed part follows the leg units
    as the LSB does, and DELAY0_FIXED (the buffers and the code register's clock, fitted to the
    dtc bench at ff_cold at trims 10 and 15) does not.
    """
    if not 0 <= delay0_trim < len(TRIM_UNITS) or not 0 <= span_trim < len(TRIM_UNITS):
        raise ValueError(f"span trims {delay0_trim} and {span_trim} must lie in 0 to {len(TRIM_UNITS) - 1}")
    if slowdown <= 0:
        raise ValueError(f"slowdown {slowdown} must be positive")
    trimmed = (corner.dtc_delay0 - DELAY0_FIXED) * TRIM_UNITS[delay0_trim] / TRIM_UNITS[span_trim]
    steps = corner.dtc_delay(code, span_trim) - corner.dtc_delay0
    return slowdown * (DELAY0_FIXED + trimmed + steps)
