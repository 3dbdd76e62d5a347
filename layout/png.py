import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.max_hier()

# LAYERS SHOWN
colours = {(1, 0): "#2e8b57", (5, 0): "#d62728", (8, 0): "#1f77b4", (10, 0): "#9467bd", (30, 0): "#17becf",
           (50, 0): "#ff7f0e", (67, 0): "#8c564b", (126, 0): "#e6b800", (36, 0): "#7f7f7f", (31, 0): "#bcbd22"}
layout = view.cellview(0).layout()
for layer_index in layout.layer_indexes():
    info = layout.get_info(layer_index)
    properties = lay.LayerPropertiesNode()
    properties.source = "%d/%d@1" % (info.layer, info.datatype)
    colour = colours.get((info.layer, info.datatype))
    properties.visible = colour is not None
    if colour:
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 1 if info.layer in (36, 31) else 5
    view.insert_layer(view.end_layers(), properties)

view.zoom_fit()
view.save_image_with_options(target, 900, 620, 0, 0, 0, db.DBox(), True)
