"""Read a KLayout LVS database and print a verdict; exit 0 only if every circuit pair matches.
usage: lvsdb_report.py file.lvsdb [TOP]"""
import sys
import klayout.db as db
l = db.LayoutVsSchematic(); l.read(sys.argv[1])
xr = l.xref()
ok = True; bad = []
npairs = 0
M = db.NetlistCrossReference.Match
MW = db.NetlistCrossReference.MatchWithWarning
for cp in xr.each_circuit_pair():
    a = cp.first().name if cp.first() else None
    b = cp.second().name if cp.second() else None
    npairs += 1
    if cp.status() != M:
        ok = False
        det = []
        for kind, it in (("net", xr.each_net_pair(cp)), ("pin", xr.each_pin_pair(cp)),
                         ("device", xr.each_device_pair(cp)), ("subckt", xr.each_subcircuit_pair(cp))):
            for p in it:
                if p.status() != M:
                    det.append("%s %s/%s %s" % (kind, p.first().expanded_name() if p.first() else '-',
                               p.second().expanded_name() if p.second() else '-', p.status()))
        bad.append("%s/%s %s: %s" % (a, b, cp.status(), "; ".join(det[:8])))
ref = l.reference
if ref is None or len(list(ref.each_circuit())) == 0:
    ok = False; bad.append("no schematic circuits in the database")
if len(sys.argv) > 2 and not any((cp.first() and cp.first().name == sys.argv[2] and cp.second())
                                 for cp in xr.each_circuit_pair()):
    ok = False; bad.append("top cell %s not paired" % sys.argv[2])
for b_ in bad: print("  " + b_)
print("LVS %s: %s (%d circuit pairs)" % (sys.argv[2] if len(sys.argv) > 2 else '', "match" if ok else "FAIL", npairs))
sys.exit(0 if ok else 1)
