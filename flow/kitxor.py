"""Kit-copy check: no Dotaper cell contains a copy of a kit cell (sg13g2_stdcell, sg13g2_io).

usage: kitxor.py [--threshold F] [--floor F] cell.gds ...

For every pair (our cell O, kit cell K), each of the 8 orientations of K and every offset d
on the 1 nm database grid, on Activ (1/0), GatPoly (5/0) and Metal1 (8/0):
    C_l(d) = area(K_l moved by d  AND  O_l) / area(K_l)     (share of the kit layer covered)
    C(d)   = min over the kit's non-empty layers of C_l(d)
The check fails when C(d) >= threshold (default 0.85) for any pair, orientation and offset,
naming both cells, the orientation and the offset. A kit cell copied into one of ours gives
C = 1 whatever else of ours lies around or on top of it; shapes added to a copy never lower C,
shapes removed, shrunk or moved lower C_l by their share of the kit layer's area.

Search (exact: every stage is an upper bound of C, so no offset with C >= threshold is lost):
 0. a kit cell with more area on some layer than threshold x the largest area of any of our
    cells on that layer cannot reach the threshold (most IO cells end here).
 1. offset window: at most (1 - threshold) of any kit layer may lie outside O's bounding box;
    exact from the kit's rectangles (area is piecewise linear in the cut position).
 2. 160 nm blocks holding the exact area of each layer: for the offsets whose integer block
    part is s, area(K_l AND O_l) <= sum_b min(K_l[b], O2_l[b+s]), O2 the area of O in the
    2x2 blocks a moved kit block can touch. Layers in turn, Metal1 first.
 3. branch and bound on boxes of offsets, split in four down to 1 nm: for a rectangle pair
    the overlap is (x-overlap) x (y-overlap), each a trapezoid in the offset; the product of
    their maxima over a box bounds the pair in the box and equals it at a single offset.
 4. the best offset of each pair that reaches --floor (default: the threshold) is measured
    again with KLayout (area of K_l NOT O_l, the kit's part of the XOR); that value decides.
Manhattan geometry is required (checked; exit 2 otherwise). --floor below the threshold
searches deeper and reports pairs above it (diagnostics; slower).
"""
import os, sys
if sys.path and os.path.basename(os.path.abspath(sys.path[0] or '.')) == 'flow':
    sys.path.pop(0)          # flow/array.py would shadow the stdlib 'array' module
import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
import klayout.db as db

LAYERS = [(1, 0), (5, 0), (8, 0)]
LNAME = ['Activ', 'GatPoly', 'Metal1']
COARSE = 160      # nm, raster stage
ORIENT = [('R0', db.Trans.R0), ('R90', db.Trans.R90), ('R180', db.Trans.R180),
          ('R270', db.Trans.R270), ('MX', db.Trans.M0), ('M45', db.Trans.M45),
          ('MY', db.Trans.M90), ('M135', db.Trans.M135)]


def die(msg):
    print(f"kitxor: {msg}", file=sys.stderr); sys.exit(2)


def rects(region, what):
    """non-overlapping rectangles (x0, y0, x1, y1) of a merged Manhattan region"""
    out = []
    for p in region.decompose_trapezoids_to_region().each():
        if not p.is_box():
            die(f"{what}: non-Manhattan shape {p}; this check handles Manhattan geometry only")
        b = p.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return np.array(out, dtype=np.int64).reshape(-1, 4)


def ovl(lo, hi, starts, size):
    """overlap lengths of [lo, hi) with blocks [starts, starts+size): (len(lo), len(starts))"""
    return np.clip(np.minimum(hi[:, None], starts[None, :] + size)
                   - np.maximum(lo[:, None], starts[None, :]), 0, None)


class Geo:
    """one cell (or one orientation of a kit cell) on the three layers"""
    def __init__(self, name, regs):
        self.name = name
        self.regs = regs
        self.R = [rects(r, name) for r in regs]
        self.area = np.array([float(r.area()) for r in regs])
        bb = db.Box()
        for r in regs:
            bb += r.bbox()
        self.bbox = bb
        self._maps = {}

    def maps(self, g):
        """exact area of each layer in each g x g block, origin at the bbox corner floored to g"""
        if g not in self._maps:
            b = self.bbox
            x0, y0 = (b.left // g) * g, (b.bottom // g) * g
            nx, ny = -(-(b.right - x0) // g), -(-(b.top - y0) // g)
            m = np.zeros((3, ny, nx))
            xs, ys = x0 + g * np.arange(nx), y0 + g * np.arange(ny)
            for k, R in enumerate(self.R):
                if len(R):
                    m[k] = ovl(R[:, 1], R[:, 3], ys, g).T.astype(float) @ ovl(R[:, 0], R[:, 2], xs, g).astype(float)
            self._maps[g] = (x0, y0, m)
        return self._maps[g]

    def maps2(self, g):
        """per block of O: area in the 2x2 blocks (b, b+1) a shifted kit block can touch"""
        key = ('2', g)
        if key not in self._maps:
            x0, y0, m = self.maps(g)
            p = np.zeros((3, m.shape[1] + 2, m.shape[2] + 2))
            p[:, 1:-1, 1:-1] = m
            # p index = block + 1; blocks -1 .. n
            s = p[:, :-1, :-1] + p[:, 1:, :-1] + p[:, :-1, 1:] + p[:, 1:, 1:]
            # s[j, i] covers blocks (j-1, j) x (i-1, i): origin at block -1
            self._maps[key] = (x0 - g, y0 - g, s)
        return self._maps[key]


def regions(ly, cell):
    return [db.Region(cell.begin_shapes_rec(ly.layer(l, d))).merged() for l, d in LAYERS]


def reach(lo, hi, other, allow):
    """for rectangles [lo, hi) (times width `other`) on one axis: the largest coordinate c
    with area below c <= allow, and the smallest c with area above c <= allow (exact: the
    area is piecewise linear in c between the breakpoints)"""
    cuts = np.unique(np.concatenate([lo, hi])).astype(float)
    ext = np.clip(hi - lo, 0, None)
    below = (np.clip(cuts[:, None] - lo[None, :], 0, ext[None, :]) * other[None, :]).sum(axis=1)
    above = (np.clip(hi[None, :] - cuts[:, None], 0, ext[None, :]) * other[None, :]).sum(axis=1)
    i = int(np.nonzero(below <= allow)[0].max())          # below is nondecreasing, below[0] = 0
    c_lo = cuts[i]
    if i + 1 < len(cuts) and below[i + 1] > below[i]:
        c_lo += (cuts[i + 1] - cuts[i]) * (allow - below[i]) / (below[i + 1] - below[i])
    j = int(np.nonzero(above <= allow)[0].min())          # above is nonincreasing, above[-1] = 0
    c_hi = cuts[j]
    if j > 0 and above[j - 1] > above[j]:
        c_hi -= (cuts[j] - cuts[j - 1]) * (allow - above[j]) / (above[j - 1] - above[j])
    return c_lo, c_hi


def window(K, O, t):
    """range of offsets [dx0, dx1, dy0, dy1] (nm) at which every layer of K has at most
    (1 - t) of its area outside O's bounding box (exact from K's rectangles)"""
    key = ('win', t)
    if key not in K._maps:
        lim = []
        for ax in (0, 1):
            cl, ch = [], []
            for k, R in enumerate(K.R):
                if not len(R):
                    continue
                c_lo, c_hi = reach(R[:, ax], R[:, ax + 2], (R[:, 3 - ax] - R[:, 1 - ax]).astype(float),
                                   (1 - t) * K.area[k])
                cl.append(c_lo); ch.append(c_hi)
            lim.append((max(cl), min(ch)))
        K._maps[key] = lim
    (xl, xh), (yl, yh) = K._maps[key]
    # d + c_lo >= O low edge and d + c_hi <= O high edge, for every layer
    return [int(np.ceil(O.bbox.left - xl - 1e-6)), int(np.floor(O.bbox.right - xh + 1e-6)),
            int(np.ceil(O.bbox.bottom - yl - 1e-6)), int(np.floor(O.bbox.top - yh + 1e-6))]


ORDER = (2, 1, 0)    # Metal1 first: it prunes most (rails one row apart differ: 3.78 vs 4.62 um)


def bound(K, O, g, sy_l, sx_l, t):
    """mask (len(sy_l), len(sx_l)) of the block shifts whose upper bound of C is >= t.
    Block shift s: offsets d in [o - k + g*s, o - k + g*s + g) (o, k map origins); K block b
    then lands in O blocks b+s and b+s+1, so area(K_l AND O_l) <= sum_b min(K_l[b], O2_l[b+s])
    with O2 the 2x2 block sums (origin at block -1, hence index b+s+1). Also returns the
    tightest bound of C computed per shift (layers in ORDER, stopping at the first below t)."""
    kx, ky, km = K.maps(g)
    ox, oy, o2 = O.maps2(g)
    nyk, nxk = km.shape[1:]
    sy0, sx0 = sy_l[0], sx_l[0]
    H = sy_l[-1] - sy0 + nyk; W = sx_l[-1] - sx0 + nxk
    r0, c0 = sy0 + 1, sx0 + 1
    a0, a1 = max(r0, 0), min(r0 + H, o2.shape[1])
    b0, b1 = max(c0, 0), min(c0 + W, o2.shape[2])
    alive = np.ones((len(sy_l), len(sx_l)), bool)
    cmin = np.full(alive.shape, np.inf)      # tightest bound of C met per shift
    for k in ORDER:
        if K.area[k] == 0:
            continue
        pad = np.zeros((H, W), np.float32)
        if a1 > a0 and b1 > b0:
            pad[a0 - r0:a1 - r0, b0 - c0:b1 - c0] = o2[k, a0:a1, b0:b1]
        kk = km[k].astype(np.float32)
        view = sliding_window_view(pad, (nyk, nxk))        # (nsy, nsx, nyk, nxk), no copy
        iy, ix = np.nonzero(alive)
        ub = np.empty(len(iy))
        step = max(1, int(2e7 // (nyk * nxk)))
        for c in range(0, len(iy), step):
            ub[c:c + step] = np.minimum(view[iy[c:c + step], ix[c:c + step]], kk).sum(axis=(1, 2))
        frac = ub / K.area[k]
        cmin[iy, ix] = np.minimum(cmin[iy, ix], frac)
        alive[iy, ix] = frac >= t
        if not alive.any():
            break
    return alive, cmin


def search(K, O, t):
    """(ub, C, dx, dy): ub an upper bound of C over every offset (a bound where the search
    stopped, the exact value where it reached stage 3); C, dx, dy the best value of stage 3
    (exact if >= t; None if no offset got that far)"""
    dx0, dx1, dy0, dy1 = window(K, O, t)
    if dx1 < dx0 or dy1 < dy0:
        return None, None, None, None  # no offset: C < t (a layer has > 1 - t outside O's box)
    g = COARSE
    kx, ky, _ = K.maps(g)
    ox, oy, _ = O.maps(g)
    bx, by = ox - kx, oy - ky                # offset of block shift 0
    sy_l = list(range((dy0 - by) // g, (dy1 - by) // g + 1))
    sx_l = list(range((dx0 - bx) // g, (dx1 - bx) // g + 1))
    alive, cmin = bound(K, O, g, sy_l, sx_l, t)
    best_bound = float(cmin[~alive].max()) if (~alive).any() else 0.0
    if not alive.any():
        return best_bound, None, None, None
    jj, ii = np.nonzero(alive)
    y = by + g * np.asarray(sy_l)[jj]; x = bx + g * np.asarray(sx_l)[ii]
    boxes = np.stack([np.maximum(x, dx0), np.minimum(x + g - 1, dx1),
                      np.maximum(y, dy0), np.minimum(y + g - 1, dy1)], axis=1).astype(np.int64)
    boxid = np.full(alive.shape, -1); boxid[jj, ii] = np.arange(len(jj))
    b2, C, dx, dy = refine(K, O, boxes, t, (bx + g * sx_l[0], by + g * sy_l[0], g, boxid))
    return (max(best_bound, b2),) + ((C, dx, dy) if dx is not None else (0.0, None, None))


def refine(K, O, boxes, t, grid):
    """branch and bound over boxes of offsets [x0, x1] x [y0, y1] (nm, inclusive), exact at
    1 nm. For a rectangle pair (a of K, b of O) the x-overlap is a trapezoid in dx, largest
    on its plateau [min(b0 - a0, b1 - a1), max(...)]; over a box it is largest at the dx
    nearest that plateau, so sum_pairs maxover(x) * maxover(y) bounds area(K_l AND O_l) in
    the box, and equals it for a 1 x 1 box. Boxes whose bound of C is below t are dropped,
    the others split in four until 1 x 1. The (box, pair) entries are kept sparse: a pair
    with no overlap anywhere in a box has none in its sub-boxes. The first boxes are cells
    of a grid (x origin, y origin, pitch, box index per cell or -1). Returns (largest bound
    of a dropped box, best C, dx, dy), best C exact if >= t (None if no offset reaches t)."""
    lay = [k for k in ORDER if K.area[k] > 0]
    if any(not len(O.R[k]) for k in lay):
        return 0.0, None, None, None
    # first entries: every (box, rectangle pair) whose offsets of positive overlap
    # (an open interval on each axis) meet the box's grid cell
    gx, gy, g, boxid = grid
    nsy, nsx = boxid.shape
    ent = {}
    for k in lay:
        A, B = K.R[k], O.R[k]
        ia, ib = [v.ravel() for v in np.meshgrid(np.arange(len(A)), np.arange(len(B)), indexing='ij')]
        a, b = A[ia], B[ib]
        i0 = np.maximum((b[:, 0] - a[:, 2] + 1 - gx) // g, 0)
        i1 = np.minimum((b[:, 2] - a[:, 0] - 1 - gx) // g, nsx - 1)
        j0 = np.maximum((b[:, 1] - a[:, 3] + 1 - gy) // g, 0)
        j1 = np.minimum((b[:, 3] - a[:, 1] - 1 - gy) // g, nsy - 1)
        ok = (i1 >= i0) & (j1 >= j0)
        ia, ib, i0, i1, j0, j1 = ia[ok], ib[ok], i0[ok], i1[ok], j0[ok], j1[ok]
        wi = i1 - i0 + 1
        n = wi * (j1 - j0 + 1)
        pid = np.repeat(np.arange(len(n)), n)
        r = np.arange(len(pid)) - np.repeat(np.cumsum(n) - n, n)
        box = boxid[j0[pid] + r // wi[pid], i0[pid] + r % wi[pid]]
        m = box >= 0
        ent[k] = [box[m], ia[pid[m]], ib[pid[m]]]
    dropped = 0.0
    inc = (-1.0, None, None)      # best exact C met so far (at a box centre) and its offset
    while True:
        nb = len(boxes)
        lim = max(t, inc[0])      # a box whose bound is below this cannot matter
        ub = np.full(nb, np.inf)
        cen = np.full(nb, np.inf)  # exact C at each box centre (for boxes alive to the end)
        alive = np.ones(nb, bool)
        cx, cy = (boxes[:, 0] + boxes[:, 1]) // 2, (boxes[:, 2] + boxes[:, 3]) // 2
        for k in sorted(lay, key=lambda k: len(ent[k][0])):     # cheapest layer first
            bi, ai, oi = ent[k]
            m = alive[bi]
            bi, ai, oi = bi[m], ai[m], oi[m]
            a, b, q = K.R[k][ai], O.R[k][oi], boxes[bi]
            dx = np.clip(np.minimum(b[:, 0] - a[:, 0], b[:, 2] - a[:, 2]), q[:, 0], q[:, 1])
            dy = np.clip(np.minimum(b[:, 1] - a[:, 1], b[:, 3] - a[:, 3]), q[:, 2], q[:, 3])
            ox = np.clip(np.minimum(a[:, 2] + dx, b[:, 2]) - np.maximum(a[:, 0] + dx, b[:, 0]), 0, None)
            oy = np.clip(np.minimum(a[:, 3] + dy, b[:, 3]) - np.maximum(a[:, 1] + dy, b[:, 1]), 0, None)
            v = ox * oy                                   # int64: exact
            nz = v > 0
            bi, ai, oi, a, b = bi[nz], ai[nz], oi[nz], a[nz], b[nz]
            ent[k] = [bi, ai, oi]
            # integer sums per box, then the share of the kit layer
            ubk = np.bincount(bi, weights=v[nz].astype(float), minlength=nb) / K.area[k]
            ex, ey = cx[bi], cy[bi]
            vc = (np.clip(np.minimum(a[:, 2] + ex, b[:, 2]) - np.maximum(a[:, 0] + ex, b[:, 0]), 0, None)
                  * np.clip(np.minimum(a[:, 3] + ey, b[:, 3]) - np.maximum(a[:, 1] + ey, b[:, 1]), 0, None))
            cen = np.minimum(cen, np.bincount(bi, weights=vc.astype(float), minlength=nb) / K.area[k])
            low = alive & (ubk < lim)
            if low.any():
                dropped = max(dropped, float(np.minimum(ub, ubk)[low].max()))
            ub = np.minimum(ub, ubk)
            alive &= ~low
            if not alive.any():
                break
        if alive.any():
            i = int(np.nonzero(alive)[0][np.argmax(cen[alive])])
            if cen[i] > inc[0]:
                inc = (float(cen[i]), int(cx[i]), int(cy[i]))
            alive &= ub >= inc[0]
        keep = np.nonzero(alive)[0]
        if not len(keep) or ((boxes[keep, 0] == boxes[keep, 1]).all() and (boxes[keep, 2] == boxes[keep, 3]).all()):
            if inc[0] >= t:
                return dropped, inc[0], inc[1], inc[2]
            return dropped, None, None, None
        # children: each live box split in two along each axis longer than 1 nm
        q = boxes[keep]
        mx, my = (q[:, 0] + q[:, 1]) // 2, (q[:, 2] + q[:, 3]) // 2
        sx, sy = q[:, 1] > q[:, 0], q[:, 3] > q[:, 2]
        kids, parent = [], []
        for hx in (0, 1):
            for hy in (0, 1):
                ok = (sx | (hx == 0)) & (sy | (hy == 0))
                c = q[ok].copy()
                if hx == 0:
                    c[:, 1] = np.where(sx[ok], mx[ok], c[:, 1])
                else:
                    c[:, 0] = mx[ok] + 1
                if hy == 0:
                    c[:, 3] = np.where(sy[ok], my[ok], c[:, 3])
                else:
                    c[:, 2] = my[ok] + 1
                kids.append(c); parent.append(keep[ok])
        boxes = np.concatenate(kids)
        parent = np.concatenate(parent)
        # entries follow their box into each child
        order = np.argsort(parent, kind='stable')
        first = np.searchsorted(parent[order], np.arange(nb))
        count = np.bincount(parent, minlength=nb)
        for k in lay:
            bi, ai, oi = ent[k]
            rep = count[bi]
            eb = np.repeat(bi, rep)
            # j-th child of each entry's box
            off = np.arange(len(eb)) - np.repeat(np.cumsum(rep) - rep, rep)
            ent[k] = [order[first[eb] + off], np.repeat(ai, rep), np.repeat(oi, rep)]


# C at or above this fails (the default of --threshold)
THRESHOLD = 0.85


def copied(cov, thr=THRESHOLD):
    """per-layer covered shares (None: the kit cell has no such layer) -> (C, the check fails):
    C = their minimum, failing at C >= thr (tests/gates.py calls this with numbers)"""
    C = min(c for c in cov if c is not None)
    return C, C >= thr


def klayout_measure(K, O, dx, dy):
    """per-layer covered share with KLayout: 1 - area(K_l NOT O_l) / area(K_l)"""
    t = db.Trans(dx, dy)
    out = []
    for k in range(3):
        if K.area[k] == 0:
            out.append(None); continue
        miss = (K.regs[k].transformed(t) - O.regs[k]).area()
        out.append(1 - miss / K.area[k])
    return out


def main():
    args = sys.argv[1:]
    thr, floor = THRESHOLD, None
    while args[:1] and args[0].startswith('--'):
        opt = args.pop(0)
        if opt not in ('--threshold', '--floor') or not args:
            die(f"bad option {opt} (usage: kitxor.py [--threshold F] [--floor F] cell.gds ...)")
        try:
            v = float(args.pop(0))
        except ValueError:
            die(f"{opt} needs a number")
        if not 0 < v <= 1:
            die(f"{opt} must be in (0, 1]")
        if opt == '--threshold':
            thr = v
        else:
            floor = v
    floor = thr if floor is None else min(floor, thr)
    if not args:
        die("usage: kitxor.py [--threshold F] [--floor F] cell.gds ...")
    for g in args:
        if not os.path.isfile(g):
            die(f"no such file: {g}")
    if 'PDK_ROOT' not in os.environ:
        die("PDK_ROOT is not set")

    # kit cells in 8 orientations (the kit's own fill/decap/antenna cells included)
    kits = []
    for lib in ('sg13g2_stdcell', 'sg13g2_io'):
        path = os.path.join(os.environ['PDK_ROOT'], f'ihp-sg13g2/libs.ref/{lib}/gds/{lib}.gds')
        if not os.path.isfile(path):
            die(f"kit GDS missing: {path}")
        KL = db.Layout(); KL.read(path)
        if KL.dbu != 0.001:
            die(f"{lib}: dbu {KL.dbu}, expected 0.001")
        for c in KL.each_cell():
            if c.name.startswith('sg13g2_'):
                kits.append((c.name, regions(KL, c)))
    kits.sort(key=lambda k: k[0])

    ours = []
    for g in args:
        L = db.Layout()
        try:
            L.read(g)
        except RuntimeError as e:
            die(f"{g}: not readable as layout ({str(e).splitlines()[0]})")
        if len(L.top_cells()) != 1:
            die(f"{g}: expected one top cell, found {len(L.top_cells())}")
        if L.dbu != 0.001:
            die(f"{g}: dbu {L.dbu}, expected 0.001")
        ours.append(Geo(L.top_cell().name, regions(L, L.top_cell())))
    # a kit layer can be covered to the threshold only if some cell of ours has that much area
    maxarea = np.max([[r.area() for r in o.regs] for o in ours], axis=0)

    kitgeo = []      # (name, orientation, Geo); geometry only built for cells that could fit
    nskip = 0
    for kn, regs in kits:
        bb = db.Box()
        for r in regs:
            bb += r.bbox()
        ka = np.array([r.area() for r in regs], dtype=float)
        if bb.empty() or any(floor * a > m for a, m in zip(ka, maxarea)):
            nskip += 1
            continue
        seen = []
        for on, t in ORIENT:
            tr = [r.transformed(db.Trans(t)) for r in regs]
            # orientations that give the same geometry (up to a shift) are searched once
            bt = db.Box()
            for r in tr:
                bt += r.bbox()
            key = [r.moved(-bt.left, -bt.bottom) for r in tr]
            if any(all((a ^ b).is_empty() for a, b in zip(key, s)) for s in seen):
                continue
            seen.append(key)
            kitgeo.append([kn, on, tr])

    fails, lines = [], []
    nexact = 0
    for O in ours:
        ub_w = (0.0, '-', '-')          # largest upper bound of C over the kit cells
        ex_w = None                     # largest exactly measured C (KLayout), if any
        for kg in kitgeo:
            kn, on, tr = kg
            if not isinstance(tr, Geo):
                kg[2] = Geo(kn, tr)
            K = kg[2]
            ub, C, dx, dy = search(K, O, floor)
            if dx is not None:
                nexact += 1
                cov = klayout_measure(K, O, dx, dy)
                C, hit = copied(cov, thr)
                ub = max(ub, C)
                if ex_w is None or C > ex_w[0]:
                    ex_w = (C, kn, on, dx, dy, cov)
                if hit:
                    fails.append((O.name, kn, on, dx, dy, C))
            if ub is not None and ub > ub_w[0]:
                ub_w = (ub, kn, on)
        lines.append((ub_w[0], O.name, ub_w, ex_w))

    for _, name, ub_w, ex_w in sorted(lines, key=lambda l: (-l[0], l[1])):
        msg = (f"  {name:24s} C < {floor:.2f} for every kit cell and offset" if not ex_w or ex_w[0] < floor else f"  {name:24s}") + \
              f" (largest bound {np.floor(ub_w[0] * 1000) / 1000:.3f}: {ub_w[1]} {ub_w[2]})"
        if ex_w is not None:
            C, kn, on, dx, dy, cov = ex_w
            per = ' '.join(f"{LNAME[k]}={c:.3f}" for k, c in enumerate(cov) if c is not None)
            msg += f"; measured {kn} ({on}, dx={dx/1000:.3f} dy={dy/1000:.3f} um) C={C:.3f} [{per}]"
        print(msg)
    summary = (f"{len(ours)} cells x {len(kits)} kit cells ({nskip} with more area on a layer than "
               f"any cell of ours), {len(kitgeo)} kit orientations, {nexact} pairs measured exactly; "
               f"C = min over Activ/GatPoly/Metal1 of the kit area covered, threshold {thr}")
    if fails:
        print("KITXOR: FAIL " + "; ".join(
            f"{o} contains {k} ({on}, dx={dx/1000:.3f} dy={dy/1000:.3f} um) C={C:.3f}"
            for o, k, on, dx, dy, C in fails) + "; " + summary)
        sys.exit(1)
    print("KITXOR: PASS " + summary)


if __name__ == '__main__':
    main()
