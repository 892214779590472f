"""Modulus window bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from pll import kitcells, spice
from pll.benches import divider
from pll.measure import MeasureError, crossings

F_IN = divider.F_IN
STEP = 1 / F_IN / 50
FIRST = 9
START_PERIODS = (20, 32)
STOP_AFTER = 1.0

# Each change gets its own cycle and a settling cycle before the next. The start's 9 to 8 is the lone
# falling p0.
WINDOW_SEQUENCE = [8, 8, 15, 15, 8]
TAU_LOW = 0.0
TAU_HIGH = 6e-9
TAU_STEPS = 6

# the window run's three changes, then p0 rising alone
REGISTER_SEQUENCE = [8, 15, 8, 9]
D_DELAY = 4e-9


class CountError(MeasureError):
    """The divider miscounted a cycle that must count right."""


def changes(first, sequence):
    """Cycles whose modulus differs from the cycle before, as (cycle, old, new)."""
    found = []
    before = first
    for cycle, modulus in enumerate(sequence):
        divider.bits(modulus)
        if modulus != before:
            found.append((cycle, before, modulus))
        before = modulus
    return found


def moved_bits(old, new):
    """Bits that differ between two moduli, each with the sense of its edge at the divider's p pin."""
    return [(bit, "rising" if now else "falling")
            for bit, (was, now) in enumerate(zip(divider.bits(old), divider.bits(new))) if was != now]


def expected_edges(anchor, sequence, period):
    """Rising out edges that begin each cycle, and the one that ends the last."""
    return anchor + period * np.concatenate([[0], np.cumsum(sequence)])


def first_wrong(counts, sequence):
    """Index of the first cycle counted wrong, or None when every counted cycle is right."""
    if len(counts) > len(sequence):
        raise MeasureError(f"{len(counts)} counts for {len(sequence)} cycles")
    for cycle, (counted, modulus) in enumerate(zip(counts, sequence)):
        if counted != modulus:
            return cycle
    return None


def judge(counts, sequence):
    """Whether a run counted every cycle of its sequence right, and the first cycle that it did not.

    Counts stop short of the sequence only when a cycle ran long and pushed later out edges past the
    end of the run, so a short list with no wrong count means the run itself was too short.
    """
    wrong = first_wrong(counts, sequence)
    if wrong is not None:
        return False, wrong
    if len(counts) < len(sequence):
        raise MeasureError(f"only {len(counts)} of {len(sequence)} cycles ended inside the run, all counted right")
    return True, None


def change_lags(out_edges, bit_crossings, first, sequence):
    """Delay from the out edge that begins a changed cycle to each moved bit's crossing in that cycle.

    bit_crossings maps (bit, sense) to crossing times. Each moved bit must cross exactly once
    between the out edge that begins its cycle and the one that ends it. Returns (cycle, old, new,
    bit, delay) rows.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    if out_edges.size < len(sequence) + 1:
        raise MeasureError(f"{out_edges.size} out edges for {len(sequence)} cycles")
    rows = []
    for cycle, old, new in changes(first, sequence):
        start, stop = out_edges[cycle], out_edges[cycle + 1]
        for bit, sense in moved_bits(old, new):
            times = np.asarray(bit_crossings.get((bit, sense), []), dtype=float)
            inside = times[(times > start) & (times < stop)]
            if inside.size != 1:
                raise MeasureError(f"p{bit} made {inside.size} {sense} crossings in cycle {cycle} ({old} to {new}), "
                                   "one expected")
            rows.append((cycle, old, new, bit, float(inside[0] - start)))
    return rows


def latest_after_out(out_edges, times):
    """Largest delay of any crossing from the last out edge before it."""
    out_edges = np.asarray(out_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no p crossing to time")
    before = np.searchsorted(out_edges, times) - 1
    if np.any(before < 0):
        raise MeasureError("a p crossing comes before the first out edge")
    return float(np.max(times - out_edges[before]))


def latest_safe(safe, low, high, steps):
    """Largest value that is safe, by a bisection of a fixed number of steps between low and high.

    low is tried only when every step failed, and high only when every step passed, because a step
    of the other verdict already bounds the figure from that side. Returns the figure (None when low
    fails), the values tried in order with their verdicts, and how the figure is bounded.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"the bisection needs finite bounds with low below high, not {low} and {high}")
    if not (isinstance(steps, int) and steps >= 1):
        raise ValueError(f"the bisection needs a whole number of steps, at least 1, not {steps!r}")
    tried = []

    def trial(value):
        verdict = safe(value)
        if not isinstance(verdict, (bool, np.bool_)):
            raise MeasureError(f"the trial at {value:g} gave {verdict!r}, neither safe nor unsafe")
        tried.append((value, bool(verdict)))
        return bool(verdict)

    # halve the bracket
    good, bad = low, high
    for _ in range(steps):
        middle = 0.5 * (good + bad)
        if trial(middle):
            good = middle
        else:
            bad = middle

    # try an end only when no step bounds the figure from its side
    if good == low:
        return (low, tried, "bracketed") if trial(low) else (None, tried, "low fails")
    if bad == high and trial(high):
        return high, tried, "high passes"
    return good, tried, "bracketed"


def progress(message):
    print(message, file=sys.stderr, flush=True)


def deck(header, netlist, vdd, drive, schedule, stop, data):
    """One run: the divider's p from kit drivers (drive "p") or from the modulus register (drive "d")."""
    if drive not in ("p", "d"):
        raise ValueError(f"drive must be 'p' or 'd', not {drive!r}")
    period = 1 / F_IN
    lines = ["* modulus window bench", f'.include "{header}"', f'.include "{netlist}"', ".options method=trap klu",
             "vsupply vdd 0 {vdd}", "vdivider vdd_div 0 {vdd}", "vregister vdd_reg 0 {vdd}",
             f"vclock clock_src 0 pulse(0 {{vdd}} {period / 4:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})",
             "rclock clock_src clock_r 100",
             "xclock clock_r 0 0 vdd vdd fin sky130_fd_sc_hd__inv_4"]

    # drive p or d through kit inverters
    for bit in range(3):
        lines += [f"v{drive}{bit} {drive}{bit}_src 0 pwl({divider.p_wave(schedule, bit, vdd)})",
                  f"r{drive}{bit} {drive}{bit}_src {drive}{bit}_r 100",
                  f"x{drive}{bit} {drive}{bit}_r 0 0 vdd vdd {drive}{bit} sky130_fd_sc_hd__inv_2"]

    # place the register as in pll_analog, or as a clock load with its d tied low
    if drive == "d":
        lines += [f"cw_d{bit} d{bit} 0 5f" for bit in range(3)]
        lines += ["xreg vdd_reg 0 out d0 d1 d2 p0 p1 p2 modulus_register"]
        lines += [f"cw_p{bit} p{bit} 0 2f" for bit in range(3)]
    else:
        lines += ["xreg vdd_reg 0 out 0 0 0 q0 q1 q2 modulus_register"]

    # load out like the DTC input
    lines += ["xdut vdd_div 0 fin p0 p1 p2 out divider",
              "cload out 0 5f",
              "xload out 0 0 vdd vdd load_n sky130_fd_sc_hd__inv_1",
              ".control",
              "save v(fin) v(out) v(p0) v(p1) v(p2)",
              f"tran {STEP:.6e} {stop:.6e}",
              f"wrdata {data} v(fin) v(out) v(p0) v(p1) v(p2)",
              "echo bench_done = 1",
              ".endc", ".end"]
    text = "\n".join(lines) + "\n"

    # copy in the kit cells that neither the netlist nor the deck defines
    missing = kitcells.missing_cells([Path(netlist).read_text(), text])
    if missing:
        try:
            cells = kitcells.extract(missing)
        except KeyError as error:
            raise MeasureError(str(error)) from None
        text = text.replace(".control", cells + ".control", 1)
    return text


def simulate(header, netlist, vdd, folder, name, drive, schedule, stop):
    started = divider.cpu_seconds()
    text = spice.run(deck(header, netlist, vdd, drive, schedule, stop, f"{name}.dat"), folder, name)
    if spice.values(text).get("bench_done") != 1:
        raise spice.SimulationError(f"{name} did not finish")
    progress(f"{name}: {stop * 1e9:.1f} ns in {divider.cpu_seconds() - started:.1f} s of CPU")
    time, (fin, out, *p_bits) = spice.read_columns(Path(folder) / f"{name}.dat")
    return time, fin, out, p_bits


def start_up(header, netlist, vdd, folder, drive):
    """Last rising out edge of a run with the first modulus held, checked one cycle of it after the edge before."""
    period = 1 / F_IN

    # lengthen the run once when the operating point leaves out late
    for length in START_PERIODS:
        time, _, out, _ = simulate(header, netlist, vdd, folder, f"{drive}_start", drive, [(0.0, FIRST)],
                                   length * period)
        try:
            rises = crossings(time, out, vdd / 2)
        except MeasureError:
            rises = np.array([])
        if rises.size >= 2:
            break
    else:
        raise CountError(f"out rose {rises.size} times in the {drive} start-up run, at least 2 needed")
    spacing = rises[-1] - rises[-2]
    if abs(spacing - FIRST * period) > 0.25 * period:
        raise CountError(f"the last two out edges of the {drive} start-up run lie {spacing * 1e9:.3f} ns apart, "
                         f"not {FIRST} input periods")
    return float(rises[-1])


def counted(time, fin, out, vdd, anchor, sequence):
    """Out edges from the anchor on and the input edges counted in each cycle after it."""
    period = 1 / F_IN
    fin_edges = crossings(time, fin, vdd / 2)
    out_edges = crossings(time, out, vdd / 2)
    out_edges = out_edges[out_edges >= anchor - 0.25 * period][:len(sequence) + 1]
    if out_edges.size < 2 or abs(out_edges[0] - anchor) > 0.25 * period:
        raise CountError(f"out does not rise at the start-up run's edge, {anchor * 1e9:.3f} ns")
    return out_edges, divider.count_between(fin_edges, out_edges, period)


def bit_crossings(time, p_bits, vdd, after):
    """Crossings of vdd/2 of each p bit after a time, keyed by (bit, sense); a bit that never crosses has none."""
    found = {}
    for bit, wave in enumerate(p_bits):
        for sense in ("rising", "falling"):
            try:
                times = crossings(time, wave, vdd / 2, sense)
            except MeasureError:
                times = np.array([])
            found[(bit, sense)] = times[times > after]
    return found


def window(header, netlist, vdd, folder):
    """Latest p change after out that every change of the window sequence survives."""
    period = 1 / F_IN
    anchor = start_up(header, netlist, vdd, folder, "p")
    progress(f"window start-up run done, out rises at {anchor * 1e9:.3f} ns")
    edges = expected_edges(anchor, WINDOW_SEQUENCE, period)
    stop = edges[-1] + STOP_AFTER * period
    lags = {}

    def safe(tau):
        schedule = [(0.0, FIRST)] + [(edges[cycle] + tau, new) for cycle, _, new in changes(FIRST, WINDOW_SEQUENCE)]
        name = f"window_{round(tau * 1e12):04d}ps"
        time, fin, out, p_bits = simulate(header, netlist, vdd, folder, name, "p", schedule, stop)
        out_edges, counts = counted(time, fin, out, vdd, anchor, WINDOW_SEQUENCE)
        verdict, wrong = judge(counts, WINDOW_SEQUENCE)
        if not verdict:
            old = WINDOW_SEQUENCE[wrong - 1] if wrong else FIRST
            progress(f"tau {tau * 1e9:.3f} ns: unsafe, cycle {wrong} ({old} to {WINDOW_SEQUENCE[wrong]}) "
                     f"counted {counts[wrong]}")
            return False
        lags[tau] = change_lags(out_edges, bit_crossings(time, p_bits, vdd, anchor), FIRST, WINDOW_SEQUENCE)
        progress(f"tau {tau * 1e9:.3f} ns: safe, p crosses {min(r[4] for r in lags[tau]) * 1e9:.3f} to "
                 f"{max(r[4] for r in lags[tau]) * 1e9:.3f} ns after out")
        return True

    tau, tried, bound = latest_safe(safe, TAU_LOW, TAU_HIGH, TAU_STEPS)
    if bound == "high passes":
        raise MeasureError(f"p changes {TAU_HIGH * 1e9:.1f} ns after out still count right; the bracket is too short")
    if tau is None:
        progress("a p change at the out edge already miscounts, so no change time is safe")
        return 0.0, len(tried)

    # the earliest crossing of any moved bit in the latest safe run
    rows = lags[tau]
    for cycle, old, new, bit, lag in rows:
        progress(f"latest safe run, cycle {cycle} ({old} to {new}): p{bit} crosses {lag * 1e9:.3f} ns after out")
    step = (TAU_HIGH - TAU_LOW) / 2 ** TAU_STEPS
    progress(f"latest safe tau {tau * 1e9:.3f} ns, unsafe by {(tau + step) * 1e9:.3f} ns")
    return min(row[4] for row in rows), len(tried)


def register(header, netlist, vdd, folder):
    """Latest p change after out with the modulus register in place, every modulus counted right."""
    period = 1 / F_IN
    anchor = start_up(header, netlist, vdd, folder, "d")
    progress(f"register start-up run done, out rises at {anchor * 1e9:.3f} ns")
    edges = expected_edges(anchor, REGISTER_SEQUENCE, period)

    # change d one logic delay after the out edge before the one that loads it
    loads = np.concatenate([[anchor - FIRST * period], edges[:-2]])
    schedule = [(0.0, FIRST)] + [(at + D_DELAY, modulus) for at, modulus in zip(loads, REGISTER_SEQUENCE)]
    time, fin, out, p_bits = simulate(header, netlist, vdd, folder, "register", "d", schedule,
                                      edges[-1] + STOP_AFTER * period)
    out_edges, counts = counted(time, fin, out, vdd, anchor, REGISTER_SEQUENCE)
    for modulus, count in zip(REGISTER_SEQUENCE, counts):
        progress(f"register run, cycle of {modulus}: counted {count}")
    verdict, wrong = judge(counts, REGISTER_SEQUENCE)
    if not verdict:
        raise CountError(f"with the register, cycle {wrong} of {REGISTER_SEQUENCE[wrong]} counted {counts[wrong]}")

    # every moved bit crosses once in its cycle and no other bit moves
    found = bit_crossings(time, p_bits, vdd, anchor - 0.25 * period)
    rows = change_lags(out_edges, found, FIRST, REGISTER_SEQUENCE)
    every = np.concatenate(list(found.values()))
    if every.size != len(rows):
        raise MeasureError(f"p bits crossed {every.size} times after the anchor, {len(rows)} changes expected")
    latest = latest_after_out(out_edges, every)
    progress(f"register run: p crosses {min(r[4] for r in rows) * 1e9:.3f} to {latest * 1e9:.3f} ns after out")
    return latest


def main(arguments):
    if arguments:
        raise ValueError(f"unknown arguments {' '.join(arguments)}; the bench takes none")
    started = divider.cpu_seconds()
    header, netlist = spice.signoff_inputs()
    corner, settings = spice.corner()
    vdd = settings["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build/p_window"))
    folder.mkdir(parents=True, exist_ok=True)
    progress(f"modulus window bench at {corner}, {vdd} V, {F_IN / 1e9:.2f} GHz input")

    latest, runs = window(header, netlist, vdd, folder)
    delay = register(header, netlist, vdd, folder)
    print(f"latest_ns = {latest * 1e9:.4f}")
    print(f"register_ns = {delay * 1e9:.4f}")
    print(f"margin_ns = {(latest - delay) * 1e9:.4f}")
    print(f"window_runs = {runs}")
    print(f"cpu_s = {divider.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, MeasureError, OSError, ValueError) as error:
        print(f"modulus window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
