"""Second LVS sign-off with the kit's KLayout deck (run_lvs.py) on the delivered GDS.

  klvs.py cell CELL CELL.gds TAP.gds CELL.cdl TAP.cdl RUNDIR
      The cell is placed between two tap cells and flattened (top CELL_tt), so the bodies of
      its devices are tied by the taps' real diffusion ties (KLayout ignores the NWell label).
      Reference: tap and cell CDL under a wrapper CELL_tt (tap, cell, tap).
  klvs.py block TOP TOP.gds REF.cdl RUNDIR
      The routed block, flat, against its routed netlist (masters + OpenROAD CDL), in the deck's
      strict port mode (top ports compared by name: no --ignore_top_ports_mismatch). The deck
      runs on a copy of the GDS whose only texts are the top cell's: flattened, the cells' own
      pin labels (A, Y, ...) would otherwise name top nets too ("A|req_msg[5]") and the strict
      port check fails on names although every pin matches. In this mode the deck's own
      verdict ("Netlists match" in its log) must also be given.

run_lvs.py exits 0 on a mismatch, so the verdict is read from the .lvsdb with KLayout's API:
every circuit pair, net, device and pin pair must match, each top-level pin must pair with the
schematic pin of the same name, and both netlists must hold the same number (> 0) of devices.
The deck's own verdict ("Netlists match" in its log) is required too, in both modes (judge()):
the lvsdb alone matched a nand2 whose A and B labels were swapped, which the deck's strict port
check flags. A cell without devices (fill, tap) reduces to nothing in KLayout LVS and the deck
reports a mismatch by design; it is checked on the extracted netlist instead: no device, each
schematic pin is a net carrying its label, no net carries two pin labels, neither in the cell
nor between the taps (swapped rail labels join the taps' VDD and VSS); of the deck only a
finished run with a verdict is demanded there. Prints "KLVS <name>: match ..." or
"KLVS <name>: FAIL ..." (exit 1).

judge(log, bad, nodevice) is the final verdict (importable: `import klvs` with flow/ on
sys.path runs nothing), so that its boundaries are tested without running the deck.
"""
import os
import re
import subprocess
import sys
import time

USAGE = ("usage: klvs.py cell CELL CELL.gds TAP.gds CELL.cdl TAP.cdl RUNDIR | "
         "klvs.py block TOP TOP.gds REF.cdl RUNDIR")


def die(msg, code=2):
    sys.stderr.write(msg + "\n")
    sys.exit(code)


db = None    # klayout.db, imported by main() after the CLI check (a bad call gives one line)
DECK = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
# the deck's verdict lines (sg13g2.lvs writes one of them at the end of the comparison)
DECK_MATCH = "Congratulations! Netlists match."
DECK_MISMATCH = "Netlists don't match"


def deck_verdict(log):
    """The kit deck's own verdict from its log text: "match", "mismatch", "none" (no verdict
    line: the comparison did not finish) or "both" (the two lines: not one run's log)."""
    m, x = DECK_MATCH in log, DECK_MISMATCH in log
    return "both" if m and x else ("match" if m else ("mismatch" if x else "none"))


def judge(log, bad, nodevice=False):
    """Final verdict of one kit-LVS run: the list of problems (empty = match).
    log: the deck's log text; bad: the problems read from the lvsdb (verdict()) or, for a
    device-less schematic, from nodevice_check(); nodevice: the schematic holds no device.
    Both must agree on a match: the lvsdb's problems are kept, and the deck must say
    "Netlists match". A device-less cell is the one exception: the deck reports a mismatch
    there by design (nothing to compare), so it must only have given a verdict, and
    nodevice_check() (which fails on any device in the layout) decides."""
    out = list(bad)
    v = deck_verdict(log)
    said = {"none": "no verdict line", "both": "both verdict lines"}.get(v, v)
    if nodevice:
        if v not in ("match", "mismatch"):
            out.append(f"the deck gave no verdict ({said}; see run_lvs.log)")
    elif v != "match":
        out.append(f"the deck's verdict is not 'Netlists match' ({said}; strict port mode, see run_lvs.log)")
    return out


def fail(name, msg):
    print(f"KLVS {name}: FAIL {msg}")
    sys.exit(1)


def read(p):
    with open(p) as f:
        return f.read()


def subckt_pins(cdl, name):
    m = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s+([^\n]*)$", cdl, re.I | re.M)
    return m.group(1).split() if m else None


def boundary_width(cell, ly):
    """Width of the cell's prBoundary (189/4), in dbu."""
    return db.Region(cell.begin_shapes_rec(ly.layer(189, 4))).bbox().width()


def run_deck(name, gds, ref, top, rundir, extra):
    os.makedirs(rundir, exist_ok=True)
    cmd = [sys.executable, DECK, f"--layout={gds}", f"--netlist={ref}", f"--run_dir={rundir}",
           f"--topcell={top}", "--run_mode=flat"] + extra
    t0 = time.time()
    with open(os.path.join(rundir, "run_lvs.log"), "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    # the runner names its outputs after the layout file
    db_path = os.path.join(rundir, os.path.splitext(os.path.basename(gds))[0] + ".lvsdb")
    if rc != 0 or not os.path.isfile(db_path):
        fail(name, f"kit LVS did not finish (exit {rc}, see {rundir}/run_lvs.log)")
    return db_path, dt


def ndev(nl):
    return sum(1 for c in nl.each_circuit() for _ in c.each_device()) if nl else 0


def verdict(top, db_path):
    """List of mismatches read from the lvsdb (empty = match) and device counts. The top
    circuit's pin pairs must also pair equal names: KLayout pairs pins by topology, so with two
    symmetric inputs swapped (a NAND's A and B labels) every pair says Match."""
    lvs = db.LayoutVsSchematic()
    lvs.read(db_path)
    lay, ref, xref = lvs.netlist(), lvs.reference, lvs.xref()
    bad = []
    if xref is None:
        return ["no cross-reference in the lvsdb"], 0, 0
    X = db.NetlistCrossReference
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        bad.append("no circuit compared")
    for cp in pairs:
        a, b = cp.first(), cp.second()
        cn = (a or b).name if (a or b) else "?"
        if a is None or b is None:
            bad.append(f"circuit {cn} only in {'schematic' if a is None else 'layout'}")
            continue
        if cp.status() != X.Match:
            bad.append(f"circuit {cn}: {cp.status()}")
        if a.name.upper() == top.upper():
            for p in xref.each_pin_pair(cp):
                pa, pb = p.first(), p.second()
                if pa and pb and pa.expanded_name().upper() != pb.expanded_name().upper():
                    bad.append(f"top pin {pa.expanded_name()} (layout) paired with {pb.expanded_name()} (schematic)")
        for kind, it, nm in (("net", xref.each_net_pair(cp), lambda o: o.expanded_name()),
                             ("device", xref.each_device_pair(cp), lambda o: o.expanded_name()),
                             ("pin", xref.each_pin_pair(cp), lambda o: o.expanded_name())):
            for p in it:
                if p.status() not in (X.Match,):
                    o = p.first() or p.second()
                    side = "layout only" if p.second() is None else ("schematic only" if p.first() is None else str(p.status()))
                    bad.append(f"{kind} {nm(o) if o else '?'} ({side})")
    nl, nr = ndev(lay), ndev(ref)
    if nl != nr:
        bad.append(f"{nl} layout devices vs {nr} schematic devices")
    return bad, nl, nr


def label_nets(gds):
    """Nets of a GDS by KLayout connectivity over the conducting layers: the set of label
    names each net carries (one set per net that carries a label)."""
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay_ = lambda a, b: l2n.make_layer(ly.layer(a, b), f"l{a}_{b}")
    txt = lambda a, b: l2n.make_text_layer(ly.layer(a, b), f"t{a}_{b}")
    # Activ, GatPoly, Cont, Metal1 (drawing+pin), Via1, Metal2 (drawing+pin); labels on 8/25, 10/25
    act, poly, cont, via1 = lay_(1, 0), lay_(5, 0), lay_(6, 0), lay_(19, 0)
    m1 = lay_(8, 0) + lay_(8, 2)
    m2 = lay_(10, 0) + lay_(10, 2)
    l2n.register(m1, "m1"); l2n.register(m2, "m2")
    t1, t2 = txt(8, 25), txt(10, 25)
    for a in (act, poly, cont, m1, via1, m2):
        l2n.connect(a)
    for a, b in ((act, cont), (poly, cont), (cont, m1), (m1, via1), (via1, m2), (m1, t1), (m2, t2)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    labels = {}
    for c in l2n.netlist().each_circuit():
        for n in c.each_net():
            if n.name:
                labels.setdefault((c.name, n.cluster_id), set()).update(n.name.split(","))
    return list(labels.values())


def nodevice_check(db_path, gds, flat, pins, tpins):
    """Device-less cell. The kit deck extracts no circuit at all from it (nothing to compare),
    so: no device in the deck's extracted netlist; on the cell's own GDS every schematic pin
    is a labelled net and no net carries two pin labels; on the flat tap|cell|tap GDS no net
    carries two pin labels of the cell or the tap (rail labels swapped in the cell join the
    taps' VDD and VSS rails)."""
    lvs = db.LayoutVsSchematic()
    lvs.read(db_path)
    lay = lvs.netlist()
    bad = []
    if lay is None:
        return ["no extracted netlist"]
    if ndev(lay) != 0:
        # (the pin checks below join source and drain through Activ: only meaningful without devices)
        return [f"layout has {ndev(lay)} devices, schematic has none"]
    labels = label_nets(gds)
    named = set().union(*labels) if labels else set()
    miss = [p for p in pins if p not in named]
    if miss:
        bad.append("pins without a labelled net: " + " ".join(miss))
    for names in labels:
        both = sorted(set(pins) & names)
        if len(both) > 1:
            bad.append("pins shorted: " + " ".join(both))
    for names in label_nets(flat):
        both = sorted((set(pins) | set(tpins)) & names)
        if len(both) > 1:
            bad.append("pins shorted between the taps: " + " ".join(both))
    return list(dict.fromkeys(bad))    # (each rail pair is reported once, not once per net)


def report(name, bad, db_path):
    if bad:
        fail(name, "; ".join(bad[:6]) + (f"; ... {len(bad)} in all" if len(bad) > 6 else "") + f" (see {db_path})")


def cell_mode(cell, gds, tapgds, cdl, tapcdl, rundir):
    os.makedirs(rundir, exist_ok=True)
    txt, taptxt = read(cdl), read(tapcdl)
    pins = subckt_pins(txt, cell)
    tapname = os.path.basename(tapcdl)[:-4]
    tpins = subckt_pins(taptxt, tapname)
    if pins is None:
        fail(cell, f"no .subckt {cell} in {cdl}")
    if tpins is None:
        fail(cell, f"no .subckt {tapname} in {tapcdl}")
    top = cell + "_tt"
    # tap | cell | tap, flattened
    ly = db.Layout()
    ly.dbu = 0.001
    tl = db.Layout(); tl.read(tapgds)
    cl = db.Layout(); cl.read(gds)
    tc = ly.create_cell(tl.top_cell().name); tc.copy_tree(tl.top_cell())
    if cl.top_cell().name == tc.name:
        cc = tc
    else:
        cc = ly.create_cell(cl.top_cell().name); cc.copy_tree(cl.top_cell())
    if cc.name != cell:
        fail(cell, f"{gds} top cell is {cc.name}")
    wt, wc = boundary_width(tc, ly), boundary_width(cc, ly)
    if wt <= 0 or wc <= 0:
        fail(cell, "no prBoundary (189/4) in the cell or the tap")
    t = ly.create_cell(top)
    t.insert(db.CellInstArray(tc.cell_index(), db.Trans(0, 0)))
    t.insert(db.CellInstArray(cc.cell_index(), db.Trans(wt, 0)))
    t.insert(db.CellInstArray(tc.cell_index(), db.Trans(wt + wc, 0)))
    t.flatten(-1, True)
    flat = os.path.join(rundir, top + ".gds")
    opt = db.SaveLayoutOptions(); opt.add_cell(t.cell_index())
    ly.write(flat, opt)
    ref = os.path.join(rundir, top + ".cdl")
    tapx = " ".join(tpins)
    with open(ref, "w") as f:
        f.write(f"* {top}: {cell} between two {tapname} (klvs.py)\n{taptxt}\n{txt if cell != tapname else ''}\n"
                f".subckt {top} {' '.join(pins)}\n"
                f"XTAPL {tapx} {tapname}\nXCELL {' '.join(pins)} {cell}\nXTAPR {tapx} {tapname}\n.ends\n")
    # a cell without M-card (MOS) or D-card (diode) devices: check pins and absence of devices
    if not re.search(r"^[MD]\S*\s", txt, re.I | re.M):
        if re.search(r"^X\S*(\s+\S+){4}\s+sg13_\w+mos", txt, re.I | re.M):
            fail(cell, f"X-card MOS in {cdl}: the kit deck cannot read it (tclsh flow/cdl_mcards.tcl {cdl})")
        db_path, dt = run_deck(cell, flat, ref, top, rundir, [])
        bad = judge(read(os.path.join(rundir, "run_lvs.log")),
                    nodevice_check(db_path, gds, flat, pins, tpins), nodevice=True)
        report(cell, bad, rundir)
        print(f"KLVS {cell}: match (no devices; pins {' '.join(pins)} labelled) [{dt:.1f} s]")
        return
    db_path, dt = run_deck(cell, flat, ref, top, rundir, [])
    bad, nl, nr = verdict(top, db_path)
    if nr == 0:
        bad.append("empty reference netlist")
    report(cell, judge(read(os.path.join(rundir, "run_lvs.log")), bad), db_path)
    print(f"KLVS {cell}: match ({nl} devices, between two taps) [{dt:.1f} s]")


def block_mode(top, gds, ref, rundir):
    os.makedirs(rundir, exist_ok=True)
    ly = db.Layout()
    ly.read(gds)
    tops = [c for c in ly.top_cells() if c.name == top]
    if not tops:
        fail(top, f"no top cell {top} in {gds}")
    ntext = 0
    for c in ly.each_cell():
        if c.cell_index() == tops[0].cell_index():
            continue
        for li in ly.layer_indexes():
            sh = c.shapes(li)
            texts = [t for t in sh.each(db.Shapes.STexts)]
            for t in texts:
                sh.erase(t)
            ntext += len(texts)
    lgds = os.path.join(rundir, top + ".gds")
    ly.write(lgds)
    db_path, dt = run_deck(top, os.path.abspath(lgds), os.path.abspath(ref), top, rundir, [])
    bad, nl, nr = verdict(top, db_path)
    if nr == 0:
        bad.append("empty reference netlist")
    report(top, judge(read(os.path.join(rundir, "run_lvs.log")), bad), db_path)
    print(f"KLVS {top}: match ({nl} devices, flat) [{dt:.1f} s]")


def main():
    global db
    args = sys.argv[1:]
    if not args or args[0] not in ("cell", "block") or \
            (args[0] == "cell" and len(args) != 7) or (args[0] == "block" and len(args) != 5):
        die(USAGE)
    for f in (args[2:6] if args[0] == "cell" else args[2:4]):
        if not os.path.isfile(f):
            die(f"klvs.py: cannot read {f}")
    if not os.path.isfile(DECK):
        die(f"klvs.py: kit LVS runner not found: {DECK}")
    import klayout.db
    db = klayout.db
    (cell_mode if args[0] == "cell" else block_mode)(*args[1:])


if __name__ == "__main__":
    main()
