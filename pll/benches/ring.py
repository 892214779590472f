"""Ring oscillator band bench"""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from pll import edges, kitcells, spice

MARGIN = 0.5
BANDS = 16
START = 2e-9
SETTLE = 3.5e-9
CYCLES = 5
STARTUP_CYCLES = 3
STEPS_PER_CYCLE = 50
FASTEST = 3.4e9
SLOWEST = 0.29e9
BANK_RATIO = 3.0
NEIGHBOUR_RATIO = 1.3
FIRST_SLOWEST = 0.78e9
RAMP = 0.2e-9
MODULUS = 10

# the die's range, and the targets whose band must hold across it
COLDEST = -40.0
HOTTEST = 125.0
DRIFT_TARGETS = np.arange(0.8e9, 1.2e9 + 1.0, 25e6)
DRIFT_ROOM = 1.5

# solve as the loop bench does, so that the preset vctrl it takes from here matches its lock
OPTIONS = "method=trap klu bypass=1"
TABLE = "ring_table.csv"
COLUMNS = ("band", "vctrl_v", "f_hz")


def window(vdd):
    """Control points: the window ends, the bracket ends vdd/3 and 2*vdd/3, and two points between them."""
    return np.concatenate([[MARGIN], np.linspace(vdd / 3, 2 * vdd / 3, 4), [vdd - MARGIN]])


def segment(vdd):
    """The band-search bracket, between the two held voltages."""
    return vdd / 3, 2 * vdd / 3


def guess(band, fastest):
    """Frequency of a band scaled from that of band 0, by the bank ratio."""
    return fastest / (1 + (BANK_RATIO - 1) * band / (BANDS - 1))


def walk_to_band(frequency, target, first, ratio=BANK_RATIO):
    """The band whose frequency(band) lies nearest the target, frequency falling as the code rises.

    The first band is run, the bank ratio predicts the band from it, and the walk goes on a band at a
    time until the target lies between two measured bands, so the nearest band is one of those two.
    """
    measured = {}

    def at(band):
        if band not in measured:
            measured[band] = frequency(band)
            if measured[band] <= 0:
                raise ValueError(f"band {band} gave no positive frequency")
        return measured[band]

    fastest = at(first) * (1 + (ratio - 1) * first / (BANDS - 1))
    band = min(max(round((BANDS - 1) * (fastest / target - 1) / (ratio - 1)), 0), BANDS - 1)
    while True:
        faster = at(band) > target
        neighbour = band + 1 if faster else band - 1
        if not 0 <= neighbour < BANDS or (at(neighbour) > target) != faster:
            break
        band = neighbour
    return min(measured, key=lambda b: abs(math.log(measured[b] / target)))


def time_step(band, fastest=None):
    return 1 / (STEPS_PER_CYCLE * (fastest or guess(band, FASTEST)))


def measure_time(band, slowest=None):
    """Long enough for CYCLES periods at the band's slowest."""
    return (CYCLES + 0.5) / (slowest or guess(band, SLOWEST * BANK_RATIO))


def start_time(band, slowest=None):
    """Supply ramp and a few start-up periods before the first step."""
    return START + STARTUP_CYCLES / (slowest or guess(band, SLOWEST * BANK_RATIO))


def deck(header, netlist, band, levels, data, fastest=None, slowest=None):
    bits = [(band >> k) & 1 for k in range(4)]
    pdiv = [((MODULUS - 8) >> k) & 1 for k in range(3)]
    dwell = SETTLE + measure_time(band, slowest)
    start = start_time(band, slowest)

    # build the vctrl staircase
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        begin = start + k * dwell
        if k:
            points.append((begin, levels[k - 1]))
            points.append((begin + RAMP, level))

    # stop on a whole number of steps with no breakpoint near the end, since ngspice has failed with a tiny last step
    step = time_step(band, fastest)
    stop = math.ceil((start + len(levels) * dwell) / step) * step
    pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)

    # ramp the supply so that the operating point is all zero and the ring starts from rest
    lines = [
        "* ring bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vsup vdd 0 pwl(0 0 0.5n {vdd})",
        "vss vss 0 0",
        "vring vdd vdd_ring 0",
        "vbuf vdd vdd_buf 0",
        "",
        "* control source, loaded like the loop filter",
        f"vctl vctl_src 0 pwl({pwl})",
        "rctl vctl_src vctrl 200",
        "cctl vctrl vss 2.2p",
        "",
        "* band and modulus drivers, routed as in pll_analog",
    ]
    for name, level in [(f"b{k}", bit) for k, bit in enumerate(bits)] + [(f"p{k}", bit) for k, bit in enumerate(pdiv)]:
        lines += [
            f"v{name} {name}_in 0 {'{vdd}' if level else 0}",
            f"xd{name}a {name}_in vss vss vdd vdd {name}_n sky130_fd_sc_hd__inv_1",
            f"xd{name}b {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_2",
            f"cw_{name}_n {name}_n vss 1f",
            f"cw_{name} {name} vss 5f",
        ]
    lines += [
        "",
        "* ring, buffer and loads as in pll_analog",
        "xring vdd_ring vss vctrl b0 b1 b2 b3 osc ring_osc",
        "xbuf vdd_buf vss osc fout ring_buffer",
        "xdiv vdd vss fout p0 p1 p2 div_out divider",
        "xclk fout vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        "cw_osc osc vss 2f",
        "cw_fout fout vss 10f",
        "cw_div_out div_out vss 3f",
        "",
        "* clock output load, a fabric clock root",
        "xload clk vss vss vdd vdd clk_l sky130_fd_sc_hd__clkinv_4",
        "cload clk_l vss 20f",
        "",
        f".options {OPTIONS}",
        ".control",
        "set num_threads=1",
        "save v(fout) i(vring) i(vbuf)",
        f"tran {step:.6e} {stop:.9e} 0 {step:.6e}",
        f"wrdata {data} v(fout) i(vring) i(vbuf)",
        ".endc",
        ".end",
    ]
    text = "\n".join(lines) + "\n"

    # add the kit cells that neither the header nor the netlist defines
    missing = kitcells.missing_cells([Path(header).read_text(), Path(netlist).read_text(), text])
    if missing:
        text = text.replace(".control", kitcells.extract(missing) + ".control", 1)
    return text


class AboveBound(edges.MeasurementError):
    """A band ran faster than the bound that set its time step."""


def staircase(header, netlist, folder, band, levels, vdd, fastest=None, slowest=None):
    """Frequency (Hz), ring and buffer power (W), and output rise and fall (s) at each vctrl level.

    fastest and slowest bound the band's frequency at this corner and set the time step and the
    measuring time; without them the bounds cover every corner.
    """
    folder = Path(folder)
    name = f"ring_band{band:02d}"
    data = folder / f"{name}.dat"

    # remove the last waveform so that a run that writes none fails
    data.unlink(missing_ok=True)
    text = deck(header, netlist, band, list(levels), data.name, fastest, slowest)

    # run and time the deck
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"ring: band {band} run took {cpu:.1f} s CPU", file=sys.stderr)

    # measure each step after it settles
    time, (fout, iring, ibuf) = spice.read_columns(data)
    results = []
    measure = measure_time(band, slowest)
    start = start_time(band, slowest)
    for k in range(len(levels)):
        begin = start + k * (SETTLE + measure) + SETTLE
        end = begin + measure
        frequency = edges.frequency(time, fout, 0.2 * vdd, 0.8 * vdd, begin, end)
        if fastest and frequency > fastest:
            raise AboveBound(f"band {band} runs at {frequency / 1e9:.3f} GHz, above its "
                                         f"{fastest / 1e9:.3f} GHz bound, so the time step is too coarse")
        inside = (time >= begin) & (time <= end)
        ring_power = vdd * np.trapezoid(iring[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        buffer_power = vdd * np.trapezoid(ibuf[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        rise, fall = edges.transitions(time, fout, 0.2 * vdd, 0.8 * vdd, begin, end)
        results.append((frequency, ring_power, buffer_power, rise, fall))
    return results


def ring_frequency(header, netlist, folder, band, vctrl, vdd=None):
    """Ring frequency in Hz at one band and control voltage."""
    vdd = spice.corner()[1]["vdd"] if vdd is None else vdd
    return staircase(header, netlist, folder, band, [vctrl], vdd)[0][0]


def preset(header, netlist, folder, target, vdd=None):
    """Band nearest mid-window for a target frequency in Hz, and the vctrl that gives it."""
    vdd = spice.corner()[1]["vdd"] if vdd is None else vdd
    middle = 0.5 * vdd

    # search bands at mid-window, frequency falls as the code rises
    low, high = 0, BANDS - 1
    measured = {}
    while low <= high:
        band = (low + high) // 2
        measured[band] = ring_frequency(header, netlist, folder, band, middle, vdd)
        if measured[band] > target:
            low = band + 1
        else:
            high = band - 1
    for band in (low - 1, low):
        if 0 <= band < BANDS and band not in measured:
            measured[band] = ring_frequency(header, netlist, folder, band, middle, vdd)
    band = min(measured, key=lambda b: abs(np.log(measured[b] / target)))

    # interpolate vctrl across the band
    levels = window(vdd)
    found = [r[0] for r in staircase(header, netlist, folder, band, levels, vdd)]
    return band, control_for(levels, found, target)


def control_for(levels, found, target):
    """The vctrl that gives the target frequency, by linear interpolation over one band."""
    levels = np.asarray(levels, dtype=float)
    found = np.asarray(found, dtype=float)
    if levels.shape != found.shape or levels.size < 2:
        raise ValueError("need matching vctrl levels and frequencies, at least two")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(found) <= 0):
        raise ValueError("frequency must rise with vctrl across the band")
    if not found[0] <= target <= found[-1]:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside {found[0] / 1e9:.3f} to {found[-1] / 1e9:.3f} GHz")
    return float(np.interp(target, found, levels))


def overlap_pct(first, second):
    """Overlap of two bands as a share of the narrower, each given as (fmin, fmax)."""
    shared = min(first[1], second[1]) - max(first[0], second[0])
    narrower = min(first[1] - first[0], second[1] - second[0])
    if narrower <= 0:
        raise ValueError("a band has no width")
    return 100.0 * shared / narrower


def overlap_min_pct(spans):
    """Least overlap of neighbouring bands, spans listed in band order."""
    if len(spans) < 2:
        raise ValueError("need at least two bands")
    return min(overlap_pct(spans[k], spans[k + 1]) for k in range(len(spans) - 1))


def segment_spans(levels, curves, vdd):
    """Each band's (fmin, fmax) between vdd/3 and 2*vdd/3, both of which must be control points."""
    levels = np.asarray(levels, dtype=float)
    ends = []
    for end in segment(vdd):
        match = np.nonzero(np.abs(levels - end) < 1e-6)[0]
        if match.size != 1:
            raise ValueError(f"{end:.4f} V is not one of the control points")
        ends.append(int(match[0]))
    spans = []
    for found in curves:
        inside = np.asarray(found, dtype=float)[ends[0]:ends[1] + 1]
        if inside.size != ends[1] - ends[0] + 1:
            raise ValueError("a band has fewer frequencies than control points")
        spans.append((float(inside.min()), float(inside.max())))
    return spans


def overlap_segment_min_pct(levels, curves, vdd):
    """Least overlap of neighbouring bands between vdd/3 and 2*vdd/3, as a share of the narrower."""
    return overlap_min_pct(segment_spans(levels, curves, vdd))


def local_gains(levels, found):
    """Local gain (df/dV)/f at each control point, in 1/V."""
    levels = np.asarray(levels, dtype=float)
    found = np.asarray(found, dtype=float)
    return np.gradient(found, levels) / found


def write_table(path, corner, levels, curves):
    """The frequency of every band at every control point, one row a point."""
    lines = [f"# written by the ring bench at {corner}", ",".join(COLUMNS)]
    for band, found in enumerate(curves):
        if len(found) != len(levels):
            raise ValueError(f"band {band} has {len(found)} frequencies for {len(levels)} control points")
        lines += [f"{band},{level:.4f},{frequency:.6e}" for level, frequency in zip(levels, found)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Corner line, control points and band curves of a ring table; a garbled table raises ValueError."""
    rows = Path(path).read_text().splitlines()
    if len(rows) < 3 or not rows[0].startswith("# written by the ring bench at "):
        raise ValueError(f"{path} does not begin with the ring bench's corner line")
    if rows[1].split(",") != list(COLUMNS):
        raise ValueError(f"{path}: columns are {rows[1]!r}, not {','.join(COLUMNS)}")

    # parse every row, no blank or short line allowed
    points = {}
    for number, row in enumerate(rows[2:], start=3):
        fields = row.split(",")
        try:
            band, level, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise ValueError(f"{path} line {number}: cannot read {row!r}") from None
        if len(fields) != 3 or not (np.isfinite(level) and np.isfinite(frequency)) or frequency <= 0:
            raise ValueError(f"{path} line {number}: bad row {row!r}")
        points.setdefault(band, []).append((level, frequency))

    # insist on every band at the same control points
    if sorted(points) != list(range(len(points))):
        raise ValueError(f"{path}: bands are {sorted(points)}, not 0 to {len(points) - 1}")
    levels = [level for level, _ in points[0]]
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"{path}: control points of band 0 do not rise")
    for band, pairs in points.items():
        if [level for level, _ in pairs] != levels:
            raise ValueError(f"{path}: band {band} is not given at the control points of band 0")
    return rows[0][len("# written by the ring bench at "):].strip(), np.array(levels), \
        [np.array([f for _, f in points[band]]) for band in range(len(points))]


def step_bands(run, count=BANDS):
    """The first count bands' staircases, band order, each band's time step set by the band before it.

    run(band, fastest, slowest) gives a band's staircase. A bank whose code does not slow the ring
    at every step makes a band run faster than the one before; that band is run again with the
    time step that covers every band at every corner, so its figures still count.
    """
    table = {}
    fastest, slowest = FASTEST, FIRST_SLOWEST
    for band in range(count):
        try:
            table[band] = run(band, fastest, slowest)
        except AboveBound as error:
            print(f"ring: {error}; running band {band} again at the step for {FASTEST / 1e9:.1f} GHz",
                  file=sys.stderr)
            table[band] = run(band, FASTEST, slowest)
        found = [r[0] for r in table[band]]
        fastest, slowest = max(found), min(found) / NEIGHBOUR_RATIO
        print(f"ring: band {band}: " + " ".join(f"{f / 1e9:.3f}" for f in found) + " GHz", file=sys.stderr)
    return table


def other_temperatures(temperature):
    """The ends of the range that the corner does not sit at, nearest first."""
    ends = [t for t in (COLDEST, HOTTEST) if abs(t - temperature) > 1e-6]
    if not COLDEST <= temperature <= HOTTEST:
        raise ValueError(f"{temperature} C lies outside {COLDEST:.0f} to {HOTTEST:.0f} C")
    return sorted(ends, key=lambda t: abs(t - temperature))


def retemper(header, temperature, path):
    """A copy of a corner header at another temperature; a header without one .temp line raises."""
    lines = Path(header).read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.lower().startswith(".temp ")]
    if len(found) != 1:
        raise ValueError(f"{header} holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def searched_band(levels, curves, vdd, target):
    """The band that band search keeps for a target: its counts at vdd/3 and 2 vdd/3 bracket the
    target, and of several the one whose bracket centre lies nearest; None when no band brackets it."""
    kept = []
    for band, (low, high) in enumerate(segment_spans(levels, curves, vdd)):
        if low <= target <= high:
            kept.append((abs(target - (low + high) / 2), band))
    return min(kept)[1] if kept else None


def held_span(ends, temperature, target):
    """Lowest and highest temperature (C) to which a band holds a target as the die drifts from the
    given temperature, with its window ends interpolated linearly between the simulated temperatures.

    ends maps each simulated temperature to the band's (fmin, fmax) across the whole window.
    """
    if temperature not in ends or len(ends) < 2:
        raise ValueError("need the window ends at the corner's temperature and at least one other")
    for t, (low, high) in ends.items():
        if not (np.isfinite(low) and np.isfinite(high)) or low <= 0 or high <= low:
            raise ValueError(f"window ends at {t} C are not a rising pair of frequencies")
    low, high = ends[temperature]
    if not low <= target <= high:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside the band at {temperature:g} C")

    # walk away from the corner, one simulated interval at a time
    reach = []
    for side in (-1, 1):
        path = sorted((t for t in ends if (t - temperature) * side >= 0), key=lambda t: abs(t - temperature))
        held = temperature
        for near, far in zip(path, path[1:]):
            margins = [(target - ends[near][0], target - ends[far][0]),
                       (ends[near][1] - target, ends[far][1] - target)]
            share = 1.0
            for start, end in margins:
                if end < 0:
                    share = min(share, start / (start - end))
            held = near + share * (far - near)
            if share < 1.0:
                break
        reach.append(held)
    return reach[0], reach[1]


def drift_spans(levels, curves, vdd, others, temperature, targets=DRIFT_TARGETS):
    """For each target, the band search's band at the corner and the span (C) over which it holds.

    others maps each other simulated temperature to {band: (fmin, fmax)}; a band search can't place a
    target, or a band with no figures at another temperature, raises.
    """
    rows = []
    for target in targets:
        band = searched_band(levels, curves, vdd, target)
        if band is None:
            raise ValueError(f"no band brackets {target / 1e9:.3f} GHz between vdd/3 and 2 vdd/3")
        ends = {temperature: (float(curves[band][0]), float(curves[band][-1]))}
        for t, spans in others.items():
            if band not in spans:
                raise ValueError(f"band {band} was not run at {t:g} C")
            ends[t] = spans[band]
        coldest, hottest = held_span(ends, temperature, target)
        rows.append((float(target), band, coldest, hottest))
    return rows


def drift_report(header, netlist, folder, levels, curves, vdd, temperature):
    """Run the bands that band search picks at the range's other ends and print band_drift_span."""
    others = {}
    bands = sorted({searched_band(levels, curves, vdd, t) for t in DRIFT_TARGETS} - {None})
    if not bands:
        raise ValueError("band search brackets none of the drift targets at this corner")
    ends = [MARGIN, vdd - MARGIN]
    for other in other_temperatures(temperature):
        place = Path(folder) / f"temp_{other:+.0f}"
        place.mkdir(parents=True, exist_ok=True)
        copy = retemper(header, other, place / "header.spice")
        print(f"ring: bands {bands[0]} to {bands[-1]} at {other:+.0f} C, window ends only", file=sys.stderr)
        spans = {}
        for band in bands:
            # bound the step by the corner's own curve, with room for the drift
            try:
                result = staircase(copy, netlist, place, band, ends, vdd, DRIFT_ROOM * max(curves[band]),
                                   min(curves[band]) / DRIFT_ROOM)
            except AboveBound as error:
                print(f"ring: {error}; running band {band} again at the step for {FASTEST / 1e9:.1f} GHz",
                      file=sys.stderr)
                result = staircase(copy, netlist, place, band, ends, vdd, FASTEST, min(curves[band]) / DRIFT_ROOM)
            found = [r[0] for r in result]
            spans[band] = (found[0], found[1])
            print(f"ring: band {band} at {other:+.0f} C: {found[0] / 1e9:.3f} to {found[1] / 1e9:.3f} GHz",
                  file=sys.stderr)
        others[other] = spans

    # each target's held span, interpolated linearly between the simulated temperatures
    rows = drift_spans(levels, curves, vdd, others, temperature)
    for target, band, coldest, hottest in rows:
        print(f"ring: {target / 1e9:.3f} GHz in band {band} holds from {coldest:+.1f} to {hottest:+.1f} C",
              file=sys.stderr)
    worst = min(rows, key=lambda row: row[3] - row[2])
    print(f"drift_span_min_c = {worst[3] - worst[2]:.1f}")
    print(f"drift_span_worst_target_ghz = {worst[0] / 1e9:.4f}")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Ring oscillator band bench")
    parser.add_argument("--bands", type=int, choices=range(2, BANDS + 1), metavar="N",
                        help="run only the first N bands, at the two hold levels, for their overlap")
    return parser.parse_args(argv)


def hold_overlap(header, netlist, folder, vdd, count):
    """Least overlap of the first count bands, each run at the hold levels alone."""
    levels = np.array(segment(vdd))

    def run(band, fastest, slowest):
        return staircase(header, netlist, folder, band, levels, vdd, fastest, slowest)

    table = step_bands(run, count)
    curves = [np.array([r[0] for r in table[band]]) for band in range(count)]
    for band, found in enumerate(curves):
        print(f"band{band:02d}_third_ghz = {found[0] / 1e9:.4f}")
        print(f"band{band:02d}_two_thirds_ghz = {found[1] / 1e9:.4f}")
    print(f"overlap_segment_min_pct = {overlap_segment_min_pct(levels, curves, vdd):.2f}")


def main(argv=None):
    options = arguments(argv)
    header, netlist = spice.signoff_inputs()
    name, corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ring"))
    levels = window(vdd)
    low, high = segment(vdd)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ring: corner {name}, vctrl " + " ".join(f"{v:.3f}" for v in levels) + " V", file=sys.stderr)

    # Run the first bands at the hold levels alone when asked, a short bench for their overlap
    if options.bands:
        print(f"ring: bands 0 to {options.bands - 1} at {low:.3f} and {high:.3f} V only", file=sys.stderr)
        hold_overlap(header, netlist, folder, vdd, options.bands)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        used = (used.ru_utime + used.ru_stime) - (started.ru_utime + started.ru_stime)
        print(f"ring: {used:.0f} s CPU at {name}", file=sys.stderr)
        print(f"cpu_s = {used:.1f}")
        return

    # step every band across the window, each band bounded by the one before
    def run(band, fastest, slowest):
        return staircase(header, netlist, folder, band, levels, vdd, fastest, slowest)

    table = step_bands(run)
    curves = [np.array([r[0] for r in table[band]]) for band in range(BANDS)]
    write_table(folder / TABLE, name, levels, curves)

    # report each band
    spans = []
    gains = []
    ends = [int(np.argmin(np.abs(levels - v))) for v in (low, high)]
    middle = int(np.argmin(np.abs(levels - 0.5 * vdd)))
    for band, found in enumerate(curves):
        slopes = np.gradient(found, levels)
        gains.append(slopes / found)
        spans.append((found.min(), found.max()))
        print(f"band{band:02d}_fmin_ghz = {found[0] / 1e9:.4f}")
        print(f"band{band:02d}_fmax_ghz = {found[-1] / 1e9:.4f}")
        print(f"band{band:02d}_kvco_ghz_per_v = {slopes[middle] / 1e9:.4f}")
        print(f"band{band:02d}_kvco_norm_per_v = {gains[-1][middle]:.4f}")
    gains = np.array(gains)

    print(f"f_lowest_ghz = {curves[BANDS - 1][0] / 1e9:.4f}")
    print(f"f_highest_ghz = {curves[0][-1] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap_min_pct(spans):.2f}")
    print(f"overlap_segment_min_pct = {overlap_segment_min_pct(levels, curves, vdd):.2f}")
    print(f"kvco_norm_min_per_v = {gains.min():.4f}")
    print(f"kvco_norm_max_per_v = {gains.max():.4f}")
    print(f"kvco_norm_third_min_per_v = {gains[:, ends[0]].min():.4f}")
    print(f"kvco_norm_third_max_per_v = {gains[:, ends[0]].max():.4f}")
    print(f"kvco_norm_two_thirds_min_per_v = {gains[:, ends[1]].min():.4f}")
    print(f"kvco_norm_two_thirds_max_per_v = {gains[:, ends[1]].max():.4f}")

    # report power at 1.2 GHz in the band nearest mid-window
    target = 1.2e9
    candidates = [b for b in range(BANDS) if spans[b][0] <= target <= spans[b][1]]
    if candidates:
        band = min(candidates, key=lambda b: abs(np.log(curves[b][middle] / target)))
        ring = np.interp(target, curves[band], [r[1] for r in table[band]])
        buffer = np.interp(target, curves[band], [r[2] for r in table[band]])
        print(f"ring_mw_1g2 = {ring * 1e3:.4f}")
        print(f"buffer_mw_1g2 = {buffer * 1e3:.4f}")

    # report the slowest output edges, 20 to 80 %
    print(f"buffer_rise_max_ps = {max(r[3] for b in table.values() for r in b) * 1e12:.2f}")
    print(f"buffer_fall_max_ps = {max(r[4] for b in table.values() for r in b) * 1e12:.2f}")

    drift_report(header, netlist, folder, levels, curves, vdd, corner["temp"])

    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)
    print(f"ring: {used:.0f} s CPU at {name}", file=sys.stderr)
    print(f"cpu_s = {used:.1f}")


if __name__ == "__main__":
    main()
