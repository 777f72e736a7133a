"""Draw the built GDS of the core into a small PNG with the kit's layer colours (run with KLayout's Python)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900


def main():
    if len(sys.argv) != 3:
        print("usage: layout_plot.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        print(f"Error: no layout at {source}", file=sys.stderr)
        return 1
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = db.Layout()
    box.read(str(source))
    extent = box.top_cell().dbbox()
    view.save_image(str(target), WIDTH, round(WIDTH * extent.height() / extent.width()) + 40)
    return 0


if __name__ == "__main__":
    sys.exit(main())
