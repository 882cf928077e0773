import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a cell of a GDS file to a PNG.")
    parser.add_argument("gds", nargs="?", default="build/layout/vfc_gm.gds")
    parser.add_argument("png", nargs="?", default="doc/vfc_gm_layout.png")
    parser.add_argument("--cell", default="vfc_gm")
    parser.add_argument("--size", type=int, default=900, help="width of the image in pixels")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"{args.gds} has no cell {args.cell}")
    view.select_cell(layout.cell(args.cell).cell_index(), index)
    if os.path.exists(args.layers):
        view.load_layer_props(args.layers)
    view.max_hier()

    box = layout.cell(args.cell).dbbox()
    height = round(args.size * box.height() / box.width())
    view.save_image_with_options(args.png, args.size, height, 1, 1, 0, box.enlarged(1.0, 1.0), False)


if __name__ == "__main__":
    main()
