"""Conveyor layout picture.

Generates doc/ccii_layout.png from build/layout/ccii.gds (make layout-png).
"""
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, bottom to top: (layer, datatype, colour)
LAYERS = [
    (64, 18, 0x7f7fff),   # deep n-well
    (64, 20, 0xbfbfbf),   # n-well
    (65, 20, 0x00c000),   # diffusion and taps
    (66, 20, 0xff0000),   # poly
    (66, 13, 0xff00ff),   # poly resistor
    (67, 20, 0x6060ff),   # local interconnect
    (68, 20, 0x0090ff),   # metal1
    (69, 20, 0xff8000),   # metal2
    (70, 20, 0x00c0c0),   # metal3
    (89, 44, 0x808000),   # MIM top plate
    (71, 20, 0xc06000),   # metal4
]


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
