# Picture of a drawn cell for the datasheet, run as
# klayout -zz -rd gds=build/layout/CELL.gds -rd png=doc/figures/CELL.png -r doc/cell_png.py
import os

import pya

PIXELS = 640
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.bbox()
height = max(1, round(PIXELS * box.height() / max(box.width(), 1)))
view.save_image(png, PIXELS, min(height, 2 * PIXELS))
