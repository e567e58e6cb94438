"""Plot a drawn cell"""

import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers with fill colour, frame colour and dither pattern
LAYERS = [
    ("nwell", 64, 20, 0xc8e6c9, 0x388e3c, 2),
    ("diff", 65, 20, 0x66bb6a, 0x1b5e20, 0),
    ("tap", 65, 44, 0x26a69a, 0x004d40, 0),
    ("poly", 66, 20, 0xe53935, 0xb71c1c, 0),
    ("li1", 67, 20, 0x8d6e63, 0x4e342e, 3),
    ("met1", 68, 20, 0x1e88e5, 0x0d47a1, 5),
    ("met2", 69, 20, 0xab47bc, 0x6a1b9a, 5),
    ("met3", 70, 20, 0xffb300, 0xff6f00, 9),
    ("capm", 89, 44, 0x78909c, 0x263238, 10),
    ("met4", 71, 20, 0x00acc1, 0x006064, 9),
]


def main(gds_path, png_path):
    print(f"plot {gds_path}")
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    box = top.bbox()

    # Turn a tall cell on its side so that it fits a page, and size the
    # picture to the cell's outline
    turn = box.height() > 2 * box.width()
    long_side, short_side = (box.height(), box.width()) if turn else (box.width(), box.height())
    width = 2400 if long_side > 6 * short_side else 1200
    height = max(200, min(1200, round(width * short_side / long_side)))
    view_cell = layout.create_cell("view")
    rotation = db.Trans.R90 if turn else db.Trans.R0
    view_cell.insert(db.CellInstArray(top.cell_index(), db.Trans(rotation, 0, 0)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds_path, True)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell = view.active_cellview().layout().cell("view")
    view.clear_layers()
    for name, layer, datatype, fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, width, height)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
