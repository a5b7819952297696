import os
import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# GDS layers shown (SG13G2 layer table): Activ, GatPoly, NWell, Metal1-5, Via1-4, the metals'
# pins and text. The TopMetal ring and stripes would hide the block.
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (19, 0), (29, 0), (49, 0), (66, 0),
         (8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (8, 25), (10, 25), (30, 25), (50, 25),
         (67, 25)}

gds = globals().get("gds", "build/flow/results/ihp-sg13g2/clkgen/base/6_final.gds")
out = globals().get("out", "doc/clkgen_flow.png")
if not os.path.isfile(gds):
    raise SystemExit("png.py: no layout %s (run flow/clkgen.sh first)" % gds)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.5")
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    view.set_layer_properties(it, lp)
    it.next()
top = view.cellview(0).layout().top_cell()
if top.name != "clkgen":
    raise SystemExit("png.py: top cell of %s is %s, not clkgen" % (gds, top.name))
bbox = top.dbbox()
shown = bbox.enlarged(6, 6)   # room for the pins' labels past the edge
width = 800
height = int(width * shown.height() / shown.width())
view.zoom_box(shown)
view.save_image(out, width, height)
size = os.path.getsize(out)
print("%s: %.2f x %.2f um, %d x %d px, %d bytes" % (out, bbox.width(), bbox.height(), width,
                                                   height, size))
if size > 150000:
    raise SystemExit("png.py: %s is over 150 kB" % out)
