"""Writes doc/CELL-layout.png from build/layout/CELL.gds, coloured with the kit's layer properties.

The PNG is generated: rerun `make layout` and then `$PYTHON_EXE layout/png.py CELL` after a layout change.
"""
import os
import sys

import klayout.lay as lay

WIDTH = 900


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: png.py CELL")
    cell = argv[1]
    gds = f"build/layout/{cell}.gds"
    if not os.path.isfile(gds):
        sys.exit(f"png.py: {gds} not found; run make layout first")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    output = f"doc/{cell}-layout.png"
    view.save_image(output, WIDTH, height)
    print(f"wrote {output}, {os.path.getsize(output)} bytes")


if __name__ == "__main__":
    main(sys.argv)
