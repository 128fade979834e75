"""Picture of the drawn core for the docs: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG"""

import os

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(kit)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 850)
