# ------------------------------------------------------------------------------------------------
# mim_array.py: MIM unit array inside a ring of dummy units
# ------------------------------------------------------------------------------------------------
import math

import klayout.db as db

from .. import layout as lo
from .. import magic, tech
from ..tech import dbu


def assign(branches, rows, cols):
    """{(row, col): branch} of the active grid: largest branch first, pairs point-symmetric about the centre.

    The largest branch sits nearest the centre. A branch's units go point-symmetric about the centre
    in pairs, and an odd unit takes the nearest free place.
    """
    total = sum(count for _, count in branches)
    if total > rows * cols:
        raise ValueError(f"mim array: {total} units do not fit {rows} x {cols}")
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    free = sorted(((r, c) for r in range(rows) for c in range(cols)),
                  key=lambda p: (round(math.hypot(p[0] - cr, p[1] - cc), 6), p))
    placed = {}
    for name, count in sorted(branches, key=lambda b: -b[1]):
        left = count
        while left >= 2:
            for p in free:
                q = (round(2 * cr - p[0]), round(2 * cc - p[1]))
                if q != p and q in free:
                    break
            else:
                break
            placed[p], placed[q] = name, name
            free.remove(p)
            free.remove(q)
            left -= 2
        for _ in range(left):
            placed[free.pop(0)] = name
    return placed


def mim_rows(prefix, w, branches, top, dummy, cols=None):
    """The logical description: rows of mim units (dummy ring included), bottom row first.

    branches is [(bottom net, units)]. A unit is lo.Unit(kind "mim", w=l=side, left=top net,
    right=bottom net); dummies carry the dummy net on both plates. All active units share the top
    plate, and a ring of dummy units surrounds them.
    """
    if not branches:
        raise ValueError("mim array: no branch")
    names = [b for b, _ in branches]
    if len(set(names)) != len(names) or any(not n for n in names):
        raise ValueError(f"mim array: branch names must be distinct and non-empty: {names}")
    for name, count in branches:
        if not (isinstance(count, int) and 1 <= count <= 64):
            raise ValueError(f"mim array branch {name}: {count} units, 1 to 64")
    if not top or not dummy or top == dummy or top in names or dummy in names:
        raise ValueError("mim array: top, dummy and branch nets must be distinct and non-empty")
    magic.check_params("mim", w, w)
    total = sum(c for _, c in branches)
    cols = max(1, math.ceil(math.sqrt(total * 2))) if cols is None else cols
    if not (isinstance(cols, int) and 1 <= cols <= 16):
        raise ValueError(f"mim array: {cols} columns, 1 to 16")
    nrows = math.ceil(total / cols)
    where = assign(branches, nrows, cols)
    dummy_unit = lambda k: lo.Unit(f"{prefix}_dummy{k}", "mim", w, w, dummy, "", dummy, "", dummy=True)
    rows, count, k = [], {}, 0
    for r in range(-1, nrows + 1):
        row = []
        for c in range(-1, cols + 1):
            name = where.get((r, c)) if 0 <= r < nrows and 0 <= c < cols else None
            if name is None:
                row.append(dummy_unit(k))
                k += 1
            else:
                count[name] = count.get(name, 0) + 1
                row.append(lo.Unit(f"{prefix}_c{name}_{count[name]}", "mim", w, w, top, "", name, ""))
        rows.append(row)
    return rows


def _unit_geometry(unit_cell):
    """Bottom plate (met3), top plate (met4 over capm) and bottom-plate strip (the other met4) of a unit."""
    layout = unit_cell.layout()
    get = lambda name: unit_cell.bbox_per_layer(layout.find_layer(*tech.LAYERS[name]))
    bottom, capm = get("met3"), get("capm")
    met4 = [s.bbox() for s in unit_cell.shapes(layout.find_layer(*tech.LAYERS["met4"])).each()]
    tops = [b for b in met4 if b.overlaps(capm)]
    strips = [b for b in met4 if not b.overlaps(capm)]
    if len(tops) != 1 or len(strips) != 1:
        raise lo.LayoutError(f"{unit_cell.name}: expected one top plate and one bottom strip on met4")
    return bottom, capm, tops[0], strips[0]


def draw_mim(cell, group, x0, y0):
    """Draw a mim group (rows from mim_rows) with its lower-left corner at x0, y0 (dbu).

    Below each unit row run its met2 tracks, one per bottom-plate net, and a met4 strap of the top
    plates. A bottom plate reaches its track through via2, met2, via1 and a met1 stub.
    """
    layout = cell.layout()
    first = group.rows[0][0]
    unit = magic.load_device(layout, "mim", first.w, first.l)
    bottom, capm, top_plate, strip = _unit_geometry(unit)
    pitch_x = bottom.width() + dbu(tech.MIM_GAP)
    pitch, strap = dbu(tech.TRACK_PITCH), dbu(tech.M4_STRAP)
    left_x = x0 + dbu(2.0)  # room for the top-plate via stack left of the array
    tracks, y = [], y0
    for row in group.rows:
        bottoms = list(dict.fromkeys(u.right for u in row))
        has_top = any(not u.dummy for u in row)
        track_y = {net: y + pitch // 2 + i * pitch for i, net in enumerate(bottoms)}
        strap_y = y + pitch // 2 + len(bottoms) * pitch + pitch // 2
        y = strap_y + strap + dbu(0.8)
        spans = {}
        for c, u in enumerate(row):
            dx = left_x + c * pitch_x - bottom.left
            dy = y - bottom.bottom
            trans = db.Trans(db.Vector(dx, dy))
            cell.insert(db.CellInstArray(unit.cell_index(), trans))
            b, t, s = trans * bottom, trans * top_plate, trans * strip
            # Bottom plate to its track, via2 and via1 side by side under the strip, then a met1 stub
            sx = s.center().x
            vy = b.bottom + dbu(0.45)
            lo.via2(cell, sx, vy + dbu(0.5))
            lo.rect(cell, "met2", db.Box(sx - dbu(tech.VIA2_PAD) // 2, vy - dbu(tech.PAD_Y) // 2, sx + dbu(tech.VIA2_PAD) // 2, vy + dbu(0.5) + dbu(tech.VIA2_PAD) // 2))
            lo.via1(cell, sx, vy)
            ty = track_y[u.right]
            lo.rect(cell, "met1", db.Box(sx - dbu(0.115), ty, sx + dbu(0.115), vy))
            lo.via1(cell, sx, ty)
            spans.setdefault(u.right, []).append(sx)
            if u.dummy:
                # Dummy with the top plate joined to the bottom plate's strip
                lo.rect(cell, "met4", db.Box(t.right - 1, t.bottom, s.left + 1, t.top))
            else:
                cx = t.center().x
                lo.rect(cell, "met4", db.Box(cx - strap // 2, strap_y - strap // 2, cx + strap // 2, t.bottom + 1))
        for net, xs in spans.items():
            tracks.append(lo.Track(net, track_y[net], min(xs), max(xs)))
        if has_top:
            sx = left_x - dbu(1.0)
            right = left_x + (len(row) - 1) * pitch_x + bottom.width()
            lo.rect(cell, "met4", db.Box(sx - dbu(tech.VIA3_PAD) // 2, strap_y - strap // 2, right, strap_y + strap // 2))
            lo.via3(cell, sx, strap_y)
            lo.via2(cell, sx, strap_y)
            tracks.append(lo.Track(row[[u.dummy for u in row].index(False)].left, strap_y, sx, sx))
        y += bottom.height() + dbu(0.8)
    group.tracks = tracks
    group.box = db.Box(x0, y0, left_x + len(group.rows[0]) * pitch_x, y)
    return group
