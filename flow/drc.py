"""Kit DRC (run_drc.py --no_density, extra rules on) of one GDS, result read from the report DB.
usage: drc.py TOP layout.gds RUNDIR [--ctx TAP.gds] [--deck DIR] [--cells FILE]
With --ctx the cell is framed by a tap cell on each side (abutted), as in a row:
ordinary cells carry no well/substrate tie, so LU.a/LU.b need the row context.
--deck DIR (or env DOTAPER_DRC_DECK) is the directory holding run_drc.py; default the kit's.
--cells FILE (flow/array.py's OUT.cells: name x0 y0 x1 y1 per placed cell, um) names, on a
failure, the cells whose box each marker touches (the abutment array: the faulty cell or pair).
Exit 0 only if run_drc.py exited 0, every deck it started (the main tables and
sg13g2_maximal) logged its completion, the thick-oxide rules (REQUIRED below) were
evaluated (their "Rule X: N error(s)" lines in the run log), and the report holds zero items."""
import os, re, subprocess, sys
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

# rules that must have run: the thick-oxide NWell rules of the maximal deck, and their DigiBnd forms
REQUIRED = ['NW.c1', 'NW.d1', 'NW.e1', 'NW.c1.dig', 'NW.d1.dig', 'NW.e1.dig']

def run_problems(rundir, stem, top, rc, log):
    """What shows that the kit run did not finish: a list of reasons (empty if it did)."""
    text = open(log, errors='replace').read()
    bad = []
    if rc != 0:
        bad.append(f"run_drc.py exit {rc}")
    if re.search(r'Traceback|generated an exception|^ERROR: ', text, re.M):
        bad.append("run_drc.py raised an error")
    decks = re.findall(r'Running IHP-SG13G2 (\S+) checks on design', text)
    if 'sg13g2_maximal' not in decks:
        bad.append("maximal deck not started")
    if not [d for d in decks if d != 'sg13g2_maximal']:
        bad.append("main deck not started")
    for d in decks:
        dl = os.path.join(rundir, f"{stem}_{top}_{d}.log")
        done = os.path.exists(dl) and re.search(r'KLayout DRC run for .* completed in', open(dl, errors='replace').read())
        if not done:
            bad.append(f"deck {d} did not complete")
    ran = set(re.findall(r'^Rule (\S+): \d+ error', text, re.M))
    miss = [r for r in REQUIRED if r not in ran]
    if miss:
        bad.append("rules not evaluated: " + " ".join(miss))
    return bad

# markers a clean layout may hold (the verdict; tests/gates.py calls clean() with numbers)
MAX_MARKERS = 0

def clean(counts, problems):
    """counts {rule: markers} of the report, problems of run_problems: True when the run
    completed and the report holds at most MAX_MARKERS markers"""
    return sum(counts.values()) <= MAX_MARKERS and not problems

def item_bbox(it):
    """Bounding box (um) of every value of a report-database item (empty if it has no shape)."""
    bb = db.DBox()
    for v in it.each_value():
        if v.is_box(): bb += v.box()
        elif v.is_polygon(): bb += v.polygon().bbox()
        elif v.is_edge(): bb += v.edge().bbox()
        elif v.is_edge_pair(): bb += v.edge_pair().bbox()
        elif v.is_path(): bb += v.path().bbox()
    return bb

def marker_cells(dbs, cellsfile, most=12):
    """Names of the placed cells (box file of flow/array.py) each marker touches, each group of
    names once ("a|b" for a marker on the abutment of a and b), most frequent first."""
    boxes = []
    for line in open(cellsfile):
        f = line.split()
        if len(f) == 5:
            boxes.append((f[0], db.DBox(float(f[1]), float(f[2]), float(f[3]), float(f[4]))))
    groups = {}
    for p in dbs:
        r = rdb.ReportDatabase(''); r.load(p)
        for it in r.each_item():
            bb = item_bbox(it)
            names = sorted({n for n, b in boxes if not bb.empty() and b.touches(bb)}) if not bb.empty() else []
            key = "|".join(names) if names else "outside every cell"
            groups[key] = groups.get(key, 0) + 1
    out = [f"{k} x{v}" for k, v in sorted(groups.items(), key=lambda kv: -kv[1])]
    return out[:most] + ([f"... {len(out) - most} more"] if len(out) > most else [])

def main():
    a = sys.argv[1:]
    if len(a) < 3 or a[0].startswith('-'):
        print("usage: drc.py TOP layout.gds RUNDIR [--ctx TAP.gds] [--deck DIR] [--cells FILE]", file=sys.stderr); return 2
    top, gds, rundir = a[0], a[1], a[2]
    deckdir = os.environ.get('DOTAPER_DRC_DECK') or os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2/libs.tech/klayout/tech/drc')
    if '--deck' in a:
        deckdir = a[a.index('--deck') + 1] if a.index('--deck') + 1 < len(a) else ''
    if not os.path.isfile(os.path.join(deckdir, 'run_drc.py')):
        print(f"drc.py: no run_drc.py in deck directory '{deckdir}'", file=sys.stderr); return 2
    os.makedirs(rundir, exist_ok=True)
    if '--ctx' in a:
        ctx = os.path.join(rundir, top + '_ctx.gds')
        frame(gds, a[a.index('--ctx') + 1], ctx, top + '_ctx')
        gds, top = ctx, top + '_ctx'
    deck = os.path.join(deckdir, 'run_drc.py')
    log = os.path.join(rundir, 'drc.log')
    with open(log, 'w') as f:
        rc = subprocess.run([sys.executable, deck, '--path=' + gds, '--topcell=' + top,
                        '--run_dir=' + rundir, '--no_density', '--run_mode=flat'],
                       stdout=f, stderr=subprocess.STDOUT).returncode
    dbs = [os.path.join(rundir, p) for p in os.listdir(rundir) if p.endswith('.lyrdb')]
    if not dbs:
        print(f"DRC {top}: FAIL no report database (see {log})"); return 1
    counts = {}
    for p in dbs:
        r = rdb.ReportDatabase(''); r.load(p)
        for it in r.each_item():
            cat = r.category_by_id(it.category_id()).name()
            counts[cat] = counts.get(cat, 0) + 1
    # run_drc.py exits 1 on violations: its exit status counts only when the report is empty
    bad = run_problems(rundir, os.path.splitext(os.path.basename(gds))[0], top, 0 if counts else rc, log)
    incomplete = f"deck did not run completely: {'; '.join(bad)} (see {log})" if bad else ""
    if clean(counts, bad):
        print(f"DRC {top}: clean")
        return 0
    if counts:
        where = ""
        if '--cells' in a and a.index('--cells') + 1 < len(a):
            where = "; at " + ", ".join(marker_cells(dbs, a[a.index('--cells') + 1]))
        print(f"DRC {top}: FAIL " + ", ".join(f"{k} x{v}" for k, v in sorted(counts.items()))
              + where + (f"; {incomplete}" if incomplete else ""))
        return 1
    print(f"DRC {top}: FAIL {incomplete}")
    return 1

if __name__ == '__main__':
    sys.exit(main())
