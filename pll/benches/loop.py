"""Closed loop on transistors"""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from model import step as model_step
from model.loop import ModelError, Stepper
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
START_EDGES = 10


def log(message):
    print(message, file=sys.stderr, flush=True)


def target_hz():
    return (N + F / 65536) * F_REF


def deck(header, netlist, extra, preset, t_ref0, stop, folder, probes, clear=None):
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
        f"vref ref_a 0 pulse(0 {{vdd}} {t_ref0:.4e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e})",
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
    icp, offset = model_bench.pump_at(model_bench.pump_figures(header, netlist, folder / "pump", vdd), vctrl)
    log(f"loop: model Kvco {kvco / 1e6:.1f} MHz/V, Icp {icp * 1e6:.2f} uA, R {r / 1e3:.2f} kOhm, "
        f"C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    return model_step.loop_from(kvco, icp, r, c1, c2, target_hz() / F_REF, offset=offset, f_ref=F_REF)


def compare(loop, ref_edges, fb_edges, time_s, vctrl, vz, lock_vctrl, folder):
    """The model's phase-step response against the transistor run's, as printed figures.

    The model starts from the run's own state at the edge of the largest error among the first ten:
    the phase error and both filter voltages against the lock vctrl. The operating point and the PFD
    clear pulse move vctrl before the reference starts, and the DTC register starts clear, so the
    codes' mean delay adds to the start error over the first edges.
    """
    paired, errors_ps = measure.phase_errors(ref_edges, fb_edges)

    # start at the largest error of the first edges, once the DTC register holds live codes
    first = int(np.argmax(np.abs(errors_ps[:START_EDGES])))
    paired, errors_ps = paired[first:], errors_ps[first:]
    print(f"model_start_edge = {first}")
    steps = np.rint((paired - paired[0]) / T_REF).astype(int)
    if np.any(np.diff(steps) != 1):
        raise measure.MeasureError("the transistor run misses a reference cycle, so the responses can't be aligned")
    errors = errors_ps * 1e-12
    times_s = steps * T_REF
    start = (np.interp(paired[0], time_s, vz) - lock_vctrl, np.interp(paired[0], time_s, vctrl) - lock_vctrl)
    print(f"model_start_vz_mv = {start[0] * 1e3:.2f}")
    print(f"model_start_vctrl_mv = {start[1] * 1e3:.2f}")
    stepper = Stepper(loop, (*start, errors[0]))
    modelled = [errors[0]]
    for _ in range(len(errors) - 1):
        modelled.append(stepper.step(modelled[-1]))
    modelled = np.array(modelled)
    np.savetxt(Path(folder) / "step_response.txt", np.column_stack([times_s, errors, modelled]),
               header="time_s transistor_error_s model_error_s")
    ours, theirs = model_step.features(times_s, modelled), model_step.features(times_s, errors)
    for key in ours:
        scale = 1e9 if key.endswith("time_s") or key in ("zero_crossing_s", "settle_s") else 1e12
        unit = "ns" if scale == 1e9 else "ps"
        print(f"model_{key[:-2]}_{unit} = {ours[key] * scale:.3f}")
        print(f"transistor_{key[:-2]}_{unit} = {theirs[key] * scale:.3f}")
    print(f"model_rms_difference_pct = {model_step.rms_difference_pct(modelled, errors, errors[0]):.2f}")
    return model_step.agreement(ours, theirs)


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

    # Run the loop from the preset
    run = folder / "lock"
    run.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck(header, netlist, extra, preset, t_ref0, RUN_S, run, probes, clear), run, "lock", timeout=3 * 3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    lock_cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    ref_edges, fb_edges, time_s, vctrl_wave, vz_wave = edges(run / "waves.txt", vdd)
    ref_edges, fb_edges = regular(ref_edges, fb_edges, t_ref0)
    vctrl_end = settled_vctrl(time_s, vctrl_wave, ref_edges)

    print(f"start_error_ps = {measure.start_error_ps(ref_edges, fb_edges):.2f}")
    print(f"lock_error_ps = {measure.lock_error_ps(ref_edges, fb_edges):.2f}")
    print(f"settle_ns = {settle_ns(ref_edges, fb_edges):.1f}")
    positions = measure.position_errors(ref_edges, fb_edges, measure.fractional_period(F))
    for position, error in enumerate(positions):
        print(f"position_{position}_error_ps = {error:.2f}")
    print(f"position_spread_ps = {np.ptp(positions):.2f}")
    print(f"reference_start_ns = {t_ref0 * 1e9:.4f}")
    print(f"fb_mhz = {measure.frequency_hz(fb_edges[-21:]) / 1e6:.5f}")
    print(f"vctrl_end_v = {vctrl_end:.4f}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_vctrl_error_mv = {(vctrl - vctrl_end) * 1e3:.2f}")
    print(f"preset_gain_word = {word}")
    print(f"dtc_span_trim = {s_trim}")

    # Compare with the model from the same corner's blocks. A comparison that can't be made
    # leaves model_error_pct out, so its row fails while the lock figures stand.
    try:
        loop = model_loop(header, netlist, folder, vdd, band, vctrl)
        agreement = compare(loop, ref_edges, fb_edges, time_s, vctrl_wave, vz_wave, vctrl_end, run)
        print(f"model_error_pct = {agreement:.2f}")
    except (ModelError, measure.MeasureError) as error:
        log(f"loop: no model comparison: {error}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"lock_run_cpu_s = {lock_cpu:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ModelError, OSError, ValueError) as error:
        log(f"loop: {error}")
        sys.exit(1)
