"""Analog power at 1.2 GHz"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from pll import kitcells, measure, spice
from pll.benches import dtc
from pll.benches import loop
from pll.benches import ring

N = 12
F_REF = 100e6
T_REF = 1 / F_REF
STEPS_PER_CYCLE = 50
FIRST_S = 25e-9
SETTLE_CYCLES = 2
CYCLES = 20
LOADS = ["xload_clk clk 0 0 vload vload clk_l sky130_fd_sc_hd__clkinv_4", "cload clk_l 0 20f",
         "xload_fb fb_out 0 0 vload vload fb_l sky130_fd_sc_hd__inv_1",
         "xload_sign sign_out 0 0 vload vload sign_l sky130_fd_sc_hd__inv_1"]


def log(message):
    print(f"power: {message}", file=sys.stderr, flush=True)


def statics(band, span_trim):
    """Logic inputs held for the run: the band, modulus 12, DTC code 0, the span trim in use, no hold."""
    levels = {f"b{k}": (band >> k) & 1 for k in range(4)}
    levels |= {"hold": 0, "hsel": 0}
    levels |= {f"p{k}": ((N - 8) >> k) & 1 for k in range(3)}
    levels |= {f"c{k}": 0 for k in range(7)}
    levels |= {f"s{k}": (span_trim >> k) & 1 for k in range(dtc.TRIM_BITS)}
    levels |= {f"t{k}": (loop.BBPD_TRIM >> k) & 1 for k in range(6)}
    return levels


def pins():
    return ["ref", "b0", "b1", "b2", "b3", "hold", "hsel", "p0", "p1", "p2", *[f"c{k}" for k in range(7)],
            *[f"s{k}" for k in range(dtc.TRIM_BITS)], *[f"t{k}" for k in range(6)], "fb_out", "sign_out", "clk"]


def deck(header, netlist, extra, band, vctrl, t_ref0, stop, probes, measures=(), clear=None):
    """pll_analog with static inputs, the reference from t_ref0 on, and the outputs loaded."""
    step = 1 / (N * F_REF * STEPS_PER_CYCLE)
    clearing = (f"vclear ref_s ref_a pwl(0 0 {clear:.4e} 0 {clear + 50e-12:.4e} {{vdd}} {clear + loop.CLEAR_S:.4e}"
                f" {{vdd}} {clear + loop.CLEAR_S + 50e-12:.4e} 0)") if clear is not None else "vclear ref_s ref_a 0"
    lines = [
        "* analog power at 1.2 GHz",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{extra}"',
        "vdd vdd 0 {vdd}",
        "vload vload 0 {vdd}",
        "",
        "* reference through its source resistance",
        f"vref ref_a 0 pulse(0 {{vdd}} {t_ref0:.4e} 50p 50p {T_REF / 2 - 50e-12:.4e} {T_REF:.4e})",
        clearing,
        "rref ref_s ref 50",
        "",
        "* static controls",
        *[f"v{name} {name} 0 {'{vdd}' if value else 0}" for name, value in statics(band, dtc.trim_in_use(spice.corner()[0])).items()],
        "",
        "* pll_analog and the logic and clock loads on their own supply",
        f"xpll vdd 0 {' '.join(pins())} pll_analog",
        *LOADS,
        "",
        "* Start one ring node low so that every stage starts from a logic level.",
        f".ic v(xpll.vctrl)={vctrl:.4f} v(xpll.xfilter.vz)={vctrl:.4f} v(xpll.osc)=0",
        ".options method=trap klu bypass=1",
        ".control",
        f"save {' '.join(probes)}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        *measures,
        f"wrdata waves.txt {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mean_power(time, current, vdd, start, stop):
    """Mean power (W) that a supply of vdd delivers between start and stop; ngspice gives a source's
    current flowing into its positive node, so a delivering supply reads negative."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("need a finite supply current at each time point")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"the run covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                         f"not {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    grid = np.linspace(start, stop, 20001)
    return -vdd * float(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))


def main():
    corner, conditions = spice.corner()
    header, netlist = spice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build/power" / corner))
    vdd = conditions["vdd"]
    target = N * F_REF

    # Preset band and vctrl at this corner
    log(f"preset at {corner} for {target / 1e9:.3f} GHz")
    band, vctrl = ring.preset(header, netlist, folder / "ring", target)
    log(f"band {band}, vctrl {vctrl:.4f} V")

    # Collect the top level and the kit cells it uses
    top = (spice.ROOT / "circuits/pll_analog.spice").read_text()
    extra = folder / "top.spice"
    used = kitcells.missing_cells([Path(netlist).read_text(), top, "\n".join(LOADS)])
    extra.write_text(top + kitcells.extract(used))

    # Find the first fb edge that finds the PFD clear, with the reference held off
    first_probes = ["v(xpll.fb)", "v(xpll.up)", "v(xpll.dn)"]
    run = folder / "first"
    spice.run(deck(header, netlist, extra, band, vctrl, 1.0, FIRST_S, first_probes), run, "first")
    clear = None
    up, down = loop.pfd_state(run / "waves.txt", vdd, loop.SETTLE_S)
    log(f"PFD at {loop.SETTLE_S * 1e9:.0f} ns has up {int(up)} and dn {int(down)}")
    if down and not up:
        clear = loop.SETTLE_S
        run = folder / "cleared"
        spice.run(deck(header, netlist, extra, band, vctrl, 1.0, FIRST_S, first_probes, clear=clear), run, "cleared")
    after = loop.SETTLE_S + loop.CLEAR_S + 0.5e-9 if clear is not None else 0.5e-9
    t_ref0 = loop.first_clear_edge(run / "waves.txt", vdd, 0.0, after)
    log(f"reference starts with the fb edge at {t_ref0 * 1e9:.3f} ns")

    # Run the closed loop from the aligned start
    start = t_ref0 + SETTLE_CYCLES * T_REF
    stop = start + CYCLES * T_REF
    probes = ["v(xpll.ref_i)", "v(xpll.fb)", "v(xpll.vctrl)", "i(vdd)"]
    run = folder / "power"
    spice.run(deck(header, netlist, extra, band, vctrl, t_ref0, stop + 0.1e-9, probes, clear=clear), run, "power")
    time, (ref_wave, fb_wave, vctrl_wave, supply) = spice.read_columns(run / "waves.txt")
    ref_edges = measure.crossings(time, ref_wave, vdd / 2)
    fb_edges = measure.crossings(time, fb_wave, vdd / 2)
    ref_edges = ref_edges[ref_edges >= t_ref0 - 0.1e-9]
    fb_edges = fb_edges[fb_edges > t_ref0 - T_REF / 2]
    inside = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]

    print(f"analog_mw = {mean_power(time, supply, vdd, start, stop) * 1e3:.3f}")
    print(f"fb_mhz = {measure.frequency_hz(inside) / 1e6:.4f}")
    print(f"lock_error_ps = {measure.lock_error_ps(ref_edges, fb_edges, cycles=CYCLES):.2f}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    print(f"vctrl_end_v = {vctrl_wave[-1]:.4f}")
    print(f"preset_band = {band}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)
