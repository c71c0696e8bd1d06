"""Damaged copy of a cell's GDS for the damage tests (never the source).

usage: $PYTHON_EXE char/damage_gds.py IN.gds OUT.gds rail VDD|VSS DX
  cut DX um off the right end of the cell's VDD (y = H) or VSS (y = 0) Metal1 rail,
  drawing (8/0) and pin (8/2) alike, as a narrowed rail would come out of Magic.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
import template  # noqa: E402


def die(msg):
    sys.stderr.write("damage_gds: %s\n" % msg)
    sys.exit(2)


def main(argv):
    if len(argv) != 5 or argv[2] != "rail" or argv[3] not in ("VDD", "VSS"):
        die("usage: damage_gds.py IN.gds OUT.gds rail VDD|VSS DX")
    src, dst, _, pin, dx = argv
    try:
        dx = float(dx)
    except ValueError:
        die("DX must be a number")
    tpl = template.load()
    lay = db.Layout()
    try:
        lay.read(src)
    except RuntimeError as e:
        die("cannot read %s: %s" % (src, str(e).splitlines()[0]))
    top = lay.top_cell()
    top.flatten(True)
    dbu = lay.dbu
    m1 = lay.find_layer(8, 0)
    if m1 is None:
        die("no Metal1 in %s" % src)
    w = db.Region(top.begin_shapes_rec(m1)).bbox().right
    yc = round((tpl["H"] if pin == "VDD" else 0.0) / dbu)
    hw = round(tpl["rail_w"] / dbu / 2)
    cut = db.Region(db.Box(w - round(dx / dbu), yc - hw, w, yc + hw))
    for dt in (0, 2):
        li = lay.find_layer(8, dt)
        if li is None:
            continue
        r = db.Region(top.shapes(li)) - cut
        top.shapes(li).clear()
        top.shapes(li).insert(r)
    os.makedirs(os.path.dirname(os.path.abspath(dst)), exist_ok=True)
    lay.write(dst)
    print("damaged %s: %s rail cut by %g um at the right edge" % (src, pin, dx))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
