"""Picture of the match_row and replica_row slices from the built GDS (run after make layout)."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYOUT_DIR = Path("build/layout")
WIDTH_PX = 1600
GAP_UM = 2.0
ZOOM = 3.0

# layer, datatype, colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
LAYERS = [
    (31, 0, "#c8c8ff", 1, "NWell"),
    (44, 0, "#ffb000", 1, "ThickGateOx"),
    (14, 0, "#c080ff", 1, "pSD"),
    (1, 0, "#00c000", 0, "Activ"),
    (5, 0, "#e00000", 0, "GatPoly"),
    (6, 0, "#000000", 0, "Cont"),
    (8, 0, "#0050ff", 5, "Metal1"),
    (19, 0, "#202060", 0, "Via1"),
    (10, 0, "#e000e0", 5, "Metal2"),
    (30, 0, "#00b0b0", 5, "Metal3"),
    (50, 0, "#808000", 5, "Metal4"),
    (67, 0, "#a0a0a0", 1, "Metal5"),
    (36, 0, "#ff6060", 0, "MIM"),
    (126, 0, "#804000", 1, "TopMetal1"),
]


def add_slice(layout, top, name, y, magnification=1.0, window=None):
    part = db.Layout()
    part.read(str(LAYOUT_DIR / f"{name}.gds"))
    source = part.top_cell()
    if window is not None:
        source = part.cell(part.clip(source.cell_index(), window))
    cell = layout.create_cell(f"{name}_{len(list(layout.each_cell()))}")
    cell.copy_tree(source)
    box = cell.dbbox()
    trans = db.DCplxTrans(magnification, 0, False, -box.left * magnification, y - box.bottom * magnification)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return box.height() * magnification


def main(target):
    # both slices at full length, then the end of match_row (cells 14 and 15 and the sense) enlarged
    layout = db.Layout()
    top = layout.create_cell("slices")
    y = 0.0
    window = db.Box(int(13.9 * 6.56 * 1000), -100, int(122.0 * 1000), 5000)
    y += add_slice(layout, top, "match_row", y, ZOOM, window) + GAP_UM
    y += add_slice(layout, top, "replica_row", y) + GAP_UM
    add_slice(layout, top, "match_row", y)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    for layer, datatype, colour, dither, label in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = dither
        properties.name = label
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    box = top.dbbox().enlarged(0.5, 0.5)
    height_px = int(WIDTH_PX * box.height() / box.width())
    view.save_image_with_options(target, WIDTH_PX, height_px, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/slices.png")
