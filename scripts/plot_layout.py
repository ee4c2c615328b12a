"""Picture of a GDS cell, for klayout -zz -r: GDS, PNG, and optionally WIDTH and HEIGHT in the environment."""

import os

import pya

# wells, diffusion, poly, local interconnect, metals 1 to 4, vias, MIM and the 5 V marker, by layer and datatype
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44),
         (75, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (94, 20), (95, 20), (64, 5), (68, 5),
         (69, 5), (70, 5), (71, 5), (68, 16), (69, 16), (70, 16), (71, 16), (72, 16)}

view = pya.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.load_layout(os.environ["GDS"], 0)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) not in SHOWN and properties.source_layer >= 0:
        properties.visible = False
    layer.next()
view.zoom_fit()
view.save_image(os.environ["PNG"], int(os.environ.get("WIDTH", "1200")), int(os.environ.get("HEIGHT", "600")))
