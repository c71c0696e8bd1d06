"""LEF versus layout: every LEF pin must be exactly the pin geometry of the GDS.

usage: $PYTHON_EXE char/lefcheck.py LIB.lef GDSDIR [CELL ...]

For each MACRO (or the CELLs given) the GDS GDSDIR/<cell>/cell.gds is read with
KLayout; the pin geometry of pin N on a metal layer is the union of the pin-purpose
shapes (e.g. Metal1 8/2) touching a text label N on that layer's text purpose (8/25).
The union of the LEF PORT rectangles of N on that layer must equal it (XOR empty,
in database units; no tolerance). One line per cell: "PASS lef-vs-layout CELL ..." or
"FAIL lef-vs-layout CELL: ...". Exit 1 if any cell fails, 2 on bad input.
"""
import os
import re
import sys

import klayout.db as db

# LEF layer -> GDS (layer, pin datatype, text datatype), IHP SG13G2
LAYERS = {"Metal1": (8, 2, 25), "Metal2": (10, 2, 25), "Metal3": (30, 2, 25),
          "Metal4": (50, 2, 25), "Metal5": (67, 2, 25), "TopMetal1": (126, 2, 25),
          "TopMetal2": (134, 2, 25)}


def die(msg):
    sys.stderr.write("lefcheck: %s\n" % msg)
    sys.exit(2)


def read_lef(path):
    """{macro: {pin: {layer: [(x0,y0,x1,y1) um]}}}"""
    try:
        text = open(path).read()
    except OSError as e:
        die("cannot read %s: %s" % (path, e.strerror))
    macros = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.M | re.S):
        pins = {}
        for p in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", m.group(2), re.M | re.S):
            layer = None
            rects = {}
            for line in p.group(2).splitlines():
                t = line.split()
                if len(t) >= 2 and t[0] == "LAYER":
                    layer = t[1]
                elif t and t[0] == "RECT":
                    if layer is None:
                        die("%s pin %s: RECT before LAYER" % (m.group(1), p.group(1)))
                    rects.setdefault(layer, []).append(tuple(float(v) for v in t[1:5]))
            pins[p.group(1)] = rects
        macros[m.group(1)] = pins
    if not macros:
        die("no MACRO in %s" % path)
    return macros


def gds_pins(path, dbu_um):
    """{pin: {layer: Region}} from pin shapes touching their text label."""
    lay = db.Layout()
    try:
        lay.read(path)
    except RuntimeError as e:
        die("cannot read %s: %s" % (path, str(e).splitlines()[0]))
    top = lay.top_cell()
    if abs(lay.dbu - dbu_um) > 1e-12:
        die("%s: database unit %g um, expected %g" % (path, lay.dbu, dbu_um))
    out = {}
    for name, (ln, pd, td) in LAYERS.items():
        pi = lay.find_layer(ln, pd)
        ti = lay.find_layer(ln, td)
        if pi is None or ti is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(pi))
        for s in top.shapes(ti).each():
            if not s.is_text():
                continue
            p = s.text_pos
            probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            hit = shapes.interacting(probe)
            out.setdefault(s.text_string, {}).setdefault(name, db.Region())
            out[s.text_string][name] += hit
    for pin in out:
        for name in out[pin]:
            out[pin][name].merge()
    return out


def main(argv):
    if len(argv) < 2:
        die("usage: lefcheck.py LIB.lef GDSDIR [CELL ...]")
    lef, gdsdir = argv[0], argv[1]
    macros = read_lef(lef)
    cells = argv[2:] or sorted(macros)
    dbu = 0.001
    bad = 0
    for cell in cells:
        if cell not in macros:
            print("FAIL lef-vs-layout %s: no MACRO in %s" % (cell, lef))
            bad = 1
            continue
        gds = os.path.join(gdsdir, cell, "cell.gds")
        if not os.path.exists(gds):
            die("no layout %s" % gds)
        gp = gds_pins(gds, dbu)
        errs = []
        for pin, layers in sorted(macros[cell].items()):
            for layer, rects in sorted(layers.items()):
                if layer not in LAYERS:
                    errs.append("pin %s on unknown layer %s" % (pin, layer))
                    continue
                lr = db.Region()
                for x0, y0, x1, y1 in rects:
                    lr.insert(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
                lr.merge()
                g = gp.get(pin, {}).get(layer)
                if g is None or g.is_empty():
                    errs.append("pin %s: no %s pin shape labelled %s in the layout" % (pin, layer, pin))
                    continue
                x = lr ^ g
                if not x.is_empty():
                    errs.append("pin %s %s: LEF %s vs layout %s" % (pin, layer, lr.bbox().to_dtype(dbu), g.bbox().to_dtype(dbu)))
        for pin in sorted(gp):
            if pin not in macros[cell]:
                errs.append("layout pin %s missing from LEF" % pin)
        if errs:
            print("FAIL lef-vs-layout %s: %s" % (cell, "; ".join(errs)))
            bad = 1
        else:
            print("PASS lef-vs-layout %s: %d pins equal the labelled pin shapes" % (cell, len(macros[cell])))
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
