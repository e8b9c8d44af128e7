#!/usr/bin/env python3
"""Draw a GDS to a small PNG with the kit's layer colours, for the datasheet and README."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=720)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"layout_png: no {args.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if colours.is_file():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
