"""Kit DRC of every cell in one run: each cell framed by a tap cell on each side (as flow/drc.py
--ctx does for one cell), the frames placed in one column 10 um apart (more than any rule
distance of the deck, so frames do not see one another), one run_drc.py (--no_density, extra
rules on, flat), and every marker given to the frame whose extent it touches.
usage: drcbatch.py TAP.gds RUNDIR OUTDIR CELL.gds...
Writes OUTDIR/<cell>.drc for every cell: "DRC <cell>_ctx: clean" or "DRC <cell>_ctx: FAIL ...".
A run that did not complete (flow/drc.py run_problems), or a marker outside every frame, fails
every cell. Exit 0 when every file was written (the verdicts are in the files: the per-cell
stamp rule of the Makefile reads its own). One run instead of one per cell: the deck's fixed
cost (some 15 s a run, whatever the size) is paid once."""
import os, subprocess, sys
import klayout.db as db
import klayout.rdb as rdb
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drc import run_problems, item_bbox, clean

GAP = 10.0   # um between frames

def owners(frames, ib):
    """names of the frames [(name, Box dbu)] a marker of box ib (dbu; None: no shape) belongs to:
    those it overlaps or touches (tests/gates.py calls this with boxes)"""
    if ib is None:
        return []
    return [n for n, b in frames if b.enlarged(1, 1).overlaps(ib)]

def main():
    a = sys.argv[1:]
    if len(a) < 4:
        print("usage: drcbatch.py TAP.gds RUNDIR OUTDIR CELL.gds...", file=sys.stderr); return 2
    tapgds, rundir, outdir, gdss = a[0], a[1], a[2], a[3:]
    os.makedirs(rundir, exist_ok=True); os.makedirs(outdir, exist_ok=True)
    ly = db.Layout()
    tly = db.Layout(); tly.read(tapgds)
    tap = ly.create_cell(tly.top_cell().name); tap.copy_tree(tly.top_cell())
    bl = ly.layer(189, 4)
    bb = lambda c: db.Region(c.begin_shapes_rec(bl)).bbox()
    top = ly.create_cell('dotaper_drcbatch')
    frames = []   # (cell name, box in dbu)
    y = 0
    for g in gdss:
        cl = db.Layout(); cl.read(g)
        src = cl.top_cell()
        if src.name in [f[0] for f in frames]:
            print(f"drcbatch.py: cell {src.name} given twice", file=sys.stderr); return 2
        c = ly.create_cell(src.name); c.copy_tree(src)
        tw = bb(tap).width(); cw = bb(c).width()
        fr = ly.create_cell(src.name + '_ctx')
        fr.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, 0)))
        fr.insert(db.CellInstArray(c.cell_index(), db.Trans(tw, 0)))
        fr.insert(db.CellInstArray(tap.cell_index(), db.Trans(tw + cw, 0)))
        top.insert(db.CellInstArray(fr.cell_index(), db.Trans(0, y)))
        box = fr.dbbox().to_itype(ly.dbu).moved(0, y)
        frames.append((src.name, box))
        y = box.top + int(round(GAP / ly.dbu))
    gds = os.path.join(rundir, 'drcbatch.gds')
    ly.write(gds)
    deck = os.path.join(os.environ.get('DOTAPER_DRC_DECK') or os.path.join(os.environ.get('PDK_ROOT', ''),
                        'ihp-sg13g2/libs.tech/klayout/tech/drc'), 'run_drc.py')
    log = os.path.join(rundir, 'drc.log')
    with open(log, 'w') as f:
        rc = subprocess.run([sys.executable, deck, '--path=' + gds, '--topcell=dotaper_drcbatch',
                             '--run_dir=' + rundir, '--no_density', '--run_mode=flat'],
                            stdout=f, stderr=subprocess.STDOUT).returncode
    counts = {n: {} for n, _ in frames}
    stray = 0
    dbs = [os.path.join(rundir, p) for p in os.listdir(rundir) if p.endswith('.lyrdb')]
    for p in dbs:
        r = rdb.ReportDatabase(''); r.load(p)
        for it in r.each_item():
            cat = r.category_by_id(it.category_id()).name()
            whole = item_bbox(it)
            ib = whole.to_itype(ly.dbu) if not whole.empty() else None
            hit = owners(frames, ib)
            if not hit:
                stray += 1; continue
            for n in hit:
                counts[n][cat] = counts[n].get(cat, 0) + 1
    bad = run_problems(rundir, 'drcbatch', 'dotaper_drcbatch', 0 if any(counts.values()) or stray else rc, log)
    if not dbs:
        bad.append("no report database")
    if stray:
        bad.append(f"{stray} marker(s) outside every cell frame")
    incomplete = f"batch run incomplete: {'; '.join(bad)} (see {log})" if bad else ""
    for n, _ in frames:
        c = counts[n]
        if clean(c, bad):
            line = f"DRC {n}_ctx: clean"
        elif c:
            line = f"DRC {n}_ctx: FAIL " + ", ".join(f"{k} x{v}" for k, v in sorted(c.items())) + (f"; {incomplete}" if incomplete else "")
        else:
            line = f"DRC {n}_ctx: FAIL {incomplete}"
        with open(os.path.join(outdir, n + '.drc'), 'w') as f:
            f.write(line + "\n")
    print(f"drcbatch: {len(frames)} cells, {sum(1 for n in counts if counts[n])} with violations" + (f"; {incomplete}" if bad else ""))
    return 0

if __name__ == '__main__':
    sys.exit(main())
