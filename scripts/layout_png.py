# ==============================================================================
# layout_png.py
# Picture of a GDS layout in the kit's colours
# ==============================================================================

import sys

import klayout.lay as lay

LAYERS = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, height=900):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    width = max(200, round(height * box.width() / box.height()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
