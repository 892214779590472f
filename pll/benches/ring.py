"""Ring oscillator band bench"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from pll import edges, kitcells, spice

MARGIN = 0.5
POINTS = 5
BANDS = 16
START = 2e-9
SETTLE = 8e-9
CYCLES = 6
STEPS_PER_CYCLE = 50
FASTEST = 3.0e9
SLOWEST = 0.29e9
BANK_RATIO = 3.5
RAMP = 0.2e-9
MODULUS = 10


def window(vdd):
    return np.linspace(MARGIN, vdd - MARGIN, POINTS)


def guess(band, fastest):
    """Frequency of a band scaled from that of band 0, by the bank ratio."""
    return fastest / (1 + (BANK_RATIO - 1) * band / (BANDS - 1))


def time_step(band):
    return 1 / (STEPS_PER_CYCLE * guess(band, FASTEST))


def measure_time(band):
    """Long enough for CYCLES periods at the band's slowest over every corner."""
    return CYCLES / guess(band, SLOWEST * BANK_RATIO)


def deck(header, netlist, band, levels, data):
    bits = [(band >> k) & 1 for k in range(4)]
    pdiv = [((MODULUS - 8) >> k) & 1 for k in range(3)]
    dwell = SETTLE + measure_time(band)

    # build the vctrl staircase
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        begin = START + k * dwell
        if k:
            points.append((begin, levels[k - 1]))
            points.append((begin + RAMP, level))

    # stop on a whole number of steps with no breakpoint near the end, since ngspice has failed with a tiny last step
    step = time_step(band)
    stop = math.ceil((START + len(levels) * dwell) / step) * step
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
        "* band and modulus drivers",
    ]
    for name, level in [(f"b{k}", bit) for k, bit in enumerate(bits)] + [(f"p{k}", bit) for k, bit in enumerate(pdiv)]:
        lines += [
            f"v{name} {name}_in 0 {'{vdd}' if level else 0}",
            f"xd{name}a {name}_in vss vss vdd vdd {name}_n sky130_fd_sc_hd__inv_1",
            f"xd{name}b {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_2",
        ]
    lines += [
        "",
        "* ring, buffer and loads",
        "xring vdd_ring vss vctrl b0 b1 b2 b3 osc ring_osc",
        "xbuf vdd_buf vss osc fout ring_buffer",
        "xdiv vdd vss fout p0 p1 p2 div_out divider",
        "xclk fout vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        "cw_osc osc vss 2f",
        "cw_fout fout vss 10f",
        "cw_clk clk vss 20f",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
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


def staircase(header, netlist, folder, band, levels, vdd):
    """Frequency (Hz), ring and buffer power (W), and output rise and fall (s) at each vctrl level."""
    folder = Path(folder)
    name = f"ring_band{band:02d}"
    data = folder / f"{name}.dat"

    # remove the last waveform so that a run that writes none fails
    data.unlink(missing_ok=True)
    text = deck(header, netlist, band, list(levels), data.name)

    # run and time the deck
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"ring: band {band} run took {cpu:.1f} s CPU", file=sys.stderr)

    # measure each step after it settles
    time, (fout, iring, ibuf) = spice.read_columns(data)
    results = []
    measure = measure_time(band)
    for k in range(len(levels)):
        begin = START + k * (SETTLE + measure) + SETTLE
        end = begin + measure
        frequency = edges.frequency(time, fout, 0.2 * vdd, 0.8 * vdd, begin, end)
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


def main():
    header, netlist = spice.signoff_inputs()
    name, corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ring"))
    levels = window(vdd)
    print(f"ring: corner {name}, vctrl {levels[0]:.2f} to {levels[-1]:.2f} V", file=sys.stderr)

    # step every band across the window
    table = {}
    for band in range(BANDS):
        table[band] = staircase(header, netlist, folder, band, levels, vdd)
        found = [r[0] / 1e9 for r in table[band]]
        print(f"ring: band {band}: " + " ".join(f"{f:.3f}" for f in found) + " GHz", file=sys.stderr)

    # report each band
    spans = []
    gains = []
    for band in range(BANDS):
        found = np.array([r[0] for r in table[band]])
        slopes = np.gradient(found, levels)
        gains.extend(slopes / found)
        middle = POINTS // 2
        spans.append((found.min(), found.max()))
        print(f"band{band:02d}_fmin_ghz = {found[0] / 1e9:.4f}")
        print(f"band{band:02d}_fmax_ghz = {found[-1] / 1e9:.4f}")
        print(f"band{band:02d}_kvco_ghz_per_v = {slopes[middle] / 1e9:.4f}")
        print(f"band{band:02d}_kvco_norm_per_v = {slopes[middle] / found[middle]:.4f}")

    print(f"f_lowest_ghz = {table[BANDS - 1][0][0] / 1e9:.4f}")
    print(f"f_highest_ghz = {table[0][-1][0] / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap_min_pct(spans):.2f}")
    print(f"kvco_norm_min_per_v = {min(gains):.4f}")
    print(f"kvco_norm_max_per_v = {max(gains):.4f}")

    # report power at 1.2 GHz in the band nearest mid-window
    target = 1.2e9
    candidates = [b for b in range(BANDS) if spans[b][0] <= target <= spans[b][1]]
    if candidates:
        band = min(candidates, key=lambda b: abs(np.log(table[b][POINTS // 2][0] / target)))
        found = np.array([r[0] for r in table[band]])
        ring = np.interp(target, found, [r[1] for r in table[band]])
        buffer = np.interp(target, found, [r[2] for r in table[band]])
        print(f"ring_mw_1g2 = {ring * 1e3:.4f}")
        print(f"buffer_mw_1g2 = {buffer * 1e3:.4f}")

    # report the slowest output edges, 20 to 80 %
    print(f"buffer_rise_max_ps = {max(r[3] for b in table.values() for r in b) * 1e12:.2f}")
    print(f"buffer_fall_max_ps = {max(r[4] for b in table.values() for r in b) * 1e12:.2f}")


if __name__ == "__main__":
    main()
