#!/usr/bin/env python3
"""Layout of sitar_core: common-centroid input pair, mirrored samplers, C_H array."""

import argparse
import os

import klayout.db as db

# device sizes, as in ip/sitar_core.sp
EMITTERS = 4                  # npn13G2 Nx of every core device
Q1_HALF = EMITTERS // 2       # emitters in each half of Q1P and Q1N
CH_UNITS = 4                  # unit capacitors per hold node
CH_UNIT = 5.35                # um, four units give the 175 fF of one 10.75 um plate
CED = 3.37                    # um
RC = (8.0, 1.27)              # rppd w, l in um
RB = (4.0, 0.885)
RE = (14.0, 0.54)
RED = (2.0, 0.58)

# kit npn13G2 cell: one emitter, rings shared at this pitch
PITCH_X = 5.8
PITCH_Y = 6.21
C_Y, B_Y = 1.14, -1.13        # collector and base strip centres, emitter at 0

# floorplan
ROW_Y = {name: index * PITCH_Y for index, name in enumerate(["Q3", "QC", "QD", "Q5", "Q4"])}
Q1_Y = -14.0
INP_Y, TPP_Y = -18.4, -20.6   # input and tail lines below the pair, kept apart
TIE_X = EMITTERS * PITCH_X    # outer ring of the sampler block
COLUMN_X = TIE_X + 1.8        # inner edge of the resistor columns
HP_Y, HN_Y = 29.3, 30.7       # hold lines under the C_H array
CH_Y = 32.7                   # bottom edge of the MIM units

LAYERS = dict(
    activ=(1, 0), psd=(14, 0), cont=(6, 0), poly=(5, 0), salblock=(28, 0),
    polyres=(128, 0), extblock=(111, 0), heatres=(52, 0),
    m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0),
    m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
    mim=(36, 0), vmim=(129, 0),
)
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["v1", "v2", "v3", "v4"]


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.read(os.path.join(os.environ["PDK_ROOT"],
                                      "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.top = self.layout.create_cell("sitar_core")
        self.npn = self.layout.cell("npn13G2").cell_index()
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.resistors = {}

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layer[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def vline(self, layer, x, y1, y2, width=0.3):
        self.box(layer, x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2)

    def hline(self, layer, y, x1, x2, width=0.3):
        self.box(layer, min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)

    def via(self, x, y, low, high, pad=0):
        """Cuts from metal low to metal high (1 to 5). pad = +1 or -1 stretches the
        Metal2 pad away from an emitter strip when the stack starts on a strip."""
        for level in range(low, high):
            self.box(CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(low, high + 1):
            if level == 1 and pad:
                continue
            if level == 2 and pad:
                reach = (y - 0.1, y + 0.5) if pad > 0 else (y - 0.5, y + 0.1)
                self.box("m2", x - 0.145, reach[0], x + 0.145, reach[1])
            else:
                self.box(METALS[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # devices

    def cells(self, xs, y):
        for x in xs:
            self.top.insert(db.DCellInstArray(self.npn, db.DTrans(x, y)))

    def strips(self, xs, y, collector=True, base=True, emitter=True):
        """Joins parallel one-emitter cells: collector and base on Metal1, emitter on Metal2."""
        left, right = min(xs), max(xs)
        if collector:
            self.box("m1", left - 0.975, y + 1.02, right + 0.975, y + 1.26)
        if base:
            self.box("m1", left - 0.925, y - 1.25, right + 0.925, y - 1.01)
        if emitter:
            # a narrow bridge between the cells' own emitter plates keeps the fast nodes light
            self.box("m2", left - 0.925, y - 0.2, right + 0.925, y + 0.2)

    def rppd_cell(self, w, l):
        """The kit PCell's rppd with b = 0, body w by l from the origin, heads below and above."""
        if (w, l) in self.resistors:
            return self.resistors[(w, l)]
        cell = self.layout.create_cell(f"rppd_{w:g}_{l:g}".replace(".", "p"))
        self.resistors[(w, l)] = cell
        for layer, box in [
            ("poly", (0, -0.43, w, l + 0.43)), ("polyres", (0, 0, w, l)),
            ("heatres", (0, 0, w, l)), ("salblock", (-0.2, 0, w + 0.2, l)),
            ("psd", (-0.18, -0.61, w + 0.18, l + 0.61)), ("extblock", (-0.18, -0.61, w + 0.18, l + 0.61)),
            ("extblock", (-0.2, 0, w + 0.2, l)),
            ("cont", (0.07, -0.36, w - 0.07, -0.2)), ("cont", (0.07, l + 0.2, w - 0.07, l + 0.36)),
            ("m1", (0.02, -0.43, w - 0.02, -0.13)), ("m1", (0.02, l + 0.13, w - 0.02, l + 0.43)),
        ]:
            self.box(layer, *box, cell=cell)
        cell.shapes(self.layer["heatres"]).insert(db.DText("rppd", db.DTrans(w / 2, l / 2)))
        return cell

    def resistor(self, size, trans):
        """Places an rppd and returns the centres of its low and high heads."""
        w, l = size
        cell = self.rppd_cell(w, l)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans * db.DPoint(w / 2, -0.28), trans * db.DPoint(w / 2, l + 0.28)

    def mim(self, x, y, size, bottom_plate=True):
        """cap_cmim from its lower left MIM corner; the top plate is left to the caller's tab."""
        self.box("mim", x, y, x + size, y + size)
        if bottom_plate:
            self.box("m5", x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)
        count = int((size - 1.15 - 0.42) / 1.26) + 1
        start = (size - (count - 1) * 1.26 - 0.42) / 2
        for i in range(count):
            for j in range(count):
                cx, cy = x + start + i * 1.26, y + start + j * 1.26
                self.box("vmim", cx, cy, cx + 0.42, cy + 0.42)
        edge = start - 0.42
        self.box("tm1", x + edge, y + edge, x + size - edge, y + size - edge)
        return edge

    def top_via(self, x, y):
        """TopVia1 from an M5 island to Metal4 below and TopMetal1 above."""
        self.box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        self.box("tm1", x - 0.82, y - 0.63, x + 0.82, y + 0.63)

    def ties(self, x1, x2, y, vertical=False):
        """Substrate contacts along a ring segment, with their Metal1."""
        length = abs(x2 - x1)
        count = int((length - 0.3) / 0.8) + 1
        for i in range(count):
            c = min(x1, x2) + 0.15 + i * 0.8 + (length - 0.3 - (count - 1) * 0.8) / 2
            if vertical:
                self.box("cont", y - 0.08, c - 0.08, y + 0.08, c + 0.08)
            else:
                self.box("cont", c - 0.08, y - 0.08, c + 0.08, y + 0.08)
        if vertical:
            self.box("m1", y - 0.15, min(x1, x2), y + 0.15, max(x1, x2))
        else:
            self.box("m1", min(x1, x2), y - 0.15, max(x1, x2), y + 0.15)

    def side_ties(self, x, rows):
        """Ties on the vertical ring segment beside each row, with one Metal1 bar."""
        for y in rows:
            self.ties(y - 2.4, y + 2.85, x, vertical=True)
        self.box("m1", x - 0.15, rows[0] - 2.88, x + 0.15, rows[-1] + 3.33)

    # blocks

    def input_pair(self):
        y = Q1_Y
        cells = [(i + 0.5) * PITCH_X for i in range(2 * Q1_HALF + 1)]
        inner = cells[:Q1_HALF]
        outer = cells[Q1_HALF:2 * Q1_HALF]
        dummy = cells[-1]

        # ABBA: Q1N halves in the middle, Q1P halves outside
        self.cells([-x for x in inner] + inner, y)
        self.strips([-x for x in inner] + inner, y)
        for side in (-1, 1):
            self.cells([side * x for x in outer] + [side * dummy], y)
            self.strips([side * x for x in outer], y)
            self.box("m1", side * (dummy - 0.975), y + 1.02, side * (dummy + 3.1), y + 1.26)
            self.box("m1", side * (dummy - 0.925), y - 1.25, side * (dummy + 3.1), y - 1.01)
            self.box("m1", side * dummy, y - 0.15, side * (dummy + 3.1), y + 0.15)

        # collectors, bases and emitters
        self.via(-6.0, y + C_Y, 1, 3, pad=1)
        for side in (-1, 1):
            self.via(side * 17.0, y + C_Y, 1, 3, pad=1)
            self.vline("m3", side * 17.0, y + C_Y, -9.6)
            self.via(side * 17.0, -9.6, 3, 4)
            self.via(side * 17.5, y + B_Y, 1, 3, pad=-1)
            self.vline("m3", side * 17.5, y + B_Y, INP_Y)
            self.via(side * 17.5, INP_Y, 3, 4)
            self.via(side * 15.5, y, 2, 3)
            self.vline("m3", side * 15.5, y, TPP_Y)
            self.via(side * 15.5, TPP_Y, 3, 4)
        self.hline("m4", INP_Y, -17.5, 17.5)
        self.hline("m4", TPP_Y, -15.5, 15.5)
        self.label("m4", "INP", 0, INP_Y)
        self.label("m1", "INN", -4.0, y + B_Y)
        self.label("m4", "TPP", -8.0, TPP_Y)

        # substrate ties
        edge = dummy + 2.9
        self.ties(-edge - 0.25, edge + 0.25, y + 3.33)
        self.ties(-edge - 0.25, edge + 0.25, y - 2.88)
        for x in (-edge, edge):
            self.side_ties(x, [y])

    def degeneration(self):
        # R_ED: TPN on top, TPP below
        w, l = RED
        low, high = self.resistor(RED, db.DTrans(-w / 2, -22.0))
        self.via(0.0, high.y, 1, 3)
        self.via(0.7, low.y, 1, 3)
        self.vline("m3", 0.7, low.y, TPP_Y)
        self.via(0.7, TPP_Y, 3, 4)

        # TPN from the middle emitters down to R_ED and the C_ED bottom plate
        self.via(0.0, Q1_Y, 2, 3)
        self.vline("m3", 0.0, Q1_Y, -24.3)
        self.via(0.0, -24.3, 3, 5)
        self.label("m3", "TPN", 0.0, -17.5)

        # C_ED: bottom plate TPN, top plate TPP through a tab
        x0, y0 = -CED / 2, -28.0
        edge = self.mim(x0, y0, CED)
        self.top_via(0.0, -23.0)
        self.box("tm1", -0.82, y0 + CED - edge - 0.1, 0.82, -22.37)
        self.via(0.0, -23.0, 4, 5)
        self.vline("m4", 0.0, -23.0, TPP_Y)

    def load_resistors(self):
        # R_C in the channel: X below, VCC above
        riser = COLUMN_X + 4.0
        for side in (-1, 1):
            low, high = self.resistor(RC, db.DTrans(side * 8.0 - RC[0] / 2, -7.0))
            self.via(side * 6.0, low.y, 1, 3)
            for dx in (-3.0, -1.0, 1.0, 3.0):
                self.via(high.x + dx, high.y, 1, 2)
        self.hline("m2", high.y, -11.8, 11.8)
        self.vline("m3", -6.0, Q1_Y + C_Y, low.y)
        self.via(-6.0, -8.0, 3, 4)
        self.hline("m4", -8.0, -riser, -6.0)
        self.vline("m3", 6.0, -9.6, low.y)
        self.via(6.0, -9.6, 3, 4)
        self.hline("m4", -9.6, -17.0, riser)
        self.via(-riser, -8.0, 3, 4)
        self.via(riser, -9.6, 3, 4)
        return high.y

    def sampler_rows(self):
        cells = [(i + 0.5) * PITCH_X for i in range(EMITTERS)]
        left = [-x for x in cells]
        both = left + cells
        # QD row: left holds QDN (base HN, emitter BP), right QDP (base HP, emitter BN)
        shared_base = {"Q3": True, "QC": True, "QD": False, "Q5": False, "Q4": True}
        shared_collector = {"Q3": False, "QC": False, "QD": True, "Q5": True, "Q4": False}
        for name, y in ROW_Y.items():
            self.cells(both, y)
            self.strips(both, y, collector=shared_collector[name], base=shared_base[name], emitter=False)
            for side in (left, cells):
                self.strips(side, y, collector=not shared_collector[name], base=not shared_base[name])
        self.label("m1", "CKH", 0.0, ROW_Y["Q3"] + B_Y)
        self.label("m1", "CASB", 0.0, ROW_Y["QC"] + B_Y)
        self.label("m1", "CKT", 0.0, ROW_Y["Q4"] + B_Y)

        for side in (-1, 1):
            # Y: cascode emitter to hold switch collector
            self.via(side * 12.0, ROW_Y["Q3"] + C_Y, 1, 3, pad=1)
            self.via(side * 12.0, ROW_Y["QC"], 2, 3)
            self.vline("m3", side * 12.0, ROW_Y["Q3"] + C_Y, ROW_Y["QC"])

            # B: cascode collector, C_FF emitter and follower base, at the outer end
            x = side * (TIE_X - 2.3)
            self.via(x, ROW_Y["QC"] + C_Y, 1, 3, pad=1)
            self.via(x, ROW_Y["QD"], 2, 3)
            self.via(x, ROW_Y["Q5"] + B_Y, 1, 3, pad=-1)
            self.vline("m3", x, ROW_Y["QC"] + C_Y, ROW_Y["Q5"] + B_Y)

            # H: follower emitter to track switch collector, near the centre line
            x = side * 3.4
            hold_y = HP_Y if side < 0 else HN_Y
            self.via(x, ROW_Y["Q5"], 2, 3)
            self.via(x, ROW_Y["Q4"] + C_Y, 1, 3, pad=1)
            self.vline("m3", x, ROW_Y["Q5"], hold_y)
            self.via(x, hold_y, 3, 4)

            # down to the C_FF base on the other side
            x = -side * 2.3
            self.via(x, hold_y, 3, 4)
            self.vline("m3", x, hold_y, ROW_Y["QD"] + B_Y)
            self.via(x, ROW_Y["QD"] + B_Y, 1, 3, pad=-1)

        self.label("m4", "HP", -12.0, HP_Y)
        self.label("m4", "HN", -12.0, HN_Y)

        # substrate ties on the rings between rows and at both ends
        rows = list(ROW_Y.values())
        for y in [rows[0] - 2.88] + [r + 3.33 for r in rows]:
            self.ties(-TIE_X - 0.25, TIE_X + 0.25, y)
        for x in (-TIE_X, TIE_X):
            self.side_ties(x, [Q1_Y] + rows)
            self.box("m1", x - 0.15, Q1_Y - 2.88, x + 0.15, rows[-1] + 3.33)
        self.label("m1", "VEE", -TIE_X, rows[2] + 3.33)

    def outer_columns(self):
        """Emitter resistors and R_B beside the sampler rows, mirrored."""
        for side, ts in ((-1, "TSP"), (1, "TSN")):
            inner = side * COLUMN_X
            rot = db.DTrans.R90 if side < 0 else db.DTrans.R270
            heads = {}
            for name, size, yc in (("RE3", RE, ROW_Y["Q3"]), ("RB", RB, ROW_Y["QD"]), ("RE4", RE, 24.0)):
                w, l = size
                # low head lands 0.43 um inside the inner edge
                dy = yc - w / 2 if side < 0 else yc + w / 2
                trans = db.DTrans(inner + side * 0.43, dy) * db.DTrans(rot)
                heads[name] = self.resistor(size, trans)

            # emitters and B on Metal2, straight out of the rows
            for name, y in (("RE3", ROW_Y["Q3"]), ("RB", ROW_Y["QD"]), ("RE4", ROW_Y["Q4"])):
                head = heads[name][0]
                self.hline("m2", y, side * (TIE_X - 2.2), head.x, width=0.4)
                self.via(head.x, y, 1, 2)

            # tail line joining the emitter resistors
            ts_x = side * (COLUMN_X + 3.0)
            for name in ("RE3", "RE4"):
                far = heads[name][1]
                self.hline("m1", far.y, far.x, ts_x)
                self.via(ts_x, far.y, 1, 2)
            self.vline("m2", ts_x, heads["RE3"][1].y, heads["RE4"][1].y)
            self.label("m2", ts, ts_x, ROW_Y["QC"])

            # X riser to R_B
            far = heads["RB"][1]
            x = side * (COLUMN_X + 4.0)
            self.hline("m1", far.y, far.x, x)
            self.via(x, far.y, 1, 3)
            self.vline("m3", x, -8.0 if side < 0 else -9.6, far.y)

    def supply(self, rc_top):
        """VCC up the centre line: R_C heads, follower and C_FF collectors, C_H plate."""
        top = CH_Y - 0.3
        self.vline("m3", 0.0, rc_top, top, width=1.2)
        self.via(0.0, rc_top, 2, 3)
        for name in ("QD", "Q5"):
            for dx in (-0.3, 0.3):
                self.via(dx, ROW_Y[name] + C_Y, 1, 3, pad=1)
        for dx in (-0.35, 0.35):
            self.via(dx, top, 3, 5)
        self.label("m3", "VCC", 0.0, -4.5)

    def hold_caps(self):
        """Unit C_H in one row, P N P N N P N P, sharing one VCC bottom plate."""
        pitch = CH_UNIT + 1.8
        count = 2 * CH_UNITS
        centres = [(i - (count - 1) / 2) * pitch for i in range(count)]
        half = ["HP" if i % 2 == 0 else "HN" for i in range(CH_UNITS)]
        nets = half + half[::-1]
        self.box("m5", centres[0] - CH_UNIT / 2 - 0.6, CH_Y - 0.6,
                 centres[-1] + CH_UNIT / 2 + 0.6, CH_Y + CH_UNIT + 0.6)
        for x, net in zip(centres, nets):
            edge = self.mim(x - CH_UNIT / 2, CH_Y, CH_UNIT, bottom_plate=False)
            island = CH_Y - 0.6 - 0.6 - 0.31
            self.top_via(x, island)
            self.box("tm1", x - 0.82, island, x + 0.82, CH_Y + edge + 0.1)
            if net == "HP":
                self.box("m5", x - 0.31, HP_Y - 0.2, x + 0.31, island)
                self.via(x, HP_Y, 4, 5)
            else:
                self.via(x, island, 4, 5)
                self.vline("m4", x, island, HN_Y, width=0.4)
        p = [x for x, net in zip(centres, nets) if net == "HP"]
        n = [x for x, net in zip(centres, nets) if net == "HN"]
        self.hline("m4", HP_Y, min(p), max(p))
        self.hline("m4", HN_Y, min(n), max(n))

    def build(self):
        self.input_pair()
        self.degeneration()
        rc_top = self.load_resistors()
        self.sampler_rows()
        self.outer_columns()
        self.supply(rc_top)
        self.hold_caps()
        used = {self.top.cell_index()} | set(self.top.called_cells())
        self.layout.delete_cells([c.cell_index() for c in self.layout.each_cell()
                                  if c.cell_index() not in used])
        return self.layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/sitar_core.gds")
    args = parser.parse_args()
    layout = Core().build()
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    layout.write(args.out)


if __name__ == "__main__":
    main()
