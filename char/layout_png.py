# Layout picture of one cell for its datasheet

import os
import sys

import pya

PIXELS_PER_UM = 160
MARGIN_UM = 0.12

# layer styles
# Each entry is GDS layer/datatype, name, fill and frame colour, dither
# pattern (KLayout's built-in index) and frame width. KLayout draws the
# layers later in this list on top.
STYLES = [
    ("64/20", "nwell", 0x99cc99, 0x4d994d, 3, 1),
    ("65/20", "diff", 0xa6e0a6, 0x1f8040, 0, 1),
    ("65/44", "tap", 0x99d6d6, 0x1f7070, 0, 1),
    ("66/20", "poly", 0xe03c31, 0xa02020, 0, 1),
    ("66/44", "licon", 0xff9900, 0x995c00, 0, 1),
    ("67/20", "li1", 0x9966cc, 0x6a3d99, 8, 1),
    ("67/44", "mcon", 0x1a1a66, 0x1a1a66, 0, 1),
    ("68/20", "met1", 0x3377dd, 0x2255aa, 4, 1),
    ("81/4", "boundary", 0x000000, 0x000000, 1, 2),
]
LABELS = ["67/5", "68/5"]


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def style_node(source, name, fill, frame, dither, width):
    node = pya.LayerPropertiesNode()
    node.source = source
    node.name = name
    node.fill_color = fill
    node.frame_color = frame
    node.dither_pattern = dither
    node.width = width
    return node


def label_node(source):
    node = pya.LayerPropertiesNode()
    node.source = source
    node.name = f"labels {source}"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 1
    return node


def main():
    arguments = globals()
    gds = arguments.get("gds", "")
    out = arguments.get("out", "")
    if not gds:
        fail("no GDS given (-rd gds=build/gds/CELL.gds)")
    if not out:
        fail("no output given (-rd out=build/datasheets/CELL.png)")
    if not os.path.isfile(gds):
        fail(f"{gds}: no such file")

    # view
    # Font 2 is a stroke font that follows default-text-size, in um; the
    # default bitmap font stays a few pixels tall at any scale.
    view = pya.LayoutView()
    for key, value in [
        ("background-color", "#ffffff"),
        ("grid-visible", "false"),
        ("text-visible", "true"),
        ("text-color", "#000000"),
        ("apply-text-trans", "false"),
        ("text-font", "2"),
        ("default-text-size", "0.16"),
        ("cell-box-visible", "false"),
    ]:
        view.set_config(key, value)
    try:
        index = view.load_layout(gds, False)
    except RuntimeError as error:
        fail(f"{gds}: cannot be read ({error})")
    layout = view.cellview(index).layout()
    if layout.cells() == 0:
        fail(f"{gds}: holds no cell")
    view.max_hier()

    # layer styles
    view.clear_layers()
    for style in STYLES:
        view.insert_layer(view.end_layers(), style_node(*style))
    for source in LABELS:
        view.insert_layer(view.end_layers(), label_node(source))

    # picture
    box = view.cellview(index).cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    width = round(box.width() * PIXELS_PER_UM)
    height = round(box.height() * PIXELS_PER_UM)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    view.save_image_with_options(out, width, height, 1, 1, 0, box, False)
    print(f"layout_png: wrote {out}, {width} x {height} px")


main()
