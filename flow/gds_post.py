"""Post-process a cell GDS from magic:
- add DigiBnd (16/0) over the prBoundary (189/4);
- replace the ThickGateOx (44/0) that magic grows around each hv diffusion by one
  row-high rectangle over the whole cell, widened by TGO_XEXT on left and right, so
  that abutted cells merge into one strip (TGO.e/TGO.f 0.86 otherwise fail at cell
  edges) and TGO.c (0.27 around hv Activ) holds for diffusion near the cell edge.
DigiBnd marks the digital thick-oxide area where the kit relaxes NW.c1/d1/e1/f1
(see docs/template.md). Magic's own digisub type would isolate the substrate in
extraction, so the marker is added on the GDS only.
usage: gds_post.py in.gds out.gds"""
import sys
import klayout.db as db

src, dst = sys.argv[1:3]
ly = db.Layout()
ly.read(src)
bnd = ly.layer(189, 4)
digi = ly.layer(16, 0)
tgo = ly.layer(44, 0)
TGO_XEXT = 0.30  # um, see docs/template.md
for c in ly.each_cell():
    r = db.Region(c.shapes(bnd))
    if not r.is_empty():
        c.shapes(digi).insert(r)
        c.shapes(tgo).clear()
        b = r.bbox()
        x = int(round(TGO_XEXT / ly.dbu))
        c.shapes(tgo).insert(db.Box(b.left - x, b.bottom, b.right + x, b.top))
ly.write(dst)
