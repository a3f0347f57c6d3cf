#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# render_layout.py  headless KLayout picture of the drawn core
# ----------------------------------------------------------------------------
# Runs with $PYTHON_EXE, whose klayout module has the layout view.

import argparse
import json
import os
from pathlib import Path

import klayout.lay as lay

WIDTH = 360           # pixels, as placed in the datasheet figure
OVERSAMPLING = 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    layer_props = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
                   / "tech" / "sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds)
    view.load_layer_props(str(layer_props))
    view.max_hier()

    # The image is given the core's own aspect, so that each pixel is square
    # and the box maps onto it without a margin.
    box = view.cellview(0).cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(args.png, WIDTH, height, 0, OVERSAMPLING, 0, box, False)

    extent = {"left": box.left, "right": box.right, "bottom": box.bottom, "top": box.top,
              "cell": view.cellview(0).cell.name}
    Path(args.png).with_suffix(".json").write_text(json.dumps(extent, indent=2) + "\n")


if __name__ == "__main__":
    main()
