import os

import klayout.lay as lay

CELL = os.environ["CELL"]
GDS = os.environ.get("GDS", "build/layout/%s.gds" % CELL)
PNG = os.environ.get("PNG", "doc/%s_layout.png" % CELL)
WIDTH, HEIGHT = (int(value) for value in os.environ.get("SIZE", "1400x700").split("x"))
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, HEIGHT)
