import sys

import klayout.lay as lay

# (layer, datatype, colour), bottom first
STYLE = [
    (64, 20, 0x9ccc65),   # nwell
    (65, 20, 0x2e7d32),   # diff
    (65, 44, 0x8d6e63),   # tap
    (66, 20, 0xc62828),   # poly
    (67, 20, 0x7e57c2),   # li
    (68, 20, 0x1565c0),   # met1
    (69, 20, 0xef6c00),   # met2
    (70, 20, 0x00838f),   # met3
    (89, 44, 0xf9a825),   # capm
    (71, 20, 0x6a1b9a),   # met4
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d" % (layer, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer == 64 else 0
        props.transparent = True
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().bbox()
    scale = 1000 / max(box.width(), box.height())
    view.save_image(png, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
