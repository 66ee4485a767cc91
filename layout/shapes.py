"""Shapes that the drawn comparator cells share (klayout.db, sky130, um)."""

import math
import os

import klayout.db as db

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut above a conductor: layer, size, space, and the metals' enclosure on the narrow and the
# long sides (the larger one is needed on one of each two adjacent sides)
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT = {
    "li": ("mcon", 0.17, 0.19, 0.03, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.055, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.065, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.065, 0.09),
}

# MOS row
SD = 0.29  # source/drain strip between gates: licon 0.17, 0.06 to each gate (licon.11: 0.055)
ENDCAP = 0.15  # poly past diffusion on a side without a contact (poly.8: 0.13)
PAD = (0.155, 0.525)  # gate contact poly from the diffusion edge (poly.4 to diff: 0.075)
PAD_CUT = (0.255, 0.425)  # its licon, mcon and li, 0.1 inside the poly and the npc
PAD_MET1 = (0.195, 0.485)  # its met1, 0.06 round the mcon
STRAP_END = 0.55  # met1 at a strip's end where li carries the rest
PAD_WIDTH = 0.27  # poly round a gate licon, 0.05 a side
DEVICES = {  # implant, and whether the row sits in an n-well and under LVTN
    "nfet_01v8": ("nsdm", False, False),
    "pfet_01v8": ("psdm", True, False),
    "pfet_01v8_lvt": ("psdm", True, True),
}
IMPLANT = 0.125  # nsdm/psdm round diffusion
WELL = 0.18  # n-well round p-diffusion (diff/tap.8)
LVTN = 0.18  # LVTN round the gates

# res_high_po, 1.41 um (the kit generator's head)
RES_W = 1.41
RES_HEAD = 2.08  # poly past the body: 2.0 um licon slot and 0.08
RES_SLOTS = ((-0.45, -0.26), (0.26, 0.45))  # 0.19 x 2.0 licons across the head
RES_RPM, RES_NPC, RES_PSDM = 0.2, 0.095, 0.3  # round the poly


# the kit's standard cells, read once
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
_kit = []


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def floor_grid(v):
    return round(math.floor(v / GRID + 1e-6) * GRID, 4)


class Row:
    """What fet_row drew: diffusion box, S/D strips and gate contacts with their nets."""

    def __init__(self):
        self.diff = None
        self.strips = []  # (net, box): met1 strap (li strip if straps=False) of each S/D strip, (None, None) if bare
        self.gates = []  # (net, box): met1 pad (li bar if no met1) of each gate contact
        self.gate_x = []  # (net, x1, x2) of each gate
        self.box = None  # everything drawn, implants and wells included


class Drawing:
    """One cell of a layout, drawn in um."""

    def __init__(self, name, layout=None):
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.mirror = False  # True mirrors what is drawn about y = 0; boxes come back unmirrored

    def box(self, layer, x1, y1, x2, y2):
        b = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(b.transformed(db.DTrans.M0) if self.mirror else b)
        return b

    def label(self, layer, text, x, y):
        y = -y if self.mirror else y
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, box, size, space, margin=0.0, margin_y=None):
        """A centred array of square cuts inside box less margin (margin_y across y); the number drawn."""
        my = margin if margin_y is None else margin_y
        x1, y1, x2, y2 = box.left + margin, box.bottom + my, box.right - margin, box.top - my
        nx = int((x2 - x1 + space) / (size + space) + 1e-6)
        ny = int((y2 - y1 + space) / (size + space) + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a {layer} cut in {box}")
        sx = floor_grid(x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2)
        sy = floor_grid(y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return nx * ny

    def via(self, lower, upper, x1, y1, x2, y2):
        """Both metals and every metal between over the box, with cuts between each pair."""
        b = db.DBox(x1, y1, x2, y2)
        i, j = METALS.index(lower), METALS.index(upper)
        for k in range(i, j + 1):
            self.box(METALS[k], x1, y1, x2, y2)
        for k in range(i, j):
            layer, size, space, narrow, long = CUT[METALS[k]]
            if b.width() < b.height():
                self.cuts(layer, b, size, space, narrow, long)
            else:
                self.cuts(layer, b, size, space, long, narrow)
        return b

    def save(self, path):
        self.layout.write(path)
        box = self.cell.dbbox()
        print(f"{self.cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


def fet_row(d, x, y, device, w, l, nets, gate_side="top", wells=True, straps=True, sd=SD, strap=0.23,
            pad_shift=0.0):
    """A row of fingers sharing diffusion, lower left diffusion corner at (x, y), gates vertical.

    nets alternates strips and gates: [sd0, g0, sd1, g1, ..., sdn]; a strip whose net is None
    is left bare. gate_side is "top", "bottom" or None (no contact), or a list of those, one a
    gate. Adjacent gates of one net contacted on one side share a poly bar. With wells=False the
    caller draws the implant, n-well and LVTN over several rows (cover()). straps: True puts a
    met1 strap over each whole S/D strip, False none, "top" or "bottom" only STRAP_END of met1
    at that end (li carries the rest), or a list of those, one a strip. sd is the strips' width,
    strap the met1 straps' (0.26 holds a via1), pad_shift moves the gate contacts further off
    the diffusion. Returns a Row.
    """
    if device not in DEVICES:
        raise ValueError(f"unknown device {device}")
    if device == "pfet_01v8_lvt" and l < 0.35:
        raise ValueError("pfet_01v8_lvt needs l >= 0.35")
    strips, gates = nets[0::2], nets[1::2]
    n = len(gates)
    if len(strips) != n + 1 or n < 1:
        raise ValueError("nets alternate strips and gates, a strip at each end")
    sides = [gate_side] * n if gate_side is None or isinstance(gate_side, str) else list(gate_side)
    ends = list(straps) if isinstance(straps, list) else [straps] * (n + 1)
    pitch = l + sd
    row = Row()
    top = y + w
    row.diff = d.box("diff", x, y, x + n * pitch + sd, top)

    # source/drain strips: licons every 0.34 um, li over them, mcons and a met1 strap
    for j, (net, end) in enumerate(zip(strips, ends)):
        if net is None:
            row.strips.append((None, None))
            continue
        sx = x + j * pitch
        cx = sx + sd / 2
        ys = _line(y + 0.06, top - 0.06, 0.17, 0.17)
        for cy in ys:
            d.box("licon", cx - 0.085, cy, cx + 0.085, cy + 0.17)
        ly1, ly2 = ys[0] - 0.08, ys[-1] + 0.17 + 0.08
        if ly2 - ly1 < 0.35:  # li.6 area
            ly1, ly2 = (ly1 + ly2) / 2 - 0.175, (ly1 + ly2) / 2 + 0.175
        strip = d.box("li", cx - 0.085, ly1, cx + 0.085, ly2)
        if end:
            a, b = max(ly1, y + 0.02), min(ly2, top - 0.02)
            if end == "top":  # met1 only over the strip's end, less wiring capacitance
                a = max(a, b - STRAP_END)
            elif end == "bottom":
                b = min(b, a + STRAP_END)
            ms = _line(a, b, 0.17, 0.19)
            for cy in ms:
                d.box("mcon", cx - 0.085, cy, cx + 0.085, cy + 0.17)
            my1, my2 = ms[0] - 0.06, ms[-1] + 0.17 + 0.06
            if my2 - my1 < 0.37:  # m1.6 area
                my1, my2 = (my1 + my2) / 2 - 0.185, (my1 + my2) / 2 + 0.185
            strip = d.box("met1", cx - strap / 2, my1, cx + strap / 2, my2)
        row.strips.append((net, strip))

    # gates
    pad, pad_cut, pad_met1 = ((a + pad_shift, b + pad_shift) for a, b in (PAD, PAD_CUT, PAD_MET1))
    lo, hi = y, top
    for i, net in enumerate(gates):
        gx = x + sd + i * pitch
        y1 = y - (pad[1] if sides[i] == "bottom" else ENDCAP)
        y2 = top + (pad[1] if sides[i] == "top" else ENDCAP)
        d.box("poly", gx, y1, gx + l, y2)
        row.gate_x.append((net, gx, gx + l))
        lo, hi = min(lo, y1), max(hi, y2)
    i = 0
    groups = []
    while i < n:
        k = i
        while k + 1 < n and gates[k + 1] == gates[i] and sides[k + 1] == sides[i]:
            k += 1
        if sides[i] is not None:
            groups.append((gates[i], sides[i], i, k))
        i = k + 1
    bars = {"top": [], "bottom": []}
    # below a 0.52 gate pitch the pads' li runs along the gate to keep li.3; it then needs a
    # pad_shift of 0.045 to keep li.3 to the strips' li too
    narrow = pitch < 0.52
    for net, side, i, k in groups:
        centres = [x + sd + g * pitch + l / 2 for g in range(i, k + 1)]
        px1 = min(x + sd + i * pitch, centres[0] - PAD_WIDTH / 2)
        px2 = max(x + sd + k * pitch + l, centres[-1] + PAD_WIDTH / 2)
        for other in bars[side]:
            if px1 - other < 0.21 - 1e-6:
                raise ValueError(f"gate contacts of {net} and its neighbour on the {side} are closer "
                                 "than poly.2: contact them on opposite sides")

        def at(a, b, s=side):
            return (top + a, top + b) if s == "top" else (y - b, y - a)

        p1, p2 = at(*pad)
        d.box("poly", px1, p1, px2, p2)
        d.box("npc", px1 - 0.1, p1, px2 + 0.1, p2)
        if bars[side] and px1 - bars[side][-1] < 0.47:  # npc.2: npc of neighbours merged
            d.box("npc", bars[side][-1], p1, px1, p2)
        bars[side].append(px2)
        cy1, cy2 = at(*pad_cut)
        for c in centres:
            d.box("licon", c - 0.085, cy1, c + 0.085, cy2)
        if narrow:
            contact = d.box("li", centres[0] - 0.085, cy1 - 0.08, centres[-1] + 0.085, cy2 + 0.08)
        else:
            contact = d.box("li", centres[0] - 0.175, cy1, centres[-1] + 0.175, cy2)
        for c in centres:
            d.box("mcon", c - 0.085, cy1, c + 0.085, cy2)
        m1, m2 = at(*pad_met1)
        contact = d.box("met1", centres[0] - 0.145, m1, centres[-1] + 0.145, m2)
        row.gates.append((net, contact))
    row.box = db.DBox(x - 0.1, lo, x + n * pitch + sd + 0.1, hi)
    if wells:
        row.box = row.box + cover(d, device, row.diff)
    return row


def cover(d, device, box, well=True):
    """Implant, n-well and LVTN of a device type over box (a diffusion extent); their extent."""
    implant, nwell, lvt = DEVICES[device]
    out = d.box(implant, box.left - IMPLANT, box.bottom - IMPLANT, box.right + IMPLANT, box.top + IMPLANT)
    if lvt:
        out = out + d.box("lvtn", box.left - LVTN, box.bottom - LVTN, box.right + LVTN, box.top + LVTN)
    if nwell and well:
        out = out + d.box("nwell", box.left - WELL, box.bottom - WELL, box.right + WELL, box.top + WELL)
    return out


def _line(a, b, size, space):
    """Start positions of a centred line of cuts of size in [a, b]."""
    n = int((b - a + space) / (size + space) + 1e-6)
    if n < 1:
        raise ValueError("no room for a cut")
    s = floor_grid(a + (b - a - n * size - (n - 1) * space) / 2)
    return [round(s + i * (size + space), 4) for i in range(n)]


def tap_ring(d, box, kind, width=0.29):
    """A tap ring whose inner edge is box: "n" (in n-well, nsdm) or "p" (psdm).

    Licons all round, li over it, and mcons and a met1 ring over that. For "n" the n-well covers
    box and the ring with 0.18 to spare. Returns (outer box, [met1 side boxes]).
    """
    x1, y1, x2, y2 = box.left - width, box.bottom - width, box.right + width, box.top + width
    # cuts on the straight part only, so a cut has the whole ring width beside it (licon.7, li.5)
    sides = [((x1, y1, x2, box.bottom), width + 0.08), ((x1, box.top, x2, y2), width + 0.08),
             ((x1, box.bottom, box.left, box.top), 0.08), ((box.right, box.bottom, x2, box.top), 0.08)]
    drawn = [tap_strip(d, db.DBox(*side), kind, inset) for side, inset in sides]
    outer = db.DBox(x1, y1, x2, y2)
    if kind == "n":
        d.box("nwell", x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)
    return outer, drawn


def tap_strip(d, box, kind, inset=0.12):
    """A straight tap over box, "n" (nsdm) or "p" (psdm): licons along it, li, and mcons and met1
    over that; the cuts keep inset from its ends (licon.7). Returns its met1."""
    d.box("tap", box.left, box.bottom, box.right, box.top)
    d.box("li", box.left, box.bottom, box.right, box.top)
    drawn = d.box("met1", box.left, box.bottom, box.right, box.top)
    along = box.width() >= box.height()
    if along:
        cuts = db.DBox(box.left + inset, box.bottom, box.right - inset, box.top)
    else:
        cuts = db.DBox(box.left, box.bottom + inset, box.right, box.top - inset)
    for cut, space in (("licon", 0.17), ("mcon", 0.19)):
        d.cuts(cut, cuts, 0.17, space, 0.0 if along else 0.06, 0.06 if along else 0.0)
    implant = "nsdm" if kind == "n" else "psdm"
    d.box(implant, box.left - IMPLANT, box.bottom - IMPLANT, box.right + IMPLANT, box.top + IMPLANT)
    return drawn


def res_segment(d, x, y, length):
    """A horizontal res_high_po segment 1.41 um wide, body length `length`, centred at (x, y).

    Its heads are the kit generator's: two 0.19 x 2.0 licons, li, mcons and met1. The caller
    draws rpm, npc and psdm over the whole group (res_marks()). Returns the two heads' met1
    boxes, left then right.
    """
    half = length / 2
    far = half + RES_HEAD

    def put(layer, a1, b1, a2, b2):  # a across the body, b along it
        return d.box(layer, x + b1, y + a1, x + b2, y + a2)

    w = RES_W / 2
    put("poly", -w, -far, w, far)
    put("polyres", -w, -half, w, half)
    heads = []
    for s in (-1, 1):
        for a1, a2 in RES_SLOTS:
            put("licon", a1, s * half, a2, s * (half + 2.0))
        li = put("li", -w, s * (half - 0.08), w, s * far)
        heads.append(put("met1", -0.655, s * (half - 0.055), 0.655, s * (half + 2.05)))
        d.cuts("mcon", li, 0.17, 0.19, 0.06)
    return heads


def res_marks(d, box):
    """rpm, npc and psdm over res_high_po poly that fills box."""
    for layer, m in (("rpm", RES_RPM), ("npc", RES_NPC), ("psdm", RES_PSDM)):
        d.box(layer, box.left - m, box.bottom - m, box.right + m, box.top + m)


def kit_cell(d, name, x, y):
    """Places the kit's standard cell `name` with its origin at (x, y), copied once into the layout."""
    cell = d.layout.cell(name)
    if cell is None:
        if not _kit:
            _kit.append(db.Layout())
            _kit[0].read(os.path.join(os.environ["PDK_ROOT"], KIT_CELLS))
        source = _kit[0].cell(name)
        if source is None:
            raise ValueError(f"no cell {name} in the kit")
        cell = d.layout.create_cell(name)
        cell.copy_tree(source)
    d.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
