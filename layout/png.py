# Generator of doc/kc_core.png from build/layout/kc_core.gds (klayout -zz -r layout/png.py)
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(os.path.join(root, "build", "layout", "kc_core.gds"), True)
view.load_layer_props(os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# the cell is about 80 um wide and 220 um tall
view.save_image(os.path.join(root, "doc", "kc_core.png"), 560, 1500)
