# ------------------------------------------------------------------------------------------
# plot_layout.py  picture of the drawn core for the datasheet
# ------------------------------------------------------------------------------------------
"""Renders a GDS with the kit's KLayout layer colours: python3 layout/plot_layout.py GDS PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (14, 0), (19, 0), (29, 0),
         (8, 2), (10, 2), (30, 2)}
WIDTH = 1400               # pixels; the height follows the cell's aspect
MARGIN = 1.0               # um around the cell


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # drawing layers and pins only: fills, markers and text layers would hide the devices
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(MARGIN, MARGIN)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
