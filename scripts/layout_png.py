"""Render a GDS to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=1600):
    if not os.path.isfile(gds):
        sys.exit("no layout at %s" % gds)
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
