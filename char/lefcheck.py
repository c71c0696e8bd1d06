"""LEF versus layout: every LEF pin must be exactly the pin geometry of the GDS.

usage: $PYTHON_EXE char/lefcheck.py LIB.lef GDSDIR [CELL ...]

For each MACRO (or the CELLs given) the GDS GDSDIR/<cell>/cell.gds is read with
KLayout; the pin geometry of pin N on a metal layer is the union of the pin-purpose
shapes (e.g. Metal1 8/2) touching a text label N on that layer's text purpose (8/25).
The union of the LEF PORT rectangles of N on that layer must equal it (XOR empty,
in database units; no tolerance). One line per cell: "PASS lef-vs-layout CELL ..." or
"FAIL lef-vs-layout CELL: ...".

Two more checks per cell read the LEF with KLayout's LEF reader:
  lef-obs CELL    the Metal1 of the layout (8/0) equals the union of the LEF's Metal1
                  pin ports and Metal1 OBS: every piece of Metal1 that is not a pin is
                  an obstruction, and no obstruction is invented (XOR empty).
  lef-rails CELL  VDD and VSS each hold a Metal1 rail of the template (tech/template.tcl:
                  rail_w high, centred on y = H and y = 0) across the full cell width
                  (x = 0 to the SIZE width), in the LEF pin and in the layout's Metal1,
                  and no pin or OBS Metal1 runs past the cell's left or right edge.
Exit 1 if any cell fails, 2 on bad input.
"""
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
import template  # noqa: E402  (tech/template.tcl numbers)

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


def lef_layout(path):
    """KLayout's reading of the LEF: {macro: Cell}, the layout, layer indexes by name."""
    lay = db.Layout()
    try:
        lay.read(path, db.LoadLayoutOptions())
    except RuntimeError as e:
        die("KLayout cannot read %s: %s" % (path, str(e).splitlines()[0]))
    idx = {}
    for li in lay.layer_indexes():
        idx[lay.get_info(li).name] = li
    return {c.name: c for c in lay.each_cell()}, lay, idx


def region(cell, idx, name):
    r = db.Region()
    if name in idx:
        r = db.Region(cell.shapes(idx[name]))
    r.merge()
    return r


def labelled(cell, idx, shapes, pin):
    """part of the merged Region shapes touched by a Metal1 label named pin"""
    out = db.Region()
    if "Metal1.LABEL" not in idx:
        return out
    for s in cell.shapes(idx["Metal1.LABEL"]).each():
        if s.is_text() and s.text_string == pin:
            p = s.text_pos
            out += shapes.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    out.merge()
    return out


# ---- the comparisons (tests/gates.py calls them with regions) ----
def pin_error(pin, layer, rects, g, dbu):
    """LEF PORT rectangles (um) of pin on layer against the layout's labelled pin shapes g
    (Region, dbu): "" when equal (XOR empty, no tolerance), else the difference"""
    lr = db.Region()
    for x0, y0, x1, y1 in rects:
        lr.insert(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    lr.merge()
    if g is None or g.is_empty():
        return "pin %s: no %s pin shape labelled %s in the layout" % (pin, layer, pin)
    if not (lr ^ g).is_empty():
        return "pin %s %s: LEF %s vs layout %s" % (pin, layer, lr.bbox().to_dtype(dbu), g.bbox().to_dtype(dbu))
    return ""


def obs_diff(m1, pins, obs):
    """layout Metal1 against LEF Metal1 pins + OBS (merged Regions): (layout Metal1 that is
    neither, LEF Metal1 not in the layout, LEF Metal1); equal when both are empty"""
    lef = (pins + obs).merged()
    return (m1 - lef).merged(), (lef - m1).merged(), lef


def rail_errors(w, h, rw, rails, m1, lef, dbu, rail_um):
    """rails {VDD: LEF pin Metal1 labelled VDD, VSS: ...} and the layout's Metal1 must each hold a
    rail rw high centred on y = h (VDD) and y = 0 (VSS) across x = 0..w, and no LEF Metal1 may
    lie past the cell edge (all in dbu); returns the differences"""
    why = []
    for pin, yc in (("VDD", h), ("VSS", 0)):
        rail = db.Region(db.Box(0, yc - rw // 2, w, yc + rw // 2))
        for what, got in (("LEF pin %s" % pin, rails[pin]), ("layout Metal1", m1)):
            short = (rail - got).merged()
            if not short.is_empty():
                why.append("%s lacks the %s rail over %s (rail %.3f um high across 0..%.3f um)"
                           % (what, pin, short.bbox().to_dtype(dbu), rail_um, w * dbu))
    past = (lef - db.Region(db.Box(0, -rw, w, h + rw))).merged()
    if not past.is_empty():
        why.append("LEF Metal1 past the cell edge at %s" % past.bbox().to_dtype(dbu))
    return why


def obs_rails(cell, mcell, idx, gds, tpl):
    """lef-obs and lef-rails lines for one cell"""
    lay = db.Layout()
    lay.read(gds)
    top = lay.top_cell()
    dbu = lay.dbu
    li = lay.find_layer(8, 0)
    m1 = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
    m1.merge()
    pins = region(mcell, idx, "Metal1.PIN")
    obs = region(mcell, idx, "Metal1.OBS")
    lines = []
    miss, extra, lef = obs_diff(m1, pins, obs)
    if miss.is_empty() and extra.is_empty():
        nonpin = (m1 - pins).merged()
        lines.append("PASS lef-obs %s: layout Metal1 = LEF pins + OBS (%.2f um2 of non-pin Metal1, all OBS)"
                     % (cell, nonpin.area() * dbu * dbu))
    else:
        why = []
        if not miss.is_empty():
            why.append("layout Metal1 neither pin nor OBS in the LEF: %.3f um2 at %s"
                       % (miss.area() * dbu * dbu, miss.bbox().to_dtype(dbu)))
        if not extra.is_empty():
            why.append("LEF Metal1 not in the layout: %.3f um2 at %s" % (extra.area() * dbu * dbu, extra.bbox().to_dtype(dbu)))
        lines.append("FAIL lef-obs %s: %s" % (cell, "; ".join(why)))
    # rails
    outline = region(mcell, idx, "OUTLINE")
    if outline.is_empty():
        return lines + ["FAIL lef-rails %s: no SIZE (outline) in the LEF" % cell]
    w = outline.bbox().right
    if outline.bbox().left != 0 or outline.bbox().bottom != 0:
        return lines + ["FAIL lef-rails %s: cell outline %s does not start at the origin" % (cell, outline.bbox().to_dtype(dbu))]
    h = round(tpl["H"] / dbu)
    rw = round(tpl["rail_w"] / dbu)
    rails = {pin: labelled(mcell, idx, pins, pin) for pin in ("VDD", "VSS")}
    why = rail_errors(w, h, rw, rails, m1, lef, dbu, tpl["rail_w"])
    if why:
        lines.append("FAIL lef-rails %s: %s" % (cell, "; ".join(why)))
    else:
        lines.append("PASS lef-rails %s: VDD and VSS rails %.2f um high across the full %.3f um width (LEF and layout)"
                     % (cell, tpl["rail_w"], w * dbu))
    return lines


def main(argv):
    if len(argv) < 2:
        die("usage: lefcheck.py LIB.lef GDSDIR [CELL ...]")
    lef, gdsdir = argv[0], argv[1]
    macros = read_lef(lef)
    kmacros, _, kidx = lef_layout(lef)
    tpl = template.load()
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
                e = pin_error(pin, layer, rects, gp.get(pin, {}).get(layer), dbu)
                if e:
                    errs.append(e)
        for pin in sorted(gp):
            if pin not in macros[cell]:
                errs.append("layout pin %s missing from LEF" % pin)
        if errs:
            print("FAIL lef-vs-layout %s: %s" % (cell, "; ".join(errs)))
            bad = 1
        else:
            print("PASS lef-vs-layout %s: %d pins equal the labelled pin shapes" % (cell, len(macros[cell])))
        if cell not in kmacros:
            print("FAIL lef-obs %s: KLayout finds no MACRO %s in %s" % (cell, cell, lef))
            bad = 1
            continue
        for line in obs_rails(cell, kmacros[cell], kidx, gds, tpl):
            print(line)
            if line.startswith("FAIL"):
                bad = 1
    return bad


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
