import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .kit import KIT

WIDTH = 1600
PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
OVERSAMPLING = 2


class PictureError(RuntimeError):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer colours can't be found")
    path = Path(root) / KIT / PROPERTIES
    if not path.is_file():
        raise PictureError(f"no layer properties file {path}")
    return path


def top_cell(layout, name, gds):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise PictureError(f"{gds} has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise PictureError(f"{gds} has {len(tops)} top cells ({names}), name one with --cell")
    return tops[0]


def render(gds, png, cell=None, width=WIDTH):
    gds = Path(gds)
    if width < 1:
        raise PictureError(f"width {width} must be 1 pixel or more")
    if not gds.is_file():
        raise PictureError(f"no GDS {gds}")
    properties = layer_properties()

    # load
    view = lay.LayoutView()
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PictureError(f"{gds} can't be read: {error}") from None
    layout = view.cellview(index).layout()
    target = top_cell(layout, cell, gds)
    box = target.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise PictureError(f"cell {target.name} in {gds} is empty")

    # colours and hierarchy
    # layers the kit's file does not list are added with default colours, so nothing drawn is left out
    view.select_cell(target.cell_index(), index)
    view.load_layer_props(str(properties), index, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # image
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, OVERSAMPLING, 0, db.DBox(), False)
    return png, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huiprimitives.picture", description="render a PNG picture of a cell in a GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to show (default: the only top cell)")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"image width in pixels (default: {WIDTH})")
    args = parser.parse_args(argv)

    try:
        png, height = render(args.gds, args.png, args.cell, args.width)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: {png} {args.width}x{height}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
