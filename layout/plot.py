# ------------------------------------------------------------------------------
# plot.py
# Small PNG view of a drawn cell
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")
HEIGHT = 900


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = int(HEIGHT * box.width() / box.height())
    view.save_image(png, width, HEIGHT)


if __name__ == "__main__":
    main()
