"""Merge the routed DEF with our cells' GDS (KLayout).
usage: gds.py TOP block.def out.gds TECH.lef CELLS.lef MAP CELLGDS...
Fails if any instantiated cell has no GDS, or any cell other than DEF vias stays empty."""
import os, sys
import klayout.db as db

top, deff, out, techlef, celllef, mapf = sys.argv[1:7]
cellgds = sys.argv[7:]
opt = db.LoadLayoutOptions()
cfg = opt.lefdef_config
cfg.map_file = mapf
cfg.lef_files = [os.path.abspath(techlef), os.path.abspath(celllef)]
cfg.read_lef_with_def = False
cfg.produce_cell_outlines = False
ly = db.Layout()
ly.read(deff, opt)
topc = ly.cell(top)
# LEF macros become (abstract) cells: empty them, then read the real cell layouts
lefcells = set()
for c in ly.each_cell():
    if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA"):
        c.clear(); lefcells.add(c.name)
for g in cellgds:
    ly.read(g)
out_ly = db.Layout(); out_ly.dbu = ly.dbu
t = out_ly.create_cell(top)
t.copy_tree(topc)
bad = [c.name for c in out_ly.each_cell() if c.is_empty()]
orph = [c.name for c in out_ly.each_cell() if c.name != top and c.parent_cells() == 0]
if bad or orph:
    print("GDS FAIL: empty cells %s, orphans %s" % (bad, orph)); sys.exit(1)
out_ly.write(out)
print("GDS %s: %d cells merged (%s)" % (out, len(lefcells), out))
