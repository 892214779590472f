"""Phase detector bench"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from pll import measure, spice

PERIOD = 10e-9
FIRST = 5e-9
EDGE = 50e-12
STEP = 2e-12
LOAD = "5f"

# fb offset in each reference cycle, s (positive: fb late)
OFFSETS = [0, 1e-9, -1e-9, 5e-12, -5e-12, 5e-12, -5e-12, 2e-12, -2e-12, 0]
SMALL = (5e-12, 2e-12)


def clock(times, vdd):
    """PWL of rising edges at the given times, high for half a period, inverted for the driver."""
    points = [(0.0, vdd)]
    for t in times:
        points += [(t - EDGE / 2, vdd), (t + EDGE / 2, 0.0),
                   (t + PERIOD / 2 - EDGE / 2, 0.0), (t + PERIOD / 2 + EDGE / 2, vdd)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def deck(header, netlist, vdd, stop):
    ref_times = FIRST + PERIOD * np.arange(len(OFFSETS))
    fb_times = ref_times + np.array(OFFSETS)
    lines = [
        "* phase detector bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vsup vdd 0 {vdd}",
        "vdut vdd vdd_pfd 0",
        "vss vss 0 0",
        "",
        "* clock drivers",
        f"vref ref_src 0 pwl({clock(ref_times, vdd)})",
        f"vfb fb_src 0 pwl({clock(fb_times, vdd)})",
        "xdref ref_src vss vss vdd vdd ref_d sky130_fd_sc_hd__inv_2",
        "xdfb fb_src vss vss vdd vdd fb_d sky130_fd_sc_hd__inv_2",
        "rref ref_d ref 100",
        "rfb fb_d fb 100",
        "cw_ref ref vss 3f",
        "cw_fb fb vss 3f",
        "",
        "* detector and pump switch loads",
        "xpfd vdd_pfd vss ref fb up upb dn dnb pfd",
        f"cup up vss {LOAD}",
        f"cupb upb vss {LOAD}",
        f"cdn dn vss {LOAD}",
        f"cdnb dnb vss {LOAD}",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
        "wrdata pfd.dat v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vdut) v(xpfd.upq) v(xpfd.dnq) v(xpfd.rstb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ref_times


def pulses(time, wave, threshold, begin, end):
    """Rise and fall times of the one pulse inside a window."""
    inside = (time >= begin) & (time <= end)
    rises = measure.crossings(time[inside], wave[inside], threshold, "rising")
    falls = measure.crossings(time[inside], wave[inside], threshold, "falling")
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise measure.MeasureError(f"expected one pulse between {begin * 1e9:.2f} and {end * 1e9:.2f} ns, "
                                   f"found {rises.size} rises and {falls.size} falls")
    return rises[0], falls[0]


def main():
    header, netlist = spice.signoff_inputs()
    name, corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pfd"))
    stop = FIRST + PERIOD * len(OFFSETS)
    print(f"pfd: corner {name}, {len(OFFSETS)} reference cycles", file=sys.stderr)

    # run the offset pattern
    text, ref_times = deck(header, netlist, vdd, stop)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, "pfd")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"pfd: run took {cpu:.1f} s CPU", file=sys.stderr)
    time, (ref, fb, up, upb, dn, dnb, idut, upq, dnq, rstb) = spice.read_columns(folder / "pfd.dat")
    half = vdd / 2
    ref_edges = measure.crossings(time, ref, half)
    fb_edges = measure.crossings(time, fb, half)
    if ref_edges.size != len(OFFSETS) or fb_edges.size != len(OFFSETS):
        raise measure.MeasureError(f"{ref_edges.size} ref and {fb_edges.size} fb edges, {len(OFFSETS)} driven")

    # measure each cycle
    overlap, clock_to_up, clock_to_dn, skew, heights, reset_delay = [], [], [], [], [], []
    order_errors = 0
    difference = {}
    for k, offset in enumerate(OFFSETS[1:], start=1):
        begin, end = ref_times[k] - 2.5e-9, ref_times[k] + 5e-9
        up_rise, up_fall = pulses(time, up, half, begin, end)
        dn_rise, dn_fall = pulses(time, dn, half, begin, end)
        upb_fall, upb_rise = pulses(time, vdd - upb, half, begin, end)
        dnb_fall, dnb_rise = pulses(time, vdd - dnb, half, begin, end)
        overlap.append(min(up_fall, dn_fall) - max(up_rise, dn_rise))
        upq_rise, _ = pulses(time, upq, half, begin, end)
        dnq_rise, _ = pulses(time, dnq, half, begin, end)
        reset_fall, _ = pulses(time, vdd - rstb, half, begin, end)
        reset_delay.append(reset_fall - max(upq_rise, dnq_rise))
        skew += [up_rise - upb_fall, up_fall - upb_rise, dn_rise - dnb_fall, dn_fall - dnb_rise]
        if offset > 0.5e-9:
            clock_to_up.append(up_rise - ref_edges[k])
        if offset < -0.5e-9:
            clock_to_dn.append(dn_rise - fb_edges[k])
        difference.setdefault(offset, []).append((up_fall - up_rise) - (dn_fall - dn_rise))
        if abs(offset) in SMALL:
            order_errors += int(np.sign(dn_rise - up_rise) != np.sign(offset))
            heights += [np.interp((up_rise + up_fall) / 2, time, up) / vdd,
                        np.interp((dn_rise + dn_fall) / 2, time, dn) / vdd]
        print(f"pfd: cycle {k} offset {offset * 1e12:+.0f} ps, up {(up_fall - up_rise) * 1e12:.1f} ps, "
              f"dn {(dn_fall - dn_rise) * 1e12:.1f} ps", file=sys.stderr)

    # average power over whole cycles
    inside = (time >= ref_times[1]) & (time <= ref_times[-1])
    power = vdd * np.trapezoid(idut[inside], time[inside]) / (ref_times[-1] - ref_times[1])

    print(f"reset_delay_ps = {np.mean(reset_delay) * 1e12:.2f}")
    print(f"overlap_ps = {max(overlap) * 1e12:.2f}")
    print(f"overlap_min_ps = {min(overlap) * 1e12:.2f}")
    print(f"ref_to_up_ps = {max(clock_to_up) * 1e12:.2f}")
    print(f"fb_to_dn_ps = {max(clock_to_dn) * 1e12:.2f}")
    print(f"complement_skew_ps = {max(np.abs(skew)) * 1e12:.2f}")
    for small in SMALL:
        gain = (np.mean(difference[small]) - np.mean(difference[-small])) / (2 * small)
        print(f"gain_{small * 1e12:.0f}ps = {gain:.3f}")
    print(f"zero_width_difference_ps = {np.mean(difference[0]) * 1e12:.2f}")
    print(f"small_order_errors = {order_errors}")
    print(f"small_pulse_height_min_pct = {100 * min(heights):.1f}")
    print(f"power_uw = {abs(power) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
