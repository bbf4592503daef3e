#!/usr/bin/env python3
"""Layout picture and area"""

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_plot: no klayout module in this Python, run it with $PYTHON_EXE")

WIDTH_PX = 1200
HEIGHT_RANGE_PX = (300, 1200)
SIZE_LIMIT_KB = 150

# Only wells, devices, poly resistors, metals and MIM are drawn. Contacts, vias, implants,
# salicide block, markers, boundaries and texts are hidden because at this width they bury
# the routing and push the PNG past its size.
SHOWN_LAYERS = {
    "NWell.drawing",
    "Activ.drawing",
    "GatPoly.drawing",
    "PolyRes.drawing",
    "Metal1.drawing",
    "Metal2.drawing",
    "Metal3.drawing",
    "Metal4.drawing",
    "Metal5.drawing",
    "MIM.drawing",
    "TopMetal1.drawing",
    "TopMetal2.drawing",
}


class PlotError(Exception):
    pass


def parse_arguments():
    parser = argparse.ArgumentParser(description="Draw a GDS cell with the kit's layer colours and print its size.")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    parser.add_argument("--lyp", type=Path, help="layer properties (default: the kit's sg13g2.lyp)")
    return parser.parse_args()


def kit_layer_properties():
    if not os.environ.get("PDK_ROOT"):
        raise PlotError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def load_cell(view, gds, cell_name):
    if not gds.is_file():
        raise PlotError(f"no GDS at {gds}")
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise PlotError(f"cannot read {gds}: {error}") from error
    cellview = view.cellview(index)
    if not cellview.layout().has_cell(cell_name):
        raise PlotError(f"no cell {cell_name} in {gds}")
    cellview.cell_name = cell_name
    box = cellview.cell.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise PlotError(f"cell {cell_name} in {gds} is empty")
    return cellview, box


def show_layer_subset(view, lyp):
    if not lyp.is_file():
        raise PlotError(f"no layer properties at {lyp}")
    view.load_layer_props(str(lyp))
    found = set()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.name in SHOWN_LAYERS
        if node.visible:
            found.add(node.name)
        layer.next()
    missing = SHOWN_LAYERS - found
    if missing:
        raise PlotError(f"{lyp} lacks the layers {', '.join(sorted(missing))}")


def add_rulers(view, box, gap):
    bottom = (db.DPoint(box.left, box.bottom - gap), db.DPoint(box.right, box.bottom - gap))
    left = (db.DPoint(box.left - gap, box.bottom), db.DPoint(box.left - gap, box.top))
    for start, end in (bottom, left):
        ruler = lay.Annotation()
        ruler.p1 = start
        ruler.p2 = end
        ruler.style = lay.Annotation.StyleRuler
        ruler.fmt = "$D µm"
        view.insert_annotation(ruler)


def write_picture(view, box, out):
    # Leave room for the rulers at the left and bottom
    gap = 0.05 * max(box.width(), box.height())
    add_rulers(view, box, gap)
    target = db.DBox(box.left - 3 * gap, box.bottom - 2 * gap, box.right + gap, box.top + gap)
    height = round(WIDTH_PX * target.height() / target.width())
    height = min(max(height, HEIGHT_RANGE_PX[0]), HEIGHT_RANGE_PX[1])

    # Write beside the target and rename, so that a failed run leaves the old picture alone
    partial = out.with_name(out.name + ".part")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        partial.unlink(missing_ok=True)
        view.save_image_with_options(str(partial), WIDTH_PX, height, 0, 1, 0, target, False)
        if not partial.is_file() or partial.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
            raise PlotError("KLayout wrote no PNG")
        os.replace(partial, out)
    except (OSError, RuntimeError, PlotError) as error:
        if partial.is_file():
            partial.unlink()
        raise PlotError(f"cannot write {out}: {error}") from error
    return height


def main():
    arguments = parse_arguments()
    try:
        lyp = arguments.lyp or kit_layer_properties()
        view = lay.LayoutView()
        view.set_config("background-color", "#000000")
        view.set_config("grid-visible", "false")
        view.set_config("default-font-size", "2")

        # Read the cell and report its size
        print(f"layout_plot: reading {arguments.cell} from {arguments.gds}")
        cellview, box = load_cell(view, arguments.gds, arguments.cell)
        print(f"width_um = {box.width():.3f}")
        print(f"height_um = {box.height():.3f}")
        print(f"area_um2 = {box.width() * box.height():.3f}")

        # Draw every hierarchy level with the chosen layers
        show_layer_subset(view, lyp)
        view.max_hier()
        levels = cellview.cell.hierarchy_levels()
        print(f"layout_plot: drawing {len(SHOWN_LAYERS)} layers of {lyp.name} to {levels} levels below the top")
        height = write_picture(view, box, arguments.out)
    except PlotError as error:
        print(f"layout_plot: {error}", file=sys.stderr)
        return 1

    size_kb = arguments.out.stat().st_size / 1000
    print(f"layout_plot: wrote {arguments.out} ({WIDTH_PX} x {height} px, {size_kb:.0f} kB)")
    if size_kb > SIZE_LIMIT_KB:
        print(f"layout_plot: {arguments.out} is over {SIZE_LIMIT_KB} kB", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
