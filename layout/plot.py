"""Picture of the slice from its GDS: python3 layout/plot.py GDS PNG."""

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# drawn layers only; implants, markers and texts hide the devices at this scale
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (66, 13)}


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
