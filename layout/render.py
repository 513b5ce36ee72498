# Generates the layout plot of a GDS file with KLayout (make layout-plot)
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: render.py LAYOUT.gds PLOT.png")
gds_path, png_path = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds_path):
    sys.exit(f"render.py: no layout at {gds_path}")

pdk_root = os.environ.get("PDK_ROOT")
if not pdk_root:
    sys.exit("render.py: PDK_ROOT is not set")
layer_properties = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(layer_properties):
    sys.exit(f"render.py: no layer properties at {layer_properties}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
cell_index = view.load_layout(gds_path, True)
view.load_layer_props(layer_properties)
view.max_hier()

layout = view.cellview(cell_index).layout()
top = view.cellview(cell_index).cell
if top is None:
    sys.exit(f"render.py: {gds_path} has no top cell")

# title
box = top.dbbox()
title_layer = layout.layer(db.LayerInfo(0, 0, "title"))
title = db.DText(f"{top.name}: generated from {os.path.basename(gds_path)}",
                 db.DTrans(box.left, box.top + 0.08 * box.height()))
title.size = 0.03 * box.width()
top.shapes(title_layer).insert(title)
view.add_missing_layers()
frame = box.enlarged(0.03 * box.width(), 0.12 * box.height())
width = 1200
height = round(width * frame.height() / frame.width())
view.save_image_with_options(png_path, width, height, 0, 1, 0, frame, False)
print(f"render.py: wrote {png_path}")
