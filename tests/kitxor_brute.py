"""Cross-check of flow/kitxor.py's search against brute force (manual, not in CI: minutes).
For the given cells and kit cells, every orientation: C at EVERY 1 nm offset at which the
two bounding boxes touch (rectangle pairs, exact integers), against search() at two
thresholds. Prints one line per case and 'N agree, N differ'; exit 1 on any difference.
usage: kitxor_brute.py OUR.gds[,OUR.gds...] KITCELL[,KITCELL...] [T1,T2]"""
import importlib.util, os, sys
import numpy as np
import klayout.db as db

if len(sys.argv) not in (3, 4):
    print(__doc__.splitlines()[-1], file=sys.stderr); sys.exit(2)
spec = importlib.util.spec_from_file_location('kitxor', os.path.join(os.path.dirname(__file__), '../flow/kitxor.py'))
kx = importlib.util.module_from_spec(spec); spec.loader.exec_module(kx)
ts = [float(x) for x in (sys.argv[3] if len(sys.argv) == 4 else '0.3,0.5').split(',')]


def brute(K, O):
    dxs = np.arange(O.bbox.left - K.bbox.right, O.bbox.right - K.bbox.left + 1)
    dys = np.arange(O.bbox.bottom - K.bbox.top, O.bbox.top - K.bbox.bottom + 1)
    c = np.full((len(dys), len(dxs)), np.inf)
    for k in range(3):
        A, B = K.R[k], O.R[k]
        if not len(A):
            continue
        ov = np.zeros(c.shape)
        for a in A:                       # one kit rectangle at a time (memory)
            ox = np.clip(np.minimum(a[2] + dxs[None, :], B[:, 2, None]) - np.maximum(a[0] + dxs[None, :], B[:, 0, None]), 0, None)
            oy = np.clip(np.minimum(a[3] + dys[None, :], B[:, 3, None]) - np.maximum(a[1] + dys[None, :], B[:, 1, None]), 0, None)
            ov += oy.T.astype(float) @ ox.astype(float)
        c = np.minimum(c, ov / K.area[k])
    return float(c.max())


KL = db.Layout(); KL.read(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds'))
agree = differ = 0
for g in sys.argv[1].split(','):
    L = db.Layout(); L.read(g)
    O = kx.Geo(L.top_cell().name, kx.regions(L, L.top_cell()))
    for kn in sys.argv[2].split(','):
        for on, t in kx.ORIENT:
            K = kx.Geo(kn, [r.transformed(db.Trans(t)) for r in kx.regions(KL, KL.cell(kn))])
            bf = brute(K, O)
            for th in ts:
                ub, C, dx, dy = kx.search(K, O, th)
                # below th: search may stop with a bound (>= the true max) or nothing;
                # at or above th: it must return the exact maximum
                ok = (bf < th and (C is None or C < th) and (ub is None or ub >= bf - 1e-12)) \
                    or (bf >= th and C is not None and abs(C - bf) < 1e-12)
                agree += ok; differ += not ok
                print(f"{'agree' if ok else 'DIFFER'} {O.name} {kn} {on} t={th}: brute {bf:.4f} search ub={ub} C={C}")
print(f"{agree} agree, {differ} differ")
sys.exit(1 if differ else 0)
