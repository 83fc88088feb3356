#!/usr/bin/env python3
# ==============================================================================
# draw_layout.py : draws a small PNG of a layout
# ==============================================================================
"""Draw a GDS file's top cell to a PNG, one colour per layer that matters."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype of IHP SG13G2, and the colour each is drawn in
COLOURS = {
    (1, 0):   0x00A000,  # Activ
    (5, 0):   0xD00000,  # GatPoly
    (8, 0):   0x4060FF,  # Metal1
    (10, 0):  0xE040E0,  # Metal2
    (30, 0):  0x00B0B0,  # Metal3
    (50, 0):  0xC08000,  # Metal4
    (67, 0):  0x808080,  # Metal5
    (36, 0):  0x303030,  # MIM
    (126, 0): 0xFF8000,  # TopMetal1
    (134, 0): 0x9000B0,  # TopMetal2
    (31, 0):  0xB0B000,  # NWell
}

# Caption drawn under the layout, on a layer that the kit does not use
CAPTION_LAYER = (1000, 0)
CAPTION_COLOUR = 0x000000


def add_caption(view, text):
    cellview = view.active_cellview()
    layout = cellview.layout()
    top = cellview.cell
    box = top.dbbox()
    glyphs = db.TextGenerator.default_generator()
    unit = glyphs.text(text, layout.dbu, 1.0).bbox().to_dtype(layout.dbu)
    scale = min(0.03 * box.width() / glyphs.dheight(), 0.98 * box.width() / unit.width())
    region = glyphs.text(text, layout.dbu, scale)
    height = region.bbox().height()
    region.move(top.bbox().left, top.bbox().bottom - 2 * height)
    top.shapes(layout.layer(db.LayerInfo(*CAPTION_LAYER))).insert(region)


def draw(gds, png, width, height, caption=None):
    view = lay.LayoutView()
    view.load_layout(gds)
    if caption:
        add_caption(view, caption)
        view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    layer = view.begin_layers()
    while not layer.at_end():
        style = layer.current().dup()
        key = (style.source_layer, style.source_datatype)
        colour = CAPTION_COLOUR if key == CAPTION_LAYER else COLOURS.get(key)
        style.visible = colour is not None
        if colour is not None:
            style.fill_color = style.frame_color = colour
            style.dither_pattern = 0 if key == CAPTION_LAYER else 5
        view.set_layer_properties(layer, style)
        layer.next()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=560)
    parser.add_argument("--caption", help="line of text drawn under the layout")
    args = parser.parse_args(argv)
    draw(args.gds, args.png, args.width, args.height, args.caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
