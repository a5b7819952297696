import os
import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# GDS layers shown (SG13G2 layer table): Activ, GatPoly, Cont, NWell, Metal1-4, Via1-3, and
# the metals' text (port labels). Implants and markers only clutter a picture.
SHOWN = {(1, 0), (5, 0), (6, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (49, 0), (50, 0), (8, 25), (10, 25), (30, 25), (50, 25)}


def render(cell, gds, out):
    path = os.path.join(gds, cell + ".gds")
    if not os.path.isfile(path):
        raise SystemExit("png.py: no layout %s (run make layout first)" % path)
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    view.load_layout(path, True)
    view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        view.set_layer_properties(it, lp)
        it.next()
    top = view.cellview(0).layout().top_cell()
    if top.name != cell:
        raise SystemExit("png.py: top cell of %s is %s, not %s" % (path, top.name, cell))
    bbox = top.dbbox()
    # 40 nm a pixel at most, 800 px wide at most
    width = min(800, int(bbox.width() / 0.04))
    height = int(width * bbox.height() / bbox.width())
    view.zoom_box(bbox.enlarged(0.5, 0.5))
    target = os.path.join(out, "layout_%s.png" % cell)
    view.save_image(target, width, height)
    size = os.path.getsize(target)
    print("%s: %.2f x %.2f um, %d x %d px, %d bytes" % (target, bbox.width(), bbox.height(),
                                                       width, height, size))
    if size > 150000:
        raise SystemExit("png.py: %s is over 150 kB" % target)


cells = globals().get("cells", "chop_tg drv_ch").split()
gds = globals().get("gds", "build/layout")
out = globals().get("out", "doc")
for c in cells:
    render(c, gds, out)
