"""DTC bench"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from pll import inl, kitcells, measure, spice

PERIOD = 10e-9
FIRST_EDGE = 2e-9
SETUP_AHEAD = 3e-9
HOLD = 0.3e-9
SPAN_MIN = 1.4e-9
TRIMS = tuple(range(16))
TRIM_BITS = 4
FIRST_TRIM = 4
TOP = 127
ORDER = [(53 * k) % (TOP + 1) for k in range(TOP + 1)]
SCAN_WARM = (0, TOP, 64, TOP, 0)
SCAN_SLACK = 0.25

# Span trim that this bench picks at each corner (signoff sim, schematic)
TRIM_IN_USE = {"tt": 9, "ss_hot": 8, "ff_cold": 10, "ss_cold": 1, "ff_hot": 15}

# Span trim that this bench picks at each mismatch sample of tt, by seed (CI run of commit 950e6ae)
SAMPLE_TRIM = {1: 9, 2: 8, 3: 8, 4: 8, 5: 10, 6: 9, 7: 10, 8: 7, 9: 9, 10: 10}

# Time steps of the long sweeps
# A 10 ps ceiling everywhere cost 490 s of CPU at tt. Breakpoints every 30 ps over each input edge and
# over the stretch before each expected output edge keep the delays within 0.6 ps of that run, while
# the quiet rest of each cycle is taken in steps of up to 200 ps.
FINE_STEP = 10e-12
GRID = 30e-12
COARSE_STEP = 200e-12
IN_WINDOW = (-0.05e-9, 0.45e-9)
OUT_WINDOW = (-0.45e-9, 0.25e-9)
OUT_SLACK = 0.1e-9
EARLIEST = 1e-9


class LateEdge(spice.SimulationError):
    """The output rose after the input fell, so the delay outlasts the input pulse."""


class OutsideWindow(spice.SimulationError):
    """An edge landed outside the fine time grid placed for it."""


def trim_in_use(corner):
    """The span trim in use at a corner, for benches that hold the trim fixed."""
    if corner not in TRIM_IN_USE:
        raise ValueError(f"no span trim recorded for corner {corner}")
    return TRIM_IN_USE[corner]


def recorded_trim(corner):
    """The trim last recorded for this run, the sample's own under mismatch at tt, None when there is none."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed.isdigit() and corner == "tt" and int(seed) in SAMPLE_TRIM:
        return SAMPLE_TRIM[int(seed)]
    return TRIM_IN_USE.get(corner)


def leg_units(trim):
    """Leg units on at a span trim: a 13-unit base and binary legs of 2.8 to 22.4 units, on while their bit is low."""
    return 55 - 2.8 * trim


def code_time(cycle):
    """When the code inputs take the code of a cycle.

    The DTC register loads on the output edge of the cycle before, so the inputs move during the
    low time ahead of that cycle's input edge, after the output edge of the cycle before it.
    """
    return FIRST_EDGE + (cycle - 1) * PERIOD - SETUP_AHEAD


def trim_time(cycle):
    """When the unregistered span trim takes the trim of a cycle, in the low time just before it."""
    return FIRST_EDGE + cycle * PERIOD - SETUP_AHEAD


def driven(node, changes, vdd):
    """A PWL source and kit inverter that drive node through (time, level) changes, the first at 0."""
    points = [(0.0, vdd * (1 - changes[0][1]))]
    for (_, before), (at, level) in zip(changes, changes[1:]):
        if level != before:
            points += [(at, vdd * (1 - before)), (at + 50e-12, vdd * (1 - level))]
    pwl = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return (f"v{node}_n {node}_n 0 pwl({pwl})\n"
            f"xdrive_{node} {node}_n 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_1\n")


def predicted(points):
    """Delay of every code from the delays of codes 0, 64 and 127, by the parabola through them."""
    return np.poly1d(np.polyfit([0, 64, TOP], points, 2))


def source_edges(cycles):
    """Rising edges of the clock source, ahead of the input buffers."""
    return FIRST_EDGE + np.arange(cycles) * PERIOD


def edge_windows(expected):
    """Time spans that take the fine grid: each input edge and the stretch before its output edge."""
    windows = []
    for edge, (least, greatest) in zip(source_edges(len(expected)), expected):
        windows.append((edge + IN_WINDOW[0], edge + IN_WINDOW[1]))
        windows.append((edge + least + OUT_WINDOW[0], edge + greatest + OUT_WINDOW[1]))
    return windows


def grid_source(windows):
    """A PWL source whose corners are breakpoints every GRID through the windows.

    It drives only its own resistor. ngspice must land on every corner, so its step can't pass GRID there.
    """
    times = sorted({round(t, 14) for start, end in windows for t in np.arange(start, end, GRID)})
    words = [f"{t:.5e} {(k % 2) * 1e-3:g}" for k, t in enumerate(times)]
    rows = ["+ " + " ".join(words[k:k + 10]) for k in range(0, len(words), 10)]
    return "vgrid grid 0 pwl(0 0\n" + "\n".join(rows) + ")\nrgrid grid 0 1meg\n"


def deck(header, netlist, schedule, vdd, expected=None):
    """One transient that applies (trim, code) to each reference cycle in turn.

    expected holds, for each cycle, the (least, greatest) time from the clock source's rising edge to
    the output's that it may have. With it the run takes the fine grid about the edges and coarse
    steps elsewhere, and without it 10 ps steps throughout.
    """
    stop = FIRST_EDGE + len(schedule) * PERIOD - 1e-9
    lines = ["* dtc bench", f'.include "{header}"', f'.include "{netlist}"', ".options method=trap klu",
             "vdd vdd 0 {vdd}", "vdut vdd_dut 0 {vdd}",
             "xbias vdd 0 ibias_cp ibias_buf ibias bias",
             "xload_cp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "xload_buf ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             f"vclock clock 0 pulse(0 {{vdd}} {FIRST_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
             "rsource clock clock_r 1k",
             "xbuffer1 clock_r 0 0 vdd vdd in_n sky130_fd_sc_hd__inv_1",
             "xbuffer2 in_n 0 0 vdd vdd in sky130_fd_sc_hd__inv_2"]

    # codes one cycle ahead and trim through kit inverters
    # The first cycle runs on whatever the register held at the operating point.
    codes = [(0.0, schedule[1][1])] + [(code_time(k), schedule[k][1]) for k in range(2, len(schedule))]
    trims = [(0.0, schedule[0][0])] + [(trim_time(k), schedule[k][0]) for k in range(1, len(schedule))]
    body = ""
    for bit in range(7):
        body += driven(f"c{bit}", [(at, (code >> bit) & 1) for at, code in codes], vdd)
    for bit in range(TRIM_BITS):
        body += driven(f"s{bit}", [(at, (trim >> bit) & 1) for at, trim in trims], vdd)
    lines.append(body.rstrip())

    # device and its loads (pfd and bbpd flop clocks)
    lines += ["xdut vdd_dut 0 ibias in c0 c1 c2 c3 c4 c5 c6 s0 s1 s2 s3 out dtc",
              "xpfd out vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1",
              "xbbpd out vdd 0 0 vdd vdd bbpd_q sky130_fd_sc_hd__dfxtp_1",
              "croute out 0 10f"]

    # fine grid about the edges
    ceiling = FINE_STEP
    if expected is not None:
        lines.append(grid_source(edge_windows(expected)).rstrip())
        ceiling = COARSE_STEP

    # keep only the vectors read back
    lines += [".control", "save v(in) v(out) i(vdut)", f"tran {FINE_STEP:.3g} {stop:.6g} 0 {ceiling:.3g}",
              "wrdata dtc_wave.txt v(in) v(out) i(vdut)", "echo bench_done = 1", ".endc", ".end"]
    text = "\n".join(lines) + "\n"

    # add kit cells that the netlist does not carry
    missing = kitcells.missing_cells([Path(netlist).read_text(), text])
    if missing:
        text = text.replace(".control", kitcells.extract(missing) + ".control", 1)
    return text


def delays(header, netlist, folder, schedule, name, expected=None):
    """Rising delay of each cycle, falling delays, mean dtc power, and the input buffers' mean lag.

    With expected, as in deck, an output edge that lands outside its fine window raises. The falling
    edges then lie in the coarse steps, so their delays are good to tens of ps only.
    """
    _, corner = spice.corner()
    vdd = corner["vdd"]
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spice.run(deck(header, netlist, schedule, vdd, expected), folder, name)
    if spice.values(text).get("bench_done") != 1:
        raise spice.SimulationError(f"{name} did not finish")
    times, (v_in, v_out, i_dut) = spice.read_columns(Path(folder) / "dtc_wave.txt")

    rises = measure.crossings(times, v_in, vdd / 2, "rising")
    if len(rises) != len(schedule):
        raise spice.SimulationError(f"{name}: {len(rises)} input edges for {len(schedule)} cycles")
    rise_delays = inl.wave_delays(times, v_in, v_out, vdd / 2, "rising")
    fall_delays = inl.wave_delays(times, v_in, v_out, vdd / 2, "falling")

    # out must rise while in is high, so the register loads before the banks are recharged
    late = np.nonzero(rise_delays > PERIOD / 2)[0]
    if late.size:
        raise LateEdge(f"{name}: out rose after in fell in cycle {late[0]}")

    # the code inputs must move clear of the register's clock edge
    changes = np.array([code_time(k) for k in range(2, len(schedule))])
    early = np.nonzero(rises[:-2] + rise_delays[:-2] + HOLD > changes)[0]
    if early.size:
        raise spice.SimulationError(f"{name}: the code moved within the register hold after cycle {early[0]}")

    # each input and output edge must fall well inside its fine window
    lag = rises - source_edges(len(rises))
    if expected is not None:
        if lag.min() < IN_WINDOW[0] + OUT_SLACK / 2 or lag.max() > IN_WINDOW[1] - OUT_SLACK:
            raise OutsideWindow(f"{name}: in rose {lag.min() * 1e9:.3f} to {lag.max() * 1e9:.3f} ns after "
                                f"the clock edge, outside its fine window")
        arrival = lag + rise_delays
        least = np.array([pair[0] for pair in expected]) + OUT_WINDOW[0] + OUT_SLACK
        greatest = np.array([pair[1] for pair in expected]) + OUT_WINDOW[1] - OUT_SLACK
        outside = np.nonzero((arrival < least) | (arrival > greatest))[0]
        if outside.size:
            cycle = outside[0]
            raise OutsideWindow(f"{name}: the output edge of cycle {cycle} came {arrival[cycle] * 1e9:.3f} ns "
                                f"after the clock edge, outside its fine window")

    window = times >= rises[0]
    power = -np.trapezoid(i_dut[window], times[window]) / (times[-1] - rises[0]) * vdd
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"{name}: {len(schedule)} cycles in {used:.0f} s of ngspice CPU", file=sys.stderr)
    return rise_delays, fall_delays, power, float(lag.mean())


def next_trim(points, shorter, longer, minimum):
    """The trim to try next, strictly between shorter and longer.

    The span goes about as a / units + b, which the measured trims fit. With a single trim b is taken
    as 0, and with none the bracket is halved.
    """
    if not points:
        return (shorter + longer) // 2
    units = np.array([leg_units(trim) for trim in points], dtype=float)
    spans = np.array([d[2] - d[0] for d in points.values()])
    if len(points) == 1:
        slope, offset = spans[0] * units[0], 0.0
    else:
        slope, offset = np.polyfit(1 / units, spans, 1)
    if slope <= 0 or minimum <= offset:
        guess = shorter + 1 if slope > 0 else longer - 1
    else:
        most = slope / (minimum - offset)
        guess = next((trim for trim in TRIMS if leg_units(trim) <= most), TRIMS[-1])
    return min(longer - 1, max(shorter + 1, guess))


def scan(header, netlist, folder, minimum, warm=SCAN_WARM, stem="dtc_scan", first=None):
    """Codes 0, 64 and 127 at the trims needed to find the lowest whose span reaches minimum.

    A bracket closes on that trim, with each new trim guessed from the spans already measured. A
    trim whose code 127 misses the input pulse counts as long enough but can't be used. Given the
    trim last recorded as first, the scan runs it and then its neighbour, so an unchanged trim
    takes two runs.
    """
    points = {}
    missed = set()
    lag = None
    shorter, longer = -1, len(TRIMS)
    trim = FIRST_TRIM if first is None else first
    while longer - shorter > 1:
        schedule = [(trim, code) for code in warm + (0, 64, TOP)]
        try:
            rise, _, _, lag = scan_run(header, netlist, folder, schedule, f"{stem}{trim}", points, lag)
        except LateEdge as error:
            print(f"{error}, taken as too long", file=sys.stderr)
            missed.add(trim)
            longer = trim
        else:
            points[trim] = tuple(rise[len(warm):])
            span = points[trim][2] - points[trim][0]
            print(f"{stem}{trim}: {leg_units(trim):.1f} leg units, span {span * 1e9:.4f} ns", file=sys.stderr)
            if span >= minimum:
                longer = trim
            else:
                shorter = trim
        if first is not None and len(points) + len(missed) == 1:
            trim = trim - 1 if longer == trim else trim + 1
        else:
            trim = next_trim(points, shorter, longer, minimum)
    if longer in missed:
        raise LateEdge(f"trim {longer} is the first long enough, but its code {TOP} outlasts the input pulse")
    return points, lag


def scan_run(header, netlist, folder, schedule, name, points, lag):
    """One scan run, its fine grid placed from the nearest trim already measured where there is one.

    The delays of that trim are scaled by the ratio of leg units and widened by SCAN_SLACK both ways.
    An edge outside those windows sends the run again with the grid over the whole pulse.
    """
    if not points:
        return delays(header, netlist, folder, schedule, name, anywhere(len(schedule)))
    trim = schedule[0][0]
    near = min(points, key=lambda measured: abs(measured - trim))
    scale = leg_units(near) / leg_units(trim)
    curve = predicted(points[near])
    widest = (curve(0) * scale * (1 - SCAN_SLACK) + lag, curve(TOP) * scale * (1 + SCAN_SLACK) + lag)
    guess = [widest] * 2 + [(curve(code) * scale * (1 - SCAN_SLACK) + lag, curve(code) * scale * (1 + SCAN_SLACK) + lag)
                            for _, code in schedule[2:]]
    try:
        return delays(header, netlist, folder, schedule, name, guess)
    except OutsideWindow as error:
        print(f"{error}, run again over the whole pulse", file=sys.stderr)
        return delays(header, netlist, folder, schedule, name, anywhere(len(schedule)))


def anywhere(cycles):
    """Output edges expected anywhere in the high half of in, for runs with no delays to go by."""
    return [(EARLIEST, PERIOD / 2 + IN_WINDOW[1])] * cycles


def expected_delays(schedule, curve, lag):
    """(least, greatest) time from the clock source's edge to the output's for each cycle.

    The first cycle runs on whatever the register starts with, and the second may run at code 0 when
    the miss flop comes out of the operating point low and holds the register clear, so either may
    take any code.
    """
    every = curve(np.arange(TOP + 1)) + lag
    return [(every.min(), every.max())] * 2 + [(curve(code) + lag,) * 2 for _, code in schedule[2:]]


def dtc_gain(header, netlist, folder, t_vco):
    """Trim, LSB, span and code-0 delay for a loop preset, in seconds."""
    points, _ = scan(header, netlist, folder, max(SPAN_MIN, t_vco))
    spans = {trim: d[2] - d[0] for trim, d in points.items()}
    trim = inl.choose_trim(spans, max(SPAN_MIN, t_vco))
    d0, _, d127 = points[trim]
    return trim, (d127 - d0) / TOP, d127 - d0, d0


def sweep(header, netlist, folder, trim, points, lag):
    """Delay of every code at one trim, each taken once in a scrambled order, and the mean power.

    points are the delays of codes 0, 64 and 127 from the scan, which place the fine time grid.
    """
    # The miss flop may come out of the operating point low and hold the register clear through the
    # first edge, so the warm-up opens with a cycle whose code is 0 either way.
    warm = [(trim, code) for code in (0, 0, TOP, 0, 64, TOP, 32, 96, 0)]
    schedule = warm + [(trim, code) for code in ORDER]
    expected = expected_delays(schedule, predicted(points), lag)
    rise, _, power, _ = delays(header, netlist, folder, schedule, "dtc_sweep", expected)
    by_code = np.empty(TOP + 1)
    by_code[ORDER] = rise[len(warm):]
    return by_code, power


def main():
    header, netlist = spice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/dtc"))
    name, _ = spice.corner()
    print(f"dtc bench at {name}", file=sys.stderr)

    # pick the span trim, starting from the one recorded for this corner or sample
    points, lag = scan(header, netlist, folder, SPAN_MIN, first=recorded_trim(name))
    spans = {trim: d[2] - d[0] for trim, d in points.items()}
    for trim in spans:
        print(f"span{trim}_ns = {spans[trim] * 1e9:.4f}")
    trim = inl.choose_trim(spans, SPAN_MIN)
    print(f"s_trim = {trim}")

    by_code, power = sweep(header, netlist, folder, trim, points[trim], lag)
    result = inl.transfer(by_code)

    print(f"span_ns = {result.span * 1e9:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"lsb_ps = {result.lsb * 1e12:.3f}")
    print(f"delay0_ns = {result.delay0 * 1e9:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    print(f"peak_mb = {used.ru_maxrss / 1024:.0f}")
    np.savetxt(folder / "dtc_delays.txt", np.column_stack([np.arange(TOP + 1), by_code, result.residual_lsb]),
               header="code delay_s inl_lsb")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
