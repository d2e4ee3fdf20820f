# ==============================================================================
# layout_png.py
# Picture of a GDS layout in the kit's colours
# ==============================================================================

import os
import sys

import klayout.lay as lay

LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("layout_png.py: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2")
    path = os.path.join(root, LAYERS)
    if not os.path.isfile(path):
        sys.exit(f"layout_png.py: no layer properties at {path}; check PDK_ROOT")
    return path


def main(gds, png, height=900):
    layers = layer_properties()
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = max(200, round(height * box.width() / box.height()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
