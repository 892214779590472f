"""Divider bench"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from pll import kitcells, spice
from pll.measure import MeasureError, crossings

F_IN = 1.35e9
F_TOP = 2.95e9
SWEEP_STEPS = 6
# Slow enough that the latency is under one period, fast enough for the slowest cell's dynamic latches
F_LATENCY = 0.4e9
P_DELAY = 1.5e-9
STEP = 10e-12
SPREAD = 0.3
CYCLES_EACH = 2
SEQUENCE = [m for m in range(8, 16) for _ in range(CYCLES_EACH)] + [8, 15, 9, 14, 8, 13, 12, 11, 10, 9, 8]
# Modulus changes whose out edges must land alike: the range ends both ways, and each N to N + 1 and
# back with the steady counts between, as a fractional word uses them.
CHANGES = ([(8, 15), (15, 8)] + [change for n in range(8, 13) for change in ((n, n + 1), (n + 1, n))]
           + [(n, n) for n in range(8, 14)])
DRIVERS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4")


class CountError(MeasureError):
    """out gave too few edges to count, which the sweep takes as a miscount"""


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


def high_times(time, wave, level, start=-np.inf):
    """Widths of the high pulses that rise at or after start."""
    rises = crossings(time, wave, level)
    rises = rises[rises >= start]
    falls = crossings(time, wave, level, "falling")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            widths.append(after[0] - rise)
    if not widths:
        raise MeasureError("no complete high pulse")
    return np.array(widths)


def launch_delays(input_edges, output_edges, guess, spread):
    """Delay of each output edge from the input edge that launched it.

    Edges alone fix a delay only to within whole input periods, so the launching edge is taken
    as the input edge nearest to the output edge less guess, and every delay must lie within
    spread of guess.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.ndim != 1 or output_edges.ndim != 1 or len(input_edges) < 2 or len(output_edges) < 1:
        raise MeasureError("too few edges for a delay")
    if not (np.all(np.isfinite(input_edges)) and np.all(np.isfinite(output_edges))):
        raise MeasureError("edges hold NaN or infinite values")
    if np.any(np.diff(input_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise MeasureError("edges are not in time order")
    if not (math.isfinite(guess) and math.isfinite(spread) and spread > 0):
        raise MeasureError("the delay guess and its spread must be finite, the spread positive")
    if spread >= 0.5 * np.median(np.diff(input_edges)):
        raise MeasureError("a spread of half an input period or more cannot pick one input edge")

    # pick the input edge nearest to each output edge less the guess
    target = output_edges - guess
    if target[0] < input_edges[0] - spread or target[-1] > input_edges[-1] + spread:
        raise MeasureError("an output edge has no launching edge inside the input record")
    after = np.clip(np.searchsorted(input_edges, target), 1, len(input_edges) - 1)
    nearest = np.where(target - input_edges[after - 1] < input_edges[after] - target, after - 1, after)
    delays = output_edges - input_edges[nearest]
    worst = np.max(np.abs(delays - guess))
    if worst > spread:
        raise MeasureError(f"a delay lies {worst * 1e12:.0f} ps from {guess * 1e12:.0f} ps, "
                           f"beyond the {spread * 1e12:.0f} ps that fixes its launching edge")
    return delays


def change_delays(sequence, launch):
    """Mean delay of the out edges after each modulus change, keyed (modulus before, modulus counted).

    launch holds one delay an out edge, the first at the anchor before sequence starts, so the edge
    k + 1 ends the count of sequence[k]. The anchor and the first count follow the start-up run and
    carry no change.
    """
    launch = np.asarray(launch, dtype=float)
    if launch.ndim != 1 or len(launch) != len(sequence) + 1:
        raise MeasureError(f"{launch.size} out edge delays for {len(sequence)} counts, one more needed")
    if not np.all(np.isfinite(launch)):
        raise MeasureError("an out edge delay is NaN or infinite")
    found = {}
    for k in range(1, len(sequence)):
        found.setdefault((sequence[k - 1], sequence[k]), []).append(launch[k + 1])
    return {change: float(np.mean(values)) for change, values in found.items()}


def delay_spread(table, changes):
    """Spread of the delays over the given changes, with the changes of least and most delay."""
    missing = [change for change in changes if change not in table]
    if not changes or missing:
        raise MeasureError(f"no delay for the modulus changes {missing or 'asked'}")
    values = [table[change] for change in changes]
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a modulus change's delay is NaN or infinite")
    least = changes[int(np.argmin(values))]
    most = changes[int(np.argmax(values))]
    return table[most] - table[least], least, most


def highest_passing(passes, low, high, steps):
    """Highest value that passes, by a bisection of a fixed number of steps between low and high.

    Returns the figure, the values tried in order with their verdicts, and how the figure is
    bounded: 'bracketed', 'low fails' (figure 0) or 'high passes' (figure high). high is tried only
    when every step passed, because a failing step already bounds the figure from above.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"the sweep needs finite bounds with low below high, not {low} and {high}")
    if not (isinstance(steps, int) and steps >= 1):
        raise ValueError(f"the sweep needs a whole number of steps, at least 1, not {steps!r}")
    tried = []

    def trial(value):
        verdict = passes(value)
        if not isinstance(verdict, (bool, np.bool_)):
            raise MeasureError(f"the trial at {value:g} gave {verdict!r}, neither a pass nor a fail")
        tried.append((value, bool(verdict)))
        return bool(verdict)

    # the low end must pass
    if not trial(low):
        return 0.0, tried, "low fails"

    # halve the bracket
    good, bad = low, high
    for _ in range(steps):
        middle = 0.5 * (good + bad)
        if trial(middle):
            good = middle
        else:
            bad = middle

    # the top only bounds the figure when every step passed
    if bad == high and trial(high):
        return high, tried, "high passes"
    return good, tried, "bracketed"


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


def deck(header, netlist, drivers, vdd, schedule, stop, wave_file, frequency=F_IN):
    period = 1 / frequency

    # keep the number of time steps in an input period at every input frequency
    step = STEP * F_IN / frequency
    lines = ["* divider bench", f'.include "{header}"', f'.include "{netlist}"', f'.include "{drivers}"',
             ".options method=trap klu", "vsupply vdd 0 {vdd}", "vdivider vdd_div 0 {vdd}",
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
              f".tran {step:.6e} {stop:.6e}",
              ".control", "save v(fin) v(out) v(p0) v(p1) v(p2) i(vdivider)", "run",
              f"wrdata {wave_file} v(fin) v(out) v(p0) v(p1) v(p2)",
              f"meas tran idiv avg i(vdivider) from={stop / 4:.6e} to={stop:.6e}",
              "print idiv",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def latency(header, netlist, drivers, vdd, folder):
    """Delay from fin to out at an input slow enough that it is shorter than one period."""
    period = 1 / F_LATENCY
    stop = 40 * period
    spice.run(deck(header, netlist, drivers, vdd, [(0.0, 8)], stop, "latency.dat", F_LATENCY),
              folder, "divider_latency")
    time_s, (fin, out, *_) = spice.read_columns(folder / "latency.dat")
    fin_edges = crossings(time_s, fin, vdd / 2)
    out_edges = crossings(time_s, out, vdd / 2)
    if len(out_edges) < 3:
        raise MeasureError("out did not toggle in the latency run")

    # leave out the first out edge, which may come from the operating point
    delays = launch_delays(fin_edges, out_edges[1:], 0.5 * period, 0.4 * period)
    return float(np.median(delays))


def measure(header, netlist, drivers, vdd, folder, frequency=F_IN, log=print):
    """Count every modulus at one input frequency; returns the counts and the raw edges."""
    period = 1 / frequency

    # find the out phase with p held at the first modulus
    settle = 40 * period
    first = [(0.0, SEQUENCE[0])]
    spice.run(deck(header, netlist, drivers, vdd, first, settle, "start.dat", frequency), folder, "divider_start")
    time_s, (fin, out, *_) = spice.read_columns(folder / "start.dat")
    try:
        out_edges = crossings(time_s, out, vdd / 2)
    except MeasureError as error:
        raise CountError(f"out did not toggle in the start-up run ({error})") from None
    if len(out_edges) < 3:
        raise CountError("out did not toggle in the start-up run")
    anchor = out_edges[-2]
    log(f"start-up run done, out rises at {anchor * 1e9:.3f} ns")

    # schedule p after each expected out edge, at the same fraction of the cycle at every frequency
    p_delay = P_DELAY * F_IN / frequency
    schedule = [(0.0, SEQUENCE[0])]
    expected_edges = [anchor]
    for modulus in SEQUENCE:
        schedule.append((expected_edges[-1] + p_delay, modulus))
        expected_edges.append(expected_edges[-1] + modulus * period)
    stop = expected_edges[-1] + 4 * period
    text = spice.run(deck(header, netlist, drivers, vdd, schedule, stop, "waves.dat", frequency), folder, "divider")
    time_w, columns = spice.read_columns(folder / "waves.dat")
    fin, out, p_bits = columns[0], columns[1], columns[2:5]
    log("main run done")

    # count input edges between out edges
    fin_edges = crossings(time_w, fin, vdd / 2)
    try:
        out_edges = crossings(time_w, out, vdd / 2)
    except MeasureError as error:
        raise CountError(f"out did not toggle in the main run ({error})") from None
    out_edges = out_edges[out_edges >= anchor - 0.25 * period]
    if len(out_edges) < len(SEQUENCE) + 1:
        raise CountError(f"only {len(out_edges)} out edges after the anchor, {len(SEQUENCE) + 1} expected")
    out_edges = out_edges[:len(SEQUENCE) + 1]
    counts = count_between(fin_edges, out_edges, period)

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
        log(f"cycle of {modulus}: counted {counted}")
    ok = {m: int(all(v) and len(v) >= 2) for m, v in right.items()}
    power = -spice.values(text).get("idiv", float("nan")) * vdd
    if not np.isfinite(power):
        raise MeasureError("divider supply current not measured")

    # leave out pulses from the operating point, before the anchor
    widths = high_times(time_w, out, vdd / 2, out_edges[0])
    return {"ok": ok, "counted": sum(ok.values()), "widths": widths,
            "lags": np.array(lags), "power": power, "fin_edges": fin_edges, "out_edges": out_edges,
            "period": period}


def delays(result, reference):
    """Launch delay of every counted out edge, each launching edge picked by a reference latency."""
    return launch_delays(result["fin_edges"], result["out_edges"], reference, SPREAD * result["period"])


def progress(message):
    print(message, file=sys.stderr, flush=True)


def log_delays(launch):
    """Delay of the out edges that end each modulus; edge 0 ends a cycle of the first modulus."""
    ends = [SEQUENCE[0]] + SEQUENCE
    for modulus in range(8, 16):
        own = [d for m, d in zip(ends, launch) if m == modulus]
        progress(f"out edges ending {modulus}: delay {min(own) * 1e9:.4f} to {max(own) * 1e9:.4f} ns")


def bench(header, netlist, drivers, vdd, folder):
    reference = latency(header, netlist, drivers, vdd, folder)
    progress(f"latency at {F_LATENCY / 1e9:.2f} GHz: {reference * 1e9:.4f} ns")
    result = measure(header, netlist, drivers, vdd, folder, log=progress)
    launch = delays(result, reference)
    log_delays(launch)
    table = change_delays(SEQUENCE, launch)
    spread, least, most = delay_spread(table, CHANGES)
    progress(f"delay spread {spread * 1e12:.2f} ps, from {least[0]} to {least[1]} (least) to "
             f"{most[0]} to {most[1]} (most)")

    for modulus in range(8, 16):
        print(f"m{modulus:02d}_ok = {result['ok'][modulus]}")
    print(f"moduli_counted = {result['counted']}")
    print(f"out_width_min_ns = {result['widths'].min() * 1e9:.4f}")
    print(f"out_delay_min_ns = {launch.min() * 1e9:.4f}")
    print(f"out_delay_max_ns = {launch.max() * 1e9:.4f}")
    print(f"p_lag_min_ns = {result['lags'].min() * 1e9:.4f}")
    print(f"p_lag_max_ns = {result['lags'].max() * 1e9:.4f}")
    print(f"power_mw = {result['power'] * 1e3:.4f}")
    for before, after in CHANGES:
        print(f"delay_{before:02d}_{after:02d}_ps = {table[(before, after)] * 1e12:.2f}")
    print(f"delay_spread_ps = {spread * 1e12:.2f}")


def sweep(header, netlist, drivers, vdd, folder):
    reference = latency(header, netlist, drivers, vdd, folder)
    progress(f"latency at {F_LATENCY / 1e9:.2f} GHz: {reference * 1e9:.4f} ns")
    passed = []

    # The delay grows with the input frequency, so each passing run picks its launching edges by the
    # median delay of the previous passing run, which the bisection always leaves at a lower frequency.
    def counts_right(frequency):
        run_folder = folder / f"sweep_{frequency / 1e6:.1f}MHz"
        run_folder.mkdir(parents=True, exist_ok=True)
        try:
            result = measure(header, netlist, drivers, vdd, run_folder, frequency, log=progress)
        except CountError as error:
            progress(f"{frequency / 1e9:.4f} GHz: fails, {error}")
            return False
        if result["counted"] < 8:
            progress(f"{frequency / 1e9:.4f} GHz: fails, {result['counted']} moduli of 8 counted right")
            return False
        launch = delays(result, float(np.median(passed[-1][1])) if passed else reference)
        log_delays(launch)
        passed.append((frequency, launch, result["widths"]))
        progress(f"{frequency / 1e9:.4f} GHz: passes, delay {launch.min() * 1e9:.4f} to {launch.max() * 1e9:.4f} ns")
        return True

    figure, tried, bound = highest_passing(counts_right, F_IN, F_TOP, SWEEP_STEPS)
    if bound == "low fails":
        progress(f"the divider miscounts at {F_IN / 1e9:.2f} GHz, the low end of the sweep, so fmax_ghz is 0")
    elif bound == "high passes":
        progress(f"the divider still counts right at the sweep's top of {F_TOP / 1e9:.2f} GHz, "
                 "so fmax_ghz is only a lower bound")
    else:
        progress(f"fmax lies between {figure / 1e9:.4f} and {(figure + (F_TOP - F_IN) / 2 ** SWEEP_STEPS) / 1e9:.4f} GHz")

    print(f"fmax_ghz = {figure / 1e9:.4f}")
    print(f"sweep_runs = {len(tried)}")
    if passed:
        launch = np.concatenate([d for _, d, _ in passed])
        widths = np.concatenate([w for _, _, w in passed])
        print(f"out_width_min_ns = {widths.min() * 1e9:.4f}")
        print(f"out_delay_min_ns = {launch.min() * 1e9:.4f}")
        print(f"out_delay_max_ns = {launch.max() * 1e9:.4f}")


def main(arguments):
    if arguments not in ([], ["--sweep"]):
        raise ValueError(f"unknown arguments {' '.join(arguments)}; the only option is --sweep")
    started = cpu_seconds()
    header, netlist = spice.signoff_inputs()
    corner, settings = spice.corner()
    vdd = settings["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build/divider"))
    folder.mkdir(parents=True, exist_ok=True)
    drivers = kit_cells(folder)
    if arguments:
        progress(f"divider sweep at {corner}, {vdd} V, {F_IN / 1e9:.2f} to {F_TOP / 1e9:.2f} GHz input")
        sweep(header, netlist, drivers, vdd, folder)
    else:
        progress(f"divider bench at {corner}, {vdd} V, {F_IN / 1e9:.2f} GHz input")
        bench(header, netlist, drivers, vdd, folder)
    print(f"cpu_s = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
