"""Draw a GDS cell to a PNG with the kit's KLayout layer colours: $PYTHON_EXE layout/plot.py GDS PNG."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout/plot.py GDS PNG")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot: no layout at {gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"plot: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Scale
    # About 4 pixels a micron keeps a ring of some 100 um readable and the file small.
    box = view.active_cellview().layout().top_cell().dbbox()
    width = max(400, min(1400, int(box.width() * 4)))
    height = max(300, min(1400, int(box.height() * 4)))
    view.save_image(png, width, height)
    print(f"plot: {png} ({width} x {height}) from {gds}")


if __name__ == "__main__":
    main(sys.argv)
