# HOOT ring pair picture

import os
import pya

# Input and output, set by klayout -zz -r layout/hoot_rings_png.py -rd gds=FILE -rd png=FILE
GDS = globals().get("gds", "build/layout/hoot_rings.gds")
PNG = globals().get("png", "doc/hoot_rings.png")
LAYER_PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Show the drawn layers up to Metal4, without the kit's markers and labels
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (31, 0), (14, 0)}

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layout = view.cellview(0).layout()
view.select_cell(layout.cell("hoot_rings").cell_index(), 0)
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    properties.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_layer_properties(iterator, properties)
    iterator.next()

view.zoom_fit()
view.save_image(PNG, 1000, 340)
print("wrote", PNG)
