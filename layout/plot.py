"""Layout plot of drawn blocks, side by side"""

import sys
import tempfile
from pathlib import Path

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
GAP_UM = 10.0


def side_by_side(paths):
    """One layout holding each GDS's top cell, bottoms aligned, left to right"""
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("blocks")
    x = 0.0
    for path in paths:
        print(f"reading {path}")
        source = db.Layout()
        source.read(str(path))
        cell = merged.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return merged


def main(paths, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / "blocks.gds"
        side_by_side(paths).write(str(gds))
        index = view.load_layout(str(gds), True)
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
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py LAYOUT.gds [LAYOUT.gds ...] PICTURE.png")
    main(sys.argv[1:-1], sys.argv[-1])
