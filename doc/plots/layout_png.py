"""Layout plot for the datasheet."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a drawn cell's GDS to a PNG")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--output", help="default doc/plots/CELL.png")
    parser.add_argument("--width", type=int, default=320)
    args = parser.parse_args()
    gds = args.gds or os.path.join("build", "layout", args.cell + ".gds")
    output = args.output or os.path.join("doc", "plots", args.cell + ".png")
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}: run make layout first")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech",
                              "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
        print(f"layer colours from {properties}")
    else:
        print("kit layer colours not found, using KLayout's defaults")

    # Show the whole hierarchy of the cell
    layout = view.cellview(0).layout()
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"{gds} holds no cell {args.cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(output, args.width, height)
    print(f"wrote {output} ({args.width} x {height} px, cell {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
