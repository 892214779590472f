"""Phase-domain model bench"""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from model import bands, fractional, jitter, spur, step
from model.data import divider_delays
from model.loop import Loop, ModelError
from pll import inl, kitcells, spice
from pll.benches import bbpd as bbpd_bench
from pll.benches import dtc as dtc_bench
from pll.benches import pump as pump_bench
from pll.benches import ring as ring_bench

F_REF = 100e6
TOP_CODE = 127
FINE_TARGETS = {"ss_hot": np.arange(1.10e9, 1.13e9 + 1, 1e6)}

# The die may drift from the corner's temperature to either end of the range after band search, and
# the loop must follow the ring's measured change over that whole drift in its band.
DRIFT_ROOM = 1.5

FIRST_BAND = 5
EDGE_RATIO = 1.15
TRIM_CODES = (0, 16, 32, 48, 63)
OVERLAP_START = 20e-9
OVERLAP_CYCLES = 4
LOOP_WORD = (10, 0x3333)
START_ERROR = 1.2e-9
STEP_CYCLES = 200
COLD_CYCLES = 3000
CAL_WORDS = [(10, 0x3333), (8, 0x8000), (11, 0x8000), (11, 0x5555), (9, 0x2345), (11, 0x9ABC)]
CAL_SEEDS = (1, 2, 3, 4, 5)
SUBSTITUTE = 0x9E37
CAL_CYCLES = 20000
SPUR_WORDS = ([(10, f) for f in (16, 600, 65536 - 600, 0x0800, 0x1999, 0x3333, 0x4000, 0x5555, 0x7FF0, 0x8010,
                                 0xAAAA, 0xC000, 0xE666, 0xF800)]
              + [(8, 16), (8, 600), (8, 0x3333), (9, 0x8000), (11, 65499), (11, 65536 - 600), (11, 0xF000),
                 (11, 0xE000), (11, 0xFFF0)])
# The DTC gain follows the bias current at about 0.33 %/C, so 5 % is a 15 C move after calibration.
# It is taken over 3 ms, a fast thermal transient, because near an integer word only the edges after
# each wrap update the gain.
DRIFT_WORD = (10, 600)
DRIFT_STEP = 0.05
DRIFT_CYCLES = 300000
GRID = np.logspace(4, math.log10(50e6), 400)

# Drift after calibration, with the span walk and the bbpd centring as the sequencer runs them in run.
# A rate change leaves the gain near the cap at 0.8 GHz, and the DTC then moves 15 % each way over 1 ms.
RATE_DRIFT_WORDS = ((10, 0xF8F8), (8, 0x0800))
RATE_DRIFT_SCALES = (("faster", 1 / 1.15), ("slower", 1.15))
RATE_DRIFT_RAMP = 100 * fractional.WALK_WINDOW
RATE_DRIFT_SETTLE = 20 * fractional.WALK_WINDOW + fractional.MODULUS
# The bbpd's decision point moves from one temperature end to the other at the corner's process and supply
BBPD_DRIFT_WORDS = ((10, 600), (10, 64936))
BBPD_DRIFT_ENDS = (-40, 125)


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# Filter at this corner

def filter_values(header, netlist, folder, vdd):
    """R, C1 and C2 fitted to the filter's admittance from an .ac run of the kit devices."""
    folder = Path(folder)
    data = folder / "filter.dat"
    data.unlink(missing_ok=True)
    deck = "\n".join([
        "* loop filter admittance", f'.include "{header}"', f'.include "{netlist}"',
        "vdd vdd 0 {vdd}", f"vin vctrl 0 dc {vdd / 2:.4f} ac 1", "xfilter vdd 0 vctrl loop_filter",
        ".control", "set num_threads=1", "ac dec 10 1k 1g", "let yre = -real(i(vin))", "let yim = -imag(i(vin))",
        f"wrdata {data.name} yre yim", ".endc", ".end"]) + "\n"
    spice.run(deck, folder, "filter")
    freq, (real, imag) = spice.read_columns(data)
    admittance = real + 1j * imag
    w = 2 * math.pi * freq

    # Y = s C2 + s C1 / (1 + s R C1), fitted on a log scale from a start read off both ends
    start = np.array([1 / real[-1], imag[0] / w[0] - imag[-1] / w[-1], imag[-1] / w[-1]])
    if not np.all(np.isfinite(start)) or np.any(start <= 0):
        raise ModelError(f"filter admittance gives no starting point: R, C1, C2 = {start}")

    def residual(logs):
        r, c1, c2 = np.exp(logs)
        model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)
        ratio = np.log(model / admittance)
        return np.concatenate([ratio.real, ratio.imag])

    fit = optimize.least_squares(residual, np.log(start))
    r, c1, c2 = np.exp(fit.x)
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.05:
        raise ModelError(f"filter does not fit R in series with C1, C2 in parallel (worst log error {worst:.3f})")
    return r, c1, c2


# Load on vctrl beside the filter

def top_with_vctrl(text):
    """pll_analog with vctrl brought out as its last port and the PFD's outputs held at rest.

    A ring at rest sits at mid-rail, so fb does too, and the PFD's flops then pass D and leave dn
    high. Holding up and dn low and their complements high leaves the pump's switches as they stand
    between pulses in lock.
    """
    head = re.compile(r"(?im)^(\.subckt\s+pll_analog\b[^\n]*)$")
    tail = re.compile(r"(?im)^(\.ends\s+pll_analog\b[^\n]*)$")
    if len(head.findall(text)) != 1 or len(tail.findall(text)) != 1:
        raise ModelError("pll_analog's netlist does not hold exactly one .subckt and .ends pll_analog")
    if not re.search(r"(?im)^\s*xfilter\s+\S+\s+\S+\s+vctrl\s+loop_filter\b", text):
        raise ModelError("pll_analog's filter is not on a node named vctrl")
    if not re.search(r"(?im)^\s*xpfd\s+vdd\s+vss\s+\S+\s+\S+\s+up\s+upb\s+dn\s+dnb\s+pfd\b", text):
        raise ModelError("pll_analog's PFD does not drive nodes named up, upb, dn and dnb")
    rest = "vrest_up up vss 0\nvrest_upb upb vdd 0\nvrest_dn dn vss 0\nvrest_dnb dnb vdd 0\n"
    pins = head.search(text)[1].split()[2:]
    text = head.sub(lambda match: match[1] + " vctrl", text)
    return tail.sub(lambda match: rest + match[1], text), pins


def load_capacitance(freq, total, filter_alone):
    """Capacitance on vctrl beside the filter, from the two admittances (A/V) at each frequency.

    The filter's own admittance cancels, and the rest must look like one capacitor: a spread of more
    than 10 % between the frequencies raises.
    """
    freq = np.asarray(freq, dtype=float)
    total = np.asarray(total, dtype=complex)
    filter_alone = np.asarray(filter_alone, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or total.shape != freq.shape or filter_alone.shape != freq.shape:
        raise ModelError("the vctrl admittances need one value at each of two or more frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(total)) and np.all(np.isfinite(filter_alone))):
        raise ModelError("the vctrl admittances hold NaN or infinite values")
    if np.any(freq <= 0):
        raise ModelError("the frequencies must be positive")
    each = (total.imag - filter_alone.imag) / (2 * math.pi * freq)
    if np.any(each <= 0):
        raise ModelError(f"the load on vctrl is not capacitive: {each * 1e15} fF")
    if np.ptp(each) > 0.1 * np.mean(each):
        raise ModelError(f"the load on vctrl changes with frequency: {each * 1e15} fF")
    return float(np.mean(each))


def vctrl_load(header, netlist, folder, vdd, levels, frequencies=(5e6, 12.5e6, 20e6)):
    """Capacitance that pll_analog adds to vctrl beside its filter, at each vctrl level (F).

    Every input pin is held low, so the pump does not hold and the band bits pick band 0. The sweep is
    linear over as many points as frequencies are given, from the lowest to the highest.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top, pins = top_with_vctrl((spice.ROOT / "circuits/pll_analog.spice").read_text())
    cells = Path(netlist).read_text()
    extra = folder / "top_vctrl.spice"
    extra.write_text(top + kitcells.extract(kitcells.missing_cells([cells, top])))
    outputs = {"fb_out", "sign_out", "clk"}
    if not outputs <= set(pins) or pins[:2] != ["vdd", "vss"]:
        raise ModelError(f"pll_analog's pins are not the ones this bench drives: {' '.join(pins)}")
    nodes = ["vdd", "0"] + [pin if pin in outputs else "low" for pin in pins[2:]]

    # run every level in one deck, so the kit loads once
    files = [folder / f"vctrl_{k}.dat" for k in range(len(levels))]
    sweeps = []
    for level, data in zip(levels, files):
        data.unlink(missing_ok=True)
        sweeps += [f"alter vin dc = {level:.4f}", f"alter vfilter dc = {level:.4f}",
                   f"ac lin {len(frequencies)} {min(frequencies):.4e} {max(frequencies):.4e}",
                   "let yre = -real(i(vin))", "let yim = -imag(i(vin))",
                   "let fre = -real(i(vfilter))", "let fim = -imag(i(vfilter))",
                   f"wrdata {data.name} yre yim fre fim"]
    deck = "\n".join([
        "* vctrl load", f'.include "{header}"', f'.include "{netlist}"', f'.include "{extra}"',
        "vdd vdd 0 {vdd}", "vlow low 0 0",
        "* A 1 GOhm shunt on every node lets the operating point converge at ss_cold, where it ran for",
        "* minutes without one. Its 1 nS is real, so it leaves the capacitance alone.",
        ".options rshunt=1e9",
        f"vin vctrl 0 dc {levels[0]:.4f} ac 1", f"xpll {' '.join(nodes)} vctrl pll_analog",
        f"vfilter alone 0 dc {levels[0]:.4f} ac 1", "xfilter vdd 0 alone loop_filter",
        ".control", "set num_threads=1", *sweeps, ".endc", ".end"]) + "\n"
    spice.run(deck, folder, "vctrl_load")

    loads = []
    for data in files:
        freq, (yre, yim, fre, fim) = spice.read_columns(data)
        loads.append(load_capacitance(freq, yre + 1j * yim, fre + 1j * fim))
    return loads


# Ring tuning curves

def word_frequencies():
    """Output frequencies of every word the model locks to, near-integer substitutes included.

    Band search can keep a band for one of these that no target of the grid falls in, as at ff_hot,
    where the substitute at N = 8 lands in band 14.
    """
    words = [LOOP_WORD, DRIFT_WORD] + CAL_WORDS + SPUR_WORDS
    bases = {n if n < 12 else n - 1 for n, word in words if fractional.near_integer(word)}
    words += [(base, SUBSTITUTE) for base in bases]
    return sorted({(n + word / 65536) * F_REF for n, word in words})


def ring_curves(header, netlist, folder, vdd, targets):
    """Bracket frequencies of every band and the tuning curves of the bands that band search keeps."""
    low, high = bands.bracket_levels(vdd)
    brackets = {}

    # bound each band by its measured neighbour, as the ring bench does, to set the time step and window
    def count(band, fastest=None, slowest=None):
        found = ring_bench.staircase(header, netlist, folder, band, [low, high], vdd, fastest, slowest)
        brackets[band] = (found[0][0], found[1][0])
        log(f"band {band}: {found[0][0] / 1e9:.4f} and {found[1][0] / 1e9:.4f} GHz at {low:.3f} and {high:.3f} V")

    # Walk out from a middle band. Frequency falls as the code rises at every vctrl, so once a band's
    # slow end lies above every target the faster bands can bracket none, and the same the other way.
    ratio = ring_bench.NEIGHBOUR_RATIO
    start = FIRST_BAND
    count(start)
    band = start
    while band > 0 and brackets[band][0] <= max(targets):
        band -= 1
        count(band, ratio * brackets[band + 1][1], brackets[band + 1][0])
    band = start
    while band < ring_bench.BANDS - 1 and brackets[band][1] >= min(targets):
        band += 1
        count(band, brackets[band - 1][1], brackets[band - 1][0] / ratio)
    skipped = sorted(set(range(ring_bench.BANDS)) - set(brackets))
    log(f"bands {skipped} lie wholly above or below the targets and are not run")

    # fill in the bands that band search keeps, out to the window ends
    kept = sorted({b for b in (bands.search(brackets, t) for t in targets) if b is not None})
    extra = [ring_bench.MARGIN, (low + high) / 2, vdd - ring_bench.MARGIN]
    curves = {}
    for band in kept:
        slow, fast = brackets[band]
        found = ring_bench.staircase(header, netlist, folder, band, extra, vdd, fast * EDGE_RATIO, slow / EDGE_RATIO)
        levels = [extra[0], low, extra[1], high, extra[2]]
        freq = [found[0][0], slow, found[1][0], fast, found[2][0]]
        curves[band] = bands.Curve(band, tuple(levels), tuple(freq))
        log(f"band {band} curve: " + " ".join(f"{v:.3f} V {f / 1e9:.4f}" for v, f in zip(levels, freq)) + " GHz")
    return brackets, curves


def range_drifts(header, netlist, folder, vdd, curve, temperature):
    """Fractional change of a band's frequency at mid-window from the corner's temperature to each
    other end of the range, keyed by that end (C)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    base = curve.frequency(vdd / 2)
    drifts = {}
    for end in ring_bench.other_temperatures(temperature):
        moved = ring_bench.retemper(header, end, folder / f"header_{end:+.0f}.spice")
        found = ring_bench.staircase(moved, netlist, folder, curve.band, [vdd / 2], vdd, base * DRIFT_ROOM,
                                     base / DRIFT_ROOM)[0][0]
        drifts[end] = found / base - 1
        log(f"band {curve.band} at mid-window moves {drifts[end] * 100:+.2f} % from {temperature:g} to {end:g} C")
    return drifts


# Pump, DTC and bbpd

def overlap_deck(header, netlist, cells, vdd):
    """A short locked train: the PFD's up and dn widths with ref and fb aligned, at both window ends."""
    edges = [pump_bench.CLEAR] + [OVERLAP_START + k * pump_bench.PERIOD for k in range(OVERLAP_CYCLES)]
    lines = pump_bench.head("pfd overlap", header, netlist, cells)
    lines += [f"vref ref_s 0 pwl({pump_bench.pwl(edges, vdd)})", f"vfb fb_s 0 pwl({pump_bench.pwl(edges, vdd)})"]
    for end in pump_bench.ENDS:
        pump_bench.pumped(end, lines, "ref_s", "fb_s", "low")
    lines.append(pump_bench.initial(vdd))

    # measure the last edge pair, the earlier ones clear the start-up state
    start = OVERLAP_START + (OVERLAP_CYCLES - 2) * pump_bench.PERIOD
    stop = OVERLAP_START + OVERLAP_CYCLES * pump_bench.PERIOD
    half = vdd / 2
    measures = []
    for end in pump_bench.ENDS:
        measures += [f"meas tran wup_{end} trig v(up_{end}) val={half:.4g} rise=1 td={start:.5e}"
                     f" targ v(up_{end}) val={half:.4g} fall=1 td={start:.5e}",
                     f"meas tran wdn_{end} trig v(dn_{end}) val={half:.4g} rise=1 td={start:.5e}"
                     f" targ v(dn_{end}) val={half:.4g} fall=1 td={start:.5e}"]
    probes = [f"v({net}_{end})" for end in pump_bench.ENDS for net in ("up", "dn")]
    step = pump_bench.TRAIN_STEP
    body, names = pump_bench.tail(measures, f"tran {step:.3e} {stop:.5e} 0 {step:.3e}", probes)
    return "\n".join(lines + body) + "\n", names


def pump_figures(header, netlist, folder, vdd):
    static = pump_bench.simulate(pump_bench.static_deck, header, netlist, vdd, folder, "pump_static")
    train = pump_bench.simulate(overlap_deck, header, netlist, vdd, folder, "pfd_overlap")
    ends = pump_bench.window(vdd)
    figures = {}
    for end in pump_bench.ENDS:
        up, down = static[f"i_{end}_up"], -static[f"i_{end}_dn"]
        overlap = (train[f"wup_{end}"] + train[f"wdn_{end}"]) / 2
        mismatch = pump_bench.mismatch_pct(up, down) / 100
        figures[end] = {"vctrl": ends[end], "icp": (up + down) / 2, "mismatch": mismatch, "overlap": overlap}
    return figures


def pump_at(figures, vctrl):
    """Icp and the lock offset (fb minus ref, s) at a vctrl, interpolated between the window ends."""
    lo, hi = figures["lo"], figures["hi"]
    share = (vctrl - lo["vctrl"]) / (hi["vctrl"] - lo["vctrl"])
    icp = lo["icp"] + share * (hi["icp"] - lo["icp"])
    # more up than down during the overlap must be balanced by fb leading ref
    offset = -(lo["mismatch"] * lo["overlap"] + share * (hi["mismatch"] * hi["overlap"] - lo["mismatch"] * lo["overlap"]))
    return icp, offset


def dtc_figures(header, netlist, folder):
    # take the lowest trim whose span reaches the minimum, as the dtc bench does, with a shorter warm-up
    points, lag = dtc_bench.scan(header, netlist, folder, dtc_bench.SPAN_MIN, warm=(0, dtc_bench.TOP), stem="dtc_span")
    spans = {trim: d[2] - d[0] for trim, d in points.items()}
    trim = inl.choose_trim(spans, dtc_bench.SPAN_MIN)

    # every code once, as the dtc bench sweeps them
    delays, _ = dtc_bench.sweep(header, netlist, folder, trim, points[trim], lag)
    return trim, inl.transfer(delays)


def bbpd_points(header, netlist, folder):
    """Decision point (fb minus ref, s) at a few trim codes: the middle code swept, the others moved by
    their ref-path delay, as the bbpd bench does for every code."""
    codes = TRIM_CODES
    schedule = [(codes[0], 0.0)] + [(code, 0.0) for code in codes]
    run = bbpd_bench.cycles(header, netlist, folder, schedule, "bbpd_trims")
    delays = dict(zip(codes, run["ref_delay"][1:]))
    fb_delay = float(np.mean(run["fb_delay"][1:]))
    middle = bbpd_bench.MID

    (point,) = bbpd_bench.locate(header, netlist, folder, [middle], [delays[middle] - fb_delay], "mid")
    return {code: float(point + delays[code] - delays[middle]) for code in codes}


def centred_decision(points, lock_offset):
    """Decision point left after the centring loop puts the nearest trim code on the lock point."""
    codes = np.array(sorted(points))
    values = np.array([points[c] for c in codes])
    every = np.interp(np.arange(codes[0], codes[-1] + 1), codes, values)
    return float(every[np.argmin(np.abs(every - lock_offset))])


def bbpd_drift(header, netlist, folder, temperature, here):
    """Move of the bbpd's middle-code decision point from the cold end to the hot end of the range."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ends = {}
    for end in BBPD_DRIFT_ENDS:
        if end == temperature:
            ends[end] = here[bbpd_bench.MID]
        else:
            moved = folder / f"{end:g}c"
            moved.mkdir(exist_ok=True)
            points = bbpd_points(ring_bench.retemper(header, end, folder / f"header_{end:+.0f}.spice"), netlist, moved)
            ends[end] = points[bbpd_bench.MID]
        log(f"bbpd decision point at code {bbpd_bench.MID} and {end:g} C: {ends[end] * 1e12:.2f} ps")
    return ends[BBPD_DRIFT_ENDS[1]] - ends[BBPD_DRIFT_ENDS[0]]


def drift_figures(loop_for, calibrated_gain, decisions, dtc, trim, dither, trim_step, move, temperature):
    """Spur and settled gain error after a rate change with DTC drift, and after a bbpd move."""

    # rate change down to 0.8 GHz, then the DTC faster or slower, the span walked in run
    (n1, word1), (n2, word2) = RATE_DRIFT_WORDS
    first, second = loop_for(n1, word1), loop_for(n2, word2)
    if first is None or second is None:
        raise ModelError("no lock point for the rate change words")
    cal_trim = fractional.calibration_trim(dtc, trim, 1 / first.f_out, n1)
    calibrated = fractional.at_trim(dtc, trim, cal_trim)
    result = fractional.calibrate(first, calibrated, word1, CAL_CYCLES, 1,
                                  decision=centred_decision(decisions, first.offset), jitter=dither,
                                  trim_step=trim_step)
    loaded = min(fractional.GAIN_CAP, result.gains[-1] * first.f_out / second.f_out)
    log(f"drift: calibrated at N {n1}, F {word1:#06x}, trim {cal_trim}, gain {result.gains[-1]:.3f}, "
        f"{loaded:.3f} after the load of N {n2}, F {word2:#06x}")
    spurs, errors = [], []
    for label, scale in RATE_DRIFT_SCALES:
        reached, walked = fractional.walked_drift(second, calibrated, cal_trim, word2, n2, loaded, scale,
                                                  RATE_DRIFT_RAMP, RATE_DRIFT_SETTLE, 1,
                                                  decision=centred_decision(decisions, second.offset),
                                                  jitter=dither, trim_step=trim_step)
        error = walked.gain_error
        undrifted = fractional.at_trim(calibrated, cal_trim, reached).ideal_gain(1 / second.f_out, word2)
        level, at = spur.worst_spur(spur.time_to_phase(walked.deviation[-fractional.MODULUS:], second.f_out), F_REF)
        log(f"drift: DTC {label}, span trim {cal_trim} to {reached}, gain {walked.gains[-1]:.3f}, "
            f"{error * 100:+.3f} % off ({(walked.gains[-1] * scale / undrifted - 1) * 100:+.3f} % off the undrifted "
            f"DTC's line, scaled), largest {max(walked.gains):.3f}, spur {level:.2f} dBc at {at / 1e6:.4f} MHz")
        print(f"drift_rate_span_trim_{label} = {reached}")
        spurs.append(level)
        errors.append(abs(error) * 100)
    print(f"drift_rate_spur_dbc = {fractional.worst(spurs)[0]:.3f}")
    print(f"drift_rate_gain_error_pct = {fractional.worst(errors)[0]:.4f}")

    # bbpd decision point moved toward the other temperature end, centring running as in run
    shift = move if temperature <= 50 else -move
    print(f"drift_bbpd_step_ps = {shift * 1e12:.3f}")
    spurs, errors, uncentred = [], [], []
    for n, word in BBPD_DRIFT_WORDS:
        spur_loop, gain = calibrated_gain(n, word)
        decision = centred_decision(decisions, spur_loop.offset) + shift
        for steps, found in ((trim_step, spurs), (0.0, uncentred)):
            moved = fractional.calibrate(spur_loop, dtc, word, CAL_CYCLES + fractional.MODULUS, 1, decision=decision,
                                         jitter=dither, gain=gain, updates_done=fractional.COARSE_UPDATES,
                                         trim_step=steps)
            tail = moved.deviation[-fractional.MODULUS:]
            level, at = spur.worst_spur(spur.time_to_phase(tail, spur_loop.f_out), F_REF)
            found.append(level)
            if steps:
                errors.append(abs(moved.gain_error) * 100)
            log(f"drift: bbpd {shift * 1e12:+.1f} ps at N {n}, F {word}, centring {'on' if steps else 'off'}: gain "
                f"{moved.gain_error * 100:+.3f} % off, spur {level:.2f} dBc at {at / 1e6:.4f} MHz")
    print(f"drift_bbpd_spur_dbc = {fractional.worst(spurs)[0]:.3f}")
    print(f"drift_bbpd_gain_error_pct = {fractional.worst(errors)[0]:.4f}")
    print(f"drift_bbpd_spur_uncentred_dbc = {fractional.worst(uncentred)[0]:.3f}")


# Loop rows

def loop_rows(points, pump, r, c1, c2):
    rows = []
    for point in points:
        icp, offset = pump_at(pump, point.vctrl)
        loop = Loop(kvco=point.kvco, icp=icp, r=r, c1=c1, c2=c2, n_eff=point.target / F_REF, offset=offset)
        rows.append((point, loop, loop.bandwidth_hz(), loop.phase_margin_deg()))
    return rows


def extremes(rows):
    """Rows of least and greatest bandwidth and of least phase margin; a NaN figure raises."""
    if not rows:
        raise ModelError("no lock point to judge")
    _, low = fractional.worst([-row[2] for row in rows])
    _, high = fractional.worst([row[2] for row in rows])
    _, least = fractional.worst([-row[3] for row in rows])
    return rows[low], rows[high], rows[least]


def noise_sources(header, netlist, folder, vdd, point, trim):
    """Ring, pump, filter and DTC noise from device noise and simulated sensitivities."""
    from pll import noise
    return {
        "ring": noise.ring_noise(header, netlist, folder / "ring_noise", point.band, point.vctrl, vdd),
        "pump": noise.pump_noise(header, netlist, folder / "pump_noise", vdd, point.vctrl),
        "filter": noise.filter_noise(header, netlist, folder / "filter_noise", vdd),
        "dtc": noise.dtc_noise(header, netlist, folder / "dtc_noise", vdd, trim, 64),
    }


def lms_density(calibration, skip):
    """Output-referred density of the timing error that the wandering gain leaves, s^2/Hz at the PFD."""
    from scipy import signal
    gains = calibration.gains[skip:]
    wander = (gains - calibration.ideal) / calibration.ideal
    freq, density = signal.welch(wander - wander.mean(), fs=F_REF, nperseg=4096)
    return freq, density


def jitter_budget(loop, measured, duty, lsb, calibration):
    """Output time-deviation density of each source on GRID and the rms of each, from the noise runs."""
    try:
        ring = measured["ring"]
        offsets, level = jitter.extend(ring["offsets_hz"], ring["l_dbc_hz"], GRID[0], GRID[-1])
        pump = jitter.on_grid(measured["pump"]["freq_hz"], measured["pump"]["i_a2_hz"], GRID)
        resistor = jitter.on_grid(measured["filter"]["freq_hz"], measured["filter"]["v_v2_hz"], GRID)
        delay = jitter.sampled(measured["dtc"]["freq_hz"], measured["dtc"]["delay_s2_hz"], loop.f_ref, GRID)
        ramp = float(measured["dtc"]["ramp_s"])
    except (KeyError, TypeError) as error:
        raise ModelError(f"noise figures incomplete: {error!r}") from None
    ring_level = jitter.on_grid(offsets, level, GRID, log_values=False)

    # weight the DTC's delay noise at code 64 over the codes one VCO period spans
    top_code = min(TOP_CODE, math.floor(1 / (loop.f_out * lsb)))
    delay = delay * jitter.code_weight(ramp, lsb, top_code)

    # the gain wander multiplies a residue of mean square 1/3 of a period squared
    if calibration is None:
        lms = np.zeros(GRID.size)
    else:
        lms_freq, lms_psd = lms_density(calibration, 2 * fractional.COARSE_UPDATES)
        lms = np.interp(GRID, lms_freq, lms_psd) * (1 / loop.f_out) ** 2 / 3

    densities = jitter.sources(loop, GRID, ring_level, pump, duty, resistor, delay, lsb, lms)
    densities["ring_free"] = jitter.phase_to_time(ring_level, loop.f_out)
    shares = jitter.budget(GRID, {k: v for k, v in densities.items() if k != "ring_free"})
    return densities, shares


def loop_blocks(header, netlist, folder, vdd, targets, spent):
    """Filter, ring curves and pump at this corner, all that the loop gain rests on."""
    before = cpu()
    r, c1, c2 = filter_values(header, netlist, folder / "filter", vdd)
    log(f"filter: R {r / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")

    # add the rest of vctrl's load, the larger of the window ends, where it is largest
    levels = [ring_bench.MARGIN, vdd - ring_bench.MARGIN]
    loads = vctrl_load(header, netlist, folder / "vctrl", vdd, levels)
    spent["filter"] = cpu() - before
    log("load on vctrl beside the filter: " + ", ".join(f"{c * 1e15:.1f} fF at {v:.3f} V" for v, c in zip(levels, loads)))

    # take the curves over every word too, so the loop-gain part measures the same bands as the full bench
    before = cpu()
    brackets, curves = ring_curves(header, netlist, folder / "ring", vdd, targets + word_frequencies())

    # the loop word's band, moved to each end of the range
    loop_band = bands.search(brackets, (LOOP_WORD[0] + LOOP_WORD[1] / 65536) * F_REF)
    if loop_band is None or loop_band not in curves:
        raise ModelError("band search keeps no measured band for the transistor loop's word")
    drifts = range_drifts(header, netlist, folder / "drift", vdd, curves[loop_band], spice.corner()[1]["temp"])
    spent["ring"] = cpu() - before

    before = cpu()
    pump = pump_figures(header, netlist, folder / "pump", vdd)
    spent["pump"] = cpu() - before
    for end, figures in pump.items():
        log(f"pump at {figures['vctrl']:.2f} V: Icp {figures['icp'] * 1e6:.2f} uA, mismatch "
            f"{figures['mismatch'] * 100:.3f} %, overlap {figures['overlap'] * 1e9:.3f} ns")
    return (r, c1, c2, max(loads)), brackets, curves, pump, drifts


def loop_figures(curves, brackets, targets, pump, r, c1, c2, load, drifts):
    """Print bandwidth and phase margin over every lock point, and return the row of least bandwidth.

    C2 of the loop is the filter's own C2 with the rest of vctrl's load beside it.
    """
    points, misses = bands.lock_points(curves, brackets, targets, tuple(drifts.values()))
    for target, reason in misses:
        log(f"{target / 1e9:.4f} GHz: {reason}")
    if not points:
        raise ModelError("band search gives no lock point")
    rows = loop_rows(points, pump, r, c1, c2 + load)
    for point, loop, bandwidth, margin in rows:
        log(f"{point.target / 1e9:.4f} GHz drift {point.drift * 100:+.0f} %: band {point.band}, vctrl "
            f"{point.vctrl:.3f} V, Kvco {point.kvco / 1e6:.0f} MHz/V, bandwidth {bandwidth / 1e6:.3f} MHz, "
            f"margin {margin:.1f} deg")
    low, high, least = extremes(rows)
    print(f"bw_min_mhz = {low[2] / 1e6:.4f}")
    print(f"bw_max_mhz = {high[2] / 1e6:.4f}")
    print(f"pm_min_deg = {least[3]:.3f}")
    print(f"bw_min_at_ghz = {low[0].target / 1e9:.4f}")
    print(f"bw_max_at_ghz = {high[0].target / 1e9:.4f}")
    print(f"pm_min_at_ghz = {least[0].target / 1e9:.4f}")
    print(f"lock_points = {len(rows)}")
    print(f"lock_misses = {len(misses)}")
    print(f"drift_min_pct = {min(0.0, *drifts.values()) * 100:.2f}")
    print(f"drift_max_pct = {max(0.0, *drifts.values()) * 100:.2f}")
    print(f"filter_r_kohm = {r / 1e3:.4f}")
    print(f"filter_c1_pf = {c1 * 1e12:.4f}")
    print(f"filter_c2_pf = {c2 * 1e12:.4f}")
    print(f"vctrl_load_pf = {load * 1e12:.4f}")
    return low


def cpu_figures(spent):
    for part, seconds in spent.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_model_s = {own.ru_utime + own.ru_stime:.1f}")
    print(f"cpu_s = {cpu() + own.ru_utime + own.ru_stime:.0f}")


def arguments(argv):
    # refuse abbreviations, so that a misspelt option stops the bench instead of choosing a part
    parser = argparse.ArgumentParser(prog="python3 -m pll.benches.model", description="Phase-domain model bench",
                                     allow_abbrev=False)
    parser.add_argument("--loop-gain", action="store_true",
                        help="measure only the filter, ring curves and pump, print the loop figures and stop")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    header, netlist = spice.signoff_inputs()
    name, corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build/model" / name))
    folder.mkdir(parents=True, exist_ok=True)
    targets = bands.targets(0.8e9, 1.2e9, 9, FINE_TARGETS.get(name, ()))
    log(f"corner {name}, {len(targets)} targets from {targets[0] / 1e9:.3f} to {targets[-1] / 1e9:.3f} GHz")
    spent = {}

    # Measure the blocks at this corner
    (r, c1, c2, load), brackets, curves, pump, drifts = loop_blocks(header, netlist, folder, vdd, targets, spent)

    # Stop after the loop figures when only the loop gain is asked for
    if options.loop_gain:
        loop_figures(curves, brackets, targets, pump, r, c1, c2, load, drifts)
        cpu_figures(spent)
        return

    # Read the divider's delay after each modulus change at this corner
    divider = divider_delays.load(name)
    log(f"divider delays from {divider_delays.TABLE.name}: {min(divider.values()) * 1e12:.1f} to "
        f"{max(divider.values()) * 1e12:.1f} ps over the modulus changes")

    before = cpu()
    trim, transfer = dtc_figures(header, netlist, folder / "dtc")
    dtc = fractional.Dtc(lsb=float(transfer.lsb), inl=tuple(transfer.residual_lsb))
    spent["dtc"] = cpu() - before
    log(f"dtc: trim {trim}, LSB {transfer.lsb * 1e12:.3f} ps, INL {transfer.inl_lsb:.3f} LSB")

    before = cpu()
    decisions = bbpd_points(header, netlist, folder / "bbpd")
    spent["bbpd"] = cpu() - before
    log(f"bbpd decision points: {decisions[0] * 1e12:.1f} ps at code 0 to {decisions[max(decisions)] * 1e12:.1f} ps "
        f"at code {max(decisions)}")

    # Ring temperature coefficient, the steepest over the range
    temperature = corner["temp"]
    coefficient = max((drift / (end - temperature) for end, drift in drifts.items()), key=abs)
    print(f"ring_tc_pct_per_c = {coefficient * 100:.4f}")

    # Keep the block figures beside the run
    np.savez(folder / "blocks.npz", filter_rc=[r, c1, c2], vctrl_load=load, dtc_inl_lsb=np.asarray(dtc.inl), dtc_lsb=dtc.lsb,
             bbpd_codes=list(decisions), bbpd_points=list(decisions.values()),
             bracket_bands=list(brackets), brackets=list(brackets.values()),
             **{f"curve_{band}": np.array([curve.vctrl, curve.freq]) for band, curve in curves.items()})

    # Bandwidth and phase margin at every lock point
    low = loop_figures(curves, brackets, targets, pump, r, c1, c2, load, drifts)
    c2 += load
    print(f"dtc_lsb_ps = {dtc.lsb * 1e12:.4f}")
    print(f"dtc_span_trim = {trim}")
    print(f"dtc_inl_lsb = {transfer.inl_lsb:.4f}")

    # Loop at each word, from the lock point that band search gives
    def loop_for(n, word):
        target = (n + word / 65536) * F_REF
        band = bands.search(brackets, target)
        if band is None or band not in curves or curves[band].control_for(target) is None:
            return None
        vctrl = curves[band].control_for(target)
        icp, offset = pump_at(pump, vctrl)
        return Loop(kvco=curves[band].gain(vctrl), icp=icp, r=r, c1=c1, c2=c2, n_eff=target / F_REF, offset=offset)

    # Phase step at the transistor loop's word
    loop = loop_for(*LOOP_WORD)
    if loop is None:
        raise ModelError("no lock point for the transistor loop's word")
    errors = step.response(loop, START_ERROR, STEP_CYCLES)
    found = step.features(step.times(loop, STEP_CYCLES), errors)
    print(f"step_zero_ns = {found['zero_crossing_s'] * 1e9:.2f}")
    print(f"step_undershoot_ps = {found['undershoot_s'] * 1e12:.2f}")
    print(f"step_undershoot_ns = {found['undershoot_time_s'] * 1e9:.2f}")
    print(f"step_settle_ns = {found['settle_s'] * 1e9:.2f}")

    # Cold start from each held level of band search, with the ring's own curve
    target = loop.f_out
    curve = curves[bands.search(brackets, target)]
    settles = []
    for held in bands.bracket_levels(vdd):
        cold_errors, controls = step.cold_start(loop, curve, held, COLD_CYCLES)
        settles.append(step.settle_time(step.times(loop, COLD_CYCLES), cold_errors))
        log(f"cold start from {held:.3f} V: within 50 ps after {settles[-1] * 1e6:.2f} us, vctrl "
            f"{controls[-1]:.4f} V against {curve.control_for(target):.4f} V from the curve")
    print(f"cold_start_settle_us = {max(settles) * 1e6:.3f}")

    # Noise of each block at the lock point with the least bandwidth
    noise_error = None
    before = cpu()
    try:
        measured = noise_sources(header, netlist, folder, vdd, low[0], trim)
    except (ImportError, AttributeError) as error:
        noise_error = f"noise extraction is missing ({error})"
        measured = None
    except (spice.SimulationError, ValueError, KeyError) as error:
        noise_error = f"noise extraction failed ({error})"
        measured = None
    spent["noise"] = cpu() - before

    # Ring phase noise and its largest sources, then the frequency shift for a DC current into each
    # bias net by the noise sum and by transients
    if measured:
        ring = measured["ring"]
        print(f"ring_l_1mhz_dbc_hz = {ring['l_1mhz_dbc_hz']:.3f}")
        print(f"ring_top_source_pct = {100 * max(ring['share_1mhz'].values()):.2f}")
        log(f"ring noise at band {low[0].band}, vctrl {low[0].vctrl:.3f} V, {ring['f_osc_hz'] / 1e9:.4f} GHz "
            "free-running: " + ", ".join(f"{device} {100 * share:.1f} %" for device, share in ring["share_1mhz"].items())
            + " of L at 1 MHz")
        for net, (predicted, transient) in ring["current_shift_hz_a"].items():
            print(f"ring_{net}_shift_isf_mhz_ua = {predicted * 1e-12:.4f}")
            print(f"ring_{net}_shift_transient_mhz_ua = {transient * 1e-12:.4f}")
            print(f"ring_{net}_shift_error_pct = {abs(predicted / transient - 1) * 100:.2f}")

    # Random edge noise at the PFD, which also dithers the bbpd
    duty = pump["lo"]["overlap"] * F_REF
    dither = 0.0
    if measured:
        _, random_shares = jitter_budget(low[1], measured, duty, dtc.lsb, None)
        dither = math.sqrt(float(measured["dtc"]["jitter_s"]) ** 2 + sum(
            random_shares[source] ** 2 for source in ("ring", "pump", "filter")))
    print(f"pfd_noise_ps = {dither * 1e12:.4f}")

    # Sign-LMS calibration over seeds and words, with the centring loop running
    trim_step = (decisions[max(decisions)] - decisions[min(decisions)]) / (max(decisions) - min(decisions))
    print(f"bbpd_trim_step_ps = {trim_step * 1e12:.4f}")
    gain_errors = []
    calibrations = {}
    for n, word in CAL_WORDS:
        cal_loop = loop_for(n, word)
        if cal_loop is None:
            raise ModelError(f"no lock point for calibration at N = {n}, F = {word}")
        decision = centred_decision(decisions, cal_loop.offset)
        for seed in CAL_SEEDS:
            result = fractional.calibrate(cal_loop, dtc, word, CAL_CYCLES, seed, decision=decision, jitter=dither,
                                          trim_step=trim_step)
            gain_errors.append(abs(result.gain_error) * 100)
            calibrations[(n, word, seed)] = result
            log(f"LMS at N {n}, F {word:#06x}, seed {seed}: gain error {result.gain_error * 100:+.3f} %")
    gain_error, where = fractional.worst(gain_errors)
    n, word, seed = list(calibrations)[where]
    log(f"worst gain error {gain_error:.3f} % at N {n}, F {word:#06x}, seed {seed}")
    print(f"dtc_gain_error_pct = {gain_error:.4f}")

    # Gain word after calibration as the sequencer runs it: a balanced word from reset, a near-integer
    # word from the gain calibrated at F = SUBSTITUTE, scaled by the period ratio, with the LMS kept running
    balanced = {}

    def calibrated_gain(n, word):
        spur_loop = loop_for(n, word)
        if spur_loop is None:
            raise ModelError(f"no lock point at N = {n}, F = {word}")
        decision = centred_decision(decisions, spur_loop.offset)
        if not fractional.near_integer(word):
            result = fractional.calibrate(spur_loop, dtc, word, CAL_CYCLES, 1, decision=decision, jitter=dither,
                                          trim_step=trim_step)
            return spur_loop, result.gains[-1]
        base = n if n < 12 else n - 1
        if base not in balanced:
            balanced[base] = calibrated_gain(base, SUBSTITUTE)[1]
        start = balanced[base] * (base + SUBSTITUTE / 65536) / (n + word / 65536)
        result = fractional.calibrate(spur_loop, dtc, word, CAL_CYCLES, 1, decision=decision, jitter=dither,
                                      gain=start, updates_done=fractional.COARSE_UPDATES, trim_step=trim_step)
        return spur_loop, result.gains[-1]

    # Fractional spurs over the words, each with the gain word that calibration leaves, with and
    # without the divider's delay after each modulus change
    spurs = []
    dtc_spurs = []
    for n, word in SPUR_WORDS:
        spur_loop, gain = calibrated_gain(n, word)
        error = gain / dtc.ideal_gain(1 / spur_loop.f_out) - 1
        delays = fractional.modulus_delays(divider, n, word)
        level, at = fractional.fractional_spur(spur_loop, dtc, word, error, divider=delays)
        alone, _ = fractional.fractional_spur(spur_loop, dtc, word, error)
        spurs.append(level)
        dtc_spurs.append(alone)
        log(f"spur at N {n}, F {word:#06x}, gain {error * 100:+.3f} % off the line: {level:.2f} dBc at "
            f"{at / 1e6:.4f} MHz, {alone:.2f} dBc without the divider's {np.ptp(delays) * 1e12:.1f} ps")

    # Temperature and supply drift after calibration at a near-integer word, LMS running
    n, word = DRIFT_WORD
    drift_loop = loop_for(n, word)
    decision = centred_decision(decisions, drift_loop.offset)

    def drifted(cycle):
        return 1 + DRIFT_STEP * min(1.0, cycle / DRIFT_CYCLES)

    _, start = calibrated_gain(n, word)
    result = fractional.calibrate(drift_loop, dtc, word, DRIFT_CYCLES, 1, decision=decision, jitter=dither,
                                  gain=start, updates_done=fractional.COARSE_UPDATES,
                                  lsb_scale=drifted, trim_step=trim_step)
    tail = result.deviation[-fractional.MODULUS:]
    level, at = spur.worst_spur(spur.time_to_phase(tail, drift_loop.f_out), F_REF)
    log(f"over a {DRIFT_STEP * 100:.0f} % DTC gain drift in {DRIFT_CYCLES / F_REF * 1e3:.0f} ms at N {n}, F {word}: "
        f"{level:.2f} dBc at {at / 1e6:.4f} MHz at the end, gain "
        f"{(result.gains[-1] / result.ideal * (1 + DRIFT_STEP) - 1) * 100:+.3f} % off the drifted DTC's ideal")
    print(f"drift_spur_dbc = {level:.3f}")
    spurs.append(level)
    print(f"frac_spur_dbc = {fractional.worst(spurs)[0]:.3f}")
    print(f"frac_spur_dtc_dbc = {fractional.worst(dtc_spurs + [level])[0]:.3f}")

    # Drift after calibration with the walk and centring of the sequencer's run
    before = cpu()
    move = bbpd_drift(header, netlist, folder / "bbpd_drift", corner["temp"], decisions)
    spent["drift"] = cpu() - before
    drift_figures(loop_for, calibrated_gain, decisions, dtc, trim, dither, trim_step, move, corner["temp"])

    # Jitter by source at the lock point with the least bandwidth
    if measured:
        jitter_loop = low[1]
        cal = calibrations[(CAL_WORDS[0][0], CAL_WORDS[0][1], CAL_SEEDS[0])]
        densities, shares = jitter_budget(jitter_loop, measured, duty, dtc.lsb, cal)
        for source, value in shares.items():
            if source != "total":
                print(f"jitter_{source}_ps = {value * 1e12:.4f}")
        print(f"jitter_ps = {shares['total'] * 1e12:.4f}")
        log("jitter and phase noise are estimates from simulated sensitivities and device noise (model)")
        print(f"jitter_at_ghz = {low[0].target / 1e9:.4f}")
        np.savez(folder / "phase_noise.npz", freq=GRID, f_out=jitter_loop.f_out, corner=name,
                 **{f"psd_{k}": v for k, v in densities.items()},
                 step_times=step.times(loop, STEP_CYCLES), step_errors=errors,
                 cold_times=step.times(loop, COLD_CYCLES), cold_errors=cold_errors, cold_vctrl=controls)
    else:
        np.savez(folder / "phase_noise.npz", step_times=step.times(loop, STEP_CYCLES), step_errors=errors,
                 corner=name)

    cpu_figures(spent)
    if noise_error:
        raise ModelError(f"jitter not computed: {noise_error}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ModelError, ValueError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
