"""Device noise for the phase-domain model"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from pll import edges, kitcells, measure, spice
from pll.benches import ring as ring_bench

BOLTZMANN = 1.380649e-23

# ring transients
START_TIME = 12e-9
STEPS_PER_CYCLE = 100
KICKS_PER_NODE = 10
CYCLES_PER_KICK = 5
SETTLE_CYCLES = 2
SETTLE_START = 8
KICK_SHARE = 0.01
KICK_WIDTH = 0.02
SNAPSHOTS = 18
MODULUS = 10

# bias current steps
BIAS_NODES = ("vbp", "vbn")
BIAS_CURRENT = 1e-6
BIAS_CYCLES = 20
BIAS_STEPS_PER_CYCLE = 50
TRANSFER_FREQUENCY = 1e6

# noise grids
OFFSETS = np.logspace(4, 8, 17)
WHITE_FREQUENCY = 10e6
JITTER_LOW = 10e3
BAND_HIGH = 50e6
PUMP_FREQUENCIES = (1e3, 1e9)
FILTER_FREQUENCIES = (1e3, 1e9)
DTC_FREQUENCIES = (1e3, 1e10)

# dtc transient
DTC_PERIOD = 10e-9
DTC_FIRST_EDGE = 2e-9
DTC_EDGES = 3
DTC_WINDOW = 4e-9
DTC_STEP = 10e-12
DTC_STEP_CURRENT = 0.2e-6


# a value cut short still reads as a float, so insist on the whole exponent form
NUMBER = re.compile(r"[-+]?\d\.\d+e[-+]\d+|[-+]?(nan|inf)", re.I)


class NoiseError(ValueError):
    pass


# ngspice raw files

def read_raw(path, needed=("frequency", "onoise_spectrum")):
    """Vectors of an ASCII raw file as real arrays by name; a missing or garbled file raises.

    The needed vectors must be present and finite. Other vectors may hold NaN, as the thermal part
    of a switch at zero drain voltage does at ff_cold.
    """
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError(f"{path} is not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3:
            raise spice.SimulationError(f"{path}: bad variable line {line!r}")
        names.append(words[1].lower())

    # read the values, one point after another
    numbers = []
    for line in lines[values:]:
        words = line.split()
        if not words:
            continue
        value = words[-1].split(",")[0]
        if not NUMBER.fullmatch(value):
            raise spice.SimulationError(f"{path}: unreadable value {line!r}")
        numbers.append(float(value))
    if points < 1 or len(numbers) != count * points:
        raise spice.SimulationError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    vectors = {name: table[:, k] for k, name in enumerate(names)}
    for name in needed:
        if name not in vectors:
            raise spice.SimulationError(f"{path} has no vector {name}")
        if not np.all(np.isfinite(vectors[name])):
            raise spice.SimulationError(f"{path}: {name} holds NaN or infinite values")
    return vectors


def device_noise(vectors):
    """Output noise PSD of each device, white and flicker apart, from one noise1 plot.

    ngspice names a device's total onoise.DEVICE and its flicker part onoise.DEVICE.1overf,
    both as densities (per root hertz); everything but the flicker part is taken as white.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise spice.SimulationError("noise plot has no frequency or onoise_spectrum")
    devices = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"onoise\.(m\.[^ ]+?\.m\w+)", name)
        if match:
            flicker = vectors.get(f"{name}.1overf")
            if flicker is None:
                raise spice.SimulationError(f"noise plot has no flicker part for {match[1]}")
            if not (np.all(np.isfinite(values)) and np.all(np.isfinite(flicker))):
                raise spice.SimulationError(f"noise of {match[1]} holds NaN or infinite values")
            total = values ** 2
            devices[match[1]] = (np.maximum(total - flicker ** 2, 0.0), flicker ** 2)
    if not devices:
        raise spice.SimulationError("noise plot names no device")
    return vectors["frequency"], devices


def integrate_psd(frequency, psd, low, high):
    """Integral of a PSD from low to high, exact for a power law between grid points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError("frequency and PSD must be matching one-dimensional arrays")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequency must rise strictly from above zero")
    if np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise NoiseError("PSD must be finite and positive")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"band {low:g} to {high:g} Hz lies outside the grid {frequency[0]:g} to {frequency[-1]:g} Hz")

    # clip the grid to the band on log-log interpolation
    inside = (frequency > low) & (frequency < high)
    limits = np.log([low, high])
    ends = np.interp(limits, np.log(frequency), np.log(psd))
    f = np.concatenate([[low], frequency[inside], [high]])
    s = np.concatenate([[math.exp(ends[0])], psd[inside], [math.exp(ends[1])]])

    # sum each segment as a power law
    total = 0.0
    for k in range(f.size - 1):
        slope = math.log(s[k + 1] / s[k]) / math.log(f[k + 1] / f[k])
        if abs(slope + 1) < 1e-9:
            total += s[k] * f[k] * math.log(f[k + 1] / f[k])
        else:
            total += s[k] * f[k] / (slope + 1) * ((f[k + 1] / f[k]) ** (slope + 1) - 1)
    return total


# impulse sensitivity

def phase_shifts(crossings, kick_times, settle, guard=0.0):
    """Time shift of the edge train caused by each kick (s, positive when edges come later).

    One line t = a + T n is fitted to the edges between each pair of kicks with one period T for
    the whole record, leaving out the edges from guard before a kick (its current starts early) to
    settle after it; each shift is the step in a between the segments on either side of its kick.
    """
    crossings = np.asarray(crossings, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if crossings.ndim != 1 or crossings.size < 4 or np.any(np.diff(crossings) <= 0):
        raise NoiseError("need at least four rising edges in time order")
    if kick_times.ndim != 1 or kick_times.size < 1 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("need kick times in time order")
    period = float(np.median(np.diff(crossings)))
    if np.any(np.abs(np.diff(crossings) - period) > 0.2 * period):
        raise NoiseError("an edge is missing or doubled: periods differ by more than a fifth")

    # label the segments between kicks
    segment = np.searchsorted(kick_times, crossings)
    previous = np.concatenate([[-np.inf], kick_times])[segment]
    following = np.concatenate([kick_times, [np.inf]])[segment]
    keep = (crossings > previous + settle) & (crossings < following - guard)
    count = kick_times.size + 1
    for k in range(count):
        if np.count_nonzero(keep & (segment == k)) < 2:
            raise NoiseError(f"segment {k} has fewer than two settled edges")

    # fit one intercept a segment and one shared period
    cycle = np.arange(crossings.size, dtype=float)
    rows = np.zeros((np.count_nonzero(keep), count + 1))
    rows[np.arange(rows.shape[0]), segment[keep]] = 1.0
    rows[:, -1] = cycle[keep]
    solution, *_ = np.linalg.lstsq(rows, crossings[keep], rcond=None)
    residual = crossings[keep] - rows @ solution
    return np.diff(solution[:-1]), float(solution[-1]), float(np.sqrt(np.mean(residual ** 2)))


def periodic_samples(phases, values, grid):
    """Periodic linear interpolation of samples at phases (cycles, any range) onto grid."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    if np.unique(phases).size < 3:
        raise NoiseError("need at least three distinct phases")
    extended = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.mod(grid, 1.0), extended, np.tile(values, 3))


def isf_figures(phases, gamma):
    """RMS and mean of an ISF sampled at phases over one cycle, taken on a fine periodic grid."""
    grid = (np.arange(1000) + 0.5) / 1000
    fine = periodic_samples(phases, gamma, grid)
    return float(np.sqrt(np.mean(fine ** 2))), float(np.mean(fine))


def phase_noise(offsets, white, flicker):
    """L(f) in dBc/Hz from Hajimiri's formula with cyclostationary sources.

    white is the sum over sources of the cycle mean of (dphi/dq x white density)^2 and flicker,
    an array at the offsets, the sum over sources of (cycle mean of dphi/dq x flicker density)^2,
    both in rad^2/s with one-sided PSDs. S_phi = (white + flicker) / (2 pi f)^2 and L = S_phi / 2.
    """
    offsets = np.asarray(offsets, dtype=float)
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float), offsets.shape)
    if white <= 0 or np.any(flicker < 0):
        raise NoiseError("noise terms must be positive")
    return 10 * np.log10((white + flicker) / (2 * (2 * np.pi * offsets) ** 2))


def flicker_corner(offsets, white, flicker):
    """Offset where the flicker term equals the white term, on a power law through the grid."""
    offsets = np.asarray(offsets, dtype=float)
    ratio = np.asarray(flicker, dtype=float) / white
    if np.any(ratio <= 0):
        raise NoiseError("flicker term must be positive at every offset")
    slope, intercept = np.polyfit(np.log(offsets), np.log(ratio), 1)
    if slope >= -0.2:
        raise NoiseError(f"flicker term falls as f^{slope:.2f}, not like flicker noise")
    return float(math.exp(-intercept / slope))


def ring_terms(sensitivity, noise):
    """White and flicker terms for phase_noise from sensitivities and device noise.

    sensitivity[j][i] is dphi/dq (rad/C) of node j at snapshot i, noise[j][i] the dict of
    (white PSD, flicker PSD array, sign) by device into node j at snapshot i, the sign being that of
    the device's transfer into the node there. A device that reaches several nodes or phases (the
    shared starving bias) is summed coherently with those signs.
    """
    terms = device_terms(sensitivity, noise)
    white = sum(w for w, _ in terms.values())
    flicker = sum(f for _, f in terms.values())
    return white, flicker


def snapshot_sums(sensitivity, noise, device):
    """dphi/dq times the device's signed root density, summed over the nodes at each snapshot.

    The sign is that of the device's transfer into the node at that snapshot. Returns the white sums
    (one a snapshot) and the flicker sums (one array at the offsets a snapshot).
    """
    nodes = len(sensitivity)
    shots = len(sensitivity[0])
    white = np.zeros(shots)
    flicker = [0.0] * shots
    for j in range(nodes):
        for i in range(shots):
            if device in noise[j][i]:
                psd_white, psd_flicker, sign = noise[j][i][device]
                white[i] += sign * sensitivity[j][i] * math.sqrt(psd_white)
                flicker[i] = flicker[i] + sign * sensitivity[j][i] * np.sqrt(psd_flicker)
    return white, flicker


def device_terms(sensitivity, noise):
    """The white and flicker terms of ring_terms, device by device."""
    nodes = len(sensitivity)
    shots = len(sensitivity[0])
    devices = sorted({d for j in range(nodes) for i in range(shots) for d in noise[j][i]})
    terms = {}
    for device in devices:
        white, flicker = snapshot_sums(sensitivity, noise, device)
        terms[device] = (float(np.mean(white ** 2)), (sum(flicker) / shots) ** 2)
    return terms


def current_shift(sensitivity, transfer):
    """Ring frequency shift per ampere of DC current into a node, by the sum that the noise terms take.

    transfer[j][i] is the current into held node j per ampere into the node at snapshot i. The
    frequency moves by the cycle mean of the summed dphi/dq times that current, over 2 pi.
    """
    shots = len(sensitivity[0])
    entries = [[{"current": (t ** 2, np.array([t ** 2]), math.copysign(1.0, t))} for t in row] for row in transfer]
    _, flicker = snapshot_sums(sensitivity, entries, "current")
    return float(np.sum(flicker)) / shots / (2 * np.pi)


# decks

def _with_kit_cells(text, header, netlist):
    """A deck with the kit cells that neither the header nor the netlist defines."""
    # names are matched anywhere on a line, since the circuits put a $ comment after the cell name
    both = Path(header).read_text() + Path(netlist).read_text() + text
    missing = sorted(set(re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", both)) - kitcells.defined(both))
    if missing:
        text = text.replace(".control", kitcells.extract(missing) + ".control", 1)
    return text


def _includes(header, netlist):
    return [f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']


def _subcircuit(netlist, name):
    text = Path(netlist).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise NoiseError(f"netlist defines no subcircuit {name}")
    return match[1].split(), match[2]


def _pins(netlist, name, wanted):
    """Connections of a subcircuit's pins by name; a pin that wanted does not name raises."""
    ports, _ = _subcircuit(netlist, name)
    unknown = [p for p in ports if p.lower() not in wanted]
    if unknown:
        raise NoiseError(f"{name} has pins {unknown} that this deck does not drive")
    return " ".join(wanted[p.lower()] for p in ports)


def ring_nodes(netlist):
    """Stage output nets of ring_osc, as top-level node names, in ring order from osc."""
    ports, body = _subcircuit(netlist, "ring_osc")
    text = Path(netlist).read_text()
    stages = {}
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        kind = words[-1]
        match = re.search(rf"(?im)^\.subckt\s+{re.escape(kind)}\s+([^\n]*)", text)
        if not match:
            continue
        pins = [p.lower() for p in match[1].split()]
        if "in" in pins and "out" in pins:
            nets = words[1:1 + len(pins)]
            stages[nets[pins.index("in")]] = nets[pins.index("out")]
    if "osc" not in stages.values():
        raise NoiseError("no ring_osc stage (a subcircuit with in and out pins) drives osc")

    # walk the ring from osc
    order = []
    node = "osc"
    while node in stages and stages[node] not in order:
        order.append(stages[node])
        node = stages[node]
    if len(order) < 3 or order[-1] != "osc":
        raise NoiseError(f"ring_osc stages do not close a ring through osc: {order}")
    order = [order[-1]] + order[:-1]
    return [n if n in ports else f"xring.{n}" for n in order]


def bias_nets(netlist):
    """Top-level names of the ring's starving bias nets, which every stage shares."""
    _, body = _subcircuit(netlist, "ring_osc")
    nets = {w for line in body.splitlines() for w in line.split("$")[0].split()[1:]}
    missing = [n for n in BIAS_NODES if n not in nets]
    if missing:
        raise NoiseError(f"ring_osc has no bias nets {missing}, which the current step reads")
    return [f"xring.{n}" for n in BIAS_NODES]


def channel_nets(listing):
    """Drain and source net of each MOSFET in an ngspice 'listing e', by the name that .noise gives it."""
    nets = {}
    for line in listing.splitlines():
        match = re.match(r"\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s", line, re.I)
        if match:
            nets[match[1].lower()] = (match[2].lower(), match[3].lower())
    if not nets:
        raise NoiseError("the listing names no MOSFET")
    return nets


def _ring_pins(netlist):
    return _pins(netlist, "ring_osc", {"vdd": "vdd", "vss": "vss", "vctrl": "vctrl", "b0": "b0", "b1": "b1",
                                       "b2": "b2", "b3": "b3", "osc": "osc"})


def _drivers(bits, vdd):
    lines = []
    for name, level in bits:
        lines += [f"v{name} {name}_in 0 {vdd if level else 0}",
                  f"xd{name}a {name}_in vss vss vdd vdd {name}_n sky130_fd_sc_hd__inv_1",
                  f"xd{name}b {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_2"]
    return lines


def ring_deck(header, netlist, band, vctrl, vdd, step, stop, nodes, data, kicks=(), current=None):
    """Ring, buffer, divider and clock driver at a fixed vctrl, with charge kicks (time, node, C).

    current, a (node, A) pair, feeds that DC current into the node from the start.
    """
    bits = [(f"b{k}", (band >> k) & 1) for k in range(4)]
    bits += [(f"p{k}", ((MODULUS - 8) >> k) & 1) for k in range(3)]
    lines = ["* ring impulse sensitivity", *_includes(header, netlist),
             f"vsup vdd 0 pwl(0 0 0.5n {vdd})", "vss vss 0 0",
             f"vctl vctl_src 0 {vctrl}", "rctl vctl_src vctrl 200", "cctl vctrl vss 2.2p"]
    lines += _drivers(bits, vdd)
    buffer = _pins(netlist, "ring_buffer", {"vdd": "vdd", "vss": "vss", "in": "osc", "out": "fout"})
    divider = _pins(netlist, "divider", {"vdd": "vdd", "vss": "vss", "fin": "fout", "p0": "p0", "p1": "p1",
                                         "p2": "p2", "out": "div_out"})
    lines += [f"xring {_ring_pins(netlist)} ring_osc", f"xbuf {buffer} ring_buffer", f"xdiv {divider} divider",
              "xclk fout vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
              "cw_osc osc vss 2f", "cw_fout fout vss 10f", "cw_clk clk vss 20f"]

    # triangular kicks, one source a node
    for j, node in enumerate(nodes):
        points = ["0 0"]
        for time, target, charge in kicks:
            if target == j:
                peak = charge / (KICK_WIDTH * step * STEPS_PER_CYCLE)
                half = KICK_WIDTH * step * STEPS_PER_CYCLE
                points += [f"{time - half:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + half:.6e} 0"]
        if len(points) > 1:
            lines.append(f"ikick{j} 0 {node} pwl({' '.join(points)})")
    if current is not None:
        lines.append(f"ibias_step 0 {current[0]} dc {current[1]:.6e}")

    vectors = " ".join(f"v({n})" for n in nodes)
    lines += [".options method=trap", ".control", "set num_threads=1",
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", f"wrdata {data} {vectors}",
              "echo ring_done = 1", ".endc", ".end"]
    return _with_kit_cells("\n".join(lines) + "\n", header, netlist)


def frozen_ring_deck(header, netlist, band, vctrl, vdd, nodes, snapshots, stem, injected=(), listing=False):
    """The ring with every stage output held at each snapshot's voltages, for .noise and C.

    For each net in injected, an AC run with a unit current into it gives the current into each held
    node, printed as transfer_SNAPSHOT_NET_NODE. With listing, the deck only prints its flattened
    netlist.
    """
    bits = [(f"b{k}", (band >> k) & 1) for k in range(4)]
    lines = ["* ring noise at frozen bias points", *_includes(header, netlist),
             f"vsup vdd 0 {vdd}", "vss vss 0 0", f"vctl vctrl 0 {vctrl}"]
    lines += _drivers(bits, vdd)
    lines.append(f"xring {_ring_pins(netlist)} ring_osc")
    for j, node in enumerate(nodes):
        ac = " ac 1" if j == 0 else ""
        lines += [f"vfz{j} {node} 0 dc {snapshots[0][j]:.6f}{ac}", f"hm{j} m{j} 0 vfz{j} 1"]
    lines += [f"iinject{k} 0 {net} dc 0 ac 0" for k, net in enumerate(injected)]
    if listing:
        lines += [".control", "set num_threads=1", "op", "listing e", "echo listing_done = 1", ".endc", ".end"]
        return _with_kit_cells("\n".join(lines) + "\n", header, netlist)

    # alter, then ac and one noise run a node, at each snapshot
    # ngspice numbers a new plot after the highest number in use, so every noise run starts from no
    # plots and its spectrum is always noise1.
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for i, levels in enumerate(snapshots):
        lines += [f"alter vfz{j} = {v:.6f}" for j, v in enumerate(levels)]
        lines += ["ac lin 1 1e8 1e8", f"print imag(i(vfz0)) > {stem}_c{i}.txt"]
        for j in range(len(nodes)):
            lines += ["destroy all", f"noise v(m{j}) vfz0 dec 4 {OFFSETS[0]:.0f} {OFFSETS[-1]:.0f} 1",
                      "setplot noise1", f"write {stem}_{i}_{j}.raw"]

        # one unit current at a time, with vfz0's own AC source off
        if injected:
            lines += ["destroy all", "alter @vfz0[acmag] = 0"]
            for k in range(len(injected)):
                lines += [f"alter @iinject{k}[acmag] = 1", f"ac lin 1 {TRANSFER_FREQUENCY:.0f} {TRANSFER_FREQUENCY:.0f}"]
                for j in range(len(nodes)):
                    lines += [f"let transfer = real(i(vfz{j}))", f"echo transfer_{i}_{k}_{j} = $&transfer"]
                lines += [f"alter @iinject{k}[acmag] = 0", "destroy all"]
            lines.append("alter @vfz0[acmag] = 1")
    lines += ["echo frozen_done = 1", ".endc", ".end"]
    return _with_kit_cells("\n".join(lines) + "\n", header, netlist)


def _cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def _run(text, folder, name, done):
    before = _cpu()
    output = spice.run(text, folder, name)
    if spice.values(output).get(done) != 1:
        raise spice.SimulationError(f"{name} did not finish")
    print(f"noise: {name} took {_cpu() - before:.1f} s CPU", file=sys.stderr)
    return output


def _waves(path, count):
    time, columns = spice.read_columns(path)
    if len(columns) != count:
        raise spice.SimulationError(f"{path} holds {len(columns)} waveforms, {count} expected")
    return time, columns


def _capacitance(path):
    match = re.search(r"imag\(i\(vfz0\)\)\s*=\s*([-+0-9.eE]+)|^\s*0\s+[-+0-9.eE]+\s+([-+0-9.eE]+)",
                      Path(path).read_text() if Path(path).exists() else "", re.M)
    if not match:
        raise spice.SimulationError(f"{path} holds no node admittance")
    return abs(float(match[1] or match[2])) / (2 * np.pi * 1e8)


def free_run(header, netlist, folder, band, vctrl, vdd, nodes):
    """Waveforms of the stage outputs from rest, their rising edges and the settled period.

    A slow band that shows too few edges in the usual run is run again for three times as long.
    """
    data = Path(folder) / "ring_free.dat"
    step = 1 / (50 * 2e9)
    for stop in (START_TIME, 3 * START_TIME):
        data.unlink(missing_ok=True)
        _run(ring_deck(header, netlist, band, vctrl, vdd, step, stop, nodes, data.name), folder,
             "ring_free", "ring_done")
        time, waves = _waves(data, len(nodes))
        rises = [measure.crossings(time, w, vdd / 2, "rising") for w in waves]
        late = rises[0][rises[0] > stop / 2]
        if late.size >= 6:
            break
    if late.size < 6:
        raise spice.SimulationError(f"ring at band {band}, vctrl {vctrl} V gives {late.size} edges in the last half")
    period = float(np.median(np.diff(late)))
    if np.ptp(np.diff(late)) > 0.02 * period:
        raise spice.SimulationError("ring period has not settled by the end of the free run")
    return time, waves, rises, period


def current_shift_transient(header, netlist, folder, band, vctrl, vdd, net, period):
    """Ring frequency shift per ampere of DC current into net, from two transients at plus and minus BIAS_CURRENT.

    Both runs take the same time step and length, and the frequency is read from the rising edges of
    osc after the ring has settled, as the ring bench reads it.
    """
    nodes = ring_nodes(netlist)
    step = period / BIAS_STEPS_PER_CYCLE
    start = START_TIME + SETTLE_START * period
    stop = start + BIAS_CYCLES * period
    frequencies = []
    for sign, label in ((1, "plus"), (-1, "minus")):
        name = f"ring_step_{net.split('.')[-1]}_{label}"
        data = Path(folder) / f"{name}.dat"
        data.unlink(missing_ok=True)
        _run(ring_deck(header, netlist, band, vctrl, vdd, step, stop, nodes, data.name,
                       current=(net, sign * BIAS_CURRENT)), folder, name, "ring_done")
        time, waves = _waves(data, len(nodes))
        frequencies.append(edges.frequency(time, waves[0], 0.2 * vdd, 0.8 * vdd, start=start,
                                           cycles=BIAS_CYCLES // 2))
    return (frequencies[0] - frequencies[1]) / (2 * BIAS_CURRENT)


def ring_frequency(header, netlist, folder, band, vctrl, vdd):
    """Ring frequency in Hz from a short free run, about 0.5 % below a run at 100 steps a cycle."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    return 1 / free_run(header, netlist, folder, band, vctrl, vdd, ring_nodes(netlist))[3]


def ring_noise(header, netlist, folder, band, vctrl, vdd):
    """Free-running ring phase noise at one band and vctrl, an estimate from simulated sensitivities.

    The impulse sensitivity of each stage output comes from small charge kicks in one transient
    (ring, buffer, divider and clock driver), the device noise from .noise with the stage outputs
    held at snapshots through the cycle, and L(f) from Hajimiri's formula with the cyclostationary
    noise: white sources weighted by the effective ISF rms (1/f^2) and flicker by its mean (1/f^3).
    Each device's part at a node and snapshot takes the sign of its transfer there, from AC runs of
    the held ring with a unit current into each net, since a shared bias device feeds a node with one
    sign while it rises and the other while it falls.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nodes = ring_nodes(netlist)

    # run free to find the period and the cycle's bias points
    time, waves, rises, period = free_run(header, netlist, folder, band, vctrl, vdd, nodes)
    late = rises[0][rises[0] > time[-1] / 2]
    print(f"noise: ring at band {band}, vctrl {vctrl:.3f} V runs at {1e-9 / period:.4f} GHz", file=sys.stderr)

    # take snapshots over the last whole cycle
    edge = late[-2]
    offsets = {j: float(np.mod(r[r <= edge][-1] - edge, period)) for j, r in enumerate(rises)}
    shots = edge + (np.arange(SNAPSHOTS) + 0.5) * period / SNAPSHOTS
    snapshots = [[float(np.interp(t, time, w)) for w in waves] for t in shots]

    # hold the bias points, run .noise and take every channel net's transfer into the held nodes
    stem = "frozen"
    for old in folder.glob(f"{stem}_*"):
        old.unlink()
    bias = bias_nets(netlist)
    listing = _run(frozen_ring_deck(header, netlist, band, vctrl, vdd, nodes, snapshots, stem, listing=True),
                   folder, "ring_listing", "listing_done")
    channels = channel_nets(listing)
    injected = bias + sorted({n for pair in channels.values() for n in pair} - {"0", *bias})
    output = _run(frozen_ring_deck(header, netlist, band, vctrl, vdd, nodes, snapshots, stem, injected), folder,
                  "ring_frozen", "frozen_done")
    transfers = _transfers(output, injected, len(nodes))
    capacitance = float(np.mean([_capacitance(folder / f"{stem}_c{i}.txt") for i in range(SNAPSHOTS)]))
    charge_max = capacitance * vdd
    noise = []
    for j in range(len(nodes)):
        row = []
        for i in range(SNAPSHOTS):
            frequency, psd = device_noise(read_raw(folder / f"{stem}_{i}_{j}.raw"))
            if frequency.size != OFFSETS.size or not np.allclose(frequency, OFFSETS, rtol=1e-6):
                raise spice.SimulationError("noise grid differs from the offsets")
            row.append({d: (float(np.interp(WHITE_FREQUENCY, frequency, w)), f,
                            channel_sign(channels, transfers, d, j, i)) for d, (w, f) in psd.items()})
        noise.append(row)

    # plan kicks at even phases of each node, interleaved between nodes
    # The ring still settles from its start for some cycles at ss_hot (0.3 ps a period at 12 ns),
    # so the first kick waits SETTLE_START cycles more. Neighbouring phases take kicks of opposite
    # sign, so the part of each shift that goes with the square of the charge cancels in the ISF's
    # mean and rms.
    start = edge + SETTLE_START * period
    kicks = []
    count = KICKS_PER_NODE * len(nodes)
    for k in range(count):
        j = k % len(nodes)
        phase = ((k // len(nodes)) + j / len(nodes)) / KICKS_PER_NODE
        rise = start + (k + 1) * CYCLES_PER_KICK * period + offsets[j]
        kicks.append((rise + phase * period, j, (-1) ** k * KICK_SHARE * charge_max))
    stop = kicks[-1][0] + (CYCLES_PER_KICK + 0.5) * period

    # kick and read the shifts
    step = period / STEPS_PER_CYCLE
    data = folder / "ring_kicks.dat"
    data.unlink(missing_ok=True)
    _run(ring_deck(header, netlist, band, vctrl, vdd, step, stop, nodes, data.name, kicks), folder,
         "ring_kicks", "ring_done")
    time, waves = _waves(data, len(nodes))
    reference = measure.crossings(time, waves[0], vdd / 2, "rising")
    reference = reference[reference > start - 3 * period]
    times = np.array([t for t, _, _ in kicks])
    shifts, fitted, residual = phase_shifts(reference, times, SETTLE_CYCLES * period,
                                              1.5 * KICK_WIDTH * period)
    sensitivity_samples = -2 * np.pi * shifts / fitted / np.array([q for _, _, q in kicks])
    if residual > 0.05 * np.max(np.abs(shifts)):
        raise spice.SimulationError(f"edge fit residual {residual * 1e15:.1f} fs is large next to the kick shifts")

    # place each kick on the phase of its own node's rising edge
    node_rises = [measure.crossings(time, w, vdd / 2, "rising") for w in waves]
    phases = []
    for (t, j, _) in kicks:
        before = node_rises[j][node_rises[j] <= t - 0.5 * KICK_WIDTH * period]
        phases.append(float(np.mod(t - before[-1], fitted) / fitted))
    phases = np.array(phases)
    nodes_of = np.array([j for _, j, _ in kicks])

    # one stage ISF from every kick, nodes alike
    gamma = sensitivity_samples * charge_max
    isf_rms, isf_dc = isf_figures(phases, gamma)
    by_node = [isf_figures(phases[nodes_of == j], gamma[nodes_of == j]) for j in range(len(nodes))]

    # sensitivity of each node at each snapshot
    sensitivity = []
    for j in range(len(nodes)):
        own = (shots - edge - offsets[j]) / period
        sensitivity.append(periodic_samples(phases, sensitivity_samples, own))
    terms = device_terms(sensitivity, noise)
    white = sum(w for w, _ in terms.values())
    flicker = sum(f for _, f in terms.values())
    l_dbc = phase_noise(OFFSETS, white, flicker)

    # predict the shift for a DC current into each bias net by that sum, and run it
    shifts = {}
    for net in bias:
        predicted = current_shift(sensitivity, transfers[net])
        measured = current_shift_transient(header, netlist, folder, band, vctrl, vdd, net, fitted)
        shifts[net.split(".")[-1]] = (predicted, measured)

    # rank the devices at 1 MHz
    at = int(np.argmin(np.abs(OFFSETS - 1e6)))
    total = white + flicker[at]
    shares = {re.sub(r"^m\.xring\.|\.msky130\w+$", "", d): (w + f[at]) / total for d, (w, f) in terms.items()}
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    corner = flicker_corner(OFFSETS, white, flicker)
    return {"f_osc_hz": 1 / fitted, "isf_rms": isf_rms, "isf_dc": isf_dc,
            "isf_rms_by_node": [r for r, _ in by_node], "isf_dc_by_node": [d for _, d in by_node],
            "node_capacitance_f": capacitance, "edge_fit_residual_s": residual,
            "offsets_hz": OFFSETS.copy(), "l_dbc_hz": l_dbc,
            "l_1mhz_dbc_hz": float(np.interp(6.0, np.log10(OFFSETS), l_dbc)),
            "flicker_corner_hz": corner, "isf_phase": phases, "isf": gamma,
            "share_1mhz": dict(ranked[:8]), "current_shift_hz_a": shifts}


def channel_sign(channels, transfers, device, node, shot):
    """Sign of the current into a held node for a unit channel current from drain to source.

    That current leaves the drain net and enters the source net, so the node takes the source's
    transfer less the drain's. Ground has no transfer.
    """
    if device not in channels:
        raise NoiseError(f"the listing gives no drain and source for {device}")
    drain, source = channels[device]
    into = [0.0 if net == "0" else transfers[net][node][shot] for net in (source, drain)]
    return math.copysign(1.0, into[0] - into[1])


def _transfers(output, injected, nodes):
    """transfer[net][j][i] from the frozen run's transfer_SNAPSHOT_NET_NODE lines; a missing one raises."""
    found = spice.values(output)
    transfers = {}
    for k, net in enumerate(injected):
        rows = []
        for j in range(nodes):
            row = []
            for i in range(SNAPSHOTS):
                value = found.get(f"transfer_{i}_{k}_{j}")
                if value is None or not math.isfinite(value):
                    raise spice.SimulationError(f"frozen run printed no transfer from {net} to node {j} at snapshot {i}")
                row.append(value)
            rows.append(row)
        transfers[net] = rows
    return transfers


def _logic(name, source, out):
    """A logic input driven as the top level drives it: source resistance and two kit inverters."""
    return [f"r{name} {source} {name}_r 200",
            f"x{name}1 {name}_r vss vss vdd vdd {name}_n sky130_fd_sc_hd__inv_1",
            f"x{name}2 {name}_n vss vss vdd vdd {out} sky130_fd_sc_hd__inv_2"]


def pump_deck(header, netlist, vdd, vctrl, stem):
    """Bias and charge pump with the output held at vctrl: up, down and both-on currents, then .noise."""
    pins = _pins(netlist, "charge_pump", {"vdd": "vdd", "vss": "vss", "ibias": "ibias_cp", "ibias_buf": "ibias_buf",
                                          "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "hold": "hold",
                                          "hsel": "vss", "vout": "out"})
    lines = ["* charge pump noise", *_includes(header, netlist),
             f"vsup vdd 0 {vdd}", "vss vss 0 0", "vup_src up_src 0 0", "vdn_src dn_src 0 0", "vhold_src hold_src 0 0",
             "xbias vdd vss ibias_cp ibias_buf ibias_dtc bias",
             "xload_dtc ibias_dtc ibias_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    lines += _logic("dup", "up_src", "up") + ["xdupb up vss vss vdd vdd upb sky130_fd_sc_hd__inv_1"]
    lines += _logic("ddn", "dn_src", "dn") + ["xddnb dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1"]
    lines += _logic("dhold", "hold_src", "hold")
    lines += [f"xpump {pins} charge_pump", f"vfz out 0 dc {vctrl:.6f} ac 1", "hm m 0 vfz 1"]

    # up alone, down alone, then both on for the noise run
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"alter vup_src = {vdd}", "alter vdn_src = 0", "op", "let icp_up = i(vfz)", "print icp_up",
              "alter vup_src = 0", f"alter vdn_src = {vdd}", "op", "let icp_dn = -i(vfz)", "print icp_dn",
              f"alter vup_src = {vdd}", "op", "let icp_both = i(vfz)", "print icp_both",
              "destroy all", f"noise v(m) vfz dec 10 {PUMP_FREQUENCIES[0]:.0f} {PUMP_FREQUENCIES[1]:.0f} 1",
              "setplot noise1", f"write {stem}.raw", "echo pump_done = 1", ".endc", ".end"]
    return _with_kit_cells("\n".join(lines) + "\n", header, netlist)


def pump_noise(header, netlist, folder, vdd, vctrl):
    """Output current noise of the charge pump with both sources on, by .noise at the bias point.

    The output is held at vctrl and the bias block is included. The PSD is one-sided (A^2/Hz) and
    holds every device of the pump and bias, so it is an estimate of the noise while the pump
    conducts; the duty of the up and down overlap is left to the caller.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = "pump_noise"
    (folder / f"{stem}.raw").unlink(missing_ok=True)
    found = spice.values(_run(pump_deck(header, netlist, vdd, vctrl, stem), folder, stem, "pump_done"))
    try:
        up, down, both = found["icp_up"], found["icp_dn"], found["icp_both"]
    except KeyError as missing:
        raise spice.SimulationError(f"{stem} printed no {missing}") from None
    if not (up > 0 and down > 0):
        raise spice.SimulationError(f"pump sources are off: up {up:.3e} A, down {down:.3e} A")
    vectors = read_raw(folder / f"{stem}.raw")
    return {"freq_hz": vectors["frequency"], "i_a2_hz": vectors["onoise_spectrum"] ** 2,
            "icp_a": 0.5 * (up + down), "icp_up_a": up, "icp_dn_a": down, "i_both_a": both}


def filter_deck(header, netlist, vdd, stem):
    """The loop filter alone on vctrl, held at mid-supply through a noiseless transconductance."""
    pins = _pins(netlist, "loop_filter", {"vdd": "vdd", "vss": "vss", "vctrl": "vctrl"})
    lines = ["* loop filter noise", *_includes(header, netlist),
             f"vsup vdd 0 {vdd}", "vss vss 0 0", f"vmid mid 0 {vdd / 2:.4f} ac 1",
             f"xfilter {pins} loop_filter", "cw_vctrl vctrl vss 10f",
             "ghold vctrl mid vctrl mid 1e-12",
             ".control", "set num_threads=1", "set filetype=ascii",
             f"noise v(vctrl) vmid dec 10 {FILTER_FREQUENCIES[0]:.0f} {FILTER_FREQUENCIES[1]:.0f} 1", "setplot noise1",
             f"write {stem}.raw", "echo filter_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_noise(header, netlist, folder, vdd):
    """Open-loop noise voltage on vctrl from the loop filter's resistor, by .noise (one-sided, V^2/Hz).

    vctrl is held near mid-supply by a 1 TOhm transconductance, which adds no noise.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = "filter_noise"
    (folder / f"{stem}.raw").unlink(missing_ok=True)
    _run(filter_deck(header, netlist, vdd, stem), folder, stem, "filter_done")
    vectors = read_raw(folder / f"{stem}.raw")
    return {"freq_hz": vectors["frequency"], "v_v2_hz": vectors["onoise_spectrum"] ** 2}


def ramp_jitter(frequency, psd, ramp, current, low):
    """RMS timing error of a ramp that integrates a noise current for ramp seconds.

    The charge error is the noise current through a window of length ramp, |H|^2 =
    (sin(pi f ramp) / (pi f))^2, integrated from low over the one-sided PSD, and the edge moves by
    that charge over the current that sets the slope.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2 or np.any(psd <= 0):
        raise NoiseError("need a positive PSD on a matching frequency grid")
    if ramp <= 0 or current == 0 or not frequency[0] <= low < frequency[-1]:
        raise NoiseError("need a positive ramp, a current and a lower limit inside the grid")
    if frequency[-1] * ramp < 5:
        raise NoiseError(f"grid stops at {frequency[-1]:g} Hz, too low for a {ramp:g} s ramp")

    # integrate on a fine log grid, the PSD as a power law between points
    fine = np.logspace(math.log10(low), math.log10(frequency[-1]), 20000)
    density = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(psd)))
    window = (np.sin(np.pi * fine * ramp) / (np.pi * fine)) ** 2
    charge = math.sqrt(np.trapezoid(density * window, fine))
    return charge / abs(current)


def dtc_deck(header, netlist, vdd, span_trim, code, stem, frozen=None, extra=0.0, spectrum=True):
    """Bias and DTC with static code and trim, its input clocked, or held high with x at frozen volts.

    extra draws that much more current from the DTC's bias input, to step the tail current.
    """
    pins = _pins(netlist, "dtc", {"vdd": "vdd", "vss": "vss", "ibias": "ibias_dtc", "in": "in", "out": "out",
                                  **{f"c{k}": f"c{k}" for k in range(7)}, **{f"s{k}": f"s{k}" for k in range(4)}})
    lines = ["* dtc noise", *_includes(header, netlist),
             f"vsup vdd 0 {vdd}", "vss vss 0 0",
             "xbias vdd vss ibias_cp ibias_buf ibias_dtc bias",
             "xload_cp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "xload_buf ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"]
    levels = [(f"c{k}", (code >> k) & 1) for k in range(7)] + [(f"s{k}", (span_trim >> k) & 1) for k in range(4)]
    for name, level in levels:
        lines += [f"v{name}_n {name}_n 0 {0 if level else vdd}",
                  f"xdrive_{name} {name}_n vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1"]
    if frozen is None:
        lines.append(f"vclock clock 0 pulse(0 {vdd} {DTC_FIRST_EDGE} 50p 50p {DTC_PERIOD / 2 - 50e-12} {DTC_PERIOD})")
    else:
        lines.append(f"vclock clock 0 {vdd}")
    lines += ["rsource clock clock_r 1k",
              "xbuffer1 clock_r vss vss vdd vdd in_n sky130_fd_sc_hd__inv_1",
              "xbuffer2 in_n vss vss vdd vdd in sky130_fd_sc_hd__inv_2",
              f"iextra ibias_dtc vss dc {extra:.4e}", f"xdtc {pins} dtc",
              "xpfd out vdd vdd vss vss vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1",
              "xbbpd out vdd vss vss vdd vdd bbpd_q sky130_fd_sc_hd__dfxtp_1",
              "croute out vss 10f"]
    if frozen is None:
        stop = DTC_FIRST_EDGE + (DTC_EDGES - 1) * DTC_PERIOD + DTC_WINDOW
        lines += [".options method=trap", ".control", "set num_threads=1",
                  f"tran {DTC_STEP:.3e} {stop:.6e} 0 {DTC_STEP:.3e}",
                  f"wrdata {stem}.dat v(in) v(xdtc.x) v(xdtc.y)", "echo dtc_done = 1", ".endc", ".end"]
    else:
        lines += [f"vfz xdtc.x 0 dc {frozen:.6f} ac 1", "hm m 0 vfz 1",
                  ".control", "set num_threads=1", "set filetype=ascii",
                  "op", "let tail_current = -i(vfz)", "print tail_current"]
        if spectrum:
            lines += ["destroy all", f"noise v(m) vfz dec 10 {DTC_FREQUENCIES[0]:.0f} {DTC_FREQUENCIES[1]:.0f} 1",
                      "setplot noise1", f"write {stem}.raw"]
        lines += ["echo dtc_done = 1", ".endc", ".end"]
    return _with_kit_cells("\n".join(lines) + "\n", header, netlist)


def dtc_noise(header, netlist, folder, vdd, span_trim, code):
    """RMS delay jitter of the DTC edge from device noise, an estimate from simulated sensitivities.

    A short transient gives the ramp time of node x (input edge to the restoring inverter's switch
    point) and the level of x at that point. A .noise run with the input held high and x held at
    that level gives the noise of the current that discharges x, bias and mirror included. The
    charge that this current adds over the ramp, divided by the current, is the delay error, taken
    from 10 kHz up and scaled by the delay's sensitivity to the tail current, which a second
    transient with the bias current stepped gives. The restoring inverter and buffer noise is left
    out. Most of the jitter is slow (bias noise through the mirror, filtered by the nbias
    capacitor), so delay_s2_hz gives its spectrum too.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, body = _subcircuit(netlist, "dtc")
    nets = {w for line in body.splitlines() for w in line.split("$")[0].split()[1:]}
    if not {"x", "y"} <= nets:
        raise NoiseError("dtc has no nets x (the ramp) and y (the restoring inverter), which this estimate reads")
    if not (0 <= span_trim <= 15 and 0 <= code <= 127):
        raise ValueError(f"span trim {span_trim} or code {code} out of range")

    # time the ramp, then again with the tail current stepped
    ramp, level = _dtc_ramp(header, netlist, folder, vdd, span_trim, code, "dtc_ramp", 0.0)
    stepped, _ = _dtc_ramp(header, netlist, folder, vdd, span_trim, code, "dtc_ramp_step", DTC_STEP_CURRENT)

    # noise of the discharge current at the switch point, and the current with the step
    stem = "dtc_frozen"
    (folder / f"{stem}.raw").unlink(missing_ok=True)
    current = _dtc_current(header, netlist, folder, vdd, span_trim, code, stem, level, 0.0, True)
    raised = _dtc_current(header, netlist, folder, vdd, span_trim, code, "dtc_frozen_step", level,
                          DTC_STEP_CURRENT, False)
    sensitivity = ((stepped - ramp) / ramp) / ((raised - current) / current)
    if not -1.5 < sensitivity < -0.2:
        raise spice.SimulationError(f"DTC delay moves {sensitivity:.2f} times the tail current's relative step")

    # scale the charge error by the measured sensitivity
    vectors = read_raw(folder / f"{stem}.raw")
    frequency = vectors["frequency"]
    psd = vectors["onoise_spectrum"] ** 2
    jitter = abs(sensitivity) * ramp_jitter(frequency, psd, ramp, current, JITTER_LOW)
    window = (np.sin(np.pi * frequency * ramp) / (np.pi * frequency)) ** 2
    return {"jitter_s": jitter, "ramp_s": ramp, "switch_v": level, "current_a": current,
            "sensitivity": sensitivity, "freq_hz": frequency, "i_a2_hz": psd,
            "delay_s2_hz": sensitivity ** 2 * psd * window / current ** 2}


def _dtc_ramp(header, netlist, folder, vdd, span_trim, code, stem, extra):
    """Ramp time and switch level of x on the third input edge.

    The code register is held clear until one edge has passed and loads on the next, so a static
    code first acts on the third edge.
    """
    (folder / f"{stem}.dat").unlink(missing_ok=True)
    _run(dtc_deck(header, netlist, vdd, span_trim, code, stem, extra=extra), folder, stem, "dtc_done")
    time, waves = _waves(folder / f"{stem}.dat", 3)
    v_in, v_x, v_y = waves
    start = measure.crossings(time, v_in, vdd / 2, "rising")
    if start.size != DTC_EDGES:
        raise spice.SimulationError(f"{stem}: {start.size} input edges, {DTC_EDGES} expected")
    switch = measure.crossings(time, v_y, vdd / 2, "rising")
    switch = switch[switch > start[-1]]
    if switch.size == 0:
        raise spice.SimulationError(f"{stem}: the restoring inverter never switched after the last edge")
    return float(switch[0] - start[-1]), float(np.interp(switch[0], time, v_x))


def _dtc_current(header, netlist, folder, vdd, span_trim, code, stem, level, extra, spectrum):
    deck = dtc_deck(header, netlist, vdd, span_trim, code, stem, frozen=level, extra=extra, spectrum=spectrum)
    found = spice.values(_run(deck, folder, stem, "dtc_done"))
    if "tail_current" not in found:
        raise spice.SimulationError(f"{stem} printed no tail current")
    if found["tail_current"] <= 0:
        raise spice.SimulationError(f"{stem}: x is not being discharged ({found['tail_current']:.3e} A)")
    return found["tail_current"]


def nearest_band(header, netlist, folder, target, vctrl, vdd, ratio=3.5):
    """Band whose frequency at vctrl lies nearest the target, walked from band 0."""
    return ring_bench.walk_to_band(lambda band: ring_frequency(header, netlist, folder, band, vctrl, vdd), target, 0, ratio)


def main():
    header, netlist = spice.signoff_inputs()
    name, corner = spice.corner()
    vdd = corner["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build/noise" / name))
    print(f"noise: corner {name}", file=sys.stderr)
    before = _cpu()

    # ring nearest 1.2 GHz at mid-window
    vctrl = vdd / 2
    band = nearest_band(header, netlist, folder / "search", 1.2e9, vctrl, vdd)
    ring = ring_noise(header, netlist, folder / "ring", band, vctrl, vdd)
    print(f"ring_band = {band}")
    print(f"ring_vctrl_v = {vctrl:.4f}")
    print(f"ring_f_ghz = {ring['f_osc_hz'] / 1e9:.4f}")
    print(f"ring_isf_rms = {ring['isf_rms']:.4f}")
    print(f"ring_isf_dc = {ring['isf_dc']:.4f}")
    print(f"ring_node_c_ff = {ring['node_capacitance_f'] * 1e15:.2f}")
    print(f"ring_l_100khz_dbc_hz = {np.interp(5.0, np.log10(ring['offsets_hz']), ring['l_dbc_hz']):.2f}")
    print(f"ring_l_1mhz_dbc_hz = {ring['l_1mhz_dbc_hz']:.2f}")
    print(f"ring_l_10mhz_dbc_hz = {np.interp(7.0, np.log10(ring['offsets_hz']), ring['l_dbc_hz']):.2f}")
    print(f"ring_flicker_corner_mhz = {ring['flicker_corner_hz'] / 1e6:.3f}")
    print(f"ring_top_source_pct = {100 * max(ring['share_1mhz'].values()):.1f}")
    for device, share in ring["share_1mhz"].items():
        print(f"noise: {device} gives {100 * share:.1f} % of L at 1 MHz", file=sys.stderr)

    # pump, filter and dtc
    pump = pump_noise(header, netlist, folder / "pump", vdd, vctrl)
    frequency, psd = pump["freq_hz"], pump["i_a2_hz"]
    print(f"pump_icp_ua = {pump['icp_a'] * 1e6:.3f}")
    print(f"pump_noise_1mhz_pa_rthz = {math.sqrt(np.interp(1e6, frequency, psd)) * 1e12:.3f}")
    print(f"pump_noise_rms_na = {math.sqrt(integrate_psd(frequency, psd, JITTER_LOW, BAND_HIGH)) * 1e9:.3f}")
    resistor = filter_noise(header, netlist, folder / "filter", vdd)
    frequency, psd = resistor["freq_hz"], resistor["v_v2_hz"]
    print(f"filter_noise_1mhz_nv_rthz = {math.sqrt(np.interp(1e6, frequency, psd)) * 1e9:.3f}")
    print(f"filter_noise_rms_uv = {math.sqrt(integrate_psd(frequency, psd, JITTER_LOW, BAND_HIGH)) * 1e6:.3f}")
    dtc = dtc_noise(header, netlist, folder / "dtc", vdd, 0, 127)
    print(f"dtc_jitter_code127_fs = {dtc['jitter_s'] * 1e15:.2f}")
    print(f"dtc_ramp_code127_ns = {dtc['ramp_s'] * 1e9:.4f}")
    print(f"dtc_current_ma = {dtc['current_a'] * 1e3:.4f}")
    print(f"noise_cpu_s = {_cpu() - before:.1f}")


if __name__ == "__main__":
    main()
