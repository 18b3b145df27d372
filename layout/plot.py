"""Layout plot of the drawn core."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top, with their colours
LAYERS = [
    ("1/0", 0x00CC66),     # Activ
    ("5/0", 0xCC0000),     # GatPoly
    ("31/0", 0xBBBB00),    # NWell
    ("8/0", 0x3366FF),     # Metal1
    ("10/0", 0xCC66CC),    # Metal2
    ("30/0", 0x33CCCC),    # Metal3
    ("50/0", 0xFF9900),    # Metal4
    ("67/0", 0x999999),    # Metal5
    ("36/0", 0x663300),    # MIM
    ("126/0", 0x9966FF),   # TopMetal1
    ("134/0", 0xFF6699),   # TopMetal2
]


def main(gds, png, width=900):
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()

    # Show only the listed layers
    view.clear_layers()
    for spec, colour in LAYERS:
        layer, datatype = (int(part) for part in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (1, 5, 8) else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    print(f"writing {png} ({width} x {height} pixels)")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
