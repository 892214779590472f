"""BBPD bench"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from pll import inl, kitcells, measure, spice

PERIOD = 10e-9
FIRST_EDGE = 2e-9
CODES = (0, 32, 63)
WARM = 3


def source(name, edges, vdd):
    """A PWL pulse train, high for half a period from each edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - 25e-12, 0.0), (edge + 25e-12, vdd), (edge + PERIOD / 2 - 25e-12, vdd),
                   (edge + PERIOD / 2 + 25e-12, 0.0)]
    pwl = " ".join(f"{t:.7g} {v:.4g}" for t, v in points)
    return (f"v{name} {name}_s 0 pwl({pwl})\n"
            f"r{name} {name}_s {name}_r 1k\n"
            f"x{name}1 {name}_r 0 0 vdd vdd {name}_n sky130_fd_sc_hd__inv_1\n"
            f"x{name}2 {name}_n 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_2\n")


def deck(header, netlist, schedule, vdd):
    """One transient; schedule holds (trim code, ref minus fb offset) for each cycle."""
    refs = [FIRST_EDGE + n * PERIOD for n in range(len(schedule))]
    fbs = [edge - offset for edge, (_, offset) in zip(refs, schedule)]
    stop = refs[-1] + PERIOD
    lines = ["* bbpd bench", f'.include "{header}"', f'.include "{netlist}"', ".options method=trap",
             "vdd vdd 0 {vdd}", "vdut vdd_dut 0 {vdd}", source("ref", refs, vdd) + source("fb", fbs, vdd)]

    # trim bits through kit inverters, changed while both inputs are low
    for bit in range(6):
        levels = [(code >> bit) & 1 for code, _ in schedule]
        points = [(0.0, vdd * (1 - levels[0]))]
        for n in range(1, len(levels)):
            if levels[n] != levels[n - 1]:
                at = refs[n] - 2e-9
                points += [(at, vdd * (1 - levels[n - 1])), (at + 50e-12, vdd * (1 - levels[n]))]
        pwl = " ".join(f"{t:.7g} {v:.4g}" for t, v in points)
        lines += [f"vt{bit} t{bit}_n 0 pwl({pwl})", f"xtrim{bit} t{bit}_n 0 0 vdd vdd t{bit} sky130_fd_sc_hd__inv_1"]

    # device, with the logic's sign capture flop as load
    lines += ["xdut vdd_dut 0 ref fb t0 t1 t2 t3 t4 t5 sign bbpd",
              "xcapture 0 sign 0 0 vdd vdd sign_q sky130_fd_sc_hd__dfxtp_1",
              ".control", f"tran 5p {stop:.7g} 0 5p", "wrdata bbpd_wave.txt v(ref) v(fb) v(sign) i(vdut)",
              "echo bench_done = 1", ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    both = Path(netlist).read_text() + text
    missing = sorted(set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", both)) - kitcells.defined(both))
    if missing:
        text = text.replace(".control", kitcells.extract(missing) + ".control", 1)
    return text


def decisions(header, netlist, folder, schedule, name):
    """Measured ref minus fb offset and sign of each cycle, and mean power."""
    _, corner = spice.corner()
    vdd = corner["vdd"]
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spice.run(deck(header, netlist, schedule, vdd), folder, name)
    if spice.values(text).get("bench_done") != 1:
        raise spice.SimulationError(f"{name} did not finish")
    times, (v_ref, v_fb, v_sign, i_dut) = spice.read_columns(Path(folder) / "bbpd_wave.txt")

    refs = measure.crossings(times, v_ref, vdd / 2, "rising")
    fbs = measure.crossings(times, v_fb, vdd / 2, "rising")
    if len(refs) != len(schedule) or len(fbs) != len(schedule):
        raise spice.SimulationError(f"{name}: {len(refs)} ref and {len(fbs)} fb edges for {len(schedule)} cycles")

    # read the sign 4 ns after the later edge
    late = np.maximum(refs, fbs) + 4e-9
    level = np.interp(late, times, v_sign)
    if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        raise spice.SimulationError(f"{name}: sign is not at a rail 4 ns after the edges")
    power = -np.trapezoid(i_dut, times) / (times[-1] - times[0]) * vdd
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"{name}: {len(schedule)} cycles in {used:.0f} s of ngspice CPU", file=sys.stderr)
    return refs - fbs, (level > vdd / 2).astype(int), power


def flips(header, netlist, folder, codes, centres, span, step, name):
    """The decision point at each code, from a sweep of span around its centre."""
    schedule = []
    for code, centre in zip(codes, centres):
        offsets = np.arange(centre - span, centre + span + step / 2, step)
        schedule += [(code, centre - span)] * WARM + [(code, offset) for offset in offsets]
    measured, signs, power = decisions(header, netlist, folder, schedule, name)

    found, start = {}, 0
    for code, centre in zip(codes, centres):
        count = WARM + len(np.arange(centre - span, centre + span + step / 2, step))
        block = slice(start + WARM, start + count)
        found[code] = inl.decision_point(measured[block], signs[block])
        start += count
    return found, power


def main():
    header, netlist = spice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bbpd"))
    name, _ = spice.corner()
    print(f"bbpd bench at {name}", file=sys.stderr)

    # find each decision point coarsely, then to two picoseconds
    coarse, _ = flips(header, netlist, folder, CODES, [0.0] * len(CODES), 320e-12, 32e-12, "bbpd_coarse")
    # ngspice can lose its time step when a cycle lands on the flop's balance point, so a failed fine sweep
    # is repeated once on a grid shifted by a quarter step
    centres = [coarse[code] for code in CODES]
    try:
        fine, power = flips(header, netlist, folder, CODES, centres, 20e-12, 2e-12, "bbpd_fine")
    except spice.SimulationError:
        print("ngspice stopped on the fine sweep; repeating it on a grid shifted by 0.5 ps", file=sys.stderr)
        fine, power = flips(header, netlist, folder, CODES, [c + 0.5e-12 for c in centres], 20e-12, 2e-12, "bbpd_fine")

    trim_range = fine[CODES[0]] - fine[CODES[-1]]
    print(f"offset_ps = {fine[32] * 1e12:.2f}")
    print(f"offset_code0_ps = {fine[CODES[0]] * 1e12:.2f}")
    print(f"offset_code63_ps = {fine[CODES[-1]] * 1e12:.2f}")
    print(f"trim_range_ps = {trim_range * 1e12:.2f}")
    print(f"trim_step_ps = {trim_range / CODES[-1] * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"bbpd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
