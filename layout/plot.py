# ------------------------------------------------------------------------
# plot.py   PNG of a drawn cell from its GDS
# ------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/plot.py CELL.gds OUT.png [PIXELS]

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png, pixels=1000):
    properties = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    if not os.path.exists(properties):
        raise SystemExit(f"plot.py: no layer properties at {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    view.save_image(png, pixels, pixels)
    print(f"plot.py: {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot.py CELL.gds OUT.png [PIXELS]")
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
