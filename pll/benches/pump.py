"""Charge pump bench"""

import argparse
import functools
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from pll import kitcells, measure, spice, spur
from pll.benches import ring

MARGIN = 0.5
PERIOD = 10e-9
EDGE = 50e-12
ENDS = ("lo", "hi")

# Locked pulse train
CLEAR = 10e-9
TRAIN_START = 30e-9
TRAIN_CYCLES = 16
TRAIN_SKIP = 6
TRAIN_STEP = 10e-12

# Hold run
HOLD_START = 20e-9
HOLD_STOP = 0.5e-6
HOLD_LEAD = 2e-9
HOLD_STEP = 100e-12
HOLD_EDGE = HOLD_START - 5e-9
HOLD_BAND = 5e-3
HOLD_DATA = "pump_hold.dat"
LEVELS = ("third", "two_thirds")

# Locked ripple with the ring as load
SPUR_TARGET = 1.2e9
SPUR_SPAN = 0.1
SPUR_START = 20e-9
SPUR_SKIP = 6
SPUR_PERIODS = 8
SPUR_LATER = 3
SPUR_TAIL = 1e-9
SPUR_HARMONICS = 3
SPUR_DATA = "pump_spur.dat"
RING_SUPPLY = "pwl(0 0 0.5n {vdd})"

# The net charge is read to a fraction of a ps of pump current, which the default truncation check
# missed by about 2 ps at tt.
SPUR_OPTIONS = "method=trap trtol=1"

# Charge trim ahead of the ripple run
TRIM_SKIP = 2
TRIM_PERIODS = 3


def log(message):
    print(f"pump: {message}", file=sys.stderr, flush=True)


def window(vdd):
    return {"lo": MARGIN, "hi": vdd - MARGIN}


def pwl(rises, vdd, width=PERIOD / 2, digits=5):
    points = [(0.0, 0.0)]
    for t in rises:
        points += [(t, 0.0), (t + EDGE, vdd), (t + width, vdd), (t + width + EDGE, 0.0)]
    return " ".join(f"{t:.{digits}e} {v:.4g}" for t, v in points)


def driver(name, source, out, vdd_node="vdd"):
    """A source resistance and two kit inverters, as the top level drives a block."""
    return [f"r{name} {source} {name}_r 200",
            f"x{name}1 {name}_r 0 0 {vdd_node} {vdd_node} {name}_n sky130_fd_sc_hd__inv_1",
            f"x{name}2 {name}_n 0 0 {vdd_node} {vdd_node} {out} sky130_fd_sc_hd__inv_2"]


def head(title, header, netlist, cells):
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', cells, "vsup vdd 0 {vdd}",
            "vlow low 0 0", "vhigh high 0 {vdd}"]


def bias(key):
    """A bias block for one pump, wired as at the top level: ibias_cp and ibias_buf to the pump."""
    return [f"xbias_{key} vdd 0 ibias_{key} ibuf_{key} ispare_{key} bias",
            f"xspare_{key} ispare_{key} ispare_{key} vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32"
            " pd=16.58 ps=16.58"]


def tail(measures, analysis, probes, options="method=trap"):
    names = [m.split()[2] for m in measures]
    lines = [f".options {options}", ".control", "set num_threads=1", "save " + " ".join(probes), analysis, *measures,
             "print " + " ".join(names), ".endc", ".end"]
    return lines, names


def static_deck(header, netlist, cells, vdd):
    """Up and down currents with the output held at each window end."""
    lines = head("charge pump static currents", header, netlist, cells)
    lets = []
    for end, level in window(vdd).items():
        for side in ("up", "dn"):
            key = f"{end}_{side}"
            up, dn = ("high", "low") if side == "up" else ("low", "high")
            lines += driver(f"du_{key}", up, f"up_{key}")
            lines += [f"xdub_{key} up_{key} 0 0 vdd vdd upb_{key} sky130_fd_sc_hd__inv_1"]
            lines += driver(f"dd_{key}", dn, f"dn_{key}")
            lines += [f"xddb_{key} dn_{key} 0 0 vdd vdd dnb_{key} sky130_fd_sc_hd__inv_1"]
            lines += driver(f"dh_{key}", "low", f"hold_{key}")
            lines += bias(key)
            lines += [f"xpump_{key} vdd 0 ibias_{key} ibuf_{key} up_{key} upb_{key} dn_{key} dnb_{key} hold_{key} low"
                      f" out_{key} charge_pump",
                      f"vout_{key} out_{key} 0 {level:.4f}"]
            lets.append(f"let i_{key} = i(vout_{key})")
    lines += [".options method=trap", ".control", "set num_threads=1", "op", *lets,
              "print " + " ".join(f"i_{end}_{side}" for end in ENDS for side in ("up", "dn")), ".endc", ".end"]
    return "\n".join(lines) + "\n", [f"i_{end}_{side}" for end in ENDS for side in ("up", "dn")]


def pumped(end, lines, ref, fb, hold, hsel="low"):
    """One bias, PFD, pump and filter at a window end, fed like the top level."""
    lines += bias(end)
    lines += driver(f"dr_{end}", ref, f"ref_{end}")
    lines += driver(f"df_{end}", fb, f"fb_{end}")
    lines += driver(f"dh_{end}", hold, f"hold_{end}")
    lines += driver(f"ds_{end}", hsel, f"hsel_{end}")
    lines += [f"xpfd_{end} vdd 0 ref_{end} fb_{end} up_{end} upb_{end} dn_{end} dnb_{end} pfd",
              f"vpump_{end} vdd vdd_{end} 0",
              f"xpump_{end} vdd_{end} 0 ibias_{end} ibuf_{end} up_{end} upb_{end} dn_{end} dnb_{end} hold_{end}"
              f" hsel_{end} out_{end} charge_pump",
              f"vm_{end} out_{end} vctrl_{end} 0",
              f"xfilter_{end} vdd 0 vctrl_{end} loop_filter",
              f"cw_vctrl_{end} vctrl_{end} 0 10f",
              *[f"cw_{net}_{end} {net}_{end} 0 3f" for net in ("up", "upb", "dn", "dnb")]]


def initial(vdd):
    return ".ic " + " ".join(f"v(vctrl_{e})={v:.4f} v(xfilter_{e}.vz)={v:.4f}" for e, v in window(vdd).items())


def train_deck(header, netlist, cells, vdd):
    """Aligned ref and fb edges, as in lock: the PFD overlap and the net charge per cycle."""
    edges = [CLEAR] + [TRAIN_START + k * PERIOD for k in range(TRAIN_CYCLES)]
    lines = head("charge pump locked train", header, netlist, cells)
    lines += [f"vref ref_s 0 pwl({pwl(edges, vdd)})", f"vfb fb_s 0 pwl({pwl(edges, vdd)})"]
    for end in ENDS:
        pumped(end, lines, "ref_s", "fb_s", "low")
    lines.append(initial(vdd))

    start = TRAIN_START + TRAIN_SKIP * PERIOD
    stop = TRAIN_START + TRAIN_CYCLES * PERIOD
    half = vdd / 2
    measures = []
    for end in ENDS:
        measures += [
            f"meas tran q_{end} integ i(vm_{end}) from={start:.5e} to={stop:.5e}",
            f"meas tran wup_{end} trig v(up_{end}) val={half:.4g} rise=1 td={start:.5e}"
            f" targ v(up_{end}) val={half:.4g} fall=1 td={start:.5e}",
            f"meas tran wdn_{end} trig v(dn_{end}) val={half:.4g} rise=1 td={start:.5e}"
            f" targ v(dn_{end}) val={half:.4g} fall=1 td={start:.5e}",
            f"meas tran ipump_{end} avg i(vpump_{end}) from={start:.5e} to={stop:.5e}",
        ]
    probes = [f"{kind}({net}_{end})" for end in ENDS
              for kind, net in (("i", "vm"), ("v", "up"), ("v", "dn"), ("i", "vpump"))]
    body, names = tail(measures, f"tran {TRAIN_STEP:.3e} {stop + 1e-9:.5e} 0 {TRAIN_STEP:.3e}", probes)
    return "\n".join(lines + body) + "\n", names


def hold_deck(header, netlist, cells, vdd):
    """Hold asserted while ref leads fb: vctrl must settle at the selected tap, not follow the pump."""
    count = int((HOLD_STOP - HOLD_START) / PERIOD) - 1
    ref = [CLEAR] + [HOLD_START + k * PERIOD for k in range(count)]
    fb = [CLEAR] + [HOLD_START + HOLD_LEAD + k * PERIOD for k in range(count)]
    lines = head("charge pump hold", header, netlist, cells)
    lines += [f"vref ref_s 0 pwl({pwl(ref, vdd)})", f"vfb fb_s 0 pwl({pwl(fb, vdd)})",
              f"vhold hold_s 0 pwl(0 0 {HOLD_EDGE:.5e} 0 {HOLD_EDGE + EDGE:.5e} {vdd:g})"]

    # one pump for each window end and tap
    for end in ENDS:
        for level, hsel in zip(LEVELS, ("low", "high")):
            pumped(f"{end}_{level}", lines, "ref_s", "fb_s", "hold_s", hsel)
    lines.append(".ic " + " ".join(f"v(vctrl_{end}_{level})={v:.4f} v(xfilter_{end}_{level}.vz)={v:.4f}"
                                   for end, v in window(vdd).items() for level in LEVELS))

    measures = []
    waves = []
    taps = []
    for end in ENDS:
        for level, tap in zip(LEVELS, ("hlo", "hhi")):
            key = f"{end}_{level}"
            measures += [f"meas tran vhold_{key} find v(vctrl_{key}) at={HOLD_STOP:.5e}",
                         f"meas tran vtap_{key} find v(xpump_{key}.{tap}) at={HOLD_STOP:.5e}"]
            waves.append(f"v(vctrl_{key})")
            taps.append(f"v(xpump_{key}.{tap})")
    # Device bypass halves this run. It moves the train's charge by a few ps, but hold figures are in mV.
    body, names = tail(measures, f"tran {HOLD_STEP:.3e} {HOLD_STOP + 1e-9:.5e} 0 {HOLD_STEP:.3e}", waves + taps,
                       "method=trap klu bypass=1")
    body.insert(body.index(".endc"), f"wrdata {HOLD_DATA} " + " ".join(waves))
    return "\n".join(lines + body) + "\n", names


def settle_time(time, wave, level, band, start):
    """Time from start until the wave last lies outside level +- band; a wave that ends outside raises."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2 or not np.all(np.isfinite(wave)):
        raise ValueError("need a finite wave and its time points, of one length")
    after = time >= start
    if not after.any():
        raise ValueError("the wave ends before the start")
    outside = np.abs(wave[after] - level) > band
    if outside[-1]:
        raise ValueError(f"the wave ends {abs(wave[-1] - level) * 1e3:.2f} mV from its level, outside the band")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[after][last + 1] - start)


def ring_gain(header, netlist, folder, vdd):
    """Band nearest the top rate at each window end, its frequency there, and the ring's gain (Hz/V)."""
    found = {}
    for end, level in window(vdd).items():
        points = [level, level + SPUR_SPAN] if end == "lo" else [level - SPUR_SPAN, level]
        at_end = 0 if end == "lo" else 1
        curves = {}

        # search bands at the window end, frequency falls as the code rises
        def frequencies(band):
            if band not in curves:
                steps = ring.staircase(header, netlist, folder / f"ring_{end}", band, points, vdd)
                curves[band] = [step[0] for step in steps]
            return curves[band]

        band = nearest_band(lambda b: frequencies(b)[at_end], SPUR_TARGET)
        low_f, high_f = curves[band]
        if high_f <= low_f:
            raise ValueError(f"band {band} does not rise with vctrl near the {end} window end")
        found[end] = (band, curves[band][at_end], (high_f - low_f) / (points[1] - points[0]))
        log(f"ring at the {end} end: band {band}, {curves[band][at_end] / 1e9:.4f} GHz, "
            f"{found[end][2] / 1e9:.4f} GHz/V")
    return found


def nearest_band(frequency, target):
    """The band nearest the target, walked from the middle band, in two or three runs where bisection took four."""
    return ring.walk_to_band(frequency, target, ring.BANDS // 2 - 1)


def spur_deck(header, netlist, cells, vdd, bands, advances, trim=False, later=0):
    """PFD, pump, filter and running ring at each window end, fb leading ref by the given advance."""
    start, periods = trim_window() if trim else spur_window()
    stop = start + (periods + later) * PERIOD + SPUR_TAIL
    rises = [SPUR_START + k * PERIOD for k in range(math.floor((stop - SPUR_START) / PERIOD) + 1)]
    lines = head("charge pump locked ripple", header, netlist, cells)

    # Give each ring a supply ramp of its own and start the rest from its operating point. Two
    # running rings have no operating point that converges, and a ramp of the whole supply leaves
    # a start-up tail on vctrl that outlasts the analysis window.
    lines += [f"vref ref_s 0 pwl({pwl([CLEAR] + rises, vdd)})"]
    for end in ENDS:
        lines += [f"vfb_{end} fb_{end}_s 0 pwl({pwl([CLEAR] + [t - advances[end] for t in rises], vdd, digits=9)})"]
        pumped(end, lines, "ref_s", f"fb_{end}_s", "low")
        for k in range(4):
            lines += driver(f"db{k}_{end}", "high" if (bands[end] >> k) & 1 else "low", f"b{k}_{end}")
        lines += [f"vring_{end} vdd_ring_{end} 0 {RING_SUPPLY}",
                  f"xring_{end} vdd_ring_{end} 0 vctrl_{end} b0_{end} b1_{end} b2_{end} b3_{end} osc_{end} ring_osc",
                  f"xbuf_{end} vdd_ring_{end} 0 osc_{end} fout_{end} ring_buffer",
                  f"xclk_{end} fout_{end} 0 0 vdd vdd clk_{end} sky130_fd_sc_hd__clkbuf_4",
                  f"cw_osc_{end} osc_{end} 0 2f", f"cw_fout_{end} fout_{end} 0 10f", f"cw_clk_{end} clk_{end} 0 20f"]
    lines.append(initial(vdd) + " " + " ".join(f"v(osc_{end})=0" for end in ENDS))

    # net charge over the trim window, or over the ripple window
    measures = [f"meas tran qspur_{end} integ i(vm_{end}) from={start:.5e} to={start + periods * PERIOD:.5e}"
                for end in ENDS]
    probes = [f"v(vctrl_{end})" for end in ENDS] + [f"i(vm_{end})" for end in ENDS]
    body, names = tail(measures, f"tran {TRAIN_STEP:.3e} {stop:.5e} 0 {TRAIN_STEP:.3e}", probes, SPUR_OPTIONS)
    if not trim:
        body.insert(body.index(".endc"), f"wrdata {SPUR_DATA} " + " ".join(f"v(vctrl_{end})" for end in ENDS))
    return "\n".join(lines + body) + "\n", names


def spur_window(later=0):
    """Start and periods of the ripple analysis, clear of the start-up, or moved later by whole periods."""
    return SPUR_START + (SPUR_SKIP + later) * PERIOD - PERIOD / 2, SPUR_PERIODS


def trim_window():
    return SPUR_START + TRIM_SKIP * PERIOD - PERIOD / 2, TRIM_PERIODS


def mismatch_pct(up, down):
    """Up less down as a share of their mean, both given as magnitudes."""
    if up <= 0 or down <= 0:
        raise ValueError(f"pump currents must be positive magnitudes, got {up} and {down}")
    return 100.0 * (up - down) / ((up + down) / 2)


def offset_ps(charge, current):
    """Phase offset that cancels a net charge per cycle, in ps."""
    if current <= 0:
        raise ValueError("pump current must be positive")
    return charge / current * 1e12


def simulate(make, header, netlist, vdd, folder, name):
    text, names = make(header, netlist, "", vdd)
    missing = kitcells.missing_cells([Path(header).read_text(), Path(netlist).read_text(), text])
    if missing:
        text, names = make(header, netlist, kitcells.extract(missing), vdd)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = spice.values(spice.run(text, folder, name))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{name} run took {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.1f} s CPU")
    lost = [n for n in names if n not in found]
    if lost:
        raise spice.SimulationError(f"{name}: measures failed: {', '.join(lost)}")
    return found


def arguments(argv):
    parser = argparse.ArgumentParser(description="Charge pump bench")
    parser.add_argument("--hold", action="store_true", help="also run the hold run and print its settling")
    parser.add_argument("--later", action="store_true",
                        help=f"run the ripple {SPUR_LATER} periods longer and measure the spur there too")
    return parser.parse_args(argv)


def ripple_spur(time, wave, kvco, start, periods):
    """Worst sideband (dBc), its harmonic and the ripple amplitudes over one analysis window."""
    inside = time <= start + periods * PERIOD + TRAIN_STEP
    amplitudes = spur.ripple_amplitudes(time[inside], wave[inside], 1 / PERIOD, start, SPUR_HARMONICS)
    level, harmonic = spur.worst_spur_dbc(kvco, amplitudes, 1 / PERIOD)
    return level, harmonic, amplitudes


def main(argv=None):
    options = arguments(argv)
    header, netlist = spice.signoff_inputs()
    name, corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pump"))
    log(f"corner {name}, vctrl {MARGIN:.2f} V and {vdd - MARGIN:.2f} V")

    # Static currents and locked train
    static = simulate(static_deck, header, netlist, vdd, folder, "pump_static")
    train = simulate(train_deck, header, netlist, vdd, folder, "pump_train")
    if options.hold:
        hold = simulate(hold_deck, header, netlist, vdd, folder, "pump_hold")

    # Ring gain near each window end
    gains = ring_gain(header, netlist, folder, vdd)
    bands = {end: gains[end][0] for end in ENDS}
    currents = {end: (static[f"i_{end}_up"] - static[f"i_{end}_dn"]) / 2 for end in ENDS}

    # Null the net charge with a short run, fb first moved by the train's offset
    cycles = TRAIN_CYCLES - TRAIN_SKIP
    first = {end: offset_ps(train[f"q_{end}"] / cycles, currents[end]) * 1e-12 for end in ENDS}
    make = functools.partial(spur_deck, bands=bands, advances=first, trim=True)
    trimmed = simulate(make, header, netlist, vdd, folder, "pump_spur_trim")
    _, trim_periods = trim_window()
    advances = {end: first[end] + offset_ps(trimmed[f"qspur_{end}"] / trim_periods, currents[end]) * 1e-12
                for end in ENDS}
    for end in ENDS:
        log(f"fb advance at the {end} end: {first[end] * 1e12:.3f} ps from the train, "
            f"{advances[end] * 1e12:.3f} ps after the trim run")

    # Run the locked ripple
    later = SPUR_LATER if options.later else 0
    make = functools.partial(spur_deck, bands=bands, advances=advances, later=later)
    ripple = simulate(make, header, netlist, vdd, folder, "pump_spur")

    # Report each window end
    worst = {"mismatch": 0.0, "estimate": 0.0, "pulsed": 0.0, "overlap": 0.0, "hold": 0.0}
    for end in ENDS:
        up, down = static[f"i_{end}_up"], -static[f"i_{end}_dn"]
        overlap = (train[f"wup_{end}"] + train[f"wdn_{end}"]) / 2
        mismatch = mismatch_pct(up, down)
        estimate = abs(mismatch) / 100 * overlap * 1e12
        pulsed = offset_ps(train[f"q_{end}"] / cycles, (up + down) / 2)
        print(f"up_ua_{end} = {up * 1e6:.4f}")
        print(f"dn_ua_{end} = {down * 1e6:.4f}")
        print(f"mismatch_pct_{end} = {mismatch:.4f}")
        print(f"overlap_ns_{end} = {overlap * 1e9:.4f}")
        print(f"offset_estimate_ps_{end} = {estimate:.3f}")
        print(f"offset_pulsed_ps_{end} = {pulsed:.3f}")
        print(f"power_uw_{end} = {train[f'ipump_{end}'] * vdd * 1e6:.2f}")
        worst["mismatch"] = max(worst["mismatch"], abs(mismatch))
        worst["estimate"] = max(worst["estimate"], estimate)
        worst["pulsed"] = max(worst["pulsed"], abs(pulsed))
        worst["overlap"] = max(worst["overlap"], overlap)

    print(f"mismatch_pct = {worst['mismatch']:.4f}")
    print(f"overlap_ns = {worst['overlap'] * 1e9:.4f}")
    print(f"static_offset_ps = {worst['estimate']:.3f}")
    print(f"pulsed_offset_ps = {worst['pulsed']:.3f}")

    if options.hold:
        report_hold(folder, hold, worst)
    report_spur(folder, gains, first, advances, currents, ripple, later)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    return 0


def report_hold(folder, hold, worst):
    """Each hold level's error, and its settling from the opposite window end."""
    time, waves = spice.read_columns(folder / HOLD_DATA)
    keys = [f"{end}_{level}" for end in ENDS for level in LEVELS]
    if len(waves) != len(keys):
        raise spice.SimulationError(f"{HOLD_DATA} holds {len(waves)} waves, not {len(keys)}")
    settle = []
    for key, wave in zip(keys, waves):
        error = (hold[f"vhold_{key}"] - hold[f"vtap_{key}"]) * 1e3
        print(f"hold_vctrl_{key} = {hold[f'vhold_{key}']:.4f}")
        print(f"hold_error_mv_{key} = {error:.2f}")
        worst["hold"] = max(worst["hold"], abs(error))
    for end, level in zip(("hi", "lo"), LEVELS):
        key = f"{end}_{level}"
        wave = waves[keys.index(key)]
        settle.append(settle_time(time, wave, hold[f"vtap_{key}"], HOLD_BAND, HOLD_EDGE))
        print(f"hold_settle_ns_{level} = {settle[-1] * 1e9:.1f}")
    print(f"hold_error_mv = {worst['hold']:.2f}")
    print(f"hold_settle_ns = {max(settle) * 1e9:.1f}")


def report_spur(folder, gains, first, advances, currents, ripple, later):
    """The reference spur at each window end, and how far it moves with the window moved later."""
    time, waves = spice.read_columns(folder / SPUR_DATA)
    if len(waves) != len(ENDS):
        raise spice.SimulationError(f"{SPUR_DATA} holds {len(waves)} waves, not {len(ENDS)}")
    start, periods = spur_window()
    levels, moves = [], []
    for end, wave in zip(ENDS, waves):
        band, frequency, kvco = gains[end]
        level, harmonic, amplitudes = ripple_spur(time, wave, kvco, start, periods)
        residual = offset_ps(ripple[f"qspur_{end}"] / periods, currents[end])
        print(f"spur_band_{end} = {band}")
        print(f"spur_fvco_ghz_{end} = {frequency / 1e9:.4f}")
        print(f"spur_kvco_ghz_per_v_{end} = {kvco / 1e9:.4f}")
        print(f"spur_fb_advance_train_ps_{end} = {first[end] * 1e12:.3f}")
        print(f"spur_fb_advance_ps_{end} = {advances[end] * 1e12:.3f}")
        print(f"spur_residual_offset_ps_{end} = {residual:.3f}")
        for h, amplitude in enumerate(amplitudes, start=1):
            print(f"ripple_uv_h{h}_{end} = {amplitude * 1e6:.4f}")
        print(f"spur_worst_harmonic_{end} = {harmonic}")
        print(f"ref_spur_dbc_{end} = {level:.2f}")
        levels.append(level)
        if later:
            moved, _, _ = ripple_spur(time, wave, kvco, spur_window(later)[0], periods)
            print(f"ref_spur_later_dbc_{end} = {moved:.2f}")
            moves.append(abs(moved - level))
    print(f"ref_spur_dbc = {max(levels):.2f}")
    if later:
        print(f"spur_window_move_db = {max(moves):.2f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
