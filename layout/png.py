import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
PROPERTIES = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Labels, implants and markers hide the devices at this scale, so only the conducting layers stay on.
node = view.begin_layers()
while not node.at_end():
    properties = node.current().dup()
    layer, datatype = (properties.source.split("@")[0].split("/") + ["-1"])[:2]
    properties.visible = layer.isdigit() and datatype.isdigit() and (int(layer), int(datatype)) in SHOWN
    view.set_layer_properties(node, properties)
    node.next()

view.zoom_fit()
view.save_image_with_options(target, 460, 980, 0, 0, 0, db.DBox(), False)
