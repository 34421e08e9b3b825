# ------------------------------------------------------------------------------------------------
# layout.py: groups, tracks, channels and placement of units
# ------------------------------------------------------------------------------------------------
# A group is rows of units in one closed tap ring. Each net of a row runs on a met2 track (source
# and drain tracks below the row, gate tracks above), reached by met1 stubs. Tracks leave the group
# on the side it faces, into a channel where met1 spines join each net's tracks. Rings are tap and
# li only, so stubs cross them freely.
from dataclasses import dataclass, field

import klayout.db as db

from . import magic, tech
from .tech import dbu


# ---------------------------------------------------------------- descriptions

class LayoutError(ValueError):
    """A description that cannot be drawn; raised before anything is drawn."""


@dataclass
class Unit:
    """One drawn transistor: kind nfet/pfet, size, and the nets on its left strip, gate and right strip."""
    name: str
    kind: str
    w: float
    l: float
    left: str
    gate: str
    right: str
    bulk: str
    dummy: bool = False


@dataclass
class Track:
    """A met2 track of one net: centre y, and the x span it already covers (dbu)."""
    net: str
    y: int
    x0: int
    x1: int


@dataclass
class Group:
    """Rows of units of one kind in one ring; ring_net is the well or substrate net the ring ties.

    A row's tracks follow its units' order, except that nets named in order come first, bottom up,
    in the order given (a quiet net between two gates keeps them apart).
    """
    name: str
    kind: str
    rows: list
    ring_net: str
    tracks: list = field(default_factory=list)
    box: db.Box = None
    order: tuple = ()


# ---------------------------------------------------------------- drawing helpers

def layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def box_um(x0, y0, x1, y1):
    return db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1))


def rect(cell, name, box):
    cell.shapes(layer(cell.layout(), name)).insert(box)


def centred(x, y, wx, wy):
    """A box of size wx by wy (dbu) centred on x, y, its edges on the grid."""
    hx, hy = wx // 2, wy // 2
    return db.Box(x - hx, y - hy, x - hx + wx, y - hy + wy)


def via1(cell, x, y):
    """via1 with its met1 and met2 landings, centred on x, y."""
    rect(cell, "via1", centred(x, y, dbu(tech.VIA1), dbu(tech.VIA1)))
    rect(cell, "met1", centred(x, y, dbu(tech.PAD_X), dbu(tech.PAD_Y)))
    rect(cell, "met2", centred(x, y, dbu(tech.PAD_X), dbu(tech.PAD_Y)))


def mcon(cell, x, y):
    """li to met1 contact with its landings, centred on x, y."""
    rect(cell, "mcon", centred(x, y, dbu(tech.MCON), dbu(tech.MCON)))
    rect(cell, "li", centred(x, y, dbu(tech.TAP_W), dbu(tech.TAP_W)))
    rect(cell, "met1", centred(x, y, dbu(tech.PAD_X), dbu(tech.PAD_X)))


def label(cell, name, text, x, y):
    """A port label as text on a metal's label layer, in this cell."""
    cell.shapes(layer(cell.layout(), tech.LABEL_OF[name])).insert(db.Text(text, db.Trans(x, y)))


# ---------------------------------------------------------------- groups

def _terminals(device):
    """The met1 strips of a Magic unit: (left, right, gate) boxes in its own coordinates."""
    index = device.layout().find_layer(*tech.LAYERS["met1"])
    boxes = sorted((shape.bbox() for shape in device.shapes(index).each()), key=lambda b: b.center().y)
    if len(boxes) != 3:
        raise LayoutError(f"{device.name}: expected 3 met1 strips (source, drain, top gate), found {len(boxes)}")
    gate = boxes[-1]
    left, right = sorted(boxes[:2], key=lambda b: b.left)
    return left, right, gate


def _diff(device):
    return device.bbox_per_layer(device.layout().find_layer(*tech.LAYERS["diff"]))


def check_group(group):
    """Refuse a group that can't be drawn, before drawing."""
    if group.kind == "mim":
        if not group.rows or any(not row for row in group.rows) or any(u.kind != "mim" for row in group.rows for u in row):
            raise LayoutError(f"group {group.name}: a mim group holds rows of mim units only")
        for row in group.rows:
            for unit in row:
                magic.check_params("mim", unit.w, unit.l)
        return
    if group.kind not in ("nfet", "pfet"):
        raise LayoutError(f"group {group.name}: kind {group.kind!r}, not nfet or pfet")
    if not group.rows or any(not row for row in group.rows):
        raise LayoutError(f"group {group.name}: no rows, or an empty row")
    for row in group.rows:
        for unit in row:
            if unit.kind != group.kind:
                raise LayoutError(f"group {group.name}: unit {unit.name} is {unit.kind} in a {group.kind} group")
            if unit.bulk != group.ring_net:
                raise LayoutError(f"group {group.name}: unit {unit.name} bulk {unit.bulk}, ring ties {group.ring_net}")
            magic.check_params(unit.kind, unit.w, unit.l)


def ordered(nets, order):
    """Nets named in order first, as order gives them, then the rest as they came."""
    nets = list(nets)
    return [n for n in order if n in nets] + [n for n in nets if n not in order]


def draw_group(cell, group, x0, y0):
    """Draw group with its ring's outer lower-left corner at x0, y0 (dbu); fills group.tracks and group.box."""
    check_group(group)
    layout = cell.layout()
    pitch, tw = dbu(tech.TRACK_PITCH), dbu(tech.TAP_W)
    gap, row_gap = dbu(tech.DEVICE_GAP), dbu(tech.ROW_GAP)
    inner_x = x0 + tw + dbu(tech.RING_GAP)
    y = y0 + tw + dbu(0.45)
    tracks, right_edge, units = [], inner_x, []
    for row in group.rows:
        cells = [magic.load_device(layout, u.kind, u.w, u.l) for u in row]
        sd_nets = ordered(dict.fromkeys(n for u in row for n in (u.left, u.right)), group.order)
        gate_nets = ordered(dict.fromkeys(u.gate for u in row), group.order)
        sd_y = {net: y + pitch // 2 + i * pitch for i, net in enumerate(sd_nets)}
        y += len(sd_nets) * pitch + row_gap
        # Units left to right, diffusions DEVICE_GAP apart, outlines' bottoms on one line.
        placed = []
        for unit, dev in zip(row, cells):
            box, diff = dev.bbox(), _diff(dev)
            if not placed:
                dx = inner_x - box.left
            else:
                dx = placed[-1][2] + gap - diff.left
            trans = db.Trans(db.Vector(dx, y - box.bottom))
            cell.insert(db.CellInstArray(dev.cell_index(), trans))
            placed.append((unit, dev, (trans * diff).right, trans))
            units.append((dev, trans))
        row_top = max((t * d.bbox()).top for _, d, _, t in placed)
        right_edge = max(right_edge, max((t * d.bbox()).right for _, d, _, t in placed))
        y = row_top + row_gap
        gate_y = {net: y + pitch // 2 + i * pitch for i, net in enumerate(gate_nets)}
        y += len(gate_nets) * pitch
        spans = {}
        for unit, dev, _, trans in placed:
            left, right, gate = (trans * b for b in _terminals(dev))
            for strip, net in ((left, unit.left), (right, unit.right)):
                cx = strip.center().x
                rect(cell, "met1", db.Box(strip.left, sd_y[net] - dbu(tech.PAD_Y) // 2, strip.right, strip.bottom + 1))
                via1(cell, cx, sd_y[net])
                spans.setdefault((net, sd_y[net]), []).append(cx)
            cx = gate.center().x
            rect(cell, "met1", db.Box(cx - dbu(0.115), gate.top - 1, cx + dbu(0.115), gate_y[unit.gate] + dbu(tech.PAD_Y) // 2))
            via1(cell, cx, gate_y[unit.gate])
            spans.setdefault((unit.gate, gate_y[unit.gate]), []).append(cx)
        for (net, ty), xs in spans.items():
            tracks.append(Track(net, ty, min(xs), max(xs)))
    top_inner = y + dbu(0.45) - pitch // 2
    right_inner = right_edge + dbu(tech.RING_GAP)
    hole = db.Box(x0 + tw, y0 + tw, right_inner, top_inner)
    ring_box = hole.enlarged(tw, tw)
    from .primitives.guard_ring import draw_ring  # here, since guard_ring draws with this module
    draw_ring(cell, group.kind, ring_box)
    # The ring's net leaves at its lower-left corner on its own track.
    cx, cy = x0 + tw // 2, y0 + tw // 2
    mcon(cell, cx, cy)
    via1(cell, cx, cy)
    tracks.append(Track(group.ring_net, cy, cx, cx))
    # The units' implant (and hvntm for nfet) as one box over the group, inside the ring's own implant,
    # so neighbouring units leave no sliver between them (nsdm.1, psdm.1, hvntm.2).
    implant = "nsdm" if group.kind == "nfet" else "psdm"
    for name in (implant, "hvntm") if group.kind == "nfet" else (implant,):
        idx = layer(layout, name)
        region = db.Region()
        for dev, trans in units:
            region += db.Region(dev.begin_shapes_rec(idx)).transformed(trans)
        if not region.is_empty():
            inside = db.Region(hole.enlarged(-dbu(0.13), -dbu(0.13)))
            cell.shapes(idx).insert((db.Region(region.bbox()) & inside).merged())
    group.tracks, group.box = tracks, (ring_box if group.kind == "nfet" else ring_box.enlarged(dbu(tech.NWELL_TAP_ENC), dbu(tech.NWELL_TAP_ENC)))
    if group.kind == "pfet":
        rect(cell, "nwell", group.box)
    return group


# ---------------------------------------------------------------- routing channels

def track_runs(cell, tracks, spine_x, side):
    """Run each track on met2 to its net's spine on the given side and land it there."""
    tw, pad = dbu(tech.TRACK_W), dbu(tech.PAD_X) // 2
    for t in tracks:
        x = spine_x[t.net]
        x0, x1 = (x - pad, max(t.x1, x)) if side == "left" else (min(t.x0, x), x + pad)
        rect(cell, "met2", db.Box(x0, t.y - tw // 2, x1, t.y - tw // 2 + tw))
    for t in tracks:
        via1(cell, spine_x[t.net], t.y)


def spine(cell, x, ys):
    """The met1 spine at x over the heights ys; none for a single height."""
    if len(set(ys)) > 1:
        sw = dbu(tech.SPINE_W)
        rect(cell, "met1", db.Box(x - sw // 2, min(ys) - dbu(tech.PAD_Y) // 2, x - sw // 2 + sw, max(ys) + dbu(tech.PAD_Y) // 2))


def spines(cell, tracks, x_right, ports):
    """Join the tracks of each net with a met1 spine left of x_right (dbu); label the ports.

    Returns the channel's left edge. A net with one track gets no spine; its track still runs into the
    channel, where its label sits. Spines stand one SPINE_PITCH apart in the order nets appear.
    """
    nets = list(dict.fromkeys(t.net for t in tracks))
    missing = [p for p in ports if p not in nets]
    if missing:
        raise LayoutError(f"ports with no wire: {', '.join(missing)}")
    spine_x = {net: x_right - dbu(tech.SPINE_PITCH) * (i + 1) for i, net in enumerate(nets)}
    track_runs(cell, tracks, spine_x, "left")
    for net in nets:
        ys = [t.y for t in tracks if t.net == net]
        spine(cell, spine_x[net], ys)
        if net in ports:
            label(cell, "met1", net, spine_x[net], min(ys))
    return x_right - dbu(tech.SPINE_PITCH) * (len(nets) + 1)


# ---------------------------------------------------------------- drawn cells

@dataclass
class Built:
    """A drawn cell: its layout, the cell, the netlist from the same description, ports, units."""
    layout: db.Layout
    cell: db.Cell
    netlist: str
    ports: list
    units: list

    def write_gds(self, path):
        from pathlib import Path
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


GROUP_SPACE = 2.5  # um between neighbouring groups' outlines: HV nwell to nwell of another net (nwell.8, 2.0) with margin
FACE_GAP    = tech.NWELL_TAP_ENC + 0.6  # um from a group's facing ring edge to its channel's first spine slot


def describe(name, groups, ports, header, dummies):
    """Check every group and the names; returns the units and the netlist written from them."""
    from . import netlist  # netlist imports tech only; here to keep this module's imports light
    for group in groups:
        check_group(group)
    units = [u for g in groups for row in g.rows for u in row]
    names = [u.name for u in units]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise LayoutError(f"{name}: unit names used twice: {', '.join(twice)}")
    group_names = [g.name for g in groups]
    if len(set(group_names)) != len(group_names):
        raise LayoutError(f"{name}: group names used twice: {group_names}")
    text = netlist.subckt(name, ports, [u for u in units if dummies or not u.dummy], header=header)
    return units, text


def draw_into(sub, group, x0, y0):
    """A transistor or mim group drawn into its own subcell."""
    if group.kind == "mim":
        from .primitives.mim_array import draw_mim  # here, since mim_array draws with this module
        return draw_mim(sub, group, x0, y0)
    return draw_group(sub, group, x0, y0)


def next_height(group):
    """Height of the next group's ring above a placed group."""
    return group.box.top + dbu(GROUP_SPACE) + (dbu(tech.NWELL_TAP_ENC) if group.kind == "nfet" else 0)


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


# ---------------------------------------------------------------- one column

def stack(name, groups, ports, header=(), dummies=False):
    """Draw groups bottom to top in one new cell, join their tracks in a left channel, label ports.

    Returns Built with the netlist written from the groups' units (the same description); with
    dummies, the tied-off dummy units are written too (a primitive's whole description), else left
    out as a block's hand-written schematic leaves them (LVS drops shorted dummies).
    """
    units, text = describe(name, groups, ports, header, dummies)
    layout, cell = new_cell(name)
    y = 0
    for group in groups:
        # Each group in a subcell of its own name, so a check can find a protected group by name.
        sub = layout.create_cell(f"{name}__{group.name}")
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
        draw_into(sub, group, 0, y)
        y = next_height(group)
    tracks = [t for g in groups for t in g.tracks]
    spines(cell, tracks, -dbu(FACE_GAP), ports)
    rect(cell, "hvi", cell.bbox().enlarged(dbu(0.3), dbu(0.3)))
    return Built(layout, cell, text, list(ports), units)
