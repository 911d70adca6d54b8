"""Layout snapshots for the documentation."""

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers drawn in the snapshot (GDS layer/datatype)
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "75/20"}


def snapshot(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)

    # Hide implants, markers and labels
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = node.source.split("@")[0]
        node.visible = node.has_children() or source in SHOWN
        layers.next()

    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"snapshot: {png}, {os.path.getsize(png) // 1024} kB")


# Write one snapshot per block
if __name__ == "__main__":
    width = 900
    for cell in sys.argv[1:]:
        snapshot(f"build/layout/{cell}.gds", f"doc/{cell}_layout.png", width)
