"""The comparator's preamplifier: lvt PMOS pair in a two-row cross quad, poly loads, tail."""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import Drawing, cover, fet_row, res_marks, res_segment, tap_ring  # noqa: E402

# input pair: 18 fingers a device, 9 in each row, their width a device
FINGER_W = {"xmp": 15.0, "xmn": 15.0}
FINGERS = 18
L_PAIR = 1.5
ISLAND = 0.29 + L_PAIR + 0.29  # source strip, gate, drain strip
PITCH = ISLAND + 0.32  # 0.32 of field between islands (difftap.3: 0.27)
GATE = {"xmp": "inp", "xmn": "inn"}
DRAIN = {"xmp": "outn", "xmn": "outp"}

# tail: 2 fingers of 20 x 2, as tall as the pair allows
TAIL_W, TAIL_L, TAIL_FINGERS = 20.0, 2.0, 2

# loads: 4 segments of 25 um a load, rows 1.81 um apart, and a dummy at each end
SEGMENT = 25.0
RES_PITCH = 1.81
LOAD_ROWS = {5: "d", 4: "p", 3: "n", 2: "n", 1: "p", -1: "n", -2: "p", -3: "p", -4: "n", -5: "d"}
CHAIN = {"p": [1, 4, -2, -3], "n": [-1, -4, 2, 3]}  # from the output to vss

# channel and buses (y from the centre line)
TRACK = 0.4  # met2 track width
T_OUT = 1.0  # drain tracks T1 / T2 centre
T_TAIL = 1.8  # source tracks centre
ROW_Y = 2.4  # diffusion edge of each row
BUS = (0.8, 1.6)  # gate buses above the widest finger (near, far), bottom edges
RING_GAP = 2.5  # widest finger's outer edge to the n-tap ring
DELTA = 0.6  # crossover: outp's verticals DELTA either side of outn's


class Preamp:
    def __init__(self):
        self.d = Drawing("preamp")
        self.wmax = max(FINGER_W.values())

    # helpers
    def m2(self, x1, y1, x2, y2):
        return self.d.box("met2", x1, y1, x2, y2)

    def v12(self, cx, cy, wx=0.26, wy=TRACK):
        return self.d.via("met1", "met2", cx - wx / 2, cy - wy / 2, cx + wx / 2, cy + wy / 2)

    def device(self, row, i):
        """Device of island i (1..18 real, 0 and 19 dummies) in row +1 or -1."""
        if i in (0, 2 * (FINGERS // 2) + 1):
            return None
        left = i <= FINGERS // 2
        return "xmp" if left == (row > 0) else "xmn"

    def pair(self):
        # The cell is mirrored about y = 0 with inp/inn and outp/outn exchanged, and every
        # finger is its own island with its source on the left, so all currents run one way.
        d, n = self.d, FINGERS + 2
        self.x_end = (n - 1) * PITCH + ISLAND
        outer = ROW_Y + self.wmax
        self.pair_inner = db.DBox(-0.9, -(outer + RING_GAP), self.x_end + 0.9, outer + RING_GAP)
        for s in (1, -1):
            for i in range(n):
                dev = self.device(s, i)
                neighbour = dev or self.device(s, 1 if i == 0 else n - 2)
                w = FINGER_W[neighbour]
                x = i * PITCH
                y = ROW_Y if s > 0 else -ROW_Y - w
                g = GATE[dev] if dev else "tail"
                o = DRAIN[dev] if dev else "tail"
                # S/D strips in li, met1 only at the channel end: 46 fF on each output, not 80
                row = fet_row(d, x, y, "pfet_01v8_lvt", w, L_PAIR, ["tail", g, o],
                              "top" if s > 0 else "bottom", wells=False,
                              straps=("bottom" if s > 0 else "top") if dev else True)
                (_, src), (_, drn) = row.strips
                _, pad = row.gates[0]
                edge = y + w if s > 0 else y  # the row's outer diffusion edge
                # source strap (and a dummy's drain) to the tail track
                for strap in ([src, drn] if dev is None else [src]):
                    cx = strap.center().x
                    self.reach(strap, s * (T_TAIL - TRACK / 2))
                    self.v12(cx, s * T_TAIL)
                if dev is None:
                    # dummy gate to its source strap over the outer end
                    if s > 0:
                        d.box("met1", src.left, src.top - 0.05, src.right, edge + 0.485)
                    else:
                        d.box("met1", src.left, edge - 0.485, src.right, src.bottom + 0.05)
                    d.box("met1", src.left, pad.bottom, pad.right, pad.top)
                    continue
                # drain strap through the tail track to the drain track
                self.reach(drn, s * (T_OUT - TRACK / 2))
                self.v12(drn.center().x, s * T_OUT)
                # gate up to its bus: the near bus holds row 1's xmp / row 2's xmn
                near = (dev == "xmp") == (s > 0)
                bus = self.bus_y(s, near)
                cx = pad.center().x
                y1, y2 = sorted((pad.center().y, bus))
                d.box("met1", pad.left, y1, pad.right, y2)
                self.v12(cx, bus, wx=pad.width())
            # implants and LVTN over the whole row
            rows = db.DBox(0, ROW_Y, self.x_end, ROW_Y + self.wmax) if s > 0 else \
                db.DBox(0, -ROW_Y - self.wmax, self.x_end, -ROW_Y)
            cover(d, "pfet_01v8_lvt", rows, well=False)
        self.pair_tracks()

    def reach(self, strap, y):
        """Extend a met1 strap from its end nearer y to y."""
        if y < strap.bottom:
            self.d.box("met1", strap.left, y, strap.right, strap.bottom + 0.1)
        else:
            self.d.box("met1", strap.left, strap.top - 0.1, strap.right, y)

    def bus_y(self, s, near):
        return s * (ROW_Y + self.wmax + (BUS[0] if near else BUS[1]) + TRACK / 2)

    def pair_tracks(self):
        # Row 1's left half must reach row 2's right half, the one place where the mirror
        # cannot hold: a crossover between the two centre islands' drains, equal in length.
        d, h = self.d, TRACK / 2
        c = (FINGERS // 2 + 0.5) * PITCH + ISLAND - 0.145
        first = PITCH + ISLAND - 0.145 - 0.13  # island 1's drain via
        # tail tracks, out to the ring's left side
        for s in (1, -1):
            self.m2(self.pair_inner.left - 0.29, s * T_TAIL - h, self.x_end - 0.13, s * T_TAIL + h)
            self.v12(self.pair_inner.left - 0.145, s * T_TAIL, wx=0.29)
        # drain tracks: T1 = outn | outp, T2 = outp | outn, to the loads on the right
        right = self.res_left_head
        self.m2(first, T_OUT - h, c + h, T_OUT + h)  # T1 left, outn
        self.m2(c + DELTA - h, T_OUT - h, right, T_OUT + h)  # T1 right, outp
        self.m2(first, -T_OUT - h, c - DELTA + h, -T_OUT + h)  # T2 left, outp
        self.m2(c - h, -T_OUT - h, right, -T_OUT + h)  # T2 right, outn
        # crossover: outn straight down the centre in met2; outp down, across in met3, down
        self.m2(c - h, -T_OUT - h, c + h, T_OUT + h)
        self.m2(c + DELTA - h, -h, c + DELTA + h, T_OUT)
        self.m2(c - DELTA - h, -T_OUT, c - DELTA + h, h)
        for x in (c - DELTA, c + DELTA):
            d.via("met2", "met3", x - h, -h, x + h, h)
        d.box("met3", c - DELTA - h, -h, c + DELTA + h, h)
        d.label("met2", "outp", right - 0.3, T_OUT)
        d.label("met2", "outn", right - 0.3, -T_OUT)
        # gate buses out to the input straps on the left
        for s in (1, -1):
            for near in (True, False):
                y = self.bus_y(s, near)
                net = ("inp" if near else "inn") if s > 0 else ("inn" if near else "inp")
                x0 = self.strap_x[net]
                self.m2(x0 - 0.2, y - h, self.x_end - 0.13, y + h)
                d.via("met2", "met3", x0 - 0.2, y - h, x0 + 0.2, y + h)
        for net, x0 in self.strap_x.items():
            top = self.bus_y(1, False) + h
            d.box("met3", x0 - 0.2, -top, x0 + 0.2, top)
            d.label("met3", net, x0, 5.0)

    def pair_ring(self):
        d, b = self.d, self.pair_inner
        _, sides = tap_ring(d, b, "n")
        # n-tap strip along the centre line, in the well that the ring ties to tail
        d.box("tap", b.left, -0.145, b.right, 0.145)
        d.box("li", b.left, -0.145, b.right, 0.145)
        d.box("met1", b.left, -0.145, b.right, 0.145)
        strip = db.DBox(b.left + 0.2, -0.145, b.right - 0.2, 0.145)
        d.cuts("licon", strip, 0.17, 0.17, 0.0, 0.06)
        d.cuts("mcon", strip, 0.17, 0.19, 0.0, 0.06)
        d.box("nsdm", b.left, -0.27, b.right, 0.27)

    def tail(self):
        d = self.d
        # n-wells 1.27 apart (nwell.2a): the pair's well edge is its ring's less 0.18
        well_edge = self.pair_inner.left - 0.29 - 0.18 - 1.35  # the tail's well, right edge
        ring_right = well_edge - 0.18 - 0.29  # inner edge of the tail's ring
        width = TAIL_FINGERS * (TAIL_L + 0.29) + 0.29
        x = ring_right - 0.8 - width
        y = -TAIL_W / 2
        nets = ["vdd"]
        for k in range(TAIL_FINGERS):
            nets += ["bias", "tail" if k % 2 == 0 else "vdd"]
        row = fet_row(d, x, y, "pfet_01v8_lvt", TAIL_W, TAIL_L, nets, "top")
        inner = db.DBox(x - 0.8, y - 0.8, ring_right, row.box.top + 0.8)
        _, sides = tap_ring(d, inner, "n")
        bottom = sides[0]
        for net, strap in row.strips:
            if net == "vdd":  # sources down to the ring
                d.box("met1", strap.left, bottom.top - 0.1, strap.right, strap.bottom + 0.1)
            else:  # drains to the tail bus
                self.v12(strap.center().x, 0)
        drains = [s.center().x for n, s in row.strips if n == "tail"]
        self.m2(drains[0] - 0.13, -TRACK / 2, self.pair_inner.left - 0.02, TRACK / 2)
        self.v12(self.pair_inner.left - 0.145, 0, wx=0.29)
        _, pad = row.gates[0]
        d.label("met1", "bias", pad.center().x, pad.center().y)
        d.label("met1", "vdd", bottom.center().x, bottom.center().y)

    def loads(self):
        d = self.d
        xr = self.res_x
        half = SEGMENT / 2
        heads = {}
        for k, net in LOAD_ROWS.items():
            y = (abs(k) - 0.5) * RES_PITCH * (1 if k > 0 else -1)
            heads[k] = res_segment(d, xr, y, SEGMENT)
        ext = half + 2.08
        top = (max(LOAD_ROWS) - 0.5) * RES_PITCH + 0.705
        res_marks(d, db.DBox(xr - ext, -top, xr + ext, top))
        inner = db.DBox(xr - ext - 1.0, -top - 1.0, xr + ext + 1.0, top + 1.0)
        _, sides = tap_ring(d, inner, "p")
        ring_bottom, ring_top, ring_left, ring_right = sides
        d.label("met1", "vss", ring_left.center().x, ring_left.top - 0.5)
        # dummies: both heads to the ring
        for k, ring in ((max(LOAD_ROWS), ring_top), (min(LOAD_ROWS), ring_bottom)):
            for head in heads[k]:
                y1, y2 = sorted((head.center().y, ring.center().y))
                d.box("met1", head.left, y1, head.right, y2)
        # outputs enter the first segment's left head (T1 at y > 0 is outp)
        for net, s in (("p", 1), ("n", -1)):
            head = heads[CHAIN[net][0]][0]
            self.v12(head.left + 0.15, s * T_OUT, wx=0.3)
        # links: right, left, right; out to vss on the left
        xl = {"p": xr - ext + 0.75, "n": xr - ext + 1.55}  # met3 over the left heads
        for net, chain in CHAIN.items():
            a, b, c, e = chain
            # right: a to b over the heads in met2, or a met1 bridge between adjacent rows
            for (u, v) in ((a, b), (c, e)):
                hu, hv = heads[u][1], heads[v][1]
                if abs(abs(u) - abs(v)) == 1 and (u > 0) == (v > 0):
                    y1, y2 = sorted((hu.center().y, hv.center().y))
                    d.box("met1", hu.right - 0.8, y1, hu.right - 0.1, y2)
                else:
                    x = hu.left + 0.45
                    for hh in (hu, hv):
                        self.v12(x, hh.center().y, wx=0.4, wy=0.6)
                    y1, y2 = sorted((hu.center().y, hv.center().y))
                    self.m2(x - 0.2, y1, x + 0.2, y2)
            # left: b to c in met3
            x = xl[net]
            for hh in (heads[b][0], heads[c][0]):
                cy = hh.center().y
                d.via("met1", "met3", x - 0.2, cy - 0.3, x + 0.2, cy + 0.3)
            y1, y2 = sorted((heads[b][0].center().y, heads[c][0].center().y))
            d.box("met3", x - 0.2, y1, x + 0.2, y2)
            # the last segment's left head to the ring
            hh = heads[e][0]
            d.box("met1", ring_left.left, hh.center().y - 0.3, hh.left + 0.1, hh.center().y + 0.3)

    def draw(self):
        # x of the loads, from the pair's ring: the loads' p-tap ring 0.6 clear of its n-well
        n = FINGERS + 2
        x_end = (n - 1) * PITCH + ISLAND
        ext = SEGMENT / 2 + 2.08
        pair_well_right = x_end + 0.9 + 0.29 + 0.18
        self.res_x = pair_well_right + 0.6 + 0.29 + 1.0 + ext
        self.res_left_head = self.res_x - ext + 0.33
        pair_ring_left = -0.9 - 0.29
        self.strap_x = {"inn": pair_ring_left - 0.75, "inp": pair_ring_left - 1.45}
        self.pair()
        self.pair_ring()
        self.tail()
        self.loads()
        return self.d


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    Preamp().draw().save(args.gds)


if __name__ == "__main__":
    main()
