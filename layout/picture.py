# klayout -zz -r layout/picture.py -rd gds=build/layout/reservoir.gds -rd png=doc/reservoir_layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 900)
