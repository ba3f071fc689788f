# ------------------------------------------------------------------------------
# ctia_core.py
# Drawn integrator core from the kit's PCells
# ------------------------------------------------------------------------------

import os
from types import SimpleNamespace

import pya

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0),
    "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0), "mim": (36, 0),
    "thickgateox": (44, 0), "via1": (19, 0), "metal2": (10, 0),
    "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
TEXT = {
    "metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25),
    "metal4": (50, 25), "metal5": (67, 25), "topmetal1": (126, 25),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]

# cut, space, lower and upper enclosure of each via level
# The enclosures are the larger end-cap values on every side, so one cut fits
# any direction of its wires.
VIAS = {
    "via1":    (0.19, 0.29, 0.05, 0.05),
    "via2":    (0.19, 0.29, 0.05, 0.05),
    "via3":    (0.19, 0.29, 0.05, 0.05),
    "via4":    (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.10, 0.42),
}
VIA_BELOW = {"metal2": "via1", "metal3": "via2", "metal4": "via3",
             "metal5": "via4", "topmetal1": "topvia1"}

# isolated landing pads must meet the minimum metal areas
MIN_PAD = {"metal1": 0.30, "metal2": 0.38, "metal3": 0.38, "metal4": 0.38,
           "metal5": 0.38, "topmetal1": 1.64}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ==============================================================================
# Drawing primitives
# ==============================================================================

class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((x1, x2))
        self.y1, self.y2 = sorted((y1, y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def __repr__(self):
        return f"Box({self.x1:.3f}, {self.y1:.3f}, {self.x2:.3f}, {self.y2:.3f})"


class Placed:
    """A placed PCell: its outline and its shapes by layer, in um."""

    def __init__(self, bbox, shapes):
        self.bbox = bbox
        self.shapes = shapes

    def boxes(self, layer):
        return sorted(self.shapes.get(layer, []), key=lambda box: (box.x1, box.y1))


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def index(self, layer):
        spec = TEXT[layer[:-5]] if layer.endswith(".text") else LAYERS[layer]
        return self.layout.layer(*spec)

    def _dbu(self, value):
        return int(round(snap(value) / self.dbu))

    def rect(self, layer, x1, y1, x2, y2):
        box = Box(snap(x1), snap(y1), snap(x2), snap(y2))
        self.cell.shapes(self.index(layer)).insert(pya.Box(
            self._dbu(box.x1), self._dbu(box.y1), self._dbu(box.x2), self._dbu(box.y2)))
        return box

    def hwire(self, layer, x1, x2, y, width):
        return self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        return self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, net, layer, x, y):
        self.cell.shapes(self.index(layer + ".text")).insert(
            pya.Text(net, pya.Trans(self._dbu(x), self._dbu(y))))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """Cut arrays with their pads from metal bottom up to metal top, centred on (x, y)."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        pads = {}
        for lower, upper in zip(levels, levels[1:]):
            name = VIA_BELOW[upper]
            cut, space, enclose_low, enclose_up = VIAS[name]
            width = columns * cut + (columns - 1) * space
            height = rows * cut + (rows - 1) * space
            x0, y0 = snap(x - width / 2), snap(y - height / 2)
            for column in range(columns):
                for row in range(rows):
                    cx = x0 + column * (cut + space)
                    cy = y0 + row * (cut + space)
                    self.rect(name, cx, cy, cx + cut, cy + cut)
            for metal, enclose in ((lower, enclose_low), (upper, enclose_up)):
                half_w = max(width / 2 + enclose, MIN_PAD[metal] / 2)
                half_h = max(height / 2 + enclose, MIN_PAD[metal] / 2)
                old = pads.get(metal, (0, 0))
                pads[metal] = (max(old[0], half_w), max(old[1], half_h))
        for metal, (half_w, half_h) in pads.items():
            self.rect(metal, x - half_w, y - half_h, x + half_w, y + half_h)
        return pads

    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        """Places one SG13_dev PCell with its origin at (x, y)."""
        pcell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if pcell is None:
            raise RuntimeError(f"PCell {name} not found in SG13_dev")
        trans = pya.Trans(rotation, mirror, self._dbu(x), self._dbu(y))
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), trans))
        shapes = {}
        for layer, spec in LAYERS.items():
            index = self.layout.find_layer(*spec)
            if index is None:
                continue
            for item in pcell.begin_shapes_rec(index):
                shape = item.shape()
                if not shape.is_box():
                    continue
                box = shape.box.transformed(item.trans()).transformed(trans)
                shapes.setdefault(layer, []).append(Box(box.left * self.dbu, box.bottom * self.dbu,
                                                        box.right * self.dbu, box.top * self.dbu))
        bbox = pcell.bbox().transformed(trans)
        return Placed(Box(bbox.left * self.dbu, bbox.bottom * self.dbu, bbox.right * self.dbu,
                          bbox.top * self.dbu), shapes)

    def mos(self, kind, x, y, w, l, ng=1):
        """nmosHV or pmosHV, unrotated, diffusion from y upwards; w is the total width.

        The result's columns are the source and drain Metal1 strips from left to
        right (even and odd columns are the two terminals), and gates the poly
        fingers.
        """
        device = self.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
        device.columns = device.boxes("metal1")
        device.gates = device.boxes("gatpoly")
        device.finger = snap(w / ng)
        return device

    def gate_strap(self, device, side="below"):
        """Joins every poly finger with a poly bar off the diffusion, contacted to Metal1.

        The bar lies 0.18 to 0.62 um off the diffusion, and its Metal1 strip
        keeps 0.24 um from the source and drain strips. Returns that Metal1 strip.
        """
        gates = device.gates
        x1, x2 = gates[0].x1, gates[-1].x2
        if side == "below":
            edge = min(box.y1 for box in device.columns)
            bar = (edge - 0.62, edge - 0.18)
        else:
            edge = max(box.y2 for box in device.columns)
            bar = (edge + 0.18, edge + 0.62)
        self.rect("gatpoly", x1, bar[0], x2, bar[1])
        cy = (bar[0] + bar[1]) / 2
        for gate in gates:
            self.rect("cont", gate.cx - 0.08, cy - 0.08, gate.cx + 0.08, cy + 0.08)
        return self.rect("metal1", min(x1, gates[0].cx - 0.16), cy - 0.16,
                         max(x2, gates[-1].cx + 0.16), cy + 0.16)

    def cmim(self, x, y, w, l):
        """cap_cmim with its top plate widened to the 1.64 um TopMetal1 width where needed.

        On a unit narrower than that, the top plate overhangs the MIM's edge."""
        device = self.pcell("cmim", x, y, w=f"{w}u", l=f"{l}u")
        mim = device.boxes("mim")[0]
        top = device.boxes("topmetal1")[0]
        if top.x2 - top.x1 < 1.64 or top.y2 - top.y1 < 1.64:
            inset_x = snap((mim.x2 - mim.x1 - 1.645) / 2)
            inset_y = snap((mim.y2 - mim.y1 - 1.645) / 2)
            top = self.rect("topmetal1", mim.x1 + inset_x, mim.y1 + inset_y,
                            mim.x2 - inset_x, mim.y2 - inset_y)
        device.top = top
        device.bottom = device.boxes("metal5")[0]
        return device

    def tap(self, kind, x1, y1, x2, y2):
        """ptap1 or ntap1 filling a rectangle, for rings and body ties."""
        return self.pcell(kind, x1, y1, w=f"{snap(x2 - x1)}u", l=f"{snap(y2 - y1)}u")


def ring(c, kind, x1, y1, x2, y2, width=1.0, well=False):
    """Guard ring of four ptap1 or ntap1 sides, closed with Metal1 at the corners."""
    for side in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)):
        c.tap(kind, *side)
    for left, bottom, right, top in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                                     (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        c.rect("metal1", left + 0.08, bottom + 0.08, right - 0.08, top - 0.08)
    if well:
        c.rect("nwell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)
    return Box(x1, y1, x2, y2)


# ==============================================================================
# OTA region helpers
# ==============================================================================

def fingers(device, first, last):
    """A view of the device holding only poly fingers first to last, for gate_strap."""
    return SimpleNamespace(gates=device.gates[first:last + 1], columns=device.columns)


def tie_dummy(c, device, finger, column, side):
    """Contacts a dummy finger and joins it to the outer source/drain strip beside it."""
    pad = c.gate_strap(fingers(device, finger, finger), side)
    strip = device.columns[column]
    if side == "below":
        c.rect("metal1", strip.x1, pad.y1, strip.x2, strip.y1)
    else:
        c.rect("metal1", strip.x1, strip.y2, strip.x2, pad.y2)
    c.rect("metal1", min(strip.x1, pad.x1), pad.y1, max(strip.x2, pad.x2), pad.y2)


def track(c, strips, y, reach=(), width=0.5):
    """Metal2 strap at y with a via on every listed strip, stretched to the x in reach."""
    for strip in strips:
        c.via(strip.cx, y, "metal1", "metal2")
    xs = [strip.cx for strip in strips] + list(reach)
    return c.hwire("metal2", min(xs) - 0.19, max(xs) + 0.19, y, width)


def riser(c, x, y1, y2, ends=("metal2", "metal2"), width=0.5):
    """Metal3 vertical from y1 to y2, dropping to the given metal at each end."""
    c.via(x, y1, ends[0], "metal3")
    c.via(x, y2, ends[1], "metal3")
    return c.vwire("metal3", x, min(y1, y2) - 0.19, max(y1, y2) + 0.19, width)


# ==============================================================================
# OTA region
# ==============================================================================

def draw_ota(c, x0, y0):
    width, height = 48.0, 40.0

    # wells and thick oxide
    # One thick-oxide rectangle covers the region, so no gap between PCells
    # falls under TGO.e. Inside it every NWell keeps 0.62 um around its taps.
    c.rect("thickgateox", x0 + 0.1, y0 + 0.1, x0 + 47.0, y0 + 39.3)
    c.rect("nwell", x0 + 0.18, y0 + 25.38, x0 + 43.52, y0 + 39.62)
    # The input pair sits in its own well on TAIL, 15 um clear of the VDD well.
    c.rect("nwell", x0 + 34.98, y0 + 1.6, x0 + 46.82, y0 + 12.6)

    # guard rings
    # The ptap ring stops 0.68 um below the VDD well (NW.f1 asks 0.62 inside thick oxide).
    ring(c, "ptap1", x0 + 0.4, y0 + 0.4, x0 + 33.3, y0 + 24.7)
    ring(c, "ntap1", x0 + 0.8, y0 + 26.0, x0 + 42.9, y0 + 39.0)
    tail_tap = c.tap("ntap1", x0 + 35.6, y0 + 2.6, x0 + 36.6, y0 + 8.6)

    # ------------------------------------------------------------------ NMOS mirror
    # Two rows keep the 24 fingers inside the width budget. Each row holds
    # twelve 6 um fingers with a dummy at both ends, and its drain strips read
    # L R L R L below and R L R L R above, so both halves share a centroid.
    lower = c.mos("nmosHV", x0 + 2.4, y0 + 2.6, 72, 2, 12)
    upper = c.mos("nmosHV", x0 + 2.4, y0 + 9.4, 72, 2, 12)
    mirror_gate = c.gate_strap(fingers(lower, 1, 10), "above")  # one bar serves both rows
    for row, side in ((lower, "below"), (upper, "above")):
        tie_dummy(c, row, 0, 0, side)
        tie_dummy(c, row, 11, 12, side)

    sources = [0] + list(range(1, 12, 2)) + [12]
    rails = (x0 + 0.9, x0 + 32.8)
    for strip in (rails[0], rails[1]):
        c.via(strip, y0 + 3.6, "metal1", "metal2")
        c.via(strip, y0 + 14.4, "metal1", "metal2")
    track(c, [lower.columns[k] for k in sources], y0 + 3.6, rails)
    track(c, [upper.columns[k] for k in sources], y0 + 14.4, rails)

    # ------------------------------------------------------------------ input pair
    # Fingers read dummy, P P M M M M P P, dummy. Pairs of fingers share a
    # drain strip, so TAIL lands on both outer strips and the dummies can sit
    # on the same diffusion, and each side gets two drain strips.
    pair = c.mos("pmosHV", x0 + 37.6, y0 + 2.6, 90, 0.45, 10)
    tie_dummy(c, pair, 0, 0, "below")
    tie_dummy(c, pair, 9, 10, "below")
    inm = c.gate_strap(fingers(pair, 3, 6), "below")
    inp_left = c.gate_strap(fingers(pair, 1, 2), "above")
    inp_right = c.gate_strap(fingers(pair, 7, 8), "above")
    c.rect("metal1", inp_left.x1, inp_left.y1, inp_right.x2, inp_right.y2)

    tail_x = x0 + 39.0
    c.via(tail_tap.bbox.cx, y0 + 3.6, "metal1", "metal2")
    track(c, [pair.columns[k] for k in (0, 1, 3, 5, 7, 9, 10)], y0 + 3.6, [tail_tap.bbox.cx])

    # FL and FR
    fl_x, fr_x = x0 + 27.0, x0 + 28.5
    track(c, [lower.columns[k] for k in (2, 6, 10)] + [pair.columns[k] for k in (2, 8)], y0 + 5.6)
    track(c, [lower.columns[k] for k in (4, 8)] + [pair.columns[k] for k in (4, 6)], y0 + 7.6)
    track(c, [upper.columns[k] for k in (2, 6, 10)], y0 + 10.4, [fr_x])
    track(c, [upper.columns[k] for k in (4, 8)], y0 + 12.4, [fl_x])

    # ------------------------------------------------------------------ NMOS cascodes and bias
    bnd = c.mos("nmosHV", x0 + 2.4, y0 + 16.9, 1, 3, 1)
    bps = c.mos("nmosHV", x0 + 6.9, y0 + 16.9, 1, 2, 1)
    ncl = c.mos("nmosHV", x0 + 11.0, y0 + 16.9, 24, 1, 4)
    ncr = c.mos("nmosHV", x0 + 17.6, y0 + 16.9, 24, 1, 4)
    straps = [c.gate_strap(device) for device in (bnd, bps, ncl, ncr)]
    vbnc = c.rect("metal1", straps[0].x1, straps[0].y1, straps[-1].x2, straps[-1].y2)
    diode = bnd.columns[1]
    c.rect("metal1", diode.x1, vbnc.y1, diode.x2, diode.y1)

    c.via(rails[0], y0 + 17.4, "metal1", "metal2")
    track(c, [bnd.columns[0], bps.columns[0]], y0 + 17.4, [rails[0]])
    track(c, ncl.columns[0::2], y0 + 17.6, [fl_x])
    track(c, ncr.columns[0::2], y0 + 19.0, [fr_x])
    track(c, ncl.columns[1::2], y0 + 20.4)
    track(c, ncr.columns[1::2], y0 + 21.8)
    riser(c, fl_x, y0 + 5.6, y0 + 17.6)
    c.via(fl_x, y0 + 12.4, "metal2", "metal3")
    riser(c, fr_x, y0 + 7.6, y0 + 19.0)
    c.via(fr_x, y0 + 10.4, "metal2", "metal3")

    # ------------------------------------------------------------------ PMOS sources and bias
    master = c.mos("pmosHV", x0 + 3.0, y0 + 27.9, 12, 1, 3)
    bn = c.mos("pmosHV", x0 + 9.8, y0 + 27.9, 4, 1, 1)
    pl = c.mos("pmosHV", x0 + 12.5, y0 + 27.9, 12, 1, 3)
    pr = c.mos("pmosHV", x0 + 18.2, y0 + 27.9, 12, 1, 3)
    tail = c.mos("pmosHV", x0 + 23.8, y0 + 27.9, 48, 1, 12)
    row = (master, bn, pl, pr, tail)
    straps = [c.gate_strap(device) for device in row]
    ib = c.rect("metal1", straps[0].x1, straps[0].y1, straps[-1].x2, straps[-1].y2)

    supply = (x0 + 1.3, x0 + 42.4)
    for x in supply:
        c.via(x, y0 + 28.7, "metal1", "metal2")
    track(c, [strip for device in row for strip in device.columns[0::2]], y0 + 28.7, supply, 0.6)

    ib_x, vbnc_x = x0 + 5.5, x0 + 10.6
    pcl_x, pcr_x, mirg_x, out_x = x0 + 16.3, x0 + 19.5, x0 + 13.5, x0 + 22.0
    track(c, master.columns[1::2], y0 + 31.1)
    track(c, bn.columns[1::2], y0 + 31.1, [vbnc_x])
    track(c, pl.columns[1::2], y0 + 31.1, [pcl_x])
    track(c, pr.columns[1::2], y0 + 31.1, [pcr_x])
    track(c, tail.columns[1::2], y0 + 31.1, [tail_x])

    # ------------------------------------------------------------------ PMOS cascodes
    bpd = c.mos("pmosHV", x0 + 3.0, y0 + 33.2, 2, 2, 1)
    pcl = c.mos("pmosHV", x0 + 12.5, y0 + 33.2, 24, 0.5, 6)
    pcr = c.mos("pmosHV", x0 + 18.9, y0 + 33.2, 24, 0.5, 6)
    straps = [c.gate_strap(device) for device in (bpd, pcl, pcr)]
    vbpc = c.rect("metal1", straps[0].x1, straps[0].y1, straps[-1].x2, straps[-1].y2)
    diode = bpd.columns[1]
    c.rect("metal1", diode.x1, vbpc.y1, diode.x2, diode.y1)
    c.rect("metal1", x0 + 1.5, y0 + 33.84, bpd.columns[0].x2, y0 + 34.16)

    track(c, pcl.columns[0::2], y0 + 34.0, [pcl_x])
    track(c, pcr.columns[0::2], y0 + 34.0, [pcr_x])
    track(c, pcl.columns[1::2], y0 + 36.4, [mirg_x])
    track(c, pcr.columns[1::2], y0 + 36.4, [out_x])

    # ------------------------------------------------------------------ risers
    riser(c, mirg_x, mirror_gate.cy, y0 + 36.4, ("metal1", "metal2"))
    c.via(mirg_x, y0 + 20.4, "metal2", "metal3")
    riser(c, vbnc_x, vbnc.cy, y0 + 31.1, ("metal1", "metal2"))
    riser(c, bps.columns[1].cx, y0 + 17.4, vbpc.cy, ("metal1", "metal1"))
    riser(c, pcl_x, y0 + 31.1, y0 + 34.0)
    riser(c, pcr_x, y0 + 31.1, y0 + 34.0)
    riser(c, tail_x, y0 + 3.6, y0 + 31.1)
    riser(c, out_x, y0 + 21.8, y0 + 36.4)
    riser(c, ib_x, ib.cy, y0 + 31.1, ("metal1", "metal2"))

    # ------------------------------------------------------------------ pins
    right = x0 + width
    pins = {}
    c.via(inm.x2 - 0.45, inm.cy, "metal1", "metal3")
    c.hwire("metal3", inm.x2 - 0.65, right, inm.cy, 0.5)
    pins["INM"] = [("metal3", c.rect("metal3", right - 1.0, inm.cy - 0.4, right, inm.cy + 0.4))]
    c.via(inp_right.x2 - 0.4, inp_right.cy, "metal1", "metal3")
    c.hwire("metal3", inp_right.x2 - 0.6, right, inp_right.cy, 0.5)
    pins["INP"] = [("metal3", c.rect("metal3", right - 1.0, inp_right.cy - 0.4, right, inp_right.cy + 0.4))]
    # OUT leaves along the top PMOS row, about 30 um from INM and INP.
    c.hwire("metal3", out_x, right, y0 + 36.4, 0.5)
    pins["OUT"] = [("metal3", c.rect("metal3", right - 1.0, y0 + 36.0, right, y0 + 36.8))]

    top = y0 + height
    c.vwire("metal3", ib_x, y0 + 31.1, top, 0.5)
    pins["IB"] = [("metal3", c.rect("metal3", ib_x - 0.4, top - 1.0, ib_x + 0.4, top))]
    c.via(x0 + 30.0, y0 + 38.5, "metal1", "metal3", 5, 1)
    pins["VDD"] = [("metal3", c.rect("metal3", x0 + 28.5, y0 + 38.2, x0 + 31.5, top))]
    c.via(x0 + 15.5, y0 + 0.9, "metal1", "metal3", 5, 1)
    pins["VSS"] = [("metal3", c.rect("metal3", x0 + 14.0, y0, x0 + 17.0, y0 + 1.2))]

    return Box(x0, y0, x0 + width, y0 + height), pins


# ==============================================================================
# Switch block and reset taper
# ==============================================================================

def side_switch(c, x, y, w, side):
    """nmosHV of l 0.45 laid on its side, diffusion from (x, y) and w long in x.

    The bottom and top strips are its two terminals. The poly runs on past the
    end named by side to a contact, whose centre is returned as gate.
    """
    device = c.pcell("nmosHV", x + w, y, rotation=1, w=f"{w}u", l="0.45u", ng="1")
    device.bottom, device.top = sorted(device.boxes("metal1"), key=lambda box: box.y1)
    poly = device.boxes("gatpoly")[0]
    if side == "right":
        c.rect("gatpoly", x + w, poly.y1, x + w + 0.62, poly.y2)
        gx = x + w + 0.40
    else:
        c.rect("gatpoly", x - 0.62, poly.y1, x, poly.y2)
        gx = x - 0.40
    gy = poly.cy
    c.rect("cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    c.rect("metal1", gx - 0.16, gy - 0.16, gx + 0.16, gy + 0.16)
    device.gate = (gx, gy)
    return device


def draw_switches(d, x0=0.0, y0=0.0):
    """Drawn at the origin in its own coordinates, so the top level places it."""
    if (x0, y0) != (0.0, 0.0):
        raise ValueError("the switch block is drawn at the origin and placed by place()")
    width, height = 28.0, 20.4
    pins = {}

    def pin(net, x1, y1, x2, y2):
        d.rect("metal3", x1, y1, x2, y2)
        pins.setdefault(net, []).append(("metal3", Box(x1, y1, x2, y2)))

    def strobe(net, x, gates, top=height):
        for gate in gates:
            d.via(*gate, "metal1", "metal3")
        d.vwire("metal3", x, min(gate[1] for gate in gates), top, 0.3)
        if top == height:
            pin(net, x - 0.3, height - 0.6, x + 0.3, height)

    # One ThickGateOx over the region keeps the devices' own markers clear of TGO.e.
    d.rect("thickgateox", 0, 0, width, height)

    # --------------------------------------------------------------------------
    # Switches
    # --------------------------------------------------------------------------

    ring(d, "ptap1", 0.3, 0.3, width - 0.3, 8.6, 0.6)

    # The DET and INM devices take the lower row and the OUT devices the upper
    # one, which keeps OUT 3 um from DET and INM.
    row1, row2 = 2.5, 4.9
    sazd = side_switch(d, 2.0, row1, 0.865, "right")
    saz1 = side_switch(d, 4.2, row1, 1.0, "right")
    sazs = side_switch(d, 1.9, row2, 1.0, "right")
    saz2 = side_switch(d, 6.0, row2, 4.0, "left")
    srst1 = side_switch(d, 12.0, row1, 1.0, "right")
    srst2 = side_switch(d, 12.0, row2, 1.0, "right")
    srsts = side_switch(d, 14.2, row2, 1.0, "right")
    sclp = side_switch(d, 16.4, row1, 1.0, "right")
    sg = side_switch(d, 19.2, row1, 2.0, "left")
    sgb = side_switch(d, 19.2, row2, 2.0, "right")
    sl = side_switch(d, 23.6, row1, 2.0, "right")
    slb = side_switch(d, 23.6, row2, 1.0, "left")

    # INM runs on Metal2 and keeps almost no Metal1, because Magic gives the
    # dummy XSAZD (drain and source both INM) the Metal1 area of INM as its
    # junction area.
    for x, strip in ((2.45, sazd.bottom), (2.45, sazd.top), (4.7, saz1.bottom)):
        d.via(x, strip.cy, "metal1", "metal2")
        d.vwire("metal2", x, 1.6, strip.cy, 0.38)
    d.rect("metal2", 1.1, 1.6, 4.89, 1.9)
    d.via(1.3, 1.75, "metal2", "metal3")
    d.rect("metal3", 1.0, 0.6, 1.6, 2.05)
    d.rect("metal3", 0.6, 1.45, 1.0, 2.05)
    pin("INM", 0, 1.45, 0.6, 2.05)
    pin("INM", 1.0, 0, 1.6, 0.6)

    # AZM
    d.rect("metal1", 2.2, 4.1, 6.6, 4.4)
    d.rect("metal1", 4.5, saz1.top.y1, 4.9, 4.4)
    d.rect("metal1", 2.2, 4.1, 2.6, sazs.bottom.y2)
    d.rect("metal1", 6.2, 4.1, 6.6, saz2.bottom.y2)

    # DET
    d.rect("metal1", 12.3, 1.6, 24.8, 1.9)
    for x in (12.5, 16.9, 20.2, 24.6):
        d.rect("metal1", x - 0.2, 1.6, x + 0.2, row1 + 0.23)
    d.via(22.0, 1.75, "metal1", "metal3")
    d.rect("metal3", 21.7, 0.6, 22.3, 2.05)
    d.rect("metal3", 22.3, 1.45, width - 0.6, 2.05)
    pin("DET", width - 0.6, 1.45, width, 2.05)
    pin("DET", 21.7, 0, 22.3, 0.6)

    # RSTM
    d.rect("metal1", 12.3, srst1.top.y1, 12.7, srst2.bottom.y2)
    d.rect("metal1", 12.3, 4.1, 14.9, 4.4)
    d.rect("metal1", 14.5, 4.1, 14.9, srsts.bottom.y2)

    # X
    d.rect("metal1", 19.6, sg.top.y1, 20.0, sgb.bottom.y2)
    d.rect("metal1", 19.6, 4.1, 23.2, 4.4)
    d.via(23.0, 4.25, "metal1", "metal3")
    d.rect("metal3", 22.8, 3.95, width - 0.6, 4.55)
    pin("X", width - 0.6, 3.95, width, 4.55)

    # Y, which leaves between X and OUT
    d.rect("metal1", 24.2, sl.top.y1, 24.6, slb.bottom.y2)
    d.via(24.4, 5.25, "metal1", "metal3")
    d.hwire("metal3", 24.2, width - 0.6, 5.25, 0.5)
    pin("Y", width - 0.6, 5.0, width, 5.5)

    # VREF
    d.rect("metal1", 2.2, 6.4, 24.6, 6.7)
    for x in (2.4, 14.7, 20.2, 24.2):
        d.rect("metal1", x - 0.2, row2 + 0.9, x + 0.2, 6.7)
    d.rect("metal1", 16.7, sclp.top.y1, 17.1, 6.7)
    d.via(20.2, 6.55, "metal1", "metal3")
    d.vwire("metal3", 20.2, 6.55, height - 0.6, 0.3)
    pin("VREF", 19.9, height - 0.6, 20.5, height)

    # OUT
    d.rect("metal2", 0.3, 7.0, width - 0.3, 7.5)
    for x in (7.0, 8.0, 9.0, 12.5):
        d.via(x, saz2.top.cy, "metal1", "metal2")
        d.vwire("metal2", x, saz2.top.cy, 7.0, 0.38)
    for x in (0.8, width - 0.8):
        d.via(x, 7.25, "metal2", "metal3")
    pin("OUT", 0, 6.95, 1.0, 7.55)
    pin("OUT", width - 1.0, 6.95, width, 7.55)

    # VSS
    for x in (9.0, 10.0, 11.0):
        d.via(x, 0.6, "metal1", "metal3")
    pin("VSS", 8.5, 0, 11.5, 0.9)

    # strobes
    # XSAZ2 and XSGB take their gates on the far side, so every strobe is one
    # straight Metal3 line that ends on its own gates.
    strobe("AZB", 3.3, [sazd.gate, sazs.gate])
    strobe("AZ", 5.6, [saz1.gate, saz2.gate])
    strobe("CLP", 17.8, [sclp.gate])
    strobe("GAIN", 18.8, [sg.gate])
    strobe("GAINB", 21.6, [sgb.gate])
    # XSL and XSLB take GAIN and GAINB on Metal2 from the same lines.
    for source, gate in ((sg.gate, sl.gate), (sgb.gate, slb.gate)):
        d.via(*gate, "metal1", "metal2")
        d.hwire("metal2", source[0], gate[0], gate[1], 0.3)

    # GRST stops below the taper's RSTB line and joins there on Metal2.
    strobe("GRST", 13.4, [srst1.gate, srst2.gate], top=9.6)
    d.via(13.4, 9.6, "metal2", "metal3")
    strobe("GSH", 15.6, [srsts.gate], top=14.55)

    # --------------------------------------------------------------------------
    # Taper driver
    # --------------------------------------------------------------------------

    # NMOS over the VSS line
    n0 = 9.4
    mtd = d.mos("nmosHV", 6.6, n0, 1, 2)
    mts = d.mos("nmosHV", 9.8, n0, 1, 2)
    mtw = d.mos("nmosHV", 13.0, n0, 1, 0.45)
    mshn = d.mos("nmosHV", 15.4, n0, 2, 0.45)
    tbn = [d.gate_strap(mtd, "above"), d.gate_strap(mts, "above")]
    rstb_low = d.gate_strap(mtw, "above")
    grst_low = d.gate_strap(mshn, "above")
    for strip in (mtd.columns[0], mts.columns[0], mshn.columns[1]):
        d.rect("metal1", strip.cx - 0.2, 8.5, strip.cx + 0.2, n0 + 0.2)

    # PMOS in the NWell
    # XMTU's gate is placed over XMTW's, so one RSTB line reaches both.
    p0 = 14.3
    mtp = d.mos("pmosHV", 6.8, p0, 1.5, 1)
    mtu = d.mos("pmosHV", 13.025, p0, 2, 0.4)
    mshp = d.mos("pmosHV", 14.9, p0, 0.5, 4)
    ib = d.gate_strap(mtp, "above")
    rstb_high = d.gate_strap(mtu, "above")
    grst_high = d.gate_strap(mshp, "above")
    d.rect("nwell", 4.58, 12.1, 21.82, 18.82)  # 0.62 um round the ring in thick oxide
    ring(d, "ntap1", 5.2, 12.72, 21.2, 18.2, 1.0)
    for strip in (mtp.columns[0], mtu.columns[0], mshp.columns[1]):
        d.rect("metal1", strip.cx - 0.17, 13.5, strip.cx + 0.17, p0 + 0.2)

    # VDD
    for x in (10.5, 11.2, 11.9):
        d.via(x, 17.7, "metal1", "metal3")
    d.rect("metal3", 10.0, 17.4, 12.4, height - 0.6)
    pin("VDD", 10.0, height - 0.6, 12.4, height)

    # TBN
    d.rect("metal1", tbn[0].x1, tbn[0].y1, tbn[1].x2, tbn[0].y2)
    d.rect("metal1", mtd.columns[1].x1, mtd.columns[1].y2 - 0.1, mtd.columns[1].x2, tbn[0].y2)
    d.via(mtp.columns[1].cx, p0 + 0.3, "metal1", "metal2")
    d.via(mtp.columns[1].cx, tbn[0].cy, "metal1", "metal2")
    d.vwire("metal2", mtp.columns[1].cx, tbn[0].cy, p0 + 0.3, 0.38)

    # TSK
    d.rect("metal1", mts.columns[1].x1, 8.95, mtw.columns[0].x2, n0 + 0.2)

    # GRST
    # Its Metal2 column runs 0.65 um right of the RSTB line to clear the
    # gate pads there.
    column = rstb_low.cx + 0.65
    d.via(mtu.columns[1].cx, p0 + 0.3, "metal1", "metal2")
    d.via(mtw.columns[1].cx, n0 + 0.5, "metal1", "metal2")
    d.vwire("metal2", column, 9.45, grst_high.cy + 0.15, 0.38)
    d.hwire("metal2", 13.21, 23.69, 9.6, 0.38)
    d.via(grst_low.cx, grst_low.cy, "metal1", "metal2")
    d.hwire("metal2", column, grst_low.cx, grst_low.cy, 0.3)
    d.via(15.5, grst_high.cy, "metal1", "metal2")
    d.hwire("metal2", column, 15.5, grst_high.cy, 0.3)

    # GSH
    d.via(15.6, 10.3, "metal1", "metal3")
    d.via(mshp.columns[0].cx, p0 + 0.25, "metal1", "metal2")
    d.hwire("metal2", mshp.columns[0].cx, 15.6, p0 + 0.25, 0.38)
    d.via(15.6, p0 + 0.25, "metal2", "metal3")

    # IB_OTA and RSTB
    strobe("IB_OTA", ib.cx, [(ib.cx, ib.cy)])
    strobe("RSTB", rstb_high.cx, [(rstb_high.cx, rstb_high.cy), (rstb_low.cx, rstb_low.cy)])

    # --------------------------------------------------------------------------
    # Taper capacitor
    # --------------------------------------------------------------------------

    # The top plate reaches GRST through a TopMetal1 strap and a Metal5 island
    # 0.6 um off the bottom plate. Its stack and the VSS one are the only
    # Metal4 in the region.
    cap = d.cmim(20.0, 11.6, 7, 7)
    d.rect("topmetal1", 22.68, 9.27, 24.32, cap.top.y1 + 0.05)
    d.via(23.5, 10.09, "metal2", "topmetal1")
    d.rect("metal2", 23.31, 9.45, 23.69, 10.28)

    # bottom plate to VSS
    d.rect("metal5", 25.6, 9.9, 26.6, cap.bottom.y1 + 0.05)
    d.via(26.1, 10.3, "metal1", "metal5")
    d.rect("metal1", 25.9, 8.5, 26.3, 10.45)

    return Box(0.0, 0.0, width, height), pins


# ==============================================================================
# Feedback bank
# ==============================================================================

# Every unit is centred in a 1.77 um place, under a 1.65 um top plate (0.06 to
# 1.71 um of the place), so a 3.30 um pitch keeps 1.65 um between top plates
# (TM1.b) and 1.59 um from a top plate to the next MIM (MIM.e).
# The units are drawn smaller than 5 fF by what the extraction adds to them.
# C0's halves are 1.71 um, because DET's fringe and INM add about 0.7 fF to C0,
# and C1's units and the dummies 1.63 um, because the X top metal over OUT's
# Metal5 adds about 29 fF to C1.
UNIT_SIZE  = 1.77
C0_SIDE    = 1.71
C1_SIDE    = 1.63
C0_PLACES  = ((1, 3), (8, 3))
UNIT_PITCH = 3.30
PLATE_LOW  = 0.06
PLATE_HIGH = 1.71
ENCLOSURE  = 0.60

# Places are (column, row), with the ring in columns 0 and 9 and rows 0 and 6
# and the C0 halves at (1, 3) and (8, 3). DET crosses the ring at (0, 3) and
# (9, 3), and the places beside each crossing hold X top metal instead of a
# dummy, to screen DET from the dummies' OUT top plates.
RING_COLUMNS = (0, 9)
RING_ROWS    = (0, 6)
OPEN_RING    = {(column, row) for column in RING_COLUMNS for row in (2, 3, 4)}


def draw_bank(c, x0, y0):
    origin_x = x0 - PLATE_LOW + 2 * UNIT_PITCH
    origin_y = y0 + ENCLOSURE

    def x(column):
        return snap(origin_x + column * UNIT_PITCH)

    def y(row):
        return snap(origin_y + row * UNIT_PITCH)

    def run(column1, row1, column2, row2):
        """TopMetal1 on the plate tracks, from one grid place to another."""
        return c.rect("topmetal1", x(column1) + PLATE_LOW, y(row1) + PLATE_LOW,
                      x(column2) + PLATE_HIGH, y(row2) + PLATE_HIGH)

    # ---------------------------------------------------------------- units and dummies
    for column in range(10):
        for row in range(7):
            if (column, row) not in OPEN_RING:
                side = C0_SIDE if (column, row) in C0_PLACES else C1_SIDE
                offset = snap((UNIT_SIZE - side) / 2)
                c.cmim(x(column) + offset, y(row) + offset, side, side)

    # ---------------------------------------------------------------- OUT bottom plates
    # Bands along the rows and the strips between them. The strips above and
    # below C0 stay open to trim DET's fringe, and no plate lies under DET's
    # crossings or the X screens beside them.
    x1, x2 = x0, x(11) + PLATE_HIGH
    ring_left, ring_right = x(0) - ENCLOSURE, x(9) + UNIT_SIZE + ENCLOSURE
    array_left, array_right = x(1) - ENCLOSURE, x(8) + UNIT_SIZE + ENCLOSURE
    for row in range(7):
        if row < 2:
            span = (x1, x2)
        elif row < 5:
            span = (array_left, array_right)
        else:
            span = (ring_left, ring_right)
        c.rect("metal5", span[0], y(row) - ENCLOSURE, span[1], y(row) + UNIT_SIZE + ENCLOSURE)
    for row in range(6):
        if row == 0:
            span = (x1, x2)
        elif row in (1, 4):
            span = (array_left, array_right)
        elif row in (2, 3):
            span = (x(2) - ENCLOSURE, x(7) + UNIT_SIZE + ENCLOSURE)
        else:
            span = (ring_left, ring_right)
        c.rect("metal5", span[0], y(row) + UNIT_SIZE + ENCLOSURE, span[1], y(row + 1) - ENCLOSURE)
    pin_low, pin_high = y(0) - ENCLOSURE, y(1) + UNIT_SIZE + ENCLOSURE

    # ---------------------------------------------------------------- dummy top plates to OUT
    for row in RING_ROWS:
        run(0, row, 9, row)
    for column in RING_COLUMNS:
        run(column, 0, column, 1)
        run(column, 5, column, 6)
    centre = PLATE_LOW + (PLATE_HIGH - PLATE_LOW) / 2
    gap = UNIT_SIZE + (UNIT_PITCH - UNIT_SIZE) / 2
    for column in range(9):
        for row in RING_ROWS:
            c.via(x(column) + gap, y(row) + centre, "metal5", "topmetal1")
    for column in RING_COLUMNS:
        for row in (0, 5):
            c.via(x(column) + centre, y(row) + gap, "metal5", "topmetal1")

    # ---------------------------------------------------------------- X top plates
    for row in (1, 5):
        run(1, row, 8, row)
    run(-2, 2, 11, 2)
    run(2, 3, 7, 3)
    run(-1, 4, 10, 4)
    run(4, 1, 4, 5)
    run(5, 1, 5, 5)

    # ---------------------------------------------------------------- X screens
    # X Metal5 lies under the screens, so DET's fringe field ends on X rather
    # than on the edge of the OUT plate.
    for screen in ((0, 2, 0, 2), (9, 2, 9, 2), (0, 4, 0, 4), (9, 4, 9, 4),
                   (-1, 4, -1, 7), (-1, 7, 10, 7), (10, 4, 10, 7)):
        top = run(*screen)
        c.rect("metal5", top.x1, top.y1, top.x2, top.y2)
    for column, row in ((0, 2), (9, 2), (0, 4), (9, 4), (-1, 7), (10, 7)):
        c.via(x(column) + centre, y(row) + centre, "metal5", "topmetal1")

    # ---------------------------------------------------------------- DET
    # The two C0 halves leave the array sideways and join over the top.
    det = run(-2, 3, 1, 3)
    run(-2, 3, -2, 8)
    run(-2, 8, 11, 8)
    run(11, 3, 11, 8)
    run(8, 3, 11, 3)

    outline = Box(x1, y0, x2, y(8) + PLATE_HIGH)
    pins = {
        "DET": [("topmetal1", Box(x1, det.y1, x1 + PLATE_HIGH - PLATE_LOW, det.y2))],
        "X": [("topmetal1", Box(x1, y(2) + PLATE_LOW, x1 + PLATE_HIGH - PLATE_LOW, y(2) + PLATE_HIGH))],
        "OUT": [("metal5", Box(x1, pin_low, x1 + 1.0, pin_high)),
                ("metal5", Box(x2 - 1.0, pin_low, x2, pin_high))],
    }
    return outline, pins


# ==============================================================================
# Output block
# ==============================================================================

OUTPUT_WIDTH  = 45.0
OUTPUT_HEIGHT = 75.0
RING_WIDTH    = 1.0     # ntap1 narrower than 1 um fails NBL.a
NWELL_MARGIN  = 0.24
STROBE_WIDTH  = 0.6
HV_NMOS_L     = 0.45
HV_PMOS_L     = 0.4


def thick_oxide(c, devices):
    """One ThickGateOx over a row, since separate ones closer than 0.86 um fail TGO.e."""
    c.rect("thickgateox", min(d.bbox.x1 for d in devices), min(d.bbox.y1 for d in devices),
           max(d.bbox.x2 for d in devices), max(d.bbox.y2 for d in devices))


def stretch(c, strip, y):
    """Extends a source or drain strip of Metal1 to y."""
    return c.rect("metal1", strip.x1, min(strip.y1, y), strip.x2, max(strip.y2, y))


def draw_output(c, x0, y0):
    x2, y2 = x0 + OUTPUT_WIDTH, y0 + OUTPUT_HEIGHT
    top_pin = y2 - 1.0

    def strobe(x, y_low):
        return c.vwire("metal3", x, y_low, y2, STROBE_WIDTH)

    # ---------------------------------------------------------------- C_rl and Ch
    # Ch sits 4.9 um above C_rl, room for a VSS strip of TopMetal1 that screens
    # HOLD from RL. Their bottom plates are joined into one VSS plate.
    c_rl = c.cmim(x0 + 2.2, y0 + 2.6, 36.5, 36.5)
    c_h = c.cmim(x0 + 15.5, y0 + 44.0, 14.1, 14.1)
    c.rect("metal5", c_h.bottom.x1, c_rl.bottom.y2, c_h.bottom.x2, c_h.bottom.y1)
    screen_y = c_rl.top.y2 + 1.64 + 0.825
    c.hwire("topmetal1", c_h.bottom.x1, c_h.bottom.x2, screen_y, 1.65)
    for step in range(4):
        c.via(c_h.bottom.x1 + 2.0 + step * 3.75, screen_y, "metal5", "topmetal1")

    # ---------------------------------------------------------------- VSS rails
    vss = c.rect("metal3", x0, y0, x2, y0 + 2.0)
    c.rect("metal5", c_rl.bottom.x1, y0 + 0.2, c_rl.bottom.x2, c_rl.bottom.y1)
    for step in range(12):
        c.via(x0 + 3.5 + step * 3.0, y0 + 1.0, "metal3", "metal5", 2, 2)
    c.rect("metal3", x0, y0, x0 + 1.6, y0 + 41.0)

    # ---------------------------------------------------------------- switch island
    n_ring = ring(c, "ptap1", x0 + 0.6, y0 + 40.3, x0 + 12.5, y0 + 48.5)
    c.via(n_ring.x1 + 0.5, n_ring.y1 + 0.5, "metal1", "metal3")    # to the VSS rail
    row_n = n_ring.y1 + 2.1
    park = c.mos("nmosHV", x0 + 2.6, row_n, 1, HV_NMOS_L)
    load_n = c.mos("nmosHV", x0 + 4.8, row_n, 8, HV_NMOS_L, 2)
    sample_n = c.mos("nmosHV", x0 + 8.6, row_n, 1, HV_NMOS_L)
    thick_oxide(c, (park, load_n, sample_n))

    p_ring = ring(c, "ntap1", n_ring.x1, n_ring.y2 + 1.04, n_ring.x2, n_ring.y2 + 9.2, well=True)
    row_p = p_ring.y1 + 1.96
    load_p = c.mos("pmosHV", x0 + 4.8, row_p, 8, HV_PMOS_L, 2)
    sample_p = c.mos("pmosHV", x0 + 8.6, row_p, 2, HV_PMOS_L)
    thick_oxide(c, (load_p, sample_p))

    # ---------------------------------------------------------------- strobes and VREF
    # Every gate strap is extended sideways to its strobe, so no strobe crosses
    # S_rl, and SMP keeps 2.8 um from the HOLD riser.
    vref_x, load_x, loadb_x, smp_x, smpb_x = (x0 + 1.5, x0 + 2.5, x0 + 3.5, x0 + 7.8, x0 + 9.2)

    def gate(device, x):
        strap = c.gate_strap(device, "above")
        c.rect("metal1", min(strap.x1, x - 0.15), strap.y1, max(strap.x2, x + 0.15), strap.y2)
        c.via(x, strap.cy, "metal1", "metal3")
        return strap.cy

    strobe(loadb_x, gate(park, loadb_x))
    gate(load_p, loadb_x)
    strobe(load_x, gate(load_n, load_x))
    strobe(smp_x, gate(sample_n, smp_x))
    strobe(smpb_x, gate(sample_p, smpb_x))

    vref_strip = park.columns[0]
    c.via(vref_x, vref_strip.cy, "metal2", "metal3")
    c.hwire("metal2", vref_x, vref_strip.cx, vref_strip.cy, 0.3)
    c.via(vref_strip.cx, vref_strip.cy, "metal1", "metal2")
    strobe(vref_x, vref_strip.cy)

    # ---------------------------------------------------------------- OUT
    # The outer strips of S_rl carry OUT and the middle ones RL, so OUT joins
    # below each device and RL drops straight to C_rl.
    out_n = [load_n.columns[0], load_n.columns[2]]
    out_p = [load_p.columns[0], load_p.columns[2]]
    bar_n, bar_p = row_n - 0.5, row_p - 0.5
    for strips, bar in ((out_n, bar_n), (out_p, bar_p)):
        for strip in strips:
            stretch(c, strip, bar - 0.1)
    c.hwire("metal1", x0 + 1.9, out_n[1].x2, bar_n, 0.2)
    c.hwire("metal1", out_p[0].x1, out_p[1].x2, bar_p, 0.2)

    c.hwire("metal1", out_n[1].x1, sample_n.columns[0].x2, row_n + 0.5, 0.2)
    c.hwire("metal1", out_p[1].x1, sample_p.columns[0].x2, row_p + 0.5, 0.2)
    riser_n, riser_p = out_n[1].y2 - 0.5, row_p + 0.5
    c.via(out_n[1].cx, riser_n, "metal1", "metal2")
    c.via(out_p[1].cx, riser_p, "metal1", "metal2")
    c.rect("metal2", out_p[1].cx - 0.15, riser_n, out_n[1].cx + 0.15, riser_p)

    c.via(x0 + 2.0, bar_n, "metal1", "metal2")
    c.hwire("metal2", x0 + 0.45, x0 + 2.0, bar_n, 0.3)
    c.via(x0 + 0.45, bar_n, "metal2", "metal3")
    out_pin = c.rect("metal3", x0, bar_n - 0.4, x0 + 0.9, bar_n + 0.4)

    # ---------------------------------------------------------------- RL
    rl_n, rl_p, park_rl = load_n.columns[1], load_p.columns[1], park.columns[1]
    rl_via = c_rl.bottom.y2 + 0.7
    c.rect("topmetal1", rl_n.cx - 0.82, c_rl.top.y2 - 0.1, rl_n.cx + 0.82, rl_via)
    c.via(rl_n.cx, rl_via, "metal2", "topmetal1")
    c.via(rl_n.cx, row_n + 0.3, "metal1", "metal2")
    c.via(rl_p.cx, row_p + 1.5, "metal1", "metal2")
    c.rect("metal2", rl_n.cx - 0.15, rl_via, rl_n.cx + 0.15, row_p + 1.5)
    c.via(park_rl.cx, park_rl.cy, "metal1", "metal2")
    c.vwire("metal2", park_rl.cx, rl_via, park_rl.cy, 0.3)
    c.hwire("metal2", park_rl.cx - 0.15, rl_n.cx, rl_via, 0.3)

    # ---------------------------------------------------------------- HOLD
    # The HOLD riser keeps 2 um from every OUT strip of the island.
    hold_x = x0 + 11.1
    hold_n, hold_p = sample_n.columns[1], sample_p.columns[1]
    for strip in (hold_n, hold_p):
        c.hwire("metal1", strip.x1, hold_x, strip.cy, 0.2)
        c.via(hold_x, strip.cy, "metal1", "metal2")
    c.vwire("metal2", hold_x, hold_n.cy, hold_p.cy, 0.3)

    hold_left = (x0 + 13.5, c_h.top.y1 + 3.0)
    c.hwire("metal2", hold_x, hold_left[0], hold_left[1], 0.3)
    c.via(*hold_left, "metal2", "topmetal1")
    c.rect("topmetal1", hold_left[0], hold_left[1] - 0.82, c_h.top.x1 + 0.1, hold_left[1] + 0.82)
    c.vwire("metal3", hold_left[0], hold_left[1], y2, STROBE_WIDTH)

    # ---------------------------------------------------------------- follower
    sho_ring = ring(c, "ntap1", x0 + 32.64, c_h.bottom.y1 - 0.1, x0 + 42.26, c_h.bottom.y1 + 13.92, well=True)
    follower = c.mos("pmosHV", sho_ring.x1 + 1.9, sho_ring.y1 + 2.12, 40, 1, 4)
    strap = c.gate_strap(follower, "below")
    hold_right = (x0 + 31.0, strap.cy)
    c.via(*hold_right, "metal2", "topmetal1")
    c.rect("topmetal1", c_h.top.x2 - 0.1, hold_right[1] - 0.82, hold_right[0], hold_right[1] + 0.82)
    c.hwire("metal2", hold_right[0], strap.x1 + 0.3, strap.cy, 0.3)
    c.via(strap.x1 + 0.3, strap.cy, "metal1", "metal2")

    # drains to the Ch plate, sources and body to SHO
    drains, sources = follower.columns[1::2], follower.columns[0::2]
    vss_y, sho_y = follower.bbox.y1 + 1.9, follower.bbox.y2 - 3.1
    for strip in drains:
        c.via(strip.cx, vss_y, "metal1", "metal2")
    c.hwire("metal2", c_h.bottom.x2 - 0.3, drains[-1].cx, vss_y, 0.3)
    c.via(c_h.bottom.x2 - 0.3, vss_y, "metal2", "metal5")
    for strip in sources:
        c.via(strip.cx, sho_y, "metal1", "metal2")
    sho_x = x2 - 1.3
    c.hwire("metal2", sources[0].cx, sho_x, sho_y, 0.3)
    c.via(sho_ring.x2 - RING_WIDTH / 2, sho_y, "metal1", "metal2")
    c.via(sho_x, sho_y, "metal2", "metal3")
    sho_pin = c.rect("metal3", sho_x - 0.3, sho_y - 0.4, x2, sho_y + 0.4)

    # ---------------------------------------------------------------- current source and master
    # 1.8 um of PWell between the SHO and VDD wells (NW.b1)
    vdd_bottom = sho_ring.y2 + 2 * NWELL_MARGIN + 1.8
    vdd_ring = ring(c, "ntap1", x0 + 14.5, vdd_bottom, x0 + 44.5, vdd_bottom + 14.1, well=True)
    master = c.mos("pmosHV", x0 + 16.4, vdd_bottom + 1.9, 120, 1, 12)
    source = c.mos("pmosHV", x0 + 34.02, vdd_bottom + 1.9, 60, 1, 6)
    for device in (master, source):
        for strip in device.columns[0::2]:
            stretch(c, strip, vdd_ring.y1 + RING_WIDTH - 0.1)
    strap_m = c.gate_strap(master, "above")
    strap_s = c.gate_strap(source, "above")
    c.rect("metal1", strap_m.x2 - 0.2, strap_m.y1, strap_s.x1 + 0.2, strap_m.y2)

    bias_y = master.columns[0].y2 - 1.0
    for strip in master.columns[1::2]:
        c.via(strip.cx, bias_y, "metal1", "metal2")
    c.hwire("metal2", master.columns[1].cx, master.columns[-2].cx, bias_y, 0.3)
    bias_x = master.columns[5].cx
    c.vwire("metal2", bias_x, bias_y, strap_m.cy, 0.3)
    c.via(bias_x, strap_m.cy, "metal1", "metal3")
    strobe(bias_x, strap_m.cy)

    drain_y = source.columns[0].y1 + 1.0
    for strip in source.columns[1::2]:
        c.via(strip.cx, drain_y, "metal1", "metal2")
    riser_x = x0 + 43.7
    c.hwire("metal2", source.columns[1].cx, riser_x, drain_y, 0.3)
    c.vwire("metal2", riser_x, sho_y, drain_y, 0.3)

    # ---------------------------------------------------------------- VDD
    vdd_x = x0 + 28.0
    c.via(vdd_x, vdd_ring.y2 - RING_WIDTH / 2, "metal1", "metal3", 4, 1)
    vdd_pin = c.rect("metal3", vdd_x - 1.5, vdd_ring.y2 - RING_WIDTH, vdd_x + 1.5, y2)
    link_x = p_ring.x2 + 1.2
    c.hwire("metal1", p_ring.x2 - 0.5, link_x + 0.2, p_ring.y2 - 0.5, 0.4)
    c.vwire("metal1", link_x, p_ring.y2 - 0.7, vdd_ring.y1 + 0.5, 0.4)
    c.hwire("metal1", link_x - 0.2, vdd_ring.x1 + 0.5, vdd_ring.y1 + 0.5, 0.4)

    outline = Box(x0, y0, x2, y2)

    def top(x):
        return [("metal3", Box(x - STROBE_WIDTH / 2, top_pin, x + STROBE_WIDTH / 2, y2))]

    pins = {
        "OUT": [("metal3", out_pin)],
        "LOAD": top(load_x), "LOADB": top(loadb_x), "SMP": top(smp_x), "SMPB": top(smpb_x),
        "VREF": top(vref_x), "IB_SF": top(bias_x), "HOLD": top(hold_left[0]),
        "VDD": [("metal3", Box(vdd_pin.x1, top_pin, vdd_pin.x2, y2))],
        "SHO": [("metal3", sho_pin)],
        "VSS": [("metal3", vss)],
    }
    return outline, pins


# ==============================================================================
# Top level
# ==============================================================================

TOP_EDGE    = 80.0
BOTTOM_EDGE = -3.0
RAIL_WIDTH  = 2.0


def place(c, draw, x0, y0, mirror=False):
    """Draws a region at the origin of a scratch cell and places it with its
    outline's lower-left corner at (x0, y0), upside down if mirror is set."""
    cell = c.layout.create_cell("region")
    outline, pins = draw(Canvas(c.layout, cell), 0.0, 0.0)
    height = outline.y2 - outline.y1
    if mirror:
        trans = pya.Trans(pya.Trans.M0, c._dbu(x0), c._dbu(y0 + height))
        moved = lambda box: Box(x0 + box.x1, y0 + height - box.y2, x0 + box.x2, y0 + height - box.y1)
    else:
        trans = pya.Trans(c._dbu(x0), c._dbu(y0))
        moved = lambda box: Box(x0 + box.x1, y0 + box.y1, x0 + box.x2, y0 + box.y2)
    c.cell.insert(pya.CellInstArray(cell.cell_index(), trans)).flatten(1)
    c.layout.delete_cell(cell.cell_index())
    placed = {net: [(metal, moved(box)) for metal, box in shapes] for net, shapes in pins.items()}
    return moved(outline), placed


def pin(pins, net, index=0):
    return pins[net][index][1]


def draw_core(c):
    # ---------------------------------------------------------------- regions
    # The bank is drawn upside down, so its DET, X and OUT pins meet the
    # switch block's in the same order and OUT crosses neither DET nor X.
    # C_az's Metal5 starts 2.4 um right of the OTA, which leaves room for INM's
    # stack. The switch block sits 3 um above C_az for the INM and DET risers,
    # which puts its OUT pin level with the OTA's. The bank's height brings its
    # DET pin level with the switch block's.
    ota, ota_pins = draw_ota(c, 0.0, 0.0)
    c_az = c.cmim(51.0, 0.6, 25.8, 25.8)
    switches, sw_pins = place(c, draw_switches, 50.4, 30.0)
    bank, bank_pins = place(c, draw_bank, 80.5, 14.425, mirror=True)
    output, out_pins = draw_output(c, bank.x2 + 2.0, 0.0)
    right_edge = output.x2

    # ---------------------------------------------------------------- INM
    # OTA gate to the top plate of C_az on one short TopMetal1 run, and the
    # auto-zero switch down to the same plate from above.
    inm = pin(ota_pins, "INM")
    c.hwire("metal3", inm.x1, 49.6, inm.cy, 0.8)
    c.via(49.2, inm.cy, "metal3", "topmetal1")
    c.rect("topmetal1", 48.38, inm.cy - 0.82, c_az.top.x1 + 1.0, inm.cy + 0.82)
    inm_sw = pin(sw_pins, "INM", 1)
    # The riser keeps the plate's left edge, because a step there narrows
    # TopMetal1 below 1.64 um at the corner.
    riser_x = c_az.top.x1 + 0.82
    c.vwire("metal3", inm_sw.cx, 28.5, inm_sw.y2, 0.6)
    c.hwire("metal3", inm_sw.x1, riser_x + 0.3, 28.8, 0.6)
    c.via(riser_x, 28.8, "metal3", "topmetal1")
    c.rect("topmetal1", c_az.top.x1, c_az.top.y2, c_az.top.x1 + 1.64, 29.62)

    # ---------------------------------------------------------------- DET
    det_sw = pin(sw_pins, "DET", 1)
    c.vwire("metal3", det_sw.cx, 27.8, det_sw.y2, 0.6)
    c.via(det_sw.cx, 28.0, "metal3", "metal5")
    c.rect("metal5", det_sw.cx - 0.5, c_az.bottom.y2 - 0.5, det_sw.cx + 0.5, 28.4)
    det_right = pin(sw_pins, "DET", 0)
    det_bank = pin(bank_pins, "DET")
    c.hwire("metal3", det_right.x1, 80.2, det_right.cy, 0.6)
    c.via(80.0, det_right.cy, "metal3", "topmetal1")
    c.rect("topmetal1", 79.18, det_bank.y1, det_bank.x2, det_bank.y2)

    # ---------------------------------------------------------------- X
    x_sw = pin(sw_pins, "X")
    x_bank = pin(bank_pins, "X")
    c.hwire("metal3", x_sw.x1, 80.2, x_sw.cy, 0.6)
    c.vwire("metal3", 80.0, x_sw.cy, x_bank.cy, 0.6)
    c.via(80.0, x_bank.cy, "metal3", "topmetal1")
    c.rect("topmetal1", 79.18, x_bank.y1, x_bank.x2, x_bank.y2)

    # ---------------------------------------------------------------- C2 and Y
    # C2 lies above the bank, 2.3 um clear of its OUT plates. Y rises on Metal4
    # in the gap left of the bank, away from DET and X, and reaches the top
    # plate through a TopMetal1 strap over a Metal5 island. The bottom plate
    # meets the VREF line on Metal4 below the VDD rail.
    c2 = c.cmim(84.0, 46.0, 18.2, 18.2)
    y_sw = pin(sw_pins, "Y")
    c.hwire("metal3", y_sw.x1, 79.0, y_sw.cy, 0.5)
    c.via(78.8, y_sw.cy, "metal3", "metal4")
    c.vwire("metal4", 78.8, y_sw.cy - 0.19, 47.32 + 0.3, 0.6)
    c.via(80.4, 47.32, "metal4", "topmetal1")
    c.hwire("metal4", 78.5, 80.4, 47.32, 0.6)
    c.rect("topmetal1", 79.58, 46.5, c2.top.x1 + 1.0, 48.14)
    c.rect("metal5", c2.bottom.cx - 0.5, c2.bottom.y2 - 0.05, c2.bottom.cx + 0.5,
           TOP_EDGE - RAIL_WIDTH - 1.0)
    c.via(c2.bottom.cx, TOP_EDGE - RAIL_WIDTH - 1.5, "metal4", "metal5")

    # ---------------------------------------------------------------- OUT
    out_ota = pin(ota_pins, "OUT")
    out_sw = pin(sw_pins, "OUT", 0)
    c.rect("metal3", out_ota.x1, min(out_ota.y1, out_sw.y1), out_sw.x2, max(out_ota.y2, out_sw.y2))
    out_right = pin(sw_pins, "OUT", 1)
    out_bank = pin(bank_pins, "OUT", 0)
    out_y = out_right.cy
    c.rect("metal3", out_right.x1, out_right.y1, 80.2, out_right.y2)
    c.via(80.0, out_y, "metal3", "metal5")
    c.rect("metal5", 79.7, out_y - 0.3, out_bank.x2, out_y + 0.3)
    out_bank_right = pin(bank_pins, "OUT", 1)
    out_block = pin(out_pins, "OUT")
    link_x = (bank.x2 + output.x1) / 2
    c.via(link_x, out_block.cy, "metal3", "metal5")
    c.rect("metal5", out_bank_right.x1, out_block.cy - 0.5, link_x + 0.3, out_block.cy + 0.5)
    c.hwire("metal3", link_x - 0.3, out_block.x2, out_block.cy, 0.8)
    # probe port on Metal5, over the top-level Metal4 lines
    c.vwire("metal5", link_x, out_block.cy, TOP_EDGE, 1.0)
    c.label("OUT", "metal5", link_x, TOP_EDGE - 0.5)

    # ---------------------------------------------------------------- supplies
    # VDD on a Metal4 rail along the top edge, VSS along the bottom edge below C_az.
    c.rect("metal4", 0.0, TOP_EDGE - RAIL_WIDTH, right_edge, TOP_EDGE)
    c.label("VDD", "metal4", 1.0, TOP_EDGE - 1.0)
    c.rect("metal4", 0.0, BOTTOM_EDGE, right_edge, BOTTOM_EDGE + RAIL_WIDTH)
    c.label("VSS", "metal4", 1.0, BOTTOM_EDGE + 1.0)
    for pins in (ota_pins, sw_pins, out_pins):
        vdd = pin(pins, "VDD")
        c.rect("metal3", vdd.x1, vdd.y2 - 0.5, vdd.x2, TOP_EDGE - 0.2)
        c.via(vdd.cx, TOP_EDGE - 1.0, "metal3", "metal4", 3, 3)
    vss = pin(ota_pins, "VSS")
    c.rect("metal3", vss.x1, BOTTOM_EDGE + 0.2, vss.x2, vss.y1 + 0.5)
    c.via(vss.cx, BOTTOM_EDGE + 1.0, "metal3", "metal4", 3, 3)
    vss = pin(out_pins, "VSS")
    for x in (vss.x1 + 5.0, vss.x2 - 5.0):
        c.rect("metal3", x - 1.5, BOTTOM_EDGE + 0.2, x + 1.5, vss.y1 + 0.5)
        c.via(x, BOTTOM_EDGE + 1.0, "metal3", "metal4", 3, 3)
    # The switch block's VSS drops beside C_az, clear of DET's and INM's stacks.
    vss = pin(sw_pins, "VSS")
    c.rect("metal3", vss.x1, 28.8, vss.x2, vss.y1 + 0.5)
    c.via(vss.cx, 29.2, "metal3", "metal4", 3, 1)
    c.hwire("metal4", vss.cx, 79.3, 29.2, 0.8)
    c.vwire("metal4", 78.9, BOTTOM_EDGE + 0.5, 29.6, 0.8)

    # ---------------------------------------------------------------- strobes and bias
    # Each input rises on Metal3 to the top edge, where it is labelled.
    def rise(net, box, label=True):
        c.rect("metal3", box.x1, box.y2 - 0.3, box.x2, TOP_EDGE)
        if label:
            c.label(net, "metal3", box.cx, TOP_EDGE - 0.3)

    for net in ("AZ", "AZB", "CLP", "GAIN", "GAINB", "RSTB", "VREF"):
        rise(net, pin(sw_pins, net))
    for net in ("LOAD", "LOADB", "SMP", "SMPB", "IB_SF", "HOLD"):
        rise(net, pin(out_pins, net))
    rise("IB_OTA", pin(ota_pins, "IB"))

    # IB_OTA and VREF are joined below the VDD rail on Metal4.
    join_y = TOP_EDGE - RAIL_WIDTH - 1.5
    ib_sw, ib_ota = pin(sw_pins, "IB_OTA"), pin(ota_pins, "IB")
    c.rect("metal3", ib_sw.x1, ib_sw.y2 - 0.3, ib_sw.x2, join_y + 0.3)
    c.via(ib_sw.cx, join_y, "metal3", "metal4")
    c.via(ib_ota.cx, join_y, "metal3", "metal4")
    c.hwire("metal4", ib_ota.cx, ib_sw.cx, join_y, 0.5)
    vref_sw, vref_out = pin(sw_pins, "VREF"), pin(out_pins, "VREF")
    c.rect("metal3", vref_out.x1, vref_out.y2 - 0.3, vref_out.x2, join_y + 0.3)
    c.via(vref_sw.cx, join_y, "metal3", "metal4")
    c.via(vref_out.cx, join_y, "metal3", "metal4")
    c.hwire("metal4", vref_sw.cx, vref_out.cx, join_y, 0.5)

    # ports without a device in the core, kept for the channel's wiring
    for index, net in enumerate(("RST", "CLPB")):
        x = 40.0 + 2.0 * index
        c.rect("metal3", x - 0.3, TOP_EDGE - 2.5, x + 0.3, TOP_EDGE)
        c.label(net, "metal3", x, TOP_EDGE - 0.3)

    # ---------------------------------------------------------------- remaining ports
    vrefa = pin(ota_pins, "INP")
    c.via(vrefa.cx, vrefa.cy, "metal3", "metal4")
    c.hwire("metal4", 0.0, vrefa.cx, vrefa.cy, 0.6)
    c.label("VREFA", "metal4", 0.3, vrefa.cy)
    c.vwire("metal3", 49.2, BOTTOM_EDGE, inm.cy, 0.6)
    c.label("INM", "metal3", 49.2, BOTTOM_EDGE + 0.3)
    c.rect("metal5", 63.4, BOTTOM_EDGE, 65.4, c_az.bottom.y1 + 0.5)
    c.label("DET", "metal5", 64.4, BOTTOM_EDGE + 0.3)
    sho = pin(out_pins, "SHO")
    c.label("SHO", "metal3", sho.x2 - 0.3, sho.cy)
    return Box(0.0, BOTTOM_EDGE, right_edge, TOP_EDGE)


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("ctia_core")
    draw_core(Canvas(layout, top))
    target = os.environ.get("CTIA_CORE_GDS", "build/gds/ctia_core.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)


if __name__ == "__main__":
    main()
