# ======================================================================
# picture.py  PNG picture of a layout in the kit's colours
# ======================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES  = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MARGIN            = 0.03    # of the longer side, on every side
MIN_SIDE          = 100     # pixels


class PictureError(Exception):
    """The picture cannot be drawn."""


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, the kit's layer properties cannot be found")
    path = Path(root) / LAYER_PROPERTIES
    if not path.is_file():
        raise PictureError(f"no layer properties at {path}")
    return path


def top_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise PictureError(f"{path} has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise PictureError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
    return tops[0]


def draw(gds, png, top=None, size=1200):
    properties = layer_properties()

    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), True)
    except Exception as error:
        raise PictureError(f"cannot read {gds}: {' '.join(str(error).split())}")
    cellview = view.cellview(index)
    cell = top_cell(cellview.layout(), gds, top)
    if cell.bbox().empty():
        raise PictureError(f"cell {cell.name} is empty")
    cellview.cell = cell

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layer_props(str(properties), index, True)
    view.max_hier()

    box = cell.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    scale = size / max(box.width(), box.height())
    width = max(MIN_SIDE, round(box.width() * scale))
    height = max(MIN_SIDE, round(box.height() * scale))
    view.zoom_box(box)
    try:
        view.save_image_with_options(str(png), width, height, 0, 1, 0, box, False)
    except Exception as error:
        raise PictureError(f"cannot write {png}: {' '.join(str(error).split())}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="picture.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    parser.add_argument("--width", type=int, default=1200, help="pixels along the longer side")
    options = parser.parse_args(argv)

    try:
        draw(options.gds, options.png, options.top, options.width)
    except PictureError as error:
        print(f"picture.py: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
