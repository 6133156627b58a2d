#!/usr/bin/env python3
"""Draw a GDS to a PNG with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800


def picture(gds, png):
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 40)
    view.resize(WIDTH, height)
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py GDS PNG")
    picture(sys.argv[1], sys.argv[2])
