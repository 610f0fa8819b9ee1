import os

import klayout.lay as lay

GDS = os.environ.get("ACL_CORE_GDS", "build/layout/acl_core.gds")
PNG = os.environ.get("ACL_CORE_PNG", "doc/acl_core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 1400, 700)
