"""Picture of the drawn int_bp with a scale bar, from its GDS."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def scale_bar_length(width_um):
    for length in (500, 200, 100, 50, 20, 10):
        if length <= width_um / 4:
            return length
    return 5


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="int_bp")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"),
                        help="area to show, in um (default: the whole cell)")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"no layer properties at {lyp}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"no cell {args.cell} in {args.gds}")
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    box = cell.dbbox()
    width, height = box.width(), box.height()
    print(f"{args.cell}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")

    # scale bar in its own layer under the cell, with its length written beside it
    length = scale_bar_length(width)
    bar_layer = layout.layer(235, 0)
    x0, y0 = box.left, box.bottom - 0.06 * height
    thickness = 0.012 * height
    cell.shapes(bar_layer).insert(db.DBox(x0, y0, x0 + length, y0 + thickness))
    cell.shapes(bar_layer).insert(db.DText(f"{length} um", db.DTrans(db.DVector(x0 + length + 4, y0))))
    props = lay.LayerPropertiesNode()
    props.source = "235/0@1"
    props.fill_color = 0x000000
    props.frame_color = 0x000000
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(0.03 * height))

    if args.window:
        view.zoom_box(db.DBox(*args.window))
    else:
        view.zoom_box(db.DBox(box.left - 0.02 * width, y0 - 0.04 * height,
                              box.right + 0.02 * width, box.top + 0.02 * height))
    image_height = int(args.width * (height * 1.12) / (width * 1.04)) if not args.window else args.width
    view.save_image(args.png, args.width, image_height)


if __name__ == "__main__":
    main()
