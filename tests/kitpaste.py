"""Damage input for the kit-copy check: a kit cell pasted (flat, all layers) into a copy of
one of our cells, in one of 8 orientations at an offset in nm; the result keeps the name
given. Optional DROP=L/D:X,Y leaves out the kit's merged shape on layer L/D that contains
the point (X, Y) (nm, kit coordinates): an edited copy.
usage: kitpaste.py OURS.gds NAME LIB KITCELL ORIENT DX_NM DY_NM OUT.gds [DROP]
ORIENT: R0 R90 R180 R270 MX MY M45 M135. Writes OUT.gds under build/ at test time."""
import os, sys
import klayout.db as db
if len(sys.argv) not in (9, 10):
    print("usage: kitpaste.py OURS.gds NAME LIB KITCELL ORIENT DX_NM DY_NM OUT.gds [L/D:X,Y]", file=sys.stderr); sys.exit(2)
ours, name, lib, kc, orient, dx, dy, out = sys.argv[1:9]
drop = None
if len(sys.argv) == 10:
    try:
        ld, xy = sys.argv[9].split(':')
        drop = (tuple(int(v) for v in ld.split('/')), db.Point(*(int(v) for v in xy.split(','))))
    except ValueError:
        print(f"kitpaste.py: bad DROP {sys.argv[9]} (want L/D:X,Y)", file=sys.stderr); sys.exit(2)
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
dropped = 0
for li in K.layer_indexes():
    r = db.Region(src.begin_shapes_rec(li))
    info = K.get_info(li)
    if drop and (info.layer, info.datatype) == drop[0]:
        keep = db.Region()
        for p in r.merged().each():
            if p.inside(drop[1]):
                dropped += 1
            else:
                keep.insert(p)
        r = keep
    if not r.is_empty():
        top.shapes(L.layer(K.get_info(li))).insert(r.transformed(t))
if drop and dropped != 1:
    print(f"kitpaste.py: DROP point hits {dropped} shapes, expected 1", file=sys.stderr); sys.exit(2)
L.write(out)
