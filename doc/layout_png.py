# Generates doc/layout.png from the built GDS (make layout-png):
#   klayout -zz -rd gds=build/layout/nelif_biquad.gds -rd png=doc/layout.png -r doc/layout_png.py

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("layout_png.py: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"layout_png.py: {gds} does not exist; run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.isfile(layers):
    view.load_layer_props(layers)

# Text and pin layers turn the picture into a blur at this size
for node in view.each_layer():
    if node.source_datatype in (2, 25):
        node.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
width = 1600
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width, height)
size = os.path.getsize(png)
if size > 200_000:
    sys.exit(f"layout_png.py: {png} is {size} bytes, over the 200 kB budget")
print(f"{png}: {width} x {height}, {size} bytes")
