"""Bias start-up bench"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from pll import kitcells, measure, spice

RAMPS = (1e-6, 100e-6)
START = 0.1e-6
AFTER = 5e-6
SETTLE_LIMIT = 2e-6
TOLERANCE = 0.1
FLOOR = 5e-6
POINTS_PER_RAMP = 400
OUTPUTS = ("ibias_cp", "ibias_buf", "ibias_dtc")

# pfet diode and the gate width it mirrors into, as each taking block has it
LOADS = {"ibias_cp": (8, 20), "ibias_buf": (8, 20)}

# DTC input during start-up: a divider pulse of four periods at 1.2 GHz, at a fifth of the reference
# rate to keep the run short, since only whether each edge passes is judged
F_REF = 100e6
PULSE = 4 / 1.2e9
PULSE_PERIOD = 50e-9
SEQUENCER = spice.ROOT / "rtl/sequencer.sv"


def log(message):
    print(f"bias: {message}", file=sys.stderr, flush=True)


def pfet(name, drain, gate, width):
    area = 0.29 * width
    return (f"{name} {drain} {gate} vdd vdd sky130_fd_pr__pfet_01v8 w={width:g} l=1 ad={area:.4g} as={area:.4g} "
            f"pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}")


def bias_wait():
    """The sequencer's wait from reset to band search, in seconds, read from its RTL."""
    found = re.search(r"parameter\s+int\s+BIAS_WAIT\s*=\s*(\d+)", SEQUENCER.read_text())
    if not found:
        raise ValueError(f"{SEQUENCER} sets no BIAS_WAIT")
    return int(found[1]) / F_REF


def dtc_pins(netlist):
    """The DTC's pins for the start-up run: code and trim held at 0, the rest by name."""
    text = Path(netlist).read_text()
    found = re.search(r"(?im)^\.subckt\s+dtc\s+([^\n]*)$", text)
    if not found:
        raise ValueError("netlist defines no subcircuit dtc")
    named = {"vdd": "vdd_dtc", "vss": "0", "ibias": "dtc_bias", "in": "in", "out": "out"}
    pins = []
    for port in found[1].split():
        if port.lower() in named:
            pins.append(named[port.lower()])
        elif re.fullmatch(r"[cs]\d+", port.lower()):
            pins.append("0")
        else:
            raise ValueError(f"dtc pin {port} is not one this bench drives")
    return " ".join(pins)


def deck(header, netlist, ramp, vdd, data):
    """Supply ramped from 0 V over ramp, then held; each output into its block's pfet diode, and the DTC's
    output into the DTC, pulsed from the ramp's end until band search would begin."""
    stop = START + ramp + max(AFTER, bias_wait())
    # the large step keeps the slow ramp cheap, and ngspice cuts it wherever a node moves
    largest = min(ramp, AFTER) / POINTS_PER_RAMP
    lines = ["* bias start-up bench", f'.include "{header}"', f'.include "{netlist}"', ".options method=trap klu",
             f"vsup vdd 0 pwl(0 0 {START:.6g} 0 {START + ramp:.6g} {vdd:.4g})",
             "xbias vdd 0 out_cp out_buf out_dtc bias"]

    # outputs through zero-volt probes into the loads
    for output in LOADS:
        short = output.split("_")[1]
        diode, mirror = LOADS[output]
        lines += [f"vprobe_{short} out_{short} load_{short} 0", pfet(f"xdiode_{short}", f"load_{short}", f"load_{short}", diode),
                  f"cw_{short} out_{short} 0 5f"]
        if mirror:
            lines.append(pfet(f"xmirror_{short}", "vdd", f"load_{short}", mirror))
    # DTC pulsed from the ramp's end through kit buffers
    first = START + ramp
    lines += [f"vclock clock 0 pulse(0 {vdd:.4g} {first:.6g} 50p 50p {PULSE - 50e-12:.6g} {PULSE_PERIOD:.6g})",
              "vprobe_supply vdd vdd_dtc 0",
              "xbuffer1 clock 0 0 vdd_dtc vdd_dtc in_n sky130_fd_sc_hd__inv_1",
              "xbuffer2 in_n 0 0 vdd_dtc vdd_dtc in sky130_fd_sc_hd__inv_2",
              "vprobe_dtc out_dtc dtc_bias 0", f"xdtc {dtc_pins(netlist)} dtc", "cw_dtc out_dtc 0 5f",
              "cload out 0 20f"]
    probes = " ".join(f"i(vprobe_{output.split('_')[1]})" for output in OUTPUTS)

    # the bias block's supply current leaves out the DTC and its buffers
    lines += [".control", "set num_threads=1", f"save {probes} i(vsup) i(vprobe_supply) v(in) v(out)",
              f"tran {largest / 10:.4g} {stop:.6g} 0 {largest:.4g}",
              "let bias_supply = i(vsup) + i(vprobe_supply)",
              f"wrdata {data} {probes} bias_supply v(in) v(out)", "echo bench_done = 1", ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    missing = kitcells.missing_cells([Path(header).read_text(), Path(netlist).read_text(), text])
    if missing:
        text = text.replace(".control", kitcells.extract(missing) + ".control", 1)
    return text


def dtc_ready(time, v_in, v_out, vdd, ramp_end):
    """Time after the ramp's end from which every input pulse lets the DTC's output rise within it.

    Infinite when the last pulse of the run still has no output edge.
    """
    rises = measure.crossings(time, v_in, vdd / 2, "rising")
    falls = measure.crossings(time, v_in, vdd / 2, "falling")
    outs = measure.crossings(time, v_out, vdd / 2, "rising")
    if rises.size < 2:
        raise ValueError(f"{rises.size} DTC input pulses in the run")
    passed = []
    for rise in rises:
        fall = falls[falls > rise]
        end = fall[0] if fall.size else time[-1]
        passed.append(bool(np.any((outs > rise) & (outs < end))))
    if not passed[-1]:
        return np.inf
    missed = [k for k, ok in enumerate(passed) if not ok]
    ready = rises[missed[-1] + 1] if missed else rises[0]
    return max(0.0, float(ready - ramp_end))


def settling(time, current, ramp_end, tolerance=TOLERANCE, floor=FLOOR):
    """Time after the ramp's end at which the current enters tolerance of its final value for good.

    The final value is the last sample. A final value under floor means the core never started, and
    the result is infinite.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("need equal one-dimensional time and current records of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase strictly")
    if not time[0] <= ramp_end < time[-1]:
        raise ValueError(f"the ramp ends at {ramp_end:g} s, outside the record")

    final = abs(current[-1])
    if final < floor:
        return np.inf, final
    outside = np.nonzero(np.abs(np.abs(current) - final) > tolerance * final)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last == time.size - 1:
        return np.inf, final
    return max(0.0, float(time[last + 1] - ramp_end)), final


def judge(time, currents, ramp_end):
    """Worst settling time over the outputs, and each output's final current."""
    if not currents:
        raise ValueError("no output current to judge")
    worst, finals = 0.0, {}
    for output, current in currents.items():
        settle, finals[output] = settling(time, current, ramp_end)
        worst = max(worst, settle)
    return worst, finals


def startup(header, netlist, folder, ramp, vdd):
    """Settling time after the ramp's end and after its start (worst output), final currents (A), supply power (W)
    and the number of time points."""
    name = f"bias_ramp{ramp * 1e6:g}us"
    data = Path(folder) / f"{name}.dat"
    data.unlink(missing_ok=True)
    text = spice.run(deck(header, netlist, ramp, vdd, data.name), folder, name)
    if spice.values(text).get("bench_done") != 1:
        raise spice.SimulationError(f"{name} did not finish")
    time, columns = spice.read_columns(data)
    *currents, supply, v_in, v_out = columns

    # judge each output against its own final value, from the ramp's end and from its start
    worst, finals = judge(time, dict(zip(OUTPUTS, currents)), START + ramp)
    rise, _ = judge(time, dict(zip(OUTPUTS, currents)), START)
    log(f"{name}: " + ", ".join(f"{output} {final * 1e6:.3f} uA" for output, final in finals.items())
        + f"; settled {rise * 1e6:.3f} us after the ramp began, {worst * 1e6:.3f} us after it ended")

    # the DTC's first passed pulse for good, against the sequencer's wait before band search
    ready = dtc_ready(time, v_in, v_out, vdd, START + ramp)
    log(f"{name}: the DTC passes every pulse from {ready * 1e6:.3f} us after the ramp's end, band search "
        f"begins {bias_wait() * 1e6:.2f} us after it")
    return worst, rise, finals, abs(supply[-1]) * vdd, time.size, ready


def main():
    header, netlist = spice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bias"))
    name, corner = spice.corner()
    vdd = corner["vdd"]
    log(f"corner {name}, supply ramps of {', '.join(f'{r * 1e6:g} us' for r in RAMPS)}")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # one run for each ramp
    results = {}
    for ramp in RAMPS:
        results[ramp] = startup(header, netlist, folder, ramp, vdd)
        log(f"ramp {ramp * 1e6:g} us: {results[ramp][4]} time points")

    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (finished.ru_utime + finished.ru_stime) - (started.ru_utime + started.ru_stime)
    for ramp in RAMPS:
        settle, rise = results[ramp][:2]
        ready = results[ramp][-1]
        print(f"startup_{ramp * 1e6:g}us = {int(settle <= SETTLE_LIMIT)}")
        print(f"settle_{ramp * 1e6:g}us_us = {settle * 1e6:.4f}")
        print(f"rise_{ramp * 1e6:g}us_us = {rise * 1e6:.4f}")
        print(f"dtc_ready_{ramp * 1e6:g}us = {int(ready < bias_wait())}")
        print(f"dtc_ready_{ramp * 1e6:g}us_us = {ready * 1e6:.4f}")
    print(f"bias_wait_us = {bias_wait() * 1e6:.2f}")
    _, _, finals, power, _, _ = results[RAMPS[0]]
    for output in OUTPUTS:
        print(f"{output}_ua = {finals[output] * 1e6:.4f}")
    print(f"settle_limit_us = {SETTLE_LIMIT * 1e6:g}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
