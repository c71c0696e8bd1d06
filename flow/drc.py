"""Kit DRC (run_drc.py --no_density, extra rules on) of one GDS, result read from the report DB.
usage: drc.py TOP layout.gds RUNDIR [--ctx TAP.gds]
With --ctx the cell is framed by a tap cell on each side (abutted), as in a row:
ordinary cells carry no well/substrate tie, so LU.a/LU.b need the row context.
Exit 0 only if the report database holds zero items."""
import os, subprocess, sys
import klayout.db as db
import klayout.rdb as rdb

def frame(cell_gds, tap_gds, out, top):
    ly = db.Layout(); ly.read(cell_gds)
    tly = db.Layout(); tly.read(tap_gds)
    cell = ly.top_cell()
    tap = ly.create_cell(tly.top_cell().name)
    tap.copy_tree(tly.top_cell())
    bb = lambda c, l: db.Region(c.begin_shapes_rec(l)).bbox()
    bl = ly.layer(189, 4)
    tw = bb(tap, bl).width(); cw = bb(cell, bl).width()
    t = ly.create_cell(top)
    t.insert(db.CellInstArray(tap.cell_index(), db.Trans(0, 0)))
    t.insert(db.CellInstArray(cell.cell_index(), db.Trans(tw, 0)))
    t.insert(db.CellInstArray(tap.cell_index(), db.Trans(tw + cw, 0)))
    ly.write(out)

def main():
    a = sys.argv[1:]
    top, gds, rundir = a[0], a[1], a[2]
    os.makedirs(rundir, exist_ok=True)
    if '--ctx' in a:
        ctx = os.path.join(rundir, top + '_ctx.gds')
        frame(gds, a[a.index('--ctx') + 1], ctx, top + '_ctx')
        gds, top = ctx, top + '_ctx'
    deck = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py')
    log = os.path.join(rundir, 'drc.log')
    with open(log, 'w') as f:
        subprocess.run([sys.executable, deck, '--path=' + gds, '--topcell=' + top,
                        '--run_dir=' + rundir, '--no_density', '--run_mode=flat'],
                       stdout=f, stderr=subprocess.STDOUT)
    dbs = [os.path.join(rundir, p) for p in os.listdir(rundir) if p.endswith('.lyrdb')]
    if not dbs:
        print(f"DRC {top}: FAIL no report database (see {log})"); return 1
    counts = {}
    for p in dbs:
        r = rdb.ReportDatabase(''); r.load(p)
        for it in r.each_item():
            cat = r.category_by_id(it.category_id()).name()
            counts[cat] = counts.get(cat, 0) + 1
    if counts:
        print(f"DRC {top}: FAIL " + ", ".join(f"{k} x{v}" for k, v in sorted(counts.items())))
        return 1
    print(f"DRC {top}: clean")
    return 0

if __name__ == '__main__':
    sys.exit(main())
