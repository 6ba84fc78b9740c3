#------------------------------------------------------------------------------
# snapshot.py : PNG view of a drawn cell with the kit's layer colours
#------------------------------------------------------------------------------
# Run as: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/snapshot.py
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (89, 44), (68, 5), (70, 5)}

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# Implants, well marks and cuts above li are hidden, so the wiring stays legible.
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "3")
view.zoom_fit()
view.save_image(png, 1400, 540)  # noqa: F821 (set by -rd)
