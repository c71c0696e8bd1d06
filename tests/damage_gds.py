"""Damage a copy of the block GDS in the tap cell (so every tap of the block is hit).
  strap: cut the Metal1 strap between the tap's N+ tie and the VDD rail
  ntie:  remove the N+ tie (Activ and Cont inside the NWell)
usage: damage_gds.py IN.gds OUT.gds TAPCELL strap|ntie"""
import os
import sys

if len(sys.argv) != 5 or sys.argv[4] not in ("strap", "ntie") or not os.path.isfile(sys.argv[1]):
    sys.stderr.write("usage: damage_gds.py IN.gds OUT.gds TAPCELL strap|ntie\n")
    sys.exit(2)
import klayout.db as db  # noqa: E402

src, out, tapname, mode = sys.argv[1:]
ly = db.Layout()
ly.read(src)
tap = ly.cell(tapname)
if tap is None:
    sys.stderr.write(f"damage_gds.py: no cell {tapname} in {src}\n")
    sys.exit(2)
L = lambda a, b: ly.layer(a, b)
reg = lambda li: db.Region(tap.shapes(li))
nw, act, cont, m1, m1pin = reg(L(31, 0)), reg(L(1, 0)), reg(L(6, 0)), L(8, 0), reg(L(8, 2))
ntie = act & nw
if ntie.is_empty():
    sys.stderr.write(f"damage_gds.py: {tapname} has no N+ tie (Activ in NWell)\n")
    sys.exit(2)
if mode == "ntie":
    for li, r in ((L(1, 0), act - nw), (L(6, 0), cont - nw)):
        tap.shapes(li).clear()
        tap.shapes(li).insert(r)
else:
    # band between the top of the tie's contacts and the bottom of the VDD rail (top pin)
    tb = (cont & nw).bbox()
    rail = max(m1pin.each(), key=lambda p: p.bbox().top).bbox()
    y0, y1 = tb.top + 100, rail.bottom - 100
    if y1 <= y0:
        sys.stderr.write("damage_gds.py: no room between the tie and the rail\n")
        sys.exit(2)
    band = db.Region(db.Box(tap.bbox().left - 1000, y0, tap.bbox().right + 1000, y1))
    r = db.Region(tap.shapes(m1)) - band
    tap.shapes(m1).clear()
    tap.shapes(m1).insert(r)
n = sum(1 for _ in ly.top_cell().each_inst() if _.cell.name == tapname)
ly.write(out)
print(f"damage_gds: {mode} in {tapname} ({n} tap instances in {ly.top_cell().name})")
