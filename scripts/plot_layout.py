"""Picture of a drawn cell for the docs: $PYTHON_EXE scripts/plot_layout.py GDS PNG [--cell NAME] [--width PIXELS]."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# Implants and markers are hidden, because they cover the devices.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, False)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN or layer.source_datatype == 5

    box = cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    main()
