"""Copy of a GDS in which only labels on metal layers remain, for Magic's block extraction.
Magic reads a text on NWell (31/2, every tapless cell labels its NWell VDD) as a connection
to that net; KLayout ignores it. Block LVS must see only physical well ties (the taps' N+
and P+ diffusion), so every text off the metal layers is dropped before extraction.
Also dropped (issue 44): DigiBnd (16/0), the marker flow/gds_post.py adds over every cell for the
kit's DRC; Magic's GDS input reads the antenna cell's diode under it as dantenna w = l = 1.86 um with
its anode on a cell-local node (without it, and in the cell's own .mag: w 0.48 um, l 0.31 um on the
substrate, as the schematic and the kit's KLayout LVS of the block), so the block's netgen LVS failed
on the antenna cell's properties. The MOS devices extract alike with and without it; the cell-level
extraction (from the .mag) never sees it.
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
digi = ly.find_layer(16, 0)
nd = 0
if digi is not None:
    for c in ly.each_cell():
        nd += c.shapes(digi).size()
    ly.clear_layer(digi)
ly.write(sys.argv[2])
print(f"metal_labels: {n} non-metal label(s) and {nd} DigiBnd shape(s) dropped")
