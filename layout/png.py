"""Generates doc/core_layout.png from the core's GDS: python png.py GDS PNG."""
import sys

import klayout.db as db
import klayout.lay as lay

# gds layer, datatype and fill colour, drawn bottom up
LAYERS = [
    (64, 20, 0x8080ff),   # nwell
    (65, 20, 0x40c040),   # diff
    (66, 20, 0xff4040),   # poly
    (67, 20, 0xa0a0a0),   # li1
    (68, 20, 0x4040ff),   # met1
    (69, 20, 0xff00ff),   # met2
    (70, 20, 0x00c0c0),   # met3
    (89, 44, 0xffa000),   # capm
    (71, 20, 0xc08040),   # met4
    (72, 20, 0x606060),   # met5
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 900, 900, 0, 0, 0, db.DBox(), False)
