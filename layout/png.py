"""Draws a GDS with the kit's layer colours into a PNG: make picture, or $PYTHON_EXE layout/png.py IN.gds OUT.png"""
import os
import sys

import pya

LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# the thick-oxide layer covers every device, so the picture leaves it out
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0), (14, 0)}


def main(gds, png, width=1200):
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such layout")
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.expandvars(LAYERS))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout/png.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
