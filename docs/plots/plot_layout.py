"""Draws the rational cell's layout (build/layout/avfi_cell.gds, from `make layout`) with the kit's
layer colours into docs/plots/avfi_cell_layout.png, a small picture for the datasheet.
Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r docs/plots/plot_layout.py
     [-rd gds=build/layout/avfi_cell.gds -rd png=docs/plots/avfi_cell_layout.png]
"""
import os

import pya

GDS = globals().get("gds", "build/layout/avfi_cell.gds")
PNG = globals().get("png", "docs/plots/avfi_cell_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 700, 860)
print(f"wrote {PNG}")
