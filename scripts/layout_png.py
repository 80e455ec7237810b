"""Render a GDS layout to a PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", default=None, help="top cell (default: the only top cell)")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="region in um (default: the whole cell)")
    args = parser.parse_args()

    if not args.gds.is_file():
        fail(f"no layout at {args.gds}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    properties = Path(pdk) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        fail(f"no layer properties at {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()
    tops = [cell.name for cell in layout.top_cells()]
    name = args.cell or (tops[0] if len(tops) == 1 else None)
    if name is None or layout.cell(name) is None:
        fail(f"choose a top cell with --cell among {', '.join(tops)}")
    view.cellview(index).cell = layout.cell(name)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = layout.cell(name).dbbox()
    if args.window:
        box = db.DBox(*args.window)
    if box.empty():
        fail(f"cell {name} is empty")
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"{args.png}: {name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
