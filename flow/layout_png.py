"""PNG of a layout (a cell or the routed block) from its GDS (KLayout LayoutView, kit layer properties).
usage: klayout -zz -r image.py -rd gds=... -rd lyp=... -rd out=..."""
import pya
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.load_layer_props(lyp)
lv.max_hier()
lv.zoom_fit()
lv.set_config("background-color", "#ffffff")
lv.save_image(out, 1600, 1400)
print("PNG %s" % out)
