# Layout picture of the KARDIS core

import os

import pya

gds = globals().get("gds", "build/layout/kardis_core.gds")
png = globals().get("png", "doc/kardis_core.png")
width = int(globals().get("width", "1000"))
box = globals().get("box", "")
PIN_TEXT = 25

# The view is editable so that texts can be erased from the loaded copy
view = pya.LayoutView(True)
view.load_layout(gds, True)
layout = view.active_cellview().layout()

# drop the PCells' own texts (device names, sub!, well, rppd values), keep the pin labels
erased = 0
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == PIN_TEXT:
            continue
        shapes = cell.shapes(index)
        texts = list(shapes.each(pya.Shapes.STexts))
        for text in texts:
            shapes.erase(text)
        erased += len(texts)
print(f"left out {erased} PCell texts")

# draw with the kit's layer colours
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
if box:
    x0, y0, x1, y1 = (float(v) for v in box.split(","))
    bbox = pya.DBox(x0, y0, x1, y1)
else:
    bbox = layout.top_cell().dbbox()
height = max(1, int(width * bbox.height() / bbox.width()))
view.resize(width, height)
view.zoom_box(bbox)
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
