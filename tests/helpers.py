"""Geometry readers shared by the tests: labels, rings, devices of a drawn cell."""
import klayout.db as db

from blueprint_cells import tech


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*tech.LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def labels(cell):
    """{text: layer name} of the labels in the cell itself (the top cell, where signoff reads them)."""
    found = {}
    layout = cell.layout()
    for name in ("li_label", "met1_label", "met2_label"):
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = name
    return found


def label_on_metal(cell, text):
    """Whether the label text sits on a shape of its own metal."""
    layout = cell.layout()
    for label_name, metal in (("met1_label", "met1"), ("met2_label", "met2"), ("li_label", "li")):
        index = layout.find_layer(*tech.LAYERS[label_name])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == text:
                point = db.Box(shape.text.trans.disp.x - 1, shape.text.trans.disp.y - 1, shape.text.trans.disp.x + 1, shape.text.trans.disp.y + 1)
                return not (region(cell, metal) & db.Region(point)).is_empty()
    return False


def ring_holes(cell):
    """The tap rings of the cell: list of (ring polygon, hole boxes)."""
    rings = []
    for polygon in region(cell, "tap").each():
        holes = [db.Polygon(list(polygon.each_point_hole(h))).bbox() for h in range(polygon.holes())]
        rings.append((polygon, holes))
    return rings
