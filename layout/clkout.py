#!/usr/bin/env python3
# clkout layout: phase splitter, symmetric divide-by-2 and output buffer on SG13G2
import argparse
import datetime
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "clkout.gds"

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
M1 = (8, 0)
V1 = (19, 0)
M2 = (10, 0)
V2 = (29, 0)
M3 = (30, 0)
V3 = (49, 0)
M4 = (50, 0)
M3_TEXT = (30, 25)

RAILS = {"VSS", "VDDQ", "VDD"}

# Every supply rail is Metal1, Metal2 and Metal3 stacked. The kit allows 1 mA/um on
# Metal1 and 2 mA/um on Metal2 and Metal3, so 6 um carries 30 mA, the peak of the last
# stage switching 1 pF by 1.2 V in 40 ps.
RAIL_HEIGHT = 6000

# vertical stack above an NMOS (below a PMOS), nm from the channel-side edge of Activ
GATE_LOW, GATE_HIGH = 180, 520
DRAIN_LOW, DRAIN_HIGH = 740, 1070
TRACK_PITCH = 600
FIRST_TRACK = 1200

shapes = []
labels = []


def box(layer, x0, y0, x1, y1):
    shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via_array(layer, x0, y0, x1, y1, size=190, space=290, margin=60):
    pitch = size + space
    columns = (x1 - x0 - 2 * margin + space) // pitch
    rows = (y1 - y0 - 2 * margin + space) // pitch
    left = x0 + (x1 - x0 - columns * pitch + space) // 10 * 5
    bottom = y0 + (y1 - y0 - rows * pitch + space) // 10 * 5
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(layer, x, y, x + size, y + size)


def contact_column(draw, x, y0, y1):
    count = max(1, (y1 - y0 - 140 + 180) // 340)
    span = count * 160 + (count - 1) * 180
    start = y0 + (y1 - y0 - span) // 10 * 5
    for index in range(count):
        y = start + index * 340
        draw(CONT, x - 80, y, x + 80, y + 160)
    return start, start + span


class Device:
    """A row of contact columns and gates, drawn as an NMOS with Activ below y = 0.

    columns holds a net for every diffusion column (None for an uncontacted node
    inside a stack); gates holds the net of every gate between two columns.
    """

    def __init__(self, kind, finger_width, length, columns, gates, pad=130, stack=False, every_drain=False):
        self.kind = kind
        self.every_drain = every_drain
        self.pad = pad
        self.stack = stack
        self.width = finger_width
        self.length = length
        self.columns = columns
        self.gates = gates
        self.shapes = []
        self.rail_columns = []
        self.drain_columns = []
        self.gate_pads = []
        self.gate_pins = []
        self.draw()

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def draw(self):
        width, length = self.width, self.length
        narrow = width < 300
        gap = 140 if narrow else 110
        pad_low, pad_high = (-300, 0) if narrow else (-width, 0)
        channel_low = -(300 + width) // 2 if narrow else -width
        channel_high = -(300 - width) // 2 if narrow else 0

        # columns and gates
        centres = [150]
        gate_edges = []
        for index, net in enumerate(self.gates):
            left = centres[-1] + 80 + gap if self.columns[index] is not None else gate_edges[-1][1] + 500
            gate_edges.append((left, left + length))
            if self.columns[index + 1] is None:
                centres.append(left + length + 330)
            else:
                centres.append(left + length + gap + 80)
        self.centres = centres
        self.gate_edges = gate_edges
        pad = self.pad

        # diffusion
        right = centres[-1] + 150
        if narrow:
            self.box(ACTIV, 0, channel_low, right, channel_high)
            for x, net in zip(centres, self.columns):
                if net is not None:
                    self.box(ACTIV, x - 150, pad_low, x + 150, pad_high)
        else:
            self.box(ACTIV, 0, channel_low, right, channel_high)

        # fingers
        for left, right_edge in gate_edges:
            self.box(POLY, left, channel_low - 180, right_edge, GATE_LOW)

        # contact columns
        for x, net in zip(centres, self.columns):
            if net is None:
                continue
            low, high = contact_column(self.box, x, pad_low + 70, pad_high - 70)
            if net in RAILS:
                self.rail_columns.append((x, low - 50, high + 50))
            else:
                self.box(M1, x - 80, low - 50, x + 80, DRAIN_HIGH)
                self.drain_columns.append((net, x))

        # gate groups, contacted over rail columns, an inner node or outside the row
        index = 0
        while index < len(self.gates):
            last = index
            while last + 1 < len(self.gates) and self.gates[last + 1] == self.gates[index]:
                last += 1
            pads = [centres[column] for column in range(index, last + 2)
                    if self.columns[column] in RAILS]
            if not pads and self.columns[index] is None:
                pads = [gate_edges[index - 1][1] + 330]
            if not pads:
                pads = [centres[0] - 510] if index == 0 else [centres[-1] + 510]
            low = min(pads[0] - 150, gate_edges[index][0])
            high = max(pads[-1] + 150, gate_edges[last][1])
            self.box(POLY, low, GATE_LOW, high, 480)
            for x in pads:
                self.box(CONT, x - 80, 250, x + 80, 410)
                self.box(M1, x - 150, GATE_LOW, x + 150, GATE_HIGH)
                self.box(V1, x - 95, 255, x + 95, 445)
                self.gate_pads.append((self.gates[index], x))
            self.box(M2, pads[0] - pad, GATE_LOW, pads[-1] + pad, GATE_HIGH)
            if all(net != self.gates[index] for net, x in self.gate_pins):
                self.gate_pins.append((self.gates[index], pads[0]))
                if self.stack:
                    self.via_stack(pads[0], pads[0] - pad, GATE_LOW, pads[0] + pad, GATE_HIGH)
            index = last + 1

        # drains, one bar for each net
        nets = {}
        for net, x in self.drain_columns:
            nets.setdefault(net, []).append(x)
        columns = dict((x, net) for net, x in self.drain_columns)
        pitch = min((b - a for a, b in zip(sorted(columns), sorted(columns)[1:])), default=10000)
        for net, xs in nets.items():
            self.box(M1, xs[0] - 130, DRAIN_LOW, xs[-1] + 130, DRAIN_HIGH)
            for x in xs if self.every_drain else xs[-1:]:
                # a pad beside another net's pad grows away from it
                left = right = pad
                if pad > 130 and pitch < 2 * pad + 210:
                    if columns.get(x - pitch, net) != net:
                        left, right = 130, 2 * pad - 130
                    if columns.get(x + pitch, net) != net:
                        left, right = 2 * pad - 130, 130
                self.box(V1, x - 95, 810, x + 95, 1000)
                self.box(M2, x - left, DRAIN_LOW, x + right, DRAIN_HIGH)
                if self.stack:
                    self.via_stack(x, x - left, DRAIN_LOW, x + right, DRAIN_HIGH)

        xs = [s[1] for s in self.shapes] + [s[3] for s in self.shapes]
        self.left, self.right = min(xs), max(xs)

    def via_stack(self, x, x0, y0, x1, y1):
        # Via2 and Via3 over a pad, for a PMOS pin that leaves in Metal4
        y = (y0 + y1) // 2
        self.box(M3, x0, y0, x1, y1)
        for layer in (V2, V3):
            self.box(layer, x - 95, y - 95, x + 95, y + 95)


def place(device, x, y, flip_y=False, mirror_x=False, rail_y=None):
    """Draws a device with its left edge at x and its channel-side Activ edge at y.

    A PMOS is flipped so that its channel side faces down. A mirrored device is
    reflected about its own centre. Rail columns run on to rail_y.
    """
    def tx(value):
        return x + (device.left + device.right - value if mirror_x else value) - device.left

    def ty(value):
        return y - value if flip_y else y + value

    for layer, x0, y0, x1, y1 in device.shapes:
        box(layer, tx(x0), ty(y0), tx(x1), ty(y1))
    for column_x, low, high in device.rail_columns:
        box(M1, tx(column_x) - 80, rail_y, tx(column_x) + 80, ty(high))
    # One riser for each net of a device: the gate strap and the drain bar join its fingers,
    # and fewer risers keep the gate-to-drain coupling of the wide stages down.
    last_drains = {net: px for net, px in device.drain_columns}
    gates = [(net, tx(px), ty((GATE_LOW + GATE_HIGH) // 2), "gate") for net, px in device.gate_pins]
    drains = [(net, tx(px), ty((DRAIN_LOW + DRAIN_HIGH) // 2), "drain") for net, px in device.drain_columns
              if device.every_drain or last_drains[net] == px]
    ends = (tx(device.left), tx(device.right))
    return gates + drains, min(ends), max(ends)


def nmos(width, length, columns, gates, fingers=1, last=False):
    return Device("n", width // fingers, length, columns, gates, pad=220 if last else 130, every_drain=last)


def pmos(width, length, columns, gates, fingers=1, last=False):
    return Device("p", width // fingers, length, columns, gates, pad=220, stack=not last, every_drain=last)


def fingered(source, drain, fingers):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def build():
    shapes.clear()
    labels.clear()

    # devices, each slot an NMOS below a PMOS
    def inverter(n_width, p_width, gate, out, n_fingers=1, p_fingers=1, p_rail="VDDQ", length=130,
                 p_length=130):
        return (nmos(n_width, length, fingered("VSS", out, n_fingers), [gate] * n_fingers, n_fingers),
                pmos(p_width, p_length, fingered(p_rail, out, p_fingers), [gate] * p_fingers, p_fingers))

    splitter = [
        inverter(1120, 2240, "CK2", "ckb"),
        inverter(1800, 3600, "ckb", "CLKN"),
        (nmos(800, 130, ["CK2", "ckd"], ["VDDQ"]), pmos(1500, 130, ["CK2", "ckd"], ["VSS"])),
        inverter(1800, 3600, "ckd", "CLKP"),
    ]
    master = [
        (nmos(2700, 160, ["VSS", None, "mx"], ["QB", "CLKP"]),
         pmos(7400, 130, ["VDDQ", None, "mx"], ["QB", "CLKN"])),
        inverter(800, 1600, "mx", "mxb", length=160),
        inverter(150, 600, "mxb", "mx", length=500, p_length=500),
    ]
    slave = [
        (nmos(2700, 160, ["VSS", None, "Q"], ["mx", "CLKN"]),
         pmos(7600, 130, ["VDDQ", None, "Q"], ["mx", "CLKP"])),
        inverter(1200, 2400, "Q", "QB", length=160),
        inverter(150, 600, "QB", "Q", length=500, p_length=500),
    ]
    buffer = [
        inverter(3600, 7200, "Q", "o1"),
        inverter(7000, 14000, "o1", "o2", n_fingers=2, p_fingers=4),
        inverter(24000, 44000, "o2", "o3", n_fingers=8, p_fingers=16),
    ]
    last = (nmos(126000, 130, fingered("VSS", "OUT", 42), ["o3"] * 42, 42, last=True),
            pmos(128000, 130, fingered("VDD", "OUT", 40), ["o3"] * 40, 40, last=True))

    # Track levels in the channel, Metal3. CLKN and CLKP run side by side. Q lies beside QB
    # alone, because a clock edge coupled into Q at the slave's opening delays one edge of Q
    # and not the other. The level above Q stays empty, away from the PMOS pads.
    levels = {"VSS": 0, "mxb": 0, "o1": 0, "VDDQ": 1, "o2": 1, "CK2": 2, "mx": 2, "o3": 2,
              "ckb": 3, "ckd": 3, "CLKN": 4, "CLKP": 5, "QB": 6, "Q": 7}
    track_count = max(levels.values()) + 2

    n_edge = 0
    p_edge = FIRST_TRACK + (track_count - 1) * TRACK_PITCH + 150 + 250 + DRAIN_HIGH
    n_depth = max(d[0].width for d in splitter + master + slave + buffer + [last])
    p_depth = max(d[1].width for d in splitter + master + slave + buffer + [last])
    vss_top = n_edge - n_depth - 400
    vdd_bottom = p_edge + p_depth + 400

    pins = []
    x = 0

    # supply ties at the left end: VSS down in Metal2, VDDQ up in Metal4
    tie_vss, tie_vddq = x + 200, x + 800
    pins.append(("VSS", tie_vss, None, "tie_n"))
    pins.append(("VDDQ", tie_vddq, None, "tie_p"))
    x += 1400

    def place_pair(pair, x, axis=None):
        right = x
        for device, edge, flip, rail in ((pair[0], n_edge, False, vss_top - 100),
                                         (pair[1], p_edge, True, vdd_bottom + 100)):
            left = x if axis is None else 2 * axis - x - (device.right - device.left)
            found, _, device_right = place(device, left, edge, flip_y=flip, mirror_x=axis is not None,
                                           rail_y=rail)
            pins.extend((net, px, py, kind + ("_p" if flip else "_n")) for net, px, py, kind in found)
            right = max(right, device_right)
        return right + 400

    for pair in splitter:
        x = place_pair(pair, x)
    x += 400

    # the slave is the master reflected about the axis between them
    master_left = x
    lefts = []
    for pair in master:
        lefts.append(x)
        x = place_pair(pair, x)
    axis = x + 200
    for pair, left in zip(slave, lefts):
        place_pair(pair, left, axis=axis)
    x = 2 * axis - master_left + 400

    for pair in buffer:
        x = place_pair(pair, x)
    main_right = x

    # last stage in its own VDD well, 1.8 um of p-well from the VDDQ well
    x += 2800
    last_left = x
    n_device, p_device = last
    n_pins, _, n_right = place(n_device, x, n_edge, rail_y=vss_top - 100)
    p_pins, _, p_right = place(p_device, x, p_edge, flip_y=True, rail_y=vdd_bottom + 100)
    last_right = max(n_right, p_right)
    join = n_device.centres[0] + last_left - n_device.left - 90

    # wells and p+ implant over each PMOS row
    full_left, full_right = -400, last_right + 400
    wells = [(full_left, main_right + 300), (last_left - 700, full_right)]
    for left, right in wells:
        box(NWELL, left, p_edge - 310, right, vdd_bottom + RAIL_HEIGHT)
        actives = [s for s in shapes if s[0] == ACTIV and left < s[1] < right and s[2] >= p_edge]
        box(PSD, min(s[1] for s in actives) - 180, p_edge - 300,
            max(s[3] for s in actives) + 180, p_edge + p_depth + 300)

    # channel tracks
    spans = {}
    for net, px, py, kind in pins:
        if net in levels:
            low, high = spans.get(net, (px, px))
            spans[net] = (min(low, px), max(high, px))
    spans["o3"] = (spans["o3"][0], join)
    for pair in (("CLKN", "CLKP"), ("Q", "QB")):
        low = min(spans[net][0] for net in pair)
        high = max(spans[net][1] for net in pair)
        for net in pair:
            spans[net] = (low, high)
    track_y = {net: n_edge + FIRST_TRACK + level * TRACK_PITCH for net, level in levels.items()}
    by_level = {}
    for net, (low, high) in spans.items():
        for other_low, other_high, other in by_level.get(levels[net], []):
            assert high + 600 < other_low or other_high + 600 < low, (net, other)
        by_level.setdefault(levels[net], []).append((low - 150, high + 150, net))
        box(M3, low - 150, track_y[net] - 100, high + 150, track_y[net] + 100)

    # risers from pins to their tracks: NMOS in Metal2, PMOS in Metal4
    for net, px, py, kind in pins:
        y = track_y[net]
        if kind.endswith("_n"):
            bottom = vss_top - 100 if kind == "tie_n" else py - 150
            half = 100 if y + 150 - bottom >= 720 else 130
            box(M2, px - half, bottom, px + half, y + 150)
            box(V2, px - 95, y - 95, px + 95, y + 95)
        else:
            top = py + 150 if py is not None else vdd_bottom + 600
            box(M4, px - 100, y - 150, px + 100, top)
            box(V3, px - 95, y - 95, px + 95, y + 95)
            if kind == "tie_p":
                box(V3, px - 95, vdd_bottom + 300, px + 95, vdd_bottom + 490)

    # last stage: o3 joins both gate straps in Metal2 at the left end, OUT is a Metal3 plate
    box(M2, join - 130, n_edge + GATE_LOW, join + 130, p_edge - GATE_LOW)
    box(V2, join - 95, track_y["o3"] - 95, join + 95, track_y["o3"] + 95)
    drains = [px for net, px, py, kind in n_pins + p_pins if kind == "drain"]
    for net, px, py, kind in n_pins + p_pins:
        if kind == "drain":
            box(V2, px - 95, py - 95, px + 95, py + 95)
    box(M3, min(drains) - 130, n_edge + DRAIN_LOW, max(drains) + 130, p_edge - DRAIN_LOW)

    # rails with their ties
    rails = [("VSS", full_left, full_right, vss_top - RAIL_HEIGHT, vss_top),
             ("VDDQ", full_left, main_right + 300, vdd_bottom, vdd_bottom + RAIL_HEIGHT),
             ("VDD", last_left - 700, full_right, vdd_bottom, vdd_bottom + RAIL_HEIGHT)]
    for net, left, right, bottom, top in rails:
        for layer in (M1, M2, M3):
            box(layer, left, bottom, right, top)
        via_array(V1, left, bottom, right, top)
        via_array(V2, left, bottom, right, top)
        tie_y = (bottom + top) // 2
        box(ACTIV, left + 300, tie_y - 150, right - 300, tie_y + 150)
        if net == "VSS":
            box(PSD, left + 270, tie_y - 180, right - 270, tie_y + 180)
        for contact in range(left + 400, right - 560, 340):
            box(CONT, contact, tie_y - 80, contact + 160, tie_y + 80)
        labels.append((net, (left + right) // 2, tie_y + 1000))

    # labels on Metal3
    for net in ("CK2", "QB"):
        labels.append((net, spans[net][0], track_y[net]))
    labels.append(("OUT", (min(drains) + max(drains)) // 2, (n_edge + p_edge) // 2))
    # Inner nets carry their schematic names, so that a layout that fails LVS keeps them.
    for net, name in (("Q", "q"), ("CLKN", "clkn"), ("CLKP", "clkp"), ("o1", "xoutbuf/o1"),
                      ("o2", "xoutbuf/o2"), ("o3", "xoutbuf/o3")):
        labels.append((name, spans[net][0], track_y[net]))


def write(path):
    build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("clkout")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                 layer=layer[0], datatype=layer[1]))
    for text, x, y in labels:
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=M3_TEXT[0], texttype=M3_TEXT[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    # a fixed timestamp, so that every run writes the same bytes
    library.write_gds(str(path), timestamp=datetime.datetime(1970, 1, 1))
    return cell


def plot(cell, path):
    # writes doc/clkout_layout.png, the drawing in the design document
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    colours = {ACTIV: "#2e8b57", POLY: "#d62728", PSD: "#f5deb3", NWELL: "#c6dbef", M1: "#1f77b4",
               M2: "#9467bd", M3: "#ff7f0e", M4: "#8c564b"}
    figure, axes = plt.subplots(figsize=(14, 7))
    for layer in (NWELL, PSD, ACTIV, POLY, M1, M2, M3, M4):
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == layer:
                axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colours[layer],
                                       edgecolor="none", alpha=0.45))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=7)
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("clkout on SG13G2")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=150)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=GDS)
    parser.add_argument("--png", type=pathlib.Path)
    args = parser.parse_args()
    cell = write(args.out)
    if args.png:
        plot(cell, args.png)


if __name__ == "__main__":
    main()
