# Write a PNG of each GDS given, for looking at a cell
import os
import sys

import klayout.db as db
import klayout.lay as lay

output = sys.argv[1]
os.makedirs(output, exist_ok=True)
for path in sys.argv[2:]:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(path, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        view.init_layer_properties(props)
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    name = os.path.splitext(os.path.basename(path))[0]
    view.save_image(os.path.join(output, name + ".png"), 1400, 900)
