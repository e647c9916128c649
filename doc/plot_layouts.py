# ---------------------------------------------------------------- plot_layouts.py
# Draws the layout pictures, generated PNGs for the datasheet
# ----------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH            = 480
MAXIMUM_HEIGHT   = 600


class PlotError(ValueError):
    pass


# ---------------------------------------------------------------- drawing

def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if root and (Path(root) / LAYER_PROPERTIES).is_file():
        return Path(root) / LAYER_PROPERTIES
    return None


def outline(path):
    """Name and bounding box of the one top cell."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlotError(f"{path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise PlotError(f"{path}: {tops[0].name} is empty")
    return tops[0].name, tops[0].bbox()


def draw(path, folder, width=WIDTH, properties=None):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no layout file {path}")
    name, box = outline(path)
    png = Path(folder) / f"layout_{name}.png"
    height = max(1, min(MAXIMUM_HEIGHT, round(width * box.height() / box.width())))

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("bitmap-oversampling", "1")
    view.set_config("drawing-workers", "1")
    view.load_layout(str(path), True)
    if properties is not None:
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    view.destroy()
    return png, width, height


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw each layout to doc/layout_CELL.png.")
    parser.add_argument("layouts", nargs="+", type=Path, metavar="GDS")
    parser.add_argument("--out", type=Path, default=Path(__file__).parent, help="folder for the pictures")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    arguments = parser.parse_args(argv)

    properties = layer_properties()
    if properties is None:
        print("plot_layouts: no kit layer properties, drawing with KLayout's own colours", file=sys.stderr)

    try:
        for path in arguments.layouts:
            png, width, height = draw(path, arguments.out, arguments.width, properties)
            print(f"{png}: {width} x {height}, {png.stat().st_size // 1024} kB")
    except PlotError as error:
        print(f"plot_layouts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
