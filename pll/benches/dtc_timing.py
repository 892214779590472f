"""DTC code timing bench"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import fractional
from model.loop import ModelError
from pll import kitcells, measure, spice
from pll.benches import dtc as dtc_bench
from pll.benches.ring import retemper

RATES = (("1g2", 1.2e9, 12), ("0g8", 0.8e9, 8))
RESIDUE_TOP = 1 - 2 ** -16
START = 1e-9
LOGIC_DELAY = 1e-9
STEP_TOLERANCE = 50e-12
# Hold each code until its delay is static, so the held cycles stand for the static delays.
# nbias settles from the operating point over about 60 ns, and four code-0 cycles still left the
# delay moving 2.5 ps a cycle.
PATTERN = ("low",) * 8 + ("top",) * 4 + ("low",) * 3
HELD = {"low": 7, "top": 11}
WARM = 7
SETTLED = 0.1
PULSE_PERIODS = 4
STEP_MAX = 20e-12
PROBES = ("div_out", "fb", "xdut.t1b")

# LSB that the dtc bench gives at its trim in use at each corner
LSB = {"tt": 11.18e-12, "ss_hot": 11.6e-12, "ff_cold": 11.05e-12, "ss_cold": 11.19e-12, "ff_hot": 12.48e-12}

# Band 0 at 2 vdd / 3, from the ring bench at each corner
FAST_BAND = {"tt": 1.873e9, "ss_hot": 1.411e9, "ff_cold": 2.675e9, "ss_cold": 1.244e9, "ff_hot": 2.553e9}
FAST_MODULUS = 12
FAST_STEP = 4
SEARCH_TRIM = 0
SWEEP_AFTER = 2
FAST_WARM = 2
# Sweep the low codes in steps of 16 and the rest in steps of 4. The low codes pass with hundreds of ps
# to spare. The longer steps lengthen a delay by up to 2.1 ps and the fine codes' by under 0.6 ps (tt
# and ff_cold). Unless every code up to FAST_FINE_FROM passes with FAST_GUARD to spare, the sweep runs
# again over every 4th code.
FAST_COARSE = 16
FAST_FINE_FROM = 80
FAST_GUARD = 150e-12


# Other end of the temperature range at each corner's process, supply and passives, and the corner
# whose LSB stands there. tt has none, so its LSB at -40 C is measured by a probe run.
DRIFT_END = {"tt": (-40, None), "ss_hot": (-40, "ss_cold"), "ff_cold": (125, "ff_hot"),
             "ss_cold": (125, "ss_hot"), "ff_hot": (-40, "ff_cold")}
DRIFT_RATE = ("drift", 1.2e9, 12)
# The sequencer walks the span in run to keep the gain between these two at N = 12
WALK_N = 12
WALK_LOW = fractional.WALK_LOW
WALK_HIGH = fractional.WALK_HIGH[WALK_N]
PROBE_SHRINK = 2
# Code 0 for three cycles, then the top code for two, where the least margin lies
DRIFT_LOW = 3
DRIFT_TOP = 2


class TimingError(ValueError):
    pass


class DividerMiscount(TimingError):
    """The divider's pulses are not where its modulus puts them, so the run times no DTC code."""


def output_edges(time, wave, level, edge):
    """Crossings of a clean output, none when it never crosses that way (every edge swallowed)."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim == 1 and wave.size == np.size(time) and wave.size > 1 and np.all(np.isfinite(wave)):
        before, after = wave[:-1], wave[1:]
        hit = (before < level) & (after >= level) if edge == "rising" else (before > level) & (after <= level)
        if not np.any(hit):
            return np.array([])
    return measure.crossings(time, wave, level, edge)


def cycles(time, v_in, v_out, level, first):
    """Input rise, input fall, output rise and output fall of every input pulse from the first rise at or after first.

    A pulse with no output rise before the next input rise gets NaN. Two output rises in one pulse
    are a false edge and raise.
    """
    rises = measure.crossings(time, v_in, level, "rising")
    falls = measure.crossings(time, v_in, level, "falling")
    outs = output_edges(time, v_out, level, "rising")
    downs = output_edges(time, v_out, level, "falling")
    rises = rises[rises >= first]
    if rises.size == 0:
        raise TimingError(f"no input rise after {first * 1e9:.3f} ns")

    table = []
    for k, rise in enumerate(rises):
        stop = rises[k + 1] if k + 1 < rises.size else time[-1]
        fall = falls[(falls > rise) & (falls < stop)]
        if fall.size != 1:
            raise TimingError(f"input pulse {k} at {rise * 1e9:.3f} ns has {fall.size} falling edges")
        found = outs[(outs > rise) & (outs < stop)]
        if found.size > 1:
            raise TimingError(f"input pulse {k} at {rise * 1e9:.3f} ns has {found.size} output rises")
        if found.size == 0:
            table.append((rise, fall[0], np.nan, np.nan))
            continue
        drop = downs[(downs > found[0]) & (downs < stop)]
        table.append((rise, fall[0], found[0], drop[0] if drop.size else np.nan))
    return np.array(table)


def step_errors(delays, codes, held, lsb):
    """Error in LSB of each delay against the delay of its code held in the same run.

    held maps a code to the index of the cycle whose delay stands for that code held still.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size != len(codes):
        raise TimingError(f"{delays.size} delays for {len(codes)} codes")
    if not (np.isfinite(lsb) and lsb > 0):
        raise TimingError(f"LSB {lsb!r} is not a positive number")
    reference = {}
    for code, index in held.items():
        if not 0 <= index < len(codes):
            raise TimingError(f"held cycle {index} lies outside the {len(codes)} cycles")
        if codes[index] != code:
            raise TimingError(f"cycle {index} holds code {codes[index]}, not {code}")
        reference[code] = delays[index]
    missing = set(codes) - set(reference)
    if missing:
        raise TimingError(f"no held reference for codes {sorted(missing)}")
    if not np.all(np.isfinite(delays)):
        raise TimingError(f"output edge missing in cycle {int(np.nonzero(~np.isfinite(delays))[0][0])}")
    return np.array([(delay - reference[code]) / lsb for delay, code in zip(delays, codes)])


def settled(delays, held, lsb, label):
    """Raise unless each held cycle's delay lies within SETTLED LSB of the cycle before it."""
    delays = np.asarray(delays, dtype=float)
    for index in held:
        if not 1 <= index < delays.size:
            raise TimingError(f"{label}: held cycle {index} has no cycle before it")
        drift = (delays[index] - delays[index - 1]) / lsb
        if not abs(drift) < SETTLED:
            raise TimingError(f"{label}: the delay of held cycle {index} still moves {drift:+.3f} LSB a cycle")


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise TimingError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def narrowest_high(table):
    """Shortest time from an output rise to its fall over the pulse table, the fb high time that the logic sees."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] == 0:
        raise TimingError("no pulses to take the high time of")
    highs = table[:, 3] - table[:, 2]
    if not np.all(np.isfinite(highs)):
        raise TimingError(f"output edge missing in cycle {int(np.nonzero(~np.isfinite(highs))[0][0])}")
    if np.any(highs <= 0):
        raise TimingError("an output fall comes before its rise")
    return float(np.min(highs))


def largest_passing(codes, table):
    """Largest code of an ascending sweep whose output rises before the input falls, -1 when code 0 misses.

    Only the cycles up to the first miss count, because after a miss the register is cleared. A sweep
    that passes every code up to 127 has no miss, and gives None for it.
    """
    codes = list(codes)
    if len(codes) != len(table):
        raise TimingError(f"{len(table)} pulses for {len(codes)} codes")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise TimingError("sweep codes must rise")
    passed = [bool(np.isfinite(row[2]) and row[2] < row[1]) for row in table]
    if all(passed) and codes[-1] == dtc_bench.TOP:
        return codes[-1], None
    if all(passed):
        raise TimingError(f"every code up to {codes[-1]} passed; the sweep must reach a miss")
    miss = passed.index(False)
    if miss == 0 and codes[0] != 0:
        raise TimingError(f"the lowest code {codes[0]} already missed; the sweep must start lower")
    return (codes[miss - 1] if miss else -1), miss


def top_code(t_vco, lsb):
    """Largest code in use: the ideal gain T_vco / LSB times the largest residue, capped at 127."""
    return min(dtc_bench.TOP, math.ceil(t_vco / lsb * RESIDUE_TOP))


def deck(header, netlist, vdd, f_in, modulus, trim, changes, stop, data, probes=PROBES):
    period = 1 / f_in
    lines = ["* dtc timing bench", f'.include "{header}"', f'.include "{netlist}"', ".options method=trap",
             "vdd vdd 0 {vdd}",
             f"vclock clock 0 pulse(0 {{vdd}} {START} 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})",
             "rclock clock clock_r 100",
             "xclock1 clock_r 0 0 vdd vdd clock_n sky130_fd_sc_hd__inv_2",
             "xclock2 clock_n 0 0 vdd vdd osc sky130_fd_sc_hd__inv_4",
             "xbuf vdd 0 osc fin ring_buffer",
             "xclk fin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
             "cclk clk 0 10f",
             "xdiv vdd 0 fin p0 p1 p2 div_out divider",
             # the modulus register's clock buffer loads div_out as in pll_analog; its d is tied and q left open
             "xpreg vdd 0 div_out 0 0 0 preg_q0 preg_q1 preg_q2 modulus_register"]
    body = ""
    for bit in range(3):
        body += dtc_bench.driven(f"p{bit}", [(0.0, ((modulus - 8) >> bit) & 1)], vdd)

    # DTC with its bias, code drivers and the loads of fb
    lines += ["vdut vdd_dut 0 {vdd}",
              "xbias vdd 0 ibias_cp ibias_buf ibias bias",
              "xload_cp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xload_buf ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xdut vdd_dut 0 ibias div_out c0 c1 c2 c3 c4 c5 c6 s0 s1 s2 s3 fb dtc",
              "xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1",
              "xbbpd fb vdd 0 0 vdd vdd bbpd_q sky130_fd_sc_hd__dfxtp_1",
              "xfb fb 0 0 vdd vdd fb_out sky130_fd_sc_hd__buf_2",
              "croute fb 0 10f"]
    for bit in range(dtc_bench.TRIM_BITS):
        body += dtc_bench.driven(f"s{bit}", [(0.0, (trim >> bit) & 1)], vdd)
    for bit in range(7):
        body += dtc_bench.driven(f"c{bit}", [(at, (code >> bit) & 1) for at, code in changes], vdd)
    lines.append(body.rstrip())

    # 50 steps an input cycle, no coarser than the delays need
    step = min(STEP_MAX, period / 50)
    vectors = " ".join(f"v({node})" for node in probes)
    lines += [".control", f"save {vectors}", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}", f"wrdata {data} {vectors}",
              "echo bench_done = 1", ".endc", ".end"]
    text = "\n".join(lines) + "\n"
    missing = kitcells.missing_cells([Path(netlist).read_text(), text])
    if missing:
        text = text.replace(".control", kitcells.extract(missing) + ".control", 1)
    return text


def simulate(header, netlist, folder, name, stop, *settings, probes=PROBES):
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = f"{name}.txt"
    text = spice.run(deck(header, netlist, *settings, stop, data, probes), folder, name)
    if spice.values(text).get("bench_done") != 1:
        raise spice.SimulationError(f"{name} did not finish")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    print(f"{name}: {stop * 1e9:.0f} ns in {cpu:.0f} s of ngspice CPU", file=sys.stderr)
    return spice.read_columns(Path(folder) / data)


def steady_pulse(time, div_out, level, nominal):
    """Rise time and width of the second divider pulse of about the nominal width, None before it.

    The first pulse comes out of the divider's operating-point state, and its rise can sit tens of
    ps off the train that follows (74 ps at 1.7 GHz at tt with the extracted divider), so the anchor
    is taken one divider cycle later.
    """
    rises = measure.crossings(time, div_out, level, "rising")
    falls = measure.crossings(time, div_out, level, "falling")
    found = []
    for rise in rises:
        fall = falls[falls > rise]
        if fall.size and abs(fall[0] - rise - nominal) < 0.15 * nominal:
            found.append((rise, fall[0] - rise))
    return found[1] if len(found) > 1 else None


def first_pulse(header, netlist, folder, name, vdd, f_in, modulus, trim):
    """Rise time and width of the first steady divider pulse of the nominal width, with code 0.

    The deck is the timed run's own up to its first code change, because the operating point, and
    with it the divider's phase, depends on the whole deck.
    """
    fb_period = modulus / f_in
    nominal = PULSE_PERIODS / f_in
    for length in (2.2, 3.2):
        time, (div_out,) = simulate(header, netlist, folder, name, START + length * fb_period + nominal, vdd,
                                    f_in, modulus, trim, [(0.0, 0)], probes=("div_out",))
        found = steady_pulse(time, div_out, vdd / 2, nominal)
        if found is not None:
            return found
    raise TimingError(f"{name}: no second divider pulse of about {nominal * 1e9:.2f} ns")


def schedule(anchor, fb_period, width, codes):
    """Code changes that present the code of cycle s once divider pulse s-2 has ended.

    The change comes later than fb-clocked logic makes it, so the register's setup before edge s-1
    has less slack than in the loop. Cycle 0 starts at anchor; the cycles before it keep codes[0].
    """
    changes = [(0.0, codes[0])]
    for cycle in range(2, len(codes)):
        if codes[cycle] != changes[-1][1]:
            changes.append((anchor + (cycle - 2) * fb_period + width + LOGIC_DELAY, codes[cycle]))
    return changes


def timed_run(header, netlist, folder, name, vdd, f_in, modulus, trim, codes):
    """Pulse table of a run that applies one code to each divider pulse from the anchor on."""
    fb_period = modulus / f_in
    anchor, width = first_pulse(header, netlist, folder, f"{name}_start", vdd, f_in, modulus, trim)
    stop = anchor + (len(codes) - 1) * fb_period + (width + fb_period) / 2
    time, (div_out, fb, t1b) = simulate(header, netlist, folder, name, stop, vdd, f_in, modulus, trim,
                                        schedule(anchor, fb_period, width, codes))
    rises = measure.crossings(time, div_out, vdd / 2, "rising")
    rises = rises[rises >= anchor - fb_period / 4][:len(codes)]
    expected = anchor + fb_period * np.arange(len(codes))
    if rises.size < len(codes) or np.max(np.abs(rises - expected)) > STEP_TOLERANCE:
        raise DividerMiscount(f"{name}: divider pulses at {np.round(rises * 1e9, 3)} ns, not where the start-up "
                              f"run puts them ({np.round(expected * 1e9, 3)} ns)")
    table = cycles(time, div_out, fb, vdd / 2, anchor - fb_period / 4)
    return table[:len(codes)], time, t1b, width


def step_run(header, netlist, folder, label, f_in, modulus, trim, lsb, vdd):
    """Delay errors and margins of code steps between 0 and the top code at one rate."""
    top = top_code(1 / f_in, lsb)
    if top < 16:
        raise TimingError(f"top code {top} switches no thermometer bank")
    codes = [top if level == "top" else 0 for level in PATTERN]
    fb_period = modulus / f_in
    table, time, t1b, width = timed_run(header, netlist, folder, f"timing_{label}", vdd, f_in, modulus, trim, codes)
    print(f"{label}: code 0 to {top}, divider pulse {width * 1e9:.3f} ns every {fb_period * 1e9:.2f} ns",
          file=sys.stderr)

    # errors against the held codes, in the LSB that they give
    delays = table[:, 2] - table[:, 0]
    held = {0: HELD["low"] - WARM, top: HELD["top"] - WARM}
    measured_lsb = (delays[HELD["top"]] - delays[HELD["low"]]) / top
    settled(delays, HELD.values(), measured_lsb, label)
    errors = step_errors(delays[WARM:], codes[WARM:], held, measured_lsb)
    margins = table[:, 1] - table[:, 2]

    # time the bank lines on every cycle whose edge loads a new code
    # The banks must have switched before x climbs back through the restoring threshold, which out
    # marks by falling about 1 ns after in falls.
    switches = []
    for cycle in range(WARM, len(codes) - 1):
        if codes[cycle + 1] != codes[cycle]:
            moved = measure.crossings(time, t1b, vdd / 2, "rising" if codes[cycle + 1] < 16 else "falling")
            moved = moved[(moved > table[cycle, 2]) & (moved < table[cycle, 0] + fb_period)]
            if moved.size != 1 or not np.isfinite(table[cycle, 3]):
                raise TimingError(f"{label}: bank line t1 moved {moved.size} times after edge {cycle}")
            switches.append(table[cycle, 3] - moved[0])

    for cycle in range(WARM, len(codes)):
        print(f"{label}: cycle {cycle} code {codes[cycle]:3d} delay {delays[cycle] * 1e9:.4f} ns "
              f"error {errors[cycle - WARM]:+.3f} LSB margin {margins[cycle] * 1e9:.3f} ns", file=sys.stderr)
    return {"top": top, "error": worst(errors), "margin": float(np.min(margins[WARM:])),
            "switch": float(np.min(switches)), "lsb": measured_lsb, "delay0": float(delays[HELD["low"]]),
            "high": narrowest_high(table[WARM:])}


def fast_codes(fine_from):
    """Ascending sweep codes, every FAST_COARSE-th below fine_from and every FAST_STEP-th from there, and the top."""
    coarse = range(0, fine_from, FAST_COARSE)
    fine = range(fine_from, dtc_bench.TOP + 1, FAST_STEP)
    return sorted(set(coarse) | set(fine) | {dtc_bench.TOP})


def clear_below(codes, table, fine_from):
    """True when every code up to fine_from rises at least FAST_GUARD ahead of its input fall.

    Such codes neither miss nor come near the miss flop's clear, so the skipped codes between them
    would have passed as well.
    """
    codes = list(codes)
    if len(codes) != len(table):
        raise TimingError(f"{len(table)} pulses for {len(codes)} codes")
    table = np.asarray(table, dtype=float)
    low = [k for k, code in enumerate(codes) if code <= fine_from]
    margins = table[low, 1] - table[low, 2]
    return bool(np.all(np.isfinite(margins)) and np.all(margins >= FAST_GUARD))


def fast_run(header, netlist, folder, name, vdd, f_in, sweep):
    """Pulse table of a fast-band run: code 0 to warm up, the sweep, then the top code."""
    codes = [0] * FAST_WARM + list(sweep) + [dtc_bench.TOP] * SWEEP_AFTER
    table, _, _, _ = timed_run(header, netlist, folder, name, vdd, f_in, FAST_MODULUS, SEARCH_TRIM, codes)
    return table


def fast_band(header, netlist, folder, corner, vdd):
    """Largest code that passes a 4-period pulse at the fastest trial band, and whether a miss clears.

    Band search holds the shortest span trim, so the sweep runs at trim 0 over every FAST_STEP-th code
    from FAST_FINE_FROM, and the largest code is good to that step.
    """
    f_in = FAST_BAND[corner]
    sweep = fast_codes(FAST_FINE_FROM)
    print(f"fast band {f_in / 1e9:.2f} GHz: codes 0 to {FAST_FINE_FROM - FAST_COARSE} in steps of {FAST_COARSE}, "
          f"{FAST_FINE_FROM} to {dtc_bench.TOP} in steps of {FAST_STEP}, trim {SEARCH_TRIM}", file=sys.stderr)
    table = fast_run(header, netlist, folder, "timing_fast", vdd, f_in, sweep)

    # sweep every 4th code when a low code came near its input fall
    if not clear_below(sweep, table[FAST_WARM:FAST_WARM + len(sweep)], FAST_FINE_FROM):
        sweep = fast_codes(0)
        print(f"fast band: a code up to {FAST_FINE_FROM} rose within {FAST_GUARD * 1e12:.0f} ps of its input fall, "
              f"so codes 0 to {dtc_bench.TOP} run again in steps of {FAST_STEP}", file=sys.stderr)
        table = fast_run(header, netlist, folder, "timing_fast_full", vdd, f_in, sweep)

    largest, miss = largest_passing(sweep, table[FAST_WARM:FAST_WARM + len(sweep)])
    if miss is None:
        print(f"fast band: code {largest} passes, so no miss clears the register", file=sys.stderr)
        return f_in, largest, None

    # a miss must clear the register, so edges come back within two pulses
    after = table[FAST_WARM + miss + 1:FAST_WARM + miss + 3, 2]
    recovered = int(after.size == 2 and bool(np.all(np.isfinite(after))))
    return f_in, largest, recovered


def walked_trim(gain, trim):
    """Span trim and gain that the sequencer's run walk reaches from a gain at a trim, step by step."""
    try:
        while True:
            moved, gain = fractional.walk_step(gain, trim, WALK_N)
            if moved == trim:
                return trim, gain
            trim = moved
    except ModelError as error:
        raise TimingError(str(error)) from None


def drift_run(header, netlist, folder, label, f_in, modulus, trim, lsb, vdd):
    """Least margin, narrowest fb high time and LSB of a short run from code 0 to the top code in use."""
    top = top_code(1 / f_in, lsb)
    if top < 16:
        raise TimingError(f"top code {top} switches no thermometer bank")
    codes = [0] * DRIFT_LOW + [top] * DRIFT_TOP
    table, _, _, width = timed_run(header, netlist, folder, f"timing_{label}", vdd, f_in, modulus, trim, codes)
    print(f"{label}: code 0 to {top} at trim {trim}, divider pulse {width * 1e9:.3f} ns, delays "
          f"{np.round((table[:, 2] - table[:, 0]) * 1e9, 4)} ns", file=sys.stderr)
    return dict(drift_figures(table, top), top=top)


def drift_figures(table, top):
    """Least margin, narrowest fb high time and LSB of a pulse table, code 0 and then the top code."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] != DRIFT_LOW + DRIFT_TOP or table.shape[1] < 4 or top <= 0:
        raise TimingError(f"a drift run needs {DRIFT_LOW + DRIFT_TOP} pulses of four edges and a top code")
    delays = table[:, 2] - table[:, 0]
    lost = int(np.count_nonzero(~np.isfinite(delays[DRIFT_LOW - 1:])))
    if lost:
        raise TimingError(f"{lost} of the top code's edges never rose before the input fell")
    margins = table[DRIFT_LOW:, 1] - table[DRIFT_LOW:, 2]
    return {"margin": float(np.min(margins)), "high": narrowest_high(table[DRIFT_LOW:]),
            "lsb": float((delays[-1] - delays[DRIFT_LOW - 1]) / top)}


def drift_header(header, folder, temp):
    """The corner's header with the temperature moved to the other end of the range."""
    return retemper(header, temp, Path(folder) / "drift_header.spice").resolve()


def drift_margin(header, netlist, folder, corner, vdd):
    """Margin at 1.2 GHz at the other temperature end, with the trim that calibration picks here walked on."""
    temp, pair = DRIFT_END[corner]
    label, f_in, modulus = DRIFT_RATE
    trim = dtc_bench.trim_in_use(corner)
    moved = drift_header(header, folder, temp)

    # find the LSB at the calibrated trim there
    if pair is not None:
        lsb = LSB[pair] * dtc_bench.leg_units(dtc_bench.trim_in_use(pair)) / dtc_bench.leg_units(trim)
        print(f"{label}: LSB {lsb * 1e12:.2f} ps at trim {trim} and {temp} C, from {pair}'s LSB", file=sys.stderr)
    else:
        # probe with half the codes, so no edge of the probe outlasts its pulse
        probe = drift_run(moved, netlist, folder, f"{label}_probe", f_in, modulus, trim,
                          PROBE_SHRINK * LSB[corner], vdd)
        lsb = probe["lsb"]
        print(f"{label}: LSB {lsb * 1e12:.2f} ps at trim {trim} and {temp} C, measured", file=sys.stderr)

    # walk the trim as the sequencer does and time the largest code in use
    reached, gain = walked_trim(1 / (f_in * lsb), trim)
    lsb_reached = lsb * dtc_bench.leg_units(trim) / dtc_bench.leg_units(reached)
    print(f"{label}: gain {1 / (f_in * lsb):.1f} at trim {trim}, walked to trim {reached} at gain {gain:.1f}",
          file=sys.stderr)
    result = drift_run(moved, netlist, folder, label, f_in, modulus, reached, lsb_reached, vdd)
    print(f"drift_temp_c = {temp}")
    print(f"drift_span_trim = {reached}")
    print(f"top_code_drift = {result['top']}")
    print(f"margin_ns_drift = {result['margin'] * 1e9:.4f}")
    print(f"fb_high_ns_drift = {result['high'] * 1e9:.4f}")


def main():
    header, netlist = spice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/dtc_timing"))
    corner, conditions = spice.corner()
    vdd = conditions["vdd"]
    if corner not in FAST_BAND:
        raise TimingError(f"no trim, LSB or fastest band frequency for corner {corner}")
    print(f"dtc timing bench at {corner}", file=sys.stderr)

    # step the code at each rate
    steps = {}
    for label, f_in, modulus in RATES:
        steps[label] = step_run(header, netlist, folder, label, f_in, modulus, dtc_bench.trim_in_use(corner), LSB[corner], vdd)
        print(f"top_code_{label} = {steps[label]['top']}")
        print(f"delay_error_lsb_{label} = {abs(steps[label]['error']):.4f}")
        print(f"margin_ns_{label} = {steps[label]['margin'] * 1e9:.4f}")
        print(f"switch_margin_ns_{label} = {steps[label]['switch'] * 1e9:.4f}")
        print(f"fb_high_ns_{label} = {steps[label]['high'] * 1e9:.4f}")

    # sweep codes at the fastest trial band, at the span trim that band search holds
    # A divider that miscounts there gives the sweep no code to time; that is a figure of its own,
    # and the step rows above still stand.
    try:
        f_fast, largest, recovered = fast_band(header, netlist, folder, corner, vdd)
    except DividerMiscount as error:
        print(f"fast band: the divider miscounts at {FAST_BAND[corner] / 1e9:.3f} GHz, so no code is timed: {error}",
              file=sys.stderr)
        print(f"fast_band_ghz = {FAST_BAND[corner] / 1e9:.3f}")
        print("fast_band_counted = 0")
    else:
        print(f"fast_band_ghz = {f_fast / 1e9:.3f}")
        print("fast_band_counted = 1")
        print(f"largest_code_fast_band = {largest}")
        if recovered is not None:
            print(f"fast_band_recovered = {recovered}")

    # time the largest code at the other temperature end, last because a lost edge stops the bench
    drift_margin(header, netlist, folder, corner, vdd)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, TimingError, OSError, ValueError) as error:
        print(f"dtc timing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
