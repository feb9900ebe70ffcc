#!/usr/bin/env python3
"""PNG of a drawn cell's GDS, in the kit's layer colours, for the README and the datasheet."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def render(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{gds} has no top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.active_cellview().cell = top
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise FileNotFoundError(f"{properties} is missing")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width())) if box.width() > 0 else WIDTH
    view.save_image(str(png), WIDTH, height)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    box = render(args.gds, args.png)
    print(f"{args.png}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        sys.exit(1)
