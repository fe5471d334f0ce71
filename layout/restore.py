# restore layout: the NAND2 (in, sleepb) and three tapered inverters of cells/restore.spice,
# one row of the kit's PCells (library SG13_dev) placed and wired with klayout.db.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/restore.py
# (make layout). Writes build/gds/restore.gds (generated, not committed).
#
# Plan: one row, PMOS over NMOS, the four stages left to right, the in pad at the left:
#   | in | stage 1 NAND2 (column FE) | stage 2 (G) | stage 3 | stage 4 (out) |
# Stage 1 and stage 2 are drawn as ring_core's ring_dummy (layout/ring_core.py), the load
# that stands on p0..p5: the NAND2 as a two-finger PMOS (strips vdda n1 vdda) over a
# two-finger NMOS (strips n1 m vss), finger 0 in, finger 1 sleepb (contact above the PMOS,
# on the sleepb line), the same gap (1.4 um) and contact rows. in reaches finger 0 on a
# poly bar in the gap, as in ring_core. Each stage's output strip crosses the gap on Metal1
# and runs on the lower contact row to the next stage's gate pad. Sources go straight to the
# vdda / vss rails (Metal1) with the well and substrate ties; sleepb is a Metal2 line.
# Ports labelled in the top cell: in, out, vdda, vss (Metal1), sleepb (Metal2).
import os
import sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# --- device sizes: the one table to edit (cells/restore.spice) ---------------------------
# name: (kind, w, l, ng)
SIZES = {
    "pa": ("pmos", "0.3u", "0.13u", 1),   # xpa NAND2 PMOS, gate in
    "pb": ("pmos", "0.3u", "0.13u", 1),   # xpb NAND2 PMOS, gate sleepb
    "na": ("nmos", "0.3u", "0.13u", 1),   # xna NAND2 NMOS, gate in (n1 -> m)
    "nb": ("nmos", "0.3u", "0.13u", 1),   # xnb NAND2 NMOS, gate sleepb (m -> vss)
    "p2": ("pmos", "0.6u", "0.13u", 1),   # xp2 stage 2
    "n2": ("nmos", "0.3u", "0.13u", 1),   # xn2
    "p3": ("pmos", "1.2u", "0.13u", 1),   # xp3 stage 3, taper x2
    "n3": ("nmos", "0.6u", "0.13u", 1),   # xn3
    "p4": ("pmos", "2.4u", "0.13u", 2),   # xp4 stage 4, taper x2, drives out
    "n4": ("nmos", "1.2u", "0.13u", 1),   # xn4
}
for k, (kind, w, l, ng) in SIZES.items():   # IHP PCell trap: fingers >= 0.3 um, on 10 nm
    fw = round(float(w[:-1]) / ng * 1000)
    assert fw >= 300 and fw % 10 == 0, f"{k}: finger width {fw} nm"
assert SIZES["p4"][3] == 2 and SIZES["n4"][3] == 1, "stage 4 is drawn as 2-finger P over 1-finger N"

from sg13 import L, box, gate_pad, ly, pcell, via   # layout, layer map and drawing helpers

class Dev:
    """A placed PCell: strips (Metal1 x ranges), gates (poly x ranges), active y0..y1."""
    def __init__(self, cell, x, y, top=False, size=None, key=None):
        kind, w, l, ng = size or SIZES[key]
        c = pcell(kind, w=w, l=l, ng=ng)
        a = c.dbbox_per_layer(L["act"])
        t = db.DTrans(x, y - a.height() if top else y)
        cell.insert(db.DCellInstArray(c.cell_index(), t))
        def get(layer):
            out = {}
            for s in c.begin_shapes_rec(L[layer]).each():
                b = s.shape().dbbox().transformed(s.dtrans()).transformed(t)
                out[round(b.center().x, 3)] = b
            return [out[k] for k in sorted(out)]
        self.strips, self.gates = get("m1"), get("poly")
        ab = a.transformed(t)
        self.x0, self.x1, self.y0, self.y1, self.w = ab.left, ab.right, ab.bottom, ab.top, ab.width()
        self.L, self.R, self.g = self.strips[0], self.strips[-1], self.gates[0]

def vbar(cell, s, y0, y1):   # a strip's x range on Metal1, from y0 to y1
    box(cell, "m1", s.left, y0, s.right, y1)

def nand_pair(p, q):
    """Two one-finger devices of a NAND2 side as one two-finger PCell (the middle strip is
    their common node; the two gate fingers stay apart, so LVS sees the two devices)."""
    kind, w, l, ng = SIZES[p]
    assert SIZES[q] == SIZES[p], f"{p} and {q} are drawn as one two-finger device"
    return (kind, f"{2 * float(w[:-1]):g}u", l, 2)

# --- vertical plan (um); y = 0 is the top of the NMOS devices (as ring_core) --------------
GAP_SP = 0.21                 # active to active between columns
YP = 1.40                     # bottom of the PMOS devices (ring_core's gap)
Y_A = 0.40                    # contact row in the gap: gate pads, stage-to-stage bars
Y_PB = 0.10, 0.30             # the in poly bar (y0, y1), as ring_core's
Y_SLB = YP + 1.25             # sleepb line (Metal2) and contact, as ring_core's
Y_P4B = 0.85, 1.05            # poly bar joining stage 4's two PMOS fingers
hP = max(float(w[:-1]) / ng for k, (kind, w, l, ng) in SIZES.items() if kind == "pmos")
hN = max(float(w[:-1]) / ng for k, (kind, w, l, ng) in SIZES.items() if kind == "nmos")
Y_VDDA = max(YP + hP, Y_SLB + 0.18) + 0.35    # vdda rail bottom (ntap row on it)
Y_VSS = -hN - 0.55                           # vss rail top (ptap row on it)
RAIL = 0.78

top = ly.create_cell("restore")
c = top
X_IN = 0.6                    # the in contact, left of the NAND2
x = X_IN + 0.45
P = Dev(c, x, YP, size=nand_pair("pa", "pb"))
N = Dev(c, x, 0.0, top=True, size=nand_pair("na", "nb"))
x += max(P.w, N.w) + GAP_SP
p2 = Dev(c, x, YP, key="p2"); n2 = Dev(c, x, 0.0, top=True, key="n2")
x += max(p2.w, n2.w) + GAP_SP
p3 = Dev(c, x, YP, key="p3"); n3 = Dev(c, x, 0.0, top=True, key="n3")
x += max(p3.w, n3.w) + GAP_SP
p4 = Dev(c, x, YP, key="p4"); n4 = Dev(c, x, 0.0, top=True, key="n4")
x += max(p4.w, n4.w)
assert abs(n4.R.center().x - p4.strips[1].center().x) < 1e-3, "stage 4: N drain under P drain"
X_END = x + 0.6

# stage 1, the NAND2 (ring_dummy's column FE)
for gp, gn in zip(P.gates, N.gates):          # in and sleepb fingers across the gap
    box(c, "poly", gn.left, gn.top, gn.right, gp.bottom)
gate_pad(c, P.gates[1], Y_SLB, P.strips[1].center().x)   # sleepb, clear of finger 0
via(c, P.strips[1].center().x, Y_SLB)
box(c, "poly", X_IN - 0.15, Y_PB[0], P.gates[0].right, Y_PB[1])   # in: poly bar to finger 0
box(c, "poly", X_IN - 0.15, Y_PB[0], X_IN + 0.15, Y_A + 0.15)
box(c, "cont", X_IN - 0.08, Y_A - 0.08, X_IN + 0.08, Y_A + 0.08)
box(c, "m1", X_IN - 0.13, Y_A - 0.18, X_IN + 0.13, Y_A + 0.18)
vbar(c, P.strips[1], Y_A - 0.08, YP)                                   # n1 down
vbar(c, N.strips[0], 0, Y_A + 0.08)                                    # n1 up
xm = N.strips[1].center().x                                            # m: M1.d
box(c, "m1", xm - 0.13, N.strips[1].bottom - 0.05, xm + 0.13, N.strips[1].top + 0.05)

# stages 2 to 4: shared gate poly across the gap, pad on the contact row under the source
# strip; the previous output on Metal1 along the row to it
prev = N.strips[0]
for p, n in ((p2, n2), (p3, n3), (p4, n4)):
    box(c, "poly", n.g.left, n.g.top, n.g.right, p.g.bottom)
    gate_pad(c, p.g, Y_A, p.L.center().x)
    box(c, "m1", prev.left, Y_A - 0.08, p.L.center().x + 0.13, Y_A + 0.08)
    prev = p.R if p is not p4 else p4.strips[1]
    vbar(c, prev, 0, YP)                      # the output across the gap
box(c, "poly", p4.gates[0].left, Y_P4B[0], p4.gates[1].right, Y_P4B[1])
box(c, "poly", p4.gates[1].left, Y_P4B[0], p4.gates[1].right, p4.gates[1].bottom)

# sources to the rails
for s in (P.strips[0], P.strips[2], p2.L, p3.L, p4.strips[0], p4.strips[2]):
    vbar(c, s, s.bottom, Y_VDDA + 0.01)
for s in (N.strips[2], n2.L, n3.L, n4.L):
    vbar(c, s, Y_VSS - 0.01, s.top)

# vdda / vss rails with the well and substrate ties
box(c, "m1", 0, Y_VDDA, X_END, Y_VDDA + RAIL)
box(c, "m1", 0, Y_VSS - RAIL, X_END, Y_VSS)
nt = pcell("ntap1", w="1u", l="0.78u")       # 1 um wide for NBL.a
pt = pcell("ptap1", w="0.78u", l="0.78u")
xx = 0.3
while xx + 1.0 < X_END - 0.2:
    c.insert(db.DCellInstArray(nt.cell_index(), db.DTrans(xx, Y_VDDA)))
    xx += 1.4
xx = 0.3
while xx + 0.78 < X_END - 0.2:
    c.insert(db.DCellInstArray(pt.cell_index(), db.DTrans(xx, Y_VSS - RAIL)))
    xx += 1.2
box(c, "nw", -0.3, YP - 0.4, X_END + 0.3, Y_VDDA + RAIL + 0.3)

# sleepb line (Metal2) from the left edge to the NAND2's contact; labels
box(c, "m2", 0.3, Y_SLB - 0.15, P.strips[1].center().x + 0.145, Y_SLB + 0.15)
for layer, name, xl, yl in (("m1t", "in", X_IN, Y_A), ("m1t", "out", p4.strips[1].center().x, 0.7),
                            ("m2t", "sleepb", 0.5, Y_SLB), ("m1t", "vdda", 0.5, Y_VDDA + RAIL / 2),
                            ("m1t", "vss", 0.5, Y_VSS - RAIL / 2)):
    c.shapes(L[layer]).insert(db.DText(name, db.DTrans(xl, yl)))

# --- write ---------------------------------------------------------------------------------
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
os.makedirs(os.path.join(root, "build/gds"), exist_ok=True)
bb = top.dbbox()
print(f"restore: {bb.width():.2f} x {bb.height():.2f} um")
ly.write(os.path.join(root, "build/gds/restore.gds"))
