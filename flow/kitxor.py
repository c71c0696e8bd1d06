"""No Dotaper cell equals a kit cell: XOR of Activ (1/0), GatPoly (5/0) and Metal1 (8/0)
of every cell against every sg13g2_stdcell cell, origins aligned, must be non-empty.
usage: kitxor.py cellA/cell.gds ..."""
import os, sys
import klayout.db as db

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')
K = db.Layout(); K.read(kit)
LAYERS = [(1, 0), (5, 0), (8, 0)]

def regions(ly, cell):
    return [db.Region(cell.begin_shapes_rec(ly.layer(l, d))).merged() for l, d in LAYERS]

kitcells = [(c.name, regions(K, c)) for c in K.each_cell() if c.name.startswith('sg13g2_')]
same, n = [], 0
for g in sys.argv[1:]:
    L = db.Layout(); L.read(g)
    ours = regions(L, L.top_cell())
    # compare in the kit's database unit
    ours = [r.transformed(db.ICplxTrans(L.dbu / K.dbu)) for r in ours]
    for kn, kr in kitcells:
        n += 1
        if all((a ^ b).is_empty() for a, b in zip(ours, kr)):
            same.append(f"{L.top_cell().name} == {kn}")
if same:
    print("XOR: FAIL " + "; ".join(same)); sys.exit(1)
print(f"XOR: no cell equals a kit cell ({n} pairs, {len(kitcells)} kit cells, layers Activ/GatPoly/Metal1)")
