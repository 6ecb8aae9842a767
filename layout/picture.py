import os
import sys

import klayout.db as db
import klayout.lay as lay

# SETTINGS
GDS = "build/layout/path_core.gds"
# The committed PNG is generated here by make picture and is never edited by hand
PNG = "doc/path_core_layout.png"
WIDTH = 1200
HEIGHT = 760
# Fill and contact layers that make the picture unreadable at this scale
HIDDEN = {(235, 4), (236, 0), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44), (95, 20), (81, 4)}


def main():
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (GDS, layers):
        if not os.path.isfile(path):
            sys.exit(f"picture: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(GDS, 0)
    view.load_layer_props(layers)
    view.max_hier()

    # LAYERS
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)

    size = os.path.getsize(PNG)
    if size > 300_000:
        sys.exit(f"picture: {PNG} is {size} bytes, more than 300 kB")
    print(f"wrote {PNG}, {size} bytes")


if __name__ == "__main__":
    main()
