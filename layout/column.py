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
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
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
                "w": float(params["w"]), "l": float(params["l"])}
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

    def licon(self, x, y, li_along="x"):
        """contact with li that reaches 0.08 past it on two opposite sides"""
        self.square("licon", x, y, CONTACT)
        if li_along == "x":
            self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        else:
            self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def mcon(self, x, y, met1_along="x"):
        self.square("mcon", x, y, CONTACT)
        self.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if met1_along == "x":
            self.box("met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)
        else:
            self.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def via(self, x, y, along="y"):
        """met1 to met2, pads 0.085 past the cut along one axis and 0.055 across"""
        self.square("via", x, y, 0.15)
        if along == "y":
            self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        else:
            self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def poly_contact(self, x, y):
        """poly pad with its contact and npc, pad 0.08 past the cut in x"""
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

        # x of the left half
        self.x_n = 0.25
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
        # wells and implants reach over the diffusion that runs past the cell edges
        canvas.box("nwell", x_well, -0.2, w - x_well, h + 0.2)
        canvas.box("psdm", x_well, -0.2, w - x_well, h + 0.2)
        canvas.box("nsdm", 0, -0.2, x_well, h + 0.2)
        canvas.box("nsdm", w - x_well, -0.2, w, h + 0.2)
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
        gates = (diff & poly).merged()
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
        assert not gates.is_empty()
        half = (node_n[0] / 2, node_n[1] / 2)

        # drain first, source second, as in the schematic's node order
        return {
            "XPL": (node_p, supply), "XPR": (node_p, supply),
            "XNL": (half, ground), "XNR": (half, ground),
            "XAL": (bitline, half), "XAR": (bitline, half),
        }


def format_areas(junctions):
    lines = []
    for name, ((ad, pd), (as_, ps)) in junctions.items():
        lines.append(f"{name} ad={ad:.5f} as={as_:.5f} pd={pd:.3f} ps={ps:.3f}")
    return lines


def build_bitcell(sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = Bitcell(sizes)
    cell = bitcell.draw(layout)
    return layout, bitcell, cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--areas", action="store_true")
    args = parser.parse_args()

    sizes = schematic()
    layout, bitcell, cell = build_bitcell(sizes)
    if args.areas:
        print("\n".join(format_areas(bitcell.junctions(cell))))
    if args.gds:
        pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
        layout.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
