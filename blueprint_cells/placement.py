# ------------------------------------------------------------------------------------------------
# placement.py: columns of groups facing shared routing channels
# ------------------------------------------------------------------------------------------------
import klayout.db as db

from . import layout as lo
from . import tech
from .groups import draw_into
from .tech import dbu

SIDES        = ("left", "right")
BRIDGE_W     = 0.30  # um, met3 bridge (met3.1)
M3_S         = 0.30  # um, met3 to met3 (met3.2)
BRIDGE_REACH = 10.0  # um a bridge may pass beyond the groups' extent
SLOT_GAP     = 0.60  # um between two spines sharing one slot: via2 pads 0.37 and met2.2 0.14, with margin
CROSS_KEEP   = 0.45  # um between tracks entering a channel from opposite sides that overlap in x


# ---------------------------------------------------------------- checks

def check_columns(name, placement):
    """Refuse a malformed placement before anything is drawn; returns its groups in order."""
    if not isinstance(placement, (list, tuple)) or not placement:
        raise lo.LayoutError(f"{name}: no columns to place")
    groups = []
    for k, column in enumerate(placement):
        if not isinstance(column, (list, tuple)) or not any(isinstance(e, tuple) for e in column):
            raise lo.LayoutError(f"{name}: column {k} holds no group")
        for entry in column:
            if isinstance(entry, (int, float)) and not isinstance(entry, bool):
                if not 0 <= entry <= 500:
                    raise lo.LayoutError(f"{name}: column {k}: a space of {entry} um, not 0 to 500")
                continue
            if not (isinstance(entry, tuple) and len(entry) == 2 and isinstance(entry[0], lo.Group)):
                raise lo.LayoutError(f"{name}: column {k}: {entry!r} is not a (group, side) pair or a space")
            group, side = entry
            if side not in SIDES:
                raise lo.LayoutError(f"{name}: group {group.name} faces {side!r}, not left or right")
            if any(g is group for g in groups):
                raise lo.LayoutError(f"{name}: group {group.name} placed twice")
            groups.append(group)
    return groups


# ---------------------------------------------------------------- channel planning

PARTS = {"left": 0, "both": 1, "right": 2}  # spines of one channel, in order from the left


def free_height(want, low, high, blocked):
    """The height in [low, high] on the 5 nm grid nearest the span want, outside every blocked interval."""
    free = [(low, high)]
    for start, end in sorted(blocked):
        free = [piece for f0, f1 in free for piece in ((f0, min(f1, start)), (max(f0, end), f1)) if piece[0] <= piece[1]]
    best = None
    for f0, f1 in free:
        f0, f1 = -(-f0 // 5) * 5, f1 // 5 * 5
        if f0 > f1:
            continue
        for height in (min(max(want[0], f0), f1), min(max(want[1], f0), f1)):
            cost = max(want[0] - height, 0, height - want[1])
            if best is None or cost < best[0]:
                best = (cost, height)
    return None if best is None else best[1]


def fits(taken, slot, net, low, high, apart=(), shields=()):
    """Whether a spine of net over low..high may take slot: it clears the slot's spines by SLOT_GAP,
    and a net of apart has no neighbour in the slots beside it but a shield, and is no such neighbour."""
    gap = dbu(SLOT_GAP)
    near = lambda bottom, top: not (low > top + gap or high < bottom - gap)
    if slot < len(taken) and any(near(bottom, top) for bottom, top, _ in taken[slot]):
        return False
    if net in shields:
        return True
    for side in (slot - 1, slot + 1):
        if 0 <= side < len(taken):
            for bottom, top, other in taken[side]:
                if near(bottom, top) and other not in shields and (net in apart or other in apart):
                    return False
    return True


def take_slot(taken, slot, net, span, apart=(), shields=()):
    """The first slot from slot on where net's span fits; marks it taken and returns it."""
    low, high = span
    while not fits(taken, slot, net, low, high, apart, shields):
        slot += 1
    while len(taken) <= slot:
        taken.append([])
    taken[slot].append((low, high, net))
    return slot


def plan_slots(spans, first, apart=(), shields=()):
    """Spine slot of each net on one side, counted from the groups: nets of first, then the shortest
    spans, take the nearest slot that fits. Returns (slots, slot count)."""
    rank = {net: k for k, net in enumerate(first)}
    slots, taken = {}, []
    for net in sorted(spans, key=lambda n: (rank.get(n, len(rank)), spans[n][1] - spans[n][0])):
        slots[net] = take_slot(taken, 0, net, spans[net], apart, shields)
    return slots, len(taken)


def plan_shared(from_left, from_right, first):
    """Which nets entering a channel from both sides may take one spine there, and the order rules.

    A net whose track from the left passes near a track of another net from the right must stand left
    of it, or the two tracks would cross on met2. Nets caught in a cycle of such rules are split, one
    at a time, into a left and a right spine. Returns (shared nets, split nets, {net: [nets right of it]}).
    """
    keep = dbu(CROSS_KEEP)
    rank = {net: k for k, net in enumerate(first)}
    near = lambda a, b: any(abs(ya - yb) < keep for ya in from_left[a] for yb in from_right[b])
    # A net whose own tracks from the two sides nearly meet would land two vias as one.
    split = [net for net in from_left if net in from_right and near(net, net)]
    shared = [net for net in from_left if net in from_right and net not in split]
    while True:
        after = {a: [b for b in shared if b != a and near(a, b)] for a in from_left}
        cycle = find_cycle(shared, after)
        if not cycle:
            return shared, split, after
        worst = max(cycle, key=lambda n: (rank.get(n, len(rank)), -len(from_left[n]) - len(from_right[n])))
        shared.remove(worst)
        split.append(worst)


def plan_left_slots(spans, after, first, apart=(), shields=()):
    """Slots from the left face of the nets entering from the left, shared ones included: each takes
    the nearest slot that fits right of every net it must follow, the nets of first before the rest.
    Returns (slots, slot count)."""
    rank = {net: k for k, net in enumerate(first)}
    waiting = {net: {a for a in after if net in after[a]} for net in spans}
    slots, taken = {}, []
    while waiting:
        ready = [net for net, before in waiting.items() if not before]
        net = min(ready, key=lambda n: (rank.get(n, len(rank)), spans[n][1] - spans[n][0]))
        first_free = max((slots[a] + 1 for a in after if net in after[a]), default=0)
        slots[net] = take_slot(taken, first_free, net, spans[net], apart, shields)
        del waiting[net]
        for before in waiting.values():
            before.discard(net)
    return slots, len(taken)


def find_cycle(nodes, after):
    """The nodes of one cycle of the graph (node -> nodes that must come after it), or []."""
    state, path = {}, []
    def visit(node):
        state[node] = "open"
        path.append(node)
        for other in after[node]:
            if state.get(other) == "open":
                return path[path.index(other):]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        state[node] = "done"
        path.pop()
        return []
    for node in nodes:
        if node not in state:
            found = visit(node)
            if found:
                return found
    return []


def plan_bridges(name, links, heights, mims, span, floors=None, under=()):
    """Height of each met3 bridge joining two spines of a net, [(link, height)].

    A link is (net, (channel, part), (channel, part)), the left spine first. A bridge's via stacks keep
    clear of every track entering its two channels (the spines' places are not known yet), and the
    bridge keeps clear of other bridges over the same channels and of MIM groups in the columns it
    crosses. A bridge of a net in under passes below the groups of the columns it crosses, whose
    lowest outline each column's entry of floors gives.
    """
    pad = dbu(tech.VIA2_PAD)
    m2_keep = pad + dbu(tech.M2_S)
    m3_keep = pad + dbu(M3_S)
    heights_in = {}
    for (channel, _), nets in heights.items():
        heights_in.setdefault(channel, []).extend(y for ys in nets.values() for y in ys)
    placed = []
    for net, (left, left_part), (right, right_part) in links:
        # Own tracks too, since their via1 at the spine would merge with the bridge's.
        blocked = [(y - m2_keep, y + m2_keep) for channel in {left, right} for y in heights_in.get(channel, [])]
        blocked += [(y - m3_keep, y + m3_keep) for a, b, y in placed if a <= right and b >= left]
        blocked += [(box.bottom - m3_keep, box.top + m3_keep) for column, box in mims if left <= column < right]
        left_ys, right_ys = heights[(left, left_part)][net], heights[(right, right_part)][net]
        ends = (max(min(left_ys), min(right_ys)), min(max(left_ys), max(right_ys)))
        if net in under:
            floor = min(floors[column] for column in range(left, right)) - m3_keep
            y = free_height((floor, floor), span[0], floor, blocked)
        else:
            y = free_height((min(ends), max(ends)), span[0], span[1], blocked)
        if y is None:
            raise lo.LayoutError(f"{name}: no free height for a met3 bridge of {net}")
        left_ys.append(y)
        right_ys.append(y)
        heights_in.setdefault(left, []).append(y)
        heights_in.setdefault(right, []).append(y)
        placed.append((left, right, y))
    return [(link, y) for link, (_, _, y) in zip(links, placed)]


# ---------------------------------------------------------------- columns

def columns(name, placement, ports, header=(), dummies=False, short=(), apart=(), shields=(), under=()):
    """Draw columns of groups side by side in one new cell; returns lo.Built as groups.stack does.

    placement lists columns left to right, each a list of (group, side) pairs bottom to top, and of
    spaces in um where a column should leave room. A group's tracks leave on the side it faces into
    the channel there; a group facing right is drawn mirrored. A net entering a channel from both
    sides takes one spine there where the tracks allow, else a spine on each side. Spines of one side
    share slots where their heights allow, the nets of short nearest the groups, and spines of a net
    in several channels are bridged on met3. A net wired by one track alone takes no spine. A spine
    of a net in apart has only spines of shields, or no spine, in the slots beside it. The bridges
    of a net in under pass below the groups they cross.
    """
    groups = check_columns(name, placement)
    units, text = lo.describe(name, groups, ports, header, dummies)
    layout, cell = lo.new_cell(name)

    # Groups at the origins of their own subcells
    subcells = {}
    for group in groups:
        subcells[group.name] = layout.create_cell(f"{name}__{group.name}")
        draw_into(subcells[group.name], group, 0, 0)

    # Heights of each column, stacked from zero as groups.stack stacks
    lift, mims, floors = {}, [], {}
    for column, entries in enumerate(placement):
        y = 0
        for entry in entries:
            if not isinstance(entry, tuple):
                y += dbu(tech.snap(entry))
                continue
            group = entry[0]
            lift[group.name] = y
            floors[column] = min(floors.get(column, y + group.box.bottom), y + group.box.bottom)
            if group.kind == "mim":
                mims.append((column, group.box.moved(0, y)))
            y += lo.next_height(group)
    placement = [[entry for entry in entries if isinstance(entry, tuple)] for entries in placement]
    # Bridges may pass above or below the groups where nothing else is free.
    beyond = dbu(BRIDGE_REACH)
    span = (min(g.box.bottom + lift[g.name] for g in groups) - beyond,
            max(g.box.top + lift[g.name] for g in groups) + beyond)

    # Track heights in each channel by the side they enter from
    # Channel k lies left of column k.
    entering = {}
    for column, entries in enumerate(placement):
        for group, side in entries:
            key = (column, "right") if side == "left" else (column + 1, "left")
            for track in group.tracks:
                entering.setdefault(key, {}).setdefault(track.net, []).append(track.y + lift[group.name])
    nets = list(dict.fromkeys(net for found in entering.values() for net in found))
    missing = [port for port in ports if port not in nets]
    if missing:
        raise lo.LayoutError(f"{name}: ports with no wire: {', '.join(missing)}")
    local = {net for net in nets if net not in ports and sum(len(found.get(net, [])) for found in entering.values()) == 1}

    # Left-only, shared and right-only spines of each channel, with their heights
    channels = max(channel for channel, _ in entering) + 1
    rules, heights = {}, {}
    for channel in range(channels):
        from_left = {net: ys for net, ys in entering.get((channel, "left"), {}).items() if net not in local}
        from_right = {net: ys for net, ys in entering.get((channel, "right"), {}).items() if net not in local}
        shared, _, rules[channel] = plan_shared(from_left, from_right, short)
        for net, ys in from_left.items():
            heights.setdefault((channel, "both" if net in shared else "left"), {})[net] = list(ys)
        for net, ys in from_right.items():
            if net in shared:
                heights[(channel, "both")][net] += ys
            else:
                heights.setdefault((channel, "right"), {})[net] = list(ys)

    # Bridges between the spines of a net, in order from the left
    links = []
    for net in nets:
        spines = sorted((key for key, found in heights.items() if net in found), key=lambda key: (key[0], PARTS[key[1]]))
        links += [(net, a, b) for a, b in zip(spines, spines[1:])]
    bridges = plan_bridges(name, links, heights, mims, span, floors, under)

    # Slots of left-only and shared nets from the left face, right-only nets from the right face
    left_slots, right_slots = {}, {}
    for channel in range(channels):
        spans = lambda part: {net: (min(ys), max(ys)) for net, ys in heights.get((channel, part), {}).items()}
        left_slots[channel] = plan_left_slots(spans("left") | spans("both"), rules[channel], short, apart, shields)
        right_slots[channel] = plan_slots(spans("right"), short, apart, shields)

    # Face lines, the channels as wide as their slots, columns at least GROUP_SPACE apart
    face, pitch = dbu(lo.FACE_GAP), dbu(tech.SPINE_PITCH)
    widths = [max(g.box.right for g, _ in entries) for entries in placement]
    def overhang(entries, width):
        """How far a column's outline reaches beyond its left and right face lines."""
        left = max(-g.box.left if side == "left" else g.box.right - width for g, side in entries)
        right = max(g.box.right - width if side == "left" else -g.box.left for g, side in entries)
        return left, right
    x_left = [0]
    for column in range(1, len(placement)):
        slots = left_slots[column][1] + right_slots[column][1] if column < channels else 0
        channel_width = 2 * face + pitch * (slots + 1) if slots else 0
        wells = overhang(placement[column - 1], widths[column - 1])[1] + overhang(placement[column], widths[column])[0] \
            + dbu(lo.GROUP_SPACE + tech.NWELL_TAP_ENC)
        x_left.append(x_left[-1] + widths[column - 1] + max(channel_width, wells))
    spine_x = {}
    for channel in range(channels):
        face_left = x_left[channel - 1] + widths[channel - 1] + face if channel else None
        face_right = x_left[channel] - face if channel < len(placement) else None
        for net, slot in left_slots[channel][0].items():
            part = "both" if net in heights.get((channel, "both"), {}) else "left"
            spine_x[(channel, part, net)] = face_left + pitch * (slot + 1)
        for net, slot in right_slots[channel][0].items():
            spine_x[(channel, "right", net)] = face_right - pitch * (slot + 1)

    # Groups placed and their tracks run to the spines
    # A group facing right is mirrored about its own left ring edge.
    track_w = dbu(tech.TRACK_W)
    for column, entries in enumerate(placement):
        for group, side in entries:
            if side == "left":
                trans = db.Trans(db.Vector(x_left[column], lift[group.name]))
                channel, part = column, "right"
            else:
                trans = db.Trans(db.Trans.M90, db.Vector(x_left[column] + widths[column], lift[group.name]))
                channel, part = column + 1, "left"
            cell.insert(db.CellInstArray(subcells[group.name].cell_index(), trans))
            runs = []
            for track in group.tracks:
                a, b = trans * db.Point(track.x0, track.y), trans * db.Point(track.x1, track.y)
                placed = lo.Track(track.net, a.y, min(a.x, b.x), max(a.x, b.x))
                if track.net in local:
                    lo.rect(cell, "met2", db.Box(placed.x0, placed.y - track_w // 2, placed.x1, placed.y - track_w // 2 + track_w))
                else:
                    runs.append(placed)
            where = {t.net: spine_x.get((channel, "both", t.net), spine_x.get((channel, part, t.net))) for t in runs}
            lo.track_runs(cell, runs, where, side)

    # Bridges of met3 between via stacks on the spines
    bridge_w = dbu(BRIDGE_W)
    for (net, (left, left_part), (right, right_part)), y in bridges:
        ends = spine_x[(left, left_part, net)], spine_x[(right, right_part, net)]
        for x in ends:
            lo.via1(cell, x, y)
            lo.via2(cell, x, y)
        lo.rect(cell, "met3", db.Box(min(ends), y - bridge_w // 2, max(ends), y - bridge_w // 2 + bridge_w))

    # Spines over their tracks and bridges, port labels on the leftmost spine
    for (channel, part), found in heights.items():
        for net, ys in found.items():
            lo.spine(cell, spine_x[(channel, part, net)], ys)
    for net in ports:
        channel, part = min((key for key, found in heights.items() if net in found), key=lambda key: (key[0], PARTS[key[1]]))
        lo.label(cell, "met1", net, spine_x[(channel, part, net)], min(heights[(channel, part)][net]))
    lo.rect(cell, "hvi", cell.bbox().enlarged(dbu(0.3), dbu(0.3)))
    return lo.Built(layout, cell, text, list(ports), units)
