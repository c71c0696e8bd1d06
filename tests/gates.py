"""Boundary cases of every Python gate (issue 22): each check's comparison is a function of the
check's own module (imported, not run), called with numbers, boxes or device lists just past
its limit (must fail) and just inside (must pass). No deck run.
usage: $PYTHON_EXE tests/gates.py    one line per case, as tests/gates.tcl:
    PASS [limit <fault>] <gate>: <case> -> <verdict> as expected   (FAIL ... when not)
exit 1 if any case got the wrong verdict. The limits placed here are the stated ones
(README): a limit changed in a check moves its boundary and fails a case here."""
import os
import sys
import tempfile

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "char"))
import klayout.db as db  # noqa: E402
import drc  # noqa: E402
import drcbatch  # noqa: E402
import kitxor  # noqa: E402
import thickox  # noqa: E402
import lefcheck  # noqa: E402

EPS = 1e-3
ncase, nfail, gates = 0, 0, []
briefs = []
for f in (os.path.join(ROOT, "spec", "brief.tsv"), os.path.join(ROOT, "..", "shared", "spec", "brief.tsv")):
    if os.path.isfile(f):
        briefs = [l.split("\t")[1] for l in open(f) if l.startswith("fault\t")]
        break


def case(tag, gate, what, got, want):
    global ncase, nfail
    ncase += 1
    if gate not in gates:
        gates.append(gate)
    t = f"[limit {tag}] " if tag else ""
    v = "pass" if got else "fail"
    if tag and briefs and tag not in briefs:
        nfail += 1
        print(f"FAIL {t}{gate}: {what} -> fault id '{tag}' not in spec/brief.tsv")
    elif bool(got) == bool(want):
        print(f"PASS {t}{gate}: {what} -> {v} as expected")
    else:
        nfail += 1
        print(f"FAIL {t}{gate}: {what} -> {v}, expected {'pass' if want else 'fail'}")


# ---- flow/drc.py: the report holds zero markers and the run completed (drc.clean) ----
for counts, want in (({}, 1), ({"M1.b": 1}, 0), ({"M1.b": 1, "NW.c1": 2}, 0)):
    case("spacing_cut", "drc marker count", f"markers {counts or 'none'} (limit 0), run complete", drc.clean(counts, []), want)
case("spacing_cut", "drc marker count", "no markers, run incomplete", drc.clean({}, ["deck sg13g2_maximal did not complete"]), 0)


# ---- flow/drc.py run_problems: the deck ran completely (exit 0, every deck's completion line,
# the thick-oxide rules evaluated) ----
def run_case(what, want, rc=0, drop_rule=None, drop_done=None, extra=""):
    with tempfile.TemporaryDirectory() as d:
        decks = ["sg13g2_minimal", "sg13g2_maximal"]
        log = os.path.join(d, "drc.log")
        with open(log, "w") as f:
            for k in decks:
                f.write(f"Running IHP-SG13G2 {k} checks on design x.gds\n")
            for r in drc.REQUIRED + ["M1.b"]:
                if r != drop_rule:
                    f.write(f"Rule {r}: 0 error(s)\n")
            f.write(extra)
        for k in decks:
            with open(os.path.join(d, f"x_top_{k}.log"), "w") as f:
                f.write("" if k == drop_done else f"KLayout DRC run for x.gds completed in 3 s\n")
        bad = drc.run_problems(d, "x", "top", rc, log)
        case("dead_drc_deck", "drc deck completion", what + (f" ({'; '.join(bad)})" if bad else ""), not bad, want)


run_case("both decks completed, every thick-oxide rule evaluated, exit 0", 1)
for r in drc.REQUIRED:
    run_case(f"rule {r} not evaluated", 0, drop_rule=r)
run_case("maximal deck without its completion line", 0, drop_done="sg13g2_maximal")
run_case("main deck without its completion line", 0, drop_done="sg13g2_minimal")
run_case("run_drc.py exit 1", 0, rc=1)
run_case("a traceback in the log", 0, extra="Traceback (most recent call last):\n")
case("dead_drc_deck", "drc deck completion", "stated thick-oxide rules NW.c1/d1/e1 and their .dig forms",
     sorted(drc.REQUIRED) == sorted(["NW.c1", "NW.d1", "NW.e1", "NW.c1.dig", "NW.d1.dig", "NW.e1.dig"]), 1)

# ---- flow/drcbatch.py owners: a marker belongs to the frame it overlaps or touches; one
# 1 dbu off every frame is outside (and fails every cell) ----
frames = [("cell_a", db.Box(0, 0, 10000, 5000)), ("cell_b", db.Box(0, 15000, 10000, 20000))]
for what, box, want in (("inside cell_a", db.Box(100, 100, 200, 200), ["cell_a"]),
                        ("touching cell_a's right edge", db.Box(10000, 100, 10100, 200), ["cell_a"]),
                        ("1 dbu right of cell_a", db.Box(10001, 100, 10100, 200), []),
                        ("touching cell_b's bottom edge", db.Box(100, 14900, 200, 15000), ["cell_b"]),
                        ("1 dbu below cell_b", db.Box(100, 14900, 200, 14999), []),
                        ("no shape", None, [])):
    got = drcbatch.owners(frames, box)
    case("spacing_cut", "drcbatch attribution", f"marker {what}: given to {got or 'no cell (outside every frame)'}", got == want, 1)

# ---- flow/kitxor.py copied: C = min over the kit layers of the covered share fails at >= 0.85 ----
T = 0.85
for what, cov, want in ((f"C just above {T}", [T * (1 + EPS), 0.99, None], 0),
                        (f"C just below {T}", [T * (1 - EPS), 0.99, 1.0], 1),
                        (f"C exactly {T}", [0.99, T, 1.0], 0),
                        ("one layer just below, the others 1.0", [1.0, 1.0, T * (1 - EPS)], 1)):
    C, hit = kitxor.copied(cov)
    case("kit_copy_moved", "kitxor 0.85", f"{what}: shares {cov} -> C {C:.6f}", not hit, want)
case("kit_copy_moved", "kitxor 0.85", "stated threshold 0.85 (the default)", kitxor.THRESHOLD == T, 1)

# ---- flow/thickox.py oxide: thin-oxide devices not excepted, at most 0 ----
hv = [("XMN0", "sg13_hv_nmos"), ("XMP0", "sg13_hv_pmos")]
for what, devs, exc, want in (
        ("all sg13_hv_*", hv, [], 1),
        ("one sg13_lv_pmos (limit 0 + 1)", hv + [("XMP1", "sg13_lv_pmos")], [], 0),
        ("one sg13_lv_pmos listed as an exception", hv + [("XMP1", "sg13_lv_pmos")], [("c", "XMP1", "sg13_lv_pmos")], 1),
        ("exception for another model", hv + [("XMP1", "sg13_lv_pmos")], [("c", "XMP1", "sg13_lv_nmos")], 0),
        ("exception for another cell", hv + [("XMP1", "sg13_lv_pmos")], [("d", "XMP1", "sg13_lv_pmos")], 0)):
    bad, used, matched = thickox.oxide("c", devs, exc, "x.spice")
    case("thin_oxide", "thickox count", what + (f" ({'; '.join(bad)})" if bad else ""), thickox.passes(bad), want)
bad, used, matched = thickox.oxide("c", hv, [("c", "XMP9", "sg13_lv_pmos")], "x.spice")
bad += thickox.stale("c", [("c", "XMP9", "sg13_lv_pmos")], matched, "exc.txt", ["x.spice"])
case("thin_oxide", "thickox count", "a stale exception (names no device)", thickox.passes(bad), 0)

# ---- char/lefcheck.py: LEF pin = labelled pin shapes (XOR empty, no tolerance), Metal1 = pins
# + OBS, rails across the full width ----
dbu = 0.001
g = db.Region(db.Box(100, 200, 400, 900))
for what, rects, want in (("LEF rect equal to the pin shape", [(0.1, 0.2, 0.4, 0.9)], 1),
                          ("LEF rect moved 1 dbu right", [(0.101, 0.2, 0.401, 0.9)], 0),
                          ("LEF rect 1 dbu shorter", [(0.1, 0.2, 0.4, 0.899)], 0),
                          ("LEF rect 0.4 nm off (read on the 1 nm grid)", [(0.1004, 0.2, 0.4004, 0.9)], 1),
                          ("LEF rect split in two abutting halves", [(0.1, 0.2, 0.4, 0.5), (0.1, 0.5, 0.4, 0.9)], 1)):
    e = lefcheck.pin_error("A", "Metal1", rects, g, dbu)
    case("lef_pin_moved", "lefcheck pin", what + (f" ({e})" if e else ""), e == "", want)
pins = db.Region(db.Box(0, 0, 1000, 100)); obs = db.Region(db.Box(300, 500, 600, 800))
for what, m1, o, want in (("layout Metal1 = pins + OBS", (pins + obs).merged(), obs, 1),
                          ("OBS removed", (pins + obs).merged(), db.Region(), 0),
                          ("OBS 1 dbu short of the layout's Metal1", (pins + obs).merged(), db.Region(db.Box(300, 500, 600, 799)), 0),
                          ("OBS 1 dbu beyond the layout's Metal1", (pins + obs).merged(), db.Region(db.Box(300, 500, 600, 801)), 0)):
    miss, extra, lef = lefcheck.obs_diff(m1, pins, o)
    case("lef_attributes", "lefcheck OBS", what, miss.is_empty() and extra.is_empty(), want)
w, h, rw = 1440, 4620, 440
vdd = db.Region(db.Box(0, h - rw // 2, w, h + rw // 2)); vss = db.Region(db.Box(0, -rw // 2, w, rw // 2))
for what, rv, m1x, want in (("rails across the full width", vdd, db.Region(), 1),
                            ("VDD rail 1 dbu short of the right edge", db.Region(db.Box(0, h - rw // 2, w - 1, h + rw // 2)), db.Region(), 0),
                            ("VDD rail 1 dbu narrower than the template's", db.Region(db.Box(0, h - rw // 2, w, h + rw // 2 - 1)), db.Region(), 0),
                            ("LEF Metal1 1 dbu past the right edge", vdd, db.Region(db.Box(w, 1000, w + 1, 1100)), 0),
                            ("LEF Metal1 up to the right edge", vdd, db.Region(db.Box(w - 1, 1000, w, 1100)), 1)):
    m1 = (vdd + vss).merged()
    lef = (rv + vss + m1x).merged()
    why = lefcheck.rail_errors(w, h, rw, {"VDD": rv, "VSS": vss}, m1, lef, dbu, rw * dbu)
    case("", "lefcheck rails", what + (f" ({'; '.join(why)})" if why else ""), not why, want)

print(f"gates.py: {len(gates)} gates, {ncase} cases, {nfail} wrong")
sys.exit(1 if nfail else 0)
