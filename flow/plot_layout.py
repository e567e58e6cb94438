"""Plot the routed sequencer"""

import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers with fill colour, frame colour and dither pattern
LAYERS = [
    ("nwell", 64, 20, 0xc8e6c9, 0x388e3c, 2),
    ("diff", 65, 20, 0x66bb6a, 0x1b5e20, 2),
    ("poly", 66, 20, 0xe53935, 0xb71c1c, 2),
    ("li1", 67, 20, 0x8d6e63, 0x4e342e, 3),
    ("met1", 68, 20, 0x1e88e5, 0x0d47a1, 5),
    ("met2", 69, 20, 0xab47bc, 0x6a1b9a, 5),
    ("met3", 70, 20, 0xffb300, 0xff6f00, 9),
    ("met4", 71, 20, 0x00acc1, 0x006064, 9),
    ("met5", 72, 20, 0x9e9e9e, 0x424242, 10),
]


def main(gds_path, png_path, size=480):
    print(f"plot {gds_path}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds_path, True)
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
    view.save_image(png_path, size, size)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
