"""Writes a PNG of a GDS's top cell, for the documents."""

import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (1, 0): 0x20A020, (5, 0): 0xD02020, (8, 0): 0x3050F0, (10, 0): 0xC0A000,
    (30, 0): 0x00A0A0, (50, 0): 0xB040C0, (67, 0): 0x808080, (126, 0): 0xF08000,
    (36, 0): 0x804000, (31, 0): 0x40C040,
}


def snapshot(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{info.layer}/{info.datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 1
    view.save_image(png, width, height)


if __name__ == "__main__":
    snapshot(sys.argv[1], sys.argv[2])
