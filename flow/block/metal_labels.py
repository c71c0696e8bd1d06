"""Copy of a GDS in which only labels on metal layers remain, for Magic's block extraction.
Magic reads a text on NWell (31/2, every tapless cell labels its NWell VDD) as a connection
to that net; KLayout ignores it. Block LVS must see only physical well ties (the taps' N+
and P+ diffusion), so every text off the metal layers is dropped before extraction.
usage: metal_labels.py IN.gds OUT.gds"""
import os
import sys

if len(sys.argv) != 3 or not os.path.isfile(sys.argv[1]):
    sys.stderr.write("usage: metal_labels.py IN.gds OUT.gds (IN must exist)\n")
    sys.exit(2)
import klayout.db as db  # noqa: E402

# GDS layer numbers of Metal1..Metal5, TopMetal1, TopMetal2 (kit layer table)
METAL = {8, 10, 30, 50, 67, 126, 134}
ly = db.Layout()
ly.read(sys.argv[1])
n = 0
for li in ly.layer_indexes():
    if ly.get_info(li).layer in METAL:
        continue
    for c in ly.each_cell():
        texts = [s for s in c.shapes(li).each() if s.is_text()]
        for s in texts:
            c.shapes(li).erase(s)
        n += len(texts)
ly.write(sys.argv[2])
print(f"metal_labels: {n} non-metal label(s) dropped")
