#!/usr/bin/env python3
# distamp layout picture
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a GDS top cell to a PNG with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=800)
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        print(f"layout_png: error: {arguments.gds}: no such file", file=sys.stderr)
        return 1
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not properties.is_file():
        print(f"layout_png: error: {properties}: the kit's layer properties are missing", file=sys.stderr)
        return 1

    # draw every level of the hierarchy, framed on the top cell
    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(str(arguments.png), arguments.width, arguments.height)
    print(f"layout_png: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
