"""StrongARM latch with a PMOS input cross quad and a NOR set-reset latch, mirror-symmetric about y = 0."""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from shapes import WELL, Drawing, cover, fet_row, tap_ring, tap_strip  # noqa: E402

STRAP = 0.13  # half a met1 strap: 0.26 holds a via1 (0.055 a side)
PAD_SHIFT = 0.045  # gate licons 0.3 off the diffusion: a narrow pad's li keeps 0.17 from the strips' (li.3)
HEAD = 0.24  # gate pad's met1 from the diffusion edge

# input pair: 8 fingers of 6 x 1 a device in two rows, a dummy at each row end
IN_W, IN_L = 6.0, 1.0
IN_STRIP = 0.29  # licon 0.17 with 0.06 to the gate and the diffusion edge
IN_PITCH = 2 * IN_STRIP + IN_L + 0.27  # separate islands 0.27 apart (difftap.3), one current direction
ISLANDS = 10
ROW_Y = 1.1  # bottom of the upper row, over the channel's tracks
IN_EDGE = ROW_Y + IN_W
DRAIN_STRAP = 0.55  # met1 up a drain strip, over its two mcons

# met2 tracks, centres in the upper half; 0.28 wide, 0.28 apart
TRACK = 0.14
NEAR, FAR = 0.84, 0.28  # channel: drains of the near row's own device, then of the other
GATE_NEAR = IN_EDGE + 0.385  # on the gate contacts
GATE_FAR = GATE_NEAR + 0.56
TAIL_BUS = (IN_EDGE + 1.25, IN_EDGE + 1.65)  # met1, joins the sources
VDD_BUS = (9.0, 9.5)  # met1 over the n-tap
TAP_HALF = 0.21  # tap strip: licon 0.12 inside (licon.7)
TOP = 9.7  # n-well edge
RING_GAP = 0.3  # p-tap ring off the n-well (diff/tap.11: 0.13)

# latch devices, gates contacted away from the axis, strips strapped towards it
SMALL_L = 0.15
ROW_STRIP = 0.33  # 0.48 gate pitch keeps narrow poly heads 0.21 apart (poly.2)
CORE_Y = 1.9
P_W, N_W = 2.0, 1.0
DRAIN_BUS = 1.4  # outn, out
GATE_BUS = CORE_Y + P_W + 0.385  # outp, on the cross-coupled PMOS gate contact
OUTN_GATE, QB_GATE = 4.64, 5.2  # set-reset latch inputs
STROBE_BUS = 5.915  # met3, on the tail device's gate contact
TAIL_Y, TAIL_W = 6.3, 2.0
AXIS_HALF = 0.2  # met1 supply along the axis
STACK_PITCH = 0.6  # crossing met1 lines with via1 pads
RISER_PITCH = 0.65  # crossing met3 lines: via2 pads 0.3 from the next line


class Strongarm:
    def __init__(self):
        self.d = Drawing("strongarm")

    # wires: met1 straps along y, met2 tracks along x, met3 lines along y
    def strap(self, x, y1, y2):
        self.d.box("met1", x - STRAP, y1, x + STRAP, y2)

    def track(self, y, x1, x2):
        self.d.box("met2", x1, y - TRACK, x2, y + TRACK)

    def via1(self, x, y):
        self.d.via("met1", "met2", x - STRAP, y - 0.16, x + STRAP, y + 0.16)

    def via2(self, x, y):
        self.d.via("met2", "met3", x - 0.165, y - 0.185, x + 0.165, y + 0.185)

    def riser(self, x, y1, y2):
        # met3 line between two via2s
        self.d.box("met3", x - 0.15, y1, x + 0.15, y2)
        self.via2(x, y1)
        self.via2(x, y2)

    def row(self, x, y, device, width, length, strip, nets, side, straps=True, implant=True):
        # gates vertical from (x, y), contacted on side; the strip centres and the gate centres
        row = fet_row(self.d, x, y, device, width, length, nets, side, wells=False, straps=straps,
                      sd=strip, strap=2 * STRAP, pad_shift=PAD_SHIFT)
        if implant:
            cover(self.d, device, row.diff, well=False)
        strips = [x + i * (strip + length) + strip / 2 for i in range(len(row.gate_x) + 1)]
        ends = straps if isinstance(straps, list) else [straps] * len(strips)
        for centre, net, end in zip(strips, nets[0::2], ends):
            if net and end is True:  # met1 to the diffusion's edges, where the wires join it
                self.strap(centre, y, y + width)
        return strips, [(left + right) / 2 for _, left, right in row.gate_x]

    # placement along x
    def place(self):
        # gate risers of the pair between two supply guards, 1.3 inside the n-well's edge
        self.guards = (1.3, 1.3 + 3 * STACK_PITCH)
        self.inp_x, self.inn_x = 1.3 + STACK_PITCH, 1.3 + 2 * STACK_PITCH
        self.island_x = [self.guards[1] + 0.5 + i * IN_PITCH for i in range(ISLANDS)]  # strap 0.385 from the guard
        last = self.island_x[-1] + 2 * IN_STRIP + IN_L
        self.xp_join = last + 0.5  # 0.385 from the right dummy's drain strap
        self.xn_join = self.xp_join + STACK_PITCH
        self.tail_x = self.xn_join + 0.645  # as far as the right dummy's drain from the xp joiner
        self.core_gate = self.tail_x + 0.82  # tail device over the cross-coupled PMOS
        self.well_right = self.core_gate + 0.365 + WELL
        self.outp_x = self.core_gate + 1.3  # cross links between ground shields
        self.outn_x = self.outp_x + RISER_PITCH
        self.shields = [self.outp_x - RISER_PITCH, self.outn_x + RISER_PITCH]
        self.core_x = self.outn_x + 0.915  # first strap 0.8 from the riser
        self.core_right = self.core_x + 4 * ROW_STRIP + 3 * SMALL_L
        self.link_x = self.core_right + 0.8  # outn up to the set-reset latch's input
        self.nor_n_x = self.link_x + 0.8
        self.nor_n_right = self.nor_n_x + 3 * ROW_STRIP + 2 * SMALL_L
        self.well2_left = self.nor_n_right + 0.34 + 0.06  # n-diffusion to n-well 0.34
        self.nor_p_x = self.well2_left + WELL + 0.02
        self.nor_p_right = self.nor_p_x + 3 * ROW_STRIP + 2 * SMALL_L
        self.qb_x = self.nor_p_right + 0.8
        self.out_x = self.qb_x + RISER_PITCH
        self.shields += [self.qb_x - RISER_PITCH, self.out_x + RISER_PITCH]
        self.vdd_x = self.out_x + 0.8
        self.inv_p = self.vdd_x + 0.8  # its source strap 0.25 from the supply spine
        self.well2_right = self.inv_p + 0.365 + WELL
        self.inv_n = self.well2_right + 0.34 + 0.365 + 0.05  # gate centre, its diffusion 0.39 from the well
        self.right = self.inv_n + 0.365 + 0.6  # the ring's inner edge

    # one half: the input row, the tail device, the latch half and its NOR
    def half(self, sign):
        self.d.mirror = sign < 0
        top = sign > 0
        own = "xp" if top else "xn"
        outs = ("outp", "outn") if top else ("outn", "outp")
        # input row: odd islands are the near device (xmp above, xmn below)
        drains, gates = [], []
        for i, x in enumerate(self.island_x):
            dummy = i in (0, ISLANDS - 1)
            near = i % 2 == 1
            xmp = near == top
            nets = ["tail"] * 3 if dummy else ["tail", "inp" if xmp else "inn", "xp" if xmp else "xn"]
            # a drain's met1 only over its channel end, li beside the source strap: less xp-tail
            (source, drain), (gate,) = self.row(x, ROW_Y, "pfet_01v8_lvt", IN_W, IN_L, IN_STRIP, nets, "top",
                                                straps=[True, True if dummy else "bottom"], implant=False)
            self.strap(source, ROW_Y, TAIL_BUS[1])
            if dummy:  # every terminal on the tail
                # the right one's drain down to the axis, the xp joiner's neighbour as the tail
                # spine is the xn joiner's
                self.strap(drain, 0 if i else ROW_Y, TAIL_BUS[1])
                self.strap(gate, IN_EDGE + HEAD, TAIL_BUS[1])
                continue
            track = NEAR if near else FAR
            self.strap(drain, track - 0.16, ROW_Y + DRAIN_STRAP)
            self.via1(drain, track)
            drains.append(drain)
            gate_track = GATE_NEAR if near else GATE_FAR
            self.strap(gate, IN_EDGE + HEAD, gate_track + 0.16)
            self.via1(gate, gate_track)
            gates.append(gate)
        first, last = self.island_x[0], self.island_x[-1] + 2 * IN_STRIP + IN_L
        cover(self.d, "pfet_01v8_lvt", db.DBox(first, ROW_Y, last, IN_EDGE), well=False)
        self.d.box("met1", first + IN_STRIP / 2 - STRAP, TAIL_BUS[0], self.core_gate - 0.09, TAIL_BUS[1])

        # channel tracks; the far track of the xp side reaches one joiner pitch further left,
        # so both far tracks have one length
        self.track(NEAR, drains[0] - 0.16, self.core_x + ROW_STRIP / 2 + 0.16)
        far_start = drains[1] - 0.16 - (0 if top else STACK_PITCH)
        self.track(FAR, far_start, (self.xn_join if top else self.xp_join) + 0.16)

        # gate tracks: inp near above and far below; inn's one pitch longer on the right, as its riser is
        # one pitch further right
        inp_tracks = GATE_NEAR if top else GATE_FAR
        for y in (GATE_NEAR, GATE_FAR):
            mine = y == inp_tracks
            start = (self.inp_x if mine else self.inn_x) - 0.16
            self.track(y, start, gates[-1] + 0.16 + (0 if mine else STACK_PITCH))

        # tail device: drain to the tail bus, source to the supply, gate on the strobe_b bus
        tail_left = self.core_gate - 0.075 - IN_STRIP
        (drain, source), (gate,) = self.row(tail_left, TAIL_Y, "pfet_01v8", TAIL_W, SMALL_L, IN_STRIP,
                                            ["tail", "strobe_b", "vdd"], "bottom")
        self.strap(drain, TAIL_Y, TAIL_BUS[1])
        self.strap(source, TAIL_Y, VDD_BUS[1])
        self.via1(gate, STROBE_BUS)
        self.via2(gate, STROBE_BUS)
        self.d.box("met3", gate - 0.165, STROBE_BUS - 0.2, self.inv_p + 0.22 + 0.15, STROBE_BUS + 0.2)

        # cross-coupled PMOS: source xp, drain outn, gate outp
        (source, drain), (gate,) = self.row(tail_left, CORE_Y, "pfet_01v8", P_W, SMALL_L, IN_STRIP,
                                            [own, outs[0], outs[1]], "top")
        self.strap(source, NEAR - 0.16, CORE_Y)
        self.via1(source, NEAR)
        self.strap(drain, DRAIN_BUS - 0.16, CORE_Y)
        self.via1(drain, DRAIN_BUS)
        self.via1(gate, GATE_BUS)
        outn_start, outp_gate = drain, gate

        # reset xp, cross-coupled NMOS, reset outn
        strips, centres = self.row(self.core_x, CORE_Y, "nfet_01v8", N_W, SMALL_L, ROW_STRIP,
                                   [own, "strobe_b", "vss", outs[0], outs[1], "strobe_b", "vss"], "top")
        self.strap(strips[0], NEAR - 0.16, CORE_Y)
        self.via1(strips[0], NEAR)
        for centre in (strips[1], strips[3]):
            self.strap(centre, 0, CORE_Y)
        self.strap(strips[2], DRAIN_BUS - 0.16, CORE_Y)
        self.via1(strips[2], DRAIN_BUS)
        for centre in (centres[0], centres[2]):
            self.strap(centre, CORE_Y + N_W + HEAD, STROBE_BUS + 0.16)
            self.via1(centre, STROBE_BUS)
            self.via2(centre, STROBE_BUS)
        self.strap(centres[1], CORE_Y + N_W + HEAD, GATE_BUS + 0.16)
        self.via1(centres[1], GATE_BUS)
        self.track(DRAIN_BUS, outn_start - 0.16, self.link_x + 0.14)
        self.track(GATE_BUS, outp_gate - 0.16, centres[1] + 0.16)
        self.riser(self.link_x, DRAIN_BUS, OUTN_GATE)

        # NOR of outn and qb: NMOS in parallel, PMOS in series
        out, qb = ("out", "qb") if top else ("qb", "out")
        strips, n_gates = self.row(self.nor_n_x, CORE_Y, "nfet_01v8", N_W, SMALL_L, ROW_STRIP,
                                   ["vss", outs[1], out, qb, "vss"], "top")
        for centre in (strips[0], strips[2]):
            self.strap(centre, 0, CORE_Y)
        self.strap(strips[1], DRAIN_BUS - 0.16, CORE_Y)
        self.via1(strips[1], DRAIN_BUS)
        out_start = strips[1]
        strips, p_gates = self.row(self.nor_p_x, CORE_Y, "pfet_01v8", P_W, SMALL_L, ROW_STRIP,
                                   ["vdd", outs[1], None, qb, out], "top")
        self.strap(strips[0], 0, CORE_Y)
        self.strap(strips[2], DRAIN_BUS - 0.16, CORE_Y)
        self.via1(strips[2], DRAIN_BUS)
        for centre, edge in ((n_gates[0], CORE_Y + N_W), (p_gates[0], CORE_Y + P_W)):
            self.strap(centre, edge + HEAD, OUTN_GATE + 0.16)
            self.via1(centre, OUTN_GATE)
        for centre, edge in ((n_gates[1], CORE_Y + N_W), (p_gates[1], CORE_Y + P_W)):
            self.strap(centre, edge + HEAD, QB_GATE + 0.16)
            self.via1(centre, QB_GATE)
        self.track(OUTN_GATE, self.link_x - 0.14, p_gates[0] + 0.16)
        # both buses of both halves over both risers
        self.track(DRAIN_BUS, out_start - 0.16, self.out_x + 0.14)
        self.track(QB_GATE, n_gates[1] - 0.16, self.out_x + 0.14)

        # supply rail over the n-tap along the outer edge and down the well's left edge
        tap_y = (VDD_BUS[0] + VDD_BUS[1]) / 2
        tap_strip(self.d, db.DBox(0.2, tap_y - TAP_HALF, self.well_right - 0.2, tap_y + TAP_HALF), "n")
        tap_strip(self.d, db.DBox(0.2, 0, 0.2 + 2 * TAP_HALF, tap_y - TAP_HALF), "n")
        for x in self.guards:
            self.strap(x, 0, VDD_BUS[1])
        self.d.box("met1", 0, VDD_BUS[0], self.vdd_x + 0.2, VDD_BUS[1])
        self.d.mirror = False

    # what crosses the axis
    def crossings(self):
        # xp joins its two channel tracks, crossing xn's far track; xn likewise
        for x, low, high in ((self.xp_join, -FAR, NEAR), (self.xn_join, -NEAR, FAR)):
            self.strap(x, low - 0.16, high + 0.16)
            self.via1(x, low)
            self.via1(x, high)
        # gate risers, also the ports
        for x, low, high, name in ((self.inp_x, -GATE_FAR, GATE_NEAR, "inp"), (self.inn_x, -GATE_NEAR, GATE_FAR, "inn")):
            self.strap(x, low - 0.16, high + 0.16)
            self.via1(x, low)
            self.via1(x, high)
            self.d.label("met1", name, x, 0)
        # cross-coupling: each drain bus up or down to the other side's gate bus; both risers of
        # a pair run the whole height, so each has the other's length and neighbours
        for x, vias, reach in ((self.outp_x, (-DRAIN_BUS, GATE_BUS), GATE_BUS), (self.outn_x, (-GATE_BUS, DRAIN_BUS), GATE_BUS),
                               (self.qb_x, (-DRAIN_BUS, QB_GATE), QB_GATE), (self.out_x, (-QB_GATE, DRAIN_BUS), QB_GATE)):
            self.d.box("met3", x - 0.15, -reach - 0.165, x + 0.15, reach + 0.165)
            for y in vias:
                self.via2(x, y)
        for x, reach in zip(self.shields, (GATE_BUS, GATE_BUS, QB_GATE, QB_GATE)):
            self.d.box("met3", x - 0.15, -reach - 0.165, x + 0.15, reach + 0.165)
            self.via2(x, 0)
        for x in self.shields[:2]:
            self.via1(x, 0)
        self.d.label("met2", "out", self.out_x - 0.3, DRAIN_BUS)
        self.d.box("met1", self.tail_x - 0.15, -TAIL_BUS[1], self.tail_x + 0.15, TAIL_BUS[1])
        self.d.box("met1", self.vdd_x - 0.2, -VDD_BUS[1], self.vdd_x + 0.2, VDD_BUS[1])
        self.d.label("met1", "vdd", 0.5, (VDD_BUS[0] + VDD_BUS[1]) / 2)

    def axis(self):
        # ground rail and p-tap under the NMOS, supply rail and n-tap under the NOR PMOS
        tap_strip(self.d, db.DBox(self.core_x, -TAP_HALF, self.nor_n_right, TAP_HALF), "p")
        self.d.box("met1", self.shields[0] - STRAP, -AXIS_HALF, self.nor_n_right, AXIS_HALF)
        self.d.label("met1", "vss", self.core_x + 0.5, 0)
        tap_strip(self.d, db.DBox(self.well2_left + 0.2, -TAP_HALF, self.inv_p - 0.365 - 0.3, TAP_HALF), "n")
        self.d.box("met1", self.well2_left + 0.2, -AXIS_HALF, self.inv_p - 0.22, AXIS_HALF)
        # ground on to the strobe inverter's NMOS
        self.via1(self.nor_n_right - 0.3, 0)
        self.track(0, self.nor_n_right - 0.46, self.inv_n + 0.22 + 0.16)
        self.via1(self.inv_n + 0.22, 0)

    def inverter(self):
        # strobe inverter on the axis: PMOS source on the supply rail, drains joined on met1
        p_left, n_left = self.inv_p - 0.365, self.inv_n - 0.365
        (_, p_drain), (p_gate,) = self.row(p_left, -P_W / 2, "pfet_01v8", P_W, SMALL_L, IN_STRIP,
                                           ["vdd", "strobe", "strobe_b"], "top")
        (n_drain, _), (n_gate,) = self.row(n_left, -N_W / 2, "nfet_01v8", N_W, SMALL_L, IN_STRIP,
                                           ["strobe_b", "strobe", "vss"], "top")
        self.d.box("met1", p_drain - STRAP, -STRAP, n_drain + STRAP, STRAP)
        self.via1(p_drain, 0.6)
        self.via2(p_drain, 0.6)
        self.d.box("met3", p_drain - 0.15, -STROBE_BUS - 0.2, p_drain + 0.15, STROBE_BUS + 0.2)
        self.d.box("met1", p_gate - STRAP, P_W / 2 + 0.21, n_gate + STRAP, P_W / 2 + 0.47)
        self.strap(n_gate, N_W / 2 + HEAD, P_W / 2 + 0.47)
        self.d.label("met1", "strobe", (p_gate + n_gate) / 2, P_W / 2 + 0.34)

    def wells(self):
        self.d.box("nwell", 0, -TOP, self.well_right, TOP)
        edge = CORE_Y + P_W + WELL + 0.12
        self.d.box("nwell", self.well2_left, -edge, self.well2_right, edge)

    def ring(self):
        # p-tap ring on vss round the cell, joined to the strobe inverter's NMOS source
        inner = db.DBox(-RING_GAP, -(TOP + RING_GAP), self.right, TOP + RING_GAP)
        _, (_, _, _, right) = tap_ring(self.d, inner, "p")
        self.d.box("met1", self.inv_n + 0.22 - STRAP, -AXIS_HALF, right.right, AXIS_HALF)

    def draw(self):
        self.place()
        self.half(1)
        self.half(-1)
        self.crossings()
        self.axis()
        self.inverter()
        self.wells()
        self.ring()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args()
    cell = Strongarm()
    cell.draw()
    cell.d.save(args.gds)


if __name__ == "__main__":
    main()
