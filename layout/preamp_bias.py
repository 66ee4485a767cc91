"""The preamplifier's bias: an lvt PMOS diode above a five-resistor res_high_po chain."""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing, fet_row, res_marks, res_segment, tap_ring  # noqa: E402

# diode: one finger of 8 x 2 between dummies, the tail's length. Narrower fingers carry more
# current a um: 2 x 4 um gave 5 % more than one 8 um finger at tt and cut the mirror's ratio
# to 4.99 against the schematic's 5.26. The tail's 20 um fingers act as its single 40 um
# device, and one 8 um finger as the schematic's diode
DIODE_W, DIODE_L = 8.0, 2.0
# each dummy wholly on one net, or LVS keeps it: the right one is all bias
DIODE_NETS = ["vdd", "vdd", "vdd", "bias", "bias", "bias", "bias"]
DIODE_SIDES = ["top", "bottom", "bottom"]  # the left dummy's gate apart from the diode's (npc.2)
DIODE_MARGIN = 0.8  # diffusion and gate pads to the n-tap ring

# chain: five resistors of four 25 um segments, as the preamplifier's loads, so that each
# segment's head resistance appears in RL and Rb alike; one row a segment, a dummy at each end
SEGMENT = 25.0
RES_PITCH = 1.81  # the loads' row pitch
SEGMENTS = 5 * 4
RES_MARGIN = 1.0  # poly to the p-tap ring
WELL_GAP = 0.6  # p-tap ring to the diode's n-well


class PreampBias:
    def __init__(self):
        self.d = Drawing("preamp_bias")

    def v12(self, cx, cy, wx=0.4, wy=0.4):
        return self.d.via("met1", "met2", cx - wx / 2, cy - wy / 2, cx + wx / 2, cy + wy / 2)

    def chain(self):
        """Rows from y = 0 down: dummy, segments 1..20 in a serpentine, dummy."""
        d = self.d
        ext = SEGMENT / 2 + 2.08
        rows = SEGMENTS + 2
        heads = [res_segment(d, 0, -r * RES_PITCH, SEGMENT)
                 for r in range(rows)]
        poly = db.DBox(-ext, -(rows - 1) * RES_PITCH - 0.705, ext, 0.705)
        res_marks(d, poly)
        inner = poly.enlarged(RES_MARGIN, RES_MARGIN)
        self.res_outer, sides = tap_ring(d, inner, "p")
        ring_bottom, ring_top, ring_left, _ = sides
        d.label("met1", "vss", ring_left.center().x, ring_left.center().y)

        # dummies: both heads to the ring
        for r, ring in ((0, ring_top), (rows - 1, ring_bottom)):
            for head in heads[r]:
                y1, y2 = sorted((head.center().y, ring.center().y))
                d.box("met1", head.left, y1, head.right, y2)

        # serpentine: met1 bridges between adjacent rows, right after odd rows, left after even
        for r in range(1, SEGMENTS):
            if r % 2:
                upper, lower = heads[r][1], heads[r + 1][1]
                x1, x2 = upper.right - 0.8, upper.right - 0.1
            else:
                upper, lower = heads[r][0], heads[r + 1][0]
                x1, x2 = upper.left + 0.1, upper.left + 0.8
            d.box("met1", x1, lower.center().y, x2, upper.center().y)

        # bottom end (rb4 through xrb5 to vss): one short strap to the ring's left side, where
        # a power-down switch can later open it
        end = heads[SEGMENTS][0]
        cy = end.center().y
        d.box("met1", ring_left.left, cy - 0.3, end.left + 0.1, cy + 0.3)
        self.top_head = heads[1][0]

    def diode(self):
        d = self.d
        fingers = len(DIODE_SIDES)
        width = fingers * (DIODE_L + 0.29) + 0.29
        pad = 0.525  # gate pads past the diffusion
        # n-well flush with the p-tap ring's left edge, WELL_GAP above it
        well_bottom = self.res_outer.top + WELL_GAP
        x = self.res_outer.left + 0.18 + 0.29 + DIODE_MARGIN
        y = well_bottom + 0.18 + 0.29 + DIODE_MARGIN + pad
        row = fet_row(d, x, y, "pfet_01v8_lvt", DIODE_W, DIODE_L, DIODE_NETS, DIODE_SIDES)
        inner = db.DBox(x, y - pad, x + width, y + DIODE_W + pad)
        inner = inner.enlarged(DIODE_MARGIN, DIODE_MARGIN)
        _, sides = tap_ring(d, inner, "n")
        ring_top = sides[1]
        d.label("met1", "vdd", ring_top.center().x, ring_top.center().y)

        # sources and the left dummy's gate up to the ring in one met1 block
        strips = [s for _, s in row.strips]
        _, (_, gate) = row.gates
        d.box("met1", strips[0].left, strips[0].top - 0.1, strips[1].right, ring_top.bottom + 0.1)

        # drain and the right dummy's strip down to the shared gate pad, and on in met2 to the
        # chain's top
        gy = gate.center().y
        for strip in strips[2:]:
            d.box("met1", strip.left, gy, strip.right, strip.bottom + 0.1)
        d.box("met1", gate.left, gate.bottom, strips[3].right, gate.top)
        drain = strips[2]
        self.v12(drain.center().x, gy)
        head = self.top_head
        hx, hy = head.center().x, head.center().y
        d.box("met2", hx - 0.2, gy - 0.2, drain.center().x + 0.2, gy + 0.2)
        d.box("met2", hx - 0.2, hy, hx + 0.2, gy + 0.2)
        self.v12(hx, hy, wy=0.6)
        d.label("met2", "bias", drain.center().x, gy)

    def draw(self):
        self.chain()
        self.diode()
        return self.d


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    PreampBias().draw().save(args.gds)


if __name__ == "__main__":
    main()
