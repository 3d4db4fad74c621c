"""A small PNG of a drawn block for the docs (make layout-png): the GDS drawn with
the kit's layer colours, no text layers, 800 px wide.

    klayout -zz -r layout/png.py -rd gds=build/gds/BLOCK.gds -rd png=doc/plots/layout_BLOCK.png
"""
import os

import pya

lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821 (given with -rd)
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
cell = view.active_cellview().cell
b = cell.dbbox()
width = 800
height = max(200, min(1600, int(width * b.height() / max(b.width(), 1e-9))))
view.save_image(png, width, height)  # noqa: F821
print(f"layout: drew {png}")
