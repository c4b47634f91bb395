import argparse
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# sky130 layers (gds layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "hvtp": (78, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# logic rules, um
CONTACT = 0.17
GATE_CONTACT = 0.06
ENDCAP = 0.13
SD_EXTENSION = 0.25
POLY_DIFF = 0.075
POLY_LICON_DIFF = 0.19
POLY_LICON_PDIFF = 0.235
NWELL_NDIFF = 0.34
NWELL_PDIFF = 0.18
GRID = 0.005
IMPLANT_DIFF = 0.125


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# schematic sizes

def read_devices(path):
    """every kit transistor of every subcircuit in a SPICE file, with its nodes and w, l"""
    devices = {}
    subckt = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
            devices[subckt] = {}
        elif words[0].lower() == ".ends":
            subckt = None
        elif subckt and words[0][0] in "Xx" and "sky130_fd_pr__" in line:
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            nodes = words[1:words.index(model)]
            params = dict(re.findall(r"(\w+)=([^\s]+)", line))
            devices[subckt][words[0]] = {
                "model": model, "nodes": nodes,
                "w": float(params["w"]), "l": float(params["l"]), "m": int(params.get("m", 1))}
    return devices


def schematic():
    sizes = {}
    for name in ["bitcell", "footer_share", "precharge", "mux_leg", "sense_amp"]:
        sizes.update(read_devices(CELLS / f"{name}.spice"))
    return sizes


# drawing helpers

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(name)).insert(
            db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, text, x, y):
        layer = self.layout.layer(*LABELS[name])
        self.cell.shapes(layer).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def via(self, x, y):
        """met1 to met2, met1 0.085 past the cut along x and met2 along y"""
        self.square("via", x, y, 0.15)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def poly_contact(self, x, y):
        """poly pad with its contact, 0.08 past the cut in x"""
        self.square("licon", x, y, CONTACT)
        self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)


# bitcell

class Bitcell:
    """6T cell, point-symmetric about its centre, bitlines on met2 and wordline on met1.

    The cell is drawn with its bottom edge (VGND, VDD and BLB contacts) and top edge (BL, VDD
    and VGND contacts) on the contact centres, so that rows mirrored about those edges share them.
    """

    def __init__(self, sizes):
        cell = sizes["bitcell"]
        self.w_pd, self.l_pd = cell["XNL"]["w"], cell["XNL"]["l"]
        self.w_pu, self.l_pu = cell["XPL"]["w"], cell["XPL"]["l"]
        self.w_acc, self.l_acc = cell["XAL"]["w"], cell["XAL"]["l"]

        # x of the left half; the wordline pad sits outside a narrow pull-down, and its contact
        # needs 0.06 um of met1 inside the cell
        self.x_n = snap(max(0.25, 0.145 + POLY_LICON_DIFF + 0.105 + self.w_acc - self.w_pd))
        self.x_gnd = self.x_n + 0.21
        self.x_bl_contact = self.x_n + self.w_pd - self.w_acc / 2
        self.x_bl = max(self.x_bl_contact, self.x_gnd + 0.40)
        self.x_p = snap(self.x_n + self.w_pd + NWELL_NDIFF + NWELL_PDIFF)
        self.gap = 0.85
        self.width = snap(2 * (self.x_p + self.w_pu) + self.gap)

        # y, from the bottom edge
        self.gate = 0.085 + GATE_CONTACT
        self.q_contact = self.gate + self.l_pd + GATE_CONTACT
        self.jog = self.gate + self.l_pd + SD_EXTENSION
        self.wordline = max(self.q_contact + CONTACT + GATE_CONTACT, self.jog + POLY_DIFF)
        self.pu_contact = self.gate + self.l_pu + GATE_CONTACT
        self.pu_top = self.pu_contact + CONTACT + GATE_CONTACT
        self.pad = 0.16
        # 1.06 keeps the wordline pads of mirrored rows 0.21 apart
        self.height = snap(max(
            self.wordline + self.l_acc + GATE_CONTACT + 0.085,
            self.pu_contact + CONTACT + 0.08 + self.pad,
            1.06))
        self.wl_pad = self.jog + POLY_LICON_DIFF + 0.085

    def rotate(self, x0, y0, x1, y1):
        return self.width - x1, self.height - y1, self.width - x0, self.height - y0

    def draw(self, layout):
        cell = layout.create_cell("bitcell")
        canvas = Canvas(layout, cell)
        for half in (0, 1):
            self.draw_half(canvas, half)
        self.draw_shared(canvas)
        return cell

    def draw_half(self, canvas, half):
        def box(name, x0, y0, x1, y1):
            if half:
                x0, y0, x1, y1 = self.rotate(x0, y0, x1, y1)
            canvas.box(name, x0, y0, x1, y1)

        def at(x, y):
            return (self.width - x, self.height - y) if half else (x, y)

        h = self.height
        x_n, x_p = self.x_n, self.x_p
        x_inner = x_n + self.w_pd
        x_acc = x_inner - self.w_acc

        # n diffusion: pull-down and access
        box("diff", x_n, -0.145, x_inner, self.jog)
        box("diff", x_acc, -0.145, x_inner, h + 0.145)

        # p diffusion: pull-up
        box("diff", x_p, -0.145, x_p + self.w_pu, self.pu_top)

        # inverter gate, pull-down and pull-up
        pad_x = x_p + self.w_pu + POLY_LICON_PDIFF + 0.085
        box("poly", x_n - ENDCAP, self.gate, pad_x + 0.165, self.gate + self.l_pd)
        box("poly", x_p - ENDCAP, self.gate, pad_x - 0.165, self.gate + self.l_pu)

        # cross-couple: this gate's pad takes the far node's li band
        pad_y = self.pad + 0.085
        box("licon", pad_x - 0.085, pad_y - 0.085, pad_x + 0.085, pad_y + 0.085)
        box("poly", pad_x - 0.165, pad_y - 0.135, pad_x + 0.165, pad_y + 0.135)
        box("li", pad_x - 0.165, pad_y - 0.085, pad_x + 0.165, pad_y + 0.085)

        # access gate and its pad
        wl_pad_x = x_acc - POLY_LICON_DIFF - 0.105
        box("poly", wl_pad_x - 0.165, self.wordline, x_inner + ENDCAP,
            self.wordline + self.l_acc)
        box("poly", wl_pad_x - 0.165, self.wl_pad - 0.135, wl_pad_x + 0.165,
            self.wl_pad + 0.135)
        box("licon", wl_pad_x - 0.085, self.wl_pad - 0.085, wl_pad_x + 0.085,
            self.wl_pad + 0.085)
        box("npc", wl_pad_x - 0.185, self.wl_pad - 0.185, wl_pad_x + 0.185, h)
        box("li", wl_pad_x - 0.165, h / 2 - 0.085, wl_pad_x + 0.165, self.wl_pad + 0.085)
        x, y = at(wl_pad_x, h / 2)
        canvas.square("mcon", x, y, CONTACT)

        # storage node: pull-down drain, pull-up drain, far gate pad
        x_q = self.x_bl_contact
        x_pu = x_p + self.w_pu / 2
        far_pad_x = self.width - pad_x
        for x_c, y_c in ((x_q, self.q_contact + 0.085), (x_pu, self.pu_contact + 0.085)):
            box("licon", x_c - 0.085, y_c - 0.085, x_c + 0.085, y_c + 0.085)
        box("li", x_q - 0.165, self.q_contact, x_pu + 0.085, self.q_contact + CONTACT)
        box("li", x_pu - 0.085, self.q_contact, x_pu + 0.085, h - self.pad)
        box("li", x_pu - 0.085, h - self.pad - CONTACT, far_pad_x + 0.165, h - self.pad)

        # ground contact at the bottom edge, bitline contact at the top edge
        for x_c, y_c, x_line in ((self.x_gnd, 0, self.x_gnd), (x_q, h, self.x_bl)):
            box("licon", x_c - 0.085, y_c - 0.085, x_c + 0.085, y_c + 0.085)
            box("li", x_c - 0.085, y_c - 0.165, x_c + 0.085, y_c + 0.165)
            box("mcon", x_c - 0.085, y_c - 0.085, x_c + 0.085, y_c + 0.085)
            box("met1", min(x_c, x_line) - 0.16, y_c - 0.13, max(x_c, x_line) + 0.16,
                y_c + 0.13)
            box("via", x_line - 0.075, y_c - 0.075, x_line + 0.075, y_c + 0.075)

        # supply contact at the bottom edge, to the centre line
        x_mid = self.width / 2
        box("licon", x_pu - 0.085, -0.085, x_pu + 0.085, 0.085)
        box("li", x_pu - 0.085, -0.165, x_pu + 0.085, 0.165)
        box("mcon", x_pu - 0.085, -0.085, x_pu + 0.085, 0.085)
        box("met1", x_pu - 0.16, -0.13, x_mid + 0.16, 0.13)
        box("via", x_mid - 0.075, -0.075, x_mid + 0.075, 0.075)

        # vertical lines on met2
        for x_line in (self.x_gnd, self.x_bl):
            box("met2", x_line - 0.13, 0, x_line + 0.13, h)

    def draw_shared(self, canvas):
        w, h = self.width, self.height
        x_well = self.x_p - NWELL_PDIFF
        # wells and implants reach over the diffusion that runs 0.145 past the cell edges, the
        # implants by 0.125 more (nsd.5a, psd.5a) because a tap row may lie beyond
        edge = 0.145 + IMPLANT_DIFF
        canvas.box("nwell", x_well, -0.2, w - x_well, h + 0.2)
        canvas.box("psdm", x_well, -edge, w - x_well, h + edge)
        canvas.box("nsdm", 0, -edge, x_well, h + edge)
        canvas.box("nsdm", w - x_well, -edge, w, h + edge)
        pad_x = self.x_p + self.w_pu + POLY_LICON_PDIFF + 0.085
        canvas.box("npc", pad_x - 0.185, 0, w - pad_x + 0.185, h)
        canvas.box("met2", w / 2 - 0.13, 0, w / 2 + 0.13, h)
        canvas.box("met1", 0, h / 2 - 0.13, w, h / 2 + 0.13)

    # junction areas from the drawn cell

    def junctions(self, cell):
        """ad, as, pd, ps of the left half, the right half being the same turned about the centre"""
        layout = cell.layout()
        diff = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
        diff.merge()
        poly.merge()
        frame = db.Region(db.Box(0, 0, round(self.width / layout.dbu),
                                 round(self.height / layout.dbu)))
        islands = (diff - poly).merged() & frame

        def probe(x, y):
            point = db.Region(db.Box(db.DPoint(x, y) * (1 / layout.dbu),
                                     db.DPoint(x + 0.001, y + 0.001) * (1 / layout.dbu)))
            return islands.interacting(point)

        def measure(region):
            area = region.area() * layout.dbu ** 2
            perimeter = region.perimeter() * layout.dbu
            # edges on the cell boundary are cuts through a shared diffusion, not junction
            for edge in region.edges():
                d = edge.to_dtype(layout.dbu)
                if d.dy() == 0 and (abs(d.p1.y) < 1e-6 or abs(d.p1.y - self.height) < 1e-6):
                    perimeter -= d.length()
            return area, perimeter

        x_q = self.x_bl_contact
        x_pu = self.x_p + self.w_pu / 2
        ground = measure(probe(self.x_gnd, 0.01))
        node_n = measure(probe(x_q, self.q_contact + 0.085))
        bitline = measure(probe(x_q, self.height - 0.01))
        supply = measure(probe(x_pu, 0.01))
        node_p = measure(probe(x_pu, self.pu_contact + 0.085))
        half = (node_n[0] / 2, node_n[1] / 2)

        # drain first, source second, as in the schematic's node order
        return {
            "XPL": (node_p, supply), "XPR": (node_p, supply),
            "XNL": (half, ground), "XNR": (half, ground),
            "XAL": (bitline, half), "XAR": (bitline, half),
        }


# periphery rows

PITCH = 0.56
TRACK = 0.40
FINGER_MAX = 1.4
TAP = 0.41


class Gate:
    def __init__(self, net, width, device=None, drain=None, source=None, length=None, model=None):
        self.net = net
        self.width = snap(width)
        self.device = device
        self.drain = drain
        self.source = source
        self.length = length
        self.model = model

    def side(self, net):
        return "d" if net == self.drain else "s"


class Row:
    """Transistors side by side with vertical gates. Source and drain strips rise on li to met1
    tracks above the diffusion, gate pads drop to tracks below it.

    An island alternates terminal nets and gates. A gate without a device is a shorted dummy,
    its gate and both sides on one net.
    """

    def __init__(self, name, kind, length, islands, top, bottom):
        self.name = name
        self.kind = kind
        self.length = length
        self.islands = islands
        self.top_levels = top
        self.bottom_levels = bottom
        self.gap = snap(max(GATE_CONTACT, (PITCH - length - CONTACT) / 2))
        self.pad_space = POLY_LICON_DIFF if kind == "n" else POLY_LICON_PDIFF
        self.height = max(gate.width for island in islands for gate in island[1::2])
        self.supply = "VSS" if kind == "n" else "VDD"
        nets = {net for island in islands for net in island[0::2]} | {self.supply}
        gates = {gate.net for island in islands for gate in island[1::2]}
        lengths = {gate.length for island in islands for gate in island[1::2]} - {None}
        if lengths != {length}:
            raise ValueError(f"row {name} draws one gate length, the schematic has {lengths}")
        models = {gate.model for island in islands for gate in island[1::2]} - {None}
        if len(models) != 1:
            raise ValueError(f"row {name} draws one device model, the schematic has {models}")
        self.hvt = models == {"sky130_fd_pr__pfet_01v8_hvt"}
        assert nets == {net for level in top for net in level}, name
        assert gates == {net for level in bottom for net in level}, name

    def island_width(self, island):
        count = len(island) // 2
        return 2 * (0.06 + CONTACT + self.gap) + count * self.length + (count - 1) * (
            CONTACT + 2 * self.gap)

    def place(self, y, centre):
        """y is the bottom edge of the diffusion"""
        self.y = snap(y)
        widths = [self.island_width(island) for island in self.islands]
        total = sum(widths) + 0.27 * (len(widths) - 1) + 2 * (TAP + 0.27)
        x = centre - total / 2
        self.x0, self.x1 = snap(x), snap(x + total)
        self.tap_x = [snap(x), snap(x + total - TAP)]
        x += TAP + 0.27
        self.island_x = []
        for width in widths:
            self.island_x.append(snap(x))
            x += width + 0.27
        self.pad_y = snap(self.y - self.pad_space - 0.085)
        self.track_y = {}
        for level, nets in enumerate(self.top_levels):
            for net in nets:
                self.track_y["top", net] = snap(self.y + self.height + 0.23 + level * TRACK)
        for level, nets in enumerate(self.bottom_levels):
            for net in nets:
                self.track_y["bottom", net] = snap(self.pad_y - level * TRACK)

    def extent(self):
        """bottom and top of the row around the diffusion's bottom edge"""
        top = self.height + 0.23 + (len(self.top_levels) - 1) * TRACK + 0.13
        bottom = -self.pad_space - 0.17 - 0.1
        if len(self.bottom_levels) > 1:
            bottom = -self.pad_space - 0.085 - (len(self.bottom_levels) - 1) * TRACK - 0.13
        return bottom, top

    @staticmethod
    def contact_rows(height):
        count = max(1, int((height - 0.12 + CONTACT) / (2 * CONTACT) + 1e-6))
        span = (2 * count - 1) * CONTACT
        return [(height - span) / 2 + 0.085 + k * 2 * CONTACT for k in range(count)]

    def draw(self, canvas, tracks):
        y0 = self.y
        implant, other = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        self.regions = []
        pins = []
        pads = []

        for island, x in zip(self.islands, self.island_x):
            nets, gates = island[0::2], island[1::2]
            height = max(gate.width for gate in gates)
            cursor = x
            regions = []
            for index, net in enumerate(nets):
                end = index in (0, len(nets) - 1)
                length = 0.06 + CONTACT + self.gap if end else CONTACT + 2 * self.gap
                centre = cursor + (0.06 + 0.085 if index == 0 else self.gap + 0.085)
                canvas.box("diff", cursor, y0, cursor + length, y0 + height)
                regions.append({"net": net, "length": length, "height": height, "gates": []})
                pins.append(("top", net, centre, height))
                cursor += length
                if index == len(gates):
                    break
                gate = gates[index]
                x_gate = cursor + self.length / 2
                canvas.box("diff", cursor, y0, cursor + self.length, y0 + gate.width)
                canvas.box("poly", cursor, self.pad_y, cursor + self.length,
                           y0 + gate.width + ENDCAP)
                canvas.poly_contact(x_gate, self.pad_y)
                pads.append(x_gate)
                pins.append(("bottom", gate.net, x_gate, None))
                cursor += self.length
            for index, gate in enumerate(gates):
                if gate.device:
                    regions[index]["gates"].append(gate)
                    regions[index + 1]["gates"].append(gate)
            self.regions += regions

        for x in self.tap_x:
            canvas.box("tap", x, y0, x + TAP, y0 + self.height)
            canvas.box(other, x - 0.135, y0 - 0.125, x + TAP + 0.135, y0 + self.height + 0.125)
            pins.append(("top", self.supply, x + TAP / 2, self.height))

        # one implant over every island, so that the gaps between them leave no slivers
        canvas.box(implant, self.island_x[0] - 0.135, y0 - 0.125,
                   self.tap_x[1] - 0.135, y0 + self.height + 0.125)
        canvas.box("npc", min(pads) - 0.185, self.pad_y - 0.185, max(pads) + 0.185,
                   self.pad_y + 0.185)

        for side, net, x, height in pins:
            track = self.track_y[side, net]
            if side == "top":
                rows = self.contact_rows(height)
                for row in rows:
                    canvas.square("licon", x, y0 + row, CONTACT)
                canvas.box("li", x - 0.085, y0 + rows[0] - 0.165, x + 0.085,
                           max(track + 0.085, y0 + rows[-1] + 0.165))
            else:
                canvas.box("li", x - 0.085, track - 0.085, x + 0.085, self.pad_y)
            canvas.square("mcon", x, track, CONTACT)
            tracks.add(net, x, track)

    def junctions(self):
        """ad, as, pd, ps of every device, each diffusion split between the gates beside it"""
        totals = {}
        for region in self.regions:
            if not region["gates"]:
                continue
            area = region["length"] * region["height"]
            perimeter = 2 * (region["length"] + region["height"])
            share = len(region["gates"])
            for gate in region["gates"]:
                entry = totals.setdefault(gate.device, {"d": [0, 0], "s": [0, 0]})
                entry[gate.side(region["net"])][0] += area / share
                entry[gate.side(region["net"])][1] += perimeter / share
        return totals


class Tracks:
    """met1 tracks of the rows, keyed by net and height"""

    def __init__(self):
        self.points = {}

    def add(self, net, x, y):
        self.points.setdefault((net, snap(y)), []).append(snap(x))

    def of(self, net):
        return sorted(y for name, y in self.points if name == net)

    def draw(self, canvas):
        boxes = []
        for (net, y), xs in self.points.items():
            box = (min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)
            canvas.box("met1", *box)
            boxes.append((net, box))
        check_spacing(boxes, "met1 track", 0.14)


def check_spacing(shapes, layer, space):
    """fails on shapes of two nets closer than the rule"""
    for i, (net_a, a) in enumerate(shapes):
        for net_b, b in shapes[i + 1:]:
            if net_a == net_b:
                continue
            dx = max(b[0] - a[2], a[0] - b[2], 0)
            dy = max(b[1] - a[3], a[1] - b[3], 0)
            if (dx * dx + dy * dy) ** 0.5 < space - 1e-6:
                raise ValueError(f"{layer}: {net_a} {a} and {net_b} {b} closer than {space}")


def fingers(device):
    if device["m"] > 1:
        return device["m"]
    return int(max(1, -(-device["w"] // FINGER_MAX)))


def gate(block, sizes, name, count=1):
    device = sizes[block][name]
    drain, net, source = device["nodes"][:3]
    return Gate(net, device["w"] * device["m"] / count, (block, name), drain, source, device["l"],
                device["model"])


def stripe(block, sizes, name, outer, inner, count=None):
    """a device folded into fingers that alternate outer and inner terminals"""
    count = count or fingers(sizes[block][name])
    island = [outer]
    for k in range(count):
        island += [gate(block, sizes, name, count), inner if k % 2 == 0 else outer]
    return island


def periphery(sizes):
    foot, pre, mux, amp = (sizes[name] for name in
                           ("footer_share", "precharge", "mux_leg", "sense_amp"))

    blocks = {id(foot): "footer_share", id(pre): "precharge", id(mux): "mux_leg",
              id(amp): "sense_amp"}

    def g(block, name, count=1):
        return gate(blocks[id(block)], sizes, name, count)

    def dummy(net, width):
        return Gate(net, width)

    rows = [Row("footer", "n", foot["XF"]["l"], [stripe("footer_share", sizes, "XF", "VSS", "VGND")],
                [["VSS"], ["VGND"]], [["AWAKE"]])]
    # a clamp or any other device of the share, a row each
    for name, device in foot.items():
        if name == "XF":
            continue
        drain, net, source = device["nodes"][:3]
        kind = "p" if "pfet" in device["model"] else "n"
        supply = "VSS" if kind == "n" else "VDD"
        top = [[supply]] + [[other] for other in sorted({drain, source} - {supply})]
        rows.append(Row(name.lower(), kind, device["l"],
                        [stripe("footer_share", sizes, name, source, drain)], top, [[net]]))

    rows += [
        Row("mux_n", "n", mux["XNL"]["l"],
            [["DL", g(mux, "XNL"), "BL"], ["BLB", g(mux, "XNR"), "DLB"]],
            [["VSS"], ["DL", "DLB"], ["BL", "BLB"]], [["SEL"]]),
        Row("mux_p", "p", mux["XPL"]["l"],
            [["DL", g(mux, "XPL"), "BL"], ["BLB", g(mux, "XPR"), "DLB"]],
            [["VDD"], ["DL", "DLB"], ["BL", "BLB"]], [["SEL_B"]]),
        Row("precharge", "p", pre["XPBL"]["l"],
            [["VDD", g(pre, "XPBL"), "BL"], ["BL", g(pre, "XEQ"), "BLB"],
             ["BLB", g(pre, "XPBLB"), "VDD"]],
            [["VDD"], ["BL", "BLB"]], [["PRE_B"]]),
        Row("reset", "p", amp["XRSL"]["l"],
            [["OUTL", g(amp, "XRL"), "VDD"],
             ["SL", g(amp, "XRSL"), "VDD", g(amp, "XRSR"), "SR"],
             ["VDD", g(amp, "XRR"), "OUTR"]],
            [["VDD"], ["SL", "SR"], ["OUTL", "OUTR"]], [["SAE"]]),
    ]

    # matched rows: mirrored about the column axis, shorted dummies at the ends. Each device takes
    # two fingers, so that both halves carry their current the same way.
    w = amp["XPL"]["w"] / 2
    rows.append(Row("latch_p", "p", amp["XPL"]["l"],
                    [["VDD", dummy("VDD", w), "VDD", g(amp, "XPL", 2), "OUTL", g(amp, "XPL", 2),
                      "VDD", g(amp, "XPR", 2), "OUTR", g(amp, "XPR", 2), "VDD",
                      dummy("VDD", w), "VDD"]],
                    [["VDD"], ["OUTL", "OUTR"]], [["VDD"], ["OUTR"], ["OUTL"]]))
    w = amp["XNL"]["w"] / 2
    rows.append(Row("latch_n", "n", amp["XNL"]["l"],
                    [["SL", dummy("SL", w), "SL", g(amp, "XNL", 2), "OUTL", g(amp, "XNL", 2),
                      "SL"],
                     ["SR", g(amp, "XNR", 2), "OUTR", g(amp, "XNR", 2), "SR", dummy("SR", w),
                      "SR"]],
                    [["VSS"], ["SL", "SR"], ["OUTL", "OUTR"]], [["SL", "SR"], ["OUTR"], ["OUTL"]]))
    w = amp["XIL"]["w"] / 2
    rows.append(Row("input", "n", amp["XIL"]["l"],
                    [["TAIL", dummy("TAIL", w), "TAIL", g(amp, "XIL", 2), "SL", g(amp, "XIL", 2),
                      "TAIL", g(amp, "XIR", 2), "SR", g(amp, "XIR", 2), "TAIL",
                      dummy("TAIL", w), "TAIL"]],
                    [["VSS"], ["TAIL"], ["SL", "SR"]], [["TAIL"], ["DL", "DLB"]]))
    rows.append(Row("tail", "n", amp["XT"]["l"], [stripe("sense_amp", sizes, "XT", "VSS", "TAIL")],
                    [["VSS"], ["TAIL"]], [["SAE"]]))

    # inverters on OUTL and OUTR, mirrored so that both see the same load
    rows.append(Row("buffer_n", "n", amp["XOL1"]["l"],
                    [["OL", g(amp, "XOL1"), "VSS", g(amp, "XOR1"), "OR"]],
                    [["VSS"], ["OL", "OR"]], [["OUTL", "OUTR"]]))
    rows.append(Row("buffer_p", "p", amp["XOL2"]["l"],
                    [["OL", g(amp, "XOL2"), "VDD", g(amp, "XOR2"), "OR"]],
                    [["VDD"], ["OL", "OR"]], [["OUTL", "OUTR"]]))

    # output latch and q driver, the LATB half on the left
    rows.append(Row("latch_out_p", "p", amp["XLA3"]["l"],
                    [["LATB", g(amp, "XLB4"), "LB", g(amp, "XLB3"), "VDD", g(amp, "XLA3"), "LA",
                      g(amp, "XLA4"), "LAT"]],
                    [["VDD"], ["LA", "LB"], ["LAT", "LATB"]], [["OL", "OR"], ["LAT"], ["LATB"]]))
    rows.append(Row("driver_p", "p", amp["XQP"]["l"], [stripe("sense_amp", sizes, "XQP", "VDD", "Q")],
                    [["VDD"], ["Q"]], [["LATB"]]))
    rows.append(Row("latch_out_n", "n", amp["XLA1"]["l"],
                    [["VSS", g(amp, "XLB2"), "LATB", g(amp, "XLB1"), "VSS", g(amp, "XLA1"), "LAT",
                      g(amp, "XLA2"), "VSS"],
                     stripe("sense_amp", sizes, "XQN", "VSS", "Q")],
                    [["VSS"], ["LAT", "LATB"], ["Q"]], [["OL", "OR"], ["LAT"], ["LATB"]]))
    return rows


# column

class Column:
    ROWS = 16
    TAP_ROW = 1.30

    def __init__(self, sizes):
        self.sizes = sizes
        self.bitcell = Bitcell(sizes)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell_bitcell = self.bitcell.draw(self.layout)
        self.top = self.layout.create_cell("column")
        self.canvas = Canvas(self.layout, self.top)
        b = self.bitcell
        self.width = b.width
        self.centre = snap(b.width / 2)
        self.x_vss = -0.35
        self.x_vdd = snap(b.width + 0.35)
        self.lines = {"gnd": (b.x_gnd, b.width - b.x_gnd), "bl": (b.x_bl, b.width - b.x_bl)}

    # array

    def row_y(self, row):
        """bottom edge of a row, rows 15 to 8 above the lower tap row, 7 to 0 above the middle one"""
        b, t = self.bitcell, self.TAP_ROW
        if row >= 8:
            return t + (15 - row) * b.height
        return 2 * t + (15 - row) * b.height

    def draw_array(self):
        b = self.bitcell
        for row in range(self.ROWS):
            y = self.row_y(row)
            flipped = (15 - row) % 2 == 1
            trans = db.DCplxTrans(1, 0, flipped, 0, y + (b.height if flipped else 0))
            self.top.insert(db.DCellInstArray(self.cell_bitcell.cell_index(), trans))
        half = 8 * b.height
        self.tap_row(0, "bottom")
        self.tap_row(self.TAP_ROW + half, "middle")
        self.tap_row(2 * self.TAP_ROW + 2 * half, "top")
        self.array_top = 3 * self.TAP_ROW + 2 * half

    def tap_row(self, y0, kind):
        b, c = self.bitcell, self.canvas
        w, t = b.width, self.TAP_ROW
        x_well = b.x_p - NWELL_PDIFF
        x_inner = b.x_n + b.w_pd
        y_tap = y0 + 0.445
        y_mid = y_tap + TAP / 2
        y_vss, y_vdd = y0 + 0.87, y0 + 0.43
        c.box("nwell", x_well, y0, w - x_well, y0 + t)

        # p taps under the nmos columns, n tap in the well, their implants kept 0.38 from the
        # cells' implants of the same kind
        for x0, x1, layer, implant in ((b.x_n, x_well - 0.58, "tap", "psdm"),
                                       (w - x_well + 0.58, w - b.x_n, "tap", "psdm"),
                                       (x_well + 0.52, w - x_well - 0.52, "tap", "nsdm")):
            c.box(layer, x0, y_tap, x1, y_tap + TAP)
            c.box(implant, x0 - 0.125, y_tap - 0.125, x1 + 0.125, y_tap + TAP + 0.125)
            count = int((x1 - x0 - 0.08 + CONTACT) / (2 * CONTACT))
            first = x0 + (x1 - x0 - (2 * count - 1) * CONTACT) / 2 + 0.085
            for k in range(count):
                c.square("licon", first + 2 * k * CONTACT, y_mid, CONTACT)
            c.box("li", first - 0.165, y_mid - 0.085, first + 2 * (count - 1) * CONTACT + 0.165,
                  y_mid + 0.085)

        # straps: vss to the ground lines above (middle) or below (top), vdd to the centre line
        for x in self.lines["gnd"]:
            c.box("li", x - 0.085, y_mid, x + 0.085, y_vss + 0.085)
            c.square("mcon", x, y_vss, CONTACT)
        c.box("li", self.centre - 0.085, y_vdd - 0.085, self.centre + 0.085, y_mid)
        c.square("mcon", self.centre, y_vdd, CONTACT)
        c.box("met1", self.x_vss - 0.2, y_vss - 0.13, w - b.x_gnd + 0.16, y_vss + 0.13)
        c.box("met1", self.centre - 0.16, y_vdd - 0.13, self.x_vdd + 0.2, y_vdd + 0.13)
        c.via(self.centre, y_vdd)
        self.stack(self.x_vss, y_vss)
        self.stack(self.x_vdd, y_vdd)

        # vertical lines through the row
        c.box("met2", self.centre - 0.13, y0, self.centre + 0.13, y0 + t)
        for x in self.lines["bl"]:
            c.box("met2", x - 0.13, y0, x + 0.13, y0 + (0.16 if kind == "top" else t))
        for x in self.lines["gnd"]:
            if kind == "middle":
                c.via(x, y_vss)
                c.box("met2", x - 0.13, y0, x + 0.13, y0 + 0.16)
                c.box("met2", x - 0.13, y_vss - 0.16, x + 0.13, y0 + t)
            elif kind == "top":
                c.via(x, y_vss)
                c.box("met2", x - 0.13, y0, x + 0.13, y_vss + 0.16)
            else:
                c.box("met2", x - 0.13, y0, x + 0.13, y0 + t)
        if kind == "top":
            c.box("met2", self.centre - 0.13, y0, self.centre + 0.13, y0 + 0.16)

    def stack(self, x, y):
        """met1 to met3 on a supply trunk"""
        c = self.canvas
        c.square("via", x, y, 0.15)
        c.square("via2", x, y, 0.2)
        c.box("met1", x - 0.2, y - 0.13, x + 0.2, y + 0.13)
        c.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    # periphery

    def draw_periphery(self):
        rows = periphery(self.sizes)
        tracks = Tracks()
        y = -0.4
        for row in rows:
            bottom, top = row.extent()
            diffusion = y - 0.3 - top
            row.place(diffusion, self.centre)
            row.draw(self.canvas, tracks)
            y = diffusion + bottom
        self.rows = rows
        self.periphery_bottom = y

        # wells over each run of pmos rows
        runs, run = [], []
        for row in rows:
            if row.kind == "p":
                run.append(row)
            elif run:
                runs.append(run)
                run = []
        if run:
            runs.append(run)
        for run in runs:
            x0 = min(r.x0 for r in run) - NWELL_PDIFF
            x1 = max(r.x1 for r in run) + NWELL_PDIFF
            top = run[0].y + run[0].height + 0.6
            bottom = run[-1].y - 0.6
            self.canvas.box("nwell", x0, bottom, x1, top)

            # hvtp covers the whole well, so that its edge stays far from every other pfet
            kinds = {r.hvt for r in run}
            if kinds == {True}:
                self.canvas.box("hvtp", x0, bottom, x1, top)
            elif len(kinds) > 1:
                raise ValueError("a well holds both hvt and standard pfet rows: "
                                 + " ".join(r.name for r in run))

        c = self.centre
        spines = {
            "BL": [self.lines["bl"][0]], "BLB": [self.lines["bl"][1]],
            "VGND": list(self.lines["gnd"]),
            "DL": [self.lines["gnd"][0]], "DLB": [self.lines["gnd"][1]],
            "SAE": [c - 0.4], "Q": [c], "TAIL": [c + 0.4],
            "SL": [c - 0.8], "SR": [c + 0.8], "OUTL": [c - 1.2], "OUTR": [c + 1.2],
            # OL and OR take the x of SL and SR, whose spines end at the input row
            "OL": [c - 0.8], "OR": [c + 0.8], "LATB": [c - 1.6], "LAT": [c + 1.6],
        }
        reach_array = {"BL", "BLB", "VGND"}
        met2 = []
        for net, xs in spines.items():
            ys = tracks.of(net)
            top = 0.0 if net in reach_array else max(ys) + 0.16
            for x in xs:
                x = snap(x)
                for y_track in ys:
                    tracks.add(net, x, y_track)
                    self.canvas.via(x, y_track)
                box = (x - 0.13, min(ys) - 0.16, x + 0.13, top)
                self.canvas.box("met2", *box)
                met2.append((net, box))
        self.spines = spines

        # supply tracks to the trunks
        for net, x in (("VSS", self.x_vss), ("VDD", self.x_vdd)):
            for y_track in tracks.of(net):
                tracks.add(net, x, y_track)
                self.stack(x, y_track)
                met2.append((net, (x - 0.185, y_track - 0.185, x + 0.185, y_track + 0.185)))
        check_spacing(met2, "met2", 0.14)
        tracks.draw(self.canvas)
        self.tracks = tracks

        for x in (self.x_vss, self.x_vdd):
            self.canvas.box("met3", x - 0.2, self.periphery_bottom + 0.2, x + 0.2,
                            self.array_top - 0.2)

    # ports

    def draw_labels(self):
        b, c = self.bitcell, self.canvas
        for row in range(self.ROWS):
            y = self.row_y(row) + b.height / 2
            c.label("met1", f"WL{row}", 0.05, y)
        y_array = self.TAP_ROW + 4 * b.height
        c.label("met2", "BL", self.lines["bl"][0], y_array)
        c.label("met2", "BLB", self.lines["bl"][1], y_array)
        c.label("met2", "VDD", self.centre, y_array)
        c.label("met2", "VGND", self.lines["gnd"][0], y_array)
        c.label("met3", "VSS", self.x_vss, y_array)
        for net in ("PRE_B", "SEL", "SEL_B", "AWAKE"):
            y = self.tracks.of(net)[0]
            xs = self.tracks.points[net, y]
            c.label("met1", net, min(xs), y)
        for net in ("DL", "DLB", "SAE", "Q"):
            y = self.tracks.of(net)[0]
            c.label("met2", net, self.spines[net][0], y)

        # storage nodes of every row, so that benches can reach them
        for row in range(self.ROWS):
            y = self.row_y(row)
            flipped = (15 - row) % 2 == 1
            for name, x, y_local in (("Q", b.x_bl_contact, b.q_contact + 0.085),
                                     ("QB", b.width - b.x_bl_contact,
                                      b.height - b.q_contact - 0.085)):
                y_node = y + (b.height - y_local if flipped else y_local)
                c.label("li", f"XB{row}.{name}", x, y_node)

    def build(self):
        self.draw_array()
        self.draw_periphery()
        self.draw_labels()
        self.top.flatten(True)
        return self.layout

    def junctions(self):
        areas = {}
        for row in self.rows:
            for device, sides in row.junctions().items():
                entry = areas.setdefault(device, {"d": [0, 0], "s": [0, 0]})
                for side in "ds":
                    entry[side][0] += sides[side][0]
                    entry[side][1] += sides[side][1]
        return areas


def build_bitcell(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = Bitcell(sizes)
    cell = bitcell.draw(layout)
    return layout, bitcell, cell


def drawn_junctions(sizes):
    """ad, as, pd, ps of every drawn device, keyed by block and device"""
    _, bitcell, cell = build_bitcell(sizes)
    column = Column(sizes)
    column.build()
    areas = {("bitcell", name): (ad, as_, pd, ps)
             for name, ((ad, pd), (as_, ps)) in bitcell.junctions(cell).items()}
    for key, sides in column.junctions().items():
        (ad, pd), (as_, ps) = sides["d"], sides["s"]
        # ngspice multiplies the junctions of an instance by its m, so each finger takes its share
        count = sizes[key[0]][key[1]]["m"]
        areas[key] = (ad / count, as_ / count, pd / count, ps / count)
    return areas


def junction_text(values):
    ad, as_, pd, ps = (round(value, 5) for value in values)
    return f"ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}"


def update_schematic(areas):
    """write the drawn junction areas over those of the cells' netlists"""
    for block in ("bitcell", "footer_share", "precharge", "mux_leg", "sense_amp"):
        path = CELLS / f"{block}.spice"
        lines = []
        for line in path.read_text().splitlines():
            words = line.split()
            if words and (block, words[0]) in areas:
                line = re.sub(r"ad=\S+ as=\S+ pd=\S+ ps=\S+",
                              junction_text(areas[block, words[0]]), line)
            lines.append(line)
        path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--areas", action="store_true",
                        help="print the junction areas of every drawn device")
    parser.add_argument("--update", action="store_true",
                        help="write the drawn junction areas into the cells' netlists")
    args = parser.parse_args()

    sizes = schematic()
    if args.areas or args.update:
        areas = drawn_junctions(sizes)
        if args.areas:
            for (block, name), values in areas.items():
                print(block, name, junction_text(values))
        if args.update:
            update_schematic(areas)
    if args.gds:
        column = Column(sizes)
        layout = column.build()
        pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
        layout.write(args.gds)
        box = column.top.dbbox()
        print(f"column {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
