"""Divider bench"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from pll import kitcells, spice
from pll.measure import MeasureError, crossings

F_IN = 1.35e9
P_DELAY = 1.5e-9
CYCLES_EACH = 3
SEQUENCE = [m for m in range(8, 16) for _ in range(CYCLES_EACH)] + [8, 15, 9, 14, 8, 13]
DRIVERS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")


def bits(modulus):
    if not 8 <= modulus <= 15:
        raise ValueError(f"modulus {modulus} is outside 8 to 15")
    return [(modulus - 8) >> k & 1 for k in range(3)]


def count_between(input_edges, output_edges, period):
    """Input edges counted in each interval between consecutive output edges.

    The interval ends are moved to half way between input edges so that a constant
    input-to-output latency never puts an end on an input edge.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if len(input_edges) < 2 or len(output_edges) < 2:
        raise MeasureError("too few edges to count")
    if np.any(np.diff(input_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise MeasureError("edges are not in time order")
    spacing = np.diff(input_edges)
    if np.any(np.abs(spacing - period) > 0.25 * period):
        raise MeasureError("input edges are not evenly spaced at the given period")

    # shift every output edge by the same amount, to the middle of its input interval
    phase = np.array([(t - input_edges[input_edges <= t][-1]) if np.any(input_edges <= t) else np.nan
                      for t in output_edges])
    if np.all(np.isnan(phase)):
        raise MeasureError("no output edge follows an input edge")
    shift = np.nanmedian(phase) - 0.5 * period
    ends = output_edges - shift
    if ends[0] < input_edges[0] or ends[-1] > input_edges[-1] + period:
        raise MeasureError("output edges lie outside the input record")
    return [int(np.sum((input_edges > a) & (input_edges <= b))) for a, b in zip(ends[:-1], ends[1:])]


def high_times(time, wave, level):
    rises = crossings(time, wave, level)
    falls = crossings(time, wave, level, "falling")
    widths = []
    for start in rises:
        after = falls[falls > start]
        if len(after):
            widths.append(after[0] - start)
    if not widths:
        raise MeasureError("no complete high pulse")
    return np.array(widths)


def kit_cells(folder):
    """Kit inverters for the drivers, copied from the kit library."""
    try:
        cells = kitcells.extract(list(DRIVERS))
    except KeyError as error:
        raise MeasureError(str(error)) from None
    path = Path(folder) / "drivers.spice"
    path.write_text("* kit drivers\n" + cells)
    return path


def p_wave(schedule, bit, vdd, edge=60e-12):
    """PWL points of the driver input for one p bit (the driver inverts)."""
    def level(modulus):
        return vdd * (1 - bits(modulus)[bit])

    points = [(0.0, level(schedule[0][1]))]
    for when, modulus in schedule[1:]:
        points.append((when, points[-1][1]))
        points.append((when + edge, level(modulus)))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(header, netlist, drivers, vdd, schedule, stop, wave_file):
    period = 1 / F_IN
    lines = ["* divider bench", f'.include "{header}"', f'.include "{netlist}"', f'.include "{drivers}"',
             ".options method=trap", "vsupply vdd 0 {vdd}", "vdivider vdd_div 0 {vdd}",
             f"vclock clock_src 0 pulse(0 {{vdd}} {period / 4:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})",
             "rclock clock_src clock_r 100",
             "xclock clock_r 0 0 vdd vdd fin sky130_fd_sc_hd__inv_4"]

    # drive p through kit inverters
    for bit in range(3):
        lines += [f"vp{bit} p{bit}_src 0 pwl({p_wave(schedule, bit, vdd)})",
                  f"rp{bit} p{bit}_src p{bit}_r 100",
                  f"xp{bit} p{bit}_r 0 0 vdd vdd p{bit} sky130_fd_sc_hd__inv_2"]

    # load out like the DTC input
    lines += ["xdut vdd_div 0 fin p0 p1 p2 out divider",
              "cload out 0 5f",
              "xload out 0 0 vdd vdd load_n sky130_fd_sc_hd__inv_1",
              f".tran 10p {stop:.6e}",
              ".control", "run",
              f"wrdata {wave_file} v(fin) v(out) v(p0) v(p1) v(p2)",
              f"meas tran idiv avg i(vdivider) from={stop / 4:.6e} to={stop:.6e}",
              "print idiv",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    started = cpu_seconds()
    header, netlist = spice.signoff_inputs()
    corner, settings = spice.corner()
    vdd = settings["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build/divider"))
    folder.mkdir(parents=True, exist_ok=True)
    drivers = kit_cells(folder)
    period = 1 / F_IN
    print(f"divider bench at {corner}, {vdd} V, {F_IN / 1e9:.2f} GHz input", flush=True)

    # find the out phase with p held at the first modulus
    settle = 40 * period
    first = [(0.0, SEQUENCE[0])]
    spice.run(deck(header, netlist, drivers, vdd, first, settle, "start.dat"), folder, "divider_start")
    time_s, (fin, out, *_) = spice.read_columns(folder / "start.dat")
    out_edges = crossings(time_s, out, vdd / 2)
    if len(out_edges) < 3:
        raise MeasureError("out did not toggle in the start-up run")
    anchor = out_edges[-2]
    print(f"start-up run done, out rises at {anchor * 1e9:.3f} ns", flush=True)

    # schedule p 1.5 ns after each expected out edge
    schedule = [(0.0, SEQUENCE[0])]
    expected_edges = [anchor]
    for modulus in SEQUENCE:
        schedule.append((expected_edges[-1] + P_DELAY, modulus))
        expected_edges.append(expected_edges[-1] + modulus * period)
    stop = expected_edges[-1] + 4 * period
    text = spice.run(deck(header, netlist, drivers, vdd, schedule, stop, "waves.dat"), folder, "divider")
    time_w, columns = spice.read_columns(folder / "waves.dat")
    fin, out, p_bits = columns[0], columns[1], columns[2:5]
    print("main run done", flush=True)

    # count input edges between out edges
    fin_edges = crossings(time_w, fin, vdd / 2)
    out_edges = crossings(time_w, out, vdd / 2)
    out_edges = out_edges[out_edges >= anchor - 0.25 * period]
    if len(out_edges) < len(SEQUENCE) + 1:
        raise MeasureError(f"only {len(out_edges)} out edges after the anchor, {len(SEQUENCE) + 1} expected")
    counts = count_between(fin_edges, out_edges[:len(SEQUENCE) + 1], period)

    # check where p really changed
    lags = []
    for bit in range(3):
        for edge in ("rising", "falling"):
            for t in crossings(time_w, p_bits[bit], vdd / 2, edge):
                before = out_edges[out_edges < t]
                if len(before):
                    lags.append(t - before[-1])
    if not lags:
        raise MeasureError("p never changed")

    # judge each modulus
    right = {m: [] for m in range(8, 16)}
    for modulus, counted in zip(SEQUENCE, counts):
        right[modulus].append(counted == modulus)
        print(f"cycle of {modulus}: counted {counted}", flush=True)
    widths = high_times(time_w, out, vdd / 2)
    power = -spice.values(text).get("idiv", float("nan")) * vdd
    if not np.isfinite(power):
        raise MeasureError("divider supply current not measured")

    for modulus in range(8, 16):
        print(f"m{modulus:02d}_ok = {int(all(right[modulus]) and len(right[modulus]) >= 2)}")
    print(f"moduli_counted = {sum(all(v) and len(v) >= 2 for v in right.values())}")
    print(f"out_width_min_ns = {widths.min() * 1e9:.4f}")
    print(f"p_lag_min_ns = {min(lags) * 1e9:.4f}")
    print(f"p_lag_max_ns = {max(lags) * 1e9:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
