"""DTC path, sign-LMS calibration and fractional spurs"""

import math
import random
from dataclasses import dataclass

import numpy as np

from model import spur
from model.loop import ModelError, Stepper
from model.timeloop import TRIM_UNITS

MODULUS = 65536
TOP = 127
GAIN_CAP = 127.0
GAIN_RESET = 64.0
COARSE_STEP = 2.0 ** -5
FINE_STEP = 2.0 ** -10
COARSE_UPDATES = 4096
MEAN_WEIGHT = 2.0 ** -8
HIGH_PASS = 1 - 2.0 ** -3
# near integer words only the edges just after a wrap update the gain, as in the logic
HIGH_PASS_DEAD = 0.25
NEAR_INTEGER = 1800
CENTRING_WINDOW = 256
CENTRING_QUICK = 64
CENTRING_QUICK_BAND = 24
CENTRING_FRACTION = 16
DITHER_SEED = 0x5A
SPAN_UNITS = TRIM_UNITS
WALK_LOW = 64.0
WALK_HIGH = {n: words / 1024 for n, words in ((8, 114688), (9, 103219), (10, 93836), (11, 86016), (12, 79399))}
WALK_WINDOW = 1024


def near_integer(word):
    return word < NEAR_INTEGER or MODULUS - word < NEAR_INTEGER


@dataclass(frozen=True)
class Dtc:
    """Measured DTC: best-fit LSB (s) and INL (LSB) of each code 0 to 127."""

    lsb: float
    inl: tuple

    def __post_init__(self):
        if not (isinstance(self.lsb, (int, float)) and math.isfinite(self.lsb) and self.lsb > 0):
            raise ModelError(f"DTC LSB must be positive, not {self.lsb!r}")
        try:
            inl = np.asarray(self.inl, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("DTC INL is not numeric") from None
        if inl.shape != (TOP + 1,) or not np.all(np.isfinite(inl)):
            raise ModelError(f"DTC INL needs {TOP + 1} finite values, one a code")
        object.__setattr__(self, "inl", tuple(inl))

    def delay(self, code):
        """Delay above code 0's line intercept, in s."""
        return self.lsb * (code + self.inl[code])

    def ideal_gain(self, t_vco, word=None):
        """Codes a period, from the line fitted through the codes that a period uses.

        Given a word, the fit takes only the codes that the word's residues use, each weighted by how
        often error feedback picks it, because calibration at that word can see no other codes.
        """
        guess = t_vco / self.lsb
        if word is None:
            used = np.arange(min(TOP, int(math.ceil(guess))) + 1)
            weight = np.ones(used.size)
        else:
            wanted = np.minimum(guess * residues(word, 4096), TOP)
            low = np.floor(wanted).astype(int)
            share = wanted - low
            weight = np.bincount(low, 1 - share, TOP + 2) + np.bincount(np.minimum(low + 1, TOP + 1), share, TOP + 2)
            used = np.nonzero(weight[:TOP + 1] > 1e-9)[0]
            weight = weight[used]
            if used.size < 2:
                raise ModelError(f"word {word} uses fewer than two codes")
        delays = self.lsb * (used + np.asarray(self.inl)[used])
        return t_vco / np.polyfit(used, delays, 1, w=np.sqrt(weight))[0]


def residues(word, count, start=0):
    """Accumulator residue of each fb edge as a fraction of a period."""
    if not 0 <= word < MODULUS:
        raise ModelError(f"fractional word {word} lies outside 0 to {MODULUS - 1}")
    return ((start + word * np.arange(count, dtype=np.int64)) % MODULUS) / MODULUS


def rounded_codes(gain, residue):
    """Codes round(g r) with first-order error feedback, saturating at 127."""
    codes = np.empty(len(residue), dtype=int)
    carried = 0.0
    for n, r in enumerate(residue):
        wanted = gain * r + carried
        code = min(TOP, max(0, int(math.floor(wanted + 0.5))))
        carried = wanted - code
        codes[n] = code
    return codes


def dtc_errors(dtc, gain, residue, t_vco):
    """Time error that the DTC leaves on each fb edge (s, late positive)."""
    codes = rounded_codes(gain, residue)
    inl = np.asarray(dtc.inl)
    return dtc.lsb * (codes + inl[codes]) - np.asarray(residue) * t_vco


def output_deviation(loop, errors):
    """Steady-state output time deviation of a periodic PFD error record, through the sampled loop."""
    errors = np.asarray(errors, dtype=float)
    spectrum = np.fft.rfft(errors - errors.mean())
    freq = np.fft.rfftfreq(errors.size, loop.t_ref)
    transfer = loop.sampled_error_transfer(freq[1:])
    spectrum[1:] *= transfer
    return np.fft.irfft(spectrum, errors.size)


def modulus_delays(table, n, word, count=MODULUS):
    """Divider delay (s) of each fb edge, from the delay after each modulus change.

    The accumulator wraps on the edge whose residue falls below the last one, and the count that edge
    ends is N + 1. The record is taken as periodic, so the first edge follows the last.
    """
    residue = residues(word, count)
    counted = n + (residue < np.roll(residue, 1)).astype(int)
    before = np.roll(counted, 1)
    delays = np.empty(count)
    for change in set(zip(before.tolist(), counted.tolist())):
        if change not in table or not math.isfinite(table[change]):
            raise ModelError(f"no divider delay for a count of {change[1]} after {change[0]}")
        delays[(before == change[0]) & (counted == change[1])] = table[change]
    return delays


def fractional_spur(loop, dtc, word, gain_error, count=MODULUS, divider=None):
    """Worst output spur (dBc, Hz) at one word with a fixed gain word off its ideal by gain_error.

    divider, when given, holds the divider's delay on each fb edge (s), which adds to the DTC's error.
    """
    t_vco = 1 / loop.f_out
    gain = min(GAIN_CAP, dtc.ideal_gain(t_vco) * (1 + gain_error))
    errors = dtc_errors(dtc, gain, residues(word, count), t_vco)
    if divider is not None:
        divider = np.asarray(divider, dtype=float)
        if divider.shape != errors.shape or not np.all(np.isfinite(divider)):
            raise ModelError(f"divider delays need {errors.size} finite values, one an fb edge")
        errors = errors + divider
    deviation = output_deviation(loop, errors)
    return spur.worst_spur(spur.time_to_phase(deviation, loop.f_out), loop.f_ref)


@dataclass
class LmsState:
    """What the logic and the loop hold from one reference cycle to the next."""
    stepper: Stepper
    noise: random.Random
    accumulator: int = 0
    carried: float = 0.0
    mean: float = 0.0
    high: float = 0.0
    previous: float = 0.0
    late_count: int = 0
    counted: int = 0
    fine: int = 0
    dither: int = DITHER_SEED


@dataclass
class Calibration:
    gains: np.ndarray
    deviation: np.ndarray
    errors: np.ndarray
    ideal: float
    centring: float = 0.0
    state: LmsState | None = None

    @property
    def gain_error(self):
        return self.gains[-1] / self.ideal - 1


def calibrate(loop, dtc, word, cycles, seed, decision=0.0, jitter=0.0, gain=GAIN_RESET, updates_done=0,
              lsb_scale=None, trim_step=0.0, state=None, centre=True):
    """Sign-LMS on the sampled loop, one reference cycle a step.

    decision is the bbpd's decision point as fb minus ref (s), jitter the rms edge noise (s) that both
    the PFD and the bbpd see. With a trim step (s) the centring loop moves the trim as the logic does:
    a whole code after a quarter window whose signs lean hard one way, else by an eighth of the
    window's lean in sixteenths of a code, with the fraction dithered by a pseudo-random sequence. lsb_scale,
    when given, maps the cycle number to a factor on the DTC LSB, for drifts after calibration. A state
    from an earlier call carries the loop, the accumulator, the LMS and the centring on from where that
    call ended (its seed then goes unused), and centre=False holds the centring trim where it is.
    """
    if cycles <= 0:
        raise ModelError("cycles must be positive")
    t_vco = 1 / loop.f_out
    if state is None:
        state = LmsState(Stepper(loop, (0.0, 0.0, loop.offset)), random.Random(seed))
    noise, stepper = state.noise, state.stepper
    inl = dtc.inl
    filtered = near_integer(word)
    accumulator, carried, mean = state.accumulator, state.carried, state.mean
    high, previous = state.high, state.previous
    late_count, counted, fine, dither = state.late_count, state.counted, state.fine, state.dither
    gains = np.empty(cycles)
    deviation = np.empty(cycles)
    errors = np.empty(cycles)
    tau = stepper.tau
    for n in range(cycles):
        r = accumulator / MODULUS
        lsb = dtc.lsb * (lsb_scale(n) if lsb_scale else 1.0)

        # code with first-order error feedback
        wanted = gain * r + carried
        code = min(TOP, max(0, int(math.floor(wanted + 0.5))))
        carried = wanted - code
        error = lsb * (code + inl[code]) - r * t_vco

        # trim in sixteenths of a code, the fraction dithered by the logic's 7-bit sequence
        whole, fraction = divmod(fine, CENTRING_FRACTION)
        carry = (dither & 0xF) < fraction
        dither = ((dither << 1) | (((dither >> 6) ^ (dither >> 5)) & 1)) & 0x7F

        # PFD error and bbpd sign (1 when fb is late)
        phase = tau + error + noise.gauss(0.0, jitter)
        late = phase > decision + trim_step * (whole + carry)
        late_count += late
        counted += 1

        # centring: more late signs than early ones moves the decision point later
        if trim_step and centre:
            excess = late_count - counted / 2
            if counted == CENTRING_QUICK and abs(excess) > CENTRING_QUICK_BAND:
                fine += CENTRING_FRACTION if excess > 0 else -CENTRING_FRACTION
                late_count = counted = 0
            elif counted == CENTRING_WINDOW:
                fine += int(excess / 8)
                late_count = counted = 0

        # regressor: residue less its running mean, or high-passed near integer words
        if filtered:
            high = HIGH_PASS * (high + r - previous)
            regressor = high if abs(high) >= HIGH_PASS_DEAD else 0.0
        else:
            regressor = r - mean
            mean += MEAN_WEIGHT * (r - mean)
        previous = r

        # sign-sign update, held while F = 0
        if word and regressor:
            step = COARSE_STEP if updates_done < COARSE_UPDATES else FINE_STEP
            gain -= step if late == (regressor > 0) else -step
            gain = min(GAIN_CAP, max(0.0, gain))
            updates_done += 1

        tau = stepper.step(phase)
        gains[n], deviation[n], errors[n] = gain, tau, error
        accumulator = (accumulator + word) % MODULUS

    # keep where the loop and the logic stand, for a call that carries on
    state.accumulator, state.carried, state.mean = accumulator, carried, mean
    state.high, state.previous = high, previous
    state.late_count, state.counted, state.fine, state.dither = late_count, counted, fine, dither
    return Calibration(gains, deviation, errors, dtc.ideal_gain(t_vco, word or None),
                       trim_step * fine / CENTRING_FRACTION, state)


def worst(values):
    """Largest value and its index; a missing or NaN value raises."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise ModelError("a value to compare is missing or not finite")
    k = max(range(len(values)), key=values.__getitem__)
    return values[k], k


def walk_step(gain, trim, n):
    """Span trim and gain after one step of the sequencer's walk in run, or both unchanged.

    The walk keeps the gain between WALK_LOW and the calibration limit of the word's N, scaling it by
    the ratio of leg units, and takes no step that would carry it past the other limit.
    """
    if n not in WALK_HIGH or not 0 <= trim < len(SPAN_UNITS) or not (math.isfinite(gain) and gain > 0):
        raise ModelError(f"no walk from gain {gain} at span trim {trim} and N = {n}")
    high = WALK_HIGH[n]
    if gain >= high and trim < len(SPAN_UNITS) - 1:
        target = trim + 1
    elif gain < WALK_LOW and trim > 0:
        target = trim - 1
    else:
        return trim, gain
    scaled = gain * SPAN_UNITS[target] / SPAN_UNITS[trim]
    if (target > trim and scaled < WALK_LOW) or (target < trim and scaled >= high):
        return trim, gain
    return target, scaled


def calibration_trim(dtc, trim, t_vco, n):
    """First span trim from 0 up whose ideal gain lies under the limit of N; dtc is measured at trim."""
    for candidate in range(len(SPAN_UNITS)):
        if t_vco / dtc.lsb * SPAN_UNITS[candidate] / SPAN_UNITS[trim] < WALK_HIGH[n]:
            return candidate
    return len(SPAN_UNITS) - 1


def at_trim(dtc, trim, target):
    """The DTC measured at trim, moved to another trim by its leg units, its INL kept in LSB."""
    return Dtc(lsb=dtc.lsb * SPAN_UNITS[trim] / SPAN_UNITS[target], inl=dtc.inl)


def walked_drift(loop, dtc, trim, word, n, gain, scale, ramp, settle, seed, decision=0.0, jitter=0.0,
                 trim_step=0.0):
    """Sign-LMS with the span walked in run while the DTC's LSB moves by scale over ramp cycles.

    The DTC is measured at trim, and the gain starts at the given value. The walk is judged after
    every WALK_WINDOW cycles, and the centring rests for the window after a step as the sequencer's
    does. After the ramp the LSB holds for settle cycles, the last MODULUS of them in one segment for
    the spur. Returns the trim of that segment and its Calibration, whose ideal is the line of the
    drifted DTC at that trim, fitted over the codes the word uses there.
    """
    if ramp < WALK_WINDOW or settle < MODULUS or scale <= 0:
        raise ModelError(f"the ramp needs a walk window, the settling {MODULUS} cycles, and scale must be positive")
    ramp_windows = ramp // WALK_WINDOW
    plan = [(1 + (scale - 1) * k / ramp_windows, 1 + (scale - 1) * (k + 1) / ramp_windows, WALK_WINDOW)
            for k in range(ramp_windows)]
    plan += [(scale, scale, WALK_WINDOW)] * ((settle - MODULUS) // WALK_WINDOW) + [(scale, scale, MODULUS)]
    here, centring, state = trim, True, None
    for start, end, cycles in plan:
        used = here
        result = calibrate(loop, at_trim(dtc, trim, used), word, cycles, seed, decision=decision,
                           jitter=jitter, gain=gain, updates_done=COARSE_UPDATES,
                           lsb_scale=lambda c, a=start, b=end, m=cycles: a + (b - a) * c / m,
                           trim_step=trim_step, state=state, centre=centring)
        state = result.state
        here, gain = walk_step(result.gains[-1], used, n)
        centring = here == used

    # Fit the drifted DTC, since a faster one uses codes above those of the undrifted fit
    drifted = at_trim(dtc, trim, used)
    result.ideal = Dtc(lsb=drifted.lsb * scale, inl=drifted.inl).ideal_gain(1 / loop.f_out, word or None)
    return used, result
