"""Picture of a drawn layout for the docs: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG [-rd hide=68/20]"""

import os

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(kit)

# a layer that covers what matters, such as the coil's shield under its winding, can be left out
hidden = set(globals().get("hide", "").split(",")) - {""}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if f"{node.source_layer}/{node.source_datatype}" in hidden:
        node.visible = False
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 850)
