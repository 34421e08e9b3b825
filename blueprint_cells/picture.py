# ------------------------------------------------------------------------------------------------
# picture.py: the channel's floorplan drawn as a PNG
# ------------------------------------------------------------------------------------------------
"""Draws the channel's floorplan from its GDS for the datasheet (`make picture`).

The picture shows each block's outline and name, its groups' outlines, the MIM capacitors, and the
wires between blocks on met4 and met5, with a 50 um scale bar.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from . import layout as lo
from . import tech
from .magic import root

WIDTH   = 900   # px, the picture's width; its height follows the outline
SCALE   = 50.0  # um, the scale bar
MARGIN  = 12.0  # um of white around the outline
NAME_UM = 8.0   # um, height of a block's name where the block is wide enough

# Drawn layers of the picture: number, frame colour, fill colour, dither pattern (1 is hollow), line width.
STYLE = {
    "block":  (1, 0x2c3e50, 0xeef2f7, 0, 2),
    "group":  (2, 0x9aa5b1, 0x9aa5b1, 1, 1),
    "capm":   (3, 0xb8bec6, 0xd5d9de, 0, 1),
    "met4":   (4, 0x1f5fa8, 0x1f5fa8, 0, 1),
    "met5":   (5, 0xc0392b, 0xc0392b, 2, 1),
    "via4":   (6, 0x111111, 0x111111, 0, 1),
    "text":   (7, 0x111111, 0x111111, 0, 1),
}


class PictureError(RuntimeError):
    """The GDS is missing or holds no placed blocks."""


def text(region_cell, layer, string, x, y, size):
    """A string as polygons, centred on x, y (dbu), size um tall."""
    glyphs = db.TextGenerator.default_generator().text(string, 0.001, size)
    box = glyphs.bbox()
    region_cell.shapes(layer).insert(glyphs.moved(x - box.center().x, y - box.center().y))


def scene(path):
    """A layout of the picture's shapes, from the channel's GDS."""
    source, top = lo.read_gds(path, PictureError)
    if not list(top.each_inst()):
        raise PictureError(f"{path}: no placed blocks in the top cell")

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("picture")
    layer = {name: layout.layer(number, 0) for name, (number, *_) in STYLE.items()}

    # Blocks, their groups and names
    for inst in top.each_inst():
        box = inst.bbox()
        cell.shapes(layer["block"]).insert(box)
        for group in inst.cell.each_inst():
            cell.shapes(layer["group"]).insert(inst.cell_inst.trans * group.bbox())
        name = inst.cell.name
        size = min(NAME_UM, 0.85 * box.width() / 1000 / (0.575 * len(name)))
        text(cell, layer["text"], name, box.center().x, box.center().y, size)

    # MIM capacitors, and the wires of the top cell
    capm = source.find_layer(*tech.LAYERS["capm"])
    if capm is not None:
        cell.shapes(layer["capm"]).insert(db.Region(top.begin_shapes_rec(capm)).merged())
    for name in ("met4", "met5", "via4"):
        index = source.find_layer(*tech.LAYERS[name])
        if index is not None:
            cell.shapes(layer[name]).insert(top.shapes(index))

    # Scale bar under the outline's lower-left corner
    outline = top.bbox()
    bar = db.Box(outline.left, outline.bottom - 9000, outline.left + int(SCALE * 1000), outline.bottom - 7500)
    cell.shapes(layer["text"]).insert(bar)
    text(cell, layer["text"], f"{SCALE:g} um", bar.right + 14000, bar.center().y, 5.0)
    return layout, cell


def draw(gds, png, width=WIDTH):
    """Render the picture of gds into png."""
    layout, cell = scene(gds)
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.clear_layers()
    for name, (number, frame, fill, dither, line) in STYLE.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.frame_color, node.fill_color, node.dither_pattern, node.width = frame, fill, dither, line
        view.insert_layer(view.end_layers(), node)
    box = cell.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(box)
    height = round(width * box.height() / box.width())
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default=str(root() / "build" / "gds" / "channel.gds"))
    parser.add_argument("png", nargs="?", default=str(root() / "doc" / "channel_floorplan.png"))
    args = parser.parse_args(argv)
    try:
        width, height = draw(args.gds, args.png)
    except PictureError as error:
        print(f"picture failed: {error}")
        return 2
    print(f"{args.png}: {width} x {height} px, {Path(args.png).stat().st_size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
