"""Closed loop on transistors"""

import argparse
import dataclasses
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model import step as model_step
from model.loop import ModelError
from pll import cosim, kitcells, measure, spice
from pll.benches import dtc as dtc_bench
from pll.benches import model as model_bench
from pll.benches import ring as ring_bench

N = 10
F = 0x3333
F_REF = 100e6
T_REF = 1 / F_REF
RUN_S = 1.4e-6
FIRST_S = 25e-9
SETTLE_S = 2e-9
CLEAR_S = 1e-9
STEPS_PER_CYCLE = 50
START_ERROR_S = 1.3e-9
BBPD_TRIM = 32
KVCO_STEP_V = 0.04
STEP_S = 1.0e-9
STEP_RUN_S = 0.5e-6
BASE_CYCLES = 20


def log(message):
    print(message, file=sys.stderr, flush=True)


def target_hz():
    return (N + F / 65536) * F_REF


def deck(header, netlist, extra, preset, t_ref0, stop, folder, probes, clear=None, step_at=None):
    """The whole loop: reference, pll_analog, and pll_ctrl in d_cosim started in run from the preset."""
    step = 1 / (target_hz() * STEPS_PER_CYCLE)
    harness = cosim.ctrl_harness(folder, preset)
    pins = ["ref", "b0", "b1", "b2", "b3", "hold", "hsel", "p0", "p1", "p2", *[f"c{k}" for k in range(7)],
            *[f"s{k}" for k in range(4)], *[f"t{k}" for k in range(6)], "fb", "sign", "clk"]
    lines = [
        "* runfabricclock closed loop",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{extra}"',
        "vdd vdd 0 {vdd}",
        "* reference through its source resistance",
        *reference_source(t_ref0, stop, step_at),
        "* one early pulse that clears a PFD left set by the operating point",
        f"vclear ref_s ref_a pwl(0 0 {clear:.4e} 0 {clear + 50e-12:.4e} {{vdd}} {clear + CLEAR_S:.4e} {{vdd}} {clear + CLEAR_S + 50e-12:.4e} 0)"
        if clear is not None else "vclear ref_s ref_a 0",
        "rref ref_s ref 50",
        "* logic reset",
        "vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})",
        *harness,
        f"xpll vdd 0 {' '.join(pins)} pll_analog",
        "* status outputs, loaded as fabric inputs",
        "clocked locked 0 2f",
        "ccal_fail cal_fail 0 2f",
        "* clock output load, a fabric clock root",
        "xload clk 0 0 vdd vdd clk_l sky130_fd_sc_hd__clkinv_4",
        "cload clk_l 0 20f",
        "* A ring at rest sits at mid-rail, which would leave the divider, DTC and PFD at mid-rail too.",
        "* Start one ring node low so that every stage starts from a logic level.",
        f".ic v(xpll.vctrl)={preset['vctrl']:.4f} v(xpll.xfilter.vz)={preset['vctrl']:.4f} v(xpll.osc)=0",
        "* KLU and device bypass keep the whole loop under 30 minutes a corner",
        ".options method=trap klu bypass=1",
        ".control",
        f"save {' '.join(probes)}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata waves.txt {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference_source(t_ref0, stop, step_at=None):
    """The reference source, as a pulse train or, with a step, as the same corners in a PWL."""
    if step_at is None:
        return [f"vref ref_a 0 pulse(0 {{vdd}} {t_ref0:.4e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e})"]

    # Write the pulse's corners out, each rising edge from step_at on moved later by STEP_S
    start = float(f"{t_ref0:.4e}")
    corners = ["0 0"]
    cycle = 0
    while start + cycle * T_REF < stop:
        rise = start + cycle * T_REF
        if rise >= step_at - T_REF / 4:
            rise += STEP_S
        for time_s, level in ((rise, "0"), (rise + 50e-12, "{vdd}"), (rise + T_REF / 2, "{vdd}"),
                              (rise + T_REF / 2 + 50e-12, "0")):
            corners.append(f"{time_s:.10e} {level}")
        cycle += 1
    lines = ["vref ref_a 0 pwl("]
    for k in range(0, len(corners), 4):
        lines.append("+ " + " ".join(corners[k:k + 4]))
    lines.append("+ )")
    return lines


def step_time(t_ref0):
    """The first regular reference edge at or after the locking run's end, which the step delays."""
    start = float(f"{t_ref0:.4e}")
    return start + math.ceil((RUN_S - start) / T_REF - 1e-6) * T_REF


def edges(path, vdd):
    """Rising edges of ref and fb at the PFD inputs, and the filter's two capacitor voltages with their time."""
    time_s, (ref, fb, vctrl, vz) = spice.read_columns(path)
    return (measure.crossings(time_s, ref, vdd / 2), measure.crossings(time_s, fb, vdd / 2), time_s,
            vctrl, vz)


def settled_vctrl(time_s, vctrl, ref_edges, cycles=20):
    """Mean vctrl over the last reference cycles of a run."""
    if len(ref_edges) < cycles + 1:
        raise measure.MeasureError(f"only {len(ref_edges)} reference edges, {cycles + 1} needed")
    inside = time_s >= ref_edges[-cycles - 1]
    return float(np.trapezoid(vctrl[inside], time_s[inside]) / (time_s[inside][-1] - time_s[inside][0]))


def pfd_state(path, vdd, at):
    """Whether up and dn are high at a time of a run without reference."""
    time_s, (_, up, down) = spice.read_columns(path)
    return np.interp(at, time_s, up) > vdd / 2, np.interp(at, time_s, down) > vdd / 2


def first_clear_edge(path, vdd, advance, after):
    """The first fb edge that finds the PFD clear for the reference's advance on it, in a run without reference."""
    time_s, (fb, up, down) = spice.read_columns(path)
    for edge in measure.crossings(time_s, fb, vdd / 2):
        start = edge - advance
        window = (time_s >= start - 1e-9) & (time_s <= start)
        if start >= after and np.max(up[window]) < vdd / 2 and np.max(down[window]) < vdd / 2:
            return edge
    raise measure.MeasureError(f"no fb edge finds the PFD clear {advance * 1e9:.1f} ns before it")


def regular(ref_edges, fb_edges, t_ref0):
    """Edges from the first regular reference edge on, leaving out the clearing pulse."""
    ref_edges = ref_edges[ref_edges >= t_ref0 - 0.1e-9]
    return ref_edges, fb_edges[fb_edges > t_ref0 - T_REF / 2]


def settle_ns(ref_edges, fb_edges, limit_ps=50):
    """Time after which every edge pair stays within the limit."""
    paired, error = measure.phase_errors(ref_edges, fb_edges)
    outside = [t for t, e in zip(paired, error) if abs(e) >= limit_ps]
    return (outside[-1] if outside else paired[0]) * 1e9


def model_loop(header, netlist, folder, vdd, band, vctrl):
    """The phase-domain loop at the preset, from this corner's ring, pump and filter."""
    low, high = vctrl - KVCO_STEP_V, vctrl + KVCO_STEP_V
    found = ring_bench.staircase(header, netlist, folder / "kvco", band, [low, high], vdd)
    kvco = (found[1][0] - found[0][0]) / (high - low)
    r, c1, c2 = model_bench.filter_values(header, netlist, folder / "filter", vdd)

    # take the rest of vctrl's load beside the filter's C2
    load = model_bench.vctrl_load(header, netlist, folder / "vctrl", vdd, [vctrl])[0]
    print(f"vctrl_load_pf = {load * 1e12:.4f}")
    icp, offset = model_bench.pump_at(model_bench.pump_figures(header, netlist, folder / "pump", vdd), vctrl)
    log(f"loop: model Kvco {kvco / 1e6:.1f} MHz/V, Icp {icp * 1e6:.2f} uA, R {r / 1e3:.2f} kOhm, "
        f"C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF with {load * 1e12:.3f} pF more on vctrl")
    return model_step.loop_from(kvco, icp, r, c1, c2 + load, target_hz() / F_REF, offset=offset, f_ref=F_REF)


def split_at_step(ref_edges, fb_edges, step_at):
    """Edges of the locking run and of the step response, divided at the delayed reference edge."""
    ahead = fb_edges < step_at - T_REF / 2
    return (ref_edges[ref_edges < step_at], fb_edges[ahead]), (ref_edges[ref_edges >= step_at], fb_edges[~ahead])


def step_compare(loop, locking, stepped, folder):
    """The model's and the transistors' responses to the reference step, as printed figures.

    The transistor response is taken from the mean error of the settled cycles before the step, and the
    model starts settled, so neither carries the locking run's start state.
    """
    _, settled_ps = measure.phase_errors(*locking)
    if settled_ps.size < BASE_CYCLES:
        raise measure.MeasureError(f"only {settled_ps.size} settled edge pairs before the step, {BASE_CYCLES} needed")
    baseline = float(np.mean(settled_ps[-BASE_CYCLES:])) * 1e-12
    paired, errors_ps = measure.phase_errors(*stepped)
    cycles = np.rint((paired - paired[0]) / T_REF).astype(int)
    if paired[0] > stepped[0][0] + 0.1e-9 or np.any(np.diff(cycles) != 1):
        raise measure.MeasureError("the step response misses a reference cycle, so the responses can't be aligned")
    times_s = cycles * T_REF
    transistor = errors_ps * 1e-12 - baseline

    # Run the settled model through the same delay of the reference
    settled = dataclasses.replace(loop, offset=0.0)
    modelled = model_step.response(settled, -STEP_S, transistor.size)
    np.savetxt(Path(folder) / "step_response.txt", np.column_stack([times_s, transistor, modelled]),
               header="time_s transistor_error_s model_error_s")

    # Compare the two averaged over the fractional period
    ours = model_step.step_features(times_s, modelled)
    theirs = model_step.step_features(times_s, transistor)
    print(f"step_baseline_ps = {baseline * 1e12:.2f}")
    print(f"step_error_ps = {transistor[0] * 1e12:.2f}")
    for key, scale, unit in (("zero_crossing", 1e9, "ns"), ("undershoot", 1e12, "ps"), ("undershoot_time", 1e9, "ns")):
        print(f"model_step_{key}_{unit} = {ours[key + '_s'] * scale:.3f}")
        print(f"transistor_step_{key}_{unit} = {theirs[key + '_s'] * scale:.3f}")
    averaged = [model_step.period_average(x)[1] for x in (modelled, transistor)]
    print(f"model_rms_difference_pct = {model_step.rms_difference_pct(*averaged, STEP_S):.2f}")
    return model_step.agreement(ours, theirs)


def save_loop(loop, path):
    Path(path).write_text(json.dumps(dataclasses.asdict(loop), indent=1) + "\n")


def load_loop(path):
    try:
        return model_step.Loop(**json.loads(Path(path).read_text()))
    except (TypeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path} holds no loop: {error}") from None


def report(run, loop_for, vdd, t_ref0, step_at):
    """Lock figures on the cycles before the step, then the model comparison on the step."""
    ref_edges, fb_edges, time_s, vctrl_wave, _ = edges(run / "waves.txt", vdd)
    ref_edges, fb_edges = regular(ref_edges, fb_edges, t_ref0)
    locking, stepped = split_at_step(ref_edges, fb_edges, step_at)
    before = time_s < step_at
    vctrl_end = settled_vctrl(time_s[before], vctrl_wave[before], locking[0])

    print(f"start_error_ps = {measure.start_error_ps(*locking):.2f}")
    print(f"lock_error_ps = {measure.lock_error_ps(*locking):.2f}")
    print(f"settle_ns = {settle_ns(*locking):.1f}")
    positions = measure.position_errors(*locking, measure.fractional_period(F))
    for position, error in enumerate(positions):
        print(f"position_{position}_error_ps = {error:.2f}")
    print(f"position_spread_ps = {np.ptp(positions):.2f}")
    print(f"reference_start_ns = {t_ref0 * 1e9:.4f}")
    print(f"reference_step_ns = {step_at * 1e9:.4f}")
    print(f"fb_mhz = {measure.frequency_hz(locking[1][-21:]) / 1e6:.5f}")
    print(f"vctrl_end_v = {vctrl_end:.4f}")

    # Compare with the model from the same corner's blocks at the lock point. A comparison that
    # can't be made leaves model_error_pct out, so its row fails while the lock figures stand.
    try:
        agreement = step_compare(loop_for(vctrl_end), locking, stepped, run)
        print(f"model_error_pct = {agreement:.2f}")
    except (ModelError, measure.MeasureError) as error:
        log(f"loop: no model comparison: {error}")
    return vctrl_end


def reread(folder):
    """Redo the figures from a kept run folder, without simulating."""
    folder = Path(folder)
    try:
        kept = json.loads((folder / "lock/run.json").read_text())
        vdd, t_ref0, step_at = kept["vdd"], kept["t_ref0"], kept["step_at"]
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ModelError(f"{folder / 'lock/run.json'} is not a kept run: {error}") from None
    log(f"loop: re-reading {folder}, not for sign-off")
    report(folder / "lock", lambda _: load_loop(folder / "lock/model_loop.json"), vdd, t_ref0, step_at)


def main():
    corner, conditions = spice.corner()
    header, netlist = spice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build/loop" / corner))
    vdd = conditions["vdd"]
    started = time.time()

    # Measure the presets at this corner
    log(f"loop: presets at {corner} for {target_hz() / 1e9:.4f} GHz")
    band, vctrl = ring_bench.preset(header, netlist, folder / "ring", target_hz())
    s_trim, lsb, span, delay0 = dtc_bench.dtc_gain(header, netlist, folder / "dtc", 1 / target_hz())
    # DTC codes in one VCO period, capped at 127.0 as in fracn
    word = cosim.gain_word(min(1 / (target_hz() * lsb), 127.0))
    preset = {"n": N, "f": F, "band": band, "vctrl": vctrl, "s_trim": s_trim, "gain_word": word,
              "bbpd_trim": BBPD_TRIM}
    log(f"loop: band {band}, vctrl {vctrl:.4f} V, span trim {s_trim}, LSB {lsb * 1e12:.2f} ps, gain word {word}")

    # Collect the top level and the kit cells it uses
    top = (spice.ROOT / "circuits/pll_analog.spice").read_text()
    cells = Path(netlist).read_text()
    extra = folder / "top.spice"
    extra.write_text(top + kitcells.extract(kitcells.missing_cells([cells, top, "xload clk 0 0 vdd vdd clk_l sky130_fd_sc_hd__clkinv_4"])))
    probes = ["v(xpll.ref_i)", "v(xpll.fb)", "v(xpll.vctrl)", "v(xpll.xfilter.vz)"]
    first_probes = ["v(xpll.fb)", "v(xpll.up)", "v(xpll.dn)"]

    # Find the first fb edge with the reference held off
    run = folder / "first"
    run.mkdir(parents=True, exist_ok=True)
    spice.run(deck(header, netlist, extra, preset, 1.0, FIRST_S, run, first_probes), run, "first")
    clear = None
    up, down = pfd_state(run / "waves.txt", vdd, SETTLE_S)
    log(f"loop: PFD at {SETTLE_S * 1e9:.0f} ns has up {int(up)} and dn {int(down)}")

    # Clear a dn left set by the operating point with one early reference pulse, and look again
    if down and not up:
        clear = SETTLE_S
        run = folder / "cleared"
        run.mkdir(parents=True, exist_ok=True)
        spice.run(deck(header, netlist, extra, preset, 1.0, FIRST_S, run, first_probes, clear), run, "cleared")
    after = SETTLE_S + CLEAR_S + 0.5e-9 if clear is not None else 0.5e-9
    try:
        fb_first = first_clear_edge(run / "waves.txt", vdd, START_ERROR_S, after)
    except measure.MeasureError:
        if clear is None:
            raise

        # An fb edge just after the clearing pulse sets dn again, as at ff_hot, so clear once more after it
        time_s, (fb, _, _) = spice.read_columns(run / "waves.txt")
        later = measure.crossings(time_s, fb, vdd / 2)
        later = later[later > clear + CLEAR_S]
        if later.size == 0:
            raise
        clear = float(later[0]) + 0.2e-9
        log(f"loop: dn set again by the fb edge at {later[0] * 1e9:.3f} ns, cleared again at {clear * 1e9:.3f} ns")
        spice.run(deck(header, netlist, extra, preset, 1.0, FIRST_S, run, first_probes, clear), run, "cleared")
        fb_first = first_clear_edge(run / "waves.txt", vdd, START_ERROR_S, clear + CLEAR_S + 0.5e-9)
    t_ref0 = fb_first - START_ERROR_S
    log(f"loop: first clear fb edge at {fb_first * 1e9:.3f} ns, reference starts at {t_ref0 * 1e9:.3f} ns")

    # Run the loop from the preset, then delay the reference once it has settled
    run = folder / "lock"
    run.mkdir(parents=True, exist_ok=True)
    step_at = step_time(t_ref0)
    log(f"loop: reference delayed by {STEP_S * 1e9:.1f} ns at {step_at * 1e9:.3f} ns")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(header, netlist, extra, preset, t_ref0, step_at + STEP_S + STEP_RUN_S, run, probes, clear, step_at),
              run, "lock", timeout=3 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    lock_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (run / "run.json").write_text(json.dumps({"vdd": vdd, "t_ref0": t_ref0, "step_at": step_at}) + "\n")

    # Model the loop at its lock point, keeping the parameters for a later re-read
    def loop_for(vctrl_end):
        loop = model_loop(header, netlist, folder, vdd, band, vctrl_end)
        save_loop(loop, run / "model_loop.json")
        return loop

    vctrl_end = report(run, loop_for, vdd, t_ref0, step_at)
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_vctrl_error_mv = {(vctrl - vctrl_end) * 1e3:.2f}")
    print(f"preset_gain_word = {word}")
    print(f"dtc_span_trim = {s_trim}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"lock_run_cpu_s = {lock_cpu:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Closed loop on transistors")
    parser.add_argument("--reread", type=Path, metavar="FOLDER",
                        help="redo the figures from a kept run folder without simulating; for development, never sign-off")
    options = parser.parse_args()
    try:
        if options.reread:
            reread(options.reread)
        else:
            main()
    except (spice.SimulationError, measure.MeasureError, ModelError, OSError, ValueError) as error:
        log(f"loop: {error}")
        sys.exit(1)
