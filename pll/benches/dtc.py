"""DTC bench"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from pll import inl, kitcells, measure, spice

PERIOD = 10e-9
FIRST_EDGE = 2e-9
CODE_CHANGE = 4.4e-9
SPAN_MIN = 1.4e-9
TRIMS = (0, 1, 2, 3)
TOP = 127
ORDER = [(53 * k) % (TOP + 1) for k in range(TOP + 1)]


def driven(node, levels, vdd):
    """A PWL source and kit inverter that drive node through each cycle's level."""
    points = [(0.0, vdd * (1 - levels[0]))]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            # change while in is high, far from both edges
            at = FIRST_EDGE + (n - 1) * PERIOD + CODE_CHANGE
            points += [(at, vdd * (1 - levels[n - 1])), (at + 50e-12, vdd * (1 - levels[n]))]
    pwl = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return (f"v{node}_n {node}_n 0 pwl({pwl})\n"
            f"xdrive_{node} {node}_n 0 0 vdd vdd {node} sky130_fd_sc_hd__inv_1\n")


def deck(header, netlist, schedule, vdd):
    """One transient that applies (trim, code) to each reference cycle in turn."""
    stop = FIRST_EDGE + len(schedule) * PERIOD - 1e-9
    lines = ["* dtc bench", f'.include "{header}"', f'.include "{netlist}"', ".options method=trap",
             "vdd vdd 0 {vdd}", "vdut vdd_dut 0 {vdd}",
             "xbias vdd 0 ibias_cp ibias_buf ibias bias",
             "xload_cp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             "xload_buf ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
             f"vclock clock 0 pulse(0 {{vdd}} {FIRST_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})",
             "rsource clock clock_r 1k",
             "xbuffer1 clock_r 0 0 vdd vdd in_n sky130_fd_sc_hd__inv_1",
             "xbuffer2 in_n 0 0 vdd vdd in sky130_fd_sc_hd__inv_2"]

    # codes and trim through kit inverters
    body = ""
    for bit in range(7):
        body += driven(f"c{bit}", [(code >> bit) & 1 for _, code in schedule], vdd)
    for bit in range(2):
        body += driven(f"s{bit}", [(trim >> bit) & 1 for trim, _ in schedule], vdd)
    lines.append(body.rstrip())

    # device and its loads (pfd and bbpd flop clocks)
    lines += ["xdut vdd_dut 0 ibias in c0 c1 c2 c3 c4 c5 c6 s0 s1 out dtc",
              "xpfd out vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1",
              "xbbpd out vdd 0 0 vdd vdd bbpd_q sky130_fd_sc_hd__dfxtp_1",
              "croute out 0 10f",
              ".control", f"tran 10p {stop:.6g} 0 10p",
              "wrdata dtc_wave.txt v(in) v(out) i(vdut)", "echo bench_done = 1", ".endc", ".end"]
    text = "\n".join(lines) + "\n"

    # add kit cells that the netlist does not carry
    both = Path(netlist).read_text() + text
    missing = sorted(set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", both)) - kitcells.defined(both))
    if missing:
        text = text.replace(".control", kitcells.extract(missing) + ".control", 1)
    return text


def delays(header, netlist, folder, schedule, name):
    """Rising delay of each cycle, falling delays, and mean dtc power."""
    _, corner = spice.corner()
    vdd = corner["vdd"]
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spice.run(deck(header, netlist, schedule, vdd), folder, name)
    if spice.values(text).get("bench_done") != 1:
        raise spice.SimulationError(f"{name} did not finish")
    times, (v_in, v_out, i_dut) = spice.read_columns(Path(folder) / "dtc_wave.txt")

    rises = measure.crossings(times, v_in, vdd / 2, "rising")
    if len(rises) != len(schedule):
        raise spice.SimulationError(f"{name}: {len(rises)} input edges for {len(schedule)} cycles")
    rise_delays = inl.edge_delays(rises, measure.crossings(times, v_out, vdd / 2, "rising"))
    fall_delays = inl.edge_delays(measure.crossings(times, v_in, vdd / 2, "falling"),
                                  measure.crossings(times, v_out, vdd / 2, "falling"))
    # a code that changes before out has risen corrupts that cycle
    changes = FIRST_EDGE + np.arange(len(schedule)) * PERIOD + CODE_CHANGE
    late = np.nonzero(rises + rise_delays > changes)[0]
    if late.size:
        raise spice.SimulationError(f"{name}: out rose after the code changed in cycle {late[0]}")

    window = times >= rises[0]
    power = -np.trapezoid(i_dut[window], times[window]) / (times[-1] - rises[0]) * vdd
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"{name}: {len(schedule)} cycles in {used:.0f} s of ngspice CPU", file=sys.stderr)
    return rise_delays, fall_delays, power


def scan(header, netlist, folder, minimum):
    """Codes 0, 64 and 127 at each trim in turn, up to the first whose span reaches minimum.

    Trims past that one are left out because their longest delay can outlast the high half of in.
    """
    warm = (0, TOP, 64, TOP, 0)
    points = {}
    for trim in TRIMS:
        schedule = [(trim, code) for code in warm + (0, 64, TOP)]
        rise, _, _ = delays(header, netlist, folder, schedule, f"dtc_scan{trim}")
        points[trim] = tuple(rise[len(warm):])
        if points[trim][2] - points[trim][0] >= minimum:
            break
    return points


def dtc_gain(header, netlist, folder, t_vco):
    """Trim, LSB, span and code-0 delay for a loop preset, in seconds."""
    points = scan(header, netlist, folder, max(SPAN_MIN, t_vco))
    spans = {trim: d[2] - d[0] for trim, d in points.items()}
    trim = inl.choose_trim(spans, max(SPAN_MIN, t_vco))
    d0, _, d127 = points[trim]
    return trim, (d127 - d0) / TOP, d127 - d0, d0


def main():
    header, netlist = spice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/dtc"))
    name, _ = spice.corner()
    print(f"dtc bench at {name}", file=sys.stderr)

    # pick the span trim
    points = scan(header, netlist, folder, SPAN_MIN)
    spans = {trim: d[2] - d[0] for trim, d in points.items()}
    for trim in spans:
        print(f"span{trim}_ns = {spans[trim] * 1e9:.4f}")
    trim = inl.choose_trim(spans, SPAN_MIN)
    print(f"s_trim = {trim}")

    # sweep every code once, in a scrambled order
    warm = [(trim, code) for code in (0, TOP, 0, 64, TOP, 32, 96, 0)]
    rise, fall, power = delays(header, netlist, folder, warm + [(trim, code) for code in ORDER], "dtc_sweep")
    by_code = np.empty(TOP + 1)
    by_code[ORDER] = rise[len(warm):]
    result = inl.transfer(by_code)

    print(f"span_ns = {result.span * 1e9:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"lsb_ps = {result.lsb * 1e12:.3f}")
    print(f"delay0_ns = {result.delay0 * 1e9:.4f}")
    print(f"fall_ns = {fall.max() * 1e9:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    np.savetxt(folder / "dtc_delays.txt", np.column_stack([np.arange(TOP + 1), by_code, result.residual_lsb]),
               header="code delay_s inl_lsb")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
