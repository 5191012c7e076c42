# ==============================================================================
# plot_layout.py         picture of the comparator layout
# ==============================================================================
# Run with klayout -zz -r after the layout is drawn.

import os

import pya

GDS = os.environ.get("COMPARATOR_GDS", "build/layout/comparator.gds")
PNG = os.environ.get("COMPARATOR_PNG", "doc/img/comparator_layout.png")
WIDTH, HEIGHT = 640, 600

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")
