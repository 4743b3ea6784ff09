# ------------------------------------------------------------
# layout_png.py  picture of a drawn layout for the documents
# ------------------------------------------------------------
"""Render a GDS drawn by one of the layout scripts into a small PNG, at the
given width in pixels and the layout's own aspect ratio.

Usage: $PYTHON_EXE scripts/layout_png.py build/cdac.gds doc/cdac_layout.png [WIDTH]
"""
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: fill colour, dither pattern
LAYERS = {
    (64, 20): (0xd8d8ff, 2),   # nwell
    (65, 20): (0x00a000, 1),   # diffusion
    (66, 20): (0xd00000, 1),   # poly
    (67, 20): (0x909090, 3),   # li
    (68, 20): (0x3050ff, 2),   # met1
    (69, 20): (0xd000d0, 2),   # met2
    (70, 20): (0x00b0b0, 3),   # met3
    (89, 44): (0x505050, 1),   # capm
    (71, 20): (0xc08000, 5),   # met4
}


def main(source, target, width=1000):
    width = int(width)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        style = LAYERS.get((properties.source_layer, properties.source_datatype))
        properties.visible = style is not None
        if style:
            properties.fill_color = properties.frame_color = style[0]
            properties.dither_pattern = style[1]
        view.set_layer_properties(layer, properties)
        layer.next()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(round(width * box.height() / box.width() * 1.04))
    view.zoom_fit()
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:4])
