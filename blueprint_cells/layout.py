# ------------------------------------------------------------------------------------------------
# layout.py: group descriptions and drawing helpers
# ------------------------------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import magic, netlist, tech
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
    in the order given (a quiet net between two gates keeps them apart). A net of joined takes no
    track: it joins two neighbours of one row, or the same strip of two rows alike and one above the
    other, in place. With tie_dummies, a dummy on the ring net at a row's end is tied to the ring
    beside it and takes no track either.
    """
    name: str
    kind: str
    rows: list
    ring_net: str
    tracks: list = field(default_factory=list)
    box: db.Box = None
    order: tuple = ()
    joined: tuple = ()
    tie_dummies: bool = False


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


def via2(cell, x, y):
    """via2 with its met2 and met3 landings, centred on x, y."""
    rect(cell, "via2", centred(x, y, dbu(tech.VIA2), dbu(tech.VIA2)))
    rect(cell, "met2", centred(x, y, dbu(tech.VIA2_PAD), dbu(tech.VIA2_PAD)))
    rect(cell, "met3", centred(x, y, dbu(tech.VIA2_PAD), dbu(tech.VIA2_PAD)))


def via3(cell, x, y):
    """via3 with its met3 and met4 landings, centred on x, y."""
    rect(cell, "via3", centred(x, y, dbu(tech.VIA3), dbu(tech.VIA3)))
    rect(cell, "met3", centred(x, y, dbu(tech.M3_ISLAND), dbu(tech.M3_ISLAND)))  # met3.6: 0.24 um2 at least
    rect(cell, "met4", centred(x, y, dbu(tech.VIA3_PAD), dbu(tech.VIA3_PAD)))


def label(cell, name, text, x, y):
    """A port label as text on a metal's label layer, in this cell."""
    cell.shapes(layer(cell.layout(), tech.LABEL_OF[name])).insert(db.Text(text, db.Trans(x, y)))


# ---------------------------------------------------------------- groups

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
    joins(group)


def tied(group, unit):
    """Whether the unit is a dummy that the group ties to its ring in place."""
    return group.tie_dummies and unit.dummy and {unit.left, unit.gate, unit.right} == {group.ring_net}


def joins(group):
    """Where each joined net is drawn: ("beside", row, k) joins unit k's right strip to unit k + 1's
    left strip; ("above", row, k, side) joins that strip of unit k to the same strip in the next row.
    Refuses joined nets that are not on exactly two such strips, and tied dummies inside a row."""
    strips, gates = {}, set()
    for r, row in enumerate(group.rows):
        for k, unit in enumerate(row):
            if tied(group, unit):
                if 0 < k < len(row) - 1:
                    raise LayoutError(f"group {group.name}: dummy {unit.name} tied to the ring stands inside its row")
                continue
            strips.setdefault(unit.left, []).append((r, k, "left"))
            strips.setdefault(unit.right, []).append((r, k, "right"))
            gates.add(unit.gate)
    sizes = lambda row: [(u.w, u.l) for u in row]
    found = {}
    for net in group.joined:
        places = sorted(strips.get(net, []))
        if net in gates or net == group.ring_net or len(places) != 2:
            raise LayoutError(f"group {group.name}: joined net {net} is not on exactly two strips and no gate")
        (ra, ka, sa), (rb, kb, sb) = places
        if ra == rb and kb == ka + 1 and (sa, sb) == ("right", "left"):
            found[net] = ("beside", ra, ka)
        elif rb == ra + 1 and ka == kb and sa == sb and sizes(group.rows[ra]) == sizes(group.rows[rb]):
            found[net] = ("above", ra, ka, sa)
        else:
            raise LayoutError(f"group {group.name}: joined net {net} joins no neighbours and no strips one above the other")
    return found


def ordered(nets, order):
    """Nets named in order first, as order gives them, then the rest as they came."""
    nets = list(nets)
    return [n for n in order if n in nets] + [n for n in nets if n not in order]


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
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


GROUP_SPACE = 2.5  # um between neighbouring groups' outlines: HV nwell to nwell of another net (nwell.8, 2.0) with margin
FACE_GAP    = tech.NWELL_TAP_ENC + 0.6  # um from a group's facing ring edge to its channel's first spine slot


def describe(name, groups, ports, header, dummies):
    """Check every group and the names; returns the units and the netlist written from them."""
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


def next_height(group):
    """Height of the next group's ring above a placed group."""
    return group.box.top + dbu(GROUP_SPACE) + (dbu(tech.NWELL_TAP_ENC) if group.kind == "nfet" else 0)


def read_gds(path, error):
    """The layout of a GDS file and its one top cell; raises error for a missing or garbled file, or one
    with several top cells."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS (run make layout)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as problem:  # klayout raises its own RuntimeError on a garbled stream
        raise error(f"{path}: not a readable GDS ({problem})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)
