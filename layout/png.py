# ------------------------------------------------------------------ png.py
# PNG picture of a built layout for the documents
#
# klayout -zz -r layout/png.py -rd gds=build/layout/pfd.gds -rd png=doc/layout_pfd.png

import os
import sys

import pya

WIDTH_PX = 900
OUTLINE  = (189, 4)

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("png.py: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"png.py: no layout {gds}")

view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# cell outlines hidden
layout = view.cellview(0).layout()
for node in view.each_layer():
    if node.layer_index() < 0:
        continue
    info = layout.get_info(node.layer_index())
    if (info.layer, info.datatype) == OUTLINE:
        node.visible = False

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height_px = int(WIDTH_PX * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, WIDTH_PX, height_px)
if os.path.getsize(png) > 200_000:
    sys.exit(f"png.py: {png} is over 200 kB")
print(f"png.py: wrote {png} ({os.path.getsize(png) // 1000} kB)")
