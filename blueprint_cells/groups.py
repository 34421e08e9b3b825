# ------------------------------------------------------------------------------------------------
# groups.py: groups drawn in their rings, stacked in one column
# ------------------------------------------------------------------------------------------------
import klayout.db as db

from . import layout as lo
from . import magic, tech
from .primitives.guard_ring import draw_ring
from .primitives.mim_array import draw_mim
from .tech import dbu


# ---------------------------------------------------------------- transistor groups

def _terminals(device):
    """The met1 strips of a Magic unit: (left, right, gate) boxes in its own coordinates."""
    index = device.layout().find_layer(*tech.LAYERS["met1"])
    boxes = sorted((shape.bbox() for shape in device.shapes(index).each()), key=lambda b: b.center().y)
    if len(boxes) != 3:
        raise lo.LayoutError(f"{device.name}: expected 3 met1 strips (source, drain, top gate), found {len(boxes)}")
    gate = boxes[-1]
    left, right = sorted(boxes[:2], key=lambda b: b.left)
    return left, right, gate


def _diff(device):
    return device.bbox_per_layer(device.layout().find_layer(*tech.LAYERS["diff"]))


def draw_group(cell, group, x0, y0):
    """Draw group with its ring's outer lower-left corner at x0, y0 (dbu); fills group.tracks and group.box.

    Each net of a row runs on a met2 track, source and drain tracks below the row and gate tracks
    above, reached by met1 stubs. Joined nets and tied dummies are wired in place instead.
    """
    lo.check_group(group)
    joined = lo.joins(group)
    layout = cell.layout()
    pitch, tw = dbu(tech.TRACK_PITCH), dbu(tech.TAP_W)
    gap, row_gap = dbu(tech.DEVICE_GAP), dbu(tech.ROW_GAP)
    inner_x = x0 + tw + dbu(tech.RING_GAP)
    y = y0 + tw + dbu(0.45)
    tracks, right_edge, units, strips, ties = [], inner_x, [], {}, []
    for r, row in enumerate(group.rows):
        # Track heights of the row's nets
        cells = [magic.load_device(layout, u.kind, u.w, u.l) for u in row]
        routed = [u for u in row if not lo.tied(group, u)]
        sd_nets = lo.ordered(dict.fromkeys(n for u in routed for n in (u.left, u.right) if n not in joined), group.order)
        gate_nets = lo.ordered(dict.fromkeys(u.gate for u in routed), group.order)
        sd_y = {net: y + pitch // 2 + i * pitch for i, net in enumerate(sd_nets)}
        y += len(sd_nets) * pitch + row_gap

        # Units left to right, diffusions DEVICE_GAP apart, outlines' bottoms on one line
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

        # Stubs and vias onto the tracks
        spans = {}
        for k, (unit, dev, _, trans) in enumerate(placed):
            left, right, gate = (trans * b for b in _terminals(dev))
            strips[(r, k)] = (left, right, gate)
            if lo.tied(group, unit):
                ties.append((r, k, "left" if k == 0 else "right"))
                continue
            for strip, net in ((left, unit.left), (right, unit.right)):
                if net in joined:
                    continue
                cx = strip.center().x
                lo.rect(cell, "met1", db.Box(strip.left, sd_y[net] - dbu(tech.PAD_Y) // 2, strip.right, strip.bottom + 1))
                lo.via1(cell, cx, sd_y[net])
                spans.setdefault((net, sd_y[net]), []).append(cx)
            cx = gate.center().x
            lo.rect(cell, "met1", db.Box(cx - dbu(0.115), gate.top - 1, cx + dbu(0.115), gate_y[unit.gate] + dbu(tech.PAD_Y) // 2))
            lo.via1(cell, cx, gate_y[unit.gate])
            spans.setdefault((unit.gate, gate_y[unit.gate]), []).append(cx)
        for (net, ty), xs in spans.items():
            tracks.append(lo.Track(net, ty, min(xs), max(xs)))

    # Ring around the rows
    # It is tap and li only, so the met1 stubs and met2 tracks cross it freely.
    top_inner = y + dbu(0.45) - pitch // 2
    right_inner = right_edge + dbu(tech.RING_GAP)
    hole = db.Box(x0 + tw, y0 + tw, right_inner, top_inner)
    ring_box = hole.enlarged(tw, tw)
    draw_ring(cell, group.kind, ring_box)

    # Ring net out at the lower-left corner
    cx, cy = x0 + tw // 2, y0 + tw // 2
    lo.mcon(cell, cx, cy)
    lo.via1(cell, cx, cy)
    tracks.append(lo.Track(group.ring_net, cy, cx, cx))

    # Joined nets and tied dummies
    join_in_place(cell, joined, strips)
    tie_to_ring(cell, ties, strips, ring_box)

    # Implants over the units
    # One box over the group, inside the ring's own implant, so neighbouring units leave no sliver
    # between them (nsdm.1, psdm.1, hvntm.2).
    implant = "nsdm" if group.kind == "nfet" else "psdm"
    for name in (implant, "hvntm") if group.kind == "nfet" else (implant,):
        idx = lo.layer(layout, name)
        region = db.Region()
        for dev, trans in units:
            region += db.Region(dev.begin_shapes_rec(idx)).transformed(trans)
        if not region.is_empty():
            inside = db.Region(hole.enlarged(-dbu(0.13), -dbu(0.13)))
            cell.shapes(idx).insert((db.Region(region.bbox()) & inside).merged())

    # Outline, the nwell's for a pfet group
    group.tracks, group.box = tracks, (ring_box if group.kind == "nfet" else ring_box.enlarged(dbu(tech.NWELL_TAP_ENC), dbu(tech.NWELL_TAP_ENC)))
    if group.kind == "pfet":
        lo.rect(cell, "nwell", group.box)
    return group


JOIN_W    = 0.23  # um, met1 of a join: the strips' own width
JOIN_KEEP = 0.17  # um from a join beside a strip to the device's gate strip (met1.2 0.14, margin)


def join_in_place(cell, joined, strips):
    """met1 joins of the joined nets: a bridge across the gap between two neighbours' facing strips,
    or a bar from a strip up to the same strip of the row above.

    The bar runs just outside the strip, since the strip's own line upward passes the gate strip's
    end 0.05 um away.
    """
    w, keep = dbu(JOIN_W), dbu(JOIN_KEEP)
    for net, where in joined.items():
        if where[0] == "beside":
            _, r, k = where
            a, b = strips[(r, k)][1], strips[(r, k + 1)][0]
            lo.rect(cell, "met1", db.Box(a.left, max(a.bottom, b.bottom), b.right, min(a.top, b.top)))
            continue
        _, r, k, side = where
        low, gate = strips[(r, k)][0 if side == "left" else 1], strips[(r, k)][2]
        high = strips[(r + 1, k)][0 if side == "left" else 1]
        x = gate.left - keep - w if side == "left" else gate.right + keep
        lo.rect(cell, "met1", db.Box(x, low.bottom, x + w, high.top))


def tie_to_ring(cell, ties, strips, ring_box):
    """Tie each dummy at a row's end to the ring beside it: met1 over the whole unit, a bar to the
    ring's side and an mcon onto the ring's li."""
    half = dbu(tech.TAP_W) // 2
    for r, k, side in ties:
        left, right, gate = strips[(r, k)]
        lo.rect(cell, "met1", db.Box(left.left, min(left.bottom, right.bottom), right.right, gate.top))
        x = ring_box.left + half if side == "left" else ring_box.right - half
        y = left.center().y
        lo.mcon(cell, x, y)
        lo.rect(cell, "met1", db.Box(min(x, left.left), left.bottom, max(x, right.right), left.top))


def draw_into(sub, group, x0, y0):
    """A transistor or mim group drawn into its own subcell."""
    if group.kind == "mim":
        return draw_mim(sub, group, x0, y0)
    return draw_group(sub, group, x0, y0)


# ---------------------------------------------------------------- one column

def stack(name, groups, ports, header=(), dummies=False):
    """Draw groups bottom to top in one new cell, join their tracks in a left channel, label ports.

    Returns lo.Built with the netlist written from the groups' units (the same description); with
    dummies, the tied-off dummy units are written too (a primitive's whole description), else left
    out as a block's hand-written schematic leaves them (LVS drops shorted dummies).
    """
    units, text = lo.describe(name, groups, ports, header, dummies)
    layout, cell = lo.new_cell(name)
    y = 0
    for group in groups:
        # Each group in a subcell of its own name, so a check can find a protected group by name.
        sub = layout.create_cell(f"{name}__{group.name}")
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
        draw_into(sub, group, 0, y)
        y = lo.next_height(group)
    tracks = [t for g in groups for t in g.tracks]
    lo.spines(cell, tracks, -dbu(lo.FACE_GAP), ports)
    lo.rect(cell, "hvi", cell.bbox().enlarged(dbu(0.3), dbu(0.3)))
    return lo.Built(layout, cell, text, list(ports), units)
