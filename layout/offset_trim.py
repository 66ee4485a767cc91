"""The comparator's offset trim: unit sources in a common-centroid array, their switches above, selects below."""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing, cover, fet_row, kit_cell, snap, tap_strip  # noqa: E402

# Unit array: rows of one unit each, three W 0.42 L 12 devices in series, source on the left,
# under three poly columns that every row shares; a dummy row at each end. No diffusion is
# then more than 15 um from an n-tap (LU.3).
PITCH = 1.0
UNIT_W, UNIT_L, STRIP, STACK = 0.42, 12.0, 0.29, 3
LENGTH = (STACK + 1) * STRIP + STACK * UNIT_L
SOURCE_X, DRAIN_X = STRIP / 2, LENGTH - STRIP / 2
ROWS = 55
CHAINS = {"bit0": (1, 8), "bit1": (9, 4), "bit2": (44, 2), "half": (46, 8)}  # first row, units in series
CENTRE = 28  # bit 3, with the segments and bit 4 in pairs of rows about it
PAIRS = [f"segment{k}" for k in range(1, 8)] + ["bit4"] + [f"segment{k}" for k in range(7, 0, -1)]
NODES = [f"segment{k}" for k in range(1, 8)] + ["bit4", "bit3", "bit2", "bit1", "bit0", "half"]
ARRAY_Y = 11.0
TOP = ARRAY_Y + (ROWS - 1) * PITCH + UNIT_W

# Switches: two rows over the array's drain side, outn's below outp's, each of islands of two
# sources about a shared drain. A source's node line comes up beside the array and lands on it
# in both rows; the selects come down the middle channel, which keeps every select off the
# outputs: each output is one short met2 bus, drawn the same for both.
SWITCH_STRIP = 0.33  # 0.48 gate pitch: both gates' pads on one side (poly.2)
FIRST_SOURCE = 38.3
ISLAND_STEP = 2 * 0.48 + SWITCH_STRIP + 0.4
ROW_N = TOP + 2.6
BUS = 0.8  # outputs' buses off the diffusion
TRACK = 0.4  # select tracks in the middle channel, outn's selects below outp's
DOWN_TRACKS = ROW_N + 1.35
UP_TRACKS = DOWN_TRACKS + 12 * TRACK + 0.7
ROW_P = UP_TRACKS + 12 * TRACK + 0.9

# decoder row and its inverters' row over it, under the array; the selects rise over the array.
# An inverter sits with its input under its select's line, off the decoder's grid, so the two
# rows share no rail.
DECODER_Y = 3.6
INVERTER_ROW = DECODER_Y + 2.72 + 0.68  # its own rails, 0.2 off the decoder's
DECODER = [  # cell, pins (x, y, net) and output (x, y) at points inside their li in the kit LEF
    ("nor3_1", [(1.62, 1.16, "trim7"), (0.89, 1.16, "trim6"), (0.2575, 1.16, "trim5")], (0.2575, 2.1)),
    ("nor2_1", [(1.12, 1.2, "trim7"), (0.26, 1.2, "trim6")], (0.26, 2.1)),
    ("a21oi_1", [(0.935, 1.16, "trim6"), (1.5925, 1.16, "trim5"), (0.215, 1.0, "trim7")], (0.2325, 2.1)),
    ("inv_1", [(0.485, 1.195, "trim7")], (0.885, 2.1)),
    ("o21ai_1", [(0.245, 1.16, "trim6"), (0.89, 1.16, "trim5"), (1.6275, 1.475, "trim7")], (1.13, 2.1)),
    ("nand2_1", [(1.1075, 1.2, "trim7"), (0.2625, 1.2, "trim6")], (0.7, 2.1)),
    ("nand3_1", [(1.6, 1.16, "trim7"), (0.95, 1.16, "trim6"), (0.22, 1.16, "trim5")], (0.68, 2.1)),
] + [("inv_1", [(0.485, 1.195, f"trim{bit}")], (0.885, 2.1)) for bit in (4, 3, 2, 1, 0)]
WIDTH = {"inv_1": 1.38, "nor2_1": 1.38, "nand2_1": 1.38, "nor3_1": 1.84, "a21oi_1": 1.84,
         "o21ai_1": 1.84, "nand3_1": 1.84}
FILL = 0.46  # a fill_1 between cells keeps the met3 pads of neighbours apart
TRACKS = {"trim5": DECODER_Y - 0.75, "trim6": DECODER_Y - 1.3, "trim7": DECODER_Y - 1.85}
INVERTER_A, INVERTER_OUT = (0.485, 1.195), (0.885, 0.6)
DOWN_OFFSET = 0.7  # an outn select's line beside its outp select's

# reference branch: NMOS mirror along the bottom, the diode under the array, the lvt device
# under the node lines
MIRROR_X, MIRROR_Y = 19.5, 0.6
DIODE_X, DIODE_Y = 28.5, 7.4
REFERENCE_X, REFERENCE_Y = 44.6, 5.6
RIGHT = 50.6  # ring's inner edge


def source_x(k):
    return FIRST_SOURCE + (k // 2) * ISLAND_STEP + (k % 2) * 0.96


class Trim:
    def __init__(self):
        self.d = Drawing("offset_trim")

    # helpers
    def stack(self, x, y, lower, upper, wx=0.33, wy=0.37):
        x, y = snap(x), snap(y)
        return self.d.via(lower, upper, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)

    def pin(self, x, y, upper):
        """mcon on a kit cell's li pin and vias up to `upper`."""
        x, y = snap(x), snap(y)
        self.d.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.stack(x, y, "met1", upper)

    def line(self, layer, x, y1, y2, half=0.18):
        self.d.box(layer, x - half, min(y1, y2), x + half, max(y1, y2))

    def track(self, layer, y, x1, x2, half=0.12):
        self.d.box(layer, min(x1, x2), y - half, max(x1, x2), y + half)

    # arrangement
    def net(self, row):
        """Node of the unit in a row (dummy rows: None), and its place in a chain."""
        if row in (0, ROWS - 1):
            return None, None
        for node, (first, count) in CHAINS.items():
            if first <= row < first + count:
                return node, (row - first, count)
        d = abs(row - CENTRE)
        return ("bit3" if d == 0 else PAIRS[d - 1]), None

    # unit array
    def array(self):
        d = self.d
        self.node_y = {node: [] for node in NODES}
        for row in range(ROWS):
            y = ARRAY_Y + row * PITCH
            node, chain = self.net(row)
            if node is None:  # dummy: every terminal on unit_gate, so LVS drops it
                nets = ["unit_gate"] * (2 * STACK + 1)
            else:
                nets = ["source"] + ["unit_gate", None] * (STACK - 1) + ["unit_gate", "drain"]
            fet_row(d, 0, y, "pfet_01v8", UNIT_W, UNIT_L, nets, None, wells=False, strap=0.26)
            if node is None:
                continue
            # sources to vdd, drains to their node lines or the next unit of a chain
            if chain is None or chain[0] == 0:
                self.stack(SOURCE_X, y + 0.21, "met1", "met3")
            self.stack(DRAIN_X, y + 0.21, "met1", "met2", 0.26)
            if chain is None or chain[0] == chain[1] - 1:
                x = source_x(NODES.index(node))
                self.track("met2", y + 0.21, DRAIN_X, x)
                self.stack(x, y + 0.21, "met2", "met3")
                self.node_y[node].append(y + 0.21)
            else:  # over the gap to the next row, back along it, and up to its source
                d.box("met2", DRAIN_X - 0.13, y + 0.21, DRAIN_X + 0.13, y + 0.82)
                d.box("met2", SOURCE_X - 0.13, y + 0.62, DRAIN_X + 0.13, y + 0.82)
                d.box("met2", SOURCE_X - 0.13, y + 0.62, SOURCE_X + 0.13, y + PITCH + 0.21)
                self.stack(SOURCE_X, y + PITCH + 0.21, "met1", "met2", 0.26)
        cover(d, "pfet_01v8", db.DBox(0, ARRAY_Y, LENGTH, TOP), well=False)
        # poly columns through every row, contacted by a bar at each end
        for k in range(STACK):
            x = STRIP + k * (STRIP + UNIT_L)
            d.box("poly", x, ARRAY_Y - 0.75, x + UNIT_L, TOP + 0.75)
        self.gate_bars = []
        for y in (ARRAY_Y - 0.75, TOP + 0.28):
            d.box("poly", STRIP, y, LENGTH - STRIP, y + 0.47)
            d.box("npc", 0.35, y + 0.05, LENGTH - 0.35, y + 0.42)
            cuts = db.DBox(0.45, y + 0.15, LENGTH - 0.45, y + 0.32)
            d.cuts("licon", cuts, 0.17, 0.34)
            d.box("li", 0.45, y + 0.07, LENGTH - 0.45, y + 0.4)
            d.cuts("mcon", cuts, 0.17, 0.34)
            self.gate_bars.append(d.box("met1", 0.0, y + 0.05, LENGTH, y + 0.42))
        # dummies' strips to the bars
        for row, bar in ((0, self.gate_bars[0]), (ROWS - 1, self.gate_bars[1])):
            y = ARRAY_Y + row * PITCH
            for k in range(STACK + 1):
                x = STRIP / 2 + k * (STRIP + UNIT_L)
                y1, y2 = sorted((y + 0.2, bar.center().y))
                d.box("met1", x - 0.13, y1, x + 0.13, y2)
        # vdd: a met3 line over the sources with an n-tap strip beside them, and an n-tap strip
        # on the drains' side, joined over the top gate bar
        self.line("met3", -0.46, DECODER_Y + 2.4, ROW_P + 1.0, 0.79)
        tap_strip(d, db.DBox(-1.2, ARRAY_Y, -0.91, TOP), "n")
        for row in range(0, ROWS, 4):
            self.stack(-1.055, ARRAY_Y + row * PITCH + 0.21, "met1", "met3")
        self.tap_x = LENGTH + 0.29
        tap_strip(d, db.DBox(self.tap_x, ARRAY_Y - 0.3, self.tap_x + 0.29, ROW_P + 0.42), "n")
        d.box("met1", -1.25, TOP + 1.0, self.tap_x + 0.29, TOP + 1.37)
        self.stack(-0.46, TOP + 1.185, "met1", "met3")
        d.label("met3", "vdd", -0.46, TOP + 1.6)

    # switches
    def switches(self):
        d = self.d
        tracks = {}
        for s, (row_y, out, side) in enumerate(((ROW_N, "outn", "top"), (ROW_P, "outp", "bottom"))):
            drains = []
            for i in range(7):
                sources = [2 * i, 2 * i + 1] if i < 6 else [12]
                nets = [f"node{sources[0]}", f"{out}{sources[0]}", out]
                if len(sources) == 2:
                    nets += [f"{out}{sources[1]}", f"node{sources[1]}"]
                row = fet_row(d, source_x(2 * i) - SWITCH_STRIP / 2, row_y, "pfet_01v8", 0.42, 0.15, nets, side,
                              wells=False, sd=SWITCH_STRIP, strap=0.26, pad_shift=0.045)
                for k in sources:
                    self.stack(source_x(k), row_y + 0.21, "met1", "met3")
                    self.node_y[NODES[k]].append(row_y + 0.21)
                drain = source_x(2 * i) + 0.48
                drains.append(drain)
                self.stack(drain, row_y + 0.21, "met1", "met2", 0.26)
                bus = row_y - BUS if s == 0 else row_y + 0.42 + BUS
                d.box("met2", drain - 0.13, min(bus, row_y + 0.21), drain + 0.13, max(bus, row_y + 0.21))
                for k, (_, pad) in zip(sources, row.gates):
                    tracks[(s, k)] = pad
            cover(d, "pfet_01v8", db.DBox(source_x(0) - SWITCH_STRIP / 2, row_y, drains[-1] + SWITCH_STRIP / 2,
                                          row_y + 0.42), well=False)
            bus = row_y - BUS if s == 0 else row_y + 0.42 + BUS
            self.track("met2", bus, drains[0] - 0.13, drains[-1] + 0.8, 0.15)
            d.label("met2", out, drains[-1] + 0.6, bus)
        # selects: each pad straight down or up to its track in the middle channel
        self.select_tracks = {}
        for (s, k), pad in tracks.items():
            y = (DOWN_TRACKS if s == 0 else UP_TRACKS) + k * TRACK
            x = pad.center().x
            y1, y2 = sorted((pad.center().y, y))
            d.box("met1", x - 0.13, y1, x + 0.13, y2)
            self.stack(x, y, "met1", "met2", 0.26, 0.32)
            self.select_tracks[(s, k)] = (y, x)
        # node lines from the array up to both rows and on over outp's bus, as they cross outn's
        top = ROW_P + 0.42 + BUS + (ROW_N - BUS - min(min(ys) for ys in self.node_y.values()))
        for k, node in enumerate(NODES):
            self.line("met3", source_x(k), min(self.node_y[node]) - 0.185, min(top, ROW_P + 2.0), 0.185)
        # one n-well over the array and the switches, under both buses
        d.box("nwell", -1.6, ARRAY_Y - 1.05, RIGHT - 0.4, ROW_P + 0.42 + BUS + 0.7)

    # decoder, the outn selects' inverters, and the selects up to the switches
    def decoder(self):
        d = self.d
        x = 1.0
        tracks = {net: [] for net in TRACKS}
        for m, (cell, pins, (ox, oy)) in enumerate(DECODER):
            kit_cell(d, f"sky130_fd_sc_hd__{cell}", x, DECODER_Y)
            for px, py, net in pins:
                self.pin(x + px, DECODER_Y + py, "met3")
                if net in TRACKS:
                    ty = TRACKS[net]
                    self.stack(x + px, ty, "met2", "met3")
                    self.line("met3", x + px, ty, DECODER_Y + py, 0.15)
                    tracks[net].append(x + px)
                else:
                    self.line("met3", x + px, DECODER_Y - 2.6, DECODER_Y + py, 0.15)
                    d.label("met3", net, x + px, DECODER_Y - 2.4)
            # outp select: up through the inverter's input to its track
            up = snap(x + ox)
            self.pin(up, DECODER_Y + oy, "met3")
            ix = up - INVERTER_A[0]
            kit_cell(d, "sky130_fd_sc_hd__inv_1", ix, INVERTER_ROW)
            self.pin(up, INVERTER_ROW + INVERTER_A[1], "met3")
            # outn select: from the inverter's output beside it
            down = up + DOWN_OFFSET
            wy = INVERTER_ROW + INVERTER_OUT[1]
            self.pin(ix + INVERTER_OUT[0], wy, "met2")
            self.track("met2", wy, ix + INVERTER_OUT[0], down)
            self.stack(down, wy, "met2", "met3", 0.37, 0.33)
            for s, line, y0 in ((1, up, DECODER_Y + oy), (0, down, wy)):
                ty, tx = self.select_tracks[(s, m)]
                self.line("met3", line, y0, ty, 0.19)
                self.stack(line, ty, "met2", "met3", 0.37, 0.33)
                self.track("met2", ty, line, tx, 0.07)
            self.inverters_right = ix + WIDTH["inv_1"]
            x += WIDTH[cell]
            if m < len(DECODER) - 1:
                kit_cell(d, "sky130_fd_sc_hd__fill_1", x, DECODER_Y)
                x += FILL
        right = max(x, self.inverters_right)
        for net, xs in tracks.items():
            self.track("met2", TRACKS[net], 0.4, max(xs) + 0.2)
            d.label("met2", net, 0.6, TRACKS[net])
        # the half step's selects: outp's at vdd, outn's at unit_gate
        ty, tx = self.select_tracks[(1, 12)]
        self.stack(-0.46, ty, "met2", "met3", 0.37, 0.33)
        self.track("met2", ty, -0.46, tx, 0.07)
        ty, tx = self.select_tracks[(0, 12)]
        bar = self.gate_bars[1]
        self.stack(30.0, bar.center().y, "met1", "met3", 0.33, bar.height())
        self.line("met3", 30.0, bar.center().y, ty, 0.19)
        self.stack(30.0, ty, "met2", "met3", 0.37, 0.33)
        self.track("met2", ty, 30.0, tx, 0.07)
        # rails: power to the vdd line, grounds (unit_gate) to the array's gate bar
        bar = self.gate_bars[0]
        for y in (DECODER_Y, INVERTER_ROW):
            d.box("met1", -1.25, y + 2.48, right + 0.5, y + 2.96)
            self.stack(-0.46, y + 2.72, "met1", "met3", 0.33, 0.48)
            d.box("met1", 0.5, y - 0.24, right + 1.8, y + 0.24)
            # n-well band with an n-tap at each end
            d.box("nwell", -0.8, y + 1.305, right + 0.7, y + 2.91)
            for tx in (-0.4, right + 0.1):
                tap_strip(d, db.DBox(tx, y + 1.7, tx + 0.29, y + 2.3), "n")
                d.box("met1", tx, y + 2.2, tx + 0.29, y + 2.6)
        d.box("met1", right + 1.5, DECODER_Y - 0.24, right + 1.8, bar.top)
        d.box("nwell", -0.8, INVERTER_ROW + 2.0, right + 0.7, ARRAY_Y)
        # the inverters' NMOS lie between two n-wells: p-taps at both ends, to the ring on the left
        for tx in (0.1, right + 0.9):
            tap_strip(d, db.DBox(tx, INVERTER_ROW + 0.45, tx + 0.29, INVERTER_ROW + 0.95), "p")
        d.box("met1", -2.5, INVERTER_ROW + 0.55, 0.39, INVERTER_ROW + 0.85)

    # reference branch: lvt device on bias, NMOS mirror, diode of short fingers
    def reference(self):
        d = self.d
        # mirror: a dummy at each end, the diode-connected device, then the four outputs
        nets = ["reference", "reference", "reference", "reference", "vss", "reference", "unit_gate",
                "reference", "vss", "reference", "unit_gate", "reference", "vss", "vss", "vss"]
        row = fet_row(d, MIRROR_X, MIRROR_Y, "nfet_01v8", 2.0, 4.0, nets, "top", strap=0.26)
        strips = row.strips
        (_, gates), (_, dummy) = row.gates
        bar = gates.top
        d.box("met1", strips[0][1].left, gates.bottom, gates.left + 0.1, bar)
        for net, box in strips:
            if net == "vss":
                d.box("met1", box.left, 0.3, box.right, box.bottom + 0.1)
            elif net == "reference":
                d.box("met1", box.left, box.top - 0.1, box.right, bar)
            else:
                self.stack(box.center().x, box.center().y, "met1", "met2", 0.26, 0.5)
        last = strips[-1][1]  # the right dummy's gate to its vss strip
        d.box("met1", dummy.left, dummy.bottom, last.right, dummy.top)
        d.box("met1", last.left, last.top - 0.1, last.right, dummy.top)
        ug = [box.center().x for net, box in strips if net == "unit_gate"]
        self.track("met2", MIRROR_Y + 1.0, ug[0] - 0.13, ug[-1] + 0.13)
        # diode under the array, in the array's n-well
        nets = ["vdd"]
        for _ in range(3):
            nets += ["unit_gate", "unit_gate", "unit_gate", "vdd"]
        diode = fet_row(d, DIODE_X, DIODE_Y, "pfet_01v8", 0.42, 2.0, nets, "top", strap=0.26)
        gate_bar = diode.gates[0][1]
        for net, box in diode.strips:
            if net == "vdd":
                d.box("met1", box.left, DIODE_Y - 0.9, box.right, box.bottom + 0.1)
            else:
                d.box("met1", box.left, box.top - 0.1, box.right, gate_bar.top)
        # its gate to the mirror's outputs and up to the array's gate bar
        d.box("met2", ug[0] - 0.13, MIRROR_Y + 1.0, ug[0] + 0.13, gate_bar.center().y)
        self.stack(ug[0], gate_bar.center().y, "met1", "met2", 0.26, gate_bar.height() + 0.03)
        array_bar = self.gate_bars[0]
        x = LENGTH - 0.6
        d.box("met1", x - 0.145, gate_bar.top - 0.1, x + 0.145, array_bar.bottom + 0.1)
        # reference device under the node lines
        ref = fet_row(d, REFERENCE_X, REFERENCE_Y, "pfet_01v8_lvt", 3.0, 3.55, ["vdd", "bias", "reference"], "top",
                      strap=0.26)
        (_, source), (_, drain) = ref.strips
        _, bias = ref.gates[0]
        d.label("met1", "bias", bias.center().x, bias.center().y)
        x = drain.center().x
        self.stack(x, drain.center().y, "met1", "met2", 0.26, 0.5)
        d.box("met2", x - 0.13, bar - 0.3, x + 0.13, drain.center().y)
        end = gates.right - 0.3
        self.track("met2", bar - 0.145, end, x + 0.13, 0.13)
        self.stack(end, bar - 0.145, "met1", "met2", 0.32, 0.29)
        # vdd: a rail with an n-tap under the diode, out to the reference's source and by met2 to
        # the array's drain-side n-tap
        rail = d.box("met1", DIODE_X - 0.5, DIODE_Y - 1.2, source.right, DIODE_Y - 0.9)
        tap_strip(d, db.DBox(DIODE_X, DIODE_Y - 1.2, DIODE_X + diode.diff.width(), DIODE_Y - 0.9), "n")
        d.box("met1", source.left, rail.bottom, source.right, source.bottom + 0.1)
        x = self.tap_x + 0.145
        self.stack(x, rail.center().y, "met1", "met2", 0.26, 0.3 + 0.02)
        d.box("met2", x - 0.13, rail.center().y, x + 0.13, ARRAY_Y - 0.1)
        self.stack(x, ARRAY_Y - 0.1, "met1", "met2", 0.26, 0.32)
        d.box("nwell", DIODE_X - 0.5, DIODE_Y - 1.6, RIGHT - 0.4, ARRAY_Y)
        d.box("nwell", REFERENCE_X - 0.4, REFERENCE_Y - 0.4, RIGHT - 0.4, ARRAY_Y)

    def ring(self):
        d = self.d
        ring = db.DBox(-2.4, 0.3, RIGHT, ROW_P + 3.0)
        sides = [(ring.left, ring.bottom - 0.29, ring.right, ring.bottom),
                 (ring.left, ring.top, ring.right, ring.top + 0.29),
                 (ring.left - 0.29, ring.bottom - 0.29, ring.left, ring.top + 0.29),
                 (ring.right, ring.bottom - 0.29, ring.right + 0.29, ring.top + 0.29)]
        for box in sides:
            tap_strip(d, db.DBox(*box), "p")
        d.label("met1", "vss", ring.right + 0.145, ring.center().y)

    def draw(self):
        self.array()
        self.switches()
        self.decoder()
        self.reference()
        self.ring()
        return self.d



def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    Trim().draw().save(args.gds)


if __name__ == "__main__":
    main()
