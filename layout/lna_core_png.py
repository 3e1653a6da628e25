# LNA core layout picture

import os

import pya

GDS = os.environ.get("LNA_CORE_GDS", "build/layout/lna_core.gds")
PNG = os.environ.get("LNA_CORE_PNG", "doc/lna_core_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the GDS with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Render at a width that keeps the file small
box = view.active_cellview().cell.dbbox()
height = 900
width = int(height * box.width() / box.height()) + 1
view.save_image(PNG, width, height)
print(f"lna_core_png.py: wrote {PNG}, {width} x {height} px")
