#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# render.py  PNG view of a drawn cell for the datasheet
# ----------------------------------------------------------------------------

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, by GDS layer and datatype, with their fill colours
LAYERS = [
    ("dnwell", 64, 18, 0x8080ff),
    ("nwell",  64, 20, 0x4040c0),
    ("diff",   65, 20, 0x00c000),
    ("tap",    65, 44, 0x60a060),
    ("poly",   66, 20, 0xff4040),
    ("li",     67, 20, 0xc08040),
    ("met1",   68, 20, 0x4080ff),
    ("met2",   69, 20, 0xff80ff),
    ("met3",   70, 20, 0x40e0e0),
    ("capm",   89, 44, 0xffff40),
    ("met4",   71, 20, 0xe0e0a0),
]
WIDTH = 800


def render(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, int(round(WIDTH * box.height() / box.width())))

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, height)


def main(argv):
    if len(argv) != 3:
        sys.exit(f"usage: {argv[0]} INPUT.gds OUTPUT.png")
    gds, png = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    if not gds.is_file():
        sys.exit(f"{argv[0]}: no layout at '{gds}'")
    if png.suffix != ".png":
        sys.exit(f"{argv[0]}: output '{png}' is not a .png path")
    render(gds, png)


if __name__ == "__main__":
    main(sys.argv)
