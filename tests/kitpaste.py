"""Damage input for the kit-copy check: a kit cell pasted (flat, all layers) into a copy of
one of our cells, in one of 8 orientations at an offset in nm; the result keeps the name
given. usage: kitpaste.py OURS.gds NAME LIB KITCELL ORIENT DX_NM DY_NM OUT.gds
ORIENT: R0 R90 R180 R270 MX MY M45 M135. Writes OUT.gds under build/ at test time."""
import os, sys
import klayout.db as db
if len(sys.argv) != 9:
    print("usage: kitpaste.py OURS.gds NAME LIB KITCELL ORIENT DX_NM DY_NM OUT.gds", file=sys.stderr); sys.exit(2)
ours, name, lib, kc, orient, dx, dy, out = sys.argv[1:9]
rot = {'R0': db.Trans.R0, 'R90': db.Trans.R90, 'R180': db.Trans.R180, 'R270': db.Trans.R270,
       'MX': db.Trans.M0, 'MY': db.Trans.M90, 'M45': db.Trans.M45, 'M135': db.Trans.M135}
if orient not in rot:
    print(f"kitpaste.py: bad orientation {orient}", file=sys.stderr); sys.exit(2)
t = db.Trans(rot[orient], int(dx), int(dy))
L = db.Layout(); L.read(ours)
top = L.top_cell(); L.rename_cell(top.cell_index(), name)
K = db.Layout(); K.read(os.path.join(os.environ['PDK_ROOT'], f'ihp-sg13g2/libs.ref/{lib}/gds/{lib}.gds'))
src = K.cell(kc)
if src is None:
    print(f"kitpaste.py: no kit cell {kc}", file=sys.stderr); sys.exit(2)
for li in K.layer_indexes():
    r = db.Region(src.begin_shapes_rec(li))
    if not r.is_empty():
        top.shapes(L.layer(K.get_info(li))).insert(r.transformed(t))
L.write(out)
