# Layout picture of the KARDIS core

import os

import pya

gds = globals().get("gds", "build/layout/kardis_core.gds")
png = globals().get("png", "doc/kardis_core.png")
width = int(globals().get("width", "1000"))
box = globals().get("box", "")

# draw with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
if box:
    x0, y0, x1, y1 = (float(v) for v in box.split(","))
    bbox = pya.DBox(x0, y0, x1, y1)
else:
    bbox = view.active_cellview().layout().top_cell().dbbox()
height = max(1, int(width * bbox.height() / bbox.width()))
view.resize(width, height)
view.zoom_box(bbox)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
