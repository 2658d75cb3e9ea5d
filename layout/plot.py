"""Plots a GDS as a PNG, a few layers in fixed colours, for doc/.

Usage: plot.py GDS PNG
"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer: (fill colour, frame colour), drawn bottom up
LAYERS = [
    ((31, 0), 0xd0d0ff, "NWell"),
    ((1, 0), 0x40a040, "Activ"),
    ((5, 0), 0xc04040, "GatPoly"),
    ((8, 0), 0x4060ff, "Metal1"),
    ((10, 0), 0xa040c0, "Metal2"),
    ((30, 0), 0xe0a000, "Metal3"),
    ((50, 0), 0x20b0b0, "Metal4"),
    ((67, 0), 0x808080, "Metal5"),
    ((126, 0), 0xff8060, "TopMetal1"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 1000)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
