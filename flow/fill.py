"""Bazring logic flow: the steps around the kit's filler (flow/run.sh).

  python3 flow/fill.py frame FINAL.gds FRAMED.gds
      FINAL.gds with a 1 um ring on EdgeSeal (39/0) just outside its die box.
      The kit's filler fills the holes of EdgeSeal, the inside of a chip's
      seal ring; for the block the hole is its die box. Fails if FINAL.gds
      holds EdgeSeal shapes of its own.
  python3 flow/fill.py strip KITOUT.gds FILLED.gds FILLBOXES.txt
      KITOUT.gds (the kit's filler output) without the frame: FILLED.gds. Fails
      unless FILLED.gds holds fill (datatype 22) on Activ, GatPoly, Metal1 to
      Metal5, TopMetal1 and TopMetal2. Writes every metal fill box, one a line
      "LEFLAYER x1 y1 x2 y2" in database units, for the extraction with fill.
Exits non-zero on any fault.
"""
import sys

import klayout.db as db

EDGESEAL = (39, 0)
FRAME_UM = 1.0
ACTIVE_FILL = {"Activ": (1, 22), "GatPoly": (5, 22)}
METAL_FILL = {"Metal1": (8, 22), "Metal2": (10, 22), "Metal3": (30, 22),
              "Metal4": (50, 22), "Metal5": (67, 22),
              "TopMetal1": (126, 22), "TopMetal2": (134, 22)}


def shapes(ly, top, ld):
    li = ly.find_layer(*ld)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))


def frame(src, dst):
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    if not shapes(ly, top, EDGESEAL).is_empty():
        sys.exit(f"fill.py: {src} holds EdgeSeal shapes")
    die = top.bbox()
    w = round(FRAME_UM / ly.dbu)
    top.shapes(ly.layer(*EDGESEAL)).insert(db.Region(die.enlarged(w, w)) - db.Region(die))
    ly.write(dst)


def strip(src, dst, boxes):
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    li = ly.find_layer(*EDGESEAL)
    if li is None:
        sys.exit(f"fill.py: {src} lost the frame")
    ly.delete_layer(li)
    if abs(ly.dbu - 0.001) > 1e-12:
        sys.exit(f"fill.py: database unit {ly.dbu} um, not 1 nm")
    n = 0
    with open(boxes, "w") as f:
        for name, ld in {**ACTIVE_FILL, **METAL_FILL}.items():
            r = shapes(ly, top, ld)
            if r.is_empty():
                sys.exit(f"fill.py: no fill on {name}")
            if name in ACTIVE_FILL:
                continue
            for p in r.each():
                if not p.is_box():
                    sys.exit(f"fill.py: fill on {name} that is no rectangle: {p}")
                b = p.bbox()
                f.write(f"{name} {b.left} {b.bottom} {b.right} {b.top}\n")
                n += 1
    ly.write(dst)
    print(f"metal_fill_boxes = {n}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "frame":
        frame(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 5 and sys.argv[1] == "strip":
        strip(sys.argv[2], sys.argv[3], sys.argv[4])
    else:
        sys.exit(__doc__)
