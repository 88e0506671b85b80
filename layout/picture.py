#!/usr/bin/env python3
"""Layout pictures for the datasheet"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# Hide the marker and text layers, which cover the devices in a small picture
HIDDEN = {(44, 0), (51, 0), (63, 0), (1, 20), (5, 20)}


def draw(gds, png, width):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds}: no such file")
    if not PROPERTIES.is_file():
        raise FileNotFoundError(f"{PROPERTIES}: the kit's layer properties are missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cells()[0].dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(str(png), width, min(height, 2 * width))
    print(f"wrote {png}: {box.width():.1f} x {box.height():.1f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a PNG of a GDS top cell with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=480, help="picture width in pixels")
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.png, args.width)
    except (FileNotFoundError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
