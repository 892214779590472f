"""BBPD bench"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from pll import inl, kitcells, measure, spice

PERIOD = 10e-9
FIRST_EDGE = 3e-9
EDGE = 50e-12
CODE_CHANGE = 5.6e-9
STOP_AFTER = 7.5e-9
STEP = 50e-12
CODES = tuple(range(64))
MID = 32
WARM = 1

# The flop keeps its last decision over a few ps near its balance point (about 8 ps at ss_cold), so
# every sweep starts this far with fb early and meets the decision point from a low sign.
APPROACH = 50e-12

# decision sweeps, fb minus ref
COARSE_SPAN = 150e-12
COARSE_STEP = 10e-12
WIDE_SPAN = 300e-12
WIDE_STEP = 15e-12
FINE_SPAN = 10e-12
FINE_STEP = 1e-12


def log(message):
    print(f"bbpd: {message}", file=sys.stderr, flush=True)


def source(name, edges, vdd):
    """A PWL pulse train, high for half a period from each edge, driven like the top level's ref_i."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd), (edge + PERIOD / 2 - EDGE / 2, vdd),
                   (edge + PERIOD / 2 + EDGE / 2, 0.0)]
    pwl = " ".join(f"{t:.8g} {v:.4g}" for t, v in points)
    return (f"v{name} {name}_s 0 pwl({pwl})\n"
            f"r{name} {name}_s {name}_r 200\n"
            f"x{name}1 {name}_r 0 0 vdd vdd {name}_n sky130_fd_sc_hd__inv_2\n"
            f"x{name}2 {name}_n 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_4\n"
            f"cw_{name}_n {name}_n 0 2f\n"
            f"cw_{name} {name} 0 8f\n")


def stop_time(cycles):
    """End of the run on a whole number of steps, far from every source breakpoint."""
    return math.ceil((FIRST_EDGE + (cycles - 1) * PERIOD + STOP_AFTER) / STEP) * STEP


def deck(header, netlist, schedule, vdd):
    """One transient; schedule holds (trim code, ref minus fb offset) for each cycle."""
    refs = [FIRST_EDGE + n * PERIOD for n in range(len(schedule))]
    fbs = [edge - offset for edge, (_, offset) in zip(refs, schedule)]
    stop = stop_time(len(schedule))

    # tighten the truncation check, because the delays are read to a tenth of a picosecond and the
    # default left about 1 ps of scatter from cycle to cycle
    lines = ["* bbpd bench", f'.include "{header}"', f'.include "{netlist}"', ".options method=trap klu trtol=0.2",
             "vdd vdd 0 {vdd}", "vdut vdd_dut 0 {vdd}", "vpfd vdd_pfd 0 {vdd}",
             (source("ref", refs, vdd) + source("fb", fbs, vdd)).rstrip()]

    # trim bits through kit inverters, changed while both inputs are low
    for bit in range(6):
        levels = [(code >> bit) & 1 for code, _ in schedule]
        points = [(0.0, vdd * (1 - levels[0]))]
        for n in range(1, len(levels)):
            if levels[n] != levels[n - 1]:
                at = refs[n - 1] + CODE_CHANGE
                points += [(at, vdd * (1 - levels[n - 1])), (at + EDGE, vdd * (1 - levels[n]))]
        pwl = " ".join(f"{t:.8g} {v:.4g}" for t, v in points)
        lines += [f"vt{bit} t{bit}_n 0 pwl({pwl})", f"xtrim{bit} t{bit}_n 0 0 vdd vdd t{bit} sky130_fd_sc_hd__inv_2",
                  f"cw_t{bit} t{bit} 0 5f"]

    # device beside the PFD that shares its inputs, and the logic's capture flop on the sign
    lines += ["xdut vdd_dut 0 ref fb t0 t1 t2 t3 t4 t5 sign bbpd",
              "xpfd vdd_pfd 0 ref fb up upb dn dnb pfd",
              *[f"cw_{net} {net} 0 3f" for net in ("up", "upb", "dn", "dnb")],
              "cw_sign sign 0 2f",
              "xsign sign 0 0 vdd vdd sign_out sky130_fd_sc_hd__buf_1",
              "xcapture fb sign_out 0 0 vdd vdd sign_q sky130_fd_sc_hd__dfxtp_1",
              ".control", "set num_threads=1",
              "save v(ref) v(fb) v(sign) i(vdut) v(xdut.dref) v(xdut.clk)", f"tran {STEP:.3g} {stop:.10g} 0 {STEP:.3g}",
              "wrdata bbpd_wave.txt v(ref) v(fb) v(sign) i(vdut) v(xdut.dref) v(xdut.clk)",
              "echo bench_done = 1", ".endc", ".end"]
    text = "\n".join(lines) + "\n"

    # add the kit cells that neither the header nor the netlist defines
    missing = kitcells.missing_cells([Path(header).read_text(), Path(netlist).read_text(), text])
    if missing:
        text = text.replace(".control", kitcells.extract(missing) + ".control", 1)
    return text


def cycles(header, netlist, folder, schedule, name):
    """Per-cycle edges and decisions of one run: fb minus ref (s), sign, ref to dref and fb to clk delays (s)."""
    _, corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(folder)
    (folder / "bbpd_wave.txt").unlink(missing_ok=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = spice.run(deck(header, netlist, schedule, vdd), folder, name)
    if spice.values(text).get("bench_done") != 1:
        raise spice.SimulationError(f"{name} did not finish")
    times, (v_ref, v_fb, v_sign, i_dut, v_dref, v_clk) = spice.read_columns(folder / "bbpd_wave.txt")

    # pair the edges of each cycle
    half = vdd / 2
    found = {key: measure.crossings(times, wave, half, "rising")
             for key, wave in (("ref", v_ref), ("fb", v_fb), ("dref", v_dref), ("clk", v_clk))}
    for key, edges in found.items():
        if len(edges) != len(schedule):
            raise spice.SimulationError(f"{name}: {len(edges)} {key} edges for {len(schedule)} cycles")
    offset = found["fb"] - found["ref"]
    if np.any(np.abs(offset) > PERIOD / 4):
        raise spice.SimulationError(f"{name}: fb and ref edges do not pair within a quarter period")

    # read the sign 4 ns after the later edge
    late = np.maximum(found["ref"], found["fb"]) + 4e-9
    level = np.interp(late, times, v_sign)
    if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        raise spice.SimulationError(f"{name}: sign is not at a rail 4 ns after the edges")

    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)
    power = np.trapezoid(i_dut, times) / (times[-1] - times[0]) * vdd
    log(f"{name}: {len(schedule)} cycles in {used:.1f} s of ngspice CPU")
    return {"offset": offset, "sign": (level > half).astype(int), "ref_delay": found["dref"] - found["ref"],
            "fb_delay": found["clk"] - found["fb"], "power": abs(power)}


def decisions(header, netlist, folder, schedule, name):
    """Measured ref minus fb offset and sign of each cycle, and mean power."""
    run = cycles(header, netlist, folder, schedule, name)
    return -run["offset"], run["sign"], run["power"]


def sweep(codes, centres, span, step):
    """Schedule that steps fb across each centre (fb minus ref) at its code, warmed up with fb early."""
    schedule, blocks = [], []
    for code, centre in zip(codes, centres):
        offsets = centre + np.arange(-span, span + step / 2, step)
        schedule += [(code, APPROACH - offsets[0])] * WARM
        blocks.append(slice(len(schedule), len(schedule) + len(offsets)))
        schedule += [(code, -offset) for offset in offsets]
    return schedule, blocks


def crossover(offsets, signs):
    """The fb minus ref offset at which the sign turns from 0 (fb early) to 1 (fb late)."""
    return -inl.decision_point(-np.asarray(offsets, dtype=float), signs)


def flips(header, netlist, folder, codes, centres, span, step, name):
    """Decision points at each code (ref minus fb, s), from a sweep of span about each centre (ref minus fb)."""
    schedule, blocks = sweep(codes, [-centre for centre in centres], span, step)
    run = cycles(header, netlist, folder, schedule, name)
    found = {code: -crossover(run["offset"][block], run["sign"][block]) for code, block in zip(codes, blocks)}
    return found, run["power"]


def fine(header, netlist, folder, codes, centres, tag):
    """Decision points (fb minus ref, s) at each code from a fine sweep about each centre."""
    # a cycle that lands on the flop's balance point can stall the time step, so a failed sweep is
    # repeated once on a grid shifted by half a step
    for shift in (0.0, FINE_STEP / 2):
        schedule, blocks = sweep(codes, [centre + shift for centre in centres], FINE_SPAN, FINE_STEP)
        try:
            run = cycles(header, netlist, folder, schedule, f"bbpd_{tag}_fine")
            break
        except spice.SimulationError as error:
            if shift:
                raise
            log(f"fine sweep failed ({error}); repeating it on a shifted grid")
    return [crossover(run["offset"][block], run["sign"][block]) for block in blocks]


def coarse(header, netlist, folder, codes, guesses, tag, span=COARSE_SPAN, step=COARSE_STEP):
    """Decision points (fb minus ref, s) at each code from a coarse sweep about each guess."""
    schedule, blocks = sweep(codes, guesses, span, step)
    run = cycles(header, netlist, folder, schedule, f"bbpd_{tag}_coarse")
    return [crossover(run["offset"][block], run["sign"][block]) for block in blocks]


def locate(header, netlist, folder, codes, guesses, tag):
    """Decision points (fb minus ref, s) at each code: a coarse sweep about the guesses, then a fine one."""
    return fine(header, netlist, folder, codes, coarse(header, netlist, folder, codes, guesses, tag), tag)


def trim_delays(header, netlist, folder):
    """Ref-path delay (s) at every trim code, and the fb-path delay, with ref and fb aligned."""
    schedule = [(CODES[0], 0.0)] * WARM + [(code, 0.0) for code in CODES]
    run = cycles(header, netlist, folder, schedule, "bbpd_scan")
    return run["ref_delay"][WARM:], float(np.mean(run["fb_delay"][WARM:])), run["power"]


def decision_offsets(header, netlist, folder):
    """Decision offset (fb minus ref, s) at every trim code: the mid code swept, the others moved by the ref delay."""
    delays, fb_delay, _ = trim_delays(header, netlist, folder)
    (mid,) = locate(header, netlist, folder, [MID], [delays[MID] - fb_delay], "mid")
    return mid + delays - delays[MID]


def decision_offset(header, netlist, folder, code=MID):
    """Decision offset (fb minus ref, s) at one trim code: positive when the flop decides with fb late."""
    if code not in CODES:
        raise ValueError(f"trim code {code} lies outside 0 to {CODES[-1]}")
    (guess,) = coarse(header, netlist, folder, [code], [0.0], f"code{code}", WIDE_SPAN, WIDE_STEP)
    (point,) = fine(header, netlist, folder, [code], [guess], f"code{code}")
    return point


def trim_range(points):
    """Lowest and highest decision point, largest step between adjacent codes, and 1 if every step rises."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 1 or points.size < 2:
        raise ValueError("need a decision point for each of two or more codes")
    if not np.all(np.isfinite(points)):
        raise ValueError("a decision point is missing or not finite")
    steps = np.diff(points)
    return float(points.min()), float(points.max()), float(np.max(np.abs(steps))), int(np.all(steps > 0))


def main():
    header, netlist = spice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bbpd"))
    name, _ = spice.corner()
    log(f"corner {name}")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ref delay at every code, the mid code's decision point, then the end codes as a check of the shift
    delays, fb_delay, power = trim_delays(header, netlist, folder)
    ends = [CODES[0], MID, CODES[-1]]
    (guess,) = coarse(header, netlist, folder, [MID], [delays[MID] - fb_delay], "mid")
    measured = fine(header, netlist, folder, ends, [guess + delays[code] - delays[MID] for code in ends], "ends")
    points = measured[1] + delays - delays[MID]
    check = max(abs(measured[k] - points[code]) for k, code in enumerate(ends))
    low, high, step, rising = trim_range(points)

    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)
    # keep the curve beside the run for the model and for review
    table = ["code,ref_delay_ps,decision_ps"] + [f"{code},{delays[code] * 1e12:.3f},{points[code] * 1e12:.3f}"
                                                 for code in CODES]
    (folder / "bbpd_trim.csv").write_text("\n".join(table) + "\n")
    worst = int(np.argmax(np.abs(np.diff(points))))
    log(f"largest step {np.diff(points)[worst] * 1e12:.2f} ps, from code {worst} to {worst + 1}")
    for code in ends:
        log(f"code {code}: ref delay {delays[code] * 1e12:.1f} ps, decision {points[code] * 1e12:+.1f} ps")
    log(f"fb delay {fb_delay * 1e12:.1f} ps")
    print(f"trim_min_ps = {low * 1e12:.2f}")
    print(f"trim_early_ps = {-low * 1e12:.2f}")
    print(f"trim_max_ps = {high * 1e12:.2f}")
    print(f"trim_step_max_ps = {step * 1e12:.3f}")
    print(f"trim_step_mean_ps = {(points[-1] - points[0]) / (len(CODES) - 1) * 1e12:.3f}")
    print(f"monotonic = {rising}")
    print(f"offset_mid_ps = {points[MID] * 1e12:.2f}")
    print(f"trim_check_ps = {check * 1e12:.2f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError, KeyError, OSError) as error:
        print(f"bbpd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
