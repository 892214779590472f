# Divider layout

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "divider.spice"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
}
TEXT = {"met3": (70, 5), "met4": (71, 5)}
PIN = {"met3": (70, 16), "met4": (71, 16)}

# Row pitches, um
@dataclass(frozen=True)
class Style:
    terminal: float     # source and drain columns either side of the gate column
    slot: float         # device to device in a group

    @property
    def diff_half(self):
        return self.terminal + 0.145   # encloses the outer contacts by 0.06


LOWER = Style(0.46, 1.5)     # metal1 columns at 0.46, leaves 0.29 of field between diffusions
UPPER = Style(0.64, 1.95)    # metal3 columns at the metal3 pitch
GROUP_GAP = 2.5     # device to device across an n/p boundary, for well spacing and implant rules
CONTACT = 0.17
CONTACT_PITCH = 0.36  # stacked licon and mcon, held to the mcon spacing
PAD = 0.26          # metal1 around mcon and via1
WIRE = 0.14         # metal1 and metal2 between vias
TRACK_PITCH = 0.6
PORT_PITCH = 0.9
STRAP = 1.0

# Rows below the devices, relative to the diffusion bottom
TAP = (-0.77, -0.40)
RAIL = (-0.88, -0.29)
VSS_BUS = (-1.6, -1.2)
VDD_BUS = (-2.3, -1.9)
JOGS = (-2.1, -1.4, -0.7, 0.0)
CELL_BOTTOM = -2.6
VSS_STRAP_X = -1.2
VDD_STRAP_X = -2.6


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def square(cell, layer, x, y, side):
    x, y = snap(x), snap(y)
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


# Schematic

@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    width: float
    length: float

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def lvt(self):
        return self.model.endswith("_lvt")


def read_subcircuits(path):
    """Subcircuit ports and element lines of a SPICE file, comments dropped."""
    subcircuits, current = {}, None
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(words)
    return subcircuits


def flatten(subcircuits, name, nets=None, prefix=""):
    """Transistors of a subcircuit with nets in its own namespace, wire capacitors dropped."""
    ports, lines = subcircuits[name]
    nets = nets or {port: port for port in ports}

    def net(local):
        return nets.get(local, prefix + local)

    devices = []
    for words in lines:
        element = words[0].lower()
        if element.startswith("c"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if model.startswith("sky130_fd_pr__"):
            drain, gate, source, _ = nodes[:4]
            devices.append(Device(prefix + element, model, net(drain), net(gate), net(source),
                                  float(params["w"]), float(params["l"])))
        elif model in subcircuits:
            inner = dict(zip(subcircuits[model][0], (net(node) for node in nodes[:-1])))
            devices += flatten(subcircuits, model, inner, prefix + element + ".")
        else:
            raise ValueError(f"{element}: unknown model {model}")
    return devices


def fingers(devices, widest=6.0):
    """Devices wider than the widest finger, split into equal fingers in parallel."""
    split = []
    for device in devices:
        count = int(device.width / widest - 1e-9) + 1
        for k in range(count):
            name = device.name if count == 1 else f"{device.name}.f{k}"
            split.append(Device(name, device.model, device.drain, device.gate, device.source,
                                round(device.width / count, 3), device.length))
    return split


# Cell of two rows facing one routing channel

@dataclass
class Built:
    cell: gdstk.Cell
    ports: dict = field(default_factory=dict)     # net -> (x, track y)
    buses: list = field(default_factory=list)     # (vss y, vdd y) of each row
    top: float = 0.0
    right: float = 0.0
    upper: gdstk.Cell = None


def contacts(width):
    count = max(1, int((width - 0.12 - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
    return [width / 2 + (k - (count - 1) / 2) * CONTACT_PITCH for k in range(count)]


def draw_device(cell, device, x, style, top):
    """One finger: diffusion, gate with its contact above, and the contact stacks of both terminals.
    Every device of a row ends at the row's top, so that gate contacts line up at the channel."""
    w, half_l = device.width, device.length / 2
    y0 = top - w
    box(cell, "diff", x - style.diff_half, y0, x + style.diff_half, top)
    box(cell, "poly", x - half_l, y0 - 0.13, x + half_l, top + 0.25)
    pad_y = top + 0.335
    box(cell, "poly", x - 0.165, pad_y - 0.135, x + 0.165, pad_y + 0.135)
    square(cell, "licon", x, pad_y, CONTACT)
    square(cell, "npc", x, pad_y, CONTACT + 0.2)
    box(cell, "li", x - 0.1, pad_y - 0.165, x + 0.1, pad_y + 0.165)
    square(cell, "mcon", x, pad_y, CONTACT)
    box(cell, "met1", x - PAD / 2, pad_y - 0.145, x + PAD / 2, pad_y + 0.145)

    rows = [y0 + y for y in contacts(w)]
    for side in (-1, 1):
        xs = x + side * style.terminal
        for y in rows:
            square(cell, "licon", xs, y, CONTACT)
            square(cell, "mcon", xs, y, CONTACT)
        box(cell, "li", xs - CONTACT / 2, rows[0] - 0.185, xs + CONTACT / 2, rows[-1] + 0.185)
        box(cell, "met1", xs - PAD / 2, rows[0] - 0.145, xs + PAD / 2, rows[-1] + 0.145)

    # terminals: (net, x, top of its metal1, bottom of its metal1 or None for the gate)
    return [(device.source, x - style.terminal, rows[-1] + 0.145, rows[0] - 0.145),
            (device.gate, x, pad_y + 0.145, None),
            (device.drain, x + style.terminal, rows[-1] + 0.145, rows[0] - 0.145)]


def draw_group(cell, kind, members, x0, style, tallest):
    """Devices of one type side by side, with their well, implants, tap strip and rail."""
    rail_net = "vss" if kind == "n" else "vdd"
    x = x0
    terminals, ties, lvt_runs, run = [], [], [], []
    for member in members:
        if member == "tie":
            ties.append(x)
            run = []
        else:
            terminals += draw_device(cell, member, x, style, tallest)
            if member.lvt:
                if not run:
                    lvt_runs.append(run)
                run.append((x, member))
            else:
                run = []
        x += style.slot
    last = x - style.slot
    left, right = x0 - style.diff_half, last + style.diff_half

    # implants, well and threshold adjust
    device_implant, tap_implant = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    box(cell, device_implant, left - 0.125, -0.235, right + 0.125, tallest + 0.2)
    box(cell, tap_implant, left - 0.125, TAP[0] - 0.13, right + 0.125, -0.235)
    if kind == "p":
        box(cell, "nwell", left - 0.3, TAP[0] - 0.3, right + 0.3, tallest + 0.3)
    for members_run in lvt_runs:
        first, last_x = members_run[0][0], members_run[-1][0]
        low = tallest - max(device.width for _, device in members_run)
        half = max(device.length for _, device in members_run) / 2
        box(cell, "lvtn", first - half - 0.18, low - 0.18, last_x + half + 0.18, tallest + 0.18)

    # tap strip under the rail
    box(cell, "tap", left, TAP[0], right, TAP[1])
    tap_y = (TAP[0] + TAP[1]) / 2
    xs = [left + 0.12 + CONTACT / 2 + k * CONTACT_PITCH
          for k in range(int((right - left - 0.24 - CONTACT) / CONTACT_PITCH + 1e-9) + 1)]
    for xc in xs:
        square(cell, "licon", xc, tap_y, CONTACT)
        square(cell, "mcon", xc, tap_y, CONTACT)
    box(cell, "li", xs[0] - 0.165, tap_y - CONTACT / 2, xs[-1] + 0.165, tap_y + CONTACT / 2)
    box(cell, "met1", left, RAIL[0], right, RAIL[1])

    # rail to its bus every few um
    bus = VSS_BUS if kind == "n" else VDD_BUS
    bus_y = (bus[0] + bus[1]) / 2
    count = max(2, int((right - left) / 3.0) + 1)
    for k in range(count):
        xc = snap(left + 0.3 + k * (right - left - 0.6) / (count - 1))
        box(cell, "met1", xc - PAD / 2, bus_y - 0.16, xc + PAD / 2, RAIL[1])
        square(cell, "via1", xc, bus_y, 0.15)

    # terminals on the rail go down, the rest up to the channel
    columns = []
    for net, xc, top, bottom in terminals:
        if net == rail_net and bottom is not None:
            box(cell, "met1", xc - PAD / 2, RAIL[1] - 0.1, xc + PAD / 2, bottom)
        else:
            columns.append((net, xc, top))
    columns += [(rail_net, xc, RAIL[0] + 0.1) for xc in ties]
    return columns, right


def draw_row(cell, groups, style, bus_left):
    """Groups side by side from x = 1, and the row's buses out to the straps."""
    columns, x, right = [], 1.0, 0.0
    tallest = max(member.width for _, members in groups for member in members if member != "tie")
    for index, (kind, members) in enumerate(groups):
        if index:
            x = right + GROUP_GAP - style.diff_half
        group_columns, right = draw_group(cell, kind, members, x, style, tallest)
        columns += group_columns
    box(cell, "met2", VSS_STRAP_X - STRAP / 2, VSS_BUS[0], right, VSS_BUS[1])
    box(cell, "met2", bus_left, VDD_BUS[0], right, VDD_BUS[1])
    return columns, right, tallest


def assign_tracks(spans, lean):
    """Channel tracks for net spans, 0.6 um apart on one track. Nets that reach mostly the lower row
    fill tracks from the bottom and the rest from the top, shortest span first, so that short
    local nets get the shortest columns."""
    def pack(nets):
        tracks = []
        for net in sorted(nets, key=lambda net: (spans[net][1] - spans[net][0], spans[net][0])):
            low, high = spans[net]
            for track in tracks:
                if all(low - spans[other][1] >= 0.6 or spans[other][0] - high >= 0.6 for other in track):
                    track.append(net)
                    break
            else:
                tracks.append([net])
        return tracks

    lower = pack([net for net in spans if lean[net] < 0.5])
    upper = pack([net for net in spans if lean[net] >= 0.5])
    order = lower + upper[::-1]
    return {net: index for index, nets in enumerate(order) for net in nets}, len(order)


def build_cell(name, lower_groups, upper_groups, ports):
    """Lower row with metal1 columns up, upper row (mirrored) with metal3 columns down, one channel
    of metal2 tracks between them; port nets reach via2 pads right of both rows."""
    cell = gdstk.Cell(name)
    bus_left = VDD_STRAP_X - STRAP / 2
    lower, right, low_tallest = draw_row(cell, lower_groups, LOWER, bus_left)
    upper, upper_tallest, upper_cell = [], 0.0, None
    if upper_groups:
        upper_cell = gdstk.Cell(name + "_upper")
        upper, upper_right, upper_tallest = draw_row(upper_cell, upper_groups, UPPER, bus_left)
        right = max(right, upper_right)
    via_band = upper_tallest + 0.9      # upper row's via1, local to its cell

    # net spans, port nets stretched to their pads
    port_x = {net: right + 1.2 + k * PORT_PITCH for k, net in enumerate(ports)}
    spans, counts = {}, {}
    for side, columns in ((0, lower), (1, upper)):
        for net, xc, _ in columns:
            low, high = spans.get(net, (xc, xc))
            spans[net] = (min(low, xc), max(high, xc))
            counts.setdefault(net, [0, 0])[side] += 1
    for net, xp in port_x.items():
        if net not in spans:
            raise ValueError(f"{name}: port {net} has no device")
        spans[net] = (spans[net][0], xp)
    lean = {net: up / (low + up) for net, (low, up) in counts.items()}
    tracks, count = assign_tracks(spans, lean)
    base = low_tallest + 1.0

    def track_y(net):
        return base + tracks[net] * TRACK_PITCH

    # channel tracks
    for net, (low, high) in spans.items():
        y = track_y(net)
        box(cell, "met2", low - 0.16, y - WIRE / 2, high + 0.16, y + WIRE / 2)

    # lower row: metal1 up to the track
    pads = {}
    for net, xc, start in lower:
        y = track_y(net)
        width = WIRE if y - start > 1.0 else PAD
        box(cell, "met1", xc - width / 2, start - 0.1, xc + width / 2, y)
        box(cell, "met1", xc - PAD / 2, y - 0.16, xc + PAD / 2, y + 0.16)
        square(cell, "via1", xc, y, 0.15)
        pads.setdefault(net, []).append((xc - 0.16, xc + 0.16))

    # upper row: metal1 to its via band, via1 and via2, metal3 down to the track
    top_track = base + (count - 1) * TRACK_PITCH
    upper_y = top_track + 0.5 + via_band + 0.55
    for net, xc, start in upper:
        box(upper_cell, "met1", xc - PAD / 2, start - 0.1, xc + PAD / 2, via_band)
        box(upper_cell, "met1", xc - PAD / 2, via_band - 0.16, xc + PAD / 2, via_band + 0.16)
        square(upper_cell, "via1", xc, via_band, 0.15)
        box(upper_cell, "met2", xc - 0.185, via_band - 0.13, xc + 0.185, via_band + 0.54)
        square(upper_cell, "via2", xc, via_band + 0.4, 0.2)
        via_y = upper_y - (via_band + 0.4)
        y = track_y(net)
        box(cell, "met3", xc - 0.165, y - 0.2, xc + 0.165, via_y + 0.2)
        square(cell, "via2", xc, y, 0.2)
        pads.setdefault(net, []).append((xc - 0.185, xc + 0.185))

    built = Built(cell, right=right)
    built.buses.append(((VSS_BUS[0] + VSS_BUS[1]) / 2, (VDD_BUS[0] + VDD_BUS[1]) / 2))
    if upper_cell is not None:
        cell.add(gdstk.Reference(upper_cell, (0, snap(upper_y)), x_reflection=True))
        built.buses.append((snap(upper_y) - (VSS_BUS[0] + VSS_BUS[1]) / 2,
                            snap(upper_y) - (VDD_BUS[0] + VDD_BUS[1]) / 2))
        built.top = snap(upper_y) - CELL_BOTTOM
        built.upper = upper_cell
    else:
        built.top = top_track + 0.5
        built.upper = None
    for net, xp in port_x.items():
        y = track_y(net)
        pads.setdefault(net, []).append((xp - 0.185, xp + 0.185))
        square(cell, "via2", xp, y, 0.2)
        box(cell, "met3", xp - 0.17, y - 0.36, xp + 0.17, y + 0.36)
        built.ports[net] = (xp, y)

    # track pads, joined where two are too close for the spacing rule
    for net, spans_x in pads.items():
        y = track_y(net)
        spans_x.sort()
        merged = [list(spans_x[0])]
        for low, high in spans_x[1:]:
            if low - merged[-1][1] < 0.3:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        for low, high in merged:
            box(cell, "met2", low, y - 0.14, high, y + 0.14)
    return built


# Placement

def div23_rows(devices):
    by_name = {device.name: device for device in devices}

    def pick(*names):
        return [by_name.pop(name) if name != "tie" else "tie" for name in names]

    def latch(flop, half, *names):
        return [f"{flop}.x{half}.x{name}" for name in names]

    lower = [
        ("n", pick("xffa.xmux_j", "xffa.xmux_k", "xffa.xmux_jn", "xffa.xmux_kn",
                   *latch("xffa", "master", "pass_d", "pass_dn", "inv_qn_n", "inv_q_n"))),
        ("p", pick("xffa.xkeep_y", "xffa.xkeep_yn",
                   *latch("xffa", "master", "keep_x", "keep_xn", "inv_qn_p", "inv_q_p"), "tie",
                   *latch("xffa", "slave", "inv_qn_p", "inv_q_p", "keep_x", "keep_xn"))),
        ("n", pick(*latch("xffa", "slave", "pass_d", "pass_dn", "inv_qn_n", "inv_q_n"),
                   "xja_1", "xja_2", "xja_3", "xja_4", "xclk_n", "xjb_1", "xjb_2", "xjb_3", "xjb_4",
                   "xmod_1", "xmod_2", "xmod_3", "xmod_4", "xp_n")),
        ("p", pick("xkeep_ja", "xkeep_jan", "xclk_p", "xkeep_jb", "xkeep_jbn", "xkeep_m", "xkeep_mn", "xp_p")),
    ]
    upper = [
        ("n", pick("xffb.xmux_j", "xffb.xmux_k", "xffb.xmux_jn", "xffb.xmux_kn",
                   *latch("xffb", "master", "pass_d", "pass_dn", "inv_qn_n", "inv_q_n"))),
        ("p", pick("xffb.xkeep_y", "xffb.xkeep_yn",
                   *latch("xffb", "master", "keep_x", "keep_xn", "inv_qn_p", "inv_q_p"),
                   *latch("xffb", "slave", "inv_qn_p", "inv_q_p", "keep_x", "keep_xn"))),
        ("n", pick(*latch("xffb", "slave", "pass_d", "pass_dn", "inv_qn_n", "inv_q_n"),
                   "xand_o1", "xand_o2", "xand_o3", "xand_o4", "xmo_n", "xmon_n", "xob_n", "xout_n")),
        ("p", pick("xkeep_mo", "xkeep_mon", "xmo_p", "xmon_p", "xob_p", "xout_p.f0", "xout_p.f1")),
    ]
    if by_name:
        raise ValueError(f"div23_cell devices not placed: {', '.join(sorted(by_name))}")
    return lower, upper


def buffer_rows(devices):
    by_name = {device.name: device for device in devices if device.name in ("xob_n", "xob_p", "xo_n", "xo_p")}
    return [("n", [by_name["xob_n"], by_name["xo_n"]]), ("p", [by_name["xob_p"], by_name["xo_p"]])], []


# Top level: three cells stacked, the output buffer above, vertical metal3 and metal4 jogs

def column(top, x, y0, y1):
    box(top, "met3", x - 0.17, min(y0, y1) - 0.2, x + 0.17, max(y0, y1) + 0.2)


def jog(top, x0, x1, y, to_pin=False):
    box(top, "met4", min(x0, x1) - 0.17, y - 0.17, max(x0, x1) + 0.17, y + 0.17)
    for x in (x0,) if to_pin else (x0, x1):
        square(top, "via3", x, y, 0.2)


def label(top, layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    top.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)), *PIN[layer]))


def build(path):
    subcircuits = read_subcircuits(SCHEMATIC)
    stage = build_cell("div23_cell", *div23_rows(fingers(flatten(subcircuits, "div23_cell"))),
                       ["fin", "fout", "modin", "modin_n", "modout", "modout_n", "p"])
    buffer = build_cell("divider_buffer", *buffer_rows(flatten(subcircuits, "divider")), ["f3", "out"])
    pitch = stage.top - CELL_BOTTOM + 0.4
    top = gdstk.Cell("divider")
    origins = [k * pitch for k in range(3)]
    for y in origins:
        top.add(gdstk.Reference(stage.cell, (0, y)))
    buffer_y = 3 * pitch
    top.add(gdstk.Reference(buffer.cell, (0, buffer_y)))
    height = buffer_y + buffer.top
    edge = stage.right + 1.2 + 8 * PORT_PITCH

    def port(k, net):
        x, y = stage.ports[net]
        return x, origins[k] + y

    # rails
    for x in (VSS_STRAP_X, VDD_STRAP_X):
        box(top, "met3", x - STRAP / 2, CELL_BOTTOM, x + STRAP / 2, height)
    rows = [(y, stage) for y in origins] + [(buffer_y, buffer)]
    for y, built in rows:
        for vss_y, vdd_y in built.buses:
            for x, bus_y in ((VSS_STRAP_X, vss_y), (VDD_STRAP_X, vdd_y)):
                for dx in (-0.25, 0.25):
                    square(top, "via2", x + dx, y + bus_y, 0.2)

    # fin, p and the chain between cells
    x, y = port(0, "fin")
    column(top, x, origins[0] + JOGS[0], y)
    jog(top, x, edge, origins[0] + JOGS[0], to_pin=True)
    label(top, "met4", "fin", edge, origins[0] + JOGS[0])
    for k in range(3):
        x, y = port(k, "p")
        column(top, x, origins[k] + JOGS[3], y)
        jog(top, x, edge, origins[k] + JOGS[3], to_pin=True)
        label(top, "met4", f"p{k}", edge, origins[k] + JOGS[3])
    for k in range(2):
        upper = origins[k + 1]
        for (low_net, high_net), level in ((("fout", "fin"), JOGS[0]), (("modin", "modout"), JOGS[1]),
                                           (("modin_n", "modout_n"), JOGS[2])):
            xl, yl = port(k, low_net)
            xh, yh = port(k + 1, high_net)
            column(top, xl, yl, upper + level)
            column(top, xh, upper + level, yh)
            jog(top, xl, xh, upper + level)

    # last cell's modulus input tied high, and its output to the buffer
    for net, strap, level in (("modin", VDD_STRAP_X, JOGS[1]), ("modin_n", VSS_STRAP_X, JOGS[2])):
        x, y = port(2, net)
        column(top, x, y, buffer_y + level)
        jog(top, x, strap, buffer_y + level)
    x, y = port(2, "fout")
    xb, yb = buffer.ports["f3"]
    column(top, x, y, buffer_y + JOGS[0])
    column(top, xb, buffer_y + JOGS[0], buffer_y + yb)
    jog(top, x, xb, buffer_y + JOGS[0])
    xo, yo = buffer.ports["out"]
    column(top, xo, buffer_y + yo, height + 0.5)
    label(top, "met3", "out", xo, height + 0.5)
    label(top, "met3", "vss", VSS_STRAP_X, height - 0.5)
    label(top, "met3", "vdd", VDD_STRAP_X, height - 0.5)

    library = gdstk.Library("divider", unit=1e-6, precision=1e-9)
    library.add(top, stage.cell, buffer.cell, *(built.upper for built in (stage, buffer) if built.upper))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    width = edge + 0.5 - (VDD_STRAP_X - STRAP / 2)
    print(f"divider layout {width:.2f} x {height - CELL_BOTTOM + 0.5:.2f} um, written to {path}", flush=True)
    return top


def main():
    parser = argparse.ArgumentParser(description="Draw the divider layout")
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build" / "layout" / "divider.gds")
    build(parser.parse_args().gds)


if __name__ == "__main__":
    main()
