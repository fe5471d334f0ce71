"""Drawing helpers shared by the layout scripts (ring_core.py, restore.py): one klayout.db
layout in the sg13g2 technology, its layer map, the kit's PCells (library SG13_dev) made one
variant at a time, boxes, via stacks with their lone landings, and gate contact pads."""
import klayout.db as db

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
L = {n: ly.layer(a, b) for n, (a, b) in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0),
    "m4": (50, 0), "m5": (67, 0), "m5t": (67, 25), "nw": (31, 0), "m1t": (8, 25), "m2t": (10, 25), "m3t": (30, 25), "m4t": (50, 25)}.items()}

_pc = {}
def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in _pc:   # one PCell variant at a time
        _pc[key] = ly.create_cell(name, "SG13_dev", {k: (v if isinstance(v, int) else str(v)) for k, v in p.items()})
    return _pc[key]

def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

def via(cell, x, y, b="Metal1", t="Metal2", m2dy=0.0):
    c = pcell("via_stack", b_layer=b, t_layer=t, vn_columns=1, vn_rows=1)
    cell.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x, y)))
    if b == "Metal1" and t == "Metal3":       # the Metal2 landing alone: M2.d 0.144 um2
        box(cell, "m2", x - 0.15, y + m2dy - 0.24, x + 0.15, y + m2dy + 0.24)
    if b == "Metal2" and t in ("Metal4", "Metal5"):   # the Metal3 (Metal4) landings alone
        box(cell, "m3", x - 0.21, y - 0.18, x + 0.21, y + 0.18)
    if b == "Metal2" and t == "Metal5":
        box(cell, "m4", x - 0.21, y - 0.18, x + 0.21, y + 0.18)

def gate_pad(cell, gate, yc, xc=None):
    """Poly from the gate end to a contact at (xc, yc), with its Metal1 pad (0.26 x 0.36);
    returns the contact's x."""
    xc = gate.center().x if xc is None else xc
    ye = gate.top if yc > gate.top else gate.bottom
    box(cell, "poly", gate.left, ye, gate.right, yc)
    box(cell, "poly", min(gate.left, xc - 0.15), yc - 0.15, max(gate.right, xc + 0.15), yc + 0.15)
    box(cell, "cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box(cell, "m1", xc - 0.13, yc - 0.18, xc + 0.13, yc + 0.18)   # M1.d: 0.09 um2
    return xc
